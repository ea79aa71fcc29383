import math

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasureError
from measure.stability import current_ratio, double_injection, gain_margin, margins, measure_loop, voltage_ratio

FREQUENCY = np.logspace(0, 9, 181)


def poles_loop(gain, poles_hz):
    def loop(frequency):
        value = gain * np.ones_like(np.asarray(frequency, dtype=complex))
        for pole in poles_hz:
            value = value / (1 + 1j * np.asarray(frequency) / pole)
        return value

    return loop


def reference(gain, poles_hz):
    """Crossover and phase margin of a DC gain over real poles, solved directly."""
    loop = poles_loop(gain, poles_hz)
    crossover = 10 ** brentq(lambda exponent: abs(loop(10**exponent)) - 1, 0, 9)
    margin = 180 - sum(math.degrees(math.atan(crossover / pole)) for pole in poles_hz)
    return crossover, margin


def injected(loop_gain):
    """Node voltages around a 1 V series injection into a high-impedance input."""
    vx = 1 / (1 + loop_gain)
    return vx, vx - 1


def write_loop(tmp_path, synth, name, vx, vy):
    return synth.write(tmp_path / name, {"frequency": FREQUENCY, "v(x)": vx, "v(y)": vy})


@pytest.mark.parametrize(
    "gain, poles_hz",
    [
        (1e4, [100.0, 2e6]),
        (3e3, [1e3, 1e6, 3e6]),
        (1e4, [1e3, 1e4, 1e5]),
    ],
    ids=["two_poles", "three_poles", "unstable"],
)
def test_margins_against_the_poles(gain, poles_hz, tmp_path, synth):
    crossover, margin = reference(gain, poles_hz)
    vx, vy = injected(poles_loop(gain, poles_hz)(FREQUENCY))
    figures = measure_loop("dm", write_loop(tmp_path, synth, "stab_dm.txt", vx, vy))

    assert figures["fc_dm_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert figures["pm_dm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["dcgain_dm_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_unstable_case_is_negative():
    _, margin = reference(1e4, [1e3, 1e4, 1e5])
    assert margin < -30


def test_first_downward_crossing_is_taken():
    frequency = np.array([10.0, 100.0, 1e3, 1e4, 1e5])
    magnitude = np.array([10.0, 3.0, 0.5, 2.0, 0.3])
    phase = np.array([0.0, -60.0, -100.0, -150.0, -170.0])
    result = margins(frequency, magnitude * np.exp(1j * np.radians(phase)))

    fraction = math.log10(3.0) / (math.log10(3.0) - math.log10(0.5))
    assert result["crossover_hz"] == pytest.approx(10 ** (2 + fraction))
    assert result["phase_margin_deg"] == pytest.approx(180 - 60 - 40 * fraction)
    assert result["dc_gain_db"] == pytest.approx(20.0)


def test_wrong_orientation_fails():
    loop = poles_loop(1e4, [100.0, 2e6])(FREQUENCY)
    vx, vy = injected(loop)
    with pytest.raises(MeasureError, match="positive feedback or x and y swapped"):
        margins(FREQUENCY, -voltage_ratio(vx, vy))
    with pytest.raises(MeasureError, match="below 1"):
        margins(FREQUENCY, voltage_ratio(vy, vx))


def test_no_crossing_fails():
    with pytest.raises(MeasureError, match="never falls through 1"):
        margins(FREQUENCY, poles_loop(1e4, [1e8])(FREQUENCY))
    with pytest.raises(MeasureError, match="below 1"):
        margins(FREQUENCY, poles_loop(0.5, [1e3])(FREQUENCY))


def test_double_injection_recovers_the_loaded_loop():
    # the loop returns through 100 kOhm into 1 pF, so a voltage injection alone is off
    true_loop = poles_loop(1e4, [100.0, 2e6])(FREQUENCY)
    source = 100e3
    load = 1 / (2j * np.pi * FREQUENCY * 1e-12)
    ratio = source / load
    internal = true_loop * (1 + ratio)

    vx = 1 / (1 + internal + ratio)
    vy = vx - 1
    node = 1 / (1 / load + (1 + internal) / source)
    ix = node / load
    iy = -(1 + internal) * node / source

    tv = voltage_ratio(vx, vy)
    ti = current_ratio(ix, iy)
    np.testing.assert_allclose(double_injection(tv, ti), true_loop, rtol=1e-9)
    assert not np.allclose(tv, true_loop, rtol=1e-3)

    single = margins(FREQUENCY, tv)
    double = margins(FREQUENCY, double_injection(tv, ti))
    crossover, margin = reference(1e4, [100.0, 2e6])
    assert double["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert double["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert abs(single["phase_margin_deg"] - margin) > 5


def test_missing_and_garbled_inputs(tmp_path, synth):
    with pytest.raises(MeasureError, match="stab_cm.txt: file not found"):
        measure_loop("cm", tmp_path / "stab_cm.txt")

    vx, vy = injected(poles_loop(1e4, [100.0, 2e6])(FREQUENCY))
    path = synth.write(tmp_path / "stab_cm.txt", {"frequency": FREQUENCY, "v(x)": vx})
    with pytest.raises(MeasureError, match="missing column v\\(y\\)"):
        measure_loop("cm", path)

    path = write_loop(tmp_path, synth, "stab_cm.txt", vx, vy)
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:4])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 51 has 4 values, expected 5"):
        measure_loop("cm", path)


def phase_crossing(gain, poles_hz):
    """Frequency where the phase of a DC gain over real poles reaches -180 degrees, and the margin there."""
    loop = poles_loop(gain, poles_hz)
    excess = lambda exponent: sum(math.degrees(math.atan(10**exponent / pole)) for pole in poles_hz) - 180
    frequency = 10 ** brentq(excess, 0, 9)
    return frequency, -20 * math.log10(abs(loop(frequency)))


@pytest.mark.parametrize(
    "gain, poles_hz",
    [(300.0, [1e3, 1e6, 1e7]), (3e3, [1e3, 1e6, 3e6]), (1e4, [1e3, 1e4, 1e5])],
    ids=["wide", "narrow", "unstable"],
)
def test_gain_margin_against_the_poles(gain, poles_hz, tmp_path, synth):
    frequency, margin = phase_crossing(gain, poles_hz)
    vx, vy = injected(poles_loop(gain, poles_hz)(FREQUENCY))
    figures = measure_loop("servo", write_loop(tmp_path, synth, "stab_servo.txt", vx, vy))

    assert figures["gm_servo_db"] == pytest.approx(margin, abs=0.1)
    assert gain_margin(FREQUENCY, voltage_ratio(vx, vy))["phase_crossover_hz"] == pytest.approx(frequency, rel=0.01)
    assert not figures.notes


def test_unstable_gain_margin_is_negative():
    assert phase_crossing(1e4, [1e3, 1e4, 1e5])[1] < -30
    assert 25 < phase_crossing(300.0, [1e3, 1e6, 1e7])[1] < 40


@pytest.mark.parametrize("first_db, second_db", [(12.0, 6.0), (6.0, 12.0)])
def test_least_of_several_crossings_is_taken(first_db, second_db):
    # T crosses -180 degrees going down, comes back up through it, and goes down again
    frequency = np.array([1e2, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    phase = np.array([0.0, -170.0, -190.0, -170.0, -170.0, -190.0, -200.0])
    magnitude_db = np.array([60.0, -first_db, -first_db, -first_db - 1, -second_db, -second_db, -40.0])
    loop_gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))

    result = gain_margin(frequency, loop_gain)
    assert result["gain_margin_db"] == pytest.approx(min(first_db, second_db))
    at = 10**3.5 if first_db < second_db else 10**6.5
    assert result["phase_crossover_hz"] == pytest.approx(at, rel=1e-6)


def test_crossing_is_interpolated_on_log_axes():
    frequency = np.array([1e3, 1e6, 1e7])
    phase = np.array([0.0, -150.0, -200.0])
    magnitude_db = np.array([40.0, -10.0, -30.0])
    result = gain_margin(frequency, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase)))

    assert result["phase_crossover_hz"] == pytest.approx(10**6.6)
    assert result["gain_margin_db"] == pytest.approx(22.0)


def test_no_phase_crossing_gives_a_lower_bound_with_a_note(tmp_path, synth):
    loop = poles_loop(1e4, [100.0, 2e6])(FREQUENCY)
    vx, vy = injected(loop)
    figures = measure_loop("firstcm", write_loop(tmp_path, synth, "stab_firstcm.txt", vx, vy))

    assert figures["gm_firstcm_db"] == pytest.approx(-20 * math.log10(abs(loop[-1])), abs=1e-6)
    assert len(figures.notes) == 1
    assert "never reaches -180" in figures.notes[0] and "lower bound" in figures.notes[0]
    assert figures.lines()[0].startswith("# loop firstcm")


def test_no_gain_margin_when_the_tail_does_not_fall(tmp_path, synth):
    # a flat tail above the crossover: no phase crossing and nothing to bound the margin by
    loop = poles_loop(1e4, [100.0])(FREQUENCY) + 0.05 * (1 + 1j * FREQUENCY / 1e8)
    vx, vy = injected(loop)
    with pytest.raises(MeasureError, match="not falling"):
        gain_margin(FREQUENCY, loop)

    figures = measure_loop("cm", write_loop(tmp_path, synth, "stab_cm.txt", vx, vy))
    assert "gm_cm_db" not in figures
    assert figures["pm_cm_deg"] == pytest.approx(margins(FREQUENCY, loop)["phase_margin_deg"])
    assert "no gain margin" in figures.notes[0]


def test_gain_margin_fails_on_a_zero():
    loop = poles_loop(1e4, [100.0, 2e6])(FREQUENCY)
    loop[40] = 0
    with pytest.raises(MeasureError, match="zero"):
        gain_margin(FREQUENCY, loop)
