# ---------------------------------------------------------------------------
# boost.py: boost ratio of the pump stage gate
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from hodder_lift import kits
from hodder_lift.characterise import ngspice, wells
from hodder_lift.layout.stage import ports as stage_ports

KIT    = "sky130A"
STAGES = {"pump_stage_n": "n", "pump_stage_p": "p"}

# LOW, HIGH and the gate precharge (V)
RAIL = {"n": 2.0, "p": 4.0}

# boost edge and time step (s)
EDGE_START = 0.5e-9
EDGE_TIME  = 1.0e-9
SETTLE     = 1.0e-9
STEP       = 5e-12

# LOW and HIGH sit on one rail here, so the antiphase gate takes that rail
# too, through the node that gated the second body device before
ANTIPHASE_TIE = {"n": "HIGH", "p": "LOW"}

MEASURES = ("gate_before", "gate_after", "boost_before", "boost_after")
SUBCKT   = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def subcircuit(text, source, polarity=None):
    """Name of the netlist's one subcircuit, checked for the stage ports of
    polarity, or of either stage when polarity is None."""
    found = SUBCKT.findall(text)
    if len(found) != 1:
        raise ngspice.SimulationError(f"{source}: expected one .subckt, found {len(found)}")
    name, ports = found[0]
    kinds = ("n", "p") if polarity is None else (polarity,)
    expected = [list(stage_ports(kind)) for kind in kinds]
    if [port.upper() for port in ports.split()] not in expected:
        raise ngspice.SimulationError(f"{source}: ports of {name} are {ports.split()}, expected "
                                      f"{' or '.join(str(names) for names in expected)}")
    return name


def read_stage(netlist, polarity=None):
    """Text and subcircuit name of one stage netlist."""
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise ngspice.SimulationError(f"{netlist}: cannot read the netlist ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise ngspice.SimulationError(f"{netlist}: cannot read the netlist (byte {error.start} is not text)") from None
    return text, subcircuit(text, netlist, polarity)


def deck(name, polarity, header, supply):
    rail  = RAIL[polarity]
    swing = 2 * supply
    start, end = (0.0, swing) if polarity == "n" else (swing, 0.0)
    edge_end = EDGE_START + EDGE_TIME
    stop     = edge_end + SETTLE

    return "\n".join([
        f"* boost ratio of {name}",
        header,
        '.include "cell.spice"',
        "",
        f"X1 LOW HIGH BOOST VSS {ANTIPHASE_TIE[polarity]} {name}",
        f"VLOW   LOW   0 {rail:g}",
        f"VHIGH  HIGH  0 {rail:g}",
        "VSS    VSS   0 0",
        f"VBOOST BOOST 0 PWL(0 {start:g} {EDGE_START:g} {start:g} {edge_end:g} {end:g})",
        f".ic v(x1.gate)={rail:g}",
        "",
        f".tran {STEP:g} {stop:g} 0 {STEP:g}",
        f".measure tran gate_before  FIND v(x1.gate) AT={EDGE_START:g}",
        f".measure tran gate_after   FIND v(x1.gate) AT={stop:g}",
        f".measure tran boost_before FIND v(boost)   AT={EDGE_START:g}",
        f".measure tran boost_after  FIND v(boost)   AT={stop:g}",
        ".end",
        ""])


# ---------------------------------------------------------------------------
# Ratio
# ---------------------------------------------------------------------------

def ratio(netlist, gds, polarity, corner_name="slow_cold", kit_name=KIT):
    """|delta V(gate)| / |delta V(BOOST)| of one stage netlist over a 2 VDD boost edge."""
    if polarity not in RAIL:
        raise ValueError(f"polarity {polarity!r} must be n or p")
    text, name = read_stage(netlist)

    kit    = kits.load(kit_name)
    corner = ngspice.corner(kit, corner_name)
    text   = wells.added(text, gds, kit, netlist)
    values = ngspice.run(deck(name, polarity, ngspice.header(kit, corner), corner.supply),
                         MEASURES, files={"cell.spice": text}, kit=kit)

    # edge swing and direction
    boost = values["boost_after"] - values["boost_before"]
    gate  = values["gate_after"] - values["gate_before"]
    wanted = 2 * corner.supply if polarity == "n" else -2 * corner.supply
    if abs(boost - wanted) > 0.01 * abs(wanted):
        raise ngspice.SimulationError(f"{name}: boost moved {boost:.3f} V, expected {wanted:.3f} V")
    if gate * boost <= 0:
        raise ngspice.SimulationError(f"{name}: gate moved {gate:.3f} V against a boost of {boost:.3f} V")
    return abs(gate) / abs(boost)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def folders(parser):
    """Options naming the kit, the extracted netlists and the built layouts of the stages."""
    parser.add_argument("--kit", default=KIT, help=f"process kit (default {KIT})")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"), metavar="DIR",
                        help="folder of the extracted stage netlists (default build/extracted)")
    parser.add_argument("--gds", type=Path, default=None, metavar="DIR",
                        help="folder of the built layouts (default build/KIT)")


def default_gds(kit_name):
    return Path("build") / kit_name


def layouts(options, program):
    """Layout folder of the options' kit, or None after an error line for an unknown kit."""
    try:
        kits.check(options.kit)
    except kits.KitError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return None
    return options.gds or default_gds(options.kit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hodder_lift.characterise.boost",
                                     description="boost ratio of each extracted pump stage at slow_cold")
    folders(parser)
    options = parser.parse_args(argv)

    folder = layouts(options, "boost")
    if folder is None:
        return 1

    for name, polarity in STAGES.items():
        try:
            value = ratio(options.extracted / f"{name}.spice", folder / f"{name}.gds", polarity,
                          kit_name=options.kit)
        except ngspice.SimulationError as error:
            print(f"boost: error: {error}", file=sys.stderr)
            return 1
        print(f"boost_ratio = {value:.4f} ({name} on {options.kit} at slow_cold, "
              f"2 VDD edge on BOOST, LOW and HIGH held)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
