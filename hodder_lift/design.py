# ---------------------------------------------------------------------------
# design.py: block parameters read from a design file
# ---------------------------------------------------------------------------

import dataclasses
import math
import re
import tomllib
from pathlib import Path

from hodder_lift import kits

# ---------------------------------------------------------------------------
# Keys and units
# ---------------------------------------------------------------------------

# Unit of each physical key; None marks a count and "" a plain ratio
KEYS = {
    "supply":           "V",
    "target_output":    "V",
    "stages":           None,
    "pump_capacitance": "F",
    "clock_frequency":  "Hz",
    "slices":           None,
    "load_current":     "A",
    "load_capacitance": "F",
    "reservoir":        "F",
    "trim_width":       None,
    "boost_ratio":      "",
    "body_width_n":     "m",
    "body_width_p":     "m",
    "aux_width_n":      "m",
    "aux_width_p":      "m",
    "clock_edge":       "s",
    "reference":        "V",
    "divider_current":  "A",
    "trim_step":        "",
    "speedup_capacitance": "F",
    "balance_capacitance": "F",
}

# Accepted range of each key, both ends included
RANGES = {
    "supply":           ("1.0 V",  "2.0 V"),
    "target_output":    ("2.0 V",  "10 V"),
    "stages":           (1,        16),
    "pump_capacitance": ("0.1 pF", "100 pF"),
    "clock_frequency":  ("1 MHz",  "100 MHz"),
    "slices":           (1,        8),
    "load_current":     ("100 nA", "1 mA"),
    "load_capacitance": ("1 pF",   "1 nF"),
    "reservoir":        ("1 pF",   "1 nF"),
    "trim_width":       (1,        8),
    "boost_ratio":      (0.5,      0.95),
    "body_width_n":     ("0.3 um", "50 um"),
    "body_width_p":     ("0.3 um", "50 um"),
    "aux_width_n":      ("0.3 um", "50 um"),
    "aux_width_p":      ("0.3 um", "50 um"),
    "clock_edge":       ("0.1 ns", "10 ns"),
    "reference":        ("0.2 V",  "2.0 V"),
    "divider_current":  ("100 nA", "5 uA"),
    "trim_step":        (0.001,    0.05),
    "speedup_capacitance": ("1 fF", "10 pF"),
    "balance_capacitance": ("1 fF", "10 pF"),
}

# Range ends are compared with a relative slack so that "100 fF" still meets
# "0.1 pF" after the two texts are scaled along different float paths.
RANGE_SLACK = 1e-9

# Longest value shown in a message
SHOWN_LENGTH = 40

# Decimal exponent of each SI prefix
PREFIXES = {
    "f": -15,
    "p": -12,
    "n": -9,
    "u": -6,
    "m": -3,
    "k": 3,
    "M": 6,
    "G": 9,
}

NUMBER = re.compile(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*(.*?)\s*")
COUNT  = re.compile(r"\s*[+-]?\d+\s*")
RATIO  = re.compile(r"\s*[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?\s*")


class DesignError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Design:
    kit:              str
    supply:           float
    target_output:    float
    stages:           int
    pump_capacitance: float
    clock_frequency:  float
    slices:           int
    load_current:     float
    load_capacitance: float
    reservoir:        float
    trim_width:       int
    boost_ratio:      float
    body_width_n:     float
    body_width_p:     float
    aux_width_n:      float
    aux_width_p:      float
    clock_edge:       float
    reference:        float
    divider_current:  float
    trim_step:        float
    speedup_capacitance: float
    balance_capacitance: float


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

def shown(value):
    text = repr(value)
    if len(text) > SHOWN_LENGTH:
        return text[:SHOWN_LENGTH - 3] + "..."
    return text


def quantity(key, value, unit):
    """SI value of a text such as '2.4 pF' for a key measured in unit."""
    if not isinstance(value, str):
        raise DesignError(f"{key}: {shown(value)} has no unit, write it as a text such as \"1 {unit}\"")

    match = NUMBER.fullmatch(value)
    if not match:
        raise DesignError(f"{key}: cannot read {shown(value)} as a number with the unit {unit}")
    number, suffix = float(match.group(1)), match.group(2)

    if suffix == unit:
        exponent = 0
    elif suffix[:1] in PREFIXES and suffix[1:] == unit:
        exponent = PREFIXES[suffix[0]]
    elif not suffix:
        raise DesignError(f"{key}: {shown(value)} has no unit, expected {unit}")
    else:
        raise DesignError(f"{key}: {shown(value)} has the wrong unit, expected {unit} "
                          f"with an optional prefix {', '.join(PREFIXES)}")

    # Dividing by an exact power of ten keeps "10 uA" at 1e-05 rather than 9.999e-06
    if exponent < 0:
        return number / 10.0 ** -exponent
    return number * 10.0 ** exponent


def count(key, value, from_text=False):
    """Integer count; a text is accepted only from an override."""
    if isinstance(value, str):
        if not from_text:
            raise DesignError(f"{key}: {shown(value)} must be a whole number written without quotes")
        if COUNT.fullmatch(value):
            # Python will not convert a count of over 4300 digits, which is far out of range anyway
            try:
                value = int(value)
            except ValueError:
                raise outside(key, value) from None
    if isinstance(value, bool) or not isinstance(value, int):
        raise DesignError(f"{key}: {shown(value)} must be a whole number")
    return value


def ratio(key, value, from_text=False):
    """Plain number; a text is accepted only from an override."""
    if isinstance(value, str):
        if not from_text:
            raise DesignError(f"{key}: {shown(value)} must be a plain number written without quotes")
        if not RATIO.fullmatch(value):
            raise DesignError(f"{key}: cannot read {shown(value)} as a plain number")
        value = float(value)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{key}: {shown(value)} must be a plain number")
    if not math.isfinite(value):
        raise outside(key, value)
    return float(value)


def outside(key, raw):
    low, high = RANGES[key]
    return DesignError(f"{key}: {shown(raw)} is outside the range {low} to {high}")


def parse(key, raw, from_text=False):
    """Value of one key, read and held to its range."""
    unit = KEYS[key]
    low, high = RANGES[key]
    if unit is None:
        value = count(key, raw, from_text)
    elif unit == "":
        value = ratio(key, raw, from_text)
    else:
        value = quantity(key, raw, unit)
        low, high = quantity(key, low, unit), quantity(key, high, unit)

    if not low * (1 - RANGE_SLACK) <= value <= high * (1 + RANGE_SLACK):
        raise outside(key, raw)
    return value


def override(text):
    """Split a 'key=value' override into its key and value."""
    key, separator, value = text.partition("=")
    key = key.strip()
    if not separator or not key:
        raise DesignError(f"override {shown(text)} must be written as key=value")
    if key not in KEYS:
        raise DesignError(f"{key}: unknown key in override {shown(text)}, the keys are {', '.join(KEYS)}")
    return key, value.strip()


# ---------------------------------------------------------------------------
# Design files
# ---------------------------------------------------------------------------

def root():
    """Repository root: the package's parent in a clone, else the current directory."""
    package_root = Path(__file__).resolve().parent.parent
    if (package_root / "designs").is_dir():
        return package_root
    return Path.cwd()


def default_path(kit_name):
    return root() / "designs" / f"{kit_name}.toml"


def read(path):
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except FileNotFoundError:
        raise DesignError(f"{path}: design file not found") from None
    except OSError as error:
        raise DesignError(f"{path}: cannot read the design file ({error.strerror})") from None

    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise DesignError(f"{path}: not UTF-8 text, byte 0x{data[error.start]:02x} on line {line}") from None

    # An integer of over 4300 digits raises a plain ValueError and deep nesting
    # a RecursionError, neither of them a TOMLDecodeError.
    try:
        return tomllib.loads(text)
    except ValueError as error:
        raise DesignError(f"{path}: not a valid TOML file: {error}") from None
    except RecursionError:
        raise DesignError(f"{path}: not a valid TOML file: arrays or tables nested too deep") from None


def load(kit_name, path=None, overrides=()):
    """Design of kit_name from path (designs/<kit>.toml by default) with overrides."""
    kits.check(kit_name)
    path = Path(path) if path is not None else default_path(kit_name)
    document = read(path)

    # top level
    for key in document:
        if key not in ("kit", "block"):
            raise DesignError(f"{path}: {key}: unknown key, the top level holds kit and [block]")
    if "kit" not in document:
        raise DesignError(f"{path}: kit: missing key")
    if document["kit"] != kit_name:
        raise DesignError(f"{path}: kit: the file is for {shown(document['kit'])}, not {kit_name!r}")
    block = document.get("block")
    if not isinstance(block, dict):
        raise DesignError(f"{path}: block: missing [block] table")

    # block keys
    for key in block:
        if key not in KEYS:
            raise DesignError(f"{path}: {key}: unknown key, the keys are {', '.join(KEYS)}")
    for key in KEYS:
        if key not in block:
            raise DesignError(f"{path}: {key}: missing key")

    fields  = {"kit": kit_name}
    sources = {}
    for key in KEYS:
        try:
            fields[key] = parse(key, block[key])
        except DesignError as error:
            raise DesignError(f"{path}: {error}") from None
        sources[key] = str(path)

    # overrides
    for text in overrides:
        key, text_value = override(text)
        try:
            fields[key] = parse(key, text_value, from_text=True)
        except DesignError as error:
            raise DesignError(f"override {shown(text)}: {error}") from None
        sources[key] = f"override {shown(text)}"

    # pump must lift the supply
    if not fields["target_output"] > fields["supply"]:
        raise DesignError(f"target_output: {fields['target_output']:g} V from {sources['target_output']} "
                          f"must exceed the supply of {fields['supply']:g} V from {sources['supply']}")
    return Design(**fields)
