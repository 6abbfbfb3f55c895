# Calibration picks

import math
from collections.abc import Mapping
from dataclasses import dataclass, fields
from numbers import Integral, Real

# Frequency of the second gain point of every calibration point
DROOP_HZ = 2e9


class CalibrationError(ValueError):
    """A measurement table that is missing, garbled or empty."""


@dataclass
class Point:
    """One calibration point at gain code 15, measured at the pins."""

    load_code: int
    trim: int
    gain_db: float
    gain_2g_db: float
    idd_ma: float

    @property
    def droop_db(self):
        """Gain at 200 MHz less gain at 2 GHz."""
        return self.gain_db - self.gain_2g_db


@dataclass
class LoadPick:
    load_code: int
    trim: int
    qualified: bool
    margin: float | None
    reason: str


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise CalibrationError(f"{what} is {value!r}, not a number")
    if not math.isfinite(value):
        raise CalibrationError(f"{what} is {value}, not a finite number")
    return float(value)


def _code(value, what):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < 0:
        raise CalibrationError(f"{what} is {value!r}, not a code of 0 or more")
    return int(value)


def _point(item, index):
    """A checked copy of one table entry, a Point or a mapping of its fields."""
    names = [field.name for field in fields(Point)]
    if isinstance(item, Point):
        values = {name: getattr(item, name) for name in names}
    elif isinstance(item, Mapping):
        values = dict(item)
    else:
        raise CalibrationError(f"point {index} is a {type(item).__name__}, not a Point")

    missing = [name for name in names if values.get(name) is None]
    if missing:
        raise CalibrationError(f"point {index} has no {', '.join(missing)}")

    where = f"point {index}"
    return Point(load_code=_code(values["load_code"], f"{where} load_code"),
                 trim=_code(values["trim"], f"{where} trim"),
                 gain_db=_finite(values["gain_db"], f"{where} gain_db"),
                 gain_2g_db=_finite(values["gain_2g_db"], f"{where} gain_2g_db"),
                 idd_ma=_finite(values["idd_ma"], f"{where} idd_ma"))


def _points(points):
    if points is None:
        raise CalibrationError("no calibration points were given")
    table = [_point(item, index) for index, item in enumerate(points)]
    if not table:
        raise CalibrationError("the calibration table is empty")

    seen = set()
    for point in table:
        key = (point.load_code, point.trim)
        if key in seen:
            raise CalibrationError(f"load code {key[0]} trim {key[1]} is measured twice")
        seen.add(key)
    return table


def _gains(gains_db):
    if gains_db is None or isinstance(gains_db, (str, Mapping)):
        raise CalibrationError(f"gains {gains_db!r} are not a list of gains by code")
    gains = [_finite(gain, f"gain at code {code}") for code, gain in enumerate(gains_db)]
    if len(gains) < 3:
        raise CalibrationError(f"{len(gains)} gain codes given, a line needs at least 3")
    return gains


# Single-pole bandwidth

def bandwidth_from_droop_hz(droop_db, f_hz=DROOP_HZ):
    """The -3 dB frequency of one real pole that droops by droop_db at f_hz.

    This is a single-pole estimate that takes the 200 MHz gain as the
    passband gain. It is exact only at the 3 dB boundary (3.0103 dB of droop
    gives f_hz) and is used to rank points, not to report a bandwidth. A
    droop of zero or less gives inf.
    """
    droop = _finite(droop_db, "droop")
    frequency = _finite(f_hz, "droop frequency")
    if frequency <= 0:
        raise CalibrationError(f"droop frequency {frequency} Hz is not positive")
    if droop <= 0:
        return math.inf
    return frequency / math.sqrt(10 ** (droop / 10) - 1)


# Load code pick

def _margins(point, limits):
    """Margin of a point to each limit, relative to that limit."""
    gain_limit, idd_limit, bandwidth_limit = limits
    bandwidth = bandwidth_from_droop_hz(point.droop_db)
    return {
        "gain": (point.gain_db - gain_limit) / gain_limit,
        "supply": (idd_limit - point.idd_ma) / idd_limit,
        "bandwidth": (bandwidth - bandwidth_limit) / bandwidth_limit,
    }


def pick_load_code(points, gain_min_db=16.5, idd_max_ma=7.8, droop_max_db=3.0, limits=(16.0, 8.0, 2e9)):
    """Load code and current trim from the points at gain code 15.

    Load code n switches n branches on, so a higher code has the lower RL.
    The pick is the highest load code at which some trim meets all three
    guards, with the qualifying trim that draws the least current. Where no
    load code qualifies, the point with the largest smallest relative margin
    to limits (gain dB, supply mA, bandwidth Hz) is taken and qualified is
    False. The margin is given only for such a pick.
    """
    table = _points(points)
    gain_min = _finite(gain_min_db, "gain_min_db")
    idd_max = _finite(idd_max_ma, "idd_max_ma")
    droop_max = _finite(droop_max_db, "droop_max_db")
    if not isinstance(limits, (tuple, list)) or len(limits) != 3:
        raise CalibrationError(f"limits {limits!r} are not (gain dB, supply mA, bandwidth Hz)")
    limits = tuple(_finite(value, "limit") for value in limits)
    if any(value <= 0 for value in limits):
        raise CalibrationError(f"limits {limits} must all be positive")

    # Keep the points inside the guards
    qualifying = [point for point in table
                  if point.gain_db >= gain_min and point.idd_ma <= idd_max and point.droop_db <= droop_max]

    if qualifying:
        load_code = max(point.load_code for point in qualifying)
        trims = [point for point in qualifying if point.load_code == load_code]
        best = min(trims, key=lambda point: (point.idd_ma, point.trim))
        reason = (f"load code {load_code} is the lowest RL that meets {gain_min:g} dB, {idd_max:g} mA "
                  f"and {droop_max:g} dB of droop; trim {best.trim} draws the least current "
                  f"({best.idd_ma:.3f} mA) of {len(trims)} qualifying trim{'' if len(trims) == 1 else 's'}")
        return LoadPick(load_code, best.trim, True, None, reason)

    # Rank every point by its worst margin, then by lower RL, then by lower trim
    def rank(point):
        return (min(_margins(point, limits).values()), point.load_code, -point.trim)

    best = max(table, key=rank)
    margins = _margins(best, limits)
    worst = min(margins, key=margins.get)
    reason = (f"no load code meets {gain_min:g} dB, {idd_max:g} mA and {droop_max:g} dB of droop; "
              f"load code {best.load_code} trim {best.trim} has the largest smallest margin "
              f"({margins[worst]:+.4f}, bound by {worst})")
    return LoadPick(best.load_code, best.trim, False, margins[worst], reason)


# Resistance at a pin

def rl_from_points(v0, v1, i0, i1):
    """Resistance at a pin from two DC points, with current forced into the pin.

    Volts and amperes give ohms. Current into the pin raises its voltage, so
    a load gives a positive value.
    """
    v0, v1 = _finite(v0, "v0"), _finite(v1, "v1")
    i0, i1 = _finite(i0, "i0"), _finite(i1, "i1")
    if i1 == i0:
        raise CalibrationError(f"both points force {i0} A, so no resistance follows")
    return (v1 - v0) / (i1 - i0)


# Gain law over the codes

def line_fit(gains_db):
    """Least-squares line of gain in dB over codes 0..n-1, as (slope, intercept)."""
    gains = _gains(gains_db)
    count = len(gains)
    code_mean = (count - 1) / 2
    gain_mean = sum(gains) / count
    spread = sum((code - code_mean) ** 2 for code in range(count))
    slope = sum((code - code_mean) * (gain - gain_mean) for code, gain in enumerate(gains)) / spread
    return slope, gain_mean - slope * code_mean


def line_distance_db(gains_db):
    """Largest distance of any code's gain from the least-squares line."""
    gains = _gains(gains_db)
    slope, intercept = line_fit(gains)
    return max(abs(gain - (slope * code + intercept)) for code, gain in enumerate(gains))


def step_min_db(gains_db):
    """Least step from one code to the next, negative where the gain falls."""
    gains = _gains(gains_db)
    return min(upper - lower for lower, upper in zip(gains, gains[1:]))


def range_db(gains_db):
    """Gain at the last code less gain at code 0."""
    gains = _gains(gains_db)
    return gains[-1] - gains[0]
