import math

import numpy as np
import pytest

from measure import MeasureError
from measure.rejection import COLUMNS, measure_rejection, rejection_figures

PERIOD = 4e-6
EXPECTED_MV = 170.0


def write_run(tmp_path, name, synth, signs, shift_mv, baseline_mv=0.0):
    """Reset-reference error of 2 mV x sign in each frame's clock-high half.

    The error is set a little before the clock rises and cleared after it
    falls, so its mean over the high half is exactly 2 mV.
    """
    signs = np.asarray(signs, dtype=float)
    error_mv = 2.0 * signs
    differential_mv = baseline_mv + shift_mv / 2.0 * error_mv
    columns = synth.converter(PERIOD, differential_mv / 1e3)
    points = []
    for frame in range(signs.size):
        start = frame * PERIOD
        points += [
            (start - 0.003 * PERIOD, 0.0),
            (start - 0.002 * PERIOD, error_mv[frame] / 1e3),
            (start + 0.51 * PERIOD, error_mv[frame] / 1e3),
            (start + 0.52 * PERIOD, 0.0),
        ]
    columns = synth.extend(columns, "v(verr)", points)
    return synth.write(tmp_path / name, synth.select(columns, *COLUMNS[1:]))


ALTERNATING = [1, -1, 1, -1, 1, -1, 1, -1]


def test_known_shifts_and_rejection(tmp_path, synth):
    off = write_run(tmp_path, "rejection_off.txt", synth, ALTERNATING, 165.0, baseline_mv=12.0)
    on = write_run(tmp_path, "rejection_on.txt", synth, ALTERNATING, -8.25, baseline_mv=-3.0)
    figures = measure_rejection(off, on, skip=1, vdd=1.8, expected_mv=EXPECTED_MV, tolerance=0.35)
    assert figures["shift_off_mv"] == pytest.approx(165.0, rel=1e-6)
    assert figures["shift_on_mv"] == pytest.approx(-8.25, rel=1e-6)
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(20), rel=1e-6)
    assert figures["expected_off_mv"] == EXPECTED_MV
    assert not figures.notes


def test_error_pairs_with_its_own_frame(tmp_path, synth):
    # an irregular sign pattern, so pairing a sample with the next frame's error would show
    signs = [1, 1, -1, 1, -1, -1, -1, 1, 1]
    off = write_run(tmp_path, "rejection_off.txt", synth, signs, -150.0, baseline_mv=40.0)
    on = write_run(tmp_path, "rejection_on.txt", synth, signs, 1.5)
    figures = measure_rejection(off, on, skip=2, vdd=1.8, expected_mv=EXPECTED_MV, tolerance=0.35)
    assert figures["shift_off_mv"] == pytest.approx(-150.0, rel=1e-6)
    assert figures["shift_on_mv"] == pytest.approx(1.5, rel=1e-6)
    assert figures["rejection_db"] == pytest.approx(40.0, rel=1e-6)


def test_off_shift_far_from_expected_fails(tmp_path, synth):
    off = write_run(tmp_path, "rejection_off.txt", synth, ALTERNATING, 85.0)
    on = write_run(tmp_path, "rejection_on.txt", synth, ALTERNATING, 4.0)
    with pytest.raises(MeasureError, match="RNSF-off shift 85 mV is not within 35 %"):
        measure_rejection(off, on, skip=1, vdd=1.8, expected_mv=EXPECTED_MV, tolerance=0.35)
    with pytest.raises(MeasureError, match="not within"):
        rejection_figures(-240.0, 1.0, EXPECTED_MV, 0.35)
    assert rejection_figures(-229.0, 1.0, EXPECTED_MV, 0.35)["shift_off_mv"] == -229.0


def test_one_sign_only_fails(tmp_path, synth):
    off = write_run(tmp_path, "rejection_off.txt", synth, [-1, 1, 1, 1, 1], 170.0)
    on = write_run(tmp_path, "rejection_on.txt", synth, ALTERNATING, 4.0)
    with pytest.raises(MeasureError, match="both signs"):
        measure_rejection(off, on, skip=1, vdd=1.8, expected_mv=EXPECTED_MV, tolerance=0.35)


def test_zero_on_shift_is_capped_with_a_note(tmp_path, synth):
    off = write_run(tmp_path, "rejection_off.txt", synth, ALTERNATING, 170.0)
    on = write_run(tmp_path, "rejection_on.txt", synth, ALTERNATING, 0.0, baseline_mv=5.0)
    figures = measure_rejection(off, on, skip=1, vdd=1.8, expected_mv=EXPECTED_MV, tolerance=0.35)
    assert figures["rejection_db"] == 120.0
    assert figures.notes and "120 dB" in figures.notes[0]
    assert figures.lines()[0].startswith("# ")


def test_missing_and_garbled_inputs(tmp_path, synth):
    off = write_run(tmp_path, "rejection_off.txt", synth, ALTERNATING, 170.0)
    with pytest.raises(MeasureError, match="rejection_on.txt: file not found"):
        measure_rejection(off, tmp_path / "rejection_on.txt", skip=1, vdd=1.8, expected_mv=170, tolerance=0.35)

    on = tmp_path / "rejection_on.txt"
    on.write_text(off.read_text().replace("v(verr)", "v(err)", 1))
    with pytest.raises(MeasureError, match="missing column v\\(verr\\)"):
        measure_rejection(off, on, skip=1, vdd=1.8, expected_mv=170, tolerance=0.35)

    lines = off.read_text().splitlines()
    on.write_text("\n".join(lines[:30] + ["  1.0e-05 0.9 garbage 0.9 0.9 0.0"] + lines[31:]) + "\n")
    with pytest.raises(MeasureError, match="line 31: cannot parse 'garbage'"):
        measure_rejection(off, on, skip=1, vdd=1.8, expected_mv=170, tolerance=0.35)
