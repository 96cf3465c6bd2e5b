# ---------------------------------------------------------------------------
# trim_figures.py: monotonicity, steps and span of a trim sweep
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

TARGET   = re.compile(r"^trim target (\S+)\s*$")
SETPOINT = re.compile(r"^trim code (\S+) setpoint (\S+)\s*$")


class SweepError(ValueError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{what}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{what}: {text} is not a finite number")
    return value


# ---------------------------------------------------------------------------
# Sweep log
# ---------------------------------------------------------------------------

def read(text):
    """Target and the set point of every code from the deck's log."""
    target, points = None, {}
    for number_of_line, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("trim "):
            continue
        found = TARGET.match(line)
        if found:
            if target is not None:
                raise SweepError(f"line {number_of_line}: a second trim target")
            target = number(found.group(1), f"line {number_of_line}: target")
            continue
        found = SETPOINT.match(line)
        if not found:
            raise SweepError(f"line {number_of_line}: cannot read {line!r}")
        if not re.fullmatch(r"\d+", found.group(1)):
            raise SweepError(f"line {number_of_line}: code {found.group(1)!r} is not a whole number")
        code = int(found.group(1))
        if code in points:
            raise SweepError(f"line {number_of_line}: code {code} given twice")
        points[code] = number(found.group(2), f"line {number_of_line}: set point of code {code}")

    if target is None or target <= 0:
        raise SweepError("no positive trim target in the log")
    count = len(points)
    if count < 2 or count & (count - 1) or sorted(points) != list(range(count)):
        raise SweepError(f"set points of codes {sorted(points)} are not codes 0 to 2^k - 1")
    if min(points.values()) <= 0:
        raise SweepError("a set point is not positive")
    return target, [points[code] for code in range(count)]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(target, setpoints):
    """Monotonic flag, least and largest step and the end codes, in percent."""
    steps = [after - before for before, after in zip(setpoints, setpoints[1:])]
    rising  = all(step > 0 for step in steps)
    falling = all(step < 0 for step in steps)
    relative = [100 * abs(step) / before for step, before in zip(steps, setpoints)]
    return {
        "monotonic":     1 if rising or falling else 0,
        "step_max_pct":  max(relative),
        "step_min_pct":  min(relative),
        "code0_pct":     100 * setpoints[0] / target,
        "top_code_pct":  100 * setpoints[-1] / target,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.trim_figures", description="trim sweep figures")
    parser.add_argument("log", nargs="?", type=Path,
                        help="log of the trim deck (default $SIGNOFF_DIR/run.log)")
    options = parser.parse_args(argv)

    path = options.log
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("trim_figures: error: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = Path(folder) / "run.log"
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        print(f"trim_figures: error: {path}: {error}", file=sys.stderr)
        return 2

    try:
        result = figures(*read(text))
    except SweepError as error:
        print(f"trim_figures: error: {path}: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
