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

# Unit of each physical key; None marks a count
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
}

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


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

def quantity(key, value, unit):
    """SI value of a text such as '2.4 pF' for a key measured in unit."""
    if not isinstance(value, str):
        raise DesignError(f"{key}: {value!r} has no unit, write it as a text such as \"1 {unit}\"")

    match = NUMBER.fullmatch(value)
    if not match:
        raise DesignError(f"{key}: cannot read {value!r} as a number with the unit {unit}")
    number, suffix = float(match.group(1)), match.group(2)

    if suffix == unit:
        exponent = 0
    elif suffix[:1] in PREFIXES and suffix[1:] == unit:
        exponent = PREFIXES[suffix[0]]
    elif not suffix:
        raise DesignError(f"{key}: {value!r} has no unit, expected {unit}")
    else:
        raise DesignError(f"{key}: {value!r} has the wrong unit, expected {unit}")

    if not number > 0 or math.isinf(number):
        raise DesignError(f"{key}: {value!r} must be positive and finite")

    # Dividing by an exact power of ten keeps "10 uA" at 1e-05 rather than 9.999e-06
    if exponent < 0:
        return number / 10.0 ** -exponent
    return number * 10.0 ** exponent


def count(key, value, from_text=False):
    """Positive integer count; a text is accepted only from an override."""
    if isinstance(value, str):
        if not from_text:
            raise DesignError(f"{key}: {value!r} must be a whole number written without quotes")
        if COUNT.fullmatch(value):
            value = int(value)
    if isinstance(value, bool) or not isinstance(value, int):
        raise DesignError(f"{key}: {value!r} must be a whole number")
    if value <= 0:
        raise DesignError(f"{key}: {value!r} must be positive")
    return value


def parse(key, raw, from_text=False):
    unit = KEYS[key]
    return count(key, raw, from_text) if unit is None else quantity(key, raw, unit)


def override(text):
    """Split a 'key=value' override into its key and value."""
    key, separator, value = text.partition("=")
    key = key.strip()
    if not separator or not key:
        raise DesignError(f"override {text!r} must be written as key=value")
    if key not in KEYS:
        raise DesignError(f"{key}: unknown key in override {text!r}, the keys are {', '.join(KEYS)}")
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
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DesignError(f"{path}: design file not found") from None
    except OSError as error:
        raise DesignError(f"{path}: cannot read the design file ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not a valid TOML file: {error}") from None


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
        raise DesignError(f"{path}: kit: the file is for {document['kit']!r}, not {kit_name!r}")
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

    fields = {"kit": kit_name}
    for key in KEYS:
        try:
            fields[key] = parse(key, block[key])
        except DesignError as error:
            raise DesignError(f"{path}: {error}") from None

    # overrides
    for text in overrides:
        key, text_value = override(text)
        try:
            fields[key] = parse(key, text_value, from_text=True)
        except DesignError as error:
            raise DesignError(f"override {text!r}: {error}") from None
    return Design(**fields)
