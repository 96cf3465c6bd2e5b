# ---------------------------------------------------------------------------
# compare.py: comparator bench decks
# ---------------------------------------------------------------------------

import sys

from benches import writer
from hodder_lift import design, sizing
from hodder_lift.cells import comparator

# ---------------------------------------------------------------------------
# Bench conditions
# ---------------------------------------------------------------------------

# SAMPLE: 10 MHz, high for 10 ns, 0.5 ns edges, first rise at FIRST
PERIOD = 100e-9
HIGH   = 10e-9
EDGE   = 0.5e-9
FIRST  = 50e-9

# CMP is read this long after each SAMPLE rise, inside the period
READ_AFTER = 95e-9

# output load of CMP, about two gate inputs of the block's logic
LOAD_F = 10e-15

# resolve: input about VREF and the number of decisions of each sign,
# after one decision from rest that is printed but not judged; then a few
# decisions at wide inputs, from a tap at 0 V (VOUT at start-up) to 10 % over
# VREF, as shares of VREF, all judged
RESOLVE_V      = 0.5e-3
RESOLVE_PULSES = 20
WIDE_SHARES    = (0.0, 0.5, 0.95, 1.05, 1.10)
WIDE_PULSES    = 3

# delay: overdrives, and the input steps 15 ns after each SAMPLE rise
DELAY_V     = (1e-3, 100e-3)
DELAY_SHIFT = 15e-9
DELAY_LIMIT = 20e-9

# kickback: input about VREF of each sign, periods run and periods judged
KICK_V       = 1e-3
KICK_PERIODS = 10
KICK_JUDGED  = 5
KICK_BEFORE  = 1e-9

# offset: search bracket about VREF and its halvings (0.2 mV at the end);
# each trial starts from the operating point and reads the second decision,
# 8 ns into its SAMPLE pulse, since the first one starts with the head node
# of the latch's second stage discharged, as it never is in operation
OFFSET_SPAN  = 50e-3
OFFSET_STEPS = 9
OFFSET_FIRST = 20e-9
OFFSET_READ  = 8e-9
OFFSET_STEP  = 50e-12

STEP = 50e-12


def thevenin(block):
    """Resistance (ohm) of the ladder seen from the middle code's tap, mux left out."""
    ladder = sizing.divider(block)
    code   = 2 ** block.trim_width // 2
    below  = ladder.below(code)
    return ladder.unit * below * (ladder.total - below) / ladder.total


def sample_source():
    return (f"VSAMPLE sample 0 PULSE(0 {{supply}} {FIRST:g} {EDGE:g} {EDGE:g} {HIGH - EDGE:g} {PERIOD:g})")


def common(block):
    """Supply, reference, bias and the comparator with its load.

    Operating points start from gmin stepping: a first Newton try found the
    rhigh loads' inner nodes singular on some SG13G2 mismatch draws. The
    default reltol of 1e-3 lets a solution stand 1.5 mV off on the 1.5 V
    preamplifier outputs, more than the 0.5 mV that the decisions resolve, and
    the operating point after an altered input kept 4 mV of the old one; at
    1e-5 the SG13G2 transient stopped on too small a step at fast_hot.
    """
    return [".param supply={vdd}",
            ".options noopiter reltol=1e-4",
            "VDD vdd 0 {supply}",
            f"VREF vref 0 {block.reference:g}",
            f"IBIAS vdd ibias {comparator.BIAS_CURRENT:g}",
            sample_source(),
            "X1 tap vref sample ibias cmp vdd 0 comparator",
            f"CLOAD cmp 0 {LOAD_F:g}"]


def keep_worst(vector):
    """Control lines that raise the variable worst to the vector where it is larger.

    A variable outlives the plot of each transient, where a vector would not.
    """
    return ["let prior = $worst",
            f"if {vector} gt prior",
            f"  set worst = \"$&{vector}\"",
            "end"]


def rises(count, start=0):
    return [FIRST + (start + index) * PERIOD for index in range(count)]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def resolve_deck(block):
    """Twenty decisions of each sign at 0.5 mV through the ladder's Thevenin source.

    The first decision from the operating point starts with the head node of
    the latch's second stage discharged to about 0.5 V, where in operation the
    decision before leaves it at about 0.8 V, and it went wrong at 0.5 mV on
    the extracted SKY130 comparator; it is counted apart as rest_wrong.
    """
    resistance = thevenin(block)
    lines = [f"* cmp_resolve: {RESOLVE_PULSES} decisions each side of VREF at "
             f"{RESOLVE_V * 1e3:g} mV, through {resistance / 1e3:.0f} kohm, {block.kit}",
             *common(block),
             f"VTH th 0 {block.reference - RESOLVE_V:g}",
             f"RTH th tap {resistance:.6g}",
             f"CTH tap 0 {block.speedup_capacitance:g}",
             ".control",
             "set wrong = 0",
             "set rest_wrong = 0",
             "set current = 0"]
    runs = [(block.reference - RESOLVE_V, 1, 1, RESOLVE_PULSES), (block.reference + RESOLVE_V, 0, 1, RESOLVE_PULSES)]
    runs += [(share * block.reference, int(share < 1), 0, WIDE_PULSES) for share in WIDE_SHARES]
    for level, expected, warmup, pulses in runs:
        stop = FIRST + (warmup + pulses) * PERIOD
        lines += [f"alter VTH dc = {level:.6g}",
                  f"tran {STEP:g} {stop:g}",
                  "let high = v(vdd)[0] / 2"]
        compare = "lt" if expected else "gt"
        if warmup:
            lines += [f"meas tran rest find v(cmp) at={FIRST + READ_AFTER:g}",
                      f"if rest {compare} high",
                      "  let count = $rest_wrong + 1",
                      "  set rest_wrong = \"$&count\"",
                      "end"]
        for index, rise in enumerate(rises(pulses, warmup)):
            lines += [f"meas tran c{index} find v(cmp) at={rise + READ_AFTER:g}",
                      f"if c{index} {compare} high",
                      "  let count = $wrong + 1",
                      "  set wrong = \"$&count\"",
                      "end"]
        if pulses == RESOLVE_PULSES:
            lines += [f"meas tran idd avg i(VDD) from={FIRST + warmup * PERIOD:g} to={stop:g}",
                      "let sum = $current - idd / 2",
                      "set current = \"$&sum\""]
    lines += ["let count = $wrong",
              "let resolve = count eq 0",
              "let supply_ua = $current * 1e6",
              "echo \"wrong = $&count\"",
              "let count = $rest_wrong",
              "echo \"rest_wrong = $&count\"",
              "echo \"resolve = $&resolve\"",
              "echo \"supply_ua = $&supply_ua\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def delay_deck(block):
    """SAMPLE rise to CMP at half the supply, after the input changes sign."""
    pulses = 4
    stop   = FIRST + pulses * PERIOD
    levels = [-1 if index % 2 == 0 else 1 for index in range(pulses)]
    points = [f"0 {levels[0]}"]
    for index, rise in enumerate(rises(pulses - 1)):
        points += [f"{rise + DELAY_SHIFT:g} {levels[index]}", f"{rise + DELAY_SHIFT + 1e-9:g} {levels[index + 1]}"]
    lines = [f"* cmp_delay: SAMPLE to CMP for {' and '.join(f'{v * 1e3:g} mV' for v in DELAY_V)} "
             f"of both signs, {block.kit}",
             *common(block),
             f"VOD od 0 {DELAY_V[0]:g}",
             f"VSHAPE shape 0 PWL({' '.join(points)})",
             "BIN tap vref V = v(od) * v(shape)",
             ".control",
             "set worst = 0"]

    # the input is below VREF for the pulses of even index, so CMP rises at
    # the third pulse and falls at the fourth
    for overdrive in DELAY_V:
        name = f"{overdrive * 1e3:g}mv"
        lines += [f"alter VOD dc = {overdrive:g}",
                  f"tran {STEP:g} {stop:g}",
                  "let share = v(cmp) / v(vdd)"]
        third, fourth = rises(pulses)[2:]
        for edge, rise, kind in (("rise", third, "rise"), ("fall", fourth, "fall")):
            lines += [f"meas tran t_{name}_{edge} when share=0.5 {kind}=1 from={rise:g} "
                      f"to={rise + DELAY_LIMIT:g}",
                      f"let delay_{name}_{edge}_ns = (t_{name}_{edge} - {rise + EDGE / 2:g}) * 1e9",
                      f"echo \"delay_{name}_{edge}_ns = $&delay_{name}_{edge}_ns\"",
                      *keep_worst(f"delay_{name}_{edge}_ns")]
    lines += ["let delay_ns = $worst",
              "echo \"delay_ns = $&delay_ns\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def kickback_deck(block):
    """Largest swing of the tap about its level before each SAMPLE rise."""
    resistance = thevenin(block)
    stop   = FIRST + KICK_PERIODS * PERIOD
    judged = rises(KICK_PERIODS)[-KICK_JUDGED:]
    lines = [f"* cmp_kickback: tap disturbance through {resistance / 1e3:.0f} kohm and the "
             f"{block.speedup_capacitance * 1e15:g} fF speed-up capacitor, {block.kit}",
             *common(block),
             f"VTH th 0 {block.reference - KICK_V:g}",
             f"RTH th tap {resistance:.6g}",
             f"CTH tap 0 {block.speedup_capacitance:g}",
             ".control",
             "set worst = 0"]
    for level in (block.reference - KICK_V, block.reference + KICK_V):
        lines += [f"alter VTH dc = {level:.6g}",
                  f"tran {STEP:g} {stop:g}"]
        for index, rise in enumerate(judged):
            start = rise - KICK_BEFORE
            lines += [f"meas tran top{index} max v(tap) from={start:g} to={rise + PERIOD - 2 * KICK_BEFORE:g}",
                      f"meas tran low{index} min v(tap) from={start:g} to={rise + PERIOD - 2 * KICK_BEFORE:g}",
                      f"meas tran base{index} find v(tap) at={start:g}",
                      f"let swing = max(top{index} - base{index}, base{index} - low{index})",
                      *keep_worst("swing")]
    lines += ["let kick_mv = $worst * 1e3",
              "echo \"kick_mv = $&kick_mv\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def offset_deck(block):
    """Input offset of one mismatch sample, by halving a bracket about VREF.

    TAP = VREF + VOS. CMP high means the tap is still below the comparator's
    threshold, so the threshold lies above the trial. Each trial is a fresh
    transient of two decisions; the second is read.
    """
    read = OFFSET_FIRST + PERIOD + OFFSET_READ
    stop = read + 2e-9
    sample = (f"VSAMPLE sample 0 PULSE(0 {{supply}} {OFFSET_FIRST:g} {EDGE:g} {EDGE:g} {HIGH - EDGE:g} "
              f"{PERIOD:g})")
    lines = [f"* cmp_offset: input offset of one sample, bracket {OFFSET_SPAN * 1e3:g} mV, "
             f"{OFFSET_STEPS} halvings, {block.kit}",
             *[sample if line.startswith("VSAMPLE") else line for line in common(block)],
             "VOS tap vref 0",
             ".control",
             f"set low = {-OFFSET_SPAN:g}",
             f"set high = {OFFSET_SPAN:g}",
             "set bracketed = 1"]

    def trial(level):
        return [f"alter VOS dc = {level}",
                f"tran {OFFSET_STEP:g} {stop:g}",
                "let half = v(vdd)[0] / 2",
                f"meas tran decision find v(cmp) at={read:g}"]

    # the bracket's ends must decide opposite ways
    lines += trial("$low") + ["if decision lt half", "  set bracketed = 0", "end"]
    lines += trial("$high") + ["if decision gt half", "  set bracketed = 0", "end"]
    lines += [f"repeat {OFFSET_STEPS}",
              "  let middle = ($low + $high) / 2",
              "  set middle = \"$&middle\""]
    lines += ["  " + line for line in trial("$middle")]
    lines += ["  if decision gt half",
              "    set low = \"$middle\"",
              "  else",
              "    set high = \"$middle\"",
              "  end",
              "end",
              "let inside = $bracketed",
              "if inside eq 1",
              "  let offset_mv = ($low + $high) / 2 * 1e3",
              "  echo \"offset_mv = $&offset_mv\"",
              "else",
              f"  echo \"offset outside the bracket of {OFFSET_SPAN * 1e3:g} mV\"",
              "end",
              ".endc", ".end", ""]
    return "\n".join(lines)


DECKS = {"cmp_resolve.sp": resolve_deck, "cmp_delay.sp": delay_deck,
         "cmp_kickback.sp": kickback_deck, "cmp_offset.sp": offset_deck}


def decks(kit_name, design_path=None, overrides=()):
    block = design.load(kit_name, design_path, overrides)
    return {name: maker(block).encode() for name, maker in DECKS.items()}


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    return writer.main(argv, "benches.compare", "comparator bench decks", decks)


if __name__ == "__main__":
    sys.exit(main())
