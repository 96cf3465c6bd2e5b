# ---------------------------------------------------------------------------
# ngspice.py: model corners, batch runs and measure results
# ---------------------------------------------------------------------------

import dataclasses
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path, PurePosixPath

from hodder_lift import kits

TIMEOUT = 120


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name:        str
    temperature: float
    supply:      float
    sections:    tuple
    swaps:       tuple


def corners(kit):
    """Bench corners of a kit, by name, from the kit's own table."""
    table = getattr(kit, "CORNERS", None)
    if not table:
        raise SimulationError(f"no simulation corners for the kit {kit.NAME}")
    return {name: Corner(name, *row) for name, row in table.items()}


def corner(kit, name):
    """One bench corner of a kit; a name the kit does not hold is an error."""
    table = corners(kit)
    if name not in table:
        raise SimulationError(f"corner {name!r} is unknown to the kit {kit.NAME}, "
                              f"its corners are {', '.join(table)}")
    return table[name]


# SKY130 table for callers that name no kit
CORNERS = corners(kits.load("sky130A"))

INCLUDE = re.compile(r'\.inc(?:lude)?\s+"?([^"\s]+)"?', re.IGNORECASE)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the model library cannot be found")
    return Path(root)


def section(kit, corner, library_name, section_name, hits):
    """Lines of one library section, its includes rewritten under $PDK_ROOT."""
    library = pdk_root() / kit.NAME / library_name
    try:
        text = library.read_text()
    except OSError as error:
        raise SimulationError(f"{library}: cannot read the model library ({error.strerror})") from None

    pattern = rf"^\.lib\s+{section_name}\s*$(.*?)^\.endl\s+{section_name}\s*$"
    found   = re.search(pattern, text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise SimulationError(f"{library}: no section {section_name}")

    # Paths stay relative to $PDK_ROOT, which ngspice expands at run time.
    folder = PurePosixPath(library_name).parent
    lines  = []
    for line in found.group(1).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".param"):
            lines.append(line)
            continue

        match = INCLUDE.fullmatch(line)
        if not match:
            raise SimulationError(f"{library}: section {section_name}: cannot read the line {line!r}")
        name = match.group(1)
        for old, new in corner.swaps:
            if old in name:
                name = name.replace(old, new)
                hits[old] += 1
        if not (library.parent / name).is_file():
            raise SimulationError(f"{library.parent / name}: model file not found")
        lines.append(f'.include "$PDK_ROOT/{kit.NAME}/{folder}/{name}"')
    return lines


def header(kit, corner):
    """Model includes and temperature of a corner, built from the kit's library sections."""
    hits  = {old: 0 for old, _ in corner.swaps}
    lines = []
    for library_name, section_name in corner.sections:
        lines += section(kit, corner, library_name, section_name, hits)

    unused = [old for old, count in hits.items() if count == 0]
    if unused:
        names = ", ".join(name for _, name in corner.sections)
        raise SimulationError(f"{kit.NAME}: section {names} includes no {', '.join(unused)}")
    lines.append(f".temp {corner.temperature:g}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# The kit's Monte Carlo terms are zeroed by its switches but still draw, so
# the seed is fixed as well.
SPICEINIT = "\n".join([
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set num_threads=1",
    "set rndseed=1",
    ""])


def spiceinit(kit=None):
    """Start-up script of a run, with the kit's compiled models."""
    lines = [SPICEINIT]
    for name in getattr(kit, "OSDI", ()):
        path = pdk_root() / kit.NAME / name
        if not path.is_file():
            raise SimulationError(f"{path}: compiled model not found")
        lines.append(f"osdi '{path}'\n")
    return "".join(lines)


PROBLEM = re.compile(r"\berror\b|\bfatal\b|\baborted\b|timestep too small|singular matrix", re.IGNORECASE)
NUMBER  = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def excerpt(text, lines=12):
    kept = [line for line in text.splitlines() if line.strip()]
    return "\n".join(kept[-lines:])


def run(deck, measures, files=None, timeout=None, kit=None):
    """Values of the named measures from one batch run of deck, with the kit's compiled models."""
    # TIMEOUT is read at each call so that a caller or a test can lower it.
    if timeout is None:
        timeout = TIMEOUT
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice not found on PATH")

    start = spiceinit(kit)
    with tempfile.TemporaryDirectory(prefix="hodder_lift_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(start)
        for name, text in (files or {}).items():
            (folder / name).write_text(text)
        (folder / "deck.cir").write_text(deck)
        try:
            result = subprocess.run([executable, "-b", "deck.cir"], cwd=folder,
                                    capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice did not finish within {timeout} s") from None
        except OSError as error:
            raise SimulationError(f"cannot start ngspice: {error}") from None

    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with code {result.returncode}:\n{excerpt(output)}")
    problems = [line.strip() for line in output.splitlines() if PROBLEM.search(line)]
    if problems:
        raise SimulationError("ngspice reported:\n" + "\n".join(problems[:8]))
    return measured(result.stdout, measures)


def measured(text, names):
    """Value of each measure from its 'name = value' line; any other form is an error."""
    values = {}
    for name in names:
        pattern = rf"^\s*{re.escape(name)}\s*=(.*)$"
        found   = re.findall(pattern, text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise SimulationError(f"measure {name}: no result line in the ngspice output")
        if len(found) > 1:
            raise SimulationError(f"measure {name}: {len(found)} result lines, expected one")

        fields = found[0].split()
        if not fields or not NUMBER.fullmatch(fields[0]):
            raise SimulationError(f"measure {name}: cannot read {found[0].strip()!r} as a number")
        value = float(fields[0])
        if not math.isfinite(value):
            raise SimulationError(f"measure {name}: {fields[0]} is not finite")
        values[name] = value
    return values
