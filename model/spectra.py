#!/usr/bin/env python3
"""Long spectra of the frame model with RNSF on and off at each corner, against the .noise estimate.

Runs the model and noise testbenches through signoff sim into build/spectra, reruns the model
that the model testbench built with its parameters for 2^16 frames, and writes doc/spectra.png
and build/spectra/table.rst.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.model import NOISE_SEED, RATE, run_model  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.model import floor_af_rthz  # noqa: E402

CORNERS = ("tt", "slow", "fast")
FRAMES = 1 << 16
SEGMENT = 8192
# shorter segments for the picture, averaged more
PLOT_SEGMENT = 1024
BAND = 1e3


def printed(path, name):
    """A figure that a testbench printed as 'name = value' in its command log."""
    if not path.is_file():
        raise MeasureError(f"{path}: not found")
    found = re.findall(rf"^{name} = (\S+)$", path.read_text(), re.M)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} values of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {found[0]} is not a number") from None


def parameters(path):
    if not path.is_file():
        raise MeasureError(f"{path}: not found")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.fullmatch(r"\+(\w+)=([-+0-9.eE]+)", line.strip())
        if not match:
            raise MeasureError(f"{path}: line {number} is not +name=value")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds no number") from None
    return values


OUT = ROOT / "build/spectra"


def simulate():
    run = subprocess.run(["signoff", "sim", "signoff/springmass.toml", "model", "noise", "--corner", ",".join(CORNERS),
                          "--samples", "0", "-j", "3", "--out", str(OUT)], cwd=ROOT)
    if run.returncode != 0:
        raise MeasureError(f"signoff sim failed (exit {run.returncode})")


def corner_spectra(corner):
    out = OUT
    model_dir = out / "spec/model" / corner
    noise_dir = out / "spec/noise" / corner
    values = parameters(model_dir / "model_parameters.txt")
    gain = printed(model_dir / "command.log", "gain_mv_per_ff")
    binary = model_dir / "model_build/Vspringmass_frames"

    found = {"corner": corner, "gain": gain, "estimate": printed(noise_dir / "command.log", "floor_af_rthz"),
             "estimate_off": printed(noise_dir / "command.log", "floor_rnsf_off_af_rthz")}
    for rnsf, key in ((1, "on"), (0, "off")):
        frames = run_model(binary, values, FRAMES, noise=1, seed=NOISE_SEED, rnsf=rnsf, dc=0, error_p=0,
                           error_n=0, step_dc=0)
        found[key] = floor_af_rthz(frames["out3"], gain, RATE, BAND, SEGMENT)
        found[f"{key}_frames"] = frames["out3"]
    return found


def density(out, gain):
    from scipy.signal import welch

    return welch(np.asarray(out) * 1e3 / abs(gain) * 1e3, fs=RATE, nperseg=PLOT_SEGMENT, detrend="constant")


def commit():
    """Short hash of HEAD, marked where tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise MeasureError("cannot read the commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    return head.stdout.strip() + (" with local changes" if changed.stdout.strip() else "")


def plot(results, path, made_at):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for found, colour in zip(results, ("C0", "C1", "C2")):
        for key, style in (("on", "-"), ("off", ":")):
            frequency, psd = density(found[f"{key}_frames"], found["gain"])
            label = f"{found['corner']}, RNSF {key}"
            axis.semilogx(frequency[1:], np.sqrt(psd[1:]), style, color=colour, linewidth=0.8, label=label)
    axis.axvline(BAND, color="grey", linewidth=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred (aF/rtHz)")
    axis.set_title(f"Frame model, {FRAMES} frames at 250 kHz, seed {NOISE_SEED}, make spectra at {made_at}",
                   fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_ylim(0, None)
    axis.legend(fontsize=7, ncol=3, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)


def table(results):
    rule = "======  =========  =========  ========  =========  =========  ========"
    lines = [rule, "Corner  Model on   Estimate   Apart     Model off  Estimate   Apart", rule]
    for found in results:
        apart_on = 100 * (found["on"] / found["estimate"] - 1)
        apart_off = 100 * (found["off"] / found["estimate_off"] - 1)
        lines.append(f"{found['corner']:<6s}  {found['on']:<9.3f}  {found['estimate']:<9.3f}  {apart_on:+7.1f} %  "
                     f"{found['off']:<9.3f}  {found['estimate_off']:<9.3f}  {apart_off:+7.1f} %")
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--reuse", action="store_true", help="read the runs already in build/spectra")
    arguments = parser.parse_args()
    made_at = commit()
    if not arguments.reuse:
        simulate()
    results = [corner_spectra(corner) for corner in CORNERS]
    text = table(results)
    (OUT / "table.rst").write_text(text)
    print(text, end="")
    plot(results, ROOT / "doc/spectra.png", made_at)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"spectra: {error}", file=sys.stderr)
        sys.exit(1)
