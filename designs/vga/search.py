# Sizing search over the chain

import argparse
import json
import random
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from designs.vga import chain
from doltile import sizing as general

# Targets of the sizing and the specification's limits
TARGETS = {"gain_db": 16.5, "range_db": 10.5, "bw_ghz": 2.4, "idd_ma": 7.8}
LIMITS = {"gain_db": 16.0, "range_db": 10.0, "bw_ghz": 2.0, "idd_ma": 8.0}
VDS_LEAST = 0.42
TAILS_AT_NOMINAL = 7.0e-3

# Front corners, each with the load code that leaves the load nearest its target
FRONT = {"ss_hot": 3, "ss_bcs_hot": 0, "ff_wcs_cold": 3}

# Search variables, each with its steps
STEPS = {
    "finger_w": [1.0, 1.25, 1.5, 1.75, 2.0, 2.5],
    "fingers12": [16, 24, 32, 40],
    "fingers3": [16, 24, 32, 40, 48],
    "rl12": [260, 280, 300, 320, 340, 360, 380, 400, 420],
    "rl3": [200, 220, 240, 260, 280, 300, 320, 340, 360],
    "share3": [0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0],
    "rs": [3, 4.5, 6, 8, 10, 12],
    "couple_units": [3, 4, 6, 8],
    "bottom_to_driver": [True, False],
    "vtail": [0.15, 0.175, 0.2],
    "neutralise": [False, True],
    "ratio": [2.2, 2.5, 2.8],
}

START = {"finger_w": 1.375, "fingers12": 16, "fingers3": 16, "rl12": 330, "rl3": 330, "share3": 1.0,
         "rs": 10, "couple_units": 4, "bottom_to_driver": True, "vtail": 0.2, "neutralise": False, "ratio": 2.5,
         "switch_w": 2.0}
STEPS["finger_w"] = sorted(set(STEPS["finger_w"] + [START["finger_w"]]))
STEPS["rl12"] = sorted(set(STEPS["rl12"] + [START["rl12"]]))
STEPS["rl3"] = sorted(set(STEPS["rl3"] + [START["rl3"]]))
STEPS["switch_w"] = [1.0, 1.5, 2.0, 3.0]

# Finer steps for a second pass from the first pass's best point
FINE = dict(STEPS, finger_w=[1.25, 1.375, 1.5, 1.625, 1.75],
            rl12=list(range(290, 361, 5)), rl3=list(range(290, 371, 5)),
            share3=[0.8, 0.9, 1.0, 1.1, 1.2, 1.3], rs=[3, 3.5, 4, 4.5], couple_units=[3, 4, 5, 6],
            vtail=[0.15, 0.16, 0.175, 0.19], ratio=[2.1, 2.2, 2.3, 2.4], switch_w=[1.0, 1.5, 2.0, 3.0])


def design_of(point):
    """A chain design from the search variables."""
    tail12 = TAILS_AT_NOMINAL / (4 + 2 * point["share3"])
    stages = []
    for index, (fingers, rl, tail) in enumerate(((point["fingers12"], point["rl12"], tail12),
                                                  (point["fingers12"], point["rl12"], tail12),
                                                  (point["fingers3"], point["rl3"], tail12 * point["share3"]))):
        w = round(point["finger_w"] * fingers, 4)
        stages.append(chain.Stage(w=w, units=fingers // 4, nf=4, rl=rl, rs=point["rs"], tail=tail,
                                  neutralise=point["neutralise"]))
    return chain.Design(stages=tuple(stages), couple_units=point["couple_units"],
                        bottom_to_driver=point["bottom_to_driver"], vtail=point["vtail"], ratio=point["ratio"],
                        switch_w=point.get("switch_w", 2.0))


def corner_points(design, corner, load_code, folder):
    """Figures at each trim step at one corner and load code."""
    output = chain.run(chain.header(corner) + chain.netlist(design)
                       + chain.sweep_control(design, corner, load_code, chain.TRIMS), folder, f"sweep_{corner}")
    table = chain.parse_sweep(output, chain.TRIMS)
    points = []
    for step, trim in enumerate(chain.TRIMS):
        top, bottom = table[(step, 15)], table[(step, 0)]
        tails = sum(2 * chain.tail_current(stage, design, 15, trim) for stage in design.stages)
        supply = design.supply_budget(top["idd"], design.replica_current(trim))
        points.append({"corner": corner, "load_code": load_code, "trim": round(trim, 4),
                       "gain_db": top["gain"], "bw_ghz": top["fhigh"] / 1e9,
                       "range_db": top["gain"] - bottom["gain"], "idd_ma": supply * 1e3,
                       "tails_ma": tails * 1e3,
                       "vds_min": min(top["vds"] + bottom["vds"]), "vtail_min": min(top["vtail"])})
    return points


def margin(point, goals):
    """Smallest relative margin of one point to the goals, headroom included."""
    values = [(point["gain_db"] - goals["gain_db"]) / goals["gain_db"],
              (point["range_db"] - goals["range_db"]) / goals["range_db"],
              (point["bw_ghz"] - goals["bw_ghz"]) / goals["bw_ghz"],
              (goals["idd_ma"] - point["idd_ma"]) / goals["idd_ma"],
              (point["vds_min"] - VDS_LEAST) / VDS_LEAST]
    return min(values)


def corner_choice(points, vtail, goals=TARGETS):
    """The trim that the calibration would take: least current meeting the targets, else the best margin to goals."""
    held = [point for point in points if point["vtail_min"] >= vtail - 2e-3]
    meeting = [point for point in held if margin(point, TARGETS) >= 0]
    if meeting:
        return min(meeting, key=lambda point: point["idd_ma"])
    candidates = held or points
    return max(candidates, key=lambda point: margin(point, goals))


def evaluate(point, folder, goals=TARGETS):
    design = design_of(point)
    results = {}
    for corner, load_code in FRONT.items():
        results[corner] = corner_points(design, corner, load_code, Path(folder) / corner)
    chosen = {corner: corner_choice(points, point["vtail"], goals) for corner, points in results.items()}
    score = min(margin(figures, goals) for figures in chosen.values())
    return {"point": point, "score": score, "chosen": chosen, "points": results}


def evaluate_all(folder, points, goals):
    """Evaluate points two at a time, in order.

    Each worker thread simulates in a folder of its own, because two runs in
    one folder would overwrite each other's decks.
    """
    def one(point):
        return evaluate(point, Path(folder) / threading.current_thread().name, goals)

    with ThreadPoolExecutor(max_workers=2, thread_name_prefix="worker") as pool:
        yield from pool.map(one, points)


def search(folder, rounds, log, start=START, steps=STEPS, goals=TARGETS):
    """Coordinate search from a start point, one variable at a time, by count of rounds."""
    folder = Path(folder)
    history = []
    cache = {}

    def key(point):
        return json.dumps(point, sort_keys=True)

    def run(points):
        todo = [point for point in points if key(point) not in cache]
        for point, result in zip(todo, evaluate_all(folder, todo, goals)):
            cache[key(point)] = result
            history.append(result)
            log(f"  {len(history):4d} score {result['score']:+.4f} " + " ".join(
                f"{corner}:{figures['gain_db']:.2f}dB/{figures['bw_ghz']:.2f}GHz/{figures['range_db']:.1f}dB/"
                f"{figures['idd_ma']:.2f}mA/{figures['vds_min']:.3f}V" for corner, figures in result["chosen"].items()))
        return [cache[key(point)] for point in points]

    best = run([start])[0]
    for number in range(rounds):
        improved = False
        for name, values in steps.items():
            here = min(range(len(values)), key=lambda index: abs(float(values[index]) - float(best["point"][name])))
            neighbours = []
            for offset in (-1, 1):
                if 0 <= here + offset < len(values) and values[here + offset] != best["point"][name]:
                    neighbours.append(dict(best["point"], **{name: values[here + offset]}))
            for result in run(neighbours):
                if result["score"] > best["score"] + 1e-4:
                    best, improved = result, True
                    log(f"round {number}: {name} -> {result['point'][name]}, score {result['score']:+.4f}")
        if not improved:
            break
    return best, history


def sample(folder, points, log):
    """Evaluate given points, two at a time."""
    found = []
    for number, result in enumerate(evaluate_all(folder, points, LIMITS), 1):
        found.append({"point": result["point"], "score": result["score"], "points": result["points"]})
        log(f"  {number:4d} score {result['score']:+.4f} {result['point']}")
    return found


def worst(chosen):
    """A design's figures: the worst of its front corners."""
    return {"gain_db": min(figures["gain_db"] for figures in chosen.values()),
            "range_db": min(figures["range_db"] for figures in chosen.values()),
            "bw_ghz": min(figures["bw_ghz"] for figures in chosen.values()),
            "idd_ma": max(figures["idd_ma"] for figures in chosen.values()),
            "vds_min": min(figures["vds_min"] for figures in chosen.values())}


def bounds(goals):
    """Goals as ("min" or "max", value), with the pairs' headroom added."""
    found = {name: ("max" if name == "idd_ma" else "min", value) for name, value in goals.items()}
    found["vds_min"] = ("min", VDS_LEAST)
    return found


def final_pick(evaluated):
    """The design meeting every target with the most margin, else the most margin to the limits."""
    targets, limits = bounds(TARGETS), bounds(LIMITS)
    designs = []
    for entry in evaluated:
        chosen = {corner: corner_choice(points, entry["point"]["vtail"], LIMITS)
                  for corner, points in entry["points"].items()}
        designs.append(dict(worst(chosen), entry=entry, chosen=chosen))
    best, met = general.pick(designs, targets, limits)
    return best, met


def fronts(evaluated):
    """Front of gain against bandwidth at each front corner, over every design and trim inside the limits."""
    result = {}
    for corner in FRONT:
        points = []
        for entry in evaluated:
            for point in entry["points"][corner]:
                if point["idd_ma"] <= LIMITS["idd_ma"] and point["vds_min"] >= VDS_LEAST:
                    points.append(dict(point, design=entry["point"]))
        result[corner] = {"inside": len(points), "front": general.front(points)}
    return result


def entries(results):
    return [{"point": result["point"], "score": result["score"], "points": result["points"]} for result in results]


def passes(folder, rounds, draws, seed, log):
    """Every pass of the search, in order, with every design that each evaluates."""
    evaluated = []

    # Coarse and fine coordinate passes toward the targets, from the first budget
    log("pass 1: coarse steps toward the targets, from the first budget")
    _, history = search(folder, rounds, log)
    evaluated += entries(history)
    best = max(history, key=lambda result: result["score"])
    log(f"pass 2: fine steps toward the targets, from {best['point']}")
    _, history = search(folder, rounds, log, start=best["point"], steps=FINE)
    evaluated += entries(history)

    # Random draws over the coarse steps, for the front
    log(f"pass 3: {draws} points drawn from the coarse steps with seed {seed}")
    generator = random.Random(seed)
    points = [{name: generator.choice(values) for name, values in STEPS.items()} for _ in range(draws)]
    drawn = sample(folder, points, log)
    evaluated += drawn

    # Fine passes toward the limits from the pick so far and from the best draw
    pick, _ = final_pick(evaluated)
    starts = [pick["entry"]["point"], max(drawn, key=lambda entry: entry["score"])["point"]]
    for number, start in enumerate(starts, 4):
        log(f"pass {number}: fine steps toward the limits, from {start}")
        _, history = search(folder, rounds, log, start=dict(START, **start), steps=FINE, goals=LIMITS)
        evaluated += entries(history)

    # One entry a design
    unique = {}
    for entry in evaluated:
        unique.setdefault(json.dumps(entry["point"], sort_keys=True), entry)
    return list(unique.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizing search over the chain")
    parser.add_argument("--out", default="build/sizing/search")
    parser.add_argument("--rounds", type=int, default=6)
    parser.add_argument("--draws", type=int, default=160)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--record", default="designs/vga/sizing_search.json")
    parser.add_argument("--full", default="build/sizing/search_full.json", help="every point of every design")
    parser.add_argument("--again", help="pick again from the designs of an earlier full record, without simulating")
    args = parser.parse_args(argv)

    def log(text):
        print(text, flush=True)

    if args.again:
        evaluated = json.loads(Path(args.again).read_text())["evaluated"]
        log(f"pick again from the {len(evaluated)} designs of {args.again}")
    else:
        evaluated = passes(args.out, args.rounds, args.draws, args.seed, log)
        full = {"generated": "by python -m designs.vga.search; do not edit", "evaluated": evaluated}
        Path(args.full).parent.mkdir(parents=True, exist_ok=True)
        Path(args.full).write_text(json.dumps(full) + "\n")
    best, met = final_pick(evaluated)
    record = {"generated": "by python -m designs.vga.search; do not edit",
              "targets": TARGETS, "limits": LIMITS, "front_corners": FRONT, "trims": list(chain.TRIMS),
              "best": {"point": best["entry"]["point"], "meets_targets": met, "chosen": best["chosen"],
                       "worst": {name: best[name] for name in ("gain_db", "range_db", "bw_ghz", "idd_ma", "vds_min")}},
              "evaluated": len(evaluated)}
    record["fronts"], record["designs"] = indexed(fronts(evaluated))
    Path(args.record).write_text(compact(record) + "\n")
    state = "meets every target" if met else "meets no target set; chosen by the largest smallest margin to the limits"
    log(f"{len(evaluated)} designs; chosen design ({state}): {best['entry']['point']}")
    log("worst over the front corners: " + ", ".join(f"{name} {best[name]:.3f}" for name in
                                                    ("gain_db", "range_db", "bw_ghz", "idd_ma", "vds_min")))
    return 0


def indexed(found):
    """Fronts whose points name their design by its place in one list of the designs on a front."""
    designs, places = [], {}
    for entry in found.values():
        for point in entry["front"]:
            key = json.dumps(point["design"], sort_keys=True)
            if key not in places:
                places[key] = len(designs)
                designs.append(point["design"])
            point["design"] = places[key]
    return found, designs


def compact(record):
    """JSON with four significant digits and one design or point a line."""
    def rounded(value):
        if isinstance(value, float):
            return float(f"{value:.4g}")
        if isinstance(value, dict):
            return {key: rounded(item) for key, item in value.items()}
        if isinstance(value, list):
            return [rounded(item) for item in value]
        return value
    record = rounded(record)
    lines = ["{"]
    items = list(record.items())
    for index, (key, value) in enumerate(items):
        tail = "," if index < len(items) - 1 else ""
        if key in ("designs",):
            inner = ",\n  ".join(json.dumps(item) for item in value)
            lines.append(f' "{key}": [\n  {inner}\n ]{tail}')
        elif key == "fronts":
            parts = []
            for corner, entry in value.items():
                points = ",\n    ".join(json.dumps(point) for point in entry["front"])
                parts.append(f'  "{corner}": {{"inside": {entry["inside"]}, "front": [\n    {points}\n  ]}}')
            lines.append(f' "{key}": {{\n' + ",\n".join(parts) + f"\n }}{tail}")
        else:
            lines.append(f' "{key}": {json.dumps(value)}{tail}')
    lines.append("}")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
