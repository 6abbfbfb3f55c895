# Stage bench against the hand figures of its operating point

import math
import shutil

import pytest

from designs.vga import bench, cells, chain, sizing
from doltile import netlister
from doltile import sizing as general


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
