# ---------------------------------------------------------------------------
# junction.py: well junction bias of a starting P stage
# ---------------------------------------------------------------------------

import argparse
import sys

from hodder_lift import design, kits, sizing
from hodder_lift.characterise import ngspice, probes, steady, wells
from hodder_lift.characterise.boost import folders, layouts, read_stage

KIT     = "sky130A"
STAGE   = "pump_stage_p"
CORNERS = ("slow_cold", "typical")

# internal nets of the extracted stage
WELL = "body"
GATE = "gate"

# clock and pump capacitors
PERIOD  = 100e-9
LEAD    = 5e-9
EDGE    = 1e-9
PERIODS = 3
STEP    = 10e-12

# LOW and HIGH float on the pump capacitors with no source or load, so each
# window is a period of the start-up from all nodes at 0 V, not steady pumping.
WINDOWS = {"first": 0, "third": 2}
NODES   = ("low", "high", "gate")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def junctions(text, path, kit_name=KIT):
    """(instance, terminal, net) of every p+ diffusion of the stage not tied to the well."""
    found = []
    wired = set()
    for name, drain, gate, source in steady.devices(text, path, "p", kit_name):
        wired |= {drain, gate, source}
        found += [(name, terminal, net) for terminal, net in (("drain", drain), ("source", source))
                  if net != WELL]

    device = probes.device(kits.load(kit_name), "p")
    if not found:
        raise ngspice.SimulationError(f"{path}: no {device} junction found")
    if GATE not in wired:
        raise ngspice.SimulationError(f"{path}: no {device} is wired to the net {GATE}")
    return found


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def vector(kit, instance, terminal):
    """Forward junction current of one p+ terminal, and the vectors that it reads."""
    return probes.junction(kit, instance, probes.device(kit, "p"), terminal)


def window(index):
    return f"from={index * PERIOD:g} to={(index + 1) * PERIOD:g}"


def measures():
    names = [f"vfwd_{part}_{node}" for part in WINDOWS for node in NODES]
    return tuple(names + [f"ifwd_{part}" for part in WINDOWS])


def deck(name, header, supply, terminals, kit, pump):
    width = PERIOD / 2 - LEAD - EDGE
    stop  = PERIODS * PERIOD
    node  = {"low": "v(low)", "high": "v(high)", "gate": f"v(x1.{GATE})"}
    well  = f"v(x1.{WELL})"
    found    = [vector(kit, instance, terminal) for instance, terminal, _ in terminals]
    currents = [expression for expression, _ in found]
    saved    = dict.fromkeys(name for _, vectors in found for name in vectors)

    lines = [
        f"* start-up junction bias of {name}",
        header,
        '.include "cell.spice"',
        "",
        "* no antiphase branch at start-up, so APH is tied to LOW",
        f"X1 LOW HIGH BOOST VSS LOW {name}",
        "VSS VSS 0 0",
        "",
        "* two phase clocks through the pump capacitors, boost parked low",
        f"VCLOCK  CLOCK  0 PULSE(0 {supply:g} {LEAD:g} {EDGE:g} {EDGE:g} {width:g} {PERIOD:g})",
        f"VCLOCKB CLOCKB 0 PULSE(0 {supply:g} {PERIOD / 2 + LEAD:g} {EDGE:g} {EDGE:g} {width:g} {PERIOD:g})",
        f"CLOW  LOW  CLOCK  {pump:g}",
        f"CHIGH HIGH CLOCKB {pump:g}",
        "VBOOST BOOST 0 0",
        "",
        f".ic v(low)=0 v(high)=0 v(x1.{GATE})=0 {well}=0",
        "",
        ".control",
        f"save low high x1.{GATE} x1.{WELL} " + " ".join(saved),
        f"tran {STEP:g} {stop:g} 0 {STEP:g} uic"]

    # forward bias of each p+ node over the well
    for label in NODES:
        lines.append(f"let forward_{label} = {node[label]} - {well}")
    lines.append("let junction = " + " + ".join(f"({current})" for current in currents))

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
    terminals  = junctions(text, netlist, kit_name)

    kit    = kits.load(kit_name)
    corner = ngspice.corner(kit, corner_name)
    text   = wells.added(text, gds, kit, netlist)
    pump   = sizing.branch_capacitance(design.load(kit_name))
    values = ngspice.run(deck(name, ngspice.header(kit, corner), corner.supply, terminals, kit, pump),
                         measures(), files={"cell.spice": text}, kit=kit)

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

    folder = layouts(options, "junction")
    if folder is None:
        return 1

    for corner in options.corner or CORNERS:
        try:
            figures = probe(options.extracted / f"{STAGE}.spice", folder / f"{STAGE}.gds", corner,
                            options.kit)
        except ngspice.SimulationError as error:
            print(f"junction: error: {error}", file=sys.stderr)
            return 1
        where = f"{STAGE} on {options.kit} at {corner}, LOW and HIGH floating from 0 V, APH on LOW"
        for part in WINDOWS:
            voltages = figures["vfwd_mv"][part]
            for label in NODES:
                print(f"vfwd_mv = {voltages[label]:.1f} ({where}, {part} period, {label})")
            label, value = worst(voltages)
            print(f"vfwd_mv = {value:.1f} ({where}, {part} period, worst at {label})")
            print(f"ifwd_ua = {figures['ifwd_ua'][part]:.3g} ({where}, {part} period)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
