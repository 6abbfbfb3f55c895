# Common-centroid symmetry check

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import CellResult, CheckError, read_input

DUMMY = "dummy"

# Slack for rounding in the placement data, far below the 0.005 um grid
SLACK = 1e-9


@dataclass
class GroupResult:
    cell: str
    group: str
    devices: list = field(default_factory=list)
    units: int = 0
    device: str = ""            # device whose centroid lies farthest from the group centroid
    offset: float = None        # um
    mirror: float = None        # largest distance from a unit's mirror image to its nearest partner, um
    point: float = None         # the same for the point image through the group centroid, um
    symmetry: str = ""          # mirror, point, both or none
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    @property
    def nearer(self):
        """The symmetry whose largest miss is the smaller, mirror on a tie."""
        if self.mirror is None or self.point is None:
            return None
        return "point" if self.point < self.mirror else "mirror"


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _units(cell, label, entry):
    """The group's units as (role, x, y), refusing a missing or garbled field."""
    if "units" not in entry:
        raise CheckError(f"{cell}: group {label} has no 'units' field")
    units = entry["units"]
    if not isinstance(units, list):
        raise CheckError(f"{cell}: group {label} has 'units' that is not a list")
    parsed = []
    for index, unit in enumerate(units):
        if not (isinstance(unit, list) and len(unit) == 3):
            raise CheckError(f"{cell}: group {label} unit {index} is not [role, x, y]")
        role, x, y = unit
        if not isinstance(role, str) or not role:
            raise CheckError(f"{cell}: group {label} unit {index} has no role")
        if not (_number(x) and _number(y)):
            raise CheckError(f"{cell}: group {label} unit {index} has a position that is not two numbers")
        parsed.append((role, float(x), float(y)))
    return parsed


def _partners(units, by_role, image):
    """Largest distance from a unit's image to its nearest unit of the same role, and that unit."""
    worst, worst_unit = 0.0, None
    for role, x, y in units:
        image_x, image_y = image(x, y)
        nearest = min(math.hypot(other_x - image_x, other_y - image_y) for other_x, other_y in by_role[role])
        if nearest > worst or worst_unit is None:
            worst, worst_unit = nearest, (role, x, y)
    return worst, worst_unit


def check_group(cell, name, units, tolerance):
    """Centroids, and mirror or point symmetry, of one group's units."""
    result = GroupResult(cell, name, units=len(units))

    # Collect each device's units
    by_role = {}
    for role, x, y in units:
        by_role.setdefault(role, []).append((x, y))
    devices = [role for role in by_role if role != DUMMY]
    result.devices = devices
    if len(devices) < 2:
        found = ", ".join(devices) or "none"
        plural = "" if len(devices) == 1 else "s"
        result.problems.append(f"{cell}: group {name} has {len(devices)} device{plural} ({found}), "
                               "and a common-centroid group needs at least two")
        return result

    # Measure every device centroid against the group centroid
    centroids = {}
    for role in devices:
        points = by_role[role]
        centroids[role] = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
    centre_x = sum(x for x, _ in centroids.values()) / len(centroids)
    centre_y = sum(y for _, y in centroids.values()) / len(centroids)
    offsets = {role: math.hypot(x - centre_x, y - centre_y) for role, (x, y) in centroids.items()}
    result.device = max(devices, key=lambda role: offsets[role])
    result.offset = offsets[result.device]
    if result.offset > tolerance + SLACK:
        x, y = centroids[result.device]
        result.problems.append(
            f"{cell}: group {name} centroids do not meet: device {result.device} has its centroid at "
            f"({x:.4f}, {y:.4f}), {result.offset:.4f} um from the group centroid ({centre_x:.4f}, {centre_y:.4f}), "
            f"above the limit of {tolerance} um")

    # Find every unit's partner at its mirror image and at its point image
    images = {"mirror": lambda x, y: (2 * centre_x - x, y),
              "point": lambda x, y: (2 * centre_x - x, 2 * centre_y - y)}
    misses = {kind: _partners(units, by_role, image) for kind, image in images.items()}
    result.mirror, result.point = misses["mirror"][0], misses["point"][0]
    held = [kind for kind in images if misses[kind][0] <= tolerance + SLACK]
    if len(held) == 2:
        result.symmetry = "both"
    elif held:
        result.symmetry = held[0]
    else:
        result.symmetry = "none"
        kind = result.nearer
        role, x, y = misses[kind][1]
        image_x, image_y = images[kind](x, y)
        result.problems.append(
            f"{cell}: group {name} is neither mirror- nor point-symmetric about its centroid "
            f"({centre_x:.4f}, {centre_y:.4f}): the mirror image of a unit lies up to {result.mirror:.4f} um and "
            f"the point image up to {result.point:.4f} um from the nearest unit of its role, above the limit of "
            f"{tolerance} um. The nearer miss is the {kind} image ({image_x:.4f}, {image_y:.4f}) of the {role} "
            f"unit at ({x:.4f}, {y:.4f})")
    return result


def _expected_groups(cell, data):
    """Names of the groups that the placement's tiles call for."""
    from ..primitives import GENERATORS, Primitive

    # Include generators added without an entry in the table
    classes = dict(GENERATORS)
    waiting = list(Primitive.__subclasses__())
    while waiting:
        kind = waiting.pop()
        classes.setdefault(kind.__name__, kind)
        waiting += kind.__subclasses__()

    for key in ("tiles", "group_members"):
        if not isinstance(data.get(key), list):
            raise CheckError(f"{cell}: the placement has no '{key}' list")
    expected = []
    for tile in data["tiles"]:
        if not isinstance(tile, dict) or "name" not in tile or "primitive" not in tile:
            raise CheckError(f"{cell}: a tile lacks its 'name' or 'primitive' field")
        kind = classes.get(tile["primitive"])
        if kind is None:
            raise CheckError(f"{cell}: tile {tile['name']} uses primitive {tile['primitive']}, "
                             "which doltile does not define, so its groups are unknown")
        if getattr(kind, "common_centroid", False):
            expected.append(tile["name"])
    for member in data["group_members"]:
        if not isinstance(member, dict) or "name" not in member:
            raise CheckError(f"{cell}: an entry of 'group_members' has no 'name' field")
        expected.append(member["name"])
    return expected


def read_placement(path):
    """Cell name, the placement's groups and the group names it calls for."""
    data = read_input(path, "placement")
    try:
        data = json.loads(data)
    except (ValueError, UnicodeDecodeError) as error:
        raise CheckError(f"placement file {path} is garbled JSON: {error}") from None
    if not isinstance(data, dict):
        raise CheckError(f"placement file {path} does not hold an object")
    cell = data.get("name")
    if not isinstance(cell, str) or not cell:
        raise CheckError(f"placement file {path} has no 'name' field")
    if not isinstance(data.get("groups"), list):
        raise CheckError(f"{cell}: placement file {path} has no 'groups' list")
    return cell, data["groups"], _expected_groups(cell, data)


def check_file(path, tolerance=None):
    """Every group of one placement file."""
    if tolerance is None:
        from .. import tech as techmod
        tolerance = techmod.default().grid
    result = CellResult(Path(path).stem, str(path))
    try:
        cell, groups, expected = read_placement(path)
        result.cell = cell
        names = []
        for index, entry in enumerate(groups):
            if not isinstance(entry, dict):
                raise CheckError(f"{cell}: group {index} is not an object")
            name = entry.get("name")
            if not isinstance(name, str) or not name:
                raise CheckError(f"{cell}: group {index} has no 'name' field")
            names.append(name)
            result.groups.append(check_group(cell, name, _units(cell, name, entry), tolerance))
        missing = [name for name in expected if name not in names]
        if missing:
            result.problems.append(f"{cell}: the placement calls for groups {', '.join(missing)}, "
                                   "which its placement data lacks")
    except CheckError as error:
        result.problems.append(str(error))
    return result


def check_files(paths, tolerance=None):
    paths = list(paths)
    if not paths:
        raise CheckError("no placement files to check")
    return [check_file(path, tolerance) for path in paths]


def worst(results):
    """The group with the largest centroid offset over every cell."""
    measured = [group for cell in results for group in cell.groups if group.offset is not None]
    return max(measured, key=lambda group: group.offset, default=None)


def table(results, tolerance):
    lines = [f"{'cell':<16} {'group':<10} {'devices':>7} {'units':>5} {'device':<8} "
             f"{'offset um':>9} {'mirror um':>9} {'point um':>9} {'symmetry':<8}  result"]
    for cell in results:
        if not cell.groups:
            verdict = "FAIL" if cell.problems else "pass (no groups)"
            lines.append(f"{cell.cell:<16} {'-':<10} {'-':>7} {'-':>5} {'-':<8} {'-':>9} {'-':>9} {'-':>9} "
                         f"{'-':<8}  {verdict}")
        for group in cell.groups:
            offset, mirror, point = ("-" if value is None else f"{value:.4f}"
                                     for value in (group.offset, group.mirror, group.point))
            verdict = "pass" if group.passed and not cell.problems else "FAIL"
            lines.append(f"{cell.cell:<16} {group.group:<10} {len(group.devices):>7} {group.units:>5} "
                         f"{group.device or '-':<8} {offset:>9} {mirror:>9} {point:>9} {group.symmetry or '-':<8}  "
                         f"{verdict}")
    largest = worst(results)
    if largest is None:
        lines.append("worst: no group measured")
    else:
        lines.append(f"worst: {largest.cell} group {largest.group}, device {largest.device} "
                     f"{largest.offset:.4f} um from the group centroid (limit {tolerance} um)")
    return "\n".join(lines)
