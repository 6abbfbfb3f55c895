# Layout checks on every built cell

import argparse
import sys
from pathlib import Path

from .. import tech as techmod
from . import CellResult, CheckError, guard_ring, problems, symmetry


def built_files(folder, suffix):
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckError(f"folder {folder} does not exist; run make first")
    paths = sorted(folder.glob(f"*.{suffix}"))
    if not paths:
        raise CheckError(f"folder {folder} holds no .{suffix} file")
    return paths


def run(build):
    """Both checks over a build folder; returns the problems found."""
    build = Path(build)
    tech = techmod.default()
    found = []

    # Pair each cell's placement with its layout
    placements = built_files(build / "placement", "json")
    layouts = built_files(build / "gds", "gds")
    placement_cells = {path.stem for path in placements}
    layout_cells = {path.stem for path in layouts}
    for cell in sorted(placement_cells - layout_cells):
        found.append(f"{cell}: build/placement has it and build/gds does not")
    for cell in sorted(layout_cells - placement_cells):
        found.append(f"{cell}: build/gds has it and build/placement does not")

    # Check the placement groups
    print(f"symmetry: {len(placements)} placement files, limit {tech.grid} um", flush=True)
    results = []
    for path in placements:
        print(f"symmetry: {path.stem}", flush=True)
        results.append(symmetry.check_file(path, tech.grid))
    print(symmetry.table(results, tech.grid))
    found += problems(results)

    # Check the rings in every layout
    print(f"\nguard ring: {len(layouts)} GDS files, limits LU.a = {tech.rule('LU.a')} um "
          f"and LU.b = {tech.rule('LU.b')} um", flush=True)
    results = []
    for path in layouts:
        print(f"guard ring: {path.stem}", flush=True)
        netlist = build / "spice" / f"{path.stem}.spice"
        try:
            expected = guard_ring.expected_devices(netlist)
        except CheckError as error:
            results.append(CellResult(path.stem, str(path), problems=[f"{path.stem}: {error}"]))
            continue
        results.append(guard_ring.check_file(path, expected, tech))
    print(guard_ring.table(results))
    found += problems(results)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m doltile.checks",
                                     description="Common-centroid symmetry and guard-ring enclosure of every built cell.")
    parser.add_argument("--build", default="build", help="build folder with placement, gds and spice (default: build)")
    args = parser.parse_args(argv)
    try:
        found = run(args.build)
    except (CheckError, techmod.TechError) as error:
        print(f"check-layout: FAIL: {error}", file=sys.stderr)
        return 1
    if found:
        print()
        for problem in found:
            print(f"FAIL: {problem}")
        print(f"check-layout: FAIL, {len(found)} problem{'s' if len(found) > 1 else ''}")
        return 1
    print("check-layout: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
