# Route resistance of the tiler against Magic's rc netlist

import argparse
import json
import sys
from pathlib import Path

from doltile import extracted

# Each path: net, the device terminals at its two ends (model, terminal index), the tiler's figure
PATHS = [
    ("g1p", ("cap_cmim", 0), ("sg13_lv_nmos", 1), "gate_g1p"),
    ("g1n", ("cap_cmim", 0), ("sg13_lv_nmos", 1), "gate_g1n"),
    ("outp", ("rppd", None, "w=2u"), ("sg13_lv_nmos", 0), "load_outp"),
    ("outn", ("rppd", None, "w=2u"), ("sg13_lv_nmos", 0), "load_outn"),
    ("sp", ("rppd", None), ("sg13_lv_nmos", 2), "degeneration_sp"),
    ("sn", ("rppd", None), ("sg13_lv_nmos", 2), "degeneration_sn"),
]
SHORT = 1e-6


def terminals(path, net, model, index, width=None):
    """Nodes of one net at the given terminal of every device of a model, of one width if given."""
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        if model not in names or (width and width not in words):
            continue
        nodes = names[:names.index(model)]
        picked = nodes if index is None else [nodes[index]] if index < len(nodes) else []
        found += [node for node in picked if extracted.net_of(node) == net]
    return sorted(set(found))


def between(elements, first, second):
    """Resistance between two groups of nodes, each group shorted together."""
    if not first or not second:
        raise extracted.ExtractedError("a path end has no device terminal on its net")
    joined = list(elements)
    joined += [(first[0], node, SHORT) for node in first[1:]]
    joined += [(second[0], node, SHORT) for node in second[1:]]
    return extracted.effective(joined, first[0], second[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="tiler route resistance against the rc netlist")
    parser.add_argument("netlist")
    parser.add_argument("--routes", default="build/routes/gain_stage.json")
    args = parser.parse_args(argv)
    figures = {entry["figure"]: entry for entry in json.loads(Path(args.routes).read_text())["figures"]}
    elements = extracted.resistors(args.netlist)
    print("net   from       to            rc netlist (ohm)  tiler typical (ohm)  tiler high end (ohm)")
    for net, start, end, figure in PATHS:
        resistance = between(extracted.net_resistors(elements, net), terminals(args.netlist, net, *start),
                             terminals(args.netlist, net, *end))
        typical = figures[figure + "_typical"]["value"]
        high = figures[figure]["value"]
        if figure.startswith("degeneration"):
            # Take Rs itself out of the tiler's figure, which the netlist holds as a device
            typical -= float(figures[figure + "_typical"]["about"].split()[3])
            high -= float(figures[figure]["about"].split()[3])
        print(f"{net:5s} {start[0]:10s} {end[0]:13s} {resistance:16.2f}  {typical:19.2f}  {high:20.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
