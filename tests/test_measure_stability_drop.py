import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def write_loop(path, gain):
    frequency = np.logspace(1, 9, 161)
    loop = gain / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e8))
    y = -loop
    with open(path, "w") as handle:
        handle.write("frequency v(x) v(x) v(y) v(y)\n")
        for f, value in zip(frequency, y):
            handle.write(f"{f:.9e} 1 0 {value.real:.9e} {value.imag:.9e}\n")


def run(folder, *args):
    return subprocess.run([sys.executable, "-m", "measure", "stability", *args],
                          cwd=ROOT, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_gain_drop_between_two_loops(tmp_path):
    write_loop(tmp_path / "a.txt", 1000.0)
    write_loop(tmp_path / "b.txt", 500.0)
    result = run(tmp_path, "--loop", "dm=a.txt", "--loop", "shift=b.txt", "--drop", "shift=dm,shift")
    assert result.returncode == 0, result.stderr
    drop = [line for line in result.stdout.splitlines() if line.startswith("shift_gain_drop_db")]
    assert len(drop) == 1
    assert abs(float(drop[0].split("=")[1]) - 20 * np.log10(2)) < 0.01


def test_gain_drop_sign_follows_the_order(tmp_path):
    write_loop(tmp_path / "a.txt", 500.0)
    write_loop(tmp_path / "b.txt", 1000.0)
    result = run(tmp_path, "--loop", "dm=a.txt", "--loop", "shift=b.txt", "--drop", "shift=dm,shift")
    drop = float([line for line in result.stdout.splitlines() if line.startswith("shift_gain_drop_db")][0].split("=")[1])
    assert abs(drop + 20 * np.log10(2)) < 0.01


def test_gain_drop_with_a_missing_loop_fails(tmp_path):
    write_loop(tmp_path / "a.txt", 1000.0)
    result = run(tmp_path, "--loop", "dm=a.txt", "--drop", "shift=dm,shift")
    assert result.returncode != 0
    assert "needs loops" in result.stderr
    assert "shift_gain_drop_db" not in result.stdout
