# ---------------------------------------------------------------------------
# junction.py: well junction bias of a starting P stage
# ---------------------------------------------------------------------------

import argparse
import re
import sys

from hodder_lift import kits
from hodder_lift.characterise import ngspice, wells
from hodder_lift.characterise.boost import folders, read_stage

KIT     = "sky130A"
STAGE   = "pump_stage_p"
CORNERS = ("slow_cold", "typical")
DEVICE  = "sky130_fd_pr__pfet_g5v0d10v5"

# internal nets of the extracted stage
WELL = "body"
GATE = "gate"

# clock and pump capacitors
PERIOD  = 100e-9
LEAD    = 5e-9
EDGE    = 1e-9
PUMP    = 0.6e-12
PERIODS = 3
STEP    = 10e-12

# LOW and HIGH float on the pump capacitors with no source or load, so each
# window is a period of the start-up from all nodes at 0 V, not steady pumping.
WINDOWS = {"first": 0, "third": 2}
NODES   = ("low", "high", "gate")

INSTANCE = re.compile(r"^[ \t]*(X\S*)[ \t]+(.*)$", re.IGNORECASE | re.MULTILINE)
NAME     = re.compile(r"^X[A-Za-z0-9_]+$", re.IGNORECASE)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def junctions(text, path):
    """(instance, side, net) of every p+ diffusion of the stage not tied to the well."""
    found = []
    wired = set()
    for name, rest in INSTANCE.findall(text):
        fields = rest.split()
        if DEVICE.lower() not in (field.lower() for field in fields):
            continue
        if len(fields) < 5 or fields[4].lower() != DEVICE.lower():
            raise ngspice.SimulationError(f"{path}: {name} is not a four-terminal {DEVICE} call")

        # Currents are read from the kit's inner device, which has to be reachable by name.
        if not NAME.fullmatch(name):
            raise ngspice.SimulationError(f"{path}: cannot probe the junctions of instance {name}")
        drain, gate, source, bulk = (field.lower() for field in fields[:4])
        if bulk != WELL:
            raise ngspice.SimulationError(f"{path}: {name} has its bulk on {bulk}, not on {WELL}")
        wired |= {drain, gate, source}
        for side, net in (("ibd", drain), ("ibs", source)):
            if net != WELL:
                found.append((name.lower(), side, net))

    if not found:
        raise ngspice.SimulationError(f"{path}: no {DEVICE} junction found")
    if GATE not in wired:
        raise ngspice.SimulationError(f"{path}: no {DEVICE} is wired to the net {GATE}")
    return found


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def vector(instance, side):
    return f"@m.x1.{instance}.m{DEVICE}[{side}]"


def window(index):
    return f"from={index * PERIOD:g} to={(index + 1) * PERIOD:g}"


def measures():
    names = [f"vfwd_{part}_{node}" for part in WINDOWS for node in NODES]
    return tuple(names + [f"ifwd_{part}" for part in WINDOWS])


def deck(name, header, supply, probes):
    width = PERIOD / 2 - LEAD - EDGE
    stop  = PERIODS * PERIOD
    node  = {"low": "v(low)", "high": "v(high)", "gate": f"v(x1.{GATE})"}
    well  = f"v(x1.{WELL})"
    currents = [vector(instance, side) for instance, side, _ in probes]

    lines = [
        f"* start-up junction bias of {name}",
        header,
        '.include "cell.spice"',
        "",
        f"X1 LOW HIGH BOOST VSS {name}",
        "VSS VSS 0 0",
        "",
        "* two phase clocks through the pump capacitors, boost parked low",
        f"VCLOCK  CLOCK  0 PULSE(0 {supply:g} {LEAD:g} {EDGE:g} {EDGE:g} {width:g} {PERIOD:g})",
        f"VCLOCKB CLOCKB 0 PULSE(0 {supply:g} {PERIOD / 2 + LEAD:g} {EDGE:g} {EDGE:g} {width:g} {PERIOD:g})",
        f"CLOW  LOW  CLOCK  {PUMP:g}",
        f"CHIGH HIGH CLOCKB {PUMP:g}",
        "VBOOST BOOST 0 0",
        "",
        f".ic v(low)=0 v(high)=0 v(x1.{GATE})=0 {well}=0",
        "",
        ".control",
        f"save low high x1.{GATE} x1.{WELL} " + " ".join(currents),
        f"tran {STEP:g} {stop:g} 0 {STEP:g} uic"]

    # forward bias of each p+ node over the well
    for label in NODES:
        lines.append(f"let forward_{label} = {node[label]} - {well}")
    lines.append("let junction = " + " + ".join(currents))

    # peaks of each window
    for part, index in WINDOWS.items():
        for label in NODES:
            lines.append(f"meas tran vfwd_{part}_{label} max forward_{label} {window(index)}")
        lines.append(f"meas tran ifwd_{part} max junction {window(index)}")

    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Probe
# ---------------------------------------------------------------------------

def probe(netlist, gds, corner_name="slow_cold", kit_name=KIT):
    """Peak forward bias (mV) and junction current (uA) of each window."""
    text, name = read_stage(netlist)
    probes     = junctions(text, netlist)

    kit = kits.load(kit_name)
    text = wells.added(text, gds, kit, netlist)
    corner = ngspice.CORNERS[corner_name]
    values = ngspice.run(deck(name, ngspice.header(kit, corner), corner.supply, probes),
                         measures(), files={"cell.spice": text})

    return {
        "vfwd_mv": {part: {label: values[f"vfwd_{part}_{label}"] * 1e3 for label in NODES}
                    for part in WINDOWS},
        "ifwd_ua": {part: values[f"ifwd_{part}"] * 1e6 for part in WINDOWS},
    }


def worst(voltages):
    """Node and value of the highest forward bias."""
    if not voltages:
        raise ValueError("no forward bias to compare")
    label = max(voltages, key=voltages.get)
    return label, voltages[label]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hodder_lift.characterise.junction",
                                     description="start-up well junction bias of the extracted P stage")
    folders(parser)
    parser.add_argument("--corner", choices=CORNERS, action="append",
                        help="model corner, repeatable (default slow_cold and typical)")
    options = parser.parse_args(argv)

    for corner in options.corner or CORNERS:
        try:
            figures = probe(options.extracted / f"{STAGE}.spice", options.gds / f"{STAGE}.gds", corner)
        except ngspice.SimulationError as error:
            print(f"junction: error: {error}", file=sys.stderr)
            return 1
        for part in WINDOWS:
            voltages = figures["vfwd_mv"][part]
            for label in NODES:
                print(f"vfwd_mv = {voltages[label]:.1f} ({STAGE} at {corner}, {part} period, {label})")
            label, value = worst(voltages)
            print(f"vfwd_mv = {value:.1f} ({STAGE} at {corner}, {part} period, worst at {label})")
            print(f"ifwd_ua = {figures['ifwd_ua'][part]:.3g} ({STAGE} at {corner}, {part} period)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
