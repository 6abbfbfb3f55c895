# gm/ID tables and stage sizing

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from doltile import sizing
from doltile.sizing import SizingError, TableError

ROOT = Path(__file__).parent.parent
NMOS_TABLE = ROOT / "data/gmid/sg13_lv_nmos.csv"
TARGETS = {"gain_db": ("min", 16.5), "range_db": ("min", 10.5), "bw_ghz": ("min", 2.4), "idd_ma": ("max", 8.0)}
LIMITS = {"gain_db": ("min", 16.0), "range_db": ("min", 10.0), "bw_ghz": ("min", 2.0), "idd_ma": ("max", 8.0)}


@pytest.fixture(scope="module")
def nmos():
    return sizing.load_table(NMOS_TABLE)


def point(name, gain_db=17.0, range_db=11.0, bw_ghz=2.6, idd_ma=7.5):
    return {"name": name, "gain_db": gain_db, "range_db": range_db, "bw_ghz": bw_ghz, "idd_ma": idd_ma}


def names(points):
    return [entry["name"] for entry in points]


# Table files

def test_missing_table(tmp_path):
    path = tmp_path / "sg13_lv_nmos.csv"
    with pytest.raises(TableError, match="sg13_lv_nmos.csv: no such gm/ID table"):
        sizing.load_table(path)


@pytest.mark.parametrize("case, line, says", [
    ("bad_number.csv", 4, "ft_ghz is not a number"),
    ("missing_column.csv", 2, "missing column vdsat_v"),
    ("no_generated_line.csv", 1, "first line must be"),
    ("empty.csv", 3, "no rows"),
    ("uneven_steps.csv", 5, "uneven"),
])
def test_garbled_table(cases, case, line, says):
    with pytest.raises(TableError) as error:
        sizing.load_table(cases / "sizing" / case)
    message = str(error.value)
    assert case in message and f"line {line}:" in message and says in message


def test_committed_tables_load():
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        table = sizing.load_table(ROOT / f"data/gmid/{device}.csv")
        assert table.corners == ["ff", "ss", "tt"]
        assert table.temperatures("tt") == [-40, 27, 125]
        assert table.lengths("tt", 27) == [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0]


# Lookups

def test_lookup_on_a_sweep_point(nmos):
    figures = nmos.lookup("tt", 27, 0.13, 7.298)
    assert figures["vgs_v"] == pytest.approx(0.7)
    assert figures["id_ua_per_um"] == pytest.approx(52.01)
    assert figures["ft_ghz"] == pytest.approx(43.73)


def test_lookup_gm_id_range(nmos):
    rows = [nmos.sweeps[("tt", 27, 0.13)][index] for index in nmos.branch("tt", 27, 0.13)]
    highest, lowest = rows[0]["gm_id_per_v"], rows[-1]["gm_id_per_v"]
    nmos.lookup("tt", 27, 0.13, highest)
    nmos.lookup("tt", 27, 0.13, lowest)
    with pytest.raises(TableError, match="outside"):
        nmos.lookup("tt", 27, 0.13, highest * 1.001)
    with pytest.raises(TableError, match="outside"):
        nmos.lookup("tt", 27, 0.13, lowest * 0.999)


def test_lookup_length_range(nmos):
    nmos.lookup("tt", 27, 0.13, 10)
    nmos.lookup("tt", 27, 1.0, 10)
    with pytest.raises(TableError, match="L 0.129 um is outside"):
        nmos.lookup("tt", 27, 0.129, 10)
    with pytest.raises(TableError, match="L 1.001 um is outside"):
        nmos.lookup("tt", 27, 1.001, 10)


def test_lookup_between_lengths(nmos):
    shorter = nmos.lookup("tt", 27, 0.25, 10)
    longer = nmos.lookup("tt", 27, 0.35, 10)
    middle = nmos.lookup("tt", 27, 0.3, 10)
    for name in ("id_ua_per_um", "ft_ghz", "vgs_v"):
        assert middle[name] == pytest.approx((shorter[name] + longer[name]) / 2)


def test_lookup_unknown_condition(nmos):
    with pytest.raises(TableError, match="no corner 'sf'"):
        nmos.lookup("sf", 27, 0.13, 10)
    with pytest.raises(TableError, match="no sweep at 0 C"):
        nmos.lookup("tt", 0, 0.13, 10)


def test_lookup_against_ngspice(nmos, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    gm_id = 12.0
    figures = nmos.lookup("tt", 27, 0.13, gm_id)
    print(f"lookup: VGS {figures['vgs_v']:.4f} V, {figures['id_ua_per_um']:.4f} uA/um at gm/ID {gm_id} /V")

    # Run one operating point at the looked-up VGS
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "op.sp").write_text(
        "* sg13_lv_nmos operating point\n"
        ".lib cornerMOSlv.lib mos_tt\n"
        ".temp 27\n"
        f"VG g 0 dc {figures['vgs_v']:.6f}\n"
        "VD d 0 dc 0.6\n"
        "XM1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=4\n"
        ".control\n"
        "set num_threads=1\n"
        "op\n"
        "let id = -i(vd)\n"
        "let gm = @n.xm1.nsg13_lv_nmos[gm]\n"
        'echo "point $&id $&gm"\n'
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2"))
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("point ")]
    assert result.returncode == 0 and len(lines) == 1, result.stdout + result.stderr

    # Compare per um of width
    drain_a, gm_s = float(lines[0][1]), float(lines[0][2])
    print(f"ngspice: {drain_a / 10 * 1e6:.4f} uA/um, gm/ID {gm_s / drain_a:.4f} /V")
    assert gm_s / drain_a == pytest.approx(gm_id, rel=0.02)
    assert drain_a / 10 * 1e6 == pytest.approx(figures["id_ua_per_um"], rel=0.02)


# Hand figures

def test_stage_gain_by_hand():
    # 300 ohm in parallel with 1 kohm is 230.77 ohm, 10 mS of it is 2.3077, over 1.1
    assert sizing.stage_gain(10e-3, 1e-3, 300.0, 10.0) == pytest.approx(2.0979, rel=1e-4)
    assert sizing.stage_gain(10e-3, 0.0, 300.0, 0.0) == pytest.approx(3.0)


def test_pole_by_hand():
    assert sizing.pole_hz(1e3, 1e-12) == pytest.approx(159.155e6, rel=1e-5)


def test_chain_of_one_pole():
    assert sizing.chain_bandwidth_hz([3e9]) == pytest.approx(3e9, rel=1e-9)


def test_chain_of_two_equal_poles():
    assert sizing.chain_bandwidth_hz([3e9, 3e9]) == pytest.approx(3e9 * math.sqrt(math.sqrt(2) - 1), rel=1e-9)


def test_chain_refuses_no_poles():
    with pytest.raises(SizingError, match="at least one pole"):
        sizing.chain_bandwidth_hz([])


# Stage sizing

def test_size_stage_meets_its_targets(nmos):
    stage = sizing.size_stage(nmos, "ss", 125, 0.13, 1.9, 6.5e9, 60e-15, 10.0, 10.0)
    print(f"stage: {stage.w_um:.2f} um, {stage.id_ua:.1f} uA, RL {stage.rl_ohm:.1f} ohm")
    assert stage.rl_ohm > 0 and stage.w_um > 0
    assert sizing.stage_gain(stage.gm_s, stage.gds_s, stage.rl_ohm, 10.0) == pytest.approx(1.9)
    assert stage.pole_hz == pytest.approx(6.5e9)


def test_size_stage_at_f_t(nmos):
    ft_hz = nmos.lookup("ss", 125, 0.13, 10.0)["ft_ghz"] * 1e9
    gain = 4.0
    sizing.size_stage(nmos, "ss", 125, 0.13, gain, ft_hz / gain * 0.999, 60e-15, 0.0, 10.0)
    with pytest.raises(SizingError) as error:
        sizing.size_stage(nmos, "ss", 125, 0.13, gain, ft_hz / gain * 1.001, 60e-15, 0.0, 10.0)
    message = str(error.value)
    print(f"refused: {message}")
    assert f"f_T {ft_hz / 1e9:.4g} GHz" in message and "gain-bandwidth" in message


def test_size_stage_refuses_large_degeneration(nmos):
    with pytest.raises(SizingError, match="Rs 200 ohm"):
        sizing.size_stage(nmos, "ss", 125, 0.13, 1.9, 6.5e9, 60e-15, 200.0, 10.0)


# Front and pick

def test_front_in_both_orders():
    points = [point("a", 10.0, bw_ghz=3.0), point("b", 12.0, bw_ghz=2.0), point("c", 9.0, bw_ghz=2.5),
              point("d", 11.0, bw_ghz=2.5)]
    assert names(sizing.front(points)) == ["a", "d", "b"]
    assert names(sizing.front(points[::-1])) == ["a", "d", "b"]


def test_front_ties():
    points = [point("a", 10.0, bw_ghz=3.0), point("b", 10.0, bw_ghz=3.0), point("c", 10.0, bw_ghz=2.9)]
    assert names(sizing.front(points)) == ["a", "b"]
    assert names(sizing.front(points[::-1])) == ["b", "a"]


def test_front_refuses_a_missing_figure():
    with pytest.raises(SizingError, match="point 1 has no figure 'bw_ghz'"):
        sizing.front([point("a"), {"gain_db": 10.0}])


def test_margins_by_hand():
    found = sizing.margins({"gain_db": 17.0, "idd_ma": 7.6}, {"gain_db": ("min", 16.0), "idd_ma": ("max", 8.0)})
    assert found["gain_db"] == pytest.approx(0.0625)
    assert found["idd_ma"] == pytest.approx(0.05)


def test_pick_in_both_orders():
    points = [point("wide", gain_db=17.5, bw_ghz=2.8), point("narrow", gain_db=16.6)]
    assert sizing.pick(points, TARGETS, LIMITS) == (points[0], True)
    assert sizing.pick(points[::-1], TARGETS, LIMITS) == (points[0], True)


def test_pick_tie_goes_to_the_first():
    points = [point("first"), point("second")]
    assert sizing.pick(points, TARGETS, LIMITS)[0]["name"] == "first"
    assert sizing.pick(points[::-1], TARGETS, LIMITS)[0]["name"] == "second"


@pytest.mark.parametrize("name, kind, value", [(name, kind, value) for name, (kind, value) in TARGETS.items()])
def test_pick_just_past_a_target(name, kind, value):
    step = 1e-6 if kind == "max" else -1e-6
    at_target = point("at_target", **{name: value})
    past = point("past", **{name: value + step})
    plain = point("plain", gain_db=16.6, range_db=10.6, bw_ghz=2.45, idd_ma=7.95)
    assert sizing.pick([at_target], TARGETS, LIMITS) == (at_target, True)
    assert sizing.pick([past], TARGETS, LIMITS) == (past, False)
    assert sizing.pick([past, plain], TARGETS, LIMITS) == (plain, True)


def test_pick_falls_back_to_the_limits():
    points = [point("low_gain", gain_db=15.0), point("slow", gain_db=16.2, bw_ghz=2.1), point("hungry", idd_ma=8.5)]
    chosen, met = sizing.pick(points, TARGETS, LIMITS)
    assert not met
    assert chosen["name"] == "slow"


def test_pick_refuses_no_points():
    with pytest.raises(SizingError, match="at least one point"):
        sizing.pick([], TARGETS, LIMITS)
