# ---------------------------------------------------------------------------
# kits/__init__.py: process kit selection
# ---------------------------------------------------------------------------

import importlib

KITS = ("sky130A", "ihp-sg13g2")

MODULES = {
    "sky130A":    "hodder_lift.kits.sky130a",
    "ihp-sg13g2": "hodder_lift.kits.sg13g2",
}


class KitError(ValueError):
    pass


def check(name):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': the accepted kits are {' and '.join(KITS)}")
    return name


def load(name):
    return importlib.import_module(MODULES[check(name)])
