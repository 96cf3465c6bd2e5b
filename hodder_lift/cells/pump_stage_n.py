# ---------------------------------------------------------------------------
# pump_stage_n.py: N-stage of the dual pump
# ---------------------------------------------------------------------------

from hodder_lift import sizing
from hodder_lift.layout import stage

NAME = "pump_stage_n"


def netlist(design, kit):
    return stage.netlist(NAME, "n", sizing.stage(design, kit, "n"), kit, design)


def layout(design, kit):
    return stage.layout(NAME, "n", sizing.stage(design, kit, "n"), kit)
