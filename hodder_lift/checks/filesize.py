# ---------------------------------------------------------------------------
# filesize.py: size limit on generated files
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

LIMIT = 50 * 1024


class CheckError(Exception):
    pass


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def files(path):
    """Every file under path; a missing, unreadable or empty folder is an error."""
    path = Path(path)
    if not path.exists() and not path.is_symlink():
        raise CheckError(f"{path}: no such file or folder")
    if not path.is_dir():
        return [path]

    def fail(error):
        raise CheckError(f"{error.filename}: cannot read the folder ({error.strerror})")

    found = []
    for folder, _, names in os.walk(path, onerror=fail):
        found.extend(Path(folder) / name for name in names)
    if not found:
        raise CheckError(f"{path}: the folder holds no files")
    return sorted(found)


def size(path):
    # Opening the file proves it is readable; a size from stat alone would not.
    try:
        with open(path, "rb") as stream:
            return os.fstat(stream.fileno()).st_size
    except OSError as error:
        raise CheckError(f"{path}: cannot read the file ({error.strerror})") from None


def oversized(paths, limit=LIMIT):
    """(path, size) of every file under paths that is larger than limit bytes."""
    if isinstance(paths, (str, os.PathLike)):
        paths = [paths]
    paths = list(paths)
    if not paths:
        raise CheckError("no file or folder given")

    found = []
    for path in paths:
        for file in files(path):
            file_size = size(file)
            if file_size > limit:
                found.append((file, file_size))
    return found


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hodder_lift.checks.filesize",
                                     description=f"fail on any file over {LIMIT} bytes")
    parser.add_argument("folders", nargs="+", type=Path, metavar="DIR")
    options = parser.parse_args(argv)

    try:
        found = oversized(options.folders)
    except CheckError as error:
        print(f"filesize: error: {error}", file=sys.stderr)
        return 2

    for path, file_size in found:
        print(f"filesize: {path}: {file_size} bytes, over the limit of {LIMIT} bytes", file=sys.stderr)
    if found:
        return 1

    print(f"filesize: every file in {' '.join(map(str, options.folders))} is within {LIMIT} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
