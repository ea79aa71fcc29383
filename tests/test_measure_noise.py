import pytest

from measure import MeasureError
from measure.noise import ktc_charge_ac, noise_floor_af_rthz

BUDGET = {"type_a": [115.0, 100.0], "other": [22.0, 27.0]}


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
