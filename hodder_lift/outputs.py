# ---------------------------------------------------------------------------
# outputs.py: checked writes of a set of output files
# ---------------------------------------------------------------------------

import os
import tempfile
from pathlib import Path


class OutputError(Exception):
    pass


def file_mode():
    """Mode of a new file under the process's umask; mkstemp alone gives 0600."""
    mask = os.umask(0)
    os.umask(mask)
    return 0o666 & ~mask


def present(path):
    return path.exists() or path.is_symlink()


# ---------------------------------------------------------------------------
# Checks before the first write
# ---------------------------------------------------------------------------

def writable(out, file_names):
    """Check the output folder and every target in it before the first write."""
    try:
        if not present(out):
            parent = out.parent
            while not present(parent):
                parent = parent.parent
            if not parent.is_dir():
                raise OutputError(f"{out}: cannot make the output folder, {parent} is not a folder")
            if not os.access(parent, os.W_OK | os.X_OK):
                raise OutputError(f"{out}: cannot make the output folder, {parent} is not writable")
            return

        if not out.is_dir():
            raise OutputError(f"{out}: the output folder exists and is not a folder")
        if not os.access(out, os.W_OK | os.X_OK):
            raise OutputError(f"{out}: the output folder is not writable")

        for file_name in file_names:
            target = out / file_name
            if target.is_symlink():
                raise OutputError(f"{target}: a symbolic link, the build does not write through it")
            if not present(target):
                continue
            if not target.is_file():
                raise OutputError(f"{target}: not a regular file, cannot write the cell file there")
            if not os.access(target, os.W_OK):
                raise OutputError(f"{target}: the file is not writable")
    except OSError as error:
        raise OutputError(f"{out}: cannot check the output folder ({error.strerror or error})") from None


# ---------------------------------------------------------------------------
# Writes
# ---------------------------------------------------------------------------

def write(out, files):
    """Write every file under a temporary name in out, then rename them all."""
    out = Path(out)
    writable(out, files)
    staged = {}
    mode = file_mode()
    try:
        out.mkdir(parents=True, exist_ok=True)
        for file_name, contents in files.items():
            handle, name = tempfile.mkstemp(prefix=f".{file_name}.", suffix=".part", dir=out)
            staged[file_name] = Path(name)
            with os.fdopen(handle, "wb") as stream:
                stream.write(contents)
            os.chmod(name, mode)

        # A link put in place since the check is replaced, not followed
        for file_name, temporary in staged.items():
            os.replace(temporary, out / file_name)
    except OSError as error:
        for temporary in staged.values():
            if temporary.exists():
                temporary.unlink()
        raise OutputError(f"cannot write to {out}: {error}") from None
