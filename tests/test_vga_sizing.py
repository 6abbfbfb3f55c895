# VGA sizing, chain testbench and hand figures

import json
import math

import pytest

from designs.vga import chain, search, sizing
from doltile import sizing as general

STAGE = chain.Stage(w=22.0, units=4, nf=4, rl=330, rs=10, tail=1.1e-3)
DESIGN = chain.Design(stages=(STAGE, STAGE, STAGE))


def one_stage_deck(load_f):
    """One stage at tt with ideal tails, gates driven differentially at a fixed bias."""
    lines = chain.header("tt") + chain.stage_netlist("vga_stage1", STAGE, DESIGN)
    lines += ["VDD vdd 0 dc {vsup}", "VS1 s1 0 dc {vsup}", "VS2 s2 0 dc {vsup}", "VS3 s3 0 dc {vsup}",
              "VGP gp 0 dc 0.9 ac 0.5", "VGN gn 0 dc 0.9 ac 0.5 180",
              "X1 gp gn outp outn sp sn vdd 0 s1 s2 s3 vga_stage1",
              f"ITP sp 0 dc {STAGE.tail}", f"ITN sn 0 dc {STAGE.tail}",
              f"CLP outp 0 {load_f}", f"CLN outn 0 {load_f}",
              ".nodeset v(sp)=0.2 v(sn)=0.2",
              ".control", "set num_threads=1", "op",
              "let gm = @n.x1.xmp0.nsg13_lv_nmos[gm]", "let gds = @n.x1.xmp0.nsg13_lv_nmos[gds]",
              "let cdb = @n.x1.xmp0.nsg13_lv_nmos[cjd]",
              "let cgd = @n.x1.xmp0.nsg13_lv_nmos[cgd] + @n.x1.xmp0.nsg13_lv_nmos[cgdol]",
              "let vout = v(outp)",
              "echo \"op $&gm $&gds $&cdb $&cgd $&vout\"",
              "ac dec 50 10meg 100g", "let gain = db((v(outp) - v(outn)) / (v(gp) - v(gn)))",
              "meas ac g200 find gain at=200meg", "let edge = g200 - 3",
              "meas ac fhigh when gain=edge fall=1",
              "echo \"ac $&g200 $&fhigh\"", "quit", ".endc"]
    return lines


def test_one_stage_against_hand_figures(tmp_path):
    print("one stage at tt against gm (RL || ro) / (1 + gm Rs) and its output pole")
    load_f = 400e-15
    output = chain.run(one_stage_deck(load_f), tmp_path, "stage")
    gm, gds, cdb, cgd, vout = [float(word) for word in next(
        line for line in output.splitlines() if line.startswith("op ")).split()[1:]]
    g200, fhigh = [float(word) for word in next(
        line for line in output.splitlines() if line.startswith("ac ")).split()[1:]]
    units = STAGE.units
    gm, gds, cdb, cgd = gm * units, gds * units, cdb * units, cgd * units
    rl = (1.2 - vout) / STAGE.tail
    rs = chain.rppd_ohm(chain.rs_width(STAGE.rs), chain.RPPD_LEAST_L, "res_typ") / 2
    hand_gain = 20 * math.log10(general.stage_gain(gm, gds, rl, rs))
    hand_pole = general.pole_hz(1 / (1 / rl + gds), load_f + cdb + 2 * cgd)
    print(f"  gain {g200:.3f} dB against {hand_gain:.3f} dB, pole {fhigh / 1e9:.3f} against {hand_pole / 1e9:.3f} GHz")

    # A factor of 2 is 6 dB and 100 % of the pole
    assert abs(g200 - hand_gain) < 0.5
    assert abs(fhigh / hand_pole - 1) < 0.1


def test_load_branches_reach_their_share():
    print("three branches bring the wcs main load to 0.98 of its bcs value, switch left out")
    load = chain.Load.sized(330.0, switch_w=1e9)
    main_bcs = 2 * chain.rppd_ohm(load.main_w, load.main_l, "res_bcs")
    main_wcs = 2 * chain.rppd_ohm(load.main_w, load.main_l, "res_wcs")
    branch = chain.rppd_ohm(chain.BRANCH_W, load.branch_l, "res_wcs")
    lowest = 1 / (1 / main_wcs + 3 / branch)
    assert main_bcs == pytest.approx(330.0, rel=0.005)
    assert lowest == pytest.approx(0.98 * 330.0, rel=0.005)
    assert load.branch_l >= chain.RPPD_LEAST_L


def test_degeneration_width_gives_rs_at_wcs():
    for rs in (3.0, 6.0, 12.0):
        width = chain.rs_width(rs)
        assert chain.rppd_ohm(width, chain.RPPD_LEAST_L, "res_wcs") / 2 == pytest.approx(rs, rel=0.01)


def test_rppd_below_its_heads_refused():
    with pytest.raises(chain.ChainError, match="below the heads"):
        chain.rppd_length(30.0, 2.0)


def test_one_density_one_replica():
    assert DESIGN.groups() == [[0, 1, 2]]
    split = chain.Design(stages=(STAGE, STAGE, chain.Stage(w=22.0, units=4, nf=4, rl=250, rs=10, tail=1.5e-3)))
    assert split.groups() == [[0, 1], [2]]
    assert split.replica_current() == pytest.approx(1.1e-3 / 16 + 1.5e-3 / 16)


@pytest.mark.parametrize("replicas, bias", [(0.2e-3, 0.8e-3), (0.4e-3, 0.9e-3)])
def test_replicas_counted_in_the_supply(replicas, bias):
    print(f"replicas of {replicas * 1e3} mA give a bias of {bias * 1e3} mA")
    assert DESIGN.supply_budget(6e-3, replicas) == pytest.approx(6e-3 + bias)


def test_exponential_and_linear_law_share_their_ends():
    for law in (None, "linear"):
        top = chain.tail_current(STAGE, DESIGN, 15, 1.0, law)
        bottom = chain.tail_current(STAGE, DESIGN, 0, 1.0, law)
        assert top == pytest.approx(STAGE.tail)
        assert top / bottom == pytest.approx(DESIGN.ratio)
    middle = chain.tail_current(STAGE, DESIGN, 8, 1.0)
    assert middle == pytest.approx(STAGE.tail * DESIGN.ratio ** (-7 / 15))


def test_chain_netlist_has_no_multiplier():
    lines = chain.netlist(DESIGN)
    assert not any(" m=" in line for line in lines)

    # Names are unique at the top and inside each subcircuit
    scopes, scope = {}, "top"
    for line in lines:
        if line.startswith(".subckt"):
            scope = line.split()[1]
        elif line.startswith(".ends"):
            scope = "top"
        elif line and line[0] in "XRCVIE":
            scopes.setdefault(scope, []).append(line.split()[0])
    for names in scopes.values():
        assert len(names) == len(set(names))


def result(**values):
    base = {"corner": "ss_hot", "gain_db": 16.6, "bw_ghz": 2.5, "range_db": 10.6, "idd_ma": 7.7,
            "vds_min": 0.43, "vtail_min": 0.2, "vtail_target": 0.2}
    base.update(values)
    return base


HAND = {"gain_db": 16.6, "bw_ghz": 2.5}


@pytest.mark.parametrize("name, values", [
    ("gain", {"gain_db": 16.49}), ("bandwidth", {"bw_ghz": 2.39}), ("range", {"range_db": 10.49}),
    ("supply", {"idd_ma": 7.81}), ("pair_vds", {"vds_min": 0.419}), ("tail_voltage", {"vtail_min": 0.197}),
    ("gain", {"gain_db": float("nan")})])
def test_miss_just_past_each_target(name, values):
    found = [key for key, _, _ in sizing.misses(result(**values), HAND)]
    assert found == [f"doltile:sizing:ss_hot:{name}"]


def test_nothing_missed_just_inside():
    assert sizing.misses(result(gain_db=16.5, bw_ghz=2.4, range_db=10.5, idd_ma=7.8, vds_min=0.42,
                                vtail_min=0.198), {"gain_db": 16.5, "bw_ghz": 2.4}) == []


@pytest.mark.parametrize("name, hand", [("hand_gain", {"gain_db": 16.49, "bw_ghz": 2.5}),
                                        ("hand_bandwidth", {"gain_db": 16.6, "bw_ghz": 2.39})])
def test_hand_figure_miss(name, hand):
    assert [key for key, _, _ in sizing.misses(result(), hand)] == [f"doltile:sizing:ss_hot:{name}"]


def test_missing_record_refused(tmp_path):
    with pytest.raises(sizing.SizingCheckError, match="no sizing record"):
        sizing.record(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["{", "{}", json.dumps({"best": {"point": {"rl12": 300}}})])
def test_garbled_record_refused(tmp_path, text):
    path = tmp_path / "record.json"
    path.write_text(text)
    with pytest.raises(sizing.SizingCheckError):
        sizing.record(path)


def test_tail_device_overdrive(tech=None):
    print("a tail at 1.2 mA sized for 0.09 V of overdrive at ss and 125 C")
    table = general.load_table(sizing.TABLES / "sg13_lv_nmos.csv")
    device = sizing.tail_device(1.2e-3, table)
    assert device["l"] == sizing.TAIL_L
    assert device["w"] * device["density_ua_per_um"] * 1e-6 >= 1.2e-3
    assert device["w"] % sizing.TAIL_FINGER_W == pytest.approx(0.0)
    # Half the current needs about half the width
    half = sizing.tail_device(0.6e-3, table)
    assert half["w"] == pytest.approx(device["w"] / 2, abs=sizing.TAIL_FINGER_W)


def test_bleed_device_carries_the_largest_bleed():
    print("a bleed sink for 0.7 mA at 0.5 V of overdrive at ss and 125 C, 8 fingers and a master of one")
    table = general.load_table(sizing.TABLES / "sg13_lv_nmos.csv")
    device = sizing.bleed_device(0.7e-3, table)
    density = device["density_ua_per_um"] * 1e-6
    print(f"  {device['fingers']} fingers of {device['finger_w']} um at {device['density_ua_per_um']:.1f} uA/um")
    assert (device["l"], device["fingers"], device["master_fingers"]) == (sizing.BLEED_L, 8, 1)
    assert device["w"] == pytest.approx(device["fingers"] * device["finger_w"])

    # Just wide enough: one grid step less on every finger no longer carries the current
    assert device["w"] * density >= 0.7e-3
    assert (device["finger_w"] - 0.005) * device["fingers"] * density < 0.7e-3

    # At this overdrive the kit's table gives between 120 and 160 uA/um (122.5 at 0.446 V)
    assert 120 < device["density_ua_per_um"] < 160


def test_bleed_device_keeps_the_least_contacted_finger():
    table = general.load_table(sizing.TABLES / "sg13_lv_nmos.csv")
    assert sizing.bleed_device(1e-6, table)["finger_w"] == pytest.approx(0.3)


def test_bleed_device_at_an_unswept_length_refused(monkeypatch):
    table = general.load_table(sizing.TABLES / "sg13_lv_nmos.csv")
    monkeypatch.setattr(sizing, "BLEED_L", 0.2)
    with pytest.raises(sizing.SizingCheckError, match="no rows at ss, 125 C, L 0.2 um"):
        sizing.bleed_device(0.7e-3, table)


def test_bleed_device_past_the_swept_overdrive_refused(monkeypatch):
    table = general.load_table(sizing.TABLES / "sg13_lv_nmos.csv")
    monkeypatch.setattr(sizing, "BLEED_OVERDRIVE", 2.0)
    with pytest.raises(sizing.SizingCheckError, match="no sweep point at 2.0 V"):
        sizing.bleed_device(0.7e-3, table)


def test_search_design_keeps_its_tails_inside_the_nominal():
    design = search.design_of(search.START)
    tails = sum(2 * stage.tail for stage in design.stages)
    assert tails == pytest.approx(search.TAILS_AT_NOMINAL)


def corner(gain, bw, idd, vds=0.45, range_db=10.8):
    return {"gain_db": gain, "bw_ghz": bw, "idd_ma": idd, "vds_min": vds, "range_db": range_db}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_of_the_front_corners_in_both_orders(order):
    figures = {"a": corner(16.8, 2.3, 7.5, 0.44, 10.4), "b": corner(16.2, 2.6, 7.7, 0.47, 11.0)}
    worst = search.worst({name: figures[name] for name in order})
    assert worst == {"gain_db": 16.2, "range_db": 10.4, "bw_ghz": 2.3, "idd_ma": 7.7, "vds_min": 0.44}


def evaluated(name, gain, bw):
    """One evaluated design whose three front corners all give these figures at every trim."""
    point = dict(search.START, rl12=name)
    points = [dict(corner(gain, bw, 7.5), trim=1.0, vtail_min=point["vtail"]) for _ in range(2)]
    return {"point": point, "points": {corner_name: points for corner_name in search.FRONT}}


def test_final_pick_meets_targets_first():
    designs = [evaluated(300, 17.5, 2.3), evaluated(320, 16.6, 2.45), evaluated(340, 16.55, 2.41)]
    best, met = search.final_pick(designs)
    assert met and best["entry"]["point"]["rl12"] == 320
    best, met = search.final_pick(designs[::-1])
    assert met and best["entry"]["point"]["rl12"] == 320


def test_final_pick_falls_back_to_the_limits():
    print("no design meets 16.5 dB and 2.4 GHz, so the largest smallest margin to 16 dB and 2 GHz wins")
    designs = [evaluated(300, 16.3, 2.05), evaluated(320, 16.4, 2.1)]
    for order in (designs, designs[::-1]):
        best, met = search.final_pick(order)
        assert not met and best["entry"]["point"]["rl12"] == 320


def test_front_keeps_only_points_inside_the_limits():
    print("points above 8 mA or below 0.42 V on a pair stay off the front")
    inside = dict(corner(16.0, 2.5, 7.9), trim=1.0)
    over = dict(corner(17.0, 2.6, 8.01), trim=1.05)
    low = dict(corner(17.5, 2.7, 7.5, vds=0.419), trim=0.9)
    entry = {"point": search.START, "points": {name: [inside, over, low] for name in search.FRONT}}
    for name, found in search.fronts([entry]).items():
        assert found["inside"] == 1
        assert [point["gain_db"] for point in found["front"]] == [16.0]
