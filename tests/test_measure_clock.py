"""Known-answer tests of the clock generator's gap measure on synthetic phase lines."""

import shutil

import numpy as np
import pytest

from measure.clock import LINES, PAIRS, gaps, measure_clock
from measure.errors import MeasureError
from measure.waveform import read

from test_measure_cli import figures, run

PERIOD, FIRST_EDGE, FRAMES, VDD = 4e-6, 2e-6, 6, 1.8

# on-times of each line in ns after the clock's rising edge; a _b line is on while low.
# p3_b turns on 3 ns before p3, so the CI pair's gap is set by the union of the two lines.
SCHEDULE = {
    "p12": (30, 2010), "p12_b": (30, 2010), "p3": (2030, 4010), "p3_b": (2027, 4010),
    "p13": [(30, 630), (2030, 4010)], "p13_b": [(30, 630), (2030, 4010)],
    "p2": (650, 1990), "p2_b": (650, 1990),
    "n13": [(30, 630), (2030, 4010)], "n13_b": [(30, 630), (2030, 4010)],
    "n2": (642, 1990), "n2_b": (642, 1990),
    "nbr": (30, 2010), "nbs": (2030, 4010),
    "az_e": (30, 410), "az": (30, 420), "rst": (440, 620),
    "p1e": (30, 610), "p1e_b": (30, 610),
    "cmc": (30, 610), "cmc_b": (30, 610), "cmp": (630, 4010), "cmp_b": (630, 4010),
    "valid": (2030, 3975),
}
EXPECTED_NS = {"ci": 17, "cni": 20, "cnc_a": 12, "cnc_b": 20, "reset": 20, "autozero": 30, "cmfb": 20,
               "short_ci": 20, "short_cni": 40, "short_cnc": 32, "reset_cni": 30, "reset_cnc": 22}


def frames(synth, schedule=SCHEDULE, early=None):
    """Columns of a run; early maps a line to on-times used in the first two frames instead."""
    stop = FIRST_EDGE + (FRAMES - 0.5) * PERIOD
    signals = synth.Signals(stop, rows=400)
    clock = []
    for frame in range(FRAMES):
        edge = FIRST_EDGE + frame * PERIOD
        clock += synth.pulse(edge, edge + PERIOD / 2, VDD)
    signals.add("v(clk)", clock)
    for line in LINES + ["valid"]:
        points = []
        for frame in range(-1, FRAMES):
            edge = FIRST_EDGE + frame * PERIOD
            times = (early or {}).get(line, schedule[line]) if frame < 2 else schedule[line]
            for start, end in times if isinstance(times, list) else [times]:
                points += synth.pulse(edge + start * 1e-9, edge + end * 1e-9, VDD)
        points = [(t, v) for t, v in points if 0 < t < stop]
        if line.endswith("_b"):
            points = [(t, VDD - v) for t, v in points]
        signals.add(f"v({line})", points, initial=VDD if line.endswith("_b") else 0.0)
    return signals.columns()


def test_every_pair_has_its_known_gap(tmp_path, synth):
    path = synth.write(tmp_path / "clock_block.txt", frames(synth))
    found = gaps(read(path), VDD, skip=2)
    assert set(found) == set(PAIRS) == set(EXPECTED_NS)
    for pair, gap in found.items():
        assert gap * 1e9 == pytest.approx(EXPECTED_NS[pair], abs=1e-3), pair


def test_figures_as_a_subprocess(tmp_path, synth):
    synth.write(tmp_path / "clock_block.txt", frames(synth))
    result = run(tmp_path, "clock", "--file", "clock_block.txt", "--skip", "2", "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gap_ns"] == pytest.approx(12, abs=1e-3)
    assert values["gap_cnc_a_ns"] == pytest.approx(12, abs=1e-3)
    assert "# shortest gap: cnc_a cnc_vcmo against cnc_out" in result.stdout


def test_overlap_is_a_negative_gap(tmp_path, synth):
    schedule = dict(SCHEDULE, cmp=(600, 4010))
    path = synth.write(tmp_path / "clock_block.txt", frames(synth, schedule))
    figures_ = measure_clock(path, 2, VDD)
    assert figures_["gap_cmfb_ns"] == pytest.approx(-10, abs=1e-3)
    assert figures_["gap_ns"] == pytest.approx(-10, abs=1e-3)


def test_a_line_held_on_overlaps_the_whole_window(tmp_path, synth):
    columns = frames(synth)
    columns["v(nbr)"] = np.full_like(columns["time"], VDD)
    path = synth.write(tmp_path / "clock_block.txt", columns)
    found = gaps(read(path), VDD, skip=2)
    assert found["cnc_b"] * 1e9 == pytest.approx(-(4010 - 2030), abs=1e-3)


def test_start_up_frames_are_skipped(tmp_path, synth):
    path = synth.write(tmp_path / "clock_block.txt", frames(synth, early={"nbs": (1000, 4010)}))
    assert gaps(read(path), VDD, skip=2)["cnc_b"] * 1e9 == pytest.approx(20, abs=1e-3)
    assert gaps(read(path), VDD, skip=0)["cnc_b"] < 0


def test_a_switch_that_never_turns_on_is_an_error(tmp_path, synth):
    columns = frames(synth)
    columns["v(nbs)"] = np.zeros_like(columns["time"])
    path = synth.write(tmp_path / "clock_block.txt", columns)
    with pytest.raises(MeasureError, match="cnc_sum"):
        gaps(read(path), VDD, skip=2)


def test_too_few_clock_edges_is_an_error(tmp_path, synth):
    path = synth.write(tmp_path / "clock_block.txt", frames(synth))
    with pytest.raises(MeasureError, match="rising clock edges"):
        gaps(read(path), VDD, skip=6)


def test_missing_file_exits_non_zero(tmp_path):
    result = run(tmp_path, "clock", "--file", "clock_block.txt", "--skip", "2", "--vdd", "1.8")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "clock_block.txt: file not found" in result.stderr


@pytest.mark.parametrize("case", ["unparsable.txt", "truncated_row.txt", "no_header.txt", "empty.txt"])
def test_garbled_file_exits_non_zero(tmp_path, synth, case):
    shutil.copy(synth.cases / case, tmp_path / "clock_block.txt")
    result = run(tmp_path, "clock", "--file", "clock_block.txt", "--skip", "2", "--vdd", "1.8")
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_column_exits_non_zero(tmp_path, synth):
    columns = frames(synth)
    del columns["v(p2_b)"]
    synth.write(tmp_path / "clock_block.txt", columns)
    result = run(tmp_path, "clock", "--file", "clock_block.txt", "--skip", "2", "--vdd", "1.8")
    assert result.returncode != 0
    assert "missing column v(p2_b)" in result.stderr
