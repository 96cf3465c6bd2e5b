# ---------------------------------------------------------------------------
# budget.py: drive, set-up and energy budget of the pump
# ---------------------------------------------------------------------------

import dataclasses
import math

# Supply charge of a 2 VDD boost doubler per boost charge: twice the charge
# from VDD, and half again for the doubler's own capacitors.
DOUBLER = 3.0

# Share of the boost charge left after charge sharing of complementary nets
BOOST_SHARED = 0.5

# Own gate charge of the clock drivers, as a share of the clock charge
DRIVER_SHARE = 0.10


class BudgetError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Stage:
    """One real stage at one corner, as the steady-state bench measured it."""
    coupling: float
    transfer: float
    clock:    float
    boost:    float
    well:     float = 0.0


@dataclasses.dataclass(frozen=True)
class Fixed:
    """Power of the consumers that run every period (W)."""
    oscillator: float
    logic:      float
    comparator: float
    leakage:    float

    @property
    def total(self):
        return self.oscillator + self.logic + self.comparator + self.leakage


@dataclasses.dataclass(frozen=True)
class Pump:
    stages:      int
    capacitance: float
    slices:      int
    frequency:   float
    supply:      float
    alpha:       float
    cap_share:   float = 1.0


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{name}: {value!r} is not a positive number")
    return value


def branch(pump):
    """Capacitance of one branch of one slice at the corner (F)."""
    return pump.cap_share * pump.capacitance / (2 * pump.slices)


# ---------------------------------------------------------------------------
# Strength
# ---------------------------------------------------------------------------

def chain(pump, stage_n, stage_p):
    """The N nodes of each branch, each taken with the stage that empties it:
    the lower branch's N - 1 N-stages and its P output stage, the upper
    branch's N P-stages with the first node's coupling set by its N input
    stage."""
    positive("stages", pump.stages)
    lower = [stage_n] * (pump.stages - 1) + [stage_p]
    upper = [stage_p] * (pump.stages - 1) + [stage_n]
    return lower, upper


def branch_current(pump, stages, output):
    """Current of one branch of one slice into output (A), each stage a swing
    of coupling VDD less the drop coupling I / (f C transfer); the node's stray
    shares the transfer, so the drop is coupling times that of C alone."""
    positive("supply", pump.supply)
    positive("frequency", pump.frequency)
    capacitance = positive("capacitance", branch(pump))
    swing   = pump.supply + sum(stage.coupling * pump.supply for stage in stages)
    drop    = sum(positive("coupling", stage.coupling)
                  / (pump.frequency * capacitance * positive("transfer", stage.transfer)) for stage in stages)
    current = (swing - output) / drop
    return current, swing, drop


def drive(pump, stage_n, stage_p, output):
    """Current of every slice and both branches into output (A); an error when
    the open-circuit output does not reach it."""
    total = 0.0
    for stages in chain(pump, stage_n, stage_p):
        current, swing, _ = branch_current(pump, stages, output)
        if current <= 0:
            raise BudgetError(f"open-circuit output {swing:.3f} V does not reach {output:.3f} V")
        total += current
    return pump.slices * total


def resistance(pump, stage_n, stage_p):
    """Output resistance of the whole pump (ohm) and its open-circuit output (V)."""
    conductance, swings = 0.0, []
    for stages in chain(pump, stage_n, stage_p):
        _, swing, drop = branch_current(pump, stages, 0.0)
        conductance += pump.slices / drop
        swings.append(swing)
    return 1 / conductance, min(swings)


def setup_time(pump, stage_n, stage_p, load, output, target, capacitance):
    """Set-up time (s) from 0 V to target with a resistive load output / load."""
    rs, open_circuit = resistance(pump, stage_n, stage_p)
    rl = output / positive("load", load)
    thevenin = open_circuit * rl / (rs + rl)
    if target >= thevenin:
        raise BudgetError(f"loaded output {thevenin:.3f} V never reaches {target:.3f} V")
    return rs * rl / (rs + rl) * positive("capacitance", capacitance) * math.log(thevenin / (thevenin - target))


# ---------------------------------------------------------------------------
# Energy
# ---------------------------------------------------------------------------

def ideal_stage(pump, coupling, output):
    """Stage of ideal switches whose node keeps coupling of the clock swing.

    The clock lifts its node by coupling VDD, so beyond coupling times the
    transferred charge it puts C (1 - coupling) VDD into the capacitor at each
    edge; the stray carries the rest of the transfer and is refilled from the
    stage before.
    """
    return Stage(coupling=coupling, transfer=1.0,
                 clock=branch(pump) * (1 - coupling) * pump.supply, boost=0.0)


def period_charges(pump, stage_n, stage_p, output, shared_boost=True, driver_share=DRIVER_SHARE):
    """Delivered and supply charges (C) of one pumped period of one slice.

    A node's clock gives coupling times the charge that passes the node, and
    beyond that the stage's clock term: the edge charge of the node's stray,
    the well swing and the other loads on the node.
    """
    delivered, ideal = 0.0, 0.0
    for stages in chain(pump, stage_n, stage_p):
        current, swing, _ = branch_current(pump, stages, output)
        if current <= 0:
            raise BudgetError(f"open-circuit output {swing:.3f} V does not reach {output:.3f} V")
        delivered += current / pump.frequency
        ideal     += sum(stage.coupling for stage in stages) * current / pump.frequency

    # Input, the clock of every node, bottom plates, boost and drivers. Each
    # branch has N nodes and N + 1 stage cells, so a slice holds N + 1 of each
    # stage type, each with its own boost net.
    loads  = pump.stages * (stage_n.clock + stage_p.clock)
    wells  = pump.stages * (stage_n.well + stage_p.well)
    bottom = pump.stages * pump.alpha * 2 * branch(pump) * pump.supply
    boost  = ((pump.stages + 1) * (stage_n.boost + stage_p.boost) * DOUBLER
              * (BOOST_SHARED if shared_boost else 1.0))
    driver = driver_share * (ideal + loads + bottom)
    return {"delivered": delivered, "input": delivered, "clocks": ideal, "wells": wells,
            "node_loads": loads - wells, "bottom": bottom, "boost": boost, "drivers": driver}


def efficiency(pump, stage_n, stage_p, output, load, divider, fixed, shared_boost=True,
               driver_share=DRIVER_SHARE):
    """Efficiency, the supply power of each consumer (W) in regulation, and the
    share of periods pumped."""
    positive("load", load)
    charges = period_charges(pump, stage_n, stage_p, output, shared_boost, driver_share)
    rate    = (load + divider) / charges["delivered"]
    powers  = {name: pump.supply * charge * rate for name, charge in charges.items() if name != "delivered"}
    powers.update(oscillator=fixed.oscillator, logic=fixed.logic, comparator=fixed.comparator,
                  leakage=fixed.leakage)
    supply = sum(powers.values())
    return output * load / supply, powers, rate / pump.frequency
