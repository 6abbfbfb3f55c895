# Stage sizing from gm/ID tables

import math
from dataclasses import dataclass
from pathlib import Path

from .gmid import COLUMNS, GENERATED

LOOKED_UP = ("id_ua_per_um", "gm_gds", "ft_ghz", "cgg_ff_per_um", "cgd_ff_per_um", "cdb_ff_per_um",
             "vgs_v", "vth_v", "vdsat_v")
MATCH = 1e-6


class TableError(ValueError):
    pass


class SizingError(ValueError):
    pass


def load_table(path):
    """Read a gm/ID table written by `make gmid-tables`."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such gm/ID table (make gmid-tables writes it)")
    lines = path.read_text().splitlines()

    # Check the generated line and the header
    if not lines or lines[0].rstrip() != GENERATED:
        raise TableError(f"{path}, line 1: the first line must be '{GENERATED}'")
    if len(lines) < 2 or not lines[1].strip():
        raise TableError(f"{path}, line 2: no header line")
    header = [name.strip() for name in lines[1].split(",")]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TableError(f"{path}, line 2: missing column {', '.join(missing)}")

    # Read the rows
    rows = []
    seen = set()
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        cells = [cell.strip() for cell in line.split(",")]
        if len(cells) != len(header):
            raise TableError(f"{path}, line {number}: {len(cells)} cells for {len(header)} columns")
        row = {}
        for name, cell in zip(header, cells):
            if name == "corner":
                if not cell:
                    raise TableError(f"{path}, line {number}: empty corner")
                row[name] = cell
                continue
            try:
                value = float(cell)
            except ValueError:
                raise TableError(f"{path}, line {number}: {name} is not a number ({cell!r})") from None
            if not math.isfinite(value):
                raise TableError(f"{path}, line {number}: {name} is not finite ({cell!r})")
            row[name] = value
        key = (row["corner"], row["temp_c"], row["l_um"], row["vgs_v"])
        if key in seen:
            raise TableError(f"{path}, line {number}: a second row for {key}")
        seen.add(key)
        for name in ("id_ua_per_um", "gm_id_per_v", "gm_gds"):
            if row[name] <= 0:
                raise TableError(f"{path}, line {number}: {name} must be positive")
        row["line"] = number
        rows.append(row)
    if not rows:
        raise TableError(f"{path}, line 3: the table holds no rows after its header")
    return GmIdTable(path.stem, rows, str(path))


def _interpolate(low, high, fraction):
    return low + fraction * (high - low)


def _slopes(values):
    """Node slopes of a monotone cubic through equally spaced values, per step."""
    steps = [second - first for first, second in zip(values, values[1:])]
    if len(steps) < 2:
        return [steps[0] if steps else 0.0] * len(values)
    inner = [0.0 if before * after <= 0 else 2 / (1 / before + 1 / after) for before, after in zip(steps, steps[1:])]
    return [_end_slope(steps[0], steps[1])] + inner + [_end_slope(steps[-1], steps[-2])]


def _end_slope(near, far):
    slope = (3 * near - far) / 2
    if slope * near <= 0:
        return 0.0
    if near * far < 0 and abs(slope) > 3 * abs(near):
        return 3 * near
    return slope


def _hermite(start, end, start_slope, end_slope, t):
    """Cubic Hermite value and its integral from 0 to t, on a unit interval."""
    value = ((2 * t**3 - 3 * t**2 + 1) * start + (t**3 - 2 * t**2 + t) * start_slope
             + (3 * t**2 - 2 * t**3) * end + (t**3 - t**2) * end_slope)
    integral = ((t**4 / 2 - t**3 + t) * start + (t**4 / 4 - 2 * t**3 / 3 + t**2 / 2) * start_slope
                + (t**3 - t**4 / 2) * end + (t**4 / 4 - t**3 / 3) * end_slope)
    return value, integral


class GmIdTable:
    """One device's sweeps, keyed by corner, temperature and L.

    Voltages of a PMOS table are magnitudes. A lookup moves along gm/ID on
    the branch above threshold, where gm/ID falls as VGS rises. Between two
    sweep points gm/ID is taken as a monotone cubic in VGS, and the log of
    the current follows its integral, because d ln(ID) / dVGS is gm/ID.
    Every other figure is linear in VGS between the two points.
    """

    def __init__(self, name, rows, source=""):
        self.name = name
        self.source = source or name
        self.sweeps = {}
        for row in rows:
            self.sweeps.setdefault((row["corner"], row["temp_c"], row["l_um"]), []).append(row)
        for (corner, temp_c, l_um), sweep in self.sweeps.items():
            sweep.sort(key=lambda row: row["vgs_v"])

            # Refuse uneven steps, which the cubic does not allow for
            steps = [second["vgs_v"] - first["vgs_v"] for first, second in zip(sweep, sweep[1:])]
            for step, row in zip(steps, sweep[1:]):
                if abs(step - steps[0]) > MATCH:
                    where = f", line {row['line']}" if "line" in row else ""
                    raise TableError(f"{self.source}{where}: VGS steps of the sweep at {corner}, {temp_c:g} C, "
                                     f"L {l_um:g} um are uneven ({steps[0]:g} and {step:g} V)")
        self.corners = sorted({key[0] for key in self.sweeps})
        self._branches = {}
        self._slopes = {}

    def temperatures(self, corner):
        return sorted({key[1] for key in self.sweeps if key[0] == corner})

    def lengths(self, corner, temp_c):
        return sorted(key[2] for key in self.sweeps if key[0] == corner and key[1] == temp_c)

    def _condition(self, corner, temp_c):
        if corner not in self.corners:
            raise TableError(f"{self.source}: no corner {corner!r} (the table holds {', '.join(self.corners)})")
        for temp in self.temperatures(corner):
            if abs(temp - temp_c) < MATCH:
                return temp
        swept = ", ".join(f"{temp:g}" for temp in self.temperatures(corner))
        raise TableError(f"{self.source}: no sweep at {temp_c:g} C for {corner} (swept at {swept} C)")

    def branch(self, corner, temp_c, l_um):
        """Indices of the sweep from the largest gm/ID upwards in VGS, while gm/ID falls."""
        key = (corner, temp_c, l_um)
        if key not in self._branches:
            sweep = self.sweeps[key]
            start = max(range(len(sweep)), key=lambda index: sweep[index]["gm_id_per_v"])
            end = start
            while end + 1 < len(sweep) and sweep[end + 1]["gm_id_per_v"] < sweep[end]["gm_id_per_v"]:
                end += 1
            self._branches[key] = range(start, end + 1)
            self._slopes[key] = _slopes([row["gm_id_per_v"] for row in sweep])
        return self._branches[key]

    def _at_length(self, corner, temp_c, l_um, gm_id, steps=60):
        key = (corner, temp_c, l_um)
        sweep = self.sweeps[key]
        indices = self.branch(corner, temp_c, l_um)
        highest, lowest = sweep[indices[0]]["gm_id_per_v"], sweep[indices[-1]]["gm_id_per_v"]
        if not lowest <= gm_id <= highest:
            raise TableError(f"{self.source}: gm/ID {gm_id:g} /V is outside {lowest:g} to {highest:g} /V "
                             f"at {corner}, {temp_c:g} C, L {l_um:g} um")
        if len(indices) == 1:
            return {name: sweep[indices[0]][name] for name in LOOKED_UP}

        # Find the interval and bisect the cubic on it
        index = indices[0]
        while sweep[index + 1]["gm_id_per_v"] > gm_id:
            index += 1
        lower, upper = sweep[index], sweep[index + 1]
        start, end = lower["gm_id_per_v"], upper["gm_id_per_v"]
        start_slope, end_slope = self._slopes[key][index], self._slopes[key][index + 1]
        low, high = 0.0, 1.0
        for _ in range(steps):
            middle = (low + high) / 2
            if _hermite(start, end, start_slope, end_slope, middle)[0] > gm_id:
                low = middle
            else:
                high = middle
        fraction = (low + high) / 2

        # Scale the integral so that it meets both sweep points
        whole = _hermite(start, end, start_slope, end_slope, 1.0)[1]
        part = _hermite(start, end, start_slope, end_slope, fraction)[1]
        rise = math.log(upper["id_ua_per_um"] / lower["id_ua_per_um"])
        figures = {name: _interpolate(lower[name], upper[name], fraction) for name in LOOKED_UP}
        figures["id_ua_per_um"] = lower["id_ua_per_um"] * math.exp(rise * part / whole)
        return figures

    def lookup(self, corner, temp_c, l_um, gm_id):
        """Figures per um of width at one gm/ID.

        L is either a swept length or lies between two, and then each figure
        is interpolated linearly in L between the lookups at its neighbours.
        """
        temp = self._condition(corner, temp_c)
        lengths = self.lengths(corner, temp)
        for length in lengths:
            if abs(length - l_um) < MATCH:
                return self._at_length(corner, temp, length, gm_id)
        if not lengths[0] < l_um < lengths[-1]:
            swept = ", ".join(f"{length:g}" for length in lengths)
            raise TableError(f"{self.source}: L {l_um:g} um is outside the swept lengths ({swept} um)")
        shorter = max(length for length in lengths if length < l_um)
        longer = min(length for length in lengths if length > l_um)
        low = self._at_length(corner, temp, shorter, gm_id)
        high = self._at_length(corner, temp, longer, gm_id)
        fraction = (l_um - shorter) / (longer - shorter)
        return {name: _interpolate(low[name], high[name], fraction) for name in LOOKED_UP}


def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{name} must be a positive number, not {value!r}")


def _not_negative(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SizingError(f"{name} must be zero or positive, not {value!r}")


def stage_gain(gm, gds, rl, rs):
    """Linear gain of a degenerated half circuit, gm (RL || 1/gds) / (1 + gm Rs)."""
    _positive(gm=gm, rl=rl)
    _not_negative(gds=gds, rs=rs)
    return gm * (rl / (1 + gds * rl)) / (1 + gm * rs)


def pole_hz(r, c):
    _positive(r=r, c=c)
    return 1 / (2 * math.pi * r * c)


def chain_bandwidth_hz(poles_hz, steps=200):
    """-3 dB frequency of a cascade of real poles, found by bisection."""
    poles = list(poles_hz)
    if not poles:
        raise SizingError("chain_bandwidth_hz needs at least one pole")
    for pole in poles:
        _positive(pole=pole)

    # Bisect on the summed log of the attenuation
    target = math.log(2)
    low, high = 0.0, min(poles)
    for _ in range(steps):
        middle = (low + high) / 2
        if sum(math.log1p((middle / pole) ** 2) for pole in poles) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@dataclass(frozen=True)
class StageSize:
    """A first cut of one side of a stage. Currents and widths are per side."""

    w_um: float
    id_ua: float
    gm_s: float
    gds_s: float
    rl_ohm: float
    rout_ohm: float
    cout_f: float
    pole_hz: float
    gain: float
    vgs_v: float
    ft_ghz: float
    gm_id: float


def size_stage(table, corner, temp_c, l_um, gain, bandwidth_hz, load_f, rs_ohm, gm_id):
    """Size a resistively loaded, source-degenerated pair for a gain and a bandwidth.

    The least width is chosen at which RL in parallel with the device's own
    output resistance gives the gain, and its pole with the load, the drain
    junction and Cgd reaches the bandwidth. Rs is the degeneration of one
    side. A stage that drives a gate at its own gm/ID cannot exceed f_T in
    gain-bandwidth, so such a target is refused.
    """
    _positive(gain=gain, bandwidth_hz=bandwidth_hz, load_f=load_f, gm_id=gm_id)
    _not_negative(rs_ohm=rs_ohm)
    point = table.lookup(corner, temp_c, l_um, gm_id)
    where = f"{table.name} at gm/ID {gm_id:g} /V, L {l_um:g} um, {corner}, {temp_c:g} C"

    # Refuse targets beyond the device
    gbw_hz = gain * bandwidth_hz
    ft_hz = point["ft_ghz"] * 1e9
    if gbw_hz > ft_hz:
        raise SizingError(f"needed gain-bandwidth {gbw_hz / 1e9:.4g} GHz (gain {gain:.4g} at "
                          f"{bandwidth_hz / 1e9:.4g} GHz) is above f_T {ft_hz / 1e9:.4g} GHz of {where}")
    if gain >= point["gm_gds"]:
        raise SizingError(f"gain {gain:.4g} is not below the intrinsic gain gm/gds {point['gm_gds']:.4g} of {where}")

    # Gain and pole give a quadratic in W, because gm, the drain capacitance
    # and gm Rs all grow with W. Its smaller root is the least width.
    gm_per_um = gm_id * point["id_ua_per_um"] * 1e-6
    gds_per_um = gm_per_um / point["gm_gds"]
    c_per_um = (point["cdb_ff_per_um"] + point["cgd_ff_per_um"]) * 1e-15
    k = 2 * math.pi * bandwidth_hz * gain
    a = k * gm_per_um * rs_ohm * c_per_um
    b = k * c_per_um + k * gm_per_um * rs_ohm * load_f - gm_per_um
    c = k * load_f
    discriminant = b * b - 4 * a * c
    if b >= 0 or discriminant < 0:
        raise SizingError(f"gain {gain:.4g} at {bandwidth_hz / 1e9:.4g} GHz cannot be reached with Rs "
                          f"{rs_ohm:g} ohm and {load_f * 1e15:.4g} fF of load by {where}, because the "
                          f"drain's own {c_per_um * 1e15:.4g} fF/um and the degeneration grow with the width")
    width = 2 * c / (-b + math.sqrt(discriminant))

    # Check that the load resistor stays positive
    gm = gm_per_um * width
    gds = gds_per_um * width
    rout = gain * (1 + gm * rs_ohm) / gm
    if rout * gds >= 1:
        raise SizingError(f"gain {gain:.4g} needs gm Rs below {point['gm_gds'] / gain - 1:.4g}, but the width "
                          f"of {width:.4g} um for {bandwidth_hz / 1e9:.4g} GHz gives {gm * rs_ohm:.4g} with Rs "
                          f"{rs_ohm:g} ohm ({where})")
    rl = rout / (1 - rout * gds)
    cout = load_f + c_per_um * width
    return StageSize(
        w_um=width, id_ua=point["id_ua_per_um"] * width, gm_s=gm, gds_s=gds, rl_ohm=rl, rout_ohm=rout,
        cout_f=cout, pole_hz=pole_hz(rout, cout), gain=stage_gain(gm, gds, rl, rs_ohm), vgs_v=point["vgs_v"],
        ft_ghz=point["ft_ghz"], gm_id=gm_id,
    )


def _figure(point, name, label):
    try:
        value = point[name]
    except (KeyError, TypeError):
        raise SizingError(f"{label} has no figure {name!r}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{label}: figure {name!r} is not a number ({value!r})")
    return value


def front(points, x="gain_db", y="bw_ghz"):
    """Points that no other point beats in both x and y, larger being better, in order of x.

    Equal points are all kept, in their given order.
    """
    points = list(points)
    values = [(_figure(point, x, f"point {index}"), _figure(point, y, f"point {index}"))
              for index, point in enumerate(points)]
    order = sorted(range(len(points)), key=lambda index: -values[index][0])

    # Sweep from the largest x, one group of equal x at a time
    kept = []
    best_y = -math.inf
    start = 0
    while start < len(order):
        end = start
        while end < len(order) and values[order[end]][0] == values[order[start]][0]:
            end += 1
        group = order[start:end]
        group_y = max(values[index][1] for index in group)
        if group_y > best_y:
            kept.extend(index for index in group if values[index][1] == group_y)
            best_y = group_y
        start = end
    kept.sort(key=lambda index: (values[index][0], index))
    return [points[index] for index in kept]


def margins(figures, limits):
    """Relative margin of each limited figure, positive where the limit is met."""
    if not limits:
        raise SizingError("margins needs at least one limit")
    result = {}
    for name, limit in limits.items():
        try:
            kind, bound = limit
        except (TypeError, ValueError):
            raise SizingError(f"limit {name!r} must be (\"min\" or \"max\", value), not {limit!r}") from None
        if kind not in ("min", "max"):
            raise SizingError(f"limit {name!r} has kind {kind!r}, not \"min\" or \"max\"")
        if not isinstance(bound, (int, float)) or not math.isfinite(bound) or bound == 0:
            raise SizingError(f"limit {name!r} needs a finite value other than zero, not {bound!r}")
        value = _figure(figures, name, "the figures")
        result[name] = (value - bound if kind == "min" else bound - value) / abs(bound)
    return result


def pick(points, targets, limits):
    """Choose a point and say whether it meets the targets.

    Among the points that meet every target, the one whose smallest relative
    margin to the targets is largest is returned with True. When none meets
    them, the point whose smallest relative margin to the limits is largest
    is returned with False. A tie goes to the first of the tied points in the
    given order.
    """
    points = list(points)
    if not points:
        raise SizingError("pick needs at least one point")

    # Prefer points that meet every target
    best, best_margin = None, -math.inf
    for point in points:
        least = min(margins(point, targets).values())
        if least >= 0 and least > best_margin:
            best, best_margin = point, least
    if best is not None:
        return best, True

    # Fall back to the limits
    best, best_margin = None, -math.inf
    for point in points:
        least = min(margins(point, limits).values())
        if best is None or least > best_margin:
            best, best_margin = point, least
    return best, False
