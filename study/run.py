# ---------------------------------------------------------------------------
# run.py: sizing study figures of both kits
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from benches import ideal_pump
from hodder_lift import design, kits, sizing
from hodder_lift.characterise import ngspice
from study import budget, stages, variants

KITS = ("sky130A", "ihp-sg13g2")

# ---------------------------------------------------------------------------
# Conditions of the specification and the study
# ---------------------------------------------------------------------------

# top of the output window, where the drive row is judged
WINDOW_TOP = {"sky130A": 5.10, "ihp-sg13g2": 3.672}

# The oscillator trims in steps of 3 % or less, so the lowest trimmed clock
# lies half a step under 10 MHz.
TRIM_STEP     = 0.03
LOAD          = 10e-6
DIVIDER       = 1e-6
ALPHA         = 0.05
SETUP_SHARE   = 0.9
DRIVE_MARGIN  = 1.25
SAMPLE_POINT  = 0.8
LOOP_SETTLE   = 40
LOOP_PERIODS  = 40
SETUP_PERIODS = 300

# Power of the consumers that run every period (W) at 1.80 V or 1.20 V and
# 10 MHz, as budgets that their own blocks must meet; the switched parts scale
# with VDD squared, leakage is given per corner.
FIXED = {
    "sky130A":    dict(oscillator=8e-6, logic=6e-6, comparator=4e-6,
                       leakage={"slow_cold": 0.1e-6, "typical": 0.5e-6, "fast_hot": 10e-6}),
    "ihp-sg13g2": dict(oscillator=5e-6, logic=3e-6, comparator=2.5e-6,
                       leakage={"slow_cold": 0.1e-6, "typical": 0.5e-6, "fast_hot": 8e-6}),
}

# boost ratios and clock edges of the stage grid
RATIOS     = (0.70, 0.85)
GRID_EDGES = (1e-9, 2e-9, 3e-9)

# Stage devices chosen from the stage grid, the same for every candidate
DEVICES = {
    "sky130A":    ("boost_ratio=0.70", "body_width_n=3.36 um", "body_width_p=3.36 um",
                   "aux_width_n=1.68 um", "aux_width_p=2.40 um", "clock_edge=3 ns"),
    "ihp-sg13g2": ("boost_ratio=0.70", "body_width_n=2.40 um", "body_width_p=3.36 um",
                   "aux_width_n=1.68 um", "aux_width_p=4.20 um", "clock_edge=2 ns"),
}

# Values of the plan's first cut
FIRST_CUT = {
    "sky130A":    ("stages=4", "slices=2", "pump_capacitance=2.4 pF", "reservoir=40 pF", "boost_ratio=0.85",
                   "body_width_n=0.42 um", "body_width_p=0.42 um", "aux_width_n=0.42 um",
                   "aux_width_p=0.60 um", "clock_edge=1 ns"),
    "ihp-sg13g2": ("stages=4", "slices=2", "pump_capacitance=4.2 pF", "reservoir=40 pF", "boost_ratio=0.85",
                   "body_width_n=0.30 um", "body_width_p=0.42 um", "aux_width_n=0.42 um",
                   "aux_width_p=1.05 um", "clock_edge=1 ns"),
}

# Candidate designs, each a set of overrides of the design file
CANDIDATES = {
    "sky130A": {
        "first cut":   FIRST_CUT["sky130A"],
        "N4 S1":       DEVICES["sky130A"] + ("stages=4", "slices=1", "pump_capacitance=2.8 pF",
                                              "reservoir=60 pF"),
        "N3 S1":       DEVICES["sky130A"] + ("stages=3", "slices=1", "pump_capacitance=6.0 pF",
                                              "reservoir=60 pF"),
        "design file": (),
    },
    "ihp-sg13g2": {
        "first cut":   FIRST_CUT["ihp-sg13g2"],
        "N4 S2":       DEVICES["ihp-sg13g2"] + ("stages=4", "slices=2", "pump_capacitance=4.8 pF",
                                                 "reservoir=60 pF"),
        "design file": (),
    },
}


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

class Report:
    def __init__(self, stream):
        self.stream = stream

    def line(self, name, value, unit, where):
        print(f"{name} = {value:.4g} {unit} ({where})", file=self.stream, flush=True)

    def title(self, text):
        print(f"\n# {text}", file=self.stream, flush=True)


def label(overrides):
    return ", ".join(overrides) or "design file"


# ---------------------------------------------------------------------------
# Item 4: one real stage of each type on the stage grid
# ---------------------------------------------------------------------------

def stage_grid(kit, root, report):
    """Both stages of the design file at two boost ratios and the least, the
    chosen and twice the chosen body widths, at edges of 1, 2 and 3 ns; and
    the auxiliary devices of the first cut at the design file's edge."""
    chosen = dict(item.split("=") for item in DEVICES[kit])
    least  = width(kits.load(kit).RULES["gate_width"])
    twice  = [width(2 * float(chosen[key].split()[0])) for key in ("body_width_n", "body_width_p")]
    builds = []
    for ratio in RATIOS:
        for body_n, body_p in ((least, least), (chosen["body_width_n"], chosen["body_width_p"])):
            builds.append((f"boost_ratio={ratio:.2f}", f"body_width_n={body_n}", f"body_width_p={body_p}"))
    builds.append((f"boost_ratio={RATIOS[0]:.2f}", f"body_width_n={twice[0]}", f"body_width_p={twice[1]}"))
    runs = stages.grid(kit, root, builds, edges=GRID_EDGES)

    first = dict(item.split("=") for item in FIRST_CUT[kit])
    runs += stages.grid(kit, root, [(f"aux_width_n={first['aux_width_n']}",
                                     f"aux_width_p={first['aux_width_p']}")])

    report.title(f"{kit}: stage grid, steady-state bench on the design file's stages, last of "
                 f"{stages.steady.PERIODS} periods")
    for run in runs:
        edge = run.edge if run.edge is not None else run.figures["levels"].edge
        where = f"{kit} pump_stage_{run.polarity} at {run.corner}, {label(run.overrides)}, {edge * 1e9:g} ns edges"
        figures = run.figures
        report.line("iout", figures["iout_ua"], "uA", where + ", into the target level")
        report.line("coupling_low", figures["coupling_low"], "", where)
        report.line("coupling_high", figures["coupling_high"], "", where)
        report.line("qboost", figures["qboost_fc"], "fC", where + ", per period")
        report.line("qwell", figures["qwell_fc"], "fC", where + ", well swing each way, per period")
        report.line("qrev", figures["qrev_fc"], "fC", where + ", transfer device reverse, per period")
        for net in ("low", "high", "gate"):
            report.line(f"vfwd_{net}", figures["vfwd_mv"][net], "mV", where + ", peak forward")
            report.line(f"qfwd_{net}", figures["qfwd_fc"][net], "fC", where + ", forward per period")
    return runs


def width(value):
    """Width override text of a number in um or a text such as '3.36 um'."""
    return value if isinstance(value, str) else f"{value:.2f} um"


# ---------------------------------------------------------------------------
# Candidates
# ---------------------------------------------------------------------------

def lowest_clock(block):
    return block.clock_frequency * (1 - TRIM_STEP / 2)


def fixed_power(kit, corner, supply):
    table = FIXED[kit]
    scale = (supply / design.load(kit).supply) ** 2
    return budget.Fixed(oscillator=table["oscillator"] * scale, logic=table["logic"] * scale,
                        comparator=table["comparator"] * scale, leakage=table["leakage"][corner])


def pump_at(kit, corner, overrides, frequency=None):
    supply, share, block = stages.conditions(kit, corner, overrides)
    return budget.Pump(stages=block.stages, capacitance=block.pump_capacitance, slices=block.slices,
                       frequency=frequency or block.clock_frequency, supply=supply, alpha=ALPHA,
                       cap_share=share), block


def cell_area(path):
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cells()[0].dbbox()
    return box.width() * box.height()


def area(kit, block, built):
    """Pump area estimate (um2): MiM tiles of the pump and reservoir, and the
    stage cells, each at its cell's bounding box."""
    counts = {"pump": round(block.pump_capacitance / sizing.tile_capacitance(block)),
              "reservoir": round(block.reservoir / sizing.tile_capacitance(block))}
    tile = cell_area(built / "pump_cap.gds")
    cells = (block.stages + 1) * block.slices * (cell_area(built / "pump_stage_n.gds")
                                                 + cell_area(built / "pump_stage_p.gds"))
    return (counts["pump"] + counts["reservoir"]) * tile + cells


def quarter_fault(pump, stage_n, stage_p, output):
    """Drive with the capacitor of one node of one branch of one slice at a
    quarter of its size; the other slices are whole."""
    lower, upper = budget.chain(pump, stage_n, stage_p)
    weak  = list(lower)
    first = weak[0]
    # a quarter of the capacitor: four times the drop, four times the stray share
    weak[0] = dataclasses.replace(first, transfer=first.transfer / 4,
                                  coupling=1 / (1 + 4 * (1 / first.coupling - 1)))
    faulty = 0.0
    for branch in (weak, upper):
        current, _, _ = budget.branch_current(pump, branch, output)
        faulty += max(current, 0.0)
    healthy = budget.drive(pump, stage_n, stage_p, output) / pump.slices
    return (pump.slices - 1) * healthy + faulty


def candidate(kit, name, overrides, root, report, edges=(None,)):
    block  = design.load(kit, overrides=overrides)
    top    = WINDOW_TOP[kit]
    slow   = lowest_clock(block)
    drive_bench = (f"target_output={top} V", f"clock_frequency={slow / 1e6:.4g} MHz")
    runs = stages.grid(kit, root, [overrides], bench=((), drive_bench), edges=edges)
    built, _ = variants.build(kit, overrides, root)

    report.title(f"{kit}: candidate {name} ({label(overrides)})")
    where = f"{kit} {name}"
    report.line("stages", block.stages, "", where)
    report.line("pump_capacitance", block.pump_capacitance * 1e12, "pF", where)
    report.line("slices", block.slices, "", where)
    report.line("reservoir", block.reservoir * 1e12, "pF", where)
    report.line("area", area(kit, block, built) * 1e-6, "mm2", where + ", MiM tiles and stage cells")

    results = {}
    for corner in stages.CORNERS:
        # drive at the top of the window and the lowest trimmed clock
        run_n, run_p = stages.pair(runs, overrides, corner, drive_bench)
        stage_n, stage_p = stages.to_stage(run_n.figures), stages.to_stage(run_p.figures)
        pump, _ = pump_at(kit, corner, overrides, slow)
        at = f"{where} at {corner}, {top} V, {slow / 1e6:.4g} MHz"
        report.line("coupling_n", stage_n.coupling, "", at + ", node beside N-stages")
        report.line("coupling_p", stage_p.coupling, "", at + ", node beside P-stages")
        report.line("transfer_n", stage_n.transfer, "", at)
        report.line("transfer_p", stage_p.transfer, "", at)
        drive = budget.drive(pump, stage_n, stage_p, top)
        report.line("drive", drive * 1e6, "uA", at + ", both slices, 1 uA divider inside")
        report.line("drive_margin", drive / (LOAD + DIVIDER * top / block.target_output), "", at)
        fault = quarter_fault(pump, stage_n, stage_p, top)
        report.line("drive_quarter_cap", fault * 1e6, "uA", at + ", one node of one branch at C/8")
        setup = budget.setup_time(pump, stage_n, stage_p, LOAD + DIVIDER, block.target_output,
                                  SETUP_SHARE * block.target_output,
                                  block.load_capacitance + block.reservoir)
        report.line("setup", setup * 1e6, "us", at + ", equation 2.15 with RL = target / 11 uA")
        results[("setup", corner)] = setup
        where_ideal = (at + ", ideal-switch pump with C times the transfer share and the node stray, "
                       f"from 0 V, window of {SETUP_PERIODS} periods")
        try:
            results[("setup_ideal", corner)] = ideal_setup(pump, stage_n, stage_p, block)
            report.line("setup_ideal", results[("setup_ideal", corner)] * 1e6, "us", where_ideal)
        except ideal_pump.SetupNotReached as error:
            results[("setup_ideal", corner)] = None
            print(f"setup_ideal: not reached ({where_ideal}): {error}", file=report.stream, flush=True)
        results[("drive", corner)] = drive

        # efficiency in regulation at the target and 10 MHz
        run_n, run_p = stages.pair(runs, overrides, corner, ())
        stage_n, stage_p = stages.to_stage(run_n.figures), stages.to_stage(run_p.figures)
        pump, _ = pump_at(kit, corner, overrides)
        fixed = fixed_power(kit, corner, pump.supply)
        at = f"{where} at {corner}, {block.target_output} V, 10 MHz"
        for shared in (True, False):
            eta, powers, duty = budget.efficiency(pump, stage_n, stage_p, block.target_output, LOAD,
                                                  DIVIDER, fixed, shared_boost=shared)
            kind = "shared boost" if shared else "boost not shared"
            report.line("efficiency", eta * 100, "%", at + f", {kind}")
            if shared:
                results[("efficiency", corner)] = eta
                report.line("pumped_share", duty, "", at + ", periods pumped by one slice")
                for part, power in powers.items():
                    report.line(f"power_{part}", power * 1e6, "uW", at)
        report.line("vfwd_n", max(run_n.figures["vfwd_mv"][net] for net in ("low", "high", "gate")), "mV",
                    at + ", worst N-stage node")
        report.line("vfwd_p", max(run_p.figures["vfwd_mv"][net] for net in ("low", "high", "gate")), "mV",
                    at + ", worst P-stage node")
        report.line("qrev_n", run_n.figures["qrev_fc"], "fC", at)
        report.line("qrev_p", run_p.figures["qrev_fc"], "fC", at)

        # both slice counts at fast_hot, where the pump is strongest
        for slices in ((1, 2) if corner == "fast_hot" else (block.slices,)):
            ripple, shares = loop_ripple(pump, stage_n, stage_p, block, slices)
            report.line(f"ripple_s{slices}", ripple * 1e3, "mV",
                        at + f", ideal-switch loop, {slices} slice(s), sampled at {SAMPLE_POINT} T, "
                        f"{LOOP_PERIODS} periods after {LOOP_SETTLE}, shares {shares}")
            results[("ripple", slices, corner)] = ripple
    return results


def equivalent(pump, stage_n, stage_p):
    """Ideal-switch pump capacitance and stray that give the same swing and drop."""
    coupling = (stage_n.coupling + stage_p.coupling) / 2
    transfer = 2 / (1 / stage_n.transfer + 1 / stage_p.transfer)
    return pump.capacitance * pump.cap_share * transfer, 1 / coupling - 1


def ideal_setup(pump, stage_n, stage_p, block):
    capacitance, beta = equivalent(pump, stage_n, stage_p)
    bench = ideal_pump.Pump(stages=pump.stages, capacitance=capacitance, frequency=pump.frequency,
                            supply=pump.supply, beta=beta, load_current=0.0,
                            load_resistance=block.target_output / (LOAD + DIVIDER),
                            load_capacitance=block.load_capacitance, reservoir=block.reservoir)
    time, _ = ideal_pump.setup(bench, SETUP_SHARE * block.target_output, periods=SETUP_PERIODS)
    return time


def loop_ripple(pump, stage_n, stage_p, block, slices):
    capacitance, beta = equivalent(pump, stage_n, stage_p)
    bench = ideal_pump.Pump(stages=pump.stages, capacitance=capacitance, frequency=pump.frequency,
                            supply=pump.supply, alpha=ALPHA, beta=beta, load_current=LOAD + DIVIDER,
                            load_capacitance=block.load_capacitance, reservoir=block.reservoir,
                            sharing=True,
                            loop=ideal_pump.Loop(target=block.target_output, slices=slices,
                                                 sample=SAMPLE_POINT))
    result = ideal_pump.steady(bench, block.target_output, settle=LOOP_SETTLE, periods=LOOP_PERIODS)
    return result.ripple, "/".join(f"{share:.2f}" for share in result.shares)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m study.run", description="sizing study figures")
    parser.add_argument("--kit", choices=KITS, action="append", help="kit, repeatable (default both)")
    parser.add_argument("--out", type=Path, default=Path("build/study"), help="output folder")
    parser.add_argument("--part", choices=("grid", "candidates"), action="append",
                        help="part of the study, repeatable (default both)")
    options = parser.parse_args(argv)

    status = 0
    for kit in options.kit or KITS:
        root = options.out / "variants"
        path = options.out / f"{kit}.txt"
        options.out.mkdir(parents=True, exist_ok=True)
        with open(path, "w") as stream:
            report = Report(stream)
            try:
                if "grid" in (options.part or ("grid",)):
                    stage_grid(kit, root, report)
                if "candidates" in (options.part or ("candidates",)):
                    for name, overrides in CANDIDATES[kit].items():
                        candidate(kit, name, overrides, root, report)
            except (ngspice.SimulationError, budget.BudgetError, variants.VariantError,
                    design.DesignError, ideal_pump.BenchError) as error:
                print(f"study: error: {kit}: {error}", file=sys.stderr)
                print(f"\nstudy: error: {error}", file=stream)
                status = 1
        print(f"wrote {path}")
    return status


if __name__ == "__main__":
    sys.exit(main())
