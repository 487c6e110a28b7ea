import json
import math

import pytest

from bagrel import ladder
from bagrel.circuits import Capacitor, Resistor
from bagrel.circuits.ladder import JUNCTIONS, ladder_cell
from bagrel.corners import Corner, load_corners
from bagrel.netlist import netlist_text
from bagrel.preamp import Strip
from bagrel.sizing import load_sizing
from bagrel.spice import ROOT

SIZING = ROOT / "design/flash4.sizing.json"
TYPICAL = load_corners()[0]


def unit_for(ohm, strip, strips=1):
    return (strips * ohm - strip.head) / strip.per_um


# the ladder cell
def sizes(**change):
    ladder_sizes = json.loads(SIZING.read_text())["ladder"]
    for name, size in change.items():
        ladder_sizes[name] = dict(ladder_sizes[name], **size)
    return ladder_sizes


def segments(cell):
    return [device for device in cell.devices if device.name.startswith("rseg")]


def test_sixteen_segments_in_series_with_ends_from_the_end_size():
    ladder_sizes = sizes()
    found = segments(ladder_cell(ladder_sizes))
    assert len(found) == 16
    nets = ["refbot", *JUNCTIONS, "reftop"]
    for index, device in enumerate(found):
        assert (device.first, device.second, device.body) == (nets[index], nets[index + 1], "vss")
        size = ladder_sizes["end"] if index in (0, 15) else ladder_sizes["unit"]
        assert (device.width, device.length) == (size["w"], size["l"])


def test_dummies_sit_on_vss():
    dummies = [device for device in ladder_cell(sizes()).devices if device.name.startswith("rdummy")]
    assert len(dummies) == 2
    assert all(device.terminals == ("vss", "vss", "vss") for device in dummies)


def test_bypass_only_at_refbot_and_reftop():
    capacitors = [device for device in ladder_cell(sizes()).devices if isinstance(device, Capacitor)]
    assert sorted(device.first for device in capacitors) == ["refbot", "reftop"]
    assert all(device.second == "vss" for device in capacitors)
    assert not any(net in JUNCTIONS for device in capacitors for net in device.terminals)


def test_two_strips_a_segment():
    found = segments(ladder_cell(sizes(unit={"strips": 2}, end={"strips": 2})))
    assert len(found) == 32
    pairs = {}
    for device in found:
        pairs.setdefault((device.first, device.second), []).append(device)
    assert len(pairs) == 16 and all(len(strips) == 2 for strips in pairs.values())
    assert all(isinstance(device, Resistor) for device in found)


def test_committed_ladder_netlist_is_the_written_one():
    text = netlist_text(ladder_cell(load_sizing(SIZING)["ladder"]))
    assert (ROOT / "cells/flash4_ladder.spice").read_text() == text


GARBLED = [
    (lambda sizing: sizing.pop("ladder"), "no section ladder"),
    (lambda sizing: sizing["ladder"]["unit"].update(l=-2.05), "not positive"),
    (lambda sizing: sizing["ladder"]["end"].update(strips=1.5), "not a whole number"),
    (lambda sizing: sizing["ladder"]["bypass"].update(w=0.9), "below the mim_m3_2 minimum"),
]


@pytest.mark.parametrize("change, message", GARBLED)
def test_garbled_ladder_sizing_fails(tmp_path, change, message):
    sizing = json.loads(SIZING.read_text())
    change(sizing)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(ValueError, match=message):
        load_sizing(path)


# the strip
def test_strip_at_tt_against_the_kit_model(measured):
    width = ladder.WIDTH - 0.001
    temperature = 1 + 0.514e-3 * (27 - 30) + 0.122e-5 * (27 - 30) ** 2
    per_um = 325 / width * temperature
    head = 0.247 * per_um + 345.83 / (width + 0.1558)
    strip = measured["tt"]
    assert strip.per_um == pytest.approx(per_um, rel=2e-3)
    assert strip.head == pytest.approx(head, rel=2e-3)


def test_crossings_scale_the_strip_by_the_corner_factor(measured):
    typical = measured["tt"].resistance(2.05)
    assert measured["ss_cold_res_low"].resistance(2.05) / typical == pytest.approx(0.83, abs=0.02)
    assert measured["ff_hot_res_high"].resistance(2.05) / typical == pytest.approx(1.2, abs=0.02)


def test_strip_on_nokit_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        ladder.measure_strip(Corner("nokit", "nokit", 1.8, 27.0), tmp_path)


@pytest.mark.parametrize("printed, message", [("i(vshort) = 1e-3\n", "no i\\(vlong\\)"),
                                              ("i(vshort) = 1e-3\ni(vlong) = 2e-3\n", "not both positive")])
def test_garbled_strip_run_fails(tmp_path, monkeypatch, printed, message):
    monkeypatch.setattr(ladder, "run_ngspice", lambda folder, text: printed)
    with pytest.raises(RuntimeError, match=message):
        ladder.measure_strip(TYPICAL, tmp_path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.toml"):
        ladder.ladder_corners(tmp_path / "absent.toml")


# end length
@pytest.mark.parametrize("strips", [1, 2])
@pytest.mark.parametrize("past", [False, True])
def test_end_length_just_either_side_of_the_minimum(measured, strips, past):
    strip = measured["tt"]
    shortest = 0.5 + strips * 200 / strip.per_um
    unit = shortest + (-1e-3 if past else 1e-3)
    if past:
        with pytest.raises(ValueError, match="under the res_high_po minimum"):
            ladder.end_length(unit, strip, strips=strips)
    else:
        assert ladder.end_length(unit, strip, strips=strips) == pytest.approx(0.501)


def test_end_segment_with_its_source_equals_a_unit(measured):
    strip = measured["tt"]
    unit = unit_for(750, strip, strips=2)
    end = ladder.end_length(unit, strip, strips=2)
    unit_ohm, end_ohm = ladder.segment_ohms(unit, end, strip, strips=2)
    assert unit_ohm == pytest.approx(750)
    assert end_ohm + 200 == pytest.approx(750)


@pytest.mark.parametrize("call, message", [
    (lambda strip: ladder.end_length(-2.05, strip), "must be positive"),
    (lambda strip: ladder.end_length(2.05, strip, strips=1.5), "whole number"),
    (lambda strip: ladder.end_length(2.05, Strip(load_corners()[1], strip.head, strip.per_um)), "nominal"),
])
def test_garbled_end_length_input_fails(measured, call, message):
    with pytest.raises(ValueError, match=message):
        call(measured["tt"])


# thresholds
def test_compensated_ends_leave_no_error():
    errors = ladder.threshold_errors(750.0, 550.0)
    assert len(errors) == 15
    assert max(abs(errors)) < 0.05


def test_uncompensated_ends_shrink_the_span():
    errors = ladder.threshold_errors(750.0, 750.0)
    expected = 525 * 400 / (16 * 750 + 400)
    assert errors[0] == pytest.approx(expected, rel=0.01)
    assert errors[14] == pytest.approx(-expected, rel=0.01)


def test_corner_factor_residual_against_the_hand_formula():
    c, unit = 0.83, 750.0
    end_with_source = c * (unit - 200) + 200
    expected = 525 * (1 - 16 * c * unit / (14 * c * unit + 2 * end_with_source))
    errors = ladder.threshold_errors(c * unit, c * (unit - 200))
    assert errors[0] == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(3.56, abs=0.01)


def test_even_thresholds_sit_between_their_neighbours():
    errors = ladder.threshold_errors(700.0, 700.0, source_ohm=300.0)
    for k in range(2, 15, 2):
        assert errors[k - 1] == pytest.approx((errors[k - 2] + errors[k]) / 2)


def test_taps_of_a_plain_divider():
    taps = ladder.tap_voltages(1000.0, 1000.0, source_ohm=0.0)
    assert taps == pytest.approx([0.8 + i * 0.6 / 16 for i in range(1, 16)])


def test_current_at_nominal():
    assert ladder.ladder_current(750.0, 550.0) == pytest.approx(0.6 / 12000)


@pytest.mark.parametrize("call", [
    lambda: ladder.threshold_errors(-750.0, 550.0),
    lambda: ladder.threshold_errors(750.0, 0.0),
    lambda: ladder.tap_voltages(750.0, 550.0, source_ohm=-200.0),
    lambda: ladder.tap_voltages(750.0, 550.0, top=0.8, bottom=1.4),
    lambda: ladder.ladder_current(750.0, -550.0),
])
def test_garbled_resistance_or_reference_fails(call):
    with pytest.raises(ValueError):
        call()


@pytest.mark.parametrize("order", [1, -1])
def test_worst_threshold_in_either_order(order):
    errors = [0.5, -3.0, 2.0, 0.1][::order]
    assert ladder.worst_threshold(errors) == (-3.0, 2 if order == 1 else 3)


def test_worst_threshold_takes_the_first_of_equal_ones():
    assert ladder.worst_threshold([1.0, -2.0, 2.0]) == (-2.0, 2)


def test_worst_threshold_of_nothing_fails():
    with pytest.raises(ValueError, match="no threshold errors"):
        ladder.worst_threshold([])


def test_residuals_at_every_corner_and_crossing(measured):
    strip = measured["tt"]
    unit = unit_for(750, strip)
    ohms = ladder.corner_ohms(unit, ladder.end_length(unit, strip), measured)
    found = ladder.residuals(ohms)
    assert list(found) == ["tt", "ss", "ff", "ss_cold_res_low", "ff_hot_res_high"]
    assert abs(found["tt"][0]) < 0.05
    for name in ("ss", "ff", "ss_cold_res_low", "ff_hot_res_high"):
        error, k = found[name]
        assert k == 1 and 2.5 < abs(error) < 4.5
    assert found["ff"][0] > 0 > found["ss"][0]
    currents = {name: ladder.ladder_current(*pair) for name, pair in ohms.items()}
    assert currents["tt"] == pytest.approx(50e-6, rel=1e-3)
    assert currents["ss"] < currents["tt"] < currents["ff"]


def test_missing_corner_fails(measured):
    partial = {name: strip for name, strip in measured.items() if name != "ff"}
    with pytest.raises(ValueError, match="no strip measured at ff"):
        ladder.corner_ohms(2.05, 1.18, partial)


# mismatch
def test_mismatch_of_a_750_ohm_unit(measured):
    strip = measured["tt"]
    sigma = ladder.mismatch_offset_mv(unit_for(750, strip), 1, strip)
    assert len(sigma) == 15
    for k in (1, 7, 9, 15):
        assert sigma[k - 1] == pytest.approx(0.9, abs=0.1)
    assert sigma[7] == pytest.approx(0.0, abs=1e-9)
    assert list(sigma) == pytest.approx(list(sigma[::-1]))


def test_mismatch_at_t1_against_a_direct_sum(measured):
    strip = measured["tt"]
    unit = unit_for(750, strip)
    end = ladder.end_length(unit, strip)
    head = 345.83 / (ladder.WIDTH - 0.001 + 0.1558)

    def ohm_sigma(length):
        body = strip.resistance(length) - head
        return math.hypot(body * 0.0206 / math.sqrt(1.41 * length), head * 0.063 / math.sqrt(1.41))

    # T_1 = V_1 - V_15 moves by 1/8 of a unit's error for an inner segment and 14/16 for an end
    scale = 0.6 / (16 * 750)
    expected = 1e3 * scale * math.sqrt(14 * (ohm_sigma(unit) / 8) ** 2 + 2 * (14 / 16 * ohm_sigma(end)) ** 2)
    assert ladder.mismatch_offset_mv(unit, 1, strip)[0] == pytest.approx(expected, rel=0.01)


def test_parallel_strips_lower_the_mismatch(measured):
    strip = measured["tt"]
    single = ladder.mismatch_offset_mv(unit_for(750, strip), 1, strip)
    double = ladder.mismatch_offset_mv(unit_for(750, strip, strips=2), 2, strip)
    assert all(double[k] < single[k] for k in range(15) if k != 7)


def test_garbled_mismatch_input_fails(measured):
    with pytest.raises(ValueError, match="whole number"):
        ladder.mismatch_offset_mv(2.05, 0, measured["tt"])
    with pytest.raises(ValueError, match="nominal"):
        ladder.mismatch_offset_mv(2.05, 1, measured["ss"])
