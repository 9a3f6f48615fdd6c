import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.holsi_model import (  # noqa: E402
    SLOTS, SWEEP_POINTS, Corner, Curve, Model, ModelError, Parameters, build_model, constant,
    at_tester, fit_ekv, gm_over_id_at, inl_difference, mismatch_sample, offset_ratio, read_table, transistor_sweep,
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


def parameters(**changes):
    currents = UNIT * np.array([1, 2, 3, 5, 9, 17, 33, 65, 129, 256, 0.5])
    mirror = currents / 10
    root = np.sqrt(mirror / (SPECIFIC * 100))
    gm = mirror * -np.expm1(-root) / root / (SLOPE * THERMAL_VOLTAGE)
    values = {
        "temperature": 300.0, "column": currents, "x": np.full(SLOTS, 1.2),
        "mirror_in_vth": np.full((SLOTS, 10), 0.5), "mirror_in_gm": np.tile(gm[:, None], 10),
        "mirror_in_id": np.tile(mirror[:, None], 10), "mirror_out_vth": np.full(SLOTS, 0.5),
        "mirror_out_gm": gm, "mirror_out_id": mirror, "pulser_in_vth": np.full(SLOTS, -0.6),
        "pulser_in_gm": gm, "pulser_in_id": -mirror, "pulser_out_vth": np.full(SLOTS, -0.6),
        "pulser_out_gm": gm, "pulser_out_id": -mirror, "mirror_out_gds": mirror, "pulser_out_gds": mirror,
        "mirror_drain_in": np.full(SLOTS, 0.1), "mirror_drain_out": np.full(SLOTS, 0.1),
        "pulser_drain_in": np.full(SLOTS, 1.3), "pulser_drain_out": np.full(SLOTS, 1.3),
        "unit_source_gm": 1e-5, "unit_source_gds": 1e-8,
        "unit_source_id": 1e-6,
        "unit_cascode_gm": 1e-5, "unit_cascode_gds": 1e-7, "mirror_in_squares": 100.0,
        "mirror_out_squares": 100.0, "pulser_in_squares": 100.0, "pulser_out_squares": 100.0,
    }
    values.update(changes)
    return values


def test_parameters_build_a_linear_model():
    model = build_model(Parameters.from_dict(parameters()))
    assert model.noise_fit["slope"]["mirror_out"] == pytest.approx(SLOPE, rel=1e-3)
    assert model.gain_ratio() == pytest.approx(0.5, rel=1e-9)
    assert model.pixel_current([255])[0] == pytest.approx(256 * UNIT / 10, rel=1e-9)
    assert np.max(np.abs(model.linearity().inl)) < 1e-6


def test_missing_parameter_is_rejected():
    values = parameters()
    del values["mirror_out_vth"]
    with pytest.raises(ModelError, match="missing parameter mirror_out_vth"):
        Parameters.from_dict(values)


def test_garbled_parameter_is_rejected():
    with pytest.raises(ModelError, match="not a number"):
        Parameters.from_dict(parameters(pulser_out_gm="0.4m"))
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


def test_constant_drain_step_moves_gain_not_linearity():
    # gds / Id of 1 / V on a 2 mV step gives 0.2 % more current at every code
    model = build_model(Parameters.from_dict(parameters(mirror_drain_out=np.full(SLOTS, 0.102))))
    plain = build_model(Parameters.from_dict(parameters()))
    assert model.pixel_current([255])[0] / plain.pixel_current([255])[0] == pytest.approx(1.002, rel=1e-6)
    assert np.max(np.abs(model.linearity().inl)) < 1e-6


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_drain_step_growing_with_current_gives_known_bow(sign):
    # The mirror's drain step is 1 mV per e-fold of the column current, so the pixel current
    # is the ideal one times 1 + 1e-3 ln(I); the endpoint INL follows by hand. A gain that
    # rises with the current leaves the middle codes below the endpoint line.
    values = parameters()
    step = sign * 1e-3 * np.log(values["column"] / UNIT)
    model = build_model(Parameters.from_dict(parameters(mirror_drain_out=0.1 + step)))
    column = UNIT * (1 + np.arange(256))
    current = column * (1 + sign * 1e-3 * np.log(column / UNIT))
    lsb = (current[-1] - current[0]) / 255
    expected = (current - current[0] - lsb * np.arange(256)) / lsb
    inl = model.linearity().inl
    assert inl == pytest.approx(expected, abs=2e-4)
    assert np.sign(inl[100]) == -sign and abs(inl[100]) > 0.05


def test_pulser_drain_step_has_the_pmos_sign():
    # a lower output drain on the PMOS pair means more source-drain voltage and more current
    model = build_model(Parameters.from_dict(parameters(pulser_drain_out=np.full(SLOTS, 1.298))))
    plain = build_model(Parameters.from_dict(parameters()))
    assert model.pixel_current([255])[0] / plain.pixel_current([255])[0] == pytest.approx(1.002, rel=1e-6)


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
    corner_point = {f"mirror_in{index}_gm": 2e-5 for index in range(10)}
    corner_point |= {f"mirror_in{index}_id": 1e-6 for index in range(10)}
    corner_point |= {"mirror_out_gm": 2e-5, "mirror_out_id": 1e-6, "pulser_in_gm": -1.5e-5,
                     "pulser_in_id": -1e-6, "pulser_out_gm": -1.5e-5, "pulser_out_id": -1e-6}
    assert gm_over_id_at(corner_point) == pytest.approx({"mirror": 20.0, "pulser": 15.0})
    with pytest.raises(ModelError):
        gm_over_id_at({"pulser_in_gm": 1.0})

    model = chain(mirror_out=1e-3, pulser_out=-1e-3)
    model.mirror_gm_over_id, model.pulser_gm_over_id = constant(20.0), constant(15.0)
    corner = Corner("nokit", model, None, 0.0, 0.0, 0.0, 0.0, {"mirror": 2.0, "pulser": 0.5})
    plain = model.pixel_current([255])[0] / (25.6e-6)
    tester = at_tester(model, corner).pixel_current([255])[0] / (25.6e-6)
    assert plain == pytest.approx(math.exp(-0.02 + 0.015), rel=1e-12)
    assert tester == pytest.approx(math.exp(-0.04 + 0.0075), rel=1e-12)
