# VGA sizing

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from designs.vga import chain, search
from designs.vga import report as tables
from doltile import calibrate
from doltile import sizing as general

ROOT = Path(__file__).resolve().parents[2]
RECORD = Path(__file__).with_name("sizing_search.json")
PENDING = ROOT / "signoff" / "pending"
TABLES = ROOT / "data" / "gmid"
GENERATED = ROOT / "doc" / "generated"

# Targets and the specification's limits
TARGETS = search.TARGETS
LIMITS = search.LIMITS
VDS_LEAST = search.VDS_LEAST
BW_TARGET_HZ = TARGETS["bw_ghz"] * 1e9
GUARDS = {"gain_min_db": 16.5, "idd_max_ma": 7.8, "droop_max_db": 3.0}

# Tail sources: overdrive at most 0.1 V at ss and 125 C, where it is largest
TAIL_L = 0.5
TAIL_OVERDRIVE = 0.09
TAIL_FINGER_W = 5.0

# Bleed sinks: short and at a high overdrive, so that their drains load the
# outputs little, with the overdrive set at ss and 125 C on the largest bleed.
# Each sink is BLEED_FINGERS fingers and its master one finger of the same size.
BLEED_L = 0.13
BLEED_OVERDRIVE = 0.5
BLEED_FINGERS = 8

# Corners of the chain table, the four of the configuration first
CHECKED = ("tt", "ss_hot", "ff_cold", "ss_bcs_hot", "ss_cold", "ff_hot", "ff_wcs_cold")
LAW_CORNERS = ("tt", "ss_hot", "ff_cold", "ss_bcs_hot")


class SizingCheckError(RuntimeError):
    pass


def record(path=RECORD):
    """The search's record, as written by python -m designs.vga.search."""
    path = Path(path)
    if not path.is_file():
        raise SizingCheckError(f"{path}: no sizing record (python -m designs.vga.search writes it)")
    try:
        data = json.loads(path.read_text())
        point = data["best"]["point"]
    except (ValueError, KeyError, TypeError) as error:
        raise SizingCheckError(f"{path}: not a sizing record ({error})") from None
    missing = [name for name in search.START if name not in point]
    if missing:
        raise SizingCheckError(f"{path}: the chosen point lacks {', '.join(missing)}")
    return data


def design(path=RECORD):
    return search.design_of(record(path)["best"]["point"])


def tail_device(current, table):
    """Width of a tail source at TAIL_L with its overdrive held at ss and 125 C."""
    density = _density(table, TAIL_L, TAIL_OVERDRIVE)
    fingers = math.ceil(current / (density * 1e-6) / TAIL_FINGER_W)
    return {"w": fingers * TAIL_FINGER_W, "l": TAIL_L, "fingers": fingers, "finger_w": TAIL_FINGER_W,
            "density_ua_per_um": density}


def _density(table, length, overdrive):
    """Drain current per um of width at ss and 125 C, L length, at a given overdrive."""
    rows = next((sweep for (corner, temp, swept), sweep in table.sweeps.items()
                 if corner == "ss" and temp == 125 and abs(swept - length) < 1e-6), None)
    if not rows:
        raise SizingCheckError(f"{table.source}: no rows at ss, 125 C, L {length} um")
    for low, high in zip(rows, rows[1:]):
        over_low, over_high = low["vgs_v"] - low["vth_v"], high["vgs_v"] - high["vth_v"]
        if over_low <= overdrive <= over_high:
            fraction = (overdrive - over_low) / (over_high - over_low)
            return low["id_ua_per_um"] * (high["id_ua_per_um"] / low["id_ua_per_um"]) ** fraction
    raise SizingCheckError(f"{table.source}: no sweep point at {overdrive} V of overdrive at L {length} um")


def bleed_device(current, table):
    """Fingers of one bleed sink at BLEED_L that carry the largest bleed at BLEED_OVERDRIVE, ss and 125 C."""
    density = _density(table, BLEED_L, BLEED_OVERDRIVE)
    least = 0.3
    finger_w = max(least, math.ceil(current / (density * 1e-6) / BLEED_FINGERS / 0.005 - 1e-9) * 0.005)
    finger_w = round(finger_w, 3)
    return {"w": round(finger_w * BLEED_FINGERS, 3), "l": BLEED_L, "fingers": BLEED_FINGERS, "finger_w": finger_w,
            "master_fingers": 1, "ratio": BLEED_FINGERS, "current_a": current, "density_ua_per_um": density}


def sizes(design_=None, table=None):
    """Every size of the three stages, in the form the layout takes them."""
    design_ = design_ or design()
    table = table or general.load_table(TABLES / "sg13_lv_nmos.csv")
    stages = []
    for index, stage in enumerate(design_.stages, 1):
        load = chain.Load.sized(stage.rl, design_.switch_w)
        top = stage.tail * max(chain.TRIMS)
        stages.append({
            "stage": index,
            "pair": {"w": stage.w, "l": stage.l, "units": stage.units, "nf": stage.nf,
                     "finger_w": stage.w / stage.fingers},
            "tail_code15_a": stage.tail, "tail_code0_a": stage.tail / design_.ratio,
            "tail_device": tail_device(top, table),
            "bleed_device": bleed_device(top * (1 - 1 / design_.ratio), table),
            "load": {"main_w": load.main_w, "main_l": load.main_l, "main_segments": 2,
                     "main_bcs_ohm": 2 * chain.rppd_ohm(load.main_w, load.main_l, "res_bcs"),
                     "branch_w": chain.BRANCH_W, "branch_l": load.branch_l, "branches": chain.BRANCHES,
                     "switch_w": design_.switch_w, "switch_l": chain.SWITCH_L},
            "rs": {"w": chain.rs_width(stage.rs), "l": chain.RPPD_LEAST_L, "ohm_a_side_wcs": stage.rs},
            "neutralise": stage.neutralise,
            "neutral_cap": ({"w": chain.neutral_side(stage), "l": chain.neutral_side(stage)}
                            if stage.neutralise else None),
        })
    return {
        "stages": stages,
        "coupling": {"units": design_.couple_units, "unit_side": chain.CAP_UNIT,
                     "farads": design_.couple_units * chain.CAP_UNIT_F,
                     "bottom_plate": "driver" if design_.bottom_to_driver else "gate"},
        "gate_bias": {"kind": "rhigh", "w": chain.BIAS_W, "l": chain.BIAS_L, "segments": chain.BIAS_SEGMENTS},
        "tail_voltage": design_.vtail,
        "law": {"ratio": design_.ratio, "slope_per_code": math.log(design_.ratio) / 15},
        "replicas": [{"stages": [index + 1 for index in group],
                      "finger_w": design_.stages[group[0]].w / design_.stages[group[0]].fingers,
                      "current_a": design_.stages[group[0]].tail / design_.stages[group[0]].fingers}
                     for group in design_.groups()],
    }


# Chain at one corner: the calibration's load pick, then every code

def run_corner(design_, corner, folder):
    folder = Path(folder)
    netlist = chain.header(corner) + chain.netlist(design_)
    output = chain.run(netlist + chain.pick_control(design_, corner), folder, "pick")
    points = [calibrate.Point(load_code, step, gain, gain_2g, idd * 1e3 + _bias_extra(design_, chain.TRIMS[step]))
              for load_code, step, gain, gain_2g, idd in chain.parse_points(output)]
    pick = calibrate.pick_load_code(points, **GUARDS, limits=(LIMITS["gain_db"], LIMITS["idd_ma"], 2e9))
    trim = chain.TRIMS[pick.trim]
    output = chain.run(netlist + chain.figures_control(design_, corner, pick.load_code, trim), folder, "figures")
    figures = chain.parse_figures(output)
    return summarise(design_, corner, pick, trim, figures, points)


def _bias_extra(design_, trim):
    """Supply in mA beyond what the chain draws: the bias allowance, replicas counted in it."""
    return design_.supply_budget(0.0, design_.replica_current(trim)) * 1e3


def summarise(design_, corner, pick, trim, figures, points):
    codes = figures["codes"]
    gains = [codes[code]["gain"] for code in range(16)]
    top = codes[15]
    vds = [value for code in range(16) for n in (1, 2, 3) for value in codes[code][f"vds{n}"]]
    vtail = [value for code in range(16) for n in (1, 2, 3) for value in codes[code][f"vtail{n}"]]
    supply = design_.supply_budget(top["idd"], design_.replica_current(trim))
    rl = {}
    for load_code, samples in sorted(figures.get("pins", {}).items()):
        (current0, p0, n0), (current1, p1, n1) = samples
        rl[load_code] = (calibrate.rl_from_points(p0, p1, current0, current1)
                         + calibrate.rl_from_points(n0, n1, current0, current1)) / 2
    return {
        "corner": corner, "load_code": pick.load_code, "trim": pick.trim, "trim_scale": round(trim, 4),
        "qualified": pick.qualified, "reason": pick.reason,
        "tails_ma": [round(chain.tail_current(stage, design_, 15, trim) * 1e3, 4) for stage in design_.stages],
        "gain_db": top["gain"], "bw_ghz": top["fhigh"] / 1e9,
        "bw_least_ghz": min(codes[code]["fhigh"] - codes[code]["flow"] for code in range(16)) / 1e9,
        "range_db": calibrate.range_db(gains), "line_db": calibrate.line_distance_db(gains),
        "step_db": calibrate.step_min_db(gains),
        "vds_min": min(vds), "vtail_min": min(vtail), "idd_ma": supply * 1e3,
        "replica_ma": design_.replica_current(trim) * 1e3, "rl_pins": rl, "gains": gains,
        "devices": figures["devices"], "vout": {n: top[f"vout{n}"] for n in (1, 2, 3)},
        "points": [vars(point) for point in points],
    }


# Hand figures from the operating point

def recompute(design_, corner, result):
    """Gain and bandwidth of the chain from each pair's gm, gds, Cgg and Cdb."""
    _, res, cap, vdd, _ = chain.CORNERS[corner]
    cap_scale = {"cap_typ": 1.0, "cap_wcs": 1.1, "cap_bcs": 0.9}[cap]
    couple = design_.couple_units * chain.CAP_UNIT_F * cap_scale
    plate_driver = couple * (chain.BOTTOM_PLATE_PER_F if design_.bottom_to_driver else chain.TOP_PLATE_PER_F)
    plate_gate = couple * (chain.TOP_PLATE_PER_F if design_.bottom_to_driver else chain.BOTTOM_PLATE_PER_F)
    stages = []
    for n, stage in enumerate(design_.stages, 1):
        device = result["devices"][n]
        units = stage.units
        gm, gds = device["gm"] * units, device["gds"] * units
        cgd = (device["cgd"] + device["cgdol"]) * units
        cgg = (device["cgg"] + device["cgsol"] + device["cgdol"]) * units
        cdb = device["cjd"] * units
        rl = (vdd - sum(result["vout"][n]) / 2) / (device["ids"] * units)
        rs = chain.rppd_ohm(chain.rs_width(stage.rs), chain.RPPD_LEAST_L, res) / 2
        gain = general.stage_gain(gm, gds, rl, rs)
        side = chain.neutral_side(stage)
        neutral = chain.mim_farads(side) * cap_scale if side else 0.0
        stages.append({"gm": gm, "gds": gds, "cgd": cgd, "cgg": cgg, "cdb": cdb, "rl": rl, "rs": rs, "gain": gain,
                       "neutral": neutral})

    # Take Cgd with its Miller factor. A cross-coupled MIM swings against its
    # gate, so its Miller factor is 1 - gain.
    inputs = []
    for stage in stages:
        inputs.append(stage["cgg"] - stage["cgd"] + stage["cgd"] * (1 + stage["gain"])
                      + stage["neutral"] * (1 - stage["gain"]))
    # Divide each coupling against the next gate; the input coupling has its bottom plate on the pin
    total, poles = 1.0, []
    input_top = couple * chain.TOP_PLATE_PER_F
    divide = [couple / (couple + inputs[0] + input_top)]
    divide += [couple / (couple + inputs[n] + plate_gate) for n in (1, 2)]
    source = 1 / (1 / chain.SOURCE_OHM + 1 / 50.0)
    pin = chain.PAD_F + couple * chain.BOTTOM_PLATE_PER_F + 1 / (1 / couple + 1 / (inputs[0] + input_top))
    poles.append(general.pole_hz(source, pin))
    for n, stage in enumerate(stages):
        total *= stage["gain"] * divide[n]
        out = 1 / (1 / stage["rl"] + stage["gds"])
        load = stage["cdb"] + stage["cgd"] * (1 + 1 / stage["gain"]) + stage["neutral"] * (1 - 1 / stage["gain"])
        if n < 2:
            load += chain.ROUTE_BLEED_F + plate_driver + 1 / (1 / couple + 1 / (inputs[n + 1] + plate_gate))
        else:
            load += chain.PIN_LOAD_F + chain.OUTPUT_ALLOWANCE_F
        stage["pole_hz"] = general.pole_hz(out, load)
        poles.append(stage["pole_hz"])
    return {"gain_db": 20 * math.log10(total), "bw_ghz": general.chain_bandwidth_hz(poles) / 1e9,
            "stages": stages}


def pending_keys(path=PENDING):
    keys = set()
    if Path(path).is_file():
        for line in Path(path).read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                keys.add(line.split()[0])
    return keys


def misses(result, hand):
    """Figures of one corner that miss their target, by pending key."""
    corner = result["corner"]
    found = []
    checks = [("gain", result["gain_db"], TARGETS["gain_db"], "min"),
              ("bandwidth", result["bw_ghz"], TARGETS["bw_ghz"], "min"),
              ("range", result["range_db"], TARGETS["range_db"], "min"),
              ("supply", result["idd_ma"], TARGETS["idd_ma"], "max"),
              ("pair_vds", result["vds_min"], VDS_LEAST, "min"),
              ("tail_voltage", result["vtail_min"], result["vtail_target"] - 2e-3, "min"),
              ("hand_gain", hand["gain_db"], TARGETS["gain_db"], "min"),
              ("hand_bandwidth", hand["bw_ghz"], TARGETS["bw_ghz"], "min")]
    for name, value, target, kind in checks:
        if not math.isfinite(value) or (value < target if kind == "min" else value > target):
            found.append((f"doltile:sizing:{corner}:{name}", value, target))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="the VGA's sizing: sizes, chain table, hand figures, gain law")
    parser.add_argument("command", choices=["sizes", "check", "law", "front"])
    parser.add_argument("--corners", help="corners, comma-separated (default: the seven of the chain table, "
                        "or the four of the configuration for the gain law)")
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--report", action="store_true",
                        help="write the tables under doc/generated; misses are printed and do not fail the run")
    args = parser.parse_args(argv)
    design_ = design(args.record)

    if args.command == "sizes":
        print(json.dumps(sizes(design_), indent=1))
        return 0
    if args.command == "front":
        text = tables.front_table(record(args.record))
        print(text)
        if args.report:
            tables.write(GENERATED / "front.rst", text, "python -m designs.vga.sizing front --report")
        return 0
    corners = args.corners.split(",") if args.corners else list(LAW_CORNERS if args.command == "law" else CHECKED)
    for corner in corners:
        if corner not in chain.CORNERS:
            raise SizingCheckError(f"unknown corner {corner}")
    if args.command == "law":
        results = law_study(design_, corners, Path(args.out))
        text = tables.law_table(results)
        print(text)
        if args.report:
            tables.write(GENERATED / "law.rst", text, "python -m designs.vga.sizing law --report")
        return 0

    # Chain at every corner, two corners at a time
    print(f"sizing check: chain at {', '.join(corners)}", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda corner: run_corner(design_, corner, Path(args.out) / corner), corners))
    listed = pending_keys()
    failed = []
    hands = {}
    for result in results:
        result["vtail_target"] = design_.vtail
        hand = recompute(design_, result["corner"], result)
        hands[result["corner"]] = hand
        print(f"  {result['corner']:12s} load {result['load_code']} trim {result['trim']}: "
              f"gain target {TARGETS['gain_db']} hand {hand['gain_db']:.2f} simulated {result['gain_db']:.2f} dB, "
              f"-3 dB target {TARGETS['bw_ghz']} hand {hand['bw_ghz']:.3f} simulated {result['bw_ghz']:.3f} GHz, "
              f"range {result['range_db']:.2f} dB, supply {result['idd_ma']:.2f} mA, "
              f"least pair {result['vds_min']:.3f} V, least tail {result['vtail_min']:.3f} V", flush=True)
        for key, value, target in misses(result, hand):
            state = "listed in signoff/pending" if key in listed else "MISS"
            print(f"  {key}: {value:.4g} against {target:.4g} ({state})")
            if key not in listed:
                failed.append(key)
    text = tables.chain_table(results, hands)
    print(text)
    if args.report:
        tables.write(GENERATED / "chain.rst", text, "python -m designs.vga.sizing check --report")
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "chain.json").write_text(json.dumps(results, indent=1, default=str))
    if failed and not args.report:
        print(f"sizing check: {len(failed)} figures miss their targets and are not listed", flush=True)
        return 1
    if failed:
        print(f"sizing check: {len(failed)} figures miss their targets and are not listed (tables only)", flush=True)
        return 0
    print("sizing check: every figure meets its target or is listed in signoff/pending", flush=True)
    return 0


def law_study(design_, corners, folder):
    """Gain over the codes for the exponential law, a ratio of 2.2, and a law linear in the code."""

    results = []

    def one(corner):
        base = run_corner(design_, corner, folder / corner)
        trim = chain.TRIMS[base["trim"]]
        rows = []
        other = 2.5 if abs(design_.ratio - 2.5) > 1e-9 else 2.2
        laws = [("exponential", design_, None), (f"exponential {other}", replace(design_, ratio=other), None),
                ("linear", design_, "linear")]
        for name, variant, kind in laws:
            netlist = chain.header(corner) + chain.netlist(variant)
            control = chain.figures_control(variant, corner, base["load_code"], trim, law=kind)
            figures = chain.parse_figures(chain.run(netlist + control, folder / corner, f"law_{len(rows)}"))
            gains = [figures["codes"][code]["gain"] for code in range(16)]
            rows.append({"law": name, "ratio": variant.ratio, "line_db": calibrate.line_distance_db(gains),
                         "range_db": calibrate.range_db(gains), "step_db": calibrate.step_min_db(gains)})
        return {"corner": corner, "load_code": base["load_code"], "trim_scale": trim, "laws": rows}

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, corners))
    return results


if __name__ == "__main__":
    sys.exit(main())
