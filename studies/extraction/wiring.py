# Wiring capacitance per signal net

import argparse
import subprocess
import sys
from pathlib import Path

from designs.vga import cells
from doltile import netlister, tiler
from doltile.extracted import ExtractedError as WiringError
from doltile.extracted import capacitance as wiring
from doltile.placement import Placement, Ring, Tile

ROOT = Path(__file__).resolve().parents[2]
PARTS = ROOT / "build/extraction"
EXTRACTED = ROOT / "build/extracted"
NETS = ("inp", "inn", "g1p", "g1n", "outp", "outn", "sp", "sn")


def pair_alone():
    """The stage's pair alone in its ptap ring, extracted by signoff."""
    PARTS.mkdir(parents=True, exist_ok=True)
    nets = {"da": "outn", "db": "outp", "ga": "g1p", "gb": "g1n", "sa": "sp", "sb": "sn", "b": "vss"}
    placement = Placement("stage_pair", ["g1p", "g1n", "outp", "outn", "sp", "sn", "vss"],
                          [Tile("XP", cells.stage_parts()["pair"], 0, 0, nets)], ring=Ring("ptap", "vss"))
    tiler.build(placement).layout.write(str(PARTS / "stage_pair.gds"))
    (PARTS / "stage_pair.spice").write_text(netlister.netlist(placement))
    (PARTS / "parts.toml").write_text('include = "signoff/vga.limits.toml"\nname = "stage_parts"\n'
                                      '[library]\ncells = ["stage_pair"]\n'
                                      'layout = "build/extraction/{cell}.gds"\n'
                                      'schematic = "build/extraction/{cell}.spice"\n')
    subprocess.run(["signoff", "extract", str(PARTS / "parts.toml"), "stage_pair"], cwd=ROOT, check=True)
    subprocess.run(["signoff", "extract", "signoff/vga.toml", "cap_couple"], cwd=ROOT, check=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sum the wiring capacitance of each signal net of a netlist")
    parser.add_argument("netlist", help="extracted netlist of gain_stage")
    parser.add_argument("--parts", action="store_true", help="extract the pair and the coupling alone beside it")
    args = parser.parse_args(argv)
    try:
        columns = {"stage": wiring(args.netlist)[0]}
        if args.parts:
            print("extract: the stage's pair alone, and cap_couple", flush=True)
            pair_alone()
            columns["pair alone"] = wiring(EXTRACTED / "stage_pair.spice")[0]
            coupling = wiring(EXTRACTED / "cap_couple.spice")[0]
            columns["coupling alone"] = {"g1p": coupling["a"], "g1n": coupling["a"], "inp": coupling["b"],
                                         "inn": coupling["b"]}
    except (WiringError, subprocess.CalledProcessError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print("net   " + "".join(f"{name:>16}" for name in columns) + "  (fF)")
    for net in NETS:
        print(f"{net:<6}" + "".join(f"{column.get(net, 0.0):>16.2f}" for column in columns.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
