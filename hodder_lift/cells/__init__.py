# ---------------------------------------------------------------------------
# cells/__init__.py: the library's cells
# ---------------------------------------------------------------------------

import importlib

NAMES = ("pump_stage_n", "pump_stage_p", "pump_cap", "resistor", "divider", "tap_mux", "cc_pair", "comparator")


def module(name):
    return importlib.import_module(f"hodder_lift.cells.{name}")
