# ---------------------------------------------------------------------------
# variants.py: build and extract stage variants of the study
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

SIGNOFF = {"sky130A": "signoff/hvgen_sky130.toml", "ihp-sg13g2": "signoff/hvgen_sg13g2.toml"}
STAGES  = ("pump_stage_n", "pump_stage_p")
TIMEOUT = 300


class VariantError(RuntimeError):
    pass


def tail(text, lines=12):
    kept = [line for line in text.splitlines() if line.strip()]
    return "\n".join(kept[-lines:])


def tag(overrides):
    """Folder name of a variant from its overrides."""
    if not overrides:
        return "design"
    text = "_".join(item.replace(" ", "").replace("=", "-") for item in overrides)
    return "".join(c if c.isalnum() or c in "-_." else "_" for c in text)


def call(arguments, what):
    try:
        result = subprocess.run(arguments, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise VariantError(f"{what}: no result within {TIMEOUT} s") from None
    except OSError as error:
        raise VariantError(f"{what}: cannot start {arguments[0]}: {error}") from None
    if result.returncode != 0:
        raise VariantError(f"{what} failed:\n{tail(result.stdout + result.stderr)}")
    return result.stdout


def build(kit, overrides, root):
    """Folder holding the built GDS and the extracted netlist of both stages of one variant."""
    if kit not in SIGNOFF:
        raise VariantError(f"no sign-off configuration for the kit {kit}")
    folder = Path(root) / kit / tag(overrides)
    built  = folder / "built"
    call([sys.executable, "-m", "hodder_lift", "build", "--kit", kit, "--out", str(built),
          *[f"--set={item}" for item in overrides]], f"build of {kit} {tag(overrides)}")

    # extraction by the sign-off tool, into the variant's own folders
    extracted = folder / "extracted"
    call(["signoff", "extract", SIGNOFF[kit], "-D", f"build={built}", "--out", str(folder / "work"),
          "--to", str(extracted), *STAGES], f"extraction of {kit} {tag(overrides)}")
    for name in STAGES:
        if not (extracted / f"{name}.spice").is_file():
            raise VariantError(f"extraction of {kit} {tag(overrides)} wrote no {name}.spice")
    return built, extracted
