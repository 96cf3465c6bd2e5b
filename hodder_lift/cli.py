# ---------------------------------------------------------------------------
# cli.py: command line that builds the cell views
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from hodder_lift import design, generate, kits, outputs

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="hodder_lift", description="hodder-lift cell generator")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="write every cell's netlist and layout")
    build.add_argument("--kit", required=True, help=f"process kit, one of {', '.join(kits.KITS)}")
    build.add_argument("--out", required=True, type=Path, help="output folder")
    build.add_argument("--design", type=Path, help="design file (default designs/<kit>.toml)")
    build.add_argument("--set", dest="overrides", action="append", default=[], metavar="KEY=VALUE",
                       help="override one design value, for example --set stages=5")
    return parser.parse_args(argv)


def build(options):
    try:
        kits.check(options.kit)
        files = generate.outputs(options.kit, options.design, options.overrides)
        outputs.write(options.out, files)
    except (kits.KitError, design.DesignError, generate.BuildError, outputs.OutputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"wrote {len(files)} files to {options.out}")
    return 0


def main(argv=None):
    parsed = arguments(argv)
    if parsed.command == "build":
        return build(parsed)
    return 2
