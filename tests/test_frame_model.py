import math

import numpy as np
import pytest

from benches.model import build_model, run_model
from measure import MeasureError

VREF = 0.6
CSTATIC = 550e-15
CPARASITIC = 2e-12
CI = 37.5e-15
CCM = 300e-15
COSA = 4e-12
CNET = COSA + 2 * CI + CCM + 50e-15


def parameters(**changes):
    # an amplifier close to ideal and a gate that follows its summing node
    values = {"vref": VREF, "kt": 4.14e-21, "cstatic": CSTATIC, "cparasitic": CPARASITIC,
              "a0": 1e9, "tau2": 1e-12, "tau3": 1e-12, "sigma2": 0.0, "sigma3": 0.0, "t2": 1.35e-6, "t3": 1.95e-6}
    for side in "pn":
        values.update({f"ci_{side}": CI, f"cni_{side}": CI, f"cnc_{side}": CI, f"cnc_join_{side}": CI,
                       f"ccm_{side}": CCM, f"cosa_{side}": COSA, f"cnet2_{side}": CNET, f"cnet3_{side}": CNET,
                       f"cgate_{side}": 1e-18})
    values.update(changes)
    return values


QUIET = {"noise": 0, "error_p": 0, "error_n": 0, "step_dc": 0, "rnsf": 1, "dc": 0}


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return build_model(tmp_path_factory.mktemp("model"))


def last(model, values, **settings):
    return run_model(model, values, 2, **{**QUIET, **settings})["out3"][-1]


def test_gain_is_twice_the_drive_over_ci(model):
    # the summing nodes move together by dVcm = -vref (cstatic - ccm) / (cstatic + cparasitic + the rest),
    # where the rest holds CNC once it joins in phase 3
    dvcm = -VREF * (CSTATIC - CCM) / (CSTATIC + CPARASITIC + CNET - COSA + CI)
    expected = 2 * (VREF + dvcm) / CI
    for dc in (-20e-15, 10e-15):
        assert last(model, parameters(), dc=dc) / dc == pytest.approx(expected, rel=1e-6)
    assert last(model, parameters(ci_p=2 * CI, ci_n=2 * CI), dc=10e-15) / 10e-15 == pytest.approx(expected / 2, rel=1e-6)


def test_finite_gain_and_settling_lower_the_output(model):
    ideal = last(model, parameters(), dc=20e-15)
    assert last(model, parameters(a0=1e3), dc=20e-15) < 0.99 * ideal
    # one third-phase time constant of 1.95 us leaves 1/e of the step from phase 2
    slow = last(model, parameters(tau3=1.95e-6), dc=20e-15)
    assert slow == pytest.approx(ideal * (1 - math.exp(-1)), rel=1e-6)


def test_rnsf_cancels_a_reset_error_by_the_cnc_ratio(model):
    values = parameters()
    off = last(model, values, rnsf=0, error_p=2e-3)
    on = last(model, values, rnsf=1, error_p=2e-3)
    # more charge frozen on side p pulls outp down
    assert off < -0.1
    assert abs(on) < 1e-6 * abs(off)
    mismatched = parameters(cnc_p=1.1 * CI, cnc_n=1.1 * CI)
    on = last(model, mismatched, rnsf=1, error_p=2e-3)
    assert on / last(model, mismatched, rnsf=0, error_p=2e-3) == pytest.approx(-0.1, rel=0.05)


def test_noise_is_seeded(model):
    values = parameters(sigma2=1e-3, sigma3=1e-3)
    first = run_model(model, values, 64, **{**QUIET, "noise": 1}, seed=3)["out3"]
    again = run_model(model, values, 64, **{**QUIET, "noise": 1}, seed=3)["out3"]
    other = run_model(model, values, 64, **{**QUIET, "noise": 1}, seed=4)["out3"]
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_rnsf_removes_the_reset_noise(model):
    # amplifier silent, so with RNSF on only CNC's own kT/C is left
    values = parameters()
    off = np.std(run_model(model, values, 2048, **{**QUIET, "noise": 1, "rnsf": 0}, seed=5)["out3"])
    on = np.std(run_model(model, values, 2048, **{**QUIET, "noise": 1, "rnsf": 1}, seed=5)["out3"])
    cnc_only = math.sqrt(2 * 4.14e-21 * CI) / CI
    assert on == pytest.approx(cnc_only, rel=0.1)
    assert off > 5 * on


def test_missing_parameter_stops_the_model(model):
    values = parameters()
    del values["ccm_n"]
    with pytest.raises(MeasureError, match="ccm_n"):
        run_model(model, values, 2, **QUIET)
