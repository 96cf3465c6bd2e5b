# ---------------------------------------------------------------------------
# pump_stage_p.py: P-stage of the dual pump
# ---------------------------------------------------------------------------

from hodder_lift import sizing
from hodder_lift.layout import stage

NAME = "pump_stage_p"


def netlist(design, kit):
    return stage.netlist(NAME, "p", sizing.stage(design, kit, "p"), kit, design)


def layout(design, kit):
    return stage.layout(NAME, "p", sizing.stage(design, kit, "p"), kit)
