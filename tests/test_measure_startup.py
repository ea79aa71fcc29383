import numpy as np
import pytest

from measure import MeasureError
from measure.startup import COLUMNS, measure_startup, window_figures

PERIOD = 4e-6
VDD = 1.8


def supply(time):
    """Fast ramp to 1.7 V, then a slow creep to 1.8 V, so vdd/2 moves under every sample."""
    return np.interp(time, [0.0, 2e-6, 100e-6], [0.0, 1.7, 1.8])


def write_startup(tmp_path, synth, errors_mv):
    count = len(errors_mv)
    signals = synth.Signals((count + 2) * PERIOD, rows=40 * (count + 2))
    valid, common, differential = [], [], []
    for frame, error in enumerate(errors_mv):
        start = frame * PERIOD
        valid += synth.pulse(start + 0.6 * PERIOD, start + 0.975 * PERIOD, VDD)

        # 25 mV off while valid rises, the frame's own error where it falls
        for fraction, offset in ((0.55, 25.0), (0.65, 25.0), (0.9, error), (1.0, error)):
            time = start + fraction * PERIOD
            common.append((time, supply(time) / 2 + offset / 1e3))
        differential += [(start + 0.5 * PERIOD, 0.5), (start + PERIOD, 0.5)]

    signals.add("v(valid)", valid)
    signals.add("common", common)
    signals.add("differential", differential)
    signals.add("v(vdd)", [(2e-6, 1.7), (100e-6, 1.8)])
    columns = signals.columns()
    columns["v(outp)"] = columns["common"] + columns["differential"] / 2
    columns["v(outn)"] = columns["common"] - columns["differential"] / 2
    return synth.write(tmp_path / "startup.txt", synth.select(columns, *COLUMNS[1:]))


def errors(first, last):
    """Small errors, with big ones just outside clocks 10 to 20."""
    values = [0.5 * (-1) ** clock for clock in range(1, 23)]
    values[8], values[20] = 50.0, -40.0
    values[9], values[19] = first, last
    return values


@pytest.mark.parametrize(
    "first, last, worst",
    [(7.0, -3.0, 7.0), (2.0, -8.0, 8.0)],
    ids=["worst_first", "worst_last"],
)
def test_window_of_clocks(first, last, worst, tmp_path, synth):
    path = write_startup(tmp_path, synth, errors(first, last))
    figures = measure_startup(path, vdd=VDD, first=10, last=20)
    assert figures["cm_error_mv"] == pytest.approx(worst, rel=1e-6)
    assert figures["cm_final_mv"] == pytest.approx(last, rel=1e-6)


def test_window_moves_with_its_options(tmp_path, synth):
    path = write_startup(tmp_path, synth, errors(7.0, -3.0))
    figures = measure_startup(path, vdd=VDD, first=9, last=21)
    assert figures["cm_error_mv"] == pytest.approx(50.0, rel=1e-6)
    assert figures["cm_final_mv"] == pytest.approx(-40.0, rel=1e-6)


def test_too_few_clocks_fail(tmp_path, synth):
    path = write_startup(tmp_path, synth, errors(7.0, -3.0)[:19])
    with pytest.raises(MeasureError, match="19 falling edges of valid, 20 needed"):
        measure_startup(path, vdd=VDD, first=10, last=20)
    with pytest.raises(MeasureError, match="not valid"):
        window_figures([1.0] * 30, 12, 11)


def test_missing_and_garbled_inputs(tmp_path, synth):
    with pytest.raises(MeasureError, match="file not found"):
        measure_startup(tmp_path / "startup.txt", vdd=VDD, first=10, last=20)

    path = write_startup(tmp_path, synth, errors(7.0, -3.0))
    text = path.read_text()
    path.write_text(text.replace("v(vdd)", "v(vcc)", 1))
    with pytest.raises(MeasureError, match="missing column v\\(vdd\\)"):
        measure_startup(path, vdd=VDD, first=10, last=20)

    path.write_text(text.split("\n", 1)[1])
    with pytest.raises(MeasureError, match="no header"):
        measure_startup(path, vdd=VDD, first=10, last=20)
