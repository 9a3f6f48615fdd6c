import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.holsi_model import (  # noqa: E402
    SLOTS, SWEEP_POINTS, Corner, Curve, Model, ModelError, Parameters, build_model, constant, at_tester, fit_ekv,
    inl_difference, injection_path, margins, mismatch_sample, net_probes, offset_from_ratio, offset_ratio, read_table,
    saturation_margin, secant_gm_over_id, slope_gm_over_id, transistor_sweep,
)
from model.linearity import endpoint_fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UNIT = 1e-6
THERMAL_VOLTAGE = 0.025852
SLOPE = 1.3
SPECIFIC = 0.5e-6


def ekv_curve(squares=100.0):
    """gm/Id of an EKV device of the given W/L, as the model reads it at a few currents."""
    currents = np.geomspace(1e-8, 1e-3, 41)
    root = np.sqrt(currents / (SPECIFIC * squares))
    return Curve(currents, -np.expm1(-root) / root / (SLOPE * THERMAL_VOLTAGE))


def chain(weights=None, mirror_out=0.0, pulser_out=0.0, mirror_in=None):
    """A model with ten mirror inputs and W/L of 100 on every device."""
    weights = UNIT * 2.0 ** np.arange(8) if weights is None else np.asarray(weights)
    return Model(
        pedestal=UNIT, weights=weights, x_per_ampere=0.0, unit_conductance=0.0,
        mirror_offsets_in=np.zeros(10) if mirror_in is None else np.asarray(mirror_in),
        mirror_offset_out=mirror_out, mirror_ratio=0.1, mirror_gm_over_id=ekv_curve(1000.0),
        pulser_offset_in=0.0, pulser_offset_out=pulser_out, pulser_ratio=1.0, pulser_gm_over_id=ekv_curve(),
        thermal_voltage=THERMAL_VOLTAGE)


def test_ideal_weights_give_no_inl():
    result = chain().linearity()
    assert np.max(np.abs(result.inl)) < 1e-9
    assert np.max(np.abs(result.dnl)) < 1e-9
    assert result.lsb == pytest.approx(UNIT / 10, rel=1e-9)


def test_one_weight_off_gives_known_inl_and_dnl():
    weights = UNIT * 2.0 ** np.arange(8)
    weights[7] += 0.5 * UNIT
    result = chain(weights).linearity()
    lsb = 255.5 / 255
    assert result.inl[127] == pytest.approx(127 * (1 / lsb - 1), abs=1e-6)
    assert result.inl[128] == pytest.approx((128.5 - 128 * lsb) / lsb, abs=1e-6)
    assert result.dnl[127] == pytest.approx(1.5 / lsb - 1, abs=1e-6)
    assert abs(result.worst_inl) == pytest.approx(127 * (1 - 1 / lsb), abs=1e-6)
    assert result.worst_dnl == pytest.approx(1.5 / lsb - 1, abs=1e-6)


def test_worst_of_two_weights_in_both_orders():
    def worst_of(error6, error7):
        weights = UNIT * 2.0 ** np.arange(8)
        weights[6] += error6 * UNIT
        weights[7] += error7 * UNIT
        return chain(weights).linearity()

    lsb = 255.8 / 255
    first, second = worst_of(0.6, 0.2), worst_of(0.2, 0.6)
    assert abs(first.worst_inl) == pytest.approx((64.6 - 64 * lsb) / lsb, abs=1e-6)
    assert int(np.argmax(np.abs(first.inl))) in (64, 191)
    assert abs(second.worst_inl) == pytest.approx((128.6 - 128 * lsb) / lsb, abs=1e-6)
    assert int(np.argmax(np.abs(second.inl))) in (127, 128)


def test_difference_is_signed_in_both_orders():
    low, high = np.array([0.1, -0.3, 0.2]), np.array([0.5, -0.1, 0.0])
    assert inl_difference(low, high) == pytest.approx(-0.2)
    assert inl_difference(high, low) == pytest.approx(0.2)


def test_offset_ratio_against_hand_values():
    # a 1 mV weaker output device at gm/Id of 20 / V keeps exp(-0.02) of the current
    assert offset_ratio(20.0, [0.0], 1e-3) == pytest.approx(math.exp(-0.02), rel=1e-12)
    assert offset_ratio(20.0, [0.0], -1e-3) == pytest.approx(math.exp(0.02), rel=1e-12)
    assert offset_ratio(10.0, [1e-3], 0.0) == pytest.approx(math.exp(0.01), rel=1e-12)


def test_input_offsets_average_out_to_second_order():
    offsets = np.array([-2e-3, 2e-3] * 5)
    assert offset_ratio(25.0, offsets, 0.0) == pytest.approx(1 / math.cosh(0.05), rel=1e-12)


def test_offset_ratio_per_pixel():
    ratio = offset_ratio(np.array([20.0, 20.0]), np.zeros((10, 2)), np.array([1e-3, -1e-3]))
    assert ratio == pytest.approx([math.exp(-0.02), math.exp(0.02)], rel=1e-12)


def test_curve_passes_its_knots_and_holds_its_ends():
    currents = np.array([1e-6, 4e-6, 2e-6, 8e-6])
    curve = Curve(currents, 3.0 + 2.0 * np.log(currents / 1e-6))
    assert curve(currents) == pytest.approx(3.0 + 2.0 * np.log(currents / 1e-6), abs=1e-12)
    # a straight line in ln(I) comes out exactly between the knots
    assert curve(3e-6) == pytest.approx(3.0 + 2.0 * math.log(3), abs=1e-12)
    assert curve(1e-7) == pytest.approx(3.0)
    assert curve(1e-4) == pytest.approx(3.0 + 2.0 * math.log(8))
    assert constant(0.25)(np.array([1e-9, 1.0])) == pytest.approx([0.25, 0.25])
    assert curve.scaled(2.0)(3e-6) == pytest.approx(2 * (3.0 + 2.0 * math.log(3)), abs=1e-12)
    with pytest.raises(ModelError):
        Curve([1e-6, 1e-6], [1.0, 2.0])


def test_offset_with_falling_gm_over_id_gives_known_bow():
    # gm/Id falls by 2 / V per e-fold of current, so a 1 mV weaker output device gains
    # exp(-1e-3 (20 - 2 ln(I / 1 uA))) over the codes; the endpoint INL follows by hand
    currents = np.geomspace(1e-7, 1e-3, 9)
    model = chain(mirror_out=1e-3)
    model.mirror_gm_over_id = Curve(currents, 20.0 - 2.0 * np.log(currents / UNIT))
    model.pulser_gm_over_id = constant(20.0)
    column = UNIT * (1 + np.arange(256))
    current = column * np.exp(-1e-3 * (20.0 - 2.0 * np.log(column / UNIT)))
    lsb = (current[-1] - current[0]) / 255
    expected = (current - current[0] - lsb * np.arange(256)) / lsb
    inl = model.linearity().inl
    assert inl == pytest.approx(expected, abs=1e-9)
    assert inl[100] < -0.1


def test_bow_follows_the_offset_sign():
    up = chain(mirror_out=1e-3).linearity().worst_inl
    down = chain(mirror_out=-1e-3).linearity().worst_inl
    assert abs(up) > 0.01 and abs(down) > 0.01
    assert np.sign(up) == -np.sign(down)


def test_fit_recovers_slope_and_specific_current():
    currents = np.geomspace(1e-8, 3e-5, 9)
    sizes = np.full(currents.size, 100.0)
    root = np.sqrt(currents / (SPECIFIC * 100))
    gm = currents * -np.expm1(-root) / root / (SLOPE * THERMAL_VOLTAGE)
    slope, specific = fit_ekv(currents, gm, sizes, THERMAL_VOLTAGE)
    assert slope == pytest.approx(SLOPE, rel=1e-4)
    assert specific == pytest.approx(SPECIFIC, rel=1e-3)


def ekv_gate(current, squares=100.0):
    """Gate voltage over threshold that carries current in an EKV device of the given W/L."""
    root = np.sqrt(np.asarray(current, dtype=float) / (SPECIFIC * squares))
    return 2 * SLOPE * THERMAL_VOLTAGE * np.log(np.expm1(root))


def ekv_gm_over_id(current, squares=100.0):
    root = np.sqrt(np.asarray(current, dtype=float) / (SPECIFIC * squares))
    return -np.expm1(-root) / root / (SLOPE * THERMAL_VOLTAGE)


def parameters(**changes):
    """Net readings of an ideal 10:1 mirror of EKV units and a 1:1 pulser pair, W/L of 100 each."""
    currents = UNIT * np.array([1, 2, 3, 5, 9, 17, 33, 65, 129, 256, 0.5])
    mirror = currents / 10
    values = {
        "temperature": 300.0, "column": currents, "x": np.full(SLOTS, 1.2), "mid": mirror, "front": mirror,
        "ground": np.full(SLOTS, 0.01), "supply": np.full(SLOTS, 1.8),
        "mirror_gate": 0.01 + 0.45 + ekv_gate(mirror), "mirror_drain_in": np.full(SLOTS, 0.16),
        "mirror_drain_out": np.full(SLOTS, 0.17), "pulser_gate": 1.8 - 0.6 - ekv_gate(mirror),
        "pulser_drain_in": np.full(SLOTS, 1.55), "pulser_drain_out": np.full(SLOTS, 1.5),
        "unit_source_gm": 1e-5, "unit_source_gds": 1e-8, "unit_source_id": 1e-6,
        "unit_cascode_gm": 1e-5, "unit_cascode_gds": 1e-7, "mirror_inputs": 10, "mirror_in_squares": 100.0,
        "mirror_out_squares": 100.0, "pulser_in_squares": 100.0, "pulser_out_squares": 100.0,
    }
    values.update(changes)
    return values


def test_parameters_build_a_linear_model():
    model = build_model(Parameters.from_dict(parameters()))
    assert model.noise_fit["slope"]["mirror_out"] == pytest.approx(SLOPE, rel=2e-2)
    assert model.mirror_offset_out == pytest.approx(0.0, abs=1e-12)
    assert model.pulser_offset_out == pytest.approx(0.0, abs=1e-12)
    assert model.gain_ratio() == pytest.approx(0.5, rel=1e-9)
    assert model.pixel_current([255])[0] == pytest.approx(256 * UNIT / 10, rel=1e-9)
    assert np.max(np.abs(model.linearity().inl)) < 1e-6


def test_missing_parameter_is_rejected():
    values = parameters()
    del values["mirror_gate"]
    with pytest.raises(ModelError, match="missing parameter mirror_gate"):
        Parameters.from_dict(values)


def test_garbled_parameter_is_rejected():
    with pytest.raises(ModelError, match="not a number"):
        Parameters.from_dict(parameters(pulser_gate="0.4m"))
    with pytest.raises(ModelError, match="not finite"):
        Parameters.from_dict(parameters(x=np.full(SLOTS, np.nan)))
    with pytest.raises(ModelError, match="slots"):
        Parameters.from_dict(parameters(column=np.ones(SLOTS - 1)))


def test_non_positive_weight_is_rejected():
    currents = parameters()["column"].copy()
    currents[4] = currents[0]
    with pytest.raises(ModelError, match="bit 3 has no positive weight"):
        build_model(Parameters.from_dict(parameters(column=currents)))


PROBES = [("column", "i(vcol_last)"), ("x", "v(x)")]


def test_table_is_read_by_probe():
    table = read_table(CASES / "model_slots_good.txt", PROBES)
    assert table["column"] == pytest.approx([1e-6, 3e-6])
    assert table["x"] == pytest.approx([1.2, 1.2001])


@pytest.mark.parametrize("name", ["model_slots_garbled.txt", "model_slots_short.txt", "absent.txt"])
def test_bad_table_is_rejected(name):
    with pytest.raises(ModelError):
        read_table(CASES / name, PROBES)


def test_model_and_fit_agree_on_a_bow():
    model = chain(mirror_out=2e-3, pulser_out=-1e-3)
    direct = endpoint_fit(model.pixel_current())
    assert direct.worst_inl == pytest.approx(model.linearity().worst_inl)


def test_header_must_say_whether_mismatch_is_on():
    assert mismatch_sample("* nokit\n.param MC_MM_SWITCH=1\n")
    assert not mismatch_sample(".param MC_MM_SWITCH=0\n")
    with pytest.raises(ModelError, match="MC_MM_SWITCH"):
        mismatch_sample(".option seed=1\n")


def test_sweep_needs_every_slot(tmp_path):
    # four readings a slot, the last one settled, the one before it 0.01 of a step off;
    # slot 0 (low gain) reads 7 and must not enter the sweep
    slots = np.arange(SWEEP_POINTS) / 4
    front = 1e-7 * np.floor(slots - 1.25).clip(0)
    front[:5] = 7e-7
    front[3::4] += 1e-9
    result, settling = transistor_sweep({"front": front}, tmp_path)
    assert result.lsb == pytest.approx(1e-7)
    assert result.offset == pytest.approx(0.0)
    assert np.max(np.abs(result.inl)) < 1e-9
    assert settling == pytest.approx(0.01)
    with pytest.raises(ModelError, match="points"):
        transistor_sweep({"front": front[:-1]}, tmp_path)


def test_tester_scales_each_pair_by_its_own_gm_over_id():
    # code 191 against code 255: ln(4/3) over the gate step gives gm/Id
    low = {"column": 3e-6, "mid": 3e-7, "ground": 0.01, "supply": 1.8, "mirror_gate": 0.5, "pulser_gate": 1.2}
    high = low | {"column": 4e-6, "mid": 4e-7, "mirror_gate": 0.5 + math.log(4 / 3) / 20,
                  "pulser_gate": 1.2 - math.log(4 / 3) / 15}
    assert secant_gm_over_id(low, high) == pytest.approx({"mirror": 20.0, "pulser": 15.0}, rel=1e-9)
    with pytest.raises(ModelError):
        secant_gm_over_id(low, {"column": 4e-6})
    with pytest.raises(ModelError, match="no positive gm/Id"):
        secant_gm_over_id(low, high | {"mirror_gate": 0.49})

    model = chain(mirror_out=1e-3, pulser_out=-1e-3)
    model.mirror_gm_over_id, model.pulser_gm_over_id = constant(20.0), constant(15.0)
    corner = Corner("nokit", model, None, 0.0, 0.0, 0.0, 0.0, {"mirror": 2.0, "pulser": 0.5})
    plain = model.pixel_current([255])[0] / (25.6e-6)
    tester = at_tester(model, corner).pixel_current([255])[0] / (25.6e-6)
    assert plain == pytest.approx(math.exp(-0.02 + 0.015), rel=1e-12)
    assert tester == pytest.approx(math.exp(-0.04 + 0.0075), rel=1e-12)


# ---------------------------------------------------------------- readings from nets

def test_gm_over_id_from_ln_current_against_gate():
    # an exponential device gives its gm/Id exactly, an EKV one within the parabola's error
    currents = UNIT * np.array([9, 1, 3, 2, 5])
    found, gm_over_id = slope_gm_over_id(currents, np.log(currents / UNIT) / 25.0)
    assert found == pytest.approx(UNIT * np.array([1, 2, 3, 5, 9]))
    assert gm_over_id == pytest.approx(np.full(5, 25.0), rel=1e-9)

    mirror = parameters()["mid"][:10]
    found, gm_over_id = slope_gm_over_id(mirror, ekv_gate(mirror))
    assert gm_over_id == pytest.approx(ekv_gm_over_id(found), rel=0.02)


@pytest.mark.parametrize("currents, gates, message", [
    ([1e-6, 2e-6], [0.1, 0.2], "three or more"),
    ([1e-6, 2e-6, 0.0], [0.1, 0.2, 0.3], "positive"),
    ([1e-6, 2e-6, 2e-6], [0.1, 0.2, 0.3], "distinct"),
    ([1e-6, 2e-6, 3e-6], [0.1, 0.3, 0.2], "does not rise"),
])
def test_gm_over_id_refuses_bad_readings(currents, gates, message):
    with pytest.raises(ModelError, match=message):
        slope_gm_over_id(currents, gates)


def test_offset_from_the_lowest_ratios():
    # a 1 mV weaker output unit at gm/Id of 25, 24 and 23 / V
    gm_over_id = np.array([25.0, 24.0, 23.0])
    ratios = 0.1 * np.exp(-1e-3 * gm_over_id)
    assert offset_from_ratio(ratios, 0.1, gm_over_id) == pytest.approx(1e-3, rel=1e-12)
    assert offset_from_ratio(0.1 * math.exp(0.02), 0.1, 20.0) == pytest.approx(-1e-3, rel=1e-12)
    with pytest.raises(ModelError):
        offset_from_ratio([0.1, -0.1], 0.1, 20.0)


def test_model_reads_an_offset_from_the_current_ratios():
    # weak inversion throughout, so the 1 mV offset moves every code by the same factor
    values = parameters()
    gm_over_id = 1 / (SLOPE * THERMAL_VOLTAGE)
    column = values["column"]
    gate = 0.01 + 0.45 + np.log(column / UNIT) / gm_over_id
    mid = column / 10 * math.exp(-1e-3 * gm_over_id)
    model = build_model(Parameters.from_dict(parameters(mid=mid, front=mid, mirror_gate=gate)))
    assert model.mirror_offset_out == pytest.approx(1e-3, rel=1e-6)
    assert model.mirror_systematic(column[:10]) == pytest.approx(np.zeros(10), abs=1e-9)
    assert model.pixel_current([255])[0] == pytest.approx(256 * UNIT / 10 * math.exp(-1e-3 * gm_over_id), rel=1e-9)
    assert np.max(np.abs(model.linearity().inl)) < 1e-6


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ratio_growing_with_current_gives_known_bow(sign):
    # The mirror's ratio rises by 1e-3 per e-fold of the column current. The offset read at the
    # lowest codes takes part of it, and the rest is the systematic term, so the pixel current is
    # the ideal one times 1 + 1e-3 ln(I); the endpoint INL follows by hand.
    values = parameters()
    mid = values["column"] / 10 * (1 + sign * 1e-3 * np.log(values["column"] / UNIT))
    model = build_model(Parameters.from_dict(parameters(mid=mid, front=mid)))
    column = UNIT * (1 + np.arange(256))
    current = column * (1 + sign * 1e-3 * np.log(column / UNIT))
    lsb = (current[-1] - current[0]) / 255
    expected = (current - current[0] - lsb * np.arange(256)) / lsb
    inl = model.linearity().inl
    assert inl == pytest.approx(expected, abs=2e-4)
    assert np.sign(inl[100]) == -sign and abs(inl[100]) > 0.05


def test_pulser_ratio_is_read_from_mid_to_front():
    values = parameters()
    front = values["mid"] * 1.002
    model = build_model(Parameters.from_dict(parameters(front=front)))
    plain = build_model(Parameters.from_dict(parameters()))
    assert model.pixel_current([255])[0] / plain.pixel_current([255])[0] == pytest.approx(1.002, rel=1e-6)
    assert model.pulser_offset_out < 0
    assert np.max(np.abs(model.linearity().inl)) < 1e-6


def test_margins_from_node_voltages():
    # code 255: units' drains 0.16 and 0.17 V over a 0.01 V ground, MID at the pulser's gate,
    # pulser drains 0.25 and 0.3 V below the supply, each less V* = 2 / (gm/Id)
    values = parameters()
    model = build_model(Parameters.from_dict(values))
    found = margins(Parameters.from_dict(values), model)
    mirror_vstar = 2 / float(model.mirror_gm_over_id(values["column"][9]))
    pulser_vstar = 2 / float(model.pulser_gm_over_id(values["mid"][9]))
    assert found["mirror_units"] == pytest.approx(0.15 - mirror_vstar, abs=1e-12)
    assert found["mirror_cascode"] == pytest.approx(values["pulser_gate"][9] - 0.17 - mirror_vstar, abs=1e-12)
    assert found["pulser_pair"] == pytest.approx(0.25 - pulser_vstar, abs=1e-12)
    assert 2 / ekv_gm_over_id(values["mid"][9]) == pytest.approx(mirror_vstar, rel=0.02)
    assert saturation_margin([0.2, 0.1], 0.08) == pytest.approx(0.02)
    with pytest.raises(ModelError):
        saturation_margin([0.2], 0.0)


def test_parameters_need_positive_currents_and_whole_units():
    with pytest.raises(ModelError, match="mid current"):
        Parameters.from_dict(parameters(mid=-parameters()["mid"]))
    with pytest.raises(ModelError, match="whole number"):
        Parameters.from_dict(parameters(mirror_inputs=9.5))


def renumbered(pixel="nets_pixel.spice"):
    return injection_path(CASES / pixel, CASES / "nets_mirror_renumbered.spice",
                          CASES / "nets_pulser_renumbered.spice")


def test_matched_devices_are_found_by_their_nets():
    path = renumbered()
    assert sorted(device.name for device in path.mirror_inputs) == ["X0", "X1", "X7"]
    assert (path.mirror_output.width, path.mirror_output.length) == (64.0, 0.5)
    assert (path.pulser_input.width, path.pulser_output.width) == (128.0, 128.0)
    assert path.pulser_input.model == "sky130_fd_pr__pfet_01v8"
    assert (path.mirror, path.pulser, path.source, path.source_sign, path.pulser_gate) == (
        "xm", "xp", "vsense", 1.0, "inject")
    assert renumbered("nets_pixel_reversed.spice").source_sign == -1.0


def test_probes_read_nets_only():
    path = renumbered()
    probes = dict(net_probes(path, CASES / "nets_column.inc", CASES / "nets_pixel.spice"))
    assert probes["mid"] == "i(v.xpixel_last.vsense)"
    assert probes["supply"] == "v(vdd_64)" and probes["ground"] == "v(gnd_64)"
    assert probes["mirror_gate"] == "v(xpixel_last.xm.in)"
    assert probes["pulser_gate"] == "v(xpixel_last.inject)"
    assert probes["pulser_drain_out"] == "v(xpixel_last.xp.b)"
    pixel = [vector for vector in probes.values() if "xpixel" in vector]
    assert pixel and all(vector[:2] in ("v(", "i(") for vector in pixel)


@pytest.mark.parametrize("pixel, message", [
    ("nets_pixel_no_source.spice", "expected one 0 V source"),
    ("nets_pixel_live_source.spice", "not 0 V"),
    ("absent.spice", "cannot read"),
])
def test_pixel_without_a_readable_output_current_is_refused(pixel, message):
    with pytest.raises(ModelError, match=message):
        renumbered(pixel)
