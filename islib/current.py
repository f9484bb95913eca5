"""Current-density limits from the kit's technology LEF, derated to a 125 C junction."""

import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from islib import tech

# The LEF states its limits at a 90 C junction. Black's equation with E_a = 0.8 eV and a
# current exponent of 2 gives 3.08 from 90 to 125 C, which we round up.
DERATING = 3.1
BASIS = "Tj = 90oC"

WIRES = {"met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1"}
CUTS = ("via", "via2", "via3")

LAYER = re.compile(r"^\s*LAYER\s+(\S+)\s*$")
END = re.compile(r"^\s*END\s+(\S+)\s*$")
DENSITY = re.compile(r"^\s*DCCURRENTDENSITY\s+AVERAGE\s+(\S+)\s*;\s*(#.*)?$")


class LefError(ValueError):
    pass


def tech_lef_path(kit=tech.KIT):
    return tech.pdk_root() / kit / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"


def read_limits(path):
    """DCCURRENTDENSITY AVERAGE of each wire and cut layer, as the LEF states it at 90 C.

    Wires are in mA per um of width and cuts in mA per cut. A layer that is missing,
    states no limit or two, or gives it on another basis is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such technology LEF")
    found, layer = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if match := LAYER.match(line):
            layer = match.group(1)
            continue
        if (match := END.match(line)) and match.group(1) == layer:
            layer = None
            continue
        if "DCCURRENTDENSITY" not in line or layer not in (*WIRES, *CUTS):
            continue
        match = DENSITY.match(line)
        if not match:
            raise LefError(f"{path}:{number}: unreadable limit of {layer}: {line.strip()!r}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise LefError(f"{path}:{number}: limit of {layer} is not a number: {match.group(1)!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise LefError(f"{path}:{number}: limit of {layer} is {value}, not a positive figure")
        if BASIS not in (match.group(2) or ""):
            raise LefError(f"{path}:{number}: limit of {layer} is not stated at {BASIS}")
        if layer in found:
            raise LefError(f"{path}:{number}: {layer} states a second limit")
        found[layer] = value
    missing = [name for name in (*WIRES, *CUTS) if name not in found]
    if missing:
        raise LefError(f"{path}: no DCCURRENTDENSITY AVERAGE for {', '.join(missing)}")
    return found


@dataclass(frozen=True)
class Limits:
    """Derated limits: mA per um of width for wires, mA per cut for cuts."""

    stated: dict

    def density(self, layer):
        if layer not in self.stated:
            raise ValueError(f"layer: {layer!r} has no current limit (known: {', '.join(self.stated)})")
        return self.stated[layer] / DERATING


@lru_cache(maxsize=None)
def kit_limits(kit=tech.KIT):
    return Limits(read_limits(tech_lef_path(kit)))


def check_current(current):
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current):
        raise ValueError(f"current: {current!r} is not a figure in mA")
    if current < 0:
        raise ValueError(f"current: {current} mA is negative; give the magnitude of the DC current")
    return float(current)


def wire_width(layer, current, limits=None):
    """Width in um of a wire that carries `current` mA: max(minimum width, I/J), up to the next 10 nm."""
    if layer not in WIRES:
        raise ValueError(f"layer: {layer!r} is not a routing layer ({', '.join(WIRES)})")
    current = check_current(current)
    limits = limits or kit_limits()
    needed = current / limits.density(layer)
    # a hair of slack so that a width that is exact in decimal is not pushed a step up
    steps = math.ceil(round(needed * 100, 6))
    return max(tech.RULES[WIRES[layer]], steps / 100)


def cut_count(layer, current, limits=None):
    """Cuts that carry `current` mA through one via array: at least one, and I/I_cut."""
    if layer not in CUTS:
        raise ValueError(f"layer: {layer!r} is not a via layer ({', '.join(CUTS)})")
    current = check_current(current)
    limits = limits or kit_limits()
    return max(1, math.ceil(round(current / limits.density(layer), 6)))
