# ---------------------------------------------------------------------------
# equations.py: charge pump output, set-up and efficiency
# ---------------------------------------------------------------------------

# Equation numbers are those of "High Efficiency and Low Noise Charge Pump
# Circuits for Non-volatile Memories" (Huang, 2012), section 2.2 for the
# output model and section 4.1 for the efficiency bounds. Section 2.2 has no
# stray term, so the top-plate stray takes the form of equations 2.18 and
# 2.22 (sections 2.3 and 2.4.1), where Cs loads each node. Every quantity is
# in SI units. C is the pump capacitance of one stage with both antiphase
# branches together, since two branches of C/2 in antiphase have the Rs of
# one branch of C.

import math
import numbers


class AnalysisError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------

def number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise AnalysisError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise AnalysisError(f"{name} must be finite, got {value!r}")
    return value


def positive(name, value):
    value = number(name, value)
    if value <= 0:
        raise AnalysisError(f"{name} must be above zero, got {value:g}")
    return value


def nonnegative(name, value):
    value = number(name, value)
    if value < 0:
        raise AnalysisError(f"{name} must not be negative, got {value:g}")
    return value


def count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise AnalysisError(f"{name} must be a whole number, got {value!r}")
    if value < 1:
        raise AnalysisError(f"{name} must be 1 or more, got {value}")
    return int(value)


# ---------------------------------------------------------------------------
# Output model
# ---------------------------------------------------------------------------

def node_swing(clock_swing, beta=0.0):
    """Step of a pump node for a clock step on its bottom plate.

    A top-plate stray beta C to ground divides the clock step, so the node
    moves by Vphi = clock_swing / (1 + beta). This is the C / (C + Cs) factor
    of equations 2.18 and 2.22 with Cs = beta C.
    """
    return number("clock swing", clock_swing) / (1.0 + nonnegative("beta", beta))


def stage_drop(load_current, frequency, capacitance, beta=0.0):
    """Drop of one stage for the load, equation 2.6 with the stray.

    Equation 2.6 gives Iout / (f C). With a top-plate stray the charge of
    each transfer comes off C + Cs, so the drop is Iout / (f C (1 + beta)),
    the last term of equations 2.18 and 2.22.
    """
    load_current = nonnegative("load current", load_current)
    frequency    = positive("clock frequency", frequency)
    capacitance  = positive("pump capacitance", capacitance)
    beta         = nonnegative("beta", beta)
    return load_current / (frequency * capacitance * (1.0 + beta))


def stage_gain(clock_swing, load_current, frequency, capacitance, diode_drop=0.0, beta=0.0):
    """Net gain of one stage, Vphi - VD - Iout / (f C), checked by equation 2.10.

    Equation 2.10 requires the gain to be above zero, or the output does not
    rise with more stages, so a pump too weak for its load is an error.
    """
    swing = node_swing(positive("clock swing", clock_swing), beta)
    drop  = stage_drop(load_current, frequency, capacitance, beta)
    gain  = swing - nonnegative("diode drop", diode_drop) - drop
    if gain <= 0:
        raise AnalysisError(f"stage gain is {gain:.4g} V (swing {swing:.4g} V, diode drop "
                            f"{diode_drop:.4g} V, load drop {drop:.4g} V): the pump is too weak "
                            f"for its load, equation 2.10")
    return gain


def open_circuit_output(stages, input_voltage, clock_swing, diode_drop=0.0, beta=0.0):
    """Thevenin voltage of the pump, Vs = Vin + N (Vphi - VD) - VD, equation 2.12."""
    stages = count("stage count", stages)
    vin    = positive("input voltage", input_voltage)
    drop   = nonnegative("diode drop", diode_drop)
    swing  = node_swing(positive("clock swing", clock_swing), beta)
    return vin + stages * (swing - drop) - drop


def output_resistance(stages, frequency, capacitance, beta=0.0):
    """Output resistance Rs = N / (f C), equation 2.13.

    With a top-plate stray the resistance is N / (f C (1 + beta)), from the
    load term of equation 2.22.
    """
    stages = count("stage count", stages)
    return stages * stage_drop(1.0, frequency, capacitance, beta)


def loaded_output(stages, input_voltage, clock_swing, frequency, capacitance, load_current,
                  diode_drop=0.0, beta=0.0):
    """Loaded output Vout = Vin + N (Vphi - VD - Iout / (f C)) - VD, equation 2.7.

    Vphi is the swing that reaches the node, node_swing(clock_swing, beta),
    and the load term takes the stray form Iout / (f C (1 + beta)).
    """
    stages = count("stage count", stages)
    vin    = positive("input voltage", input_voltage)
    drop   = nonnegative("diode drop", diode_drop)
    gain   = stage_gain(clock_swing, load_current, frequency, capacitance, drop, beta)
    return vin + stages * gain - drop


def deliverable_current(stages, input_voltage, clock_swing, frequency, capacitance, output,
                        diode_drop=0.0, beta=0.0):
    """Load current at a given output, equation 2.11 solved for Iout."""
    output = number("output voltage", output)
    source = open_circuit_output(stages, input_voltage, clock_swing, diode_drop, beta)
    rs     = output_resistance(stages, frequency, capacitance, beta)
    if output >= source:
        raise AnalysisError(f"output voltage {output:.4g} V is not below the open-circuit "
                            f"output {source:.4g} V, so no load current flows")
    return (source - output) / rs


# ---------------------------------------------------------------------------
# Set-up time
# ---------------------------------------------------------------------------

def setup_time(source, rs, rl, cl, output):
    """Set-up time from 0 V with a resistive load, equation 2.15.

    tsetup = (Rs || RL) CL ln(Vs' / (Vs' - Vout)). Equation 2.14 writes the
    pump's Vs for the final value, but the network of figure 2.3 settles at
    its Thevenin voltage Vs' = Vs RL / (Rs + RL), and that is used here.
    """
    source = positive("open-circuit output", source)
    rs     = positive("output resistance", rs)
    rl     = positive("load resistance", rl)
    cl     = positive("load capacitance", cl)
    output = positive("output voltage", output)

    final = source * rl / (rs + rl)
    if output >= final:
        raise AnalysisError(f"output voltage {output:.4g} V is never reached, the loaded pump "
                            f"settles at {final:.4g} V")
    return (rs * rl / (rs + rl)) * cl * math.log(final / (final - output))


def setup_time_light_load(stages, supply, frequency, capacitance, cl, output, diode_drop=0.0):
    """Set-up time for Rs much smaller than RL and Vin = Vphi = Vdd, equation 2.16.

    tsetup = (N CL / (f C)) ln((N + 1)(Vdd - VD) / ((N + 1)(Vdd - VD) - Vout)).
    """
    stages = count("stage count", stages)
    supply = positive("supply", supply)
    drop   = nonnegative("diode drop", diode_drop)
    cl     = positive("load capacitance", cl)
    output = positive("output voltage", output)
    rs     = output_resistance(stages, frequency, capacitance)

    final = (stages + 1) * (supply - drop)
    if output >= final:
        raise AnalysisError(f"output voltage {output:.4g} V is never reached, the pump "
                            f"settles at {final:.4g} V")
    return rs * cl * math.log(final / (final - output))


def setup_time_current(source, rs, cl, load_current, output):
    """Set-up time from 0 V with a constant-current load.

    Not in the dissertation. CL dV/dt = (Vs - V) / Rs - I settles at
    Vs - I Rs with the time constant Rs CL, so
    tsetup = Rs CL ln((Vs - I Rs) / (Vs - I Rs - Vout)).
    """
    source       = positive("open-circuit output", source)
    rs           = positive("output resistance", rs)
    cl           = positive("load capacitance", cl)
    load_current = nonnegative("load current", load_current)
    output       = positive("output voltage", output)

    final = source - load_current * rs
    if output >= final:
        raise AnalysisError(f"output voltage {output:.4g} V is never reached, the loaded pump "
                            f"settles at {final:.4g} V")
    return rs * cl * math.log(final / (final - output))


# ---------------------------------------------------------------------------
# Efficiency bounds
# ---------------------------------------------------------------------------

def palumbo_efficiency(stages, supply, output, alpha):
    """Efficiency bound with the bottom-plate parasitic alone, equation 4.1.

    eta = K / (N + 1 + alpha N^2 / (N + 1 - K)), K = Vout / Vdd. Cp = alpha C
    is the bottom-plate capacitance of each stage capacitor.
    """
    stages = count("stage count", stages)
    supply = positive("supply", supply)
    output = positive("output voltage", output)
    alpha  = nonnegative("alpha", alpha)

    ratio    = output / supply
    headroom = stages + 1 - ratio
    if headroom <= 0:
        raise AnalysisError(f"N + 1 - K is {headroom:.4g} (K = {ratio:.4g} for {stages} stages): "
                            f"the output is out of reach, equation 4.1")
    return ratio / (stages + 1 + alpha * stages ** 2 / headroom)


def shared_efficiency(stages, supply, output, alpha):
    """Efficiency bound with charge-sharing clocks, equation 4.4.

    Sharing each bottom-plate net with its complement before every edge
    halves the supply charge of Cp, so alpha / 2 takes the place of alpha.
    """
    return palumbo_efficiency(stages, supply, output, nonnegative("alpha", alpha) / 2.0)
