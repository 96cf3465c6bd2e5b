# ---------------------------------------------------------------------------
# probes.py: stage device names and junction current probes
# ---------------------------------------------------------------------------

from hodder_lift.characterise import ngspice

KINDS = {"n": "nfet_hv", "p": "pfet_hv"}


def device(kit, polarity):
    """Model name of the kit's high-voltage stage device of one polarity."""
    if polarity not in KINDS:
        raise ValueError(f"polarity {polarity!r} must be n or p")
    try:
        return kit.DEVICES[KINDS[polarity]]
    except (AttributeError, KeyError):
        raise ngspice.SimulationError(f"kit {kit.NAME} names no {KINDS[polarity]} device") from None


def junction(kit, instance, model, terminal):
    """Forward junction current at the drain or source terminal of one stage device
    inside X1, as an ngspice expression, and the vectors that it reads."""
    if terminal not in ("drain", "source"):
        raise ValueError(f"terminal {terminal!r} must be drain or source")
    try:
        letter, drain, source, swap = kit.JUNCTION_VALUES
    except AttributeError:
        raise ngspice.SimulationError(f"kit {kit.NAME} has no junction current probes") from None

    path        = f"@{letter}.x1.{instance}.{letter}{model}"
    own, other  = (drain, source) if terminal == "drain" else (source, drain)
    if swap is None:
        vector = f"{path}[{own}]"
        return vector, (vector,)

    # The flag is +1 or -1 at every accepted time point, so the two halves
    # pick the value of the outer terminal.
    own_vector, other_vector, flag = f"{path}[{own}]", f"{path}[{other}]", f"{path}[{swap}]"
    expression = f"((1 + {flag}) * {own_vector} + (1 - {flag}) * {other_vector}) / 2"
    return expression, (own_vector, other_vector, flag)
