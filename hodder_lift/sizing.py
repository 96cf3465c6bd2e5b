# ---------------------------------------------------------------------------
# sizing.py: first-cut stage and tile sizes
# ---------------------------------------------------------------------------

import dataclasses
import math

# settling time constants in the transfer window, and strength margin
TIME_CONSTANTS   = 5
TRANSFER_SHARE   = 0.25
STRENGTH_MARGIN  = 3.0
P_TO_N_RATIO     = 2.5
TILE_LARGEST_F   = 0.25e-12


@dataclasses.dataclass(frozen=True)
class Stage:
    polarity:   str
    transfer_w: float
    aux_w:      float
    body_w:     float
    length:     float
    boost_side: float
    boost_f:    float
    gate_load:  float


def snap(value, grid=0.005):
    return round(math.ceil(value / grid - 1e-9) * grid, 3)


def branch_capacitance(design):
    """Pump capacitance of one branch of one slice (F)."""
    return design.pump_capacitance / (2 * design.slices)


def stage(design, kit, polarity):
    """Device sizes of one stage of one branch of one slice."""
    rules  = kit.RULES
    length = rules["gate_length"]
    period = 1.0 / design.clock_frequency

    # on-resistance for the settling of two branch capacitors in series
    c_series   = branch_capacitance(design) / 2
    resistance = TRANSFER_SHARE * period / (TIME_CONSTANTS * c_series)
    overdrive  = 2 * design.supply * kit.SUPPLY_SLOW_FACTOR * design.boost_ratio - kit.VTH_N_SLOW
    if overdrive <= 0:
        raise ValueError(f"boost of {design.supply:.2f} V supply cannot open the stage")
    aspect = STRENGTH_MARGIN / (kit.KN_PRIME_SLOW * overdrive * resistance)
    scale  = P_TO_N_RATIO if polarity == "p" else 1.0
    grid       = rules["device_grid"]
    transfer_w = max(rules["gate_width"], snap(scale * aspect * length, grid))
    aux_key    = f"aux_width_{polarity}"
    body_key   = f"body_width_{polarity}"
    off_grid   = getattr(kit, "OFF_GRID_WIDTH", "round up")
    aux_w      = drawn_width(getattr(design, aux_key) * 1e6, rules, aux_key, off_grid)
    body_w     = drawn_width(getattr(design, body_key) * 1e6, rules, body_key, off_grid)

    # gate node load: transfer gate, auxiliary junction, wiring; the body
    # devices are gated by the pump nodes
    gate_load = (kit.GATE_OXIDE_F_PER_UM2 * length * transfer_w
                 + kit.GATE_OVERLAP_F_PER_UM * (transfer_w + aux_w)
                 + kit.JUNCTION_F_PER_UM2 * 0.5 * aux_w
                 + kit.GATE_WIRING_F)

    # the ratio must hold with the MiM at its low corner
    boost_low = design.boost_ratio / (1 - design.boost_ratio) * gate_load
    side      = max(kit.RULES["capm_width"] * 2, mim_side(kit, boost_low, kit.mim_capacitance_low))
    return Stage(polarity, transfer_w, aux_w, body_w, length, side,
                 kit.mim_capacitance(side, side), gate_load)


def drawn_width(width, rules, key, off_grid="round up"):
    """Width (um) on the device grid, refused under the kit's least gate width.

    The width is compared as given, before any rounding. A kit whose devices
    are drawn by its PCells refuses a width off their grid instead of rounding.
    """
    least = rules["gate_width"]
    grid  = rules["device_grid"]
    if width < least - 1e-9:
        raise ValueError(f"{key}: {width:.6g} um is under the kit's least gate width of {least:.2f} um")

    drawn = snap(width, grid)
    if off_grid == "refuse" and abs(drawn - width) > 1e-9:
        raise ValueError(f"{key}: {width:.6g} um is off the kit's {grid * 1000:.0f} nm device grid")
    return drawn


def mim_side(kit, capacitance, model=None, grid=0.01):
    """Side (um) of the smallest square MiM of at least this capacitance."""
    model = model or kit.mim_capacitance
    low, high = 0.0, 1000.0
    for _ in range(60):
        middle = (low + high) / 2
        if model(middle, middle) < capacitance:
            low = middle
        else:
            high = middle
    return round(math.ceil(high / grid - 1e-6) * grid, 2)


def tile_capacitance(design):
    """Largest unit up to TILE_LARGEST_F that divides the branch and COUT."""
    branch = branch_capacitance(design)
    femto  = [round(value * 1e15) for value in (branch, design.reservoir)]
    unit   = math.gcd(*femto)
    while unit * 1e-15 > TILE_LARGEST_F:
        divisor = next(d for d in range(2, unit + 1) if unit % d == 0)
        unit //= divisor
    if unit < 20:
        raise ValueError(f"no MiM tile divides {branch * 1e12:.3f} pF and {design.reservoir * 1e12:.3f} pF")
    return unit * 1e-15


def tile(design, kit):
    """Side (um) and capacitance (F) of the square pump-capacitor tile."""
    target = tile_capacitance(design)
    above  = mim_side(kit, target)
    below  = round(above - 0.01, 2)
    side   = min((above, below), key=lambda s: abs(kit.mim_capacitance(s, s) - target))
    return side, target


# ---------------------------------------------------------------------------
# Divider ladder
# ---------------------------------------------------------------------------

LARGEST_PARALLEL = 16


@dataclasses.dataclass(frozen=True)
class Divider:
    unit:     float
    parallel: int
    bottom:   int
    top:      int
    taps:     int

    @property
    def steps(self):
        return self.taps - 1

    @property
    def units(self):
        """Active unit segments of the ladder, dummies not counted."""
        return self.bottom + self.top + self.steps * self.parallel

    @property
    def total(self):
        """Ladder resistance in units."""
        return self.bottom + self.top + self.steps / self.parallel

    def below(self, code):
        """Resistance in units from VSS to the tap of a code; code 0 is the highest tap."""
        if not 0 <= code < self.taps:
            raise ValueError(f"code {code} is outside 0 to {self.taps - 1}")
        return self.bottom + (self.steps - code) / self.parallel

    def ratio(self, code):
        return self.below(code) / self.total


def divider(design):
    """Unit scheme of the ladder: whole units in series, each tap step p units in parallel.

    The bottom and top sections and every tap step are built of one unit
    segment, so their ratio holds whatever the sheet resistance. The number of
    units in parallel a step is the one that needs the fewest segments.
    """
    taps  = 2 ** design.trim_width
    share = design.reference / design.target_output
    if not 0 < share < 1:
        raise ValueError(f"reference {design.reference:g} V must lie under the target {design.target_output:g} V")

    best = None
    for parallel in range(1, LARGEST_PARALLEL + 1):
        middle = (taps - 1) / 2 / parallel
        bottom = round(1 / (parallel * design.trim_step) - middle)
        if bottom < 1:
            continue
        top = round((bottom + middle) / share - bottom - (taps - 1) / parallel)
        if top < 1:
            continue
        scheme = Divider(0.0, parallel, bottom, top, taps)
        if best is None or scheme.units < best.units:
            best = scheme
    if best is None:
        raise ValueError(f"no unit scheme gives {taps} taps of {design.trim_step:.2%} at "
                         f"{design.reference:g} V of {design.target_output:g} V")

    unit = design.target_output / design.divider_current / best.total
    return dataclasses.replace(best, unit=unit)
