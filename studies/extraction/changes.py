# Layout changes of the gain stage, one measurement each

import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from designs.vga import bench, cells
from doltile import netlister, tiler
from doltile.extracted import ExtractedError, capacitance

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "changes"
NETS = ("inp", "g1p", "outp", "inn", "g1n", "outn")
FIGURES = ("gain_top_l0_db", "bw_top_l0_ghz", "gain_bottom_l0_db", "bw_bottom_l0_ghz", "vds_bottom_l0_v")

# Tiles and routes of the bleed sinks, which the variant without them drops
BLEED_TILES = ("BLP", "BLN", "BLM")


class ChangeError(RuntimeError):
    pass


def without_bleeds(placement):
    """The stage with its bleed sinks, their master and their routes taken out."""
    placement.tiles = [tile for tile in placement.tiles if tile.name not in BLEED_TILES]
    routes = []
    for route in placement.routes:
        pins = [pin for pin in route.pins if pin[0] not in BLEED_TILES]
        if len(pins) >= 2:
            route.pins = pins
            routes.append(route)
    placement.routes = routes
    placement.ports = [port for port in placement.ports if port != "ibleed"]
    return placement


def vb_low(placement):
    """The stage with its vb track moved down to the pair's ring, where the first layout ran it."""
    ring = placement.tile("PR")
    top = ring.y + ring.primitive.draw(db.Layout()).height
    route = next(route for route in placement.routes if route.net == "vb")
    route.track = round(top / ring.primitive.tech.pitch) - 1
    return placement


VARIANTS = {
    "drawn": lambda: cells.gain_stage(),
    "top_to_input": lambda: cells.gain_stage(plate="top_to_input"),
    "no_bleeds": lambda: without_bleeds(cells.gain_stage()),
    "vb_low": lambda: vb_low(cells.gain_stage()),
}


def build(name, variant, built):
    """The variant's GDS and schematic in its own folder, built here or copied from another build."""
    folder = OUT / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if built:
        for kind in ("gds", "spice"):
            source = Path(built) / kind / f"gain_stage.{kind}"
            if not source.is_file():
                raise ChangeError(f"{source}: no built gain_stage")
            shutil.copy(source, folder / f"gain_stage.{kind}")
        return folder
    placement = VARIANTS[variant]()
    tiler.build(placement).layout.write(str(folder / "gain_stage.gds"))
    (folder / "gain_stage.spice").write_text(netlister.netlist(placement))
    return folder


def configure(folder, name, bleeds):
    """Configurations that extract the variant with and without resistance, and run the stage bench on it."""
    (folder / "stage.sp").write_text(bench.deck(bleeds=bleeds))
    relative = folder.relative_to(ROOT)
    for parasitics in ("c", "rc"):
        (folder / f"{parasitics}.toml").write_text(
            'include = "signoff/vga.limits.toml"\n'
            f'name = "changes_{name}_{parasitics}"\n\n'
            "[library]\n"
            'cells = ["gain_stage"]\n'
            f'layout = "{relative}/{{cell}}.gds"\n'
            f'schematic = "{relative}/{{cell}}.spice"\n'
            f'parasitics = "{parasitics}"\n\n'
            "[[bench]]\n"
            'name = "stage"\n'
            f'deck = "{relative}/stage.sp"\n')


def measure(folder, name, corner):
    """Wiring of the signal nets from the "c" extraction, and the stage bench on the "rc" one."""
    print(f"{name}: extract with capacitance only", flush=True)
    subprocess.run(["signoff", "extract", str(folder / "c.toml"), "gain_stage", "--to", str(folder / "extracted"),
                    "--out", str(folder / "logs")], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    totals, partners = capacitance(folder / "extracted" / "gain_stage.spice")
    print(f"{name}: stage bench at {corner} on the extraction with resistance", flush=True)
    subprocess.run(["signoff", "sim", str(folder / "rc.toml"), "stage", "--corner", corner], cwd=ROOT,
                   stdout=subprocess.DEVNULL)
    log = ROOT / "build" / "signoff" / f"changes_{name}_rc.sim.stage" / "spec" / "stage" / corner / "run.log"
    if not log.is_file():
        raise ChangeError(f"{log}: the stage bench left no log")
    found = bench.figures(log.read_text())
    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        raise ChangeError(f"{log}: the stage bench printed no {', '.join(missing)}")
    node = totals["outp"] + totals["inp"] + totals["g1p"] - 2 * partners.get(("inp", "g1p"), 0.0)
    return {"name": name, "corner": corner, "wiring_ff": {net: round(totals[net], 2) for net in NETS},
            "node_ff": round(node, 2), "figures": {figure: found[figure] for figure in FIGURES}}


def row(result):
    wiring_ff, figures = result["wiring_ff"], result["figures"]
    return (f"| {result['name']} | {wiring_ff['inp']:.2f} | {wiring_ff['g1p']:.2f} | {wiring_ff['outp']:.2f} | "
            f"{result['node_ff']:.2f} | {figures['gain_top_l0_db']:.2f} | {figures['bw_top_l0_ghz']:.3f} | "
            f"{figures['bw_bottom_l0_ghz']:.3f} | {figures['vds_bottom_l0_v']:.3f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure one layout of the gain stage: wiring and stage bench")
    parser.add_argument("name", help="name of the measurement, which names its folder under build/changes")
    parser.add_argument("--variant", choices=sorted(VARIANTS), default="drawn",
                        help="layout to build from this tree (default: the cell as drawn)")
    parser.add_argument("--built", help="take gain_stage from this build folder instead, such as another checkout's")
    parser.add_argument("--bleeds", choices=["drawn", "ideal"], default="drawn",
                        help="bleed sinks drawn in the stage, or ideal sources in the bench for a stage without them")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        folder = build(args.name, args.variant, args.built)
        configure(folder, args.name, args.bleeds)
        result = measure(folder, args.name, args.corner)
    except (ChangeError, ExtractedError, ValueError, subprocess.CalledProcessError) as error:
        print(f"changes: {args.name}: {error}", file=sys.stderr)
        return 1
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    print("| Layout | inp (fF) | g1p (fF) | outp (fF) | node (fF) | gain (dB) | -3 dB, code 15 (GHz) | "
          "-3 dB, code 0 (GHz) | pair Vds, code 0 (V) |")
    print(row(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
