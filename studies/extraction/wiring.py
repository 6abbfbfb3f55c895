# Wiring capacitance per signal net

import argparse
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

from designs.vga import cells
from doltile import netlister, tiler
from doltile.placement import Placement, Ring, Tile

ROOT = Path(__file__).resolve().parents[2]
PARTS = ROOT / "build/extraction"
EXTRACTED = ROOT / "build/extracted"
NETS = ("inp", "inn", "g1p", "g1n", "outp", "outn", "sp", "sn")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
VALUE = re.compile(r"([-+0-9.eE]+)([afpn]?)", re.I)


class WiringError(ValueError):
    pass


def farads(text, path, number):
    found = VALUE.fullmatch(text)
    if not found:
        raise WiringError(f"{path}:{number}: '{text}' is not a capacitance")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def wiring(path):
    """Capacitance on each net in fF, every capacitor counted on both its nets, pieces NET__* on NET."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    totals, partners = defaultdict(float), defaultdict(float)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise WiringError(f"{path}:{number}: capacitor line with fewer than four fields")
        first, second = (word.split("__")[0] for word in words[1:3])
        if first == second:
            continue
        value = farads(words[3], path, number) * 1e15
        for here, there in ((first, second), (second, first)):
            totals[here] += value
            partners[(here, there)] += value
    if not totals:
        raise WiringError(f"{path}: no capacitor between two nets")
    return totals, partners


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
