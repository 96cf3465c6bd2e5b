# ---------------------------------------------------------------------------
# stages.py: real-device stage figures for the sizing study
# ---------------------------------------------------------------------------

import concurrent.futures
import dataclasses

from hodder_lift import design, kits, sizing
from hodder_lift.characterise import ngspice, steady
from study import budget, variants

CORNERS = ("slow_cold", "typical", "fast_hot")
WORKERS = 3


@dataclasses.dataclass(frozen=True)
class Run:
    """One steady-state bench run of one stage of one variant."""
    kit:       str
    overrides: tuple
    bench:     tuple
    polarity:  str
    corner:    str
    edge:      float
    figures:   dict


def mim_share(kit, block, corner_name):
    """Capacitance of the pump tile at the corner over its nominal value."""
    side, _ = sizing.tile(block, kit)
    nominal = kit.mim_capacitance(side, side)
    model   = {"slow_cold": kit.mim_capacitance_low, "typical": kit.mim_capacitance,
               "fast_hot": kit.mim_capacitance_high}[corner_name]
    return model(side, side) / nominal


def conditions(kit_name, corner_name, overrides):
    """Supply, MiM share and block of a corner with the variant's overrides."""
    kit    = kits.load(kit_name)
    corner = ngspice.corner(kit, corner_name)
    block  = design.load(kit_name, overrides=overrides)
    return corner.supply, mim_share(kit, block, corner_name), block


def to_stage(figures):
    """Budget view of one bench result.

    The node of a chain carries the loads of both stages beside it, so its
    coupling adds the losses of the stage's two sides. The transfer share is
    the delivered charge over that of ideal switches between the same levels:
    LOW lifted by coupling_low VDD meets HIGH lowered by coupling_high VDD, each
    capacitor C / coupling with its stray, so C (VDD - 2 gain / (rl + rh)).
    The clock term keeps what each clock gives beyond coupling times the
    transferred charge, which does not follow the bench's levels.
    """
    level  = figures["levels"]
    low    = figures["coupling_low"]
    high   = figures["coupling_high"]
    charge = figures["iout_ua"] * 1e-6 * level.period
    ideal  = level.pump * (level.supply - 2 * level.gain / (low + high))
    if ideal <= 0:
        raise budget.BudgetError(f"ideal switches move no charge between the bench levels "
                                 f"(gain {level.gain:.3f} V at {level.supply:.2f} V)")
    # the clock charge beyond coupling times the transferred charge, each side
    clock = (figures["qclock_fc"]["low"] * 1e-15 - low * charge
             + figures["qclock_fc"]["high"] * 1e-15 - high * charge)
    return budget.Stage(coupling=1 / (1 / low + 1 / high - 1), transfer=charge / ideal,
                        clock=clock, boost=figures["qboost_fc"] * 1e-15, well=figures["qwell_fc"] * 1e-15)


def run_one(kit, extracted, built, build_overrides, bench_overrides, polarity, corner, edge):
    name = "pump_stage_n" if polarity == "n" else "pump_stage_p"
    figures = steady.characterise(extracted / f"{name}.spice", built / f"{name}.gds", polarity, corner,
                                  kit_name=kit, overrides=tuple(build_overrides) + tuple(bench_overrides),
                                  edge=edge)
    return Run(kit, tuple(build_overrides), tuple(bench_overrides), polarity, corner, edge, figures)


def grid(kit, root, builds, corners=CORNERS, bench=((),), edges=(None,), workers=WORKERS):
    """Bench runs of both stages for every build, corner, bench override set and edge."""
    jobs = []
    for overrides in builds:
        built, extracted = variants.build(kit, overrides, root)
        for corner in corners:
            for bench_overrides in bench:
                for edge in edges:
                    for polarity in ("n", "p"):
                        jobs.append((kit, extracted, built, overrides, bench_overrides, polarity, corner, edge))

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda job: run_one(*job), jobs))


def pair(runs, overrides, corner, bench=(), edge=None):
    """The N and P runs of one build, corner, bench override set and edge."""
    found = {}
    for run in runs:
        if (run.overrides, run.corner, run.bench, run.edge) == (tuple(overrides), corner, tuple(bench), edge):
            found[run.polarity] = run
    if set(found) != {"n", "p"}:
        raise budget.BudgetError(f"no N and P run for {overrides} at {corner} with {bench}")
    return found["n"], found["p"]
