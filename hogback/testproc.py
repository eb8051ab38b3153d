# -----------------------------------------------------------------------------
# testproc.py   Production gain test from test-bus readings
# -----------------------------------------------------------------------------

import math
import numbers
import re
from dataclasses import dataclass
from typing import NamedTuple

TAPS              = (0, 1, 2, 3)
LEVEL_TOLERANCE_V = 1e-3    # tin values closer than this are one level
MIN_DIFFERENCE_V  = 1e-6    # smaller tap differences count as no signal

TAP_LINE  = re.compile(r"tap_reading\s+tap=(?P<tap>\S+)\s+tin=(?P<tin>\S+)\s+bus=(?P<bus>\S+)")
GAIN_LINE = re.compile(r"normal_gain_db\s*=\s*(?P<value>\S+)")
NUMBER    = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
KEY       = re.compile(r"[A-Za-z_]\w*")


class ProcedureError(ValueError):
    """Missing, repeated or garbled readings, or a gain that cannot be right."""


class Reading(NamedTuple):
    tap: int
    tin_v: float
    bus_v: float


@dataclass(frozen=True)
class GainReport:
    tin_low_v: float
    tin_high_v: float
    differences_v: tuple
    stage_gains: tuple
    gain: float

    @property
    def gain_db(self):
        return 20.0 * math.log10(self.gain)


# -----------------------------------------------------------------------------
# Gains from the readings
# -----------------------------------------------------------------------------

def _checked(item, index):
    try:
        tap, tin_v, bus_v = item
    except (TypeError, ValueError):
        raise ProcedureError(f"reading {index}: expected (tap, tin_v, bus_v), "
                             f"got {item!r}") from None
    if isinstance(tap, bool) or not isinstance(tap, numbers.Integral) or tap not in TAPS:
        raise ProcedureError(f"reading {index}: tap must be one of {TAPS}, got {tap!r}")
    for name, value in (("tin", tin_v), ("bus", bus_v)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) \
                or not math.isfinite(value):
            raise ProcedureError(f"reading {index} (tap {tap}): {name} is not a finite "
                                 f"number, got {value!r}")
    return Reading(int(tap), float(tin_v), float(bus_v))


def _level_pair(readings, tap):
    pair = sorted((reading for reading in readings if reading.tap == tap),
                  key=lambda reading: reading.tin_v)
    if len(pair) < 2:
        raise ProcedureError(f"tap {tap}: {len(pair)} reading(s), two needed "
                             "(missing reading)")
    if len(pair) > 2:
        raise ProcedureError(f"tap {tap}: {len(pair)} readings, two expected "
                             "(duplicated reading)")
    low, high = pair
    if high.tin_v - low.tin_v < LEVEL_TOLERANCE_V:
        raise ProcedureError(f"tap {tap}: both readings at tin = {low.tin_v:g} V "
                             "(duplicated reading or equal tin levels)")
    return low, high


def measure_gains(readings):
    """Stage and overall gains from the eight (tap, tin_v, bus_v) readings."""
    readings = [_checked(item, index) for index, item in enumerate(readings, 1)]

    # low and high level of every tap
    pairs = [_level_pair(readings, tap) for tap in TAPS]
    tin_low, tin_high = pairs[0][0].tin_v, pairs[0][1].tin_v
    for tap, (low, high) in zip(TAPS, pairs):
        if abs(low.tin_v - tin_low) > LEVEL_TOLERANCE_V or \
                abs(high.tin_v - tin_high) > LEVEL_TOLERANCE_V:
            raise ProcedureError(f"tap {tap}: tin levels {low.tin_v:g} and {high.tin_v:g} V "
                                 f"differ from tap 0's {tin_low:g} and {tin_high:g} V")

    # differences cancel every offset
    differences = [high.bus_v - low.bus_v for low, high in pairs]
    if abs(differences[0]) < MIN_DIFFERENCE_V:
        raise ProcedureError(f"zero input difference: tap 0 moved {differences[0]:.3g} V "
                             "between the tin levels")
    for tap in (1, 2):
        if abs(differences[tap]) < MIN_DIFFERENCE_V:
            raise ProcedureError(f"zero difference at tap {tap}: stage {tap + 1} gain "
                                 "is undefined")

    stage_gains = tuple(differences[k] / differences[k - 1] for k in (1, 2, 3))
    gain = differences[3] / differences[0]
    if gain <= 0.0:
        raise ProcedureError(f"overall gain {gain:.4g} is not positive "
                             "(bus or tin level swapped at a tap)")

    return GainReport(tin_low, tin_high, tuple(differences), stage_gains, gain)


# -----------------------------------------------------------------------------
# Simulation log
# -----------------------------------------------------------------------------

def _value(text, what, number):
    if NUMBER.fullmatch(text):
        return float(text)
    if text.lstrip("+-").lower() in ("nan", "inf", "infinity"):
        raise ProcedureError(f"line {number}: {what} is not finite: {text!r}")
    raise ProcedureError(f"line {number}: {what} is not a number: {text!r}")


def parse_log(text):
    """Tap readings and the normal-mode gain in dB echoed by the testmode deck."""
    readings = []
    gains = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        found = KEY.match(line)
        key = found[0] if found else ""

        if key == "tap_reading":
            match = TAP_LINE.fullmatch(line)
            if not match:
                raise ProcedureError(f"line {number}: garbled tap reading: {line!r}")
            if not re.fullmatch(r"[0-9]+", match["tap"]) or int(match["tap"]) not in TAPS:
                raise ProcedureError(f"line {number}: tap must be one of {TAPS}, "
                                     f"got {match['tap']!r}")
            readings.append(Reading(int(match["tap"]),
                                    _value(match["tin"], "tin", number),
                                    _value(match["bus"], "bus", number)))

        elif key == "normal_gain_db":
            match = GAIN_LINE.fullmatch(line)
            if not match:
                raise ProcedureError(f"line {number}: garbled normal gain: {line!r}")
            gains.append((number, _value(match["value"], "normal_gain_db", number)))

    if not readings:
        raise ProcedureError("no tap_reading lines in the log")
    if not gains:
        raise ProcedureError("no normal_gain_db line in the log")
    if len(gains) > 1:
        lines = ", ".join(str(number) for number, _ in gains)
        raise ProcedureError(f"normal_gain_db given more than once (lines {lines})")
    return readings, gains[0][1]
