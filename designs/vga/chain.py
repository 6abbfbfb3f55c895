# Signal chain testbench

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = "ihp-sg13g2"

# Corners and crossings: MOS, rppd and cap_cmim corner, vdd, temperature
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.20, 27),
    "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", 1.08, 125),
    "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", 1.32, -40),
    "ss_bcs_hot": ("mos_ss", "res_bcs", "cap_bcs", 1.08, 125),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", 1.08, -40),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", 1.08, 125),
    "ff_wcs_cold": ("mos_ff", "res_wcs", "cap_wcs", 1.32, -40),
}

# rppd in the kit's resistors_mod.lib: sheet in ohm/sq at each corner, the
# body widened by 6 nm, and 35 ohm um of head resistance at each end
RPPD_SHEET = {"res_typ": 260.0, "res_bcs": 234.0, "res_wcs": 286.0}
RPPD_WIDEN = 0.006
RPPD_HEAD = 35.0
RPPD_LEAST_W = 0.5
RPPD_LEAST_L = 0.5

# MIM unit of the coupling cells (0.2499 pF at cap_typ), and the plate
# capacitance to substrate per pF that Magic extracts from cap_couple
CAP_UNIT = 12.855
CAP_UNIT_F = 249.93e-15
BOTTOM_PLATE_PER_F = 9.03e-15 / 1e-12
TOP_PLATE_PER_F = 4.93e-15 / 1e-12

# Loads outside the stages
PAD_F = 50e-15
PIN_LOAD_F = 100e-15
ROUTE_BLEED_F = 16e-15
OUTPUT_ALLOWANCE_F = 25e-15
SOURCE_OHM = 50.0
TERM_W, TERM_L = 6.0, 0.885
DECOUPLE_UNITS = 16
BIAS_W, BIAS_L, BIAS_SEGMENTS = 0.5, 9.165, 10

# Load trim: three equal branches, code n switches n of them on. The
# switch's on-resistance, 1938 ohm um for sg13_lv_pmos at 0.13 um (tt, 27 C,
# 1.2 V, 20 mV across it), is taken out of the branch resistor.
BRANCHES = 3
BRANCH_W = RPPD_LEAST_W
SWITCH_L = 0.13
SWITCH_OHM_UM = 1938.0
TRIMS = tuple(0.75 + 0.05 * step for step in range(8))


class ChainError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    w: float              # um a pair device
    units: int            # units a device, nf fingers each
    nf: int
    rl: float             # ohm, main load at res_bcs and 27 C
    rs: float             # ohm a side at res_wcs, heads included
    tail: float           # A a tail at code 15 and trim 1.0
    neutralise: bool = False
    l: float = 0.13

    @property
    def fingers(self):
        return self.units * self.nf

    @property
    def density(self):
        return self.tail / self.w


@dataclass(frozen=True)
class Design:
    stages: tuple
    couple_units: int = 4         # MIM units of each interstage coupling
    bottom_to_driver: bool = True
    vtail: float = 0.2
    ratio: float = 2.5            # code-15 over code-0 tail current
    switch_w: float = 2.0         # um, load trim switch
    bias_other: float = 0.5e-3    # A, reference, DAC, translinear pair and master
    bias_allowance: float = 0.8e-3

    def groups(self):
        """Stages by current density, each group with its own replica."""
        groups = []
        for index, stage in enumerate(self.stages):
            for group in groups:
                first = self.stages[group[0]]
                if math.isclose(first.density, stage.density, rel_tol=1e-3) and first.fingers == stage.fingers \
                        and math.isclose(first.w, stage.w) and first.l == stage.l:
                    group.append(index)
                    break
            else:
                groups.append([index])
        return groups

    def replica_current(self, trim=1.0):
        return sum(self.stages[group[0]].tail * trim / self.stages[group[0]].fingers for group in self.groups())

    def supply_budget(self, tails, replicas):
        """Tails and bleeds plus the bias allowance, with the replicas counted in it."""
        return tails + max(self.bias_allowance, self.bias_other + replicas)


def rppd_ohm(w, l, corner="res_typ"):
    return RPPD_SHEET[corner] * l / (w + RPPD_WIDEN) + 2 * RPPD_HEAD / w


def rppd_length(ohm, w, corner="res_typ"):
    """Body length for a value at a corner, on the 5 nm grid."""
    body = ohm - 2 * RPPD_HEAD / w
    if body <= 0:
        raise ChainError(f"{ohm:.1f} ohm is below the heads of an rppd {w} um wide")
    return round(body * (w + RPPD_WIDEN) / RPPD_SHEET[corner] / 0.005) * 0.005


@dataclass(frozen=True)
class Load:
    main_w: float
    main_l: float         # each of two segments
    branch_l: float

    @classmethod
    def sized(cls, rl, switch_w, main_w=2.0):
        """Main load at rl with bcs sheet; three branches bring the wcs value to 0.98 rl."""
        main_l = rppd_length(rl / 2, main_w, "res_bcs")
        main_wcs = 2 * rppd_ohm(main_w, main_l, "res_wcs")
        branch = BRANCHES / (1 / (0.98 * rl) - 1 / main_wcs)
        return cls(main_w, main_l, rppd_length(branch - SWITCH_OHM_UM / switch_w, BRANCH_W, "res_wcs"))


def rs_width(rs, corner="res_wcs"):
    """Width of the degeneration rppd, 2 rs between the two sources, at the least length."""
    sheet = RPPD_SHEET[corner]
    # 2 rs = sheet l / (w + widen) + 2 head / w, solved for w. Round to 10 nm,
    # because the layout centres the heads on a track and needs w / 2 on the grid.
    width = (sheet * RPPD_LEAST_L + 2 * RPPD_HEAD) / (2 * rs)
    return max(RPPD_LEAST_W, round(round(width / 0.01) * 0.01, 4))


def mim_farads(side):
    """A square cap_cmim at cap_typ: the kit's 1.5 fF/um2 and 40 aF/um of perimeter."""
    return 1.5e-15 * side * side + 4 * 40e-18 * side


def neutral_side(stage):
    """Side of each cross-coupled MIM of a neutralised stage, or None.

    It copies the pair's Cgd, about 0.45 fF/um at the operating point, and
    keeps the kit's least MIM width.
    """
    if not stage.neutralise:
        return None
    return max(1.14, round(round(math.sqrt(0.45 * stage.w / 1.5) / 0.005) * 0.005, 4))


def _fmt(value):
    return f"{value:.6g}"


def stage_netlist(name, stage, design):
    load = Load.sized(stage.rl, design.switch_w)
    unit_w = stage.w / stage.units
    lines = [f".subckt {name} inp inn outp outn sp sn vdd vss s1 s2 s3"]
    for unit in range(stage.units):
        lines.append(f"XMP{unit} outn inp sp vss sg13_lv_nmos w={_fmt(unit_w)}u l={_fmt(stage.l)}u ng={stage.nf}")
        lines.append(f"XMN{unit} outp inn sn vss sg13_lv_nmos w={_fmt(unit_w)}u l={_fmt(stage.l)}u ng={stage.nf}")
    lines.append(f"XRS sp sn vss rppd w={_fmt(rs_width(stage.rs))}u l={_fmt(RPPD_LEAST_L)}u")
    for side, out in (("P", "outp"), ("N", "outn")):
        lines.append(f"XRL{side}1 vdd l{side} vss rppd w={_fmt(load.main_w)}u l={_fmt(load.main_l)}u")
        lines.append(f"XRL{side}2 l{side} {out} vss rppd w={_fmt(load.main_w)}u l={_fmt(load.main_l)}u")
        for branch in range(1, BRANCHES + 1):
            node = f"b{side}{branch}"
            lines.append(f"XSW{side}{branch} {node} s{branch} vdd vdd sg13_lv_pmos w={_fmt(design.switch_w)}u "
                         f"l={_fmt(SWITCH_L)}u ng=1")
            lines.append(f"XRB{side}{branch} {node} {out} vss rppd w={_fmt(BRANCH_W)}u l={_fmt(load.branch_l)}u")
    if stage.neutralise:
        side = neutral_side(stage)
        lines.append(f"XCNP inp outp cap_cmim w={_fmt(side)}u l={_fmt(side)}u")
        lines.append(f"XCNN inn outn cap_cmim w={_fmt(side)}u l={_fmt(side)}u")
    lines.append(f".ends {name}")
    return lines


def coupling_lines(name, driver, gate, units, bottom_to_driver):
    """One coupling capacitor; the top plate is the cap_cmim's first terminal."""
    top, bottom = (gate, driver) if bottom_to_driver else (driver, gate)
    lines = [f"XC{name}{unit} {top} {bottom} cap_cmim w={CAP_UNIT}u l={CAP_UNIT}u" for unit in range(units)]
    farads = units * CAP_UNIT_F
    lines.append(f"CB{name} {bottom} 0 {_fmt(farads * BOTTOM_PLATE_PER_F)}")
    lines.append(f"CT{name} {top} 0 {_fmt(farads * TOP_PLATE_PER_F)}")
    return lines


def bias_lines(name, vb, gate):
    lines = []
    nodes = [vb] + [f"{name}_{k}" for k in range(1, BIAS_SEGMENTS)] + [gate]
    for k in range(BIAS_SEGMENTS):
        lines.append(f"XRB{name}{k} {nodes[k]} {nodes[k + 1]} 0 rhigh w={BIAS_W}u l={BIAS_L}u")
    return lines


def outputs(n):
    """Output nodes of stage n; stage 3 drives the pins."""
    return ("outp", "outn") if n == 3 else (f"o{n}p", f"o{n}n")


def netlist(design):
    """The whole signal path: termination, three stages, couplings, ideal tails, bleeds and gate-bias sources."""
    lines = []
    for index, stage in enumerate(design.stages, 1):
        lines += stage_netlist(f"vga_stage{index}", stage, design)
    lines.append("")

    # Source, pads and termination
    lines += ["VIP src_p 0 dc 0 ac 0.5", "VIN src_n 0 dc 0 ac 0.5 180",
              f"RSP src_p inp {SOURCE_OHM}", f"RSN src_n inn {SOURCE_OHM}",
              f"CPADP inp 0 {_fmt(PAD_F)}", f"CPADN inn 0 {_fmt(PAD_F)}",
              f"XRTP inp ctap 0 rppd w={TERM_W}u l={TERM_L}u", f"XRTN inn ctap 0 rppd w={TERM_W}u l={TERM_L}u"]
    lines += [f"XCD{unit} ctap 0 cap_cmim w={CAP_UNIT}u l={CAP_UNIT}u" for unit in range(DECOUPLE_UNITS)]
    lines.append("VDD vdd 0 dc {vsup}")
    for branch in range(1, BRANCHES + 1):
        lines.append(f"VS{branch} s{branch} 0 dc {{vsup}}")

    # Gate bias, one source a current-density group, set at code 15 by bias_lines()
    vb_of = {}
    for number, group in enumerate(design.groups(), 1):
        lines.append(f"VB{number} vb{number} 0 dc 0.9")
        for index in group:
            vb_of[index] = f"vb{number}"

    # Stages with their couplings, gate bias, tails and bleeds
    drive_p, drive_n = "inp", "inn"
    for index, stage in enumerate(design.stages):
        n = index + 1
        gate_p, gate_n = f"g{n}p", f"g{n}n"
        if index == 0:
            lines += coupling_lines(f"I{n}P", drive_p, gate_p, design.couple_units, True)
            lines += coupling_lines(f"I{n}N", drive_n, gate_n, design.couple_units, True)
        else:
            lines += coupling_lines(f"{n}P", drive_p, gate_p, design.couple_units, design.bottom_to_driver)
            lines += coupling_lines(f"{n}N", drive_n, gate_n, design.couple_units, design.bottom_to_driver)
        lines += bias_lines(f"{n}P", vb_of[index], gate_p)
        lines += bias_lines(f"{n}N", vb_of[index], gate_n)
        out_p, out_n = outputs(n)
        lines.append(f"X{n} {gate_p} {gate_n} {out_p} {out_n} s{n}p s{n}n vdd 0 s1 s2 s3 vga_stage{n}")
        lines += [f"IT{n}P s{n}p 0 dc {_fmt(stage.tail)}", f"IT{n}N s{n}n 0 dc {_fmt(stage.tail)}",
                  f"IB{n}P {out_p} 0 dc 0", f"IB{n}N {out_n} 0 dc 0"]
        if n == 3:
            lines += ["IFP 0 outp dc 0", "IFN 0 outn dc 0"]
            lines += [f"CLP outp 0 {_fmt(PIN_LOAD_F + OUTPUT_ALLOWANCE_F)}",
                      f"CLN outn 0 {_fmt(PIN_LOAD_F + OUTPUT_ALLOWANCE_F)}"]
        else:
            lines += [f"CR{n}P {out_p} 0 {_fmt(ROUTE_BLEED_F)}", f"CR{n}N {out_n} 0 {_fmt(ROUTE_BLEED_F)}"]
        drive_p, drive_n = out_p, out_n
    nodes = [f"v(s{n}p)={design.vtail} v(s{n}n)={design.vtail}" for n in (1, 2, 3)]
    lines.append(".nodeset " + " ".join(nodes))
    return lines


def tail_current(stage, design, code, trim, law=None):
    """Tail current at a code: exponential in the code, or linear with the same end points."""
    if law == "linear":
        offset = 15 / (design.ratio - 1)
        return stage.tail * trim * (offset + code) / (offset + 15)
    return stage.tail * trim * design.ratio ** ((code - 15) / 15)


def alter_lines(design, code, trim, load_code, vdd, law=None):
    """Set the tails, bleeds and load switches for one point."""
    lines = []
    for n, stage in enumerate(design.stages, 1):
        tail = tail_current(stage, design, code, trim, law)
        bleed = stage.tail * trim - tail
        for side in "PN":
            lines.append(f"alter IT{n}{side} dc = {_fmt(tail)}")
            lines.append(f"alter IB{n}{side} dc = {_fmt(bleed)}")
    for branch in range(1, BRANCHES + 1):
        lines.append(f"alter VS{branch} dc = {0 if branch <= load_code else vdd}")
    return lines


def bias_solve(design):
    """Set each group's gate bias so that its first pair holds the tail voltage.

    This is what an exact replica of the pair at the code-15 current gives,
    so it runs with the tails at code 15 and vb is then held at every code.
    """
    lines = []
    for number, group in enumerate(design.groups(), 1):
        n = group[0] + 1
        lines += [f"dc VB{number} 0.5 1.3 0.01", f"meas dc vbset when v(s{n}p)={design.vtail}",
                  f"alter VB{number} dc = $&vbset", "destroy all"]
    return lines


def header(corner):
    mos, res, cap, vdd, temp = CORNERS[corner]
    return [f"* vga chain at {corner}", f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib {res}",
            f".lib cornerCAP.lib {cap}", f".temp {temp}", f".param vsup={vdd}"]


def probes(prefix):
    """Echo the pair and tail voltages of the present operating point."""
    lines = []
    for n in (1, 2, 3):
        out_p, out_n = outputs(n)
        lines += [f"let vop = v({out_p})", f"let von = v({out_n})", f"echo \"{prefix} vout{n} $&vop $&von\"",
                  f"let vdsp = v({out_n}) - v(s{n}p)", f"let vdsn = v({out_p}) - v(s{n}n)",
                  f"echo \"{prefix} vds{n} $&vdsp $&vdsn\"",
                  f"let vtp = v(s{n}p)", f"let vtn = v(s{n}n)",
                  f"echo \"{prefix} vtail{n} $&vtp $&vtn\""]
    return lines


def pick_control(design, corner, trims=TRIMS):
    """Code 15 at every load code and trim: gain at 200 MHz and 2 GHz and the supply current."""
    vdd = CORNERS[corner][3]
    lines = [".control", "set num_threads=1"]
    for load_code in range(BRANCHES + 1):
        for step, trim in enumerate(trims):
            lines += alter_lines(design, 15, trim, load_code, vdd) + bias_solve(design)
            lines += ["op", "let idd = -i(vdd)", "set s_idd = \"$&idd\"",
                      "ac lin 10 200meg 2g", "let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))",
                      "let g1 = gain[0]", "let g2 = gain[9]",
                      f"echo \"point {load_code} {step} $&g1 $&g2 $s_idd\"", "destroy all"]
    lines += ["quit", ".endc"]
    return lines


def figures_control(design, corner, load_code, trim, codes=range(16), law=None):
    """Every code at one load code and trim: gain, -3 dB band, headroom, supply, and code-15 device values."""
    vdd = CORNERS[corner][3]
    lines = [".control", "set num_threads=1"]
    lines += alter_lines(design, 15, trim, load_code, vdd) + bias_solve(design)
    for code in codes:
        lines += alter_lines(design, code, trim, load_code, vdd, law)
        lines += ["op"] + probes(f"op {code}") + ["let idd = i(vdd)", f"echo \"idd {code} $&idd\""]
        if code == 15:
            for n in (1, 2, 3):
                device = f"@n.x{n}.xmp0.nsg13_lv_nmos"
                values = " ".join(f"$&{device}[{name}]" for name in
                                  ("gm", "gds", "cgg", "cgsol", "cgdol", "cjd", "cgd", "ids"))
                lines.append(f"echo \"device {n} {values}\"")
            for number in range(1, len(design.groups()) + 1):
                lines += [f"let vb = v(vb{number})", f"echo \"vb {number} $&vb\""]
        lines += ["ac dec 20 100k 20g", "let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))", "let peak = vecmax(gain)",
                  "meas ac g200 find gain at=200meg",
                  "let edge = g200 - 3",
                  "meas ac fhigh when gain=edge fall=last",
                  "meas ac flow when gain=edge rise=1",
                  f"echo \"gain {code} $&g200 $&fhigh $&flow $&peak\"", "destroy all"]
    lines += rl_lines(design, trim, vdd)
    lines += ["quit", ".endc"]
    return lines


def rl_lines(design, trim, vdd, force=50e-6):
    """RL at the output pins at each load code from 0 and 50 uA forced into outp and outn."""
    lines = []
    for load_code in range(BRANCHES + 1):
        lines += alter_lines(design, 15, trim, load_code, vdd)
        for current in (0.0, force):
            lines += [f"alter IFP dc = {_fmt(current)}", f"alter IFN dc = {_fmt(current)}", "op",
                      "let vop = v(outp)", "let von = v(outn)",
                      f"echo \"pin {load_code} {_fmt(current)} $&vop $&von\"", "destroy all"]
    lines += ["alter IFP dc = 0", "alter IFN dc = 0"]
    return lines


def run(deck_lines, folder, name):
    """Run one deck with ngspice in its own folder and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = PDK_ROOT / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise ChainError(f"the kit's .spiceinit is missing: {init}")
    shutil.copy(init, folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(deck_lines) + "\n.end\n")
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK=PDK)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "fatal" in result.stdout.lower():
        raise ChainError(f"ngspice failed on {deck} (exit {result.returncode}); see {name}.log")
    for line in result.stdout.splitlines() + result.stderr.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "measure" not in line.lower():
            raise ChainError(f"ngspice reported an error on {deck}: {line.strip()}")
    return result.stdout


def _numbers(text):
    return [float(item) for item in text.split()]


def parse_points(output):
    points = []
    for line in output.splitlines():
        if line.startswith("point "):
            load_code, step, gain, gain_2g, idd = line.split()[1:]
            points.append((int(load_code), int(step), float(gain), float(gain_2g), float(idd)))
    if len(points) != (BRANCHES + 1) * len(TRIMS):
        raise ChainError(f"the pick run printed {len(points)} points")
    return points


def parse_figures(output, codes=range(16)):
    figures = {"codes": {}, "devices": {}}
    for line in output.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "op" and len(words) >= 5:
            code = int(words[1])
            entry = figures["codes"].setdefault(code, {})
            entry[words[2]] = _numbers(" ".join(words[3:]))
        elif words[0] == "idd":
            figures["codes"].setdefault(int(words[1]), {})["idd"] = -float(words[2])
        elif words[0] == "gain":
            code = int(words[1])
            g200, fhigh, flow, peak = _numbers(" ".join(words[2:6]))
            figures["codes"].setdefault(code, {}).update(gain=g200, fhigh=fhigh, flow=flow, peak=peak)
        elif words[0] == "device":
            figures["devices"][int(words[1])] = dict(zip(
                ("gm", "gds", "cgg", "cgsol", "cgdol", "cjd", "cgd", "ids"), _numbers(" ".join(words[2:]))))
        elif words[0] == "vb":
            figures.setdefault("vb", {})[int(words[1])] = float(words[2])
        elif words[0] == "pin":
            figures.setdefault("pins", {}).setdefault(int(words[1]), []).append(_numbers(" ".join(words[2:])))
    missing = [code for code in codes if "gain" not in figures["codes"].get(code, {})]
    if missing:
        raise ChainError(f"the figures run printed no gain for codes {missing}")
    return figures


def sweep_control(design, corner, load_code, scales, codes=(15, 0)):
    """Codes 15 and 0 at each tail scale: gain, -3 dB band, headroom and supply."""
    vdd = CORNERS[corner][3]
    lines = [".control", "set num_threads=1"]
    for step, scale in enumerate(scales):
        lines += alter_lines(design, 15, scale, load_code, vdd) + bias_solve(design)
        for code in codes:
            lines += alter_lines(design, code, scale, load_code, vdd)
            lines += ["op"] + probes(f"op {step} {code}") + ["let idd = -i(vdd)", f"echo \"idd {step} {code} $&idd\""]
            lines += ["ac dec 10 100meg 20g", "let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))",
                      "meas ac g200 find gain at=200meg", "let edge = g200 - 3",
                      "meas ac fhigh when gain=edge fall=last",
                      f"echo \"gain {step} {code} $&g200 $&fhigh\"", "destroy all"]
    lines += ["quit", ".endc"]
    return lines


def parse_sweep(output, scales, codes=(15, 0)):
    """Figures by (step, code): gain, fhigh, idd, and the least pair and tail voltages."""
    table = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) < 4:
            continue
        if words[0] == "op":
            entry = table.setdefault((int(words[1]), int(words[2])), {"vds": [], "vtail": []})
            key = words[3].rstrip("0123456789")
            entry.setdefault(key, [])
            entry[key] += _numbers(" ".join(words[4:]))
        elif words[0] == "idd":
            table.setdefault((int(words[1]), int(words[2])), {"vds": [], "vtail": []})["idd"] = float(words[3])
        elif words[0] == "gain":
            entry = table.setdefault((int(words[1]), int(words[2])), {"vds": [], "vtail": []})
            entry["gain"], entry["fhigh"] = float(words[3]), float(words[4])
    for step in range(len(scales)):
        for code in codes:
            entry = table.get((step, code), {})
            if not {"gain", "fhigh", "idd"} <= set(entry) or len(entry["vds"]) != 6:
                raise ChainError(f"the sweep printed no full figures for step {step}, code {code}")
    return table
