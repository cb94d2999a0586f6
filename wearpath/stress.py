"""Stress file reader"""

from __future__ import annotations

import hashlib
import math
import re
import stat
import tomllib
from collections.abc import Iterable
from dataclasses import dataclass, field
from pathlib import Path

from wearpath.kit import InputError

# Map each key of a model's table to its field
KEYS = {
    "mechanism": "mechanism",
    "a_mV": "a_mv",
    "n": "n",
    "A_sqrt_mV": "a_sqrt_mv",
    "reference_area_um2": "reference_area_um2",
}
NUMBER_KEYS = ["a_mV", "n", "A_sqrt_mV", "reference_area_um2"]
MECHANISMS = ["NBTI", "PBTI"]

# Map each lifetime unit to its seconds
SECONDS_PER_UNIT = {
    "s": 1.0,
    "h": 3600.0,
    "d": 86400.0,
    "y": 365.25 * 86400.0,
}

# Match a lifetime such as 10y or 1.5e3h. The words nan and inf are let through, so
# that a non-finite lifetime is refused as such, not as a garbled number. The ASCII flag
# keeps IGNORECASE from matching letters such as the dotless i, which float() refuses.
NUMBER = r"[+-]?(?:(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?|nan|infinity|inf)"
LIFETIME = re.compile(rf"({NUMBER})([A-Za-z]*)", re.IGNORECASE | re.ASCII)
SPACED_LIFETIME = re.compile(rf"({NUMBER})[ \t]+([A-Za-z]+)", re.IGNORECASE | re.ASCII)


@dataclass(frozen=True)
class StressModel:
    """The BTI law of one device model: mean shift a t^n, spread A sqrt(mean) at the reference area.

    path is the stress file that the law came from, or None, and takes no part in comparisons.
    """

    model: str
    mechanism: str
    a_mv: float
    n: float
    a_sqrt_mv: float
    reference_area_um2: float
    path: Path | None = field(default=None, compare=False)

    @property
    def where(self) -> str:
        """Name the model, and its file where known, at the start of a message."""
        return f"[{self.model}]" if self.path is None else f"{self.path}: [{self.model}]"

    def mean_shift_mv(self, seconds: float, supply_mv: float | None = None) -> float:
        """Give the mean threshold shift in mV after a lifetime in seconds.

        With supply_mv, also refuse a shift at or above that supply, which no device can carry.
        """
        where = self.where

        # Check the lifetime and the supply
        if not math.isfinite(seconds) or seconds <= 0:
            raise InputError(f"{where} lifetime must be above zero and finite, not {seconds} s")
        if supply_mv is not None and (not math.isfinite(supply_mv) or supply_mv <= 0):
            raise InputError(f"supply of the mean shift check must be above zero and finite, not {supply_mv} mV")

        # Compute the shift. The power raises OverflowError, while the product turns to inf.
        try:
            shift = self.a_mv * seconds**self.n
        except OverflowError:
            shift = math.inf
        if not math.isfinite(shift):
            raise InputError(
                f"{where} mean shift a_mV t^n is too large to compute at a lifetime of {seconds:.6g} s "
                f"(a_mV = {self.a_mv:g}, n = {self.n:g})"
            )

        # Refuse a shift that reaches the supply
        if supply_mv is not None and shift >= supply_mv:
            raise InputError(
                f"{where} mean shift {shift:.6g} mV at a lifetime of {seconds:.6g} s is not below "
                f"the supply of {supply_mv:.6g} mV, so no device can carry it"
            )
        return shift


@dataclass
class Stress:
    """A stress file: its path, the hash of its bytes and its table per device model."""

    path: Path
    sha256: str
    models: dict[str, StressModel]

    def mean_shift_mv(self, model: str, seconds: float, supply_mv: float | None = None) -> float:
        """Give one model's mean threshold shift in mV, or stop on a model the file lacks.

        With supply_mv, also refuse a shift at or above that supply.
        """
        if model not in self.models:
            raise InputError(f"{self.path}: no table for device model {model}")
        return self.models[model].mean_shift_mv(seconds, supply_mv)

    def require(self, models: Iterable[str]) -> None:
        """Stop unless the file has a table for every device model named."""
        missing = sorted(set(models) - set(self.models))
        if missing:
            raise InputError(f"{self.path}: no table for device models {', '.join(missing)}")

    def require_below(self, models: Iterable[str], seconds: float, supply_mv: float) -> None:
        """Stop unless every device model named has a table and a mean shift below the supply.

        The models are checked in name order, and the first that fails is refused.
        """
        names = sorted(set(models))
        self.require(names)
        for model in names:
            self.mean_shift_mv(model, seconds, supply_mv)


def shown(value: object) -> str:
    """Write a TOML value as the file would write it."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def read_model(path: Path, model: str, table: dict) -> StressModel:
    """Check one model's table and build its law."""
    where = f"{path}: [{model}]"

    # Refuse unknown and missing keys
    unknown = [key for key in table if key not in KEYS]
    if unknown:
        raise InputError(f"{where} has unknown key {', '.join(unknown)} (known: {', '.join(KEYS)})")
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise InputError(f"{where} has no {', '.join(missing)}")

    # Check the mechanism
    mechanism = table["mechanism"]
    if mechanism not in MECHANISMS:
        raise InputError(f"{where} mechanism must be NBTI or PBTI, not {shown(mechanism)}")

    # Match the mechanism to a polarity the name gives
    if "pfet" in model and mechanism != "NBTI":
        raise InputError(f"{where} mechanism must be NBTI for a pfet model, not {mechanism}")
    if "nfet" in model and mechanism != "PBTI":
        raise InputError(f"{where} mechanism must be PBTI for an nfet model, not {mechanism}")

    # Check the numbers
    values = {}
    for key in NUMBER_KEYS:
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise InputError(f"{where} {key} must be a positive number, not {shown(value)}")
        if not math.isfinite(value):
            raise InputError(f"{where} {key} must be a finite positive number, not {shown(value)}")
        if value <= 0:
            raise InputError(f"{where} {key} must be a positive number, not {shown(value)}")
        values[KEYS[key]] = float(value)

    return StressModel(model=model, mechanism=mechanism, path=path, **values)


def read_stress(path: str | Path) -> Stress:
    """Read and check a stress file."""
    path = Path(path)

    # Refuse a path that names no file
    try:
        mode = path.stat().st_mode
    except (FileNotFoundError, NotADirectoryError):
        raise InputError(f"{path}: stress file not found") from None
    except OSError as error:
        raise InputError(f"{path}: cannot read stress file: {error.strerror or error}") from None
    if stat.S_ISDIR(mode):
        raise InputError(f"{path} is a folder, not a stress file")
    if not stat.S_ISREG(mode):
        raise InputError(f"{path} is not a regular file, so it is not a stress file")

    # Read the bytes, which the hash covers
    try:
        data = path.read_bytes()
    except OSError as error:
        raise InputError(f"{path}: cannot read stress file: {error.strerror or error}") from None

    # Parse the TOML
    try:
        document = tomllib.loads(data.decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        reason = " ".join(str(error).split())
        raise InputError(f"{path}: not valid TOML: {reason}") from None
    if not document:
        raise InputError(f"{path}: no device model (give one table per model, such as [sky130_fd_pr__nfet_01v8])")

    # Check every model's table
    models = {}
    for model, table in document.items():
        if not isinstance(table, dict):
            raise InputError(f"{path}: {model} must be a table of a device model's stress, not {shown(table)}")
        models[model] = read_model(path, model, table)

    return Stress(path=path, sha256=hashlib.sha256(data).hexdigest(), models=models)


def parse_lifetime(text: str) -> float:
    """Read a lifetime with its unit (s, h, d or y), such as 10y, and give it in seconds."""
    units = ", ".join(SECONDS_PER_UNIT)
    written = str(text).strip()

    # Escape a tab, line break or other unprintable character, so the message stays one line
    printed = str(text) if str(text).isprintable() else str(text).encode("unicode_escape").decode("ascii")

    # Refuse characters outside ASCII. float() reads the digits of every script, as \d matches them.
    foreign = next((character for character in written if not character.isascii()), None)
    if foreign is not None:
        raise InputError(
            f"lifetime '{printed}' holds U+{ord(foreign):04X}, which is not an ASCII digit or letter "
            f"(write digits 0-9 and a unit {units}, such as 10y)"
        )

    # Refuse a space between number and unit
    spaced = SPACED_LIFETIME.fullmatch(written)
    if spaced is not None:
        raise InputError(
            f"lifetime '{printed}' has a space between number and unit (write it as {''.join(spaced.groups())})"
        )

    # Split the number from the unit
    match = LIFETIME.fullmatch(written)
    if match is None:
        raise InputError(f"lifetime '{printed}' is not a number with a unit ({units}), such as 10y")
    number, unit = match.groups()
    if not unit:
        raise InputError(f"lifetime '{printed}' has no unit (use {units}, such as 10y)")
    if unit not in SECONDS_PER_UNIT:
        raise InputError(f"lifetime '{printed}' has unknown unit '{unit}' (use {units})")

    # Convert and check the seconds
    seconds = float(number) * SECONDS_PER_UNIT[unit]
    if not math.isfinite(seconds):
        raise InputError(f"lifetime '{printed}' is not finite")

    # A zero lifetime gives zero shift and zero spread, which every spread check would pass.
    if seconds <= 0:
        raise InputError(
            f"lifetime '{printed}' must be above zero, since a zero lifetime gives zero shift and zero spread"
        )
    return seconds
