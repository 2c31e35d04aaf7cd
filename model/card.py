# ------------------------------------------------------------------------------
# card.py
# Inverter parameter card and its text file
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


class CardError(ValueError):
    pass


@dataclass(frozen=True)
class InverterCard:
    """Small-signal figures of one inverter at its switching point.

    Every figure is for the whole unit of `fins` fins (n and p devices of
    `fins` fins each); the per-fin figures divide by it. cgs holds the gate's
    capacitance to everything but the drain, cdb the drain's to everything
    but the gate, and current the supply current at the switching point.
    """
    fins: float
    vdd: float
    temp: float
    v_switch: float
    gm: float
    gds: float
    cgs: float
    cgd: float
    cdb: float
    current: float
    gamma: float

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CardError(f"card figure {item.name} = {value!r} is not a finite number")
        for name in ("fins", "vdd", "gm", "gds", "cgs", "cgd", "current", "gamma"):
            if not getattr(self, name) > 0:
                raise CardError(f"card figure {name} = {getattr(self, name)!r} must be positive")
        if self.cdb < 0:
            raise CardError(f"card figure cdb = {self.cdb!r} must not be negative")
        if not 0 < self.v_switch < self.vdd:
            raise CardError(f"switching point {self.v_switch!r} V lies outside the supply")
        if self.temp <= -KELVIN:
            raise CardError(f"temperature {self.temp!r} C is below absolute zero")

    # figures per fin and of the unit
    def per_fin(self, name):
        return getattr(self, name) / self.fins

    @property
    def a0(self):
        return self.gm / self.gds

    @property
    def input_capacitance_per_fin(self):
        # C_I = Cgs + (1 + A0) Cgd, Miller term included
        return (self.cgs + (1 + self.a0) * self.cgd) / self.fins

    @property
    def power_per_fin(self):
        return self.current * self.vdd / self.fins

    @property
    def kelvin(self):
        return self.temp + KELVIN

    def fins_for(self, ci_cd, cd):
        return ci_cd * cd / self.input_capacitance_per_fin

    def scaled(self, fins):
        """Figures of an inverter of `fins` fins, everything linear in width."""
        factor = fins / self.fins
        return {"gm": self.gm * factor, "gds": self.gds * factor, "cgs": self.cgs * factor,
                "cgd": self.cgd * factor, "cdb": self.cdb * factor, "current": self.current * factor}


# ------------------------------------------------------------------------------
# Text file
# ------------------------------------------------------------------------------

def parse_number(text, name="value"):
    match = NUMBER.match(text.strip())
    if not match:
        raise CardError(f"{name}: {text!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise CardError(f"{name}: {text!r} is not finite")
    return value


def parse_card(text, source="card"):
    """Card from lines of `name = value [unit]`; # starts a comment.

    Every figure of InverterCard must be present exactly once. kit and corner
    may be given as words and are returned beside the card.
    """
    values, labels = {}, {}
    names = {item.name for item in fields(InverterCard)}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, rest = line.partition("=")
        name = name.strip().lower()
        words = rest.split()
        if not equals or not name or not words:
            raise CardError(f"{source}:{number}: expected 'name = value', got {line!r}")
        if name in values or name in labels:
            raise CardError(f"{source}:{number}: {name} is given twice")
        if name in ("kit", "corner"):
            labels[name] = words[0]
        elif name in names:
            if len(words) > 2:
                raise CardError(f"{source}:{number}: {name} takes one value and a unit")
            values[name] = parse_number(words[0], f"{source}:{number}: {name}")
        else:
            raise CardError(f"{source}:{number}: unknown figure {name!r}")
    missing = sorted(names - set(values))
    if missing:
        raise CardError(f"{source}: missing " + ", ".join(missing))
    return InverterCard(**values), labels


def read_card(path):
    path = Path(path)
    if not path.is_file():
        raise CardError(f"card {path} does not exist")
    return parse_card(path.read_text(), str(path))


UNITS = {"fins": "", "vdd": "V", "temp": "C", "v_switch": "V", "gm": "S", "gds": "S", "cgs": "F", "cgd": "F",
         "cdb": "F", "current": "A", "gamma": ""}


def card_text(card, kit, corner, generator):
    lines = [f"# inverter card written by {generator}", f"kit       = {kit}", f"corner    = {corner}"]
    lines += [f"{item.name:<9} = {getattr(card, item.name):<14.6g} {UNITS[item.name]}".rstrip()
              for item in fields(card)]
    return "\n".join(lines) + "\n"
