# Calibration picks

import math
import os
import re
import shutil
import subprocess

import pytest

from designs.vga import cells
from doltile import netlister
from doltile import tech as techmod
from doltile.calibrate import (CalibrationError, Point, bandwidth_from_droop_hz, line_distance_db, line_fit,
                               pick_load_code, range_db, rl_from_points, step_min_db)
from doltile.primitives import Resistor


def point(load_code, trim, gain_db, idd_ma, droop_db=2.0):
    return Point(load_code, trim, gain_db, gain_db - droop_db, idd_ma)


def sweep(gain_at_trim0, idd_at_trim0):
    """Four load codes by eight trims, each trim step adding 0.25 dB and 0.2 mA."""
    return [point(load_code, trim, gain + 0.25 * trim, idd + 0.2 * trim)
            for load_code, (gain, idd) in enumerate(zip(gain_at_trim0, idd_at_trim0))
            for trim in range(8)]


def ordered(points, order):
    key = lambda item: (item.load_code, item.trim)
    return sorted(points, key=key, reverse=(order == "descending"))


def show(pick):
    print(f"picked load code {pick.load_code} trim {pick.trim}, qualified {pick.qualified}: {pick.reason}")


# Load code pick

@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_feasible_codes_low(order):
    # Codes 0 to 2 reach 16.5 dB within 7.8 mA, code 3 needs 7.9 mA
    table = sweep([16.0, 15.8, 15.6, 15.4], [6.0, 6.3, 6.6, 6.9])
    pick = pick_load_code(ordered(table, order))
    show(pick)
    assert (pick.load_code, pick.trim, pick.qualified, pick.margin) == (2, 4, True, None)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_feasible_codes_apart(order):
    # Codes 1 and 3 qualify, code 0 draws too much and code 2 droops too far
    table = [point(0, 0, 17.0, 7.9), point(1, 0, 16.9, 7.0), point(1, 1, 17.2, 7.3),
             point(2, 0, 16.8, 7.1, droop_db=3.2), point(3, 0, 16.4, 7.2), point(3, 1, 16.6, 7.5),
             point(3, 2, 16.8, 7.7)]
    pick = pick_load_code(ordered(table, order))
    show(pick)
    assert (pick.load_code, pick.trim, pick.qualified) == (3, 1, True)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_no_feasible_code_takes_largest_margin(order):
    # Worst margins by hand: -0.0125 (supply), -0.00625 (gain), -0.0419 (bandwidth), -0.025 (supply)
    table = [point(0, 0, 16.3, 8.1), point(1, 0, 15.9, 7.0), point(2, 0, 17.0, 7.0, droop_db=3.2),
             point(3, 0, 16.1, 8.2)]
    pick = pick_load_code(ordered(table, order))
    show(pick)
    assert (pick.load_code, pick.trim, pick.qualified) == (1, 0, False)
    assert pick.margin == pytest.approx((15.9 - 16.0) / 16.0)
    assert "gain" in pick.reason


def test_guard_miss_inside_the_limits():
    # 7.85 mA misses the 7.8 mA guard but keeps a margin to 8 mA
    pick = pick_load_code([point(0, 0, 17.0, 7.85)])
    show(pick)
    assert (pick.load_code, pick.trim, pick.qualified) == (0, 0, False)
    assert pick.margin == pytest.approx((8.0 - 7.85) / 8.0)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_margin_tie_between_codes_takes_lower_rl(order):
    table = [point(0, 0, 15.5, 7.0), point(1, 0, 15.9, 7.0), point(2, 0, 15.9, 7.0)]
    pick = pick_load_code(ordered(table, order))
    show(pick)
    assert (pick.load_code, pick.trim, pick.qualified) == (2, 0, False)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_margin_tie_between_trims_takes_lower_trim(order):
    table = [point(2, 3, 15.9, 7.0), point(2, 4, 15.7, 6.8), point(2, 5, 15.9, 7.0)]
    pick = pick_load_code(ordered(table, order))
    show(pick)
    assert (pick.load_code, pick.trim, pick.qualified) == (2, 3, False)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_current_tie_between_trims_takes_lower_trim(order):
    table = [point(1, 2, 16.6, 7.0), point(1, 4, 16.9, 7.2), point(1, 6, 17.0, 7.0), point(0, 0, 17.5, 6.0)]
    pick = pick_load_code(ordered(table, order))
    show(pick)
    assert (pick.load_code, pick.trim, pick.qualified) == (1, 2, True)


@pytest.mark.parametrize("gain_db, idd_ma, droop_db, load_code", [
    (16.5, 7.0, 2.0, 3), (16.49, 7.0, 2.0, 2),
    (17.0, 7.8, 2.0, 3), (17.0, 7.81, 2.0, 2),
    (17.0, 7.0, 3.0, 3), (17.0, 7.0, 3.01, 2),
], ids=["gain inside", "gain past", "supply inside", "supply past", "droop inside", "droop past"])
def test_guards(gain_db, idd_ma, droop_db, load_code):
    # Code 2 qualifies with room, code 3 sits at one guard
    table = [point(2, 0, 17.0, 7.0), point(3, 0, gain_db, idd_ma, droop_db)]
    print(f"code 3 at {gain_db} dB, {idd_ma} mA, {table[1].droop_db:.4f} dB of droop")
    pick = pick_load_code(table)
    show(pick)
    assert (pick.load_code, pick.trim, pick.qualified) == (load_code, 0, True)


@pytest.mark.parametrize("table, message", [
    ([{"load_code": 0, "trim": 0, "gain_db": 17.0, "gain_2g_db": 15.0}], "idd_ma"),
    ([Point(0, 0, 17.0, None, 7.0)], "gain_2g_db"),
    ([point(0, 0, math.nan, 7.0)], "not a finite number"),
    ([point(0, 0, 17.0, 7.0), point(1, 0, 17.0, math.nan)], "not a finite number"),
    ([point(1, 2, 17.0, 7.0), point(1, 2, 17.1, 7.1)], "measured twice"),
    ([point(1.5, 2, 17.0, 7.0)], "load_code"),
    ([], "empty"),
    (None, "no calibration points"),
], ids=["missing field", "field None", "NaN gain", "NaN supply", "duplicate", "fractional code", "empty", "none"])
def test_garbled_table_refused(table, message):
    print(f"garbled table: {message}")
    with pytest.raises(CalibrationError, match=message):
        pick_load_code(table)


# Resistance at a pin

def run_ngspice(deck, folder, env=None):
    """Pin voltages with 0 and 50 uA forced into the pin, from the deck's printed sweep."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the load cannot be simulated")
    (folder / "load.sp").write_text(deck)
    print(f"ngspice -b {folder / 'load.sp'}")
    run = subprocess.run([ngspice, "-b", "load.sp"], cwd=folder, env=env, capture_output=True, text=True)
    rows = re.findall(r"^\d+\s+(\S+)\s+(\S+)\s*$", run.stdout, re.MULTILINE)
    assert len(rows) == 2, f"ngspice printed no sweep of two points:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}"
    currents, voltages = zip(*[(float(current), float(voltage)) for current, voltage in rows])
    print(f"forced {currents} A, pin at {voltages} V")
    return voltages, currents


def load_deck(title, lines):
    # Force the current from vss into the pin, so a load raises the pin above vdd
    return "\n".join([title, *lines, "VDD vdd 0 dc 1.2", "IF 0 pin dc 0",
                      ".control", "set num_threads=1", "set numdgt=12",
                      "dc IF 0 50u 50u", "print v(pin)", ".endc", ".end", ""])


def test_rl_of_ideal_resistor(tmp_path):
    deck = load_deck("330 ohm load at a pin", ["R1 vdd pin 330"])
    (v0, v1), (i0, i1) = run_ngspice(deck, tmp_path)

    # Compare with 1.2 V and 1.2 V + 330 ohm x 50 uA
    assert (v0, v1) == (pytest.approx(1.2, abs=1e-9), pytest.approx(1.2165, abs=1e-9))

    resistance = rl_from_points(v0, v1, i0, i1)
    print(f"RL {resistance:.4f} ohm")
    assert resistance > 0, "current into the pin must read as a positive load"
    assert resistance == pytest.approx(330.0, rel=1e-3)


def test_rl_of_kit_load(tmp_path):
    # Hand figure per segment from the kit's models at res_typ and 27 C:
    # rsh_rppd 260.0 ohm/sq (cornerRES.lib), body width w + 0.006 um (weff in
    # the rppd subcircuit) + 0.006 um (xw of res_rppd), and one head of
    # rzspec / w at each end, rzspec 35e-6 ohm m (resistors_mod.lib)
    sheet_ohm, width_gain_um, rzspec_ohm_m = 260.0, 0.012, 35e-6
    segment = sheet_ohm * cells.LOAD_L / (cells.LOAD_W + width_gain_um) + 2 * rzspec_ohm_m / (cells.LOAD_W * 1e-6)
    hand = cells.LOAD_SEGMENTS * segment

    # Write the load of rppd_array between vdd and the pin, its body on vss
    kit = techmod.kit_path()
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    resistor = Resistor("rppd", w=cells.LOAD_W, l=cells.LOAD_L, segments=cells.LOAD_SEGMENTS)
    nets = {"plus": "vdd", "minus": "pin", "sub": "0"}
    lines = [".lib cornerRES.lib res_typ", ".temp 27"]
    lines += [netlister.device_line(device.name, device, [nets.get(net, net) for net in device.nets])
              for device in resistor.fragment().devices]

    env = dict(os.environ, PDK_ROOT=str(kit.parent), PDK=kit.name)
    (v0, v1), (i0, i1) = run_ngspice(load_deck("rppd load at a pin", lines), tmp_path, env)
    resistance = rl_from_points(v0, v1, i0, i1)
    print(f"RL {resistance:.3f} ohm, hand {hand:.3f} ohm")
    assert resistance == pytest.approx(hand, rel=1e-3)


def test_rl_sense():
    assert rl_from_points(1.2, 1.2165, 0.0, 50e-6) == pytest.approx(330.0)
    assert rl_from_points(1.2165, 1.2, 50e-6, 0.0) == pytest.approx(330.0)


@pytest.mark.parametrize("values, message", [
    ((1.2, 1.2165, 50e-6, 50e-6), "no resistance"),
    ((1.2, math.nan, 0.0, 50e-6), "v1"),
    ((1.2, 1.2165, 0.0, math.nan), "i1"),
    ((None, 1.2165, 0.0, 50e-6), "v0"),
], ids=["equal currents", "NaN voltage", "NaN current", "missing voltage"])
def test_rl_refused(values, message):
    print(f"refused: {message}")
    with pytest.raises(CalibrationError, match=message):
        rl_from_points(*values)


# Gain law over the codes

CODES = 16
STEP_DB = 0.7
BUMP_DB = 0.3


def straight():
    return [6.0 + STEP_DB * code for code in range(CODES)]


def with_bump(code, bump_db):
    gains = straight()
    gains[code] += bump_db
    return gains


def bump_distance(code, bump_db):
    """Distance of a lone bump from the line it pulls: b (1 - 1/n - (j - mean)^2 / Sxx)."""
    mean = (CODES - 1) / 2
    spread = CODES * (CODES ** 2 - 1) / 12
    return abs(bump_db) * (1 - 1 / CODES - (code - mean) ** 2 / spread)


def test_straight_line():
    gains = straight()
    slope, intercept = line_fit(gains)
    print(f"slope {slope:.6f} dB, intercept {intercept:.6f} dB")
    assert (slope, intercept) == (pytest.approx(STEP_DB), pytest.approx(6.0))
    assert line_distance_db(gains) == pytest.approx(0.0, abs=1e-9)
    assert step_min_db(gains) == pytest.approx(STEP_DB)
    assert range_db(gains) == pytest.approx(15 * STEP_DB)


@pytest.mark.parametrize("code", [2, 13])
@pytest.mark.parametrize("bump_db", [BUMP_DB, -BUMP_DB], ids=["bump", "dip"])
def test_bump_from_line(code, bump_db):
    # A bump at code 2 or 13 leaves 0.2546 dB by hand, and its far side is a step of 0.4 dB
    gains = with_bump(code, bump_db)
    expected = bump_distance(code, bump_db)
    print(f"{bump_db:+.1f} dB at code {code}: distance {line_distance_db(gains):.6f} dB, hand {expected:.6f} dB")
    assert line_distance_db(gains) == pytest.approx(expected, abs=1e-9)
    assert line_distance_db(gains[::-1]) == pytest.approx(expected, abs=1e-9)
    assert step_min_db(gains) == pytest.approx(STEP_DB - BUMP_DB)
    assert range_db(gains) == pytest.approx(15 * STEP_DB)


@pytest.mark.parametrize("where", ["first", "last"])
def test_least_step(where):
    steps = [STEP_DB] * (CODES - 1)
    steps[0 if where == "first" else -1] = 0.45
    gains = [6.0]
    for step in steps:
        gains.append(gains[-1] + step)
    print(f"0.45 dB step {where}: least step {step_min_db(gains):.6f} dB")
    assert step_min_db(gains) == pytest.approx(0.45)
    assert step_min_db(gains[::-1]) == pytest.approx(-STEP_DB)


def test_falling_gain_gives_negative_step():
    gains = with_bump(7, BUMP_DB)
    print(f"falling table: least step {step_min_db(gains[::-1]):.6f} dB")
    assert step_min_db(gains[::-1]) == pytest.approx(-(STEP_DB + BUMP_DB))
    assert range_db(gains[::-1]) == pytest.approx(-15 * STEP_DB)


@pytest.mark.parametrize("function", [line_fit, line_distance_db, step_min_db, range_db])
@pytest.mark.parametrize("gains, message", [
    ([6.0, 6.7], "at least 3"),
    ([], "at least 3"),
    ([6.0, math.nan, 7.4], "not a finite number"),
    ([6.0, None, 7.4], "not a number"),
    (None, "not a list"),
], ids=["two codes", "none given", "NaN", "missing gain", "no table"])
def test_gain_table_refused(function, gains, message):
    print(f"{function.__name__}: {message}")
    with pytest.raises(CalibrationError, match=message):
        function(gains)


# Single-pole bandwidth

def test_bandwidth_at_three_db():
    bandwidth = bandwidth_from_droop_hz(3.0103)
    print(f"3.0103 dB: {bandwidth / 1e9:.6f} GHz")
    assert bandwidth == pytest.approx(2e9, rel=1e-5)
    assert bandwidth_from_droop_hz(3.0103, f_hz=1e9) == pytest.approx(1e9, rel=1e-5)


def test_bandwidth_factor_of_two():
    # |H(f)|^2 = 1 / (1 + (f/fp)^2): fp = f/2 droops by 10 log10(5), fp = 2 f by 10 log10(1.25)
    half = bandwidth_from_droop_hz(10 * math.log10(5))
    double = bandwidth_from_droop_hz(10 * math.log10(1.25))
    print(f"half {half / 1e9:.6f} GHz, double {double / 1e9:.6f} GHz")
    assert half == pytest.approx(1e9, rel=1e-12)
    assert double == pytest.approx(4e9, rel=1e-12)


def test_bandwidth_without_droop():
    assert bandwidth_from_droop_hz(0.0) == math.inf
    assert bandwidth_from_droop_hz(-0.2) == math.inf


@pytest.mark.parametrize("droop, f_hz", [(math.nan, 2e9), (None, 2e9), (3.0, 0.0)], ids=["NaN", "missing", "zero f"])
def test_bandwidth_refused(droop, f_hz):
    with pytest.raises(CalibrationError):
        bandwidth_from_droop_hz(droop, f_hz)
