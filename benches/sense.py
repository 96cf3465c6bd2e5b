# ---------------------------------------------------------------------------
# sense.py: trim, divider and tap ratio decks of the sense path
# ---------------------------------------------------------------------------

import sys

from benches import writer
from hodder_lift import design, sizing

# ---------------------------------------------------------------------------
# Bench conditions
# ---------------------------------------------------------------------------

# levels of VOUT about the target at which every code is solved, as shares
# of the target, and the agreement that their tap ratios must keep
SWEEP_LOW       = 0.90
SWEEP_HIGH      = 1.10
RATIO_AGREEMENT = 0.01

# comparator input on TAP
COMPARATOR_F = 20e-15

# divider step: 100 mV on VOUT, 1 ns edge at 10 ns, run of 300 ns; the
# settled tap comes from a DC point at the new level
STEP_V     = 0.1
STEP_AT    = 10e-9
STEP_EDGE  = 1e-9
STEP_RUN   = 300e-9
STEP_PRINT = 0.2e-9
SETTLE_BAND = 0.05

# top of the output window, as a share of the target
WINDOW_TOP = 1.02

# core supply that no tap may pass (V)
CORE_SUPPLY = {"sky130A": 1.80, "ihp-sg13g2": 1.20}


def middle_code(block):
    return 2 ** block.trim_width // 2


def bits(block, code):
    return [(code >> bit) & 1 for bit in range(block.trim_width)]


# ---------------------------------------------------------------------------
# Shared deck parts
# ---------------------------------------------------------------------------

def taps(block):
    return " ".join(f"t{code}" for code in range(2 ** block.trim_width))


def trim_inputs(block):
    return " ".join(f"trimv{bit}" for bit in range(block.trim_width))


def sense_path(block, code):
    """Supply, trim sources with their bit parameters, divider and multiplexer."""
    lines = [".param " + " ".join(f"b{bit}={value}" for bit, value in enumerate(bits(block, code))),
             ".param supply={vdd}",
             "VDD vdd 0 {supply}"]
    for bit in range(block.trim_width):
        lines.append(f"VT{bit} trimv{bit} 0 {{b{bit}*supply}}")
    lines += [".options noopiter",
              f"X1 vout 0 {taps(block)} divider",
              f"X2 {taps(block)} {trim_inputs(block)} tap vdd 0 tap_mux"]
    return lines


def select(block, code):
    """Control lines that set the trim sources to a code without reloading the circuit.

    A reset would reload the kit's models for every code (about 25 s each on
    SKY130), so the sources are altered to the supply level read by an
    operating point at the start.
    """
    return [f"alter VT{bit} dc = " + ("$high" if value else "0") for bit, value in enumerate(bits(block, code))]


def supply_level():
    return ["op", "let high = v(vdd)", "set high = \"$&high\""]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def trim_deck(block):
    """Operating points of every code at two levels of VOUT about the target.

    The set point is where TAP meets VREF on the line through both points. A
    DC sweep of VOUT was tried first, and the continuation from point to point
    settled on false solutions (a tap at 2.36 V with VOUT at 4.75 V), so each
    level is an operating point of its own, and a code whose two tap ratios
    differ by more than 1 % is printed as unsolved, which fails the figures.
    Newton's iteration from the previous point still found false solutions
    at slow_cold on SKY130 (every tap at -0.77 V), so every deck starts its
    operating points from gmin stepping (noopiter).
    """
    target = block.target_output
    low, high = SWEEP_LOW * target, SWEEP_HIGH * target
    lines = [f"* trim: set point of every TRIMV code, {block.kit}",
             f"VOUT vout 0 {target:g}"] + sense_path(block, 0) + [".control"]
    lines.append(f"echo \"trim target {target:g}\"")
    lines += supply_level()
    for code in range(2 ** block.trim_width):
        lines += select(block, code)
        lines += [f"alter VOUT dc = {low:.6g}", "op", "let tap_low = v(tap)", "set tap_low = \"$&tap_low\"",
                  f"alter VOUT dc = {high:.6g}", "op", "let tap_high = v(tap)", "let tap_low = $tap_low",
                  f"let setpoint = {low:.6g} + ({block.reference:g} - tap_low) * {high - low:.6g}"
                  " / (tap_high - tap_low)",
                  f"let mismatch = abs((tap_low / {low:.6g}) / (tap_high / {high:.6g}) - 1)",
                  f"if mismatch > {RATIO_AGREEMENT:g}",
                  f"  echo \"trim code {code} unsolved\"",
                  "else",
                  f"  echo \"trim code {code} setpoint $&setpoint\"",
                  "end"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def divider_deck(block):
    """TAP after a 100 mV step of VOUT at the middle code, and the ladder at the top of the window."""
    kit    = block.kit
    target = block.target_output
    top    = WINDOW_TOP * target
    code   = middle_code(block)
    lines = [f"* divider: tap settling after a {STEP_V * 1e3:.0f} mV step of VOUT, {kit}",
             f".param v0={target:g} v1={target + STEP_V:g}",
             f"VOUT vout 0 PWL(0 {{v0}} {STEP_AT:g} {{v0}} {STEP_AT + STEP_EDGE:g} {{v1}})"]
    lines += sense_path(block, code)
    lines += [f"CIN tap 0 {COMPARATOR_F:g}",
              ".control",
              f"dc VOUT {target + STEP_V:.6g} {target + STEP_V + 0.001:.6g} 0.001",
              "let settled = v(tap)[0]",
              "set settled = \"$&settled\"",
              f"dc VOUT {top:.6g} {top + 0.001:.6g} 0.001",
              "let ladder_ua = -i(VOUT)[0] * 1e6",
              "let tap_top_v = v(t0)[0]",
              "echo \"ladder_ua = $&ladder_ua\"",
              "echo \"tap_top_v = $&tap_top_v\"",
              f"tran {STEP_PRINT:g} {STEP_RUN:g}",
              "let final = $settled",
              "let initial = v(tap)[0]",
              "let swing = final - initial",
              f"let outside = abs(v(tap) - final) gt {SETTLE_BAND:g} * abs(swing)",
              "let late = time * outside",
              f"let settle_ns = (vecmax(late) - {STEP_AT:g}) * 1e9",
              "let overshoot_pct = (vecmax(v(tap)) - final) / swing * 100",
              "if overshoot_pct < 0",
              "  let overshoot_pct = 0",
              "end",
              "echo \"settle_ns = $&settle_ns\"",
              "echo \"overshoot_pct = $&overshoot_pct\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def ratio_deck(block):
    """Tap ratio at the middle code, one mismatch sample a run."""
    lines = [f"* tap_ratio: divider ratio at the middle code, {block.kit}",
             f"VOUT vout 0 {block.target_output:g}"] + sense_path(block, middle_code(block))
    lines += [".control", "op", "let tap_ratio = v(tap) / v(vout)", "echo \"tap_ratio = $&tap_ratio\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


DECKS = {"trim.sp": trim_deck, "divider.sp": divider_deck, "tap_ratio.sp": ratio_deck}


def decks(kit_name, design_path=None, overrides=()):
    block = design.load(kit_name, design_path, overrides)
    sizing.divider(block)
    return {name: maker(block).encode() for name, maker in DECKS.items()}


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    return writer.main(argv, "benches.sense", "sense path bench decks", decks)


if __name__ == "__main__":
    sys.exit(main())
