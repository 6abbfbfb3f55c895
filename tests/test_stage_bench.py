# Stage bench against the hand figures of its operating point

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from designs.vga import bench, cells, chain, sizing
from doltile import extracted, netlister, tiler
from doltile import sizing as general

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """gain_stage's netlist as the netlister writes it from the placement."""
    path = tmp_path_factory.mktemp("stage") / "gain_stage.spice"
    path.write_text(netlister.netlist(cells.gain_stage()))
    return path


def test_committed_deck_follows_the_sizing():
    print("the committed stage bench equals what the sizing writes")
    assert bench.DECK.read_text() == bench.deck()


def hand_deck():
    """The bench's circuit at code 15, load code 0, with the pair's operating point printed."""
    design = sizing.design()
    lines = [line for line in bench.deck(design).replace("{vdd}", "1.2").splitlines()]
    circuit = lines[2:lines.index(".control")]
    stage = design.stages[0]
    devices = [f"@n.xdut.xxp_ma{unit}.nsg13_lv_nmos" for unit in range(1, stage.units + 1)]
    control = [".control", "set num_threads=1", "dc VB 0.5 1.3 0.005",
               f"meas dc vbset when v(xdut.sp)={design.vtail}", "alter VB dc = $&vbset", "destroy all", "op"]
    for name in ("gm", "gds", "cgg", "cgsol", "cgdol", "cgd", "cjd", "ids"):
        control.append("let total = " + " + ".join(f"{device}[{name}]" for device in devices))
        control.append(f"echo \"op_{name} = $&total\"")
    control += ["let vout = v(outp)", "echo \"op_vout = $&vout\"",
                "ac lin 1 200meg 200meg", "let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))",
                "echo \"gain = $&gain\"", ".endc"]
    return lines[:2] + chain.header("tt")[1:] + [".include gain_stage.spice"] + circuit + control


def test_gain_against_hand_figure(tmp_path, schematic):
    print("stage bench gain at tt against gm (RL || ro) / (1 + gm Rs) times the coupling's division")
    shutil.copy(schematic, tmp_path / "gain_stage.spice")
    found = bench.figures(chain.run(hand_deck(), tmp_path, "hand"))
    design = sizing.design()
    stage = design.stages[0]
    rl = (1.2 - found["op_vout"]) / found["op_ids"]
    rs = chain.rppd_ohm(chain.rs_width(stage.rs), chain.RPPD_LEAST_L, "res_typ") / 2
    gain = general.stage_gain(found["op_gm"], found["op_gds"], rl, rs)
    cgd = found["op_cgd"] + found["op_cgdol"]
    gate = found["op_cgg"] + found["op_cgsol"] + found["op_cgdol"] - cgd + cgd * (1 + gain)
    if stage.neutralise:
        # The cross-coupled MIM swings against the gate, so its Miller factor is 1 - gain
        side = chain.neutral_side(stage)
        gate += (1.5e-15 * side * side + 4 * 40e-18 * side) * (1 - gain)
    couple = design.couple_units * chain.CAP_UNIT_F
    hand = 20 * math.log10(gain * couple / (couple + gate))
    print(f"  simulated {found['gain']:.3f} dB, hand {hand:.3f} dB")

    # A factor of 2 is 6 dB
    assert abs(found["gain"] - hand) < 0.6


def test_bench_on_the_schematic(tmp_path, schematic):
    found = bench.run(schematic, "tt", tmp_path)
    print(f"  gain {found['gain_top_l0_db']:.2f} dB, -3 dB {found['bw_top_l0_ghz']:.2f} GHz")
    assert found["gain_top_l0_db"] > found["gain_bottom_l0_db"]
    assert found["gain_top_l0_db"] > found["gain_top_l3_db"]


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="no netlist"):
        bench.run(tmp_path / "absent.spice", "tt", tmp_path)


@pytest.mark.parametrize("cut", ["ends", "half"])
def test_garbled_netlist_refused(tmp_path, cut, schematic):
    text = schematic.read_text()
    if cut == "ends":
        text = text.replace(".ends", "")
    else:
        lines = text.splitlines()
        text = "\n".join(lines[:len(lines) // 2] + [".ends"]) + "\n"
    path = tmp_path / "gain_stage.spice"
    path.write_text(text)
    print(f"  a netlist cut at its {cut} is refused")
    with pytest.raises((bench.BenchError, chain.ChainError)):
        bench.run(path, "tt", tmp_path / "run")


def test_port_that_reaches_nothing_refused(tmp_path, schematic):
    lines = [line for line in schematic.read_text().splitlines() if " s3 " not in f" {line} " or line.startswith(".subckt")]
    path = tmp_path / "gain_stage.spice"
    path.write_text("\n".join(lines) + "\n")
    print("  a netlist whose switch gates s3 were cut out is refused before any simulation")
    with pytest.raises(bench.BenchError, match="port s3 of gain_stage reaches no element"):
        bench.run(path, "tt", tmp_path / "run")


def test_unknown_bleed_kind_refused():
    with pytest.raises(bench.BenchError, match="not drawn or ideal"):
        bench.deck(bleeds="absent")


def test_ideal_bleeds_take_a_stage_without_sinks():
    text = bench.deck(bleeds="ideal")
    assert "ibleed" not in text and "IBDP outp 0" in text
    assert "ibleed" in bench.deck()


@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    """gain_stage built here and extracted with resistance by signoff, as the sign-off extracts it."""
    folder = tmp_path_factory.mktemp("extraction")
    placement = cells.gain_stage()
    tiler.build(placement).layout.write(str(folder / "gain_stage.gds"))
    (folder / "gain_stage.spice").write_text(netlister.netlist(placement))
    config = folder / "stage.toml"
    config.write_text('include = "signoff/vga.limits.toml"\nname = "stage_hand"\n\n[library]\n'
                      f'cells = ["gain_stage"]\nlayout = "{folder}/{{cell}}.gds"\n'
                      f'schematic = "{folder}/{{cell}}.spice"\nparasitics = "rc"\n')
    print("extract: gain_stage with resistance, through signoff")
    subprocess.run(["signoff", "extract", str(config), "gain_stage", "--out", str(folder / "logs"),
                    "--to", str(folder / "netlist")], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return folder / "netlist" / "gain_stage.spice"


def device_deck():
    """The bench's circuit on the schematic at code 15, load code 0, masters set as the bench sets them,
    with the figures of the driving pair's b side, its bleed sink and the next pair's a side printed."""
    design = sizing.design()
    lines = bench.deck(design).replace("{vdd}", "1.2").splitlines()
    start = lines.index(".control")
    stop = next(index for index, line in enumerate(lines) if line.startswith("* master currents at the code-0"))
    control = lines[start:stop] + ["op"]
    units = range(1, design.stages[0].units + 1)
    groups = {"b": [f"@n.xdut.xxp_mb{unit}.nsg13_lv_nmos" for unit in units],
              "next": [f"@n.xnext.xxp_ma{unit}.nsg13_lv_nmos" for unit in units],
              "bleed": ["@n.xdut.xblp_m0.nsg13_lv_nmos"]}
    for group, devices in groups.items():
        for name in ("gm", "gds", "cgg", "cgsol", "cgdol", "cgd", "cjd", "ids"):
            control.append("let total = " + " + ".join(f"{device}[{name}]" for device in devices))
            control.append(f"echo \"{group}_{name} = $&total\"")
    control += ["let vout = v(outp)", "echo \"vout = $&vout\"", "let vnext = v(o2p)", "echo \"vnext = $&vnext\"",
                ".endc"]
    return lines[:2] + chain.header("tt")[1:] + [".include gain_stage.spice"] + lines[2:start] + control


def test_bandwidth_against_hand_estimate_on_the_extraction(tmp_path, schematic, extraction):
    print("stage bench -3 dB at tt, code 15, load code 0 on the rc extraction, against 1 / (2 pi R C) with C the")
    print("extracted wiring of the node and the devices' capacitance at the operating point")
    simulated = bench.run(extraction, "tt", tmp_path / "bench")["bw_top_l0_ghz"]

    # Devices at the operating point of the schematic
    shutil.copy(schematic, tmp_path / "gain_stage.spice")
    op = bench.figures(chain.run(device_deck(), tmp_path, "devices"))
    design = sizing.design()
    stage = design.stages[0]
    rs = chain.rppd_ohm(chain.rs_width(stage.rs), chain.RPPD_LEAST_L, "res_typ") / 2
    rl = (1.2 - op["vout"]) / op["b_ids"]
    gain = general.stage_gain(op["b_gm"], op["b_gds"], rl, rs)
    rl_next = (1.2 - op["vnext"]) / op["next_ids"]
    gain_next = general.stage_gain(op["next_gm"], op["next_gds"], rl_next, rs)
    neutral = chain.mim_farads(chain.neutral_side(stage)) if stage.neutralise else 0.0
    drain = (op["b_cjd"] + (op["b_cgd"] + op["b_cgdol"]) * (1 + 1 / gain) + neutral * (1 - 1 / gain)
             + op["bleed_cjd"] + op["bleed_cgd"] + op["bleed_cgdol"])
    cgd_next = op["next_cgd"] + op["next_cgdol"]
    gate = (op["next_cgg"] + op["next_cgsol"] + op["next_cgdol"] - cgd_next + cgd_next * (1 + gain_next)
            + neutral * (1 - gain_next))
    couple = design.couple_units * chain.CAP_UNIT_F
    through = couple * gate / (couple + gate)

    # Wiring of the node: the stage's output, the next stage's input pin and, through its coupling, its gate
    totals, pairs = extracted.capacitance(extraction)
    wiring = (totals["outp"] + totals["inp"] + totals["g1p"] - 2 * pairs[("inp", "g1p")]) * 1e-15
    resistance = 1 / (1 / rl + op["b_gds"])
    hand = general.pole_hz(resistance, drain + through + wiring) / 1e9
    print(f"  R {resistance:.1f} ohm, drain {drain * 1e15:.1f} fF, next gate {through * 1e15:.1f} fF, "
          f"wiring {wiring * 1e15:.1f} fF")
    print(f"  simulated {simulated:.3f} GHz, hand {hand:.3f} GHz")

    # A factor of 2 either way falls far outside
    assert 0.75 < hand / simulated < 1.33

