import pytest

from bagrel.cli import main
from bagrel.coupling import FLOOR, Row, couplings, farads, mirror_table, worst
from bagrel.spice import ROOT

CASES = ROOT / "tests/cases"
FEMTO = 1e-15


def row(value, mirror_value, node="lp", other="clk", mirror="ln"):
    return Row(node, other, mirror, other, value, mirror_value)


def run(capsys, *argv):
    code = main(["coupling", *map(str, argv)])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def table_rows(out):
    rules = [index for index, line in enumerate(out) if line.startswith("=")]
    return out[rules[1] + 1: rules[2]]


def test_hand_sum_of_three_capacitors():
    found = couplings(CASES / "coupling_hand_sum.spice")
    assert found.between("lp", "clk") == pytest.approx(0.4e-15 + 0.35e-15 + 0.25e-15, rel=1e-12)
    assert found.between("clk", "lp") == found.between("lp", "clk")
    assert found.between("ln", "clk") == pytest.approx(1e-15, rel=1e-12)
    assert found.between("lp", "ln") == pytest.approx(3e-15, rel=1e-12)
    assert found.between("xp", "qb") == 0.0


def test_mirrored_case_passes_with_every_pair_equal(capsys):
    code, out, _ = run(capsys, CASES / "coupling_mirrored.spice")
    assert code == 0
    statuses = [line.split()[-1] for line in table_rows(out)]
    assert len(statuses) == 24 and set(statuses) == {"ok"}


@pytest.mark.parametrize("case, code, status", [("coupling_past.spice", 1, "FAIL"),
                                                ("coupling_inside.spice", 0, "ok")])
def test_netlist_at_the_limit(capsys, case, code, status):
    found, out, _ = run(capsys, CASES / case)
    assert found == code
    line = next(line for line in out if line.startswith("lp to clk "))
    assert line.split()[-1] == status
    assert out[-1].startswith("worst: lp to clk against ln to clk")


@pytest.mark.parametrize("step, status", [(1.001, "FAIL"), (0.999, "ok")])
@pytest.mark.parametrize("side", [1, -1])
def test_pair_at_the_limit_in_both_orders(step, status, side):
    ratio = (200 + step) / (200 - step)
    values = (ratio * FEMTO, FEMTO)[::side]
    checked = row(*values)
    assert abs(checked.difference) == pytest.approx(step)
    assert checked.status(1.0) == status


def test_limit_option_moves_the_bar(capsys):
    assert run(capsys, CASES / "coupling_past.spice", "--limit", "1.1")[0] == 0


def test_worst_pair_in_either_order():
    small = row(1.004 * FEMTO, FEMTO)
    large = row(FEMTO, 1.03 * FEMTO, node="q", other="vss", mirror="qb")
    assert worst([small, large], 1.0) is large
    assert worst([large, small], 1.0) is large


def test_worst_pair_leaves_the_floor_out():
    tiny = row(0.2 * FLOOR, 0.9 * FLOOR)
    counted = row(FEMTO, 1.002 * FEMTO)
    assert worst([tiny, counted], 1.0) is counted
    assert worst([counted, tiny], 1.0) is counted
    assert worst([tiny], 1.0) is None


@pytest.mark.parametrize("scale, status", [(0.99, "floor"), (1.01, "FAIL")])
def test_floor_at_its_limit(scale, status):
    assert row(scale * FLOOR, 0.5 * FLOOR).status(1.0) == status


def test_zero_on_both_sides_is_an_equal_pair():
    assert row(0.0, 0.0).difference == 0.0
    assert row(0.0, 0.0).status(1.0) == "ok"


@pytest.mark.parametrize("values", [(0.0, 0.1 * FLOOR), (2 * FEMTO, 0.0)])
def test_coupling_on_one_side_only_fails(values):
    assert row(*values).status(1.0) == "one side"


def test_one_sided_netlist_fails(capsys, tmp_path):
    text = (CASES / "coupling_mirrored.spice").read_text()
    path = tmp_path / "one_side.spice"
    path.write_text(text.replace("Cw1 clkb lp 2e-15\n", ""))
    code, out, err = run(capsys, path)
    assert code == 1
    assert next(line for line in out if line.startswith("lp to clkb ")).endswith("one side")
    assert "fail" in err


def test_netlist_without_the_mirror_node_fails(capsys):
    code, _, err = run(capsys, CASES / "coupling_no_mirror.spice")
    assert code == 1
    assert "no net qb" in err


def test_netlist_without_an_other_net_fails():
    found = couplings(CASES / "coupling_mirrored.spice")
    with pytest.raises(ValueError, match="no net vbn"):
        mirror_table(found, others=("clk", "vbn"))


def test_garbled_capacitor_line_fails(capsys):
    code, _, err = run(capsys, CASES / "coupling_garbled.spice")
    assert code == 1
    assert "coupling_garbled.spice:12" in err and "l.8e-15" in err


def test_missing_netlist_fails(capsys, tmp_path):
    code, out, err = run(capsys, tmp_path / "flash4_latch.spice")
    assert code == 1
    assert not out
    assert "no such netlist" in err


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[: text.index(".ends")], "no .ends"),
    (lambda text: text.replace("Cw3 vss lp 1.8e-15", "Cw3 vss lp 1.8e-15 m=2"), "name, two nets and a value"),
    (lambda text: text.replace("Cw3 vss lp", "Cw2 vss lp"), "appears twice"),
    (lambda text: text.replace("Cw3 vss lp", "Cw3 lp lp"), "both ends"),
    (lambda text: text.replace("X0 ", "R0 "), "unexpected line"),
    (lambda text: text + ".subckt other a b\n.ends other\n", "a second .subckt"),
    (lambda text: "Cw99 lp clk 1e-15\n" + text, "outside the subcircuit"),
    (lambda text: "", "no .subckt"),
])
def test_unexpected_netlist_forms_fail(tmp_path, edit, message):
    path = tmp_path / "edited.spice"
    path.write_text(edit((CASES / "coupling_mirrored.spice").read_text()))
    with pytest.raises(ValueError, match=message):
        couplings(path)


@pytest.mark.parametrize("token, value", [("1.61122e-15", 1.61122e-15), ("1.6f", 1.6e-15), ("1.6fF", 1.6e-15),
                                          ("0.3p", 0.3e-12), ("2F", 2e-15), (".5e-15", 0.5e-15)])
def test_capacitance_forms(token, value):
    assert farads(token, "here") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("token", ["1e-15F", "1.6x", "1.6meg", "l.6e-15", "-1e-15", "1.6e-15e", ""])
def test_capacitance_forms_that_fail(token):
    with pytest.raises(ValueError):
        farads(token, "here")


def test_netlist_with_every_pair_below_the_floor_fails(capsys, tmp_path):
    text = (CASES / "coupling_mirrored.spice").read_text()
    path = tmp_path / "tiny.spice"
    path.write_text(text.replace("e-15", "e-18").replace("e-16", "e-19"))
    code, out, err = run(capsys, path)
    assert code == 1
    # the pairs between pairs without any coupling are zero on both sides, which compares nothing
    assert set(line.split()[-1] for line in table_rows(out)) == {"floor", "ok"}
    assert "nothing was compared" in err


def test_negative_limit_fails(capsys):
    code, _, err = run(capsys, CASES / "coupling_mirrored.spice", "--limit", "-1")
    assert code == 1
    assert "negative" in err


def test_table_states_the_floor(capsys):
    _, out, _ = run(capsys, CASES / "coupling_mirrored.spice")
    assert any("below 0.01 fF is printed as floor and not held to the limit" in line for line in out)


def test_a_regenerating_node_against_the_latch_output_is_compared_with_its_mirror(capsys, tmp_path):
    path = tmp_path / "crossed.spice"
    path.write_text((CASES / "coupling_mirrored.spice").read_text().replace("Cw34 ln qb 9e-16", "Cw34 ln qb 8e-16"))
    code, out, _ = run(capsys, path)
    assert code == 1
    assert any(line.split() == ["lp", "to", "q", "0.90000", "ln", "to", "qb", "0.80000", "+11.76", "%", "FAIL"]
               for line in out)
