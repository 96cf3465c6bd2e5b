# ---------------------------------------------------------------------------
# steady.py: junction bias of a stage in steady pumping
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import re
import sys

from hodder_lift import design, kits, sizing
from hodder_lift.characterise import ngspice, wells
from hodder_lift.characterise.boost import folders, read_stage

KIT     = "sky130A"
STAGES  = {"pump_stage_n": "n", "pump_stage_p": "p"}
CORNERS = ("typical", "slow_cold", "fast_hot")
DEVICES = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}

# internal nets of the extracted stage
BODY  = "body"
GATE  = "gate"
NODES = ("low", "high", "gate")

# junction of the wells to the substrate
WELL = "well"

# node of the branch that LOW sits on, counted from the supply
POSITION = {"n": 1, "p": 2}

# clock edges as fractions of the period
EDGE        = 0.01
N_LOW_FALL  = 0.50
N_LOW_RISE  = 0.94
N_HIGH_RISE = 0.44
N_HIGH_FALL = 1.00
BOOST_START = 0.04
BOOST_END   = 0.40
NEIGHBOUR   = (0.54, 0.90)

# neighbour switches and run length
SWITCH_ON  = 1e3
SWITCH_OFF = 1e12
PERIODS    = 8
STEPS      = 5000

# forward limit and periodic steady state between the last two periods
LIMIT_V       = 0.400
SETTLED_V     = 0.010
SETTLED_SHARE = 0.02

INSTANCE = re.compile(r"^[ \t]*(X\S*)[ \t]+(.*)$", re.IGNORECASE | re.MULTILINE)
NAME     = re.compile(r"^X[A-Za-z0-9_]+$", re.IGNORECASE)
CARD     = re.compile(r"^[ \t]*(X\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)


@dataclasses.dataclass(frozen=True)
class Levels:
    supply: float
    gain:   float
    source: float
    load:   float
    pump:   float
    period: float


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def devices(text, path, polarity):
    """(instance, drain, gate, source) of every stage device, bulks checked."""
    model = DEVICES[polarity]
    found = []
    for name, rest in INSTANCE.findall(text):
        fields = rest.split()
        if not any(field.lower() == model for field in fields):
            continue
        if len(fields) < 5 or fields[4].lower() != model:
            raise ngspice.SimulationError(f"{path}: {name} is not a four-terminal {model} call")
        if not NAME.fullmatch(name):
            raise ngspice.SimulationError(f"{path}: cannot probe the junctions of instance {name}")
        drain, gate, source, bulk = (field.lower() for field in fields[:4])
        if bulk != BODY:
            raise ngspice.SimulationError(f"{path}: {name} has its bulk on {bulk}, not on {BODY}")
        found.append((name.lower(), drain, gate, source))
    if not found:
        raise ngspice.SimulationError(f"{path}: no {model} found")
    return found


def junctions(found):
    """(instance, side, net) of every diffusion not tied to the body."""
    probes = []
    for name, drain, _, source in found:
        for side, net in (("ibd", drain), ("ibs", source)):
            if net != BODY:
                probes.append((name, side, net))

    nets = {net for _, _, net in probes}
    missing = [node for node in NODES if node not in nets]
    if missing:
        raise ngspice.SimulationError(f"no junction on the stage node {', '.join(missing)}")
    unknown = sorted(nets - set(NODES))
    if unknown:
        raise ngspice.SimulationError(f"junction on the unexpected net {', '.join(unknown)}")
    return probes


def transfer(found, path):
    """Instance and LOW-side terminal of the one device from LOW to HIGH gated by the gate node."""
    hits = [(name, drain) for name, drain, gate, source in found
            if gate == GATE and {drain, source} == {"low", "high"}]
    if len(hits) != 1:
        raise ngspice.SimulationError(f"{path}: expected one transfer device from LOW to HIGH "
                                      f"gated by {GATE}, found {len(hits)}")
    name, drain = hits[0]
    return name, "drain" if drain == "low" else "source"


def diodes(cards):
    """Device path of every well diode card, checked for substrate anode and body cathode."""
    found = []
    for name, anode, cathode, model in CARD.findall(cards):
        if anode.upper() != "VSS" or cathode.lower() != BODY:
            raise ngspice.SimulationError(f"well diode {name} runs from {anode} to {cathode}, "
                                          f"not from VSS to {BODY}")
        found.append(f"@d.x1.{name.lower()}.d{model.lower()}")
    if not found:
        raise ngspice.SimulationError("no well diode to add on the body")
    return found


def probed(text, path, polarity, extra=""):
    """Stage text with an ammeter on the transfer device's LOW terminal and extra lines."""
    found = devices(text, path, polarity)
    name, terminal = transfer(found, path)
    index = 0 if terminal == "drain" else 2

    def rewire(match):
        if match.group(1).lower() != name:
            return match.group(0)
        fields = match.group(2).split()
        fields[index] = "low_transfer"
        return f"{match.group(1)} {' '.join(fields)}"

    text = INSTANCE.sub(rewire, text)
    return wells.placed(text, "Vtransfer LOW low_transfer 0\n" + extra, path), found


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def levels(block, polarity, supply):
    """Source and load levels of the stage from the target gain per stage."""
    gain   = (block.target_output - supply) / block.stages
    source = supply + (POSITION[polarity] - 1) * gain
    return Levels(supply, gain, source, source + 2 * gain,
                  sizing.branch_capacitance(block), 1.0 / block.clock_frequency)


def pulse(start_level, end_level, at, width, period):
    """PULSE of a level that moves at 'at' and returns after 'width' (fractions of period)."""
    edge = EDGE * period
    return (f"PULSE({start_level:.6g} {end_level:.6g} {at * period:.6g} {edge:.6g} {edge:.6g} "
            f"{(width - EDGE) * period:.6g} {period:.6g})")


def clocks(polarity, level):
    """Pump clock of LOW and HIGH, boost clock, and neighbour window sources."""
    vdd = level.supply
    T   = level.period
    boost_width = BOOST_END - BOOST_START

    low_n  = pulse(vdd, 0, N_LOW_FALL, N_LOW_RISE - N_LOW_FALL, T)
    high_n = pulse(0, vdd, N_HIGH_RISE, N_HIGH_FALL - N_HIGH_RISE, T)
    if polarity == "n":
        low, high = low_n, high_n
        boost = pulse(0, 2 * vdd, BOOST_START, boost_width, T)
    else:
        # the P-set is the complement of the other N clock
        low   = pulse(vdd, 0, N_HIGH_RISE, N_HIGH_FALL - N_HIGH_RISE, T)
        high  = pulse(0, vdd, N_LOW_FALL, N_LOW_RISE - N_LOW_FALL, T)
        boost = pulse(2 * vdd, 0, BOOST_START, boost_width, T)

    window = pulse(0, 1, NEIGHBOUR[0], NEIGHBOUR[1] - NEIGHBOUR[0], T)
    return low, high, boost, window


def initial(polarity, level):
    """Node voltages at the start of a period, near the periodic state."""
    vdd  = level.supply
    low  = level.source + vdd
    high = level.load - vdd
    if polarity == "n":
        return {"low": low, "high": high, GATE: level.source, BODY: min(low, high)}
    return {"low": low, "high": high, GATE: level.load, BODY: max(low, high)}


def window(index, period):
    return f"from={index * period:.6g} to={(index + 1) * period:.6g}"


def measures():
    names = []
    for node in NODES + (WELL,):
        names += [f"vfwd_{node}", f"qfwd_{node}"]
    names += ["qrev", "qtransfer", "qin", "qout", "qout_before"]
    for node in ("low", "high", GATE, BODY):
        names += [f"{node}_start", f"{node}_end"]
    return tuple(names)


def deck(name, polarity, header, level, probes, model, wells_found, steps=STEPS):
    low_clock, high_clock, boost_clock, window_clock = clocks(polarity, level)
    T     = level.period
    stop  = PERIODS * T
    last  = PERIODS - 1
    step  = T / steps
    start = initial(polarity, level)

    node = {"low": "v(low)", "high": "v(high)", "gate": f"v(x1.{GATE})", BODY: f"v(x1.{BODY})"}
    body = node[BODY]
    currents = {net: [f"@m.x1.{instance}.m{model}[{side}]" for instance, side, n in probes if n == net]
                for net in NODES}
    node[WELL] = "v(vss)"

    # The diode's id holds its charging current too, so capcur is taken off to leave the junction current.
    currents[WELL] = [f"{diode}[id] - {diode}[capcur]" for diode in wells_found]
    saved = [probe for net in NODES for probe in currents[net]]
    saved += [f"{diode}[{part}]" for diode in wells_found for part in ("id", "capcur")]

    lines = [
        f"* steady-state junction bias of {name}",
        header,
        '.include "cell.spice"',
        "",
        f"X1 LOW HIGH BOOST VSS {name}",
        "VSS VSS 0 0",
        "",
        "* pump capacitors on four-phase clocks, boost at 2 VDD",
        f"VCLOCKL CLOCKL 0 {low_clock}",
        f"VCLOCKH CLOCKH 0 {high_clock}",
        f"VBOOST  BOOST  0 {boost_clock}",
        f"CLOW  LOW  CLOCKL {level.pump:.6g}",
        f"CHIGH HIGH CLOCKH {level.pump:.6g}",
        "",
        "* previous stage fills LOW and next stage empties HIGH in the other half",
        f"VWINDOW WINDOW 0 {window_clock}",
        f".model neighbour sw(vt=0.5 vh=0 ron={SWITCH_ON:g} roff={SWITCH_OFF:g})",
        f"VSOURCE SOURCE 0 {level.source:.6g}",
        f"VLOAD   LOAD   0 {level.load:.6g}",
        "VIN  SOURCE SOURCE_SWITCH 0",
        "VOUT LOAD_SWITCH LOAD 0",
        "SIN  SOURCE_SWITCH LOW  WINDOW 0 neighbour",
        "SOUT HIGH LOAD_SWITCH   WINDOW 0 neighbour",
        "",
        ".ic " + " ".join(f"{node[net]}={value:.6g}" for net, value in start.items()),
        "",
        ".control",
        "save vss low high x1.gate x1.body i(vin) i(vout) i(v.x1.vtransfer) "
        + " ".join(saved),
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g} uic"]

    # forward bias and forward junction current of each node, and of the wells to the substrate
    for net in NODES + (WELL,):
        forward = f"{body} - {node[net]}" if polarity == "n" else f"{node[net]} - {body}"
        if net == WELL:
            forward = f"{node[WELL]} - {body}"
        lines.append(f"let forward_{net} = {forward}")
        clipped = [f"(({probe}) + abs({probe}))/2" for probe in currents[net]]
        lines.append(f"let junction_{net} = " + " + ".join(clipped))
        lines.append(f"meas tran vfwd_{net} max forward_{net} {window(last, T)}")
        lines.append(f"meas tran qfwd_{net} integ junction_{net} {window(last, T)}")

    # transfer device both ways, charge in and out
    lines += [
        "let transfer_forward = (i(v.x1.vtransfer) + abs(i(v.x1.vtransfer)))/2",
        "let transfer_reverse = (abs(i(v.x1.vtransfer)) - i(v.x1.vtransfer))/2",
        f"meas tran qtransfer integ transfer_forward {window(last, T)}",
        f"meas tran qrev integ transfer_reverse {window(last, T)}",
        f"meas tran qin integ i(vin) {window(last, T)}",
        f"meas tran qout integ i(vout) {window(last, T)}",
        f"meas tran qout_before integ i(vout) {window(last - 1, T)}"]

    # node voltages at the ends of the last period
    for net in ("low", "high", GATE, BODY):
        lines.append(f"meas tran {net}_start find {node[net]} at={last * T:.6g}")
        lines.append(f"meas tran {net}_end find {node[net]} at={stop:.6g}")

    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def settled(values):
    """Node drifts over the last period and the change of delivered charge; fail if not periodic."""
    drifts = {net: values[f"{net}_end"] - values[f"{net}_start"] for net in ("low", "high", GATE, BODY)}
    worst  = max(drifts, key=lambda net: abs(drifts[net]))
    if abs(drifts[worst]) > SETTLED_V:
        raise ngspice.SimulationError(f"not periodic after {PERIODS} periods: {worst} moved "
                                      f"{drifts[worst] * 1e3:.1f} mV over the last period")

    delivered, before = values["qout"], values["qout_before"]
    if delivered <= 0:
        raise ngspice.SimulationError(f"the stage delivered {delivered * 1e15:.1f} fC a period, "
                                      "not a positive charge")
    change = abs(delivered - before) / delivered
    if change > SETTLED_SHARE:
        raise ngspice.SimulationError(f"not periodic after {PERIODS} periods: delivered charge "
                                      f"changed by {change * 100:.1f} % over the last period")
    return drifts


def bench(netlist, gds, polarity, corner_name, design_path=None, kit_name=KIT, steps=STEPS):
    """Deck, its files and the levels of one stage at one corner."""
    text, name = read_stage(netlist)
    kit    = kits.load(kit_name)
    corner = ngspice.CORNERS[corner_name]
    block  = design.load(kit_name, design_path)
    level  = levels(block, polarity, corner.supply)

    extra = wells.cards(wells.measure(gds, kit), anode="VSS", cathode=BODY)
    stage, found = probed(text, netlist, polarity, extra)
    probes = junctions(found)

    text = deck(name, polarity, ngspice.header(kit, corner), level, probes, DEVICES[polarity],
                diodes(extra), steps)
    return text, {"cell.spice": stage}, level


def characterise(netlist, gds, polarity, corner_name, design_path=None, kit_name=KIT):
    """Forward bias and charges of one stage at one corner in periodic steady state."""
    text, files, level = bench(netlist, gds, polarity, corner_name, design_path, kit_name)
    values = ngspice.run(text, measures(), files=files)
    drifts = settled(values)

    return {
        "vfwd_mv":      {net: values[f"vfwd_{net}"] * 1e3 for net in NODES + (WELL,)},
        "qfwd_fc":      {net: values[f"qfwd_{net}"] * 1e15 for net in NODES + (WELL,)},
        "qrev_fc":      values["qrev"] * 1e15,
        "qtransfer_fc": values["qtransfer"] * 1e15,
        "qin_fc":       values["qin"] * 1e15,
        "iout_ua":      values["qout"] / level.period * 1e6,
        "drift_mv":     {net: value * 1e3 for net, value in drifts.items()},
        "levels":       level,
    }


def over(voltages, limit_mv=LIMIT_V * 1e3):
    """Nodes whose forward bias (mV) is above the limit."""
    if not voltages:
        raise ValueError("no forward bias to judge")
    return {net: value for net, value in voltages.items() if value > limit_mv}


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hodder_lift.characterise.steady",
                                     description="steady-state junction bias of the extracted stages")
    folders(parser)
    parser.add_argument("--stage", choices=STAGES, action="append",
                        help="stage, repeatable (default both)")
    parser.add_argument("--corner", choices=CORNERS, action="append",
                        help="model corner, repeatable (default all three)")
    options = parser.parse_args(argv)

    count = 0
    for name in options.stage or STAGES:
        polarity = STAGES[name]
        for corner in options.corner or CORNERS:
            try:
                figures = characterise(options.extracted / f"{name}.spice",
                                       options.gds / f"{name}.gds", polarity, corner)
            except (ngspice.SimulationError, design.DesignError) as error:
                print(f"steady: error: {name} at {corner}: {error}", file=sys.stderr)
                return 2

            where = f"{name} at {corner}, last of {PERIODS} periods"
            for net in NODES + (WELL,):
                print(f"vfwd_mv = {figures['vfwd_mv'][net]:.1f} ({where}, {net})")
                print(f"qfwd_fc = {figures['qfwd_fc'][net]:.4g} ({where}, {net})")
            print(f"qrev_fc = {figures['qrev_fc']:.4g} ({where}, transfer device)")
            print(f"qtransfer_fc = {figures['qtransfer_fc']:.4g} ({where}, transfer device)")
            print(f"iout_ua = {figures['iout_ua']:.4g} ({where}, into the load)")
            misses = over(figures["vfwd_mv"])
            for net, value in misses.items():
                print(f"steady: {name} at {corner}: {value:.1f} mV forward at {net} "
                      f"over the {LIMIT_V * 1e3:.0f} mV limit")
            count += len(misses)
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
