import math

import pytest

from measure import MeasureError
from measure.noise import (charge_groups, feedback_capacitance, ktc_charge_ac, noise_floor_af_rthz,
                           sampled_charges, summing_node_capacitance)

BUDGET = {"type_a": [115.0, 100.0], "other": [22.0, 27.0]}

# differential rms readings in V, near those of the tt held states
READINGS = {"reset": 48.4e-6, "autozero": 63.3e-6, "phase2": 1.5e-3, "phase3": 1.4e-3}


def test_budget_with_rnsf_on():
    # type A 152.4 aC / 19.95 = 7.64 aC, with 34.8 aC of the rest gives 35.66 aC per side,
    # 35.66 / (1.414 x 0.554 V) = 45.5 aF per sample, times sqrt(2 / 250 kHz)
    floor = noise_floor_af_rthz(BUDGET, rejection_db=26.0, vref=0.6, dvcm=-0.046, fs=250e3)
    assert floor == pytest.approx(0.12872, rel=1e-4)


def test_budget_with_rnsf_off():
    floor = noise_floor_af_rthz(BUDGET, rejection_db=0.0, vref=0.6, dvcm=-0.046, fs=250e3)
    assert floor == pytest.approx(0.56436, rel=1e-4)


def test_rejection_acts_on_type_a_only():
    floor = noise_floor_af_rthz(BUDGET, rejection_db=200.0, vref=0.6, dvcm=-0.046, fs=250e3)
    assert floor == pytest.approx(0.12573, rel=1e-4)
    swapped = {"type_a": BUDGET["other"], "other": BUDGET["type_a"]}
    assert noise_floor_af_rthz(swapped, 200.0, 0.6, -0.046, 250e3) == pytest.approx(0.55017, rel=1e-4)


def test_scaling_with_drive_and_rate():
    base = noise_floor_af_rthz(BUDGET, 26.0, 0.6, -0.046, 250e3)
    assert noise_floor_af_rthz(BUDGET, 26.0, 1.2, -0.092, 250e3) == pytest.approx(base / 2)
    assert noise_floor_af_rthz(BUDGET, 26.0, 0.6, -0.046, 62.5e3) == pytest.approx(base * 2)


def test_ktc_charge():
    assert ktc_charge_ac(3.2e-12, 27.0) == pytest.approx(115.156, rel=1e-4)
    assert ktc_charge_ac(37.5e-15, 27.0) == pytest.approx(12.466, rel=1e-4)
    assert ktc_charge_ac(3.2e-12, 85.0) / ktc_charge_ac(3.2e-12, 27.0) == pytest.approx((358.15 / 300.15) ** 0.5)


def test_bad_arguments_fail():
    with pytest.raises(MeasureError, match="unknown charge groups"):
        noise_floor_af_rthz({"typeA": [115.0]}, 26.0, 0.6, -0.046, 250e3)
    with pytest.raises(MeasureError, match="vref \\+ dvcm > 0"):
        noise_floor_af_rthz(BUDGET, 26.0, 0.04, -0.046, 250e3)
    with pytest.raises(MeasureError, match="must not be negative"):
        noise_floor_af_rthz({"type_a": [-1.0]}, 26.0, 0.6, -0.046, 250e3)
    with pytest.raises(MeasureError, match="positive capacitance"):
        ktc_charge_ac(0.0, 27.0)


def test_feedback_capacitance_from_gain():
    # 2 x 0.554 V / 29.47 mV/fF
    assert feedback_capacitance(29.47, 0.554) == pytest.approx(37.5976e-15, rel=1e-4)
    assert feedback_capacitance(25.0, 0.554) == pytest.approx(44.32e-15, rel=1e-4)


def test_summing_node_capacitance_from_shift():
    # 180 mV / 2 mV = 90 times CI, for either sign of the shift
    assert summing_node_capacitance(-180.0, 2.0, 37.5976e-15) == pytest.approx(3.38378e-12, rel=1e-4)
    assert summing_node_capacitance(180.0, 2.0, 37.5976e-15) == pytest.approx(3.38378e-12, rel=1e-4)


def test_output_noise_refers_through_the_gain():
    # 1 mV rms differential at the output is 1 / 29.47 fF = 33.93 aF at the input per sample
    ci = feedback_capacitance(29.47, 0.554)
    charges = sampled_charges({"reset": 0.0, "autozero": 0.0, "phase2": 0.0, "phase3": 1e-3}, 3.4e-12, ci, 27.0)
    assert charges["phase3"] == pytest.approx(26.5855, rel=1e-4)
    floor = noise_floor_af_rthz({"other": [charges["phase3"]]}, 0.0, 0.6, -0.046, 250e3)
    assert floor == pytest.approx(33.9328 * math.sqrt(2 / 250e3), rel=1e-4)


def test_charges_use_ctotal_and_ci():
    # Ctotal 3.3838 pF: reset 34.22 uV and autozero 44.76 uV per side; CI 37.60 fF: kT/C of
    # 3 x CI at 300.15 K, phase 2 1.0607 mV and phase 3 0.9899 mV per side
    charges = sampled_charges(READINGS, 3.38378e-12, 37.5976e-15, 27.0)
    assert charges == pytest.approx({"reset": 115.806, "autozero": 151.457, "sampling": 21.6198,
                                     "phase2": 39.8782, "phase3": 37.2197}, rel=1e-4)
    groups = charge_groups(charges)
    assert groups["type_a"] == [charges["reset"], charges["autozero"]]
    assert groups["other"] == [charges["sampling"], charges["phase2"], charges["phase3"]]


def budget_floor(gain, ci_error=1.0):
    integrating = ci_error * feedback_capacitance(gain, 0.554)
    total = summing_node_capacitance(-180.0, 2.0, integrating)
    groups = charge_groups(sampled_charges(READINGS, total, integrating, 27.0))
    return noise_floor_af_rthz(groups, 49.4, 0.6, -0.046, 250e3)


def test_floor_catches_ci_20_percent_low():
    # per side sqrt(21.62^2 + 39.88^2 + 37.22^2 + (190.7 / 295.1)^2) = 58.68 aC,
    # 58.68 / (1.414 x 0.554 V) = 74.90 aF per sample, times sqrt(2 / 250 kHz)
    floor = budget_floor(29.47)
    assert floor == pytest.approx(0.211843, rel=1e-4)
    low = budget_floor(29.47, ci_error=0.8)
    assert low == pytest.approx(0.172326, rel=1e-4)
    assert low < 0.85 * floor
    # a higher gain is a smaller CI, so the floor falls with it
    assert budget_floor(29.47 / 0.8) == pytest.approx(low, rel=1e-9)


def test_bad_referral_inputs_fail():
    with pytest.raises(MeasureError, match="conversion gain"):
        feedback_capacitance(0.0, 0.554)
    with pytest.raises(MeasureError, match="conversion gain"):
        feedback_capacitance(-29.47, 0.554)
    with pytest.raises(MeasureError, match="conversion gain"):
        feedback_capacitance(float("nan"), 0.554)
    with pytest.raises(MeasureError, match="drive"):
        feedback_capacitance(29.47, -0.046)
    with pytest.raises(MeasureError, match="RNSF-off shift"):
        summing_node_capacitance(0.0, 2.0, 37.6e-15)
    with pytest.raises(MeasureError, match="RNSF-off shift"):
        summing_node_capacitance(float("nan"), 2.0, 37.6e-15)
    with pytest.raises(MeasureError, match="no .noise reading"):
        sampled_charges({"reset": 48.4e-6, "phase2": 1.5e-3, "phase3": 1.4e-3}, 3.4e-12, 37.6e-15, 27.0)
    with pytest.raises(MeasureError, match="finite and not negative"):
        sampled_charges({**READINGS, "phase2": float("nan")}, 3.4e-12, 37.6e-15, 27.0)
    with pytest.raises(MeasureError, match="finite and not negative"):
        sampled_charges({**READINGS, "reset": -1e-6}, 3.4e-12, 37.6e-15, 27.0)
    with pytest.raises(MeasureError, match="Ctotal"):
        sampled_charges(READINGS, 0.0, 37.6e-15, 27.0)
    with pytest.raises(MeasureError, match="no charge"):
        charge_groups({"reset": 1.0, "autozero": 1.0, "phase2": 1.0, "phase3": 1.0})
