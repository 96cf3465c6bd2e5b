# ---------------------------------------------------------------------------
# ideal_pump.py: ideal-switch dual pump against the hand analysis
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import functools
import math
import re
import resource
import sys

from hodder_lift.analysis import equations
from hodder_lift.characterise import ngspice


class BenchError(ValueError):
    pass


class SetupNotReached(ngspice.SimulationError):
    pass


# ---------------------------------------------------------------------------
# Timing, as fractions of the clock period
# ---------------------------------------------------------------------------

START  = 0.05       # first clock edge
GAP    = 0.02       # transfer switches open on each side of an edge
SHARE  = 0.01       # drivers off before an edge, share switch closed
EDGE   = 0.0005     # rise and fall of every pump control pulse
STEP   = 1 / 1000   # largest time step

# The latch updates run in the quiet slot between the last transfer of a
# period (ending at 1 - GAP) and the drivers' release (at 1 - SHARE), so an
# enable never changes while any switch of a slice is closed.
LATCH_FIRST = 1 - GAP + 0.0005
LATCH_PITCH = 0.0015
LATCH_WIDTH = 0.001
LATCH_SLOTS = 6
LATCH_EDGE  = 0.0001

# switch models
OFF_RESISTANCE   = 1e12
LATCH_RESISTANCE = 10.0
HOLD_CAPACITANCE = 1e-12

# Runs take about a second, so a stalled run is stopped well before the
# library's own limit.
TIMEOUT = 60

# windows in periods
SETTLE  = 20
MEASURE = 10
SETUP   = 160


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Loop:
    target:  float
    slices:  int   = 1
    sample:  float = 0.8
    latency: int   = 0

    def __post_init__(self):
        check_count("slices", self.slices)
        check_positive("loop target", self.target)
        sample = check_number("sampling point", self.sample)
        if not 0 < sample <= 1 - GAP - 0.01:
            raise BenchError(f"sampling point must lie in (0, {1 - GAP - 0.01:g}] of the period, "
                             f"got {sample:g}")
        if isinstance(self.latency, bool) or not isinstance(self.latency, int) or self.latency < 0:
            raise BenchError(f"extra latency must be a whole number of periods, got {self.latency!r}")
        if self.slices + self.latency > LATCH_SLOTS:
            raise BenchError(f"slices plus extra latency must be {LATCH_SLOTS} or fewer, "
                             f"got {self.slices + self.latency}")

    def delay(self):
        """Latency from the sampling point to the period that acts, in periods."""
        return 1 - self.sample + self.latency


@dataclasses.dataclass(frozen=True)
class Pump:
    stages:           int   = 4
    capacitance:      float = 2.4e-12
    frequency:        float = 10e6
    supply:           float = 1.8
    alpha:            float = 0.0
    beta:             float = 0.0
    on_resistance:    float = None
    load_current:     float = 10e-6
    load_resistance:  float = None
    load_capacitance: float = 20e-12
    reservoir:        float = 40e-12
    sharing:          bool  = False
    loop:             Loop  = None

    def __post_init__(self):
        check_count("stage count", self.stages)
        for name, value in (("pump capacitance", self.capacitance),
                            ("clock frequency",  self.frequency),
                            ("supply",           self.supply),
                            ("load capacitance", self.load_capacitance),
                            ("output reservoir", self.reservoir)):
            check_positive(name, value)
        for name, value in (("alpha", self.alpha), ("beta", self.beta),
                            ("load current", self.load_current)):
            if check_number(name, value) < 0:
                raise BenchError(f"{name} must not be negative, got {value:g}")
        if self.on_resistance is not None:
            check_positive("switch on-resistance", self.on_resistance)
        if self.load_resistance is not None:
            check_positive("load resistance", self.load_resistance)
            if self.load_current:
                raise BenchError("give a load current or a load resistance, not both")
        if not isinstance(self.sharing, bool):
            raise BenchError(f"sharing must be on or off, got {self.sharing!r}")
        if self.loop is not None and not isinstance(self.loop, Loop):
            raise BenchError(f"loop must be a Loop, got {self.loop!r}")

    @property
    def period(self):
        return 1.0 / self.frequency

    @property
    def slices(self):
        return self.loop.slices if self.loop else 1

    @property
    def output_capacitance(self):
        return self.load_capacitance + self.reservoir

    def switch_resistance(self):
        """On-resistance of every pump switch.

        The default puts Ron C/2 at 1 % of the half period, so each transfer
        and each clock edge settles over many time constants inside its phase.
        """
        if self.on_resistance is not None:
            return self.on_resistance
        return 0.01 * (self.period / 2) / (self.capacitance / 2)


def check_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def check_positive(name, value):
    if check_number(name, value) <= 0:
        raise BenchError(f"{name} must be above zero, got {value:g}")
    return float(value)


def check_count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise BenchError(f"{name} must be a whole number of 1 or more, got {value!r}")
    return value


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def pulse(name, node, on, off, period, repeat=None, edge=EDGE):
    """Unit control pulse, rising at 'on' and back down at 'off' (fractions of period)."""
    repeat = repeat or period
    edge   = edge * period
    delay  = (START + on) * period
    width  = (off - on) * period - 2 * edge
    return f"{name} {node} 0 PULSE(0 1 {delay:.9g} {edge:.9g} {edge:.9g} {width:.9g} {repeat:.9g})"


def clock_net(branch, k, slice_index):
    """Bottom-plate net of node k: clk1 and clk2 on branch a, clk1' and clk2' on branch b."""
    return f"c{branch}{2 - k % 2}_{slice_index}"


def high_first(branch, k):
    """True when node k's clock is high in the first half of the period."""
    return (k % 2 == 1) == (branch == "a")


def node(branch, k, slice_index, stages):
    if k == 0:
        return "vdd"
    if k > stages:
        return "vout"
    return f"{branch}{k}_{slice_index}"


def slice_lines(pump, j, enable):
    """Pump, clock drivers and gated controls of slice j."""
    n    = pump.stages
    cap  = pump.capacitance / (2 * pump.slices)
    half = {True: f"first_{j}", False: f"second_{j}"}
    lines = [f"* slice {j}",
             f"Bup_{j}     up_{j}     0 V = V({enable}) * V(unit_up)",
             f"Bdown_{j}   down_{j}   0 V = 1 - V({enable}) * V(unit_away)",
             f"Bfirst_{j}  first_{j}  0 V = V({enable}) * V(unit_first)",
             f"Bsecond_{j} second_{j} 0 V = V({enable}) * V(unit_second)"]

    # clock drivers, each an ideal inverter on the supply
    for net, high in ((f"ca1_{j}", True), (f"ca2_{j}", False),
                      (f"cb1_{j}", False), (f"cb2_{j}", True)):
        if n == 1 and net[2] == "2":
            continue
        pull_up, pull_down = (f"up_{j}", f"down_{j}") if high else (f"down_{j}", f"up_{j}")
        lines += [f"Sup_{net}   {net} vdd {pull_up} 0 pumpswitch",
                  f"Sdown_{net} {net} 0   {pull_down} 0 pumpswitch"]
    if pump.sharing:
        lines.append(f"Bshare_{j} share_{j} 0 V = V({enable}) * V(unit_share)")
        lines.append(f"Sshare1_{j} ca1_{j} cb1_{j} share_{j} 0 pumpswitch")
        if n > 1:
            lines.append(f"Sshare2_{j} ca2_{j} cb2_{j} share_{j} 0 pumpswitch")

    # stage capacitors, strays and transfer switches
    for branch in "ab":
        for k in range(1, n + 1):
            top, net = node(branch, k, j, n), clock_net(branch, k, j)
            lines.append(f"C{branch}{k}_{j}  {top} {net} {cap:.6g}")
            if pump.alpha:
                lines.append(f"Cbottom{branch}{k}_{j} {net} 0 {pump.alpha * cap:.6g}")
            if pump.beta:
                lines.append(f"Ctop{branch}{k}_{j} {top} 0 {pump.beta * cap:.6g}")
        for k in range(0, n + 1):
            source, drain = node(branch, k, j, n), node(branch, k + 1, j, n)
            control = half[not high_first(branch, 1)] if k == 0 else half[high_first(branch, k)]
            lines.append(f"S{branch}{k}_{j} {source} {drain} {control} 0 pumpswitch")
    return lines


def loop_lines(pump):
    """Sampled comparator, decision pipeline and slice enables."""
    loop, T = pump.loop, pump.period
    lines = ["* regulation loop",
             f"Bcompare below 0 V = V(vout) < {loop.target:.6g} ? 1 : 0",
             pulse("Vsample", "sample", loop.sample, loop.sample + LATCH_WIDTH, T, edge=LATCH_EDGE),
             "Ssample below held0 sample 0 latchswitch",
             f"Chold0 held0 0 {HOLD_CAPACITANCE:g}"]

    # Shift order in the quiet slot: older decisions first, then the enable,
    # then the extra latency stages, so each stage copies its neighbour's
    # value of the period before.
    steps = [(f"previous{k}", f"previous{k - 1}" if k > 1 else "decision")
             for k in range(loop.slices - 1, 0, -1)]
    steps.append(("decision", f"held{loop.latency}"))
    steps += [(f"held{k}", f"held{k - 1}") for k in range(loop.latency, 0, -1)]
    for index, (target, source) in enumerate(steps):
        on = LATCH_FIRST + index * LATCH_PITCH - 1
        lines += [pulse(f"Vshift{index}", f"shift{index}", on, on + LATCH_WIDTH, T, edge=LATCH_EDGE),
                  f"Sshift{index} {source}_level {target} shift{index} 0 latchswitch"
                  if source == "decision" else
                  f"Sshift{index} {source} {target} shift{index} 0 latchswitch",
                  f"Chold_{target} {target} 0 {HOLD_CAPACITANCE:g}"]
    lines.append("Bdecision decision_level 0 V = V(decision) > 0.5 ? 1 : 0")

    # slice j runs when the last j decisions were all high
    for j in range(1, loop.slices + 1):
        terms = ["V(decision) > 0.5"] + [f"V(previous{k}) > 0.5" for k in range(1, j)]
        lines.append(f"Benable{j} enable{j} 0 V = ({' && '.join(terms)}) ? 1 : 0")
    return lines


def loop_nodes(pump):
    loop = pump.loop
    return (["held0", "decision"] + [f"held{k}" for k in range(1, loop.latency + 1)]
            + [f"previous{k}" for k in range(1, loop.slices)])


def initial_state(pump, output):
    """Node voltages just before a period starts, for a pump holding 'output'.

    Nodes whose clock is high in the first half have just received charge and
    sit at their low level, the others at their high level. With an output of
    zero every node starts at 0 V.
    """
    state = {"vout": output}
    gain  = (output - pump.supply) / pump.stages if output else 0.0
    for j in range(1, pump.slices + 1):
        for branch in "ab":
            for k in range(1, pump.stages + 1):
                low = pump.supply + (k - 1) * gain if output else 0.0
                state[node(branch, k, j, pump.stages)] = low if high_first(branch, k) else low + gain
        for net, high in ((f"ca1_{j}", True), (f"ca2_{j}", False),
                          (f"cb1_{j}", False), (f"cb2_{j}", True)):
            if pump.stages > 1 or net[2] == "1":
                state[net] = 0.0 if high or not output else pump.supply
    if pump.loop:
        state.update({name: 0.0 for name in loop_nodes(pump)})
    return state


def deck(pump, output, stop, probes):
    """Deck of one transient run from the initial state of 'output', probe lines at the end."""
    T = pump.period
    title = (f"* ideal-switch dual pump, {pump.stages} stages, {pump.capacitance:g} F, "
             f"{pump.frequency:g} Hz, {pump.supply:g} V")
    lines = [title,
             f".model pumpswitch sw vt=0.5 vh=0.1 ron={pump.switch_resistance():.6g} roff={OFF_RESISTANCE:g}",
             f".model latchswitch sw vt=0.5 vh=0.1 ron={LATCH_RESISTANCE:g} roff={OFF_RESISTANCE:g}",
             f"VDD vdd 0 DC {pump.supply:.6g}",
             "* unit phases",
             pulse("Vunit_up", "unit_up", 0, 0.5 - SHARE, T),
             pulse("Vunit_away", "unit_away", -SHARE, 0.5, T),
             pulse("Vunit_first", "unit_first", GAP, 0.5 - GAP, T),
             pulse("Vunit_second", "unit_second", 0.5 + GAP, 1 - GAP, T)]
    if pump.sharing:
        lines.append(pulse("Vunit_share", "unit_share", -SHARE, 0, T, repeat=T / 2))

    if pump.loop:
        lines += loop_lines(pump)
        enables = [f"enable{j}" for j in range(1, pump.slices + 1)]
    else:
        lines.append("Venable enable1 0 DC 1")
        enables = ["enable1"]
    for j, enable in enumerate(enables, start=1):
        lines += slice_lines(pump, j, enable)

    lines += ["* output and load",
              f"CL   vout 0 {pump.load_capacitance:.6g}",
              f"COUT vout 0 {pump.reservoir:.6g}",
              "Vsense vout load 0",
              f"Rload load 0 {pump.load_resistance:.6g}" if pump.load_resistance
              else f"Iload load 0 DC {pump.load_current:.6g}",
              "Bpower power 0 V = V(vout) * I(Vsense)"]

    state = initial_state(pump, output)
    lines.append(".ic " + " ".join(f"v({name})={value:.6g}" for name, value in state.items()))
    # Trapezoidal steps can stall on an ideal switch edge, so the deck
    # integrates with Gear's method.
    lines.append(".options method=gear")
    lines.append(f".tran {STEP * T:.6g} {stop:.9g} 0 {STEP * T:.6g} uic")
    lines += probes
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Steady:
    vout:          float
    ripple:        float
    load_current:  float
    pump_current:  float
    supply_charge: float
    efficiency:    float
    shares:        tuple
    settle:        int
    periods:       int
    cpu:           float


def timed_run(text, names):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = ngspice.run(text, names, timeout=TIMEOUT)
    after  = resource.getrusage(resource.RUSAGE_CHILDREN)
    return values, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def window(pump, settle, periods):
    check_count("settling periods", settle)
    check_count("measured periods", periods)
    return (START + settle) * pump.period, (START + settle + periods) * pump.period


def steady(pump, output, settle=SETTLE, periods=MEASURE):
    """Figures over 'periods' whole periods after 'settle' from the state of 'output'.

    The pump current counts the charge that CL and COUT gained over the
    window, and the efficiency counts their gain of stored energy, so a
    window that ends below its start is no credit.
    """
    check_positive("precharged output", output)
    start, end = window(pump, settle, periods)
    span = f"from={start:.9g} to={end:.9g}"
    measures = [f".meas tran vout_avg AVG v(vout) {span}",
                f".meas tran vout_max MAX v(vout) {span}",
                f".meas tran vout_min MIN v(vout) {span}",
                f".meas tran vout_start FIND v(vout) AT={start:.9g}",
                f".meas tran vout_end FIND v(vout) AT={end:.9g}",
                f".meas tran load_avg AVG i(Vsense) {span}",
                f".meas tran supply_integral INTEG i(VDD) {span}",
                f".meas tran load_energy INTEG v(power) {span}"]
    names = ["vout_avg", "vout_max", "vout_min", "vout_start", "vout_end",
             "load_avg", "supply_integral", "load_energy"]
    if pump.loop:
        # enables change at the quiet slot, so their shares are read over
        # windows shifted back by the same amount
        shift = (1 - LATCH_FIRST) * pump.period
        for j in range(1, pump.slices + 1):
            measures.append(f".meas tran share{j} AVG v(enable{j}) "
                            f"from={start - shift:.9g} to={end - shift:.9g}")
            names.append(f"share{j}")

    values, cpu = timed_run(deck(pump, output, end, measures), names)
    length = end - start
    stored = pump.output_capacitance * (values["vout_end"] - values["vout_start"])
    energy = 0.5 * pump.output_capacitance * (values["vout_end"] ** 2 - values["vout_start"] ** 2)
    supply = -values["supply_integral"]
    if supply <= 0:
        raise ngspice.SimulationError(f"supply charge over the window is {supply:.4g} C, not above zero")
    return Steady(vout=values["vout_avg"],
                  ripple=values["vout_max"] - values["vout_min"],
                  load_current=values["load_avg"],
                  pump_current=values["load_avg"] + stored / length,
                  supply_charge=supply / periods,
                  efficiency=(values["load_energy"] + energy) / (pump.supply * supply),
                  shares=tuple(values[f"share{j}"] for j in range(1, pump.slices + 1)) if pump.loop else (),
                  settle=settle, periods=periods, cpu=cpu)


def setup(pump, level, periods=SETUP):
    """Time from the start with every node at 0 V until VOUT first reaches 'level'.

    VOUT that never reaches the level inside the window of periods raises
    SetupNotReached, never a figure.
    """
    check_positive("set-up level", level)
    check_count("set-up periods", periods)
    end = (START + periods) * pump.period

    # The probe follows VOUT and jumps past the level a little after the
    # window ends, so its first crossing always exists and one past the end
    # means VOUT never got there. The margin keeps the interpolated crossing
    # of the jump itself clear of the window.
    jump = end + GAP * pump.period
    measures = [f"Bprobe probe 0 V = V(vout) + (time > {jump:.9g} ? {2 * level + 1:.6g} : 0)",
                f".meas tran vout_peak MAX v(vout) from=0 to={end:.9g}",
                f".meas tran setup_time WHEN v(probe)={level:.6g} RISE=1"]
    text = deck(pump, 0.0, end + 2 * GAP * pump.period, measures)
    values, cpu = timed_run(text, ["vout_peak", "setup_time"])
    if values["setup_time"] > end:
        raise SetupNotReached(f"VOUT never reached {level:.4g} V within {periods} periods from "
                              f"every node at 0 V (peak {values['vout_peak']:.4g} V)")
    return values["setup_time"], cpu


# ---------------------------------------------------------------------------
# Comparison with the hand analysis
# ---------------------------------------------------------------------------

# quantity: (kind of error, tolerance)
TOLERANCES = {
    "vout":       ("relative", 0.02),
    "rs":         ("relative", 0.05),
    "setup":      ("relative", 0.10),
    "efficiency": ("absolute", 0.03),
}


@dataclasses.dataclass(frozen=True)
class Comparison:
    quantity:  str
    measured:  float
    predicted: float
    error:     float
    tolerance: float
    within:    bool


def compare(quantity, measured, predicted):
    """Measured figure against its prediction, inside or outside the tolerance."""
    if quantity not in TOLERANCES:
        raise BenchError(f"no tolerance for {quantity!r}; known: {', '.join(TOLERANCES)}")
    measured  = check_number(f"measured {quantity}", measured)
    predicted = check_number(f"predicted {quantity}", predicted)
    kind, tolerance = TOLERANCES[quantity]
    if kind == "relative":
        if predicted == 0:
            raise BenchError(f"predicted {quantity} is zero, so no relative error exists")
        error = (measured - predicted) / abs(predicted)
    else:
        error = measured - predicted
    return Comparison(quantity, measured, predicted, error, tolerance, abs(error) <= tolerance)


def fit_line(points):
    """Open-circuit output and Rs from a least-squares line through (current, vout)."""
    if len(points) < 2:
        raise BenchError(f"a slope needs two points or more, got {len(points)}")
    count   = len(points)
    mean_i  = sum(i for i, _ in points) / count
    mean_v  = sum(v for _, v in points) / count
    spread  = sum((i - mean_i) ** 2 for i, _ in points)
    if spread == 0:
        raise BenchError("every point has the same current, so no slope exists")
    slope = sum((i - mean_i) * (v - mean_v) for i, v in points) / spread
    return mean_v - slope * mean_i, -slope


def predicted_output(pump, current, stages=None):
    """Equation 2.7 for the bench, ideal switches (VD = 0) and Vin = Vphi source = VDD."""
    return equations.loaded_output(stages or pump.stages, pump.supply, pump.supply,
                                   pump.frequency, pump.capacitance, current, beta=pump.beta)


def predicted_resistance(pump, stages=None):
    return equations.output_resistance(stages or pump.stages, pump.frequency, pump.capacitance,
                                       beta=pump.beta)


def predicted_setup(pump, level, stages=None, resistance_factor=1.0):
    """Equation 2.15 with a load resistor, the constant-current form with a current load."""
    stages = stages or pump.stages
    source = equations.open_circuit_output(stages, pump.supply, pump.supply, beta=pump.beta)
    rs     = predicted_resistance(pump, stages) * resistance_factor
    if pump.load_resistance:
        return equations.setup_time(source, rs, pump.load_resistance, pump.output_capacitance, level)
    return equations.setup_time_current(source, rs, pump.output_capacitance, pump.load_current, level)


def predicted_efficiency(pump, output, stages=None, alpha=None):
    """Equation 4.1, or 4.4 with the charge-sharing clocks."""
    bound = equations.shared_efficiency if pump.sharing else equations.palumbo_efficiency
    return bound(stages or pump.stages, pump.supply, output,
                 pump.alpha if alpha is None else alpha)


def ripple_budget(pump, current):
    """One slice's step times (1 + latency / T), plus the load droop over one period."""
    if not pump.loop:
        raise BenchError("the ripple budget needs a regulation loop")
    total = equations.deliverable_current(pump.stages, pump.supply, pump.supply, pump.frequency,
                                          pump.capacitance, pump.loop.target, beta=pump.beta)
    step  = total / pump.slices * pump.period / pump.output_capacitance
    droop = current * pump.period / pump.output_capacitance
    return step * (1 + pump.loop.delay()) + droop


# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

# kit: (supply, target, pump capacitance)
KITS = {
    "sky130A":    (1.80, 5.00, 2.4e-12),
    "ihp-sg13g2": (1.20, 3.60, 4.2e-12),
}

# The spec load is 10 uA; set-up and the loop add the divider's 1 uA.
LOADS        = (5e-6, 10e-6, 15e-6)
DIVIDED_LOAD = 11e-6
STRAY        = 0.10
ALPHAS       = (0.05, 0.10)
FAST_HOT     = (1.98, 1.1 * 2.4e-12)


def kit_pump(kit, stages, **changes):
    supply, _, capacitance = KITS[kit]
    return Pump(stages=stages, supply=supply, capacitance=capacitance, **changes)


def output_points(kit, stages, beta=0.0, loads=LOADS):
    """(pump, steady) at each load, precharged to the 2.7 prediction."""
    results = []
    for current in loads:
        pump = kit_pump(kit, stages, load_current=current, beta=beta)
        results.append((pump, steady(pump, predicted_output(pump, current))))
    return results


def setup_case(kit, stages, resistive):
    _, target, _ = KITS[kit]
    changes = (dict(load_current=0.0, load_resistance=target / DIVIDED_LOAD) if resistive
               else dict(load_current=DIVIDED_LOAD))
    pump = kit_pump(kit, stages, **changes)
    return pump, setup(pump, 0.9 * target)


def efficiency_case(kit, stages, alpha, sharing):
    """Pump loaded so that 2.7 puts VOUT on the target."""
    supply, target, capacitance = KITS[kit]
    current = equations.deliverable_current(stages, supply, supply, 10e6, capacitance, target)
    pump = kit_pump(kit, stages, alpha=alpha, sharing=sharing, load_current=current)
    return pump, steady(pump, target)


def loop_case(slices, sample, supply=FAST_HOT[0], capacitance=FAST_HOT[1], alpha=0.0,
              settle=40, periods=40):
    """Skip-mode loop to 5.00 V with the 11 uA load, from VOUT precharged to the target."""
    pump = Pump(stages=4, supply=supply, capacitance=capacitance, alpha=alpha,
                load_current=DIVIDED_LOAD, loop=Loop(target=5.0, slices=slices, sample=sample))
    return pump, steady(pump, 5.0, settle=settle, periods=periods)


def row(quantity, kit, stages, comparison, unit, scale, note=""):
    """One printed line of a comparison, errors in % (relative) or points (absolute)."""
    relative = TOLERANCES[quantity][0] == "relative"
    return (f"{quantity:<10} N={stages} {KITS[kit][0]:.2f} V  "
            f"measured {comparison.measured * scale:9.4f} {unit:<4} "
            f"predicted {comparison.predicted * scale:9.4f} {unit:<4} "
            f"error {comparison.error * 100:+7.2f} {'%' if relative else 'pt'} "
            f"tolerance {comparison.tolerance * 100:g} "
            f"{'within' if comparison.within else 'OUTSIDE'}{'  ' + note if note else ''}")


def grid(workers=3):
    """Every comparison of the bench against the hand analysis, three runs at a time."""
    jobs = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        for kit in KITS:
            for stages in (3, 4):
                jobs[("vout", kit, stages)] = pool.submit(output_points, kit, stages)
                for resistive in (True, False):
                    jobs[("setup", kit, stages, resistive)] = pool.submit(setup_case, kit, stages, resistive)
                for alpha in ALPHAS:
                    for sharing in (False, True):
                        jobs[("efficiency", kit, stages, alpha, sharing)] = pool.submit(
                            efficiency_case, kit, stages, alpha, sharing)
            jobs[("stray", kit)] = pool.submit(output_points, kit, 4, STRAY, (10e-6,))
        for slices in (1, 2):
            for sample in (0.8, 0.5):
                jobs[("loop", slices, sample)] = pool.submit(loop_case, slices, sample)
        jobs[("regulated",)] = pool.submit(functools.partial(loop_case, 2, 0.8, 1.80, 2.4e-12, 0.05))
        results = {key: job.result() for key, job in jobs.items()}

    lines, cpu = [], []
    for key, result in results.items():
        if key[0] == "vout":
            _, kit, stages = key
            for pump, figures in result:
                lines.append(row("vout", kit, stages,
                                 compare("vout", figures.vout, predicted_output(pump, figures.pump_current)),
                                 "V", 1, f"at {figures.pump_current * 1e6:.3f} uA"))
                cpu.append(("steady", figures.cpu))
            points = [(figures.pump_current, figures.vout) for _, figures in result]
            _, rs = fit_line(points)
            lines.append(row("rs", kit, stages, compare("rs", rs, predicted_resistance(result[0][0])),
                             "kOhm", 1e-3, "slope over 5, 10 and 15 uA"))
        elif key[0] == "stray":
            _, kit = key
            pump, figures = result[0]
            lines.append(row("vout", kit, 4,
                             compare("vout", figures.vout, predicted_output(pump, figures.pump_current)),
                             "V", 1, f"beta {STRAY:g}, stray form of 2.7"))
        elif key[0] == "setup":
            _, kit, stages, resistive = key
            pump, (time, run_cpu) = result
            level = 0.9 * KITS[kit][1]
            note = (f"2.15, RL {pump.load_resistance / 1e3:.0f} kOhm" if resistive
                    else "current load 11 uA, closed form")
            lines.append(row("setup", kit, stages, compare("setup", time, predicted_setup(pump, level)),
                             "us", 1e6, note))
            if resistive:
                light = equations.setup_time_light_load(stages, pump.supply, pump.frequency,
                                                        pump.capacitance, pump.output_capacitance, level)
                lines.append(row("setup", kit, stages, compare("setup", time, light), "us", 1e6,
                                 "2.16 against the same RL run"))
            cpu.append(("setup", run_cpu))
        elif key[0] == "efficiency":
            _, kit, stages, alpha, sharing = key
            pump, figures = result
            note = f"alpha {alpha:g}, {'4.4 with sharing' if sharing else '4.1'}, VOUT {figures.vout:.3f} V"
            lines.append(row("efficiency", kit, stages,
                             compare("efficiency", figures.efficiency, predicted_efficiency(pump, figures.vout)),
                             "%", 100, note))
            cpu.append(("steady", figures.cpu))
        elif key[0] == "regulated":
            pump, figures = result
            lines.append(row("efficiency", "sky130A", 4,
                             compare("efficiency", figures.efficiency, predicted_efficiency(pump, figures.vout)),
                             "%", 100, f"alpha 0.05, 4.1, loop with 2 slices at 11 uA, VOUT {figures.vout:.3f} V"))
            cpu.append(("loop", figures.cpu))
        else:
            _, slices, sample = key
            pump, figures = result
            budget = ripple_budget(pump, DIVIDED_LOAD)
            lines.append(f"loop       S={slices} sample {sample:g} T  ripple {figures.ripple * 1e3:6.2f} mV  "
                         f"budget {budget * 1e3:6.2f} mV  VOUT {figures.vout:.4f} V  "
                         f"efficiency {figures.efficiency * 100:.2f} %  "
                         f"shares {', '.join(f'{share:.3f}' for share in figures.shares)}")
            cpu.append(("loop", figures.cpu))
    return lines, cpu


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE    = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)


def quantity(text):
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"cannot read {text!r} as a value")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def describe(pump):
    load = (f"{pump.load_resistance / 1e3:.4g} kOhm" if pump.load_resistance
            else f"{pump.load_current * 1e6:.4g} uA")
    loop = (f", loop to {pump.loop.target:g} V with {pump.slices} slice(s) sampled at "
            f"{pump.loop.sample:g} T and {pump.loop.latency} extra period(s) of latency"
            if pump.loop else "")
    return (f"{pump.stages} stages, C {pump.capacitance * 1e12:.4g} pF, {pump.frequency / 1e6:g} MHz, "
            f"VDD {pump.supply:g} V, alpha {pump.alpha:g}, beta {pump.beta:g}, load {load}, "
            f"sharing {'on' if pump.sharing else 'off'}{loop}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.ideal_pump",
                                     description="Ideal-switch dual charge pump in ngspice.")
    parser.add_argument("--grid", action="store_true", help="run every comparison with the hand analysis")
    parser.add_argument("--stages", type=int, default=4)
    parser.add_argument("--supply", type=quantity, default=1.8)
    parser.add_argument("--capacitance", type=quantity, default=2.4e-12)
    parser.add_argument("--frequency", type=quantity, default=10e6)
    parser.add_argument("--alpha", type=float, default=0.0)
    parser.add_argument("--beta", type=float, default=0.0)
    parser.add_argument("--on-resistance", type=quantity)
    parser.add_argument("--load-current", type=quantity, default=10e-6)
    parser.add_argument("--load-resistance", type=quantity)
    parser.add_argument("--load-capacitance", type=quantity, default=20e-12)
    parser.add_argument("--reservoir", type=quantity, default=40e-12)
    parser.add_argument("--sharing", action="store_true")
    parser.add_argument("--slices", type=int, help="regulate in skip mode with this many slices")
    parser.add_argument("--target", type=quantity, default=5.0)
    parser.add_argument("--sample", type=float, default=0.8)
    parser.add_argument("--latency", type=int, default=0, help="extra latency in whole periods")
    parser.add_argument("--precharge", type=quantity, help="VOUT at the start (default: the prediction)")
    parser.add_argument("--settle", type=int, default=SETTLE)
    parser.add_argument("--periods", type=int, default=MEASURE)
    parser.add_argument("--setup", type=quantity, help="set-up run to this VOUT from every node at 0 V")
    parser.add_argument("--setup-periods", type=int, default=SETUP)
    arguments = parser.parse_args(argv)

    try:
        if arguments.grid:
            lines, cpu = grid()
            print("\n".join(lines))
            for kind in ("steady", "setup", "loop"):
                times = [seconds for name, seconds in cpu if name == kind]
                if times:
                    print(f"cpu_{kind}_s = {max(times):.2f}  (largest CPU time of one {kind} run, "
                          f"{len(times)} runs)")
            return 0

        loop = None
        if arguments.slices:
            loop = Loop(target=arguments.target, slices=arguments.slices,
                        sample=arguments.sample, latency=arguments.latency)
        load_current = 0.0 if arguments.load_resistance else arguments.load_current
        pump = Pump(stages=arguments.stages, capacitance=arguments.capacitance,
                    frequency=arguments.frequency, supply=arguments.supply, alpha=arguments.alpha,
                    beta=arguments.beta, on_resistance=arguments.on_resistance,
                    load_current=load_current, load_resistance=arguments.load_resistance,
                    load_capacitance=arguments.load_capacitance, reservoir=arguments.reservoir,
                    sharing=arguments.sharing, loop=loop)
        run = describe(pump)

        if arguments.setup:
            time, cpu = setup(pump, arguments.setup, arguments.setup_periods)
            print(f"setup_us = {time * 1e6:.4f}  (VOUT first at {arguments.setup:g} V from every node "
                  f"at 0 V, window {arguments.setup_periods} periods; {run})")
            print(f"cpu_s = {cpu:.2f}  (ngspice CPU time of the run)")
            return 0

        if arguments.precharge:
            output = arguments.precharge
        elif loop:
            output = loop.target
        elif pump.load_resistance:
            source = equations.open_circuit_output(pump.stages, pump.supply, pump.supply, beta=pump.beta)
            rs     = predicted_resistance(pump)
            output = source * pump.load_resistance / (rs + pump.load_resistance)
        else:
            output = predicted_output(pump, pump.load_current)
        figures = steady(pump, output, arguments.settle, arguments.periods)
        window_text = (f"periods {arguments.settle + 1} to {arguments.settle + arguments.periods} "
                       f"after precharge to {output:.4g} V; {run}")
        print(f"vout_v = {figures.vout:.5f}  (mean VOUT over {window_text})")
        print(f"ripple_mv = {figures.ripple * 1e3:.3f}  (VOUT peak to peak over the same periods)")
        print(f"load_ua = {figures.load_current * 1e6:.4f}  (mean load current)")
        print(f"pump_ua = {figures.pump_current * 1e6:.4f}  (load current plus the charge gained by "
              f"CL and COUT over the window)")
        print(f"supply_charge_pc = {figures.supply_charge * 1e12:.4f}  (charge from VDD per period, "
              f"clock drivers and input switches)")
        print(f"efficiency_pct = {figures.efficiency * 100:.3f}  (output energy with the change "
              f"stored on CL and COUT, over supply energy)")
        for j, share in enumerate(figures.shares, start=1):
            if loop:
                print(f"share{j} = {share:.4f}  (share of pumped periods of slice {j})")
        print(f"cpu_s = {figures.cpu:.2f}  (ngspice CPU time of the run)")
    except (BenchError, equations.AnalysisError, ngspice.SimulationError) as error:
        print(f"ideal_pump: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
