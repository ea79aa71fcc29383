import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.cli import main

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 4e-6
SWEEP = [-20.0, -10.0, 0.0, 10.0, 20.0]


def figures(text):
    values = {}
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        name, equals, value = line.partition(" = ")
        assert equals, line
        values[name] = float(value)
    return values


def run(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", "measure", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def write_gain(folder, synth):
    dc = [0.0, 0.0, *SWEEP]
    differential = (29.4 * np.array(dc) - 2.0) / 1e3
    differential[0] = 0.5
    columns = synth.converter(PERIOD, differential, dc)
    synth.write(folder / "gain.txt", synth.select(columns, "v(valid)", "v(outp)", "v(outn)", "v(dcf)"))


def test_gain_as_a_subprocess(tmp_path, synth):
    write_gain(tmp_path, synth)
    result = run(tmp_path, "gain", "--file", "gain.txt", "--skip", "2", "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["gain_mv_per_ff", "offset_mv", "linearity_pct"]
    assert values["gain_mv_per_ff"] == pytest.approx(29.4, rel=1e-5)
    assert values["offset_mv"] == pytest.approx(-2.0, abs=1e-4)


def test_missing_file_exits_non_zero(tmp_path):
    result = run(tmp_path, "gain", "--file", "gain.txt", "--skip", "2", "--vdd", "1.8")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "gain.txt: file not found" in result.stderr


def test_failed_check_prints_no_figure(tmp_path, synth, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_gain(tmp_path, synth)
    assert main(["gain", "--skip", "5", "--vdd", "1.8"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "3 needed after skipping 5" in output.err


def test_stability_prints_each_good_loop(tmp_path, synth, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = np.logspace(0, 9, 91)
    loop = 1e4 / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 2e6))
    vx = 1 / (1 + loop)
    synth.write(tmp_path / "stab_dm.txt", {"frequency": frequency, "v(x)": vx, "v(y)": vx - 1})
    synth.write(tmp_path / "stab_cm.txt", {"frequency": frequency, "v(x)": vx, "v(y)": 1 - vx})

    assert main(["stability", "--loop", "dm=stab_dm.txt", "--loop", "cm=stab_cm.txt"]) == 1
    output = capsys.readouterr()
    values = figures(output.out)
    assert list(values) == ["pm_dm_deg", "fc_dm_mhz", "dcgain_dm_db", "gm_dm_db"]
    assert values["fc_dm_mhz"] == pytest.approx(0.91, rel=0.02)
    assert "loop cm" in output.err and "positive feedback" in output.err


def write_three_poles(path, synth):
    frequency = np.logspace(0, 9, 181)
    loop = 300 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6) * (1 + 1j * frequency / 1e7))
    vx = 1 / (1 + loop)
    synth.write(path, {"frequency": frequency, "v(x)": vx, "v(y)": vx - 1})


def test_stability_measures_every_named_loop(tmp_path, synth, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_three_poles(tmp_path / "stab_dm.txt", synth)
    write_three_poles(tmp_path / "stab_servo.txt", synth)
    write_three_poles(tmp_path / "stab_firstcm.txt", synth)

    assert main(["stability", "--loop", "dm=stab_dm.txt", "--loop", "servo=stab_servo.txt"]) == 0
    values = figures(capsys.readouterr().out)
    assert [name for name in values if name.startswith("gm_")] == ["gm_dm_db", "gm_servo_db"]
    assert values["gm_servo_db"] == pytest.approx(31.29, abs=0.1)
    assert values["pm_servo_deg"] == pytest.approx(values["pm_dm_deg"])


def test_stability_fails_on_a_loop_given_twice_or_garbled(tmp_path, synth, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_three_poles(tmp_path / "dm.txt", synth)
    write_three_poles(tmp_path / "stab_dm.txt", synth)
    assert main(["stability", "--loop", "dm=dm.txt", "--loop", "dm=stab_dm.txt"]) == 1
    output = capsys.readouterr()
    assert "loop dm is given twice" in output.err
    assert list(figures(output.out)).count("pm_dm_deg") == 1

    (tmp_path / "stab_servo.txt").write_text("frequency v(x) v(x) v(y) v(y)\n1e3 1 0 oops 0\n")
    assert main(["stability", "--loop", "dm=dm.txt", "--loop", "servo=stab_servo.txt"]) == 1
    output = capsys.readouterr()
    assert "stab_servo.txt" in output.err
    values = figures(output.out)
    assert "pm_dm_deg" in values and "pm_servo_deg" not in values


def test_rejection_note_and_figures(tmp_path, synth, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    signs = np.array([1, -1] * 4)
    for name, shift in (("rejection_off.txt", 170.0), ("rejection_on.txt", 0.0)):
        columns = synth.converter(PERIOD, shift * signs / 1e3)
        points = []
        for frame, sign in enumerate(signs):
            start = frame * PERIOD
            points += [(start - 0.003 * PERIOD, 0), (start - 0.002 * PERIOD, 2e-3 * sign)]
            points += [(start + 0.51 * PERIOD, 2e-3 * sign), (start + 0.52 * PERIOD, 0)]
        columns = synth.extend(columns, "v(verr)", points)
        synth.write(tmp_path / name, synth.select(columns, "v(valid)", "v(outp)", "v(outn)", "v(clk)", "v(verr)"))

    arguments = ["rejection", "--skip", "1", "--vdd", "1.8", "--expected-mv", "170"]
    assert main(arguments) == 0
    output = capsys.readouterr().out
    assert output.splitlines()[0].startswith("# ")
    values = figures(output)
    assert values == pytest.approx(
        {"shift_off_mv": 170.0, "shift_on_mv": 0.0, "rejection_db": 120.0, "expected_off_mv": 170.0}, abs=1e-6
    )

    assert main(arguments[:-1] + ["400"]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "not within 35 %" in output.err


def test_other_benches_wired(tmp_path, synth, capsys, monkeypatch):
    from test_measure_convert import COMMON, DC, write_convert
    from test_measure_settling import write_pair
    from test_measure_startup import errors, write_startup

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_convert(tmp_path, synth, DC, COMMON)
    write_pair(tmp_path, synth, [0.3, 0.002, 0.0005, -0.001])
    write_startup(tmp_path, synth, errors(7.0, -3.0))

    assert main(["convert", "--file", "convert.txt", "--skip", "1", "--vdd", "1.8"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["power_uw"] == pytest.approx(308.25, rel=1e-5)
    assert list(values) == ["gain_mv_per_ff", "power_uw", "swing_mv", "cm_mv"]

    arguments = ["settling", "--fast", "settling_fast.txt", "--slow", "settling_slow.txt", "--skip", "1"]
    assert main([*arguments, "--vdd", "1.8"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["error_pct"] == pytest.approx(0.2, rel=1e-5)
    assert set(values) == {"error_pct", "phase1_ns_fast", "phase1_ns_slow", "phase2_ns_fast", "phase2_ns_slow"}

    assert main(["startup", "--file", "startup.txt", "--vdd", "1.8", "--first", "10", "--last", "20"]) == 0
    values = figures(capsys.readouterr().out)
    assert values == pytest.approx({"cm_error_mv": 7.0, "cm_final_mv": -3.0}, rel=1e-5)
