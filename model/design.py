"""The block's sizes, corners and specification, read from the files that the layouts and signoff use."""

import re
import tomllib
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.tcl"
PRIMITIVES = ROOT / "signoff" / "primitives_spec.toml"
LIMITS = ROOT / "signoff" / "dsm.limits.toml"

CAPACITORS = ("unit_ff", "cs", "ca", "cf", "cs1", "cs2", "cf2")


class DesignError(ValueError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DesignError(f"{path}: cannot be read ({error.strerror})") from None


def capacitors(path=SIZES):
    """Units of each capacitor and the unit in fF, from the sizes file's capacitors dict, with the unit in F
    as unit_f."""
    match = re.search(r"^\s*variable capacitors \{([^}]*)\}", read(path), re.MULTILINE)
    if not match:
        raise DesignError(f"{path}: no capacitors")
    fields = [line.split() for line in match.group(1).splitlines() if line.strip()]
    if any(len(pair) != 2 for pair in fields):
        raise DesignError(f"{path}: the capacitors are not one name and value a line")
    values = dict(fields)
    counts = {}
    for key in CAPACITORS:
        if key not in values:
            raise DesignError(f"{path}: no capacitor {key}")
        try:
            counts[key] = float(values[key]) if key == "unit_ff" else int(values[key])
        except ValueError:
            raise DesignError(f"{path}: capacitor {key} = {values[key]!r} is not a number") from None
        if counts[key] <= 0:
            raise DesignError(f"{path}: capacitor {key} = {values[key]} is not positive")

    counts["unit_f"] = femtofarads(values["unit_ff"])
    return counts


def femtofarads(value):
    """A capacitance in fF as farads, rounded once, as the literal VALUEe-15 would be."""
    try:
        return float(Decimal(str(value)) * Decimal("1e-15"))
    except InvalidOperation:
        raise DesignError(f"{value!r} is not a capacitance in fF") from None


def load(path):
    try:
        return tomllib.loads(read(path))
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None


def corners(path=PRIMITIVES):
    """The corners by name, each a dict of process, temp and vdd, in the order of the file."""
    found = {}
    for corner in load(path).get("corner", []):
        try:
            name, process, temp, vdd = corner["name"], corner["process"], corner["temp"], corner["vdd"]
        except KeyError as error:
            raise DesignError(f"{path}: a corner has no {error.args[0]}") from None
        if name in found:
            raise DesignError(f"{path}: corner {name} repeats")
        if not all(isinstance(value, (int, float)) for value in (temp, vdd)) or vdd <= 0:
            raise DesignError(f"{path}: corner {name} has temp {temp!r} and vdd {vdd!r}")
        found[name] = {"process": process, "temp": float(temp), "vdd": float(vdd)}
    if not found:
        raise DesignError(f"{path}: no corners")
    return found


def specification(path=LIMITS):
    """The specification's supply, clock and SINAD floor.

    The clock has no key of its own, so it is read from the file's opening comment.
    """
    text = read(path)
    header = []
    for line in text.splitlines():
        if not line.startswith("#"):
            break
        header.append(line)
    match = re.search(r"f_ck ([0-9.]+) kHz", "\n".join(header))
    if not match:
        raise DesignError(f"{path}: the opening comment states no f_ck in kHz")
    supplies = {corner["vdd"] for corner in corners(path).values()}
    if len(supplies) != 1:
        raise DesignError(f"{path}: the corners have the supplies {sorted(supplies)}, not one")
    rows = {row.get("name"): row for row in load(path).get("spec", [])}
    sinad = rows.get("sinad", {}).get("min")
    if not isinstance(sinad, (int, float)):
        raise DesignError(f"{path}: row sinad has no min")
    return {"vdd": supplies.pop(), "clock_hz": float(match.group(1)) * 1e3, "sinad_db": float(sinad)}
