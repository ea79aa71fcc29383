import numpy as np
import pytest

from measure import MeasureError
from measure.settling import COLUMNS, measure_settling, relative_error_pct

FAST = 4e-6
SLOW = 16e-6
FULL_SCALE_V = 0.94


def write_run(tmp_path, synth, name, period, differential_v, dc_ff, settled):
    timing = dict(synth.timing, settled=settled)
    columns = synth.converter(period, differential_v, dc_ff, timing=timing)
    return synth.write(tmp_path / name, synth.select(columns, *COLUMNS[1:]))


def write_pair(tmp_path, synth, errors, slow_dc=None):
    """Slow run at full scale, fast run off by the given relative errors.

    The fast output settles later within its frame than the slow one, so a
    sample on the rising edge of valid would compare unlike points.
    """
    count = len(errors)
    dc = np.array([32.0 if frame % 2 == 0 else -32.0 for frame in range(count)])
    slow = FULL_SCALE_V * np.sign(dc)
    fast = slow * (1 + np.asarray(errors))
    slow_dc = dc if slow_dc is None else slow_dc
    return (
        write_run(tmp_path, synth, "settling_fast.txt", FAST, fast, dc, settled=0.75),
        write_run(tmp_path, synth, "settling_slow.txt", SLOW, slow, slow_dc, settled=0.9),
    )


@pytest.mark.parametrize(
    "errors",
    [
        [0.3, 0.002, 0.0005, -0.001, 0.0003, -0.0004],
        [0.3, 0.0003, -0.001, 0.0005, -0.0004, -0.002],
    ],
    ids=["worst_first", "worst_last"],
)
def test_worst_frame_after_warm_up(errors, tmp_path, synth):
    fast, slow = write_pair(tmp_path, synth, errors)
    figures = measure_settling(fast, slow, skip=1, vdd=1.8)
    assert figures["error_pct"] == pytest.approx(0.2, rel=1e-6)
    assert figures["phase1_ns_fast"] == pytest.approx(0.145 * 4000, rel=1e-6)
    assert figures["phase1_ns_slow"] == pytest.approx(0.145 * 16000, rel=1e-6)
    assert figures["phase2_ns_fast"] == pytest.approx(1350, rel=1e-6)
    assert figures["phase2_ns_slow"] == pytest.approx(4 * 1350, rel=1e-6)


def test_warm_up_counts_unless_skipped(tmp_path, synth):
    fast, slow = write_pair(tmp_path, synth, [0.3, 0.001, 0.0])
    assert measure_settling(fast, slow, skip=0, vdd=1.8)["error_pct"] == pytest.approx(30, rel=1e-6)


def test_relative_to_the_slow_sample():
    assert relative_error_pct([-99.0, 50.5], [-100.0, 50.0]) == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="too small"):
        relative_error_pct([1.0], [0.0])


def test_differing_dc_sequences_fail(tmp_path, synth):
    shifted = np.array([-32.0, 32.0, -32.0, 32.0])
    fast, slow = write_pair(tmp_path, synth, [0.0, 0.0, 0.0, 0.0], slow_dc=shifted)
    with pytest.raises(MeasureError, match="dC differs between the runs at kept frame 0"):
        measure_settling(fast, slow, skip=1, vdd=1.8)


def test_single_pulse_fails(tmp_path, synth):
    fast, slow = write_pair(tmp_path, synth, [0.0])
    with pytest.raises(MeasureError, match="1 complete phase 1"):
        measure_settling(fast, slow, skip=0, vdd=1.8)


def test_missing_and_garbled_inputs(tmp_path, synth):
    fast, slow = write_pair(tmp_path, synth, [0.0, 0.0, 0.0])
    with pytest.raises(MeasureError, match="settling_gone.txt: file not found"):
        measure_settling(fast, tmp_path / "settling_gone.txt", skip=1, vdd=1.8)

    slow.write_text(slow.read_text().replace("v(az)", "v(za)", 1))
    with pytest.raises(MeasureError, match="missing column v\\(az\\)"):
        measure_settling(fast, slow, skip=1, vdd=1.8)

    lines = fast.read_text().splitlines()
    lines[20] = lines[20].replace(lines[20].split()[3], "-inf")
    fast.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-finite"):
        measure_settling(fast, slow, skip=1, vdd=1.8)
