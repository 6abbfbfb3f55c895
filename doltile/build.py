# Build every cell of a block

import argparse
import importlib
import sys
from pathlib import Path

from . import lef, netlister, tiler, wires


def build_cells(module_name, out):
    module = importlib.import_module(module_name)
    out = Path(out)
    for folder in ("gds", "spice", "placement", "lef", "routes"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    summary = []
    for make in module.CELLS:
        placement = make()
        print(f"build: {placement.name}", flush=True)
        built = tiler.build(placement)
        built.write(out / "gds" / f"{placement.name}.gds", out / "placement" / f"{placement.name}.json", placement)
        (out / "spice" / f"{placement.name}.spice").write_text(netlister.netlist(placement))
        (out / "lef" / f"{placement.name}.lef").write_text(lef.abstract(built, placement, built.tech))
        routes = wires.write(out / "routes" / f"{placement.name}.json", placement.name, built.networks)
        figures = getattr(module, "FIGURES", {}).get(placement.name)
        if figures:
            routes["figures"] = figures(routes)
            wires.save(out / "routes" / f"{placement.name}.json", routes)
            for figure in routes["figures"]:
                print(f"figure: {placement.name}: {_figure_line(figure)}", flush=True)
        largest = routes["largest"]
        if largest:
            print(f"routes: {placement.name}: {len(built.networks)} routes and rails, largest {largest['ohm']:.2f} ohm "
                  f"on {largest['net']} from {largest['from']} to {largest['to']} (high end)", flush=True)
        else:
            print(f"routes: {placement.name}: {len(built.networks)} routes and rails, no signal route", flush=True)
        devices = sum(len(tile.primitive.fragment().devices) for tile in placement.tiles)
        summary.append((placement.name, built.width, built.height, devices, largest["ohm"] if largest else None))
    return summary


def _figure_line(figure):
    text = f"{figure['figure']} {figure['value']:.2f} {figure['unit']}"
    if figure.get("limit") is not None:
        held = figure["value"] <= figure["limit"]
        text += f" ({'within' if held else 'OVER'} {figure['limit']} {figure['unit']})"
    return f"{text}, {figure['about']}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the GDS, SPICE and placement of every cell of a block.")
    parser.add_argument("module", help="block description, such as designs.vga.cells")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    summary = build_cells(args.module, args.out)
    print(f"{'cell':<16} {'width um':>9} {'height um':>9} {'devices':>7} {'route ohm':>9}")
    for name, width, height, devices, route in summary:
        route = "-" if route is None else f"{route:.2f}"
        print(f"{name:<16} {width:>9.2f} {height:>9.2f} {devices:>7} {route:>9}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
