# Wire resistance read from an extracted netlist

import pytest

from doltile import extracted


def test_series_and_parallel():
    print("10 ohm in series with two 20 ohm in parallel is 20 ohm")
    elements = [("a", "m", 10.0), ("m", "b", 20.0), ("m", "b", 20.0)]
    assert extracted.effective(elements, "a", "b") == pytest.approx(20.0)
    assert extracted.effective(elements, "b", "a") == pytest.approx(20.0)


def test_bridge_against_hand_figure():
    # Unbalanced Wheatstone bridge: 1, 2 on top, 3, 4 below, 5 across
    elements = [("a", "c", 1.0), ("c", "b", 2.0), ("a", "d", 3.0), ("d", "b", 4.0), ("c", "d", 5.0)]
    # Nodal equations in fractions, 1 A into a with b grounded, give Va = 155/74 V
    assert extracted.effective(elements, "a", "b") == pytest.approx(155 / 74, rel=1e-9)
    # Without the bridge arm it is 3 ohm in parallel with 7 ohm
    assert extracted.effective(elements[:4], "a", "b") == pytest.approx(2.1, rel=1e-9)


def test_a_stray_island_does_not_matter():
    elements = [("a", "b", 7.0), ("x", "y", 3.0)]
    assert extracted.effective(elements, "a", "b") == pytest.approx(7.0)


@pytest.mark.parametrize("elements, first, second, message", [
    ([("a", "b", 1.0)], "a", "z", "in no resistor"),
    ([("a", "b", 1.0), ("c", "d", 1.0)], "a", "d", "not joined"),
    ([("a", "b", 0.0)], "a", "b", "0.0 ohm"),
])
def test_refused(elements, first, second, message):
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.effective(elements, first, second)


def test_netlist_read(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b\nRw0 a a__x1 3.5\nRw1 a__x1 a__x2 1.2k\nX0 a__x2 b b b sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    elements = extracted.resistors(path)
    assert elements == [("a", "a__x1", 3.5), ("a__x1", "a__x2", 1200.0)]
    assert extracted.net_of("a__x2") == "a" and extracted.net_of("vss") == "vss"
    assert extracted.effective(extracted.net_resistors(elements, "a"), "a", "a__x2") == pytest.approx(1203.5)


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="no such"):
        extracted.resistors(tmp_path / "absent.spice")


@pytest.mark.parametrize("text, message", [
    ("Rw0 a b\n", "two nodes and a value"),
    ("Rw0 a b three\n", "not a number"),
    ("C0 a b 1f\n", "no resistor lines"),
])
def test_garbled_netlist_refused(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.resistors(path)


def test_capacitance_by_net(tmp_path):
    print("2 fF and 3 fF from a to vss, 0.5 fF from a piece of a to b, a capacitor inside a left out")
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b vss\nC0 a vss 2f\nC1 a__x1 vss 3e-15\nC2 a__x1 b 0.5f\n"
                    "C3 a a__x1 9f\nRw0 a a__x1 1.0\n.ends\n")
    totals, pairs = extracted.capacitance(path)
    assert totals["a"] == pytest.approx(5.5)
    assert totals["b"] == pytest.approx(0.5)
    assert totals["vss"] == pytest.approx(5.0)
    assert pairs[("a", "b")] == pairs[("b", "a")] == pytest.approx(0.5)
    assert ("a", "a") not in pairs


def test_capacitance_of_a_missing_netlist_refused(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="no such"):
        extracted.capacitance(tmp_path / "absent.spice")


@pytest.mark.parametrize("text, message", [
    ("C0 a b\n", "two nodes and a value"),
    ("C0 a b two\n", "not a number"),
    ("Rw0 a b 1.0\n", "no capacitor between two nets"),
])
def test_garbled_capacitance_refused(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.capacitance(path)
