import numpy as np
import pytest

from measure import MeasureError
from measure.convert import COLUMNS, full_scale_figures, measure_convert

PERIOD = 4e-6
VDD = 1.8
GAIN = 29.4
OFFSET = 4.0
IDLE = 150e-6
SPIKE = 1e-3


def supply_current(frames, warm_up_glitch=True):
    """-150 uA with a 1 mA spike of 100 ns equivalent width early in every frame."""
    points = []
    refine = []
    for frame in range(frames + 2):
        start = frame * PERIOD + 0.1e-6
        points += [(start, -IDLE), (start + 10e-9, -SPIKE), (start + 100e-9, -SPIKE), (start + 110e-9, -IDLE)]
        refine.append(np.linspace(start, start + 110e-9, 200))
    if warm_up_glitch:
        points += [(0.3e-6, -IDLE), (0.31e-6, -5e-3), (1.0e-6, -5e-3), (1.01e-6, -IDLE)]
    return points, refine


def write_convert(tmp_path, synth, dc_ff, common_mode_v, sign=1.0, current_sign=1.0):
    differential = sign * (GAIN * np.asarray(dc_ff) + OFFSET) / 1e3
    columns = synth.converter(PERIOD, differential, dc_ff, common_mode_v=common_mode_v)
    points, refine = supply_current(len(dc_ff))
    points = [(time, current_sign * value) for time, value in points]
    columns = synth.extend(columns, "i(vdd)", points, refine)
    return synth.write(tmp_path / "convert.txt", synth.select(columns, *COLUMNS[1:]))


DC = [0.0, 32.0, -32.0, 32.0, -32.0, 0.0, 32.0, -32.0]
COMMON = [0.80, 0.895, 0.905, 0.897, 0.903, 0.910, 0.899, 0.901]


def test_full_scale_run(tmp_path, synth):
    figures = measure_convert(write_convert(tmp_path, synth, DC, COMMON), skip=1, vdd=VDD)
    assert list(figures) == ["gain_mv_per_ff", "power_uw", "swing_mv", "cm_mv"]
    assert figures["gain_mv_per_ff"] == pytest.approx(GAIN, rel=1e-9)
    assert figures["swing_mv"] == pytest.approx(32 * GAIN, rel=1e-9)
    assert figures["cm_mv"] == pytest.approx(1e3 * np.mean(COMMON[1:]), rel=1e-9)

    # whole frames between the kept edges: idle current plus one spike each
    expected = 1e6 * VDD * (IDLE + (SPIKE - IDLE) * 100e-9 / PERIOD)
    assert figures["power_uw"] == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(308.25)


def test_swapped_outputs_give_negative_gain(tmp_path, synth):
    figures = measure_convert(write_convert(tmp_path, synth, DC, 0.9, sign=-1.0), skip=1, vdd=VDD)
    assert figures["gain_mv_per_ff"] == pytest.approx(-GAIN, rel=1e-9)
    assert figures["swing_mv"] == pytest.approx(-32 * GAIN, rel=1e-9)


def test_supply_current_of_the_wrong_sign_fails(tmp_path, synth):
    path = write_convert(tmp_path, synth, DC, 0.9, current_sign=-1.0)
    with pytest.raises(MeasureError, match="sign of i\\(vdd\\)"):
        measure_convert(path, skip=1, vdd=VDD)


def test_one_full_scale_side_missing(tmp_path, synth):
    path = write_convert(tmp_path, synth, [32.0, 0.0, 32.0, 10.0], 0.9)
    with pytest.raises(MeasureError, match="both \\+32 and -32 fF \\(found 2 and 0\\)"):
        measure_convert(path, skip=0, vdd=VDD)
    with pytest.raises(MeasureError, match="found 0 and 1"):
        full_scale_figures([-32.0], [1.0], [900.0])


def test_missing_and_garbled_inputs(tmp_path, synth):
    with pytest.raises(MeasureError, match="file not found"):
        measure_convert(tmp_path / "convert.txt", skip=1, vdd=VDD)

    path = write_convert(tmp_path, synth, DC, 0.9)
    text = path.read_text().replace("i(vdd)", "i(vss)", 1)
    path.write_text(text)
    with pytest.raises(MeasureError, match="missing column i\\(vdd\\)"):
        measure_convert(path, skip=1, vdd=VDD)

    lines = text.replace("i(vss)", "i(vdd)", 1).splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:60]]) + "\n")
    with pytest.raises(MeasureError, match="ragged"):
        measure_convert(path, skip=1, vdd=VDD)
