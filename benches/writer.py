# ---------------------------------------------------------------------------
# writer.py: command that writes a kit's bench decks
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from hodder_lift import design, kits, outputs


def main(argv, prog, description, decks):
    """Write the decks that decks(kit, design_path, overrides) returns into --out."""
    name = prog.rsplit(".", 1)[-1]
    parser = argparse.ArgumentParser(prog=f"python3 -m {prog}", description=description)
    parser.add_argument("--kit", required=True, help=f"process kit, one of {', '.join(kits.KITS)}")
    parser.add_argument("--out", required=True, type=Path, help="output folder")
    parser.add_argument("--design", type=Path, help="design file (default designs/<kit>.toml)")
    parser.add_argument("--set", dest="overrides", action="append", default=[], metavar="KEY=VALUE")
    options = parser.parse_args(argv)
    try:
        files = decks(options.kit, options.design, options.overrides)
        outputs.write(options.out, files)
    except (kits.KitError, design.DesignError, outputs.OutputError, ValueError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {len(files)} decks to {options.out}")
    return 0
