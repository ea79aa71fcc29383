import numpy as np
import pytest

from measure import MeasureError
from measure.gain import COLUMNS, fit_gain, measure_gain

PERIOD = 4e-6
GAIN = 29.4
SWEEP = [-20.0, -10.0, 0.0, 10.0, 20.0]


def write_gain(tmp_path, synth, dc_ff, differential_mv, **options):
    columns = synth.converter(PERIOD, np.asarray(differential_mv) / 1e3, dc_ff, **options)
    return synth.write(tmp_path / "gain.txt", synth.select(columns, *COLUMNS[1:]))


def test_straight_line_after_warm_up(tmp_path, synth):
    # two warm-up frames far off the line must be skipped
    dc = [30.0, -30.0] + SWEEP * 2
    output = [900.0, -900.0] + [GAIN * value + 3.0 for value in SWEEP * 2]
    figures = measure_gain(write_gain(tmp_path, synth, dc, output), skip=2, vdd=1.8)
    assert figures["gain_mv_per_ff"] == pytest.approx(GAIN, rel=1e-9)
    assert figures["offset_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["linearity_pct"] == pytest.approx(0.0, abs=1e-6)


def test_bow_gives_known_linearity(tmp_path, synth):
    # a bow of a dC^2 leaves residuals a (dC^2 - 200) on this sweep, worst 200 a at the ends
    bow = 0.01
    output = [GAIN * value + bow * value**2 for value in SWEEP]
    figures = measure_gain(write_gain(tmp_path, synth, SWEEP, output), skip=0, vdd=1.8)
    assert figures["gain_mv_per_ff"] == pytest.approx(GAIN, rel=1e-9)
    assert figures["offset_mv"] == pytest.approx(200 * bow, rel=1e-6)
    assert figures["linearity_pct"] == pytest.approx(100 * 200 * bow / (40 * GAIN), rel=1e-6)


@pytest.mark.parametrize("order", [[20.0, -20.0, -10.0, 0.0, 10.0], [-20.0, -10.0, 0.0, 10.0, 20.0]])
def test_worst_frame_first_or_last(order, tmp_path, synth):
    # 5 mV on the +20 fF frame, whose leverage is 0.6, leaves 0.4 x 5 mV there
    error = 5.0
    output = [GAIN * value + (error if value == 20.0 else 0.0) for value in order]
    figures = measure_gain(write_gain(tmp_path, synth, order, output), skip=0, vdd=1.8)
    slope = GAIN + 20 * error / 1000
    assert figures["gain_mv_per_ff"] == pytest.approx(slope, rel=1e-9)
    assert figures["linearity_pct"] == pytest.approx(100 * 0.4 * error / (40 * slope), rel=1e-6)


def test_sign_follows_the_outputs(tmp_path, synth):
    output = [-GAIN * value for value in SWEEP]
    figures = measure_gain(write_gain(tmp_path, synth, SWEEP, output), skip=0, vdd=1.8)
    assert figures["gain_mv_per_ff"] == pytest.approx(-GAIN, rel=1e-9)


def test_rising_edge_sample_would_read_forty_percent(tmp_path, synth):
    # valid rises while the output is 40 % settled, so only its falling edge gives the full gain
    output = np.array([GAIN * value for value in SWEEP])
    columns = synth.select(synth.converter(PERIOD, output / 1e3, SWEEP), *COLUMNS[1:])
    path = synth.write(tmp_path / "gain.txt", columns)
    assert measure_gain(path, skip=0, vdd=1.8)["gain_mv_per_ff"] == pytest.approx(GAIN, rel=1e-9)

    columns["v(valid)"] = 1.8 - columns["v(valid)"]
    path = synth.write(tmp_path / "inverted.txt", columns)
    assert measure_gain(path, skip=0, vdd=1.8)["gain_mv_per_ff"] == pytest.approx(0.4 * GAIN, rel=1e-6)


def test_two_distinct_values_fail(tmp_path, synth):
    dc = [-20.0, 20.0, -20.0, 20.0]
    path = write_gain(tmp_path, synth, dc, [GAIN * value for value in dc])
    with pytest.raises(MeasureError, match="3 distinct dC values, got 2"):
        measure_gain(path, skip=0, vdd=1.8)
    with pytest.raises(MeasureError, match="3 distinct"):
        fit_gain([1.0, 1.0, 2.0], [1.0, 1.0, 2.0])


def test_too_few_frames_after_skip(tmp_path, synth):
    path = write_gain(tmp_path, synth, SWEEP, [GAIN * value for value in SWEEP])
    with pytest.raises(MeasureError, match="5 falling edges of valid, 3 needed after skipping 3"):
        measure_gain(path, skip=3, vdd=1.8)


def test_missing_and_garbled_inputs(tmp_path, synth):
    with pytest.raises(MeasureError, match="file not found"):
        measure_gain(tmp_path / "gain.txt", skip=0, vdd=1.8)

    columns = synth.converter(PERIOD, np.asarray(SWEEP) / 1e2, SWEEP)
    path = synth.write(tmp_path / "nodcf.txt", synth.select(columns, "v(valid)", "v(outp)", "v(outn)"))
    with pytest.raises(MeasureError, match=r"missing column v\(dcf\)"):
        measure_gain(path, skip=0, vdd=1.8)

    path = write_gain(tmp_path, synth, SWEEP, [GAIN * value for value in SWEEP])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    with pytest.raises(MeasureError, match="expected 5"):
        measure_gain(path, skip=0, vdd=1.8)

    lines[7] = lines[7].replace(lines[7].split()[2], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-finite"):
        measure_gain(path, skip=0, vdd=1.8)
