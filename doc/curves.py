#!/usr/bin/env python3
"""Datasheet curves from the run folders of signoff sim."""

import argparse
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.edges import rising_edges  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.frames import sample_frames  # noqa: E402
from measure.gain import COLUMNS as GAIN_COLUMNS, fit_gain  # noqa: E402
from measure.settling import COLUMNS as SETTLING_COLUMNS, measure_settling  # noqa: E402
from measure.stability import COLUMNS as LOOP_COLUMNS, gain_margin, loop_phase, margins, voltage_ratio  # noqa: E402
from measure.waveform import read  # noqa: E402

BENCHES = ROOT / "benches" / "benches.toml"

SIMULATED = ("cells", "benches", "measure", "layout", "signoff")

DRAWN_BLOCKS = {"amplifier": "amplifier", "cmfb": "CMFB", "rnsf_network": "RNSF network"}

# about 640 x 440 pixels, a few tens of kB per curve
FIGURE_SIZE = (6.4, 4.4)
DPI = 100

SAMPLER_GUARD_S = 10e-9
FLOOR_MV = 1e-4


@dataclass
class Run:
    bench: str
    folder: Path
    corner: str
    vdd: float
    temperature: float
    netlist: str
    commit: str

    def source(self):
        return (
            f"{self.bench} testbench, {self.corner} ({self.vdd:g} V, {self.temperature:g} C), "
            f"commit {self.commit}\n{self.netlist}"
        )


def _find(pattern, text, what, path):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise MeasureError(f"{path}: no {what} found")
    return match.group(1)


def _netlist(path):
    """Which drawn blocks the run simulated from their extraction."""
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    extracted = re.findall(r"^\* (\S+), extracted by Magic", path.read_text(), re.MULTILINE)
    drawn = [DRAWN_BLOCKS[name] for name in DRAWN_BLOCKS if name in extracted]
    if not drawn:
        return "schematic"
    if len(drawn) == 1:
        listed = drawn[0]
    else:
        listed = ", ".join(drawn[:-1]) + " and " + drawn[-1]
    return f"{listed} extracted, the rest schematic"


def _git(*arguments):
    result = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def _commit():
    """The worktree's commit, marked when anything that a run reads differs from it."""
    commit = _git("rev-parse", "--short=7", "HEAD")
    if _git("status", "--porcelain", "--", *SIMULATED):
        commit += " with local changes"
    return commit


def load_run(bench, folder, commit):
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: file not found (not a signoff sim run folder)")
    text = deck.read_text()
    return Run(
        bench=bench,
        folder=folder,
        corner=_find(r"^\* run at ([^,\s]+),", text, "corner line", deck),
        vdd=float(_find(r"^\.param vdd=(\S+)", text, ".param vdd", deck)),
        temperature=float(_find(r"^\.temp (\S+)", text, ".temp line", deck)),
        netlist=_netlist(folder / "cells.spice"),
        commit=commit,
    )


def bench_skip(bench):
    """Warm-up frames that the bench's own measure drops, from its post command."""
    benches = tomllib.loads(BENCHES.read_text())["bench"]
    post = next((entry["post"] for entry in benches if entry["name"] == bench and "post" in entry), None)
    if post is None:
        raise MeasureError(f"{BENCHES}: no post command for bench {bench}")
    words = shlex.split(post)
    if "--skip" not in words:
        raise MeasureError(f"{BENCHES}: bench {bench} has no --skip")
    return int(words[words.index("--skip") + 1])


def _titled(figure, title, run):
    figure.suptitle(f"{title}\n{run.source()}", fontsize=9)
    figure.tight_layout()


def _save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_gain(run, out):
    data = read(run.folder / "gain.txt", GAIN_COLUMNS)
    frames = sample_frames(data, run.vdd, bench_skip("gain"), extra=["v(dcf)"], minimum=3)
    dc = frames.extra["v(dcf)"]
    output = frames.differential_mv
    figures = fit_gain(dc, output)
    slope, offset = figures["gain_mv_per_ff"], figures["offset_mv"]
    residual_uv = 1e3 * (output - (slope * dc + offset))

    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1.4]})
    line = np.linspace(dc.min(), dc.max(), 2)
    top.plot(line, slope * line + offset, color="tab:blue", linewidth=1,
             label=f"fit: {slope:.2f} mV/fF, offset {offset:+.2f} mV")
    top.plot(dc, output, "o", color="black", markersize=4, label="end of phase 3")
    top.set_ylabel("outp - outn (mV)")
    top.grid(True, linewidth=0.3)
    top.legend(fontsize=8, loc="upper left")

    bottom.axhline(0, color="tab:blue", linewidth=1)
    bottom.plot(dc, residual_uv, "o", color="black", markersize=4)
    bottom.set_ylabel("residual (uV)")
    bottom.set_xlabel("dC per side (fF)")
    bottom.grid(True, linewidth=0.3)

    _titled(figure, "Output against capacitance change", run)
    _save(figure, out / "gain.png")


def plot_settling(run, out):
    skip = bench_skip("settling")
    data = read(run.folder / "settling_fast.txt", SETTLING_COLUMNS)
    frames = sample_frames(data, run.vdd, skip, extra=["v(dcf)"], minimum=2)
    error = measure_settling(run.folder / "settling_fast.txt", run.folder / "settling_slow.txt", skip, run.vdd)

    time = data["time"]
    output = 1e3 * (data["v(outp)"] - data["v(outn)"])
    starts = rising_edges(time, data["v(valid)"], run.vdd / 2)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_SIZE,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(1e6 * time, output, color="tab:blue", linewidth=0.8)
    top.plot(1e6 * frames.time, frames.differential_mv, "o", color="black", markersize=4,
             label="kept samples, end of phase 3")
    top.set_xlabel("time (us)")
    top.set_ylabel("outp - outn (mV)")
    top.grid(True, linewidth=0.3)
    reach = np.abs(output).max()
    top.set_ylim(-1.15 * reach, 1.6 * reach)
    top.legend(fontsize=8, loc="upper left")

    # The differential output moves by under 1 mV in the last few ns, as valid falls and the
    # samplers' switches open. Each frame is measured against its level just before that, so
    # the curve shows the loop's settling and not the kick.
    for end, sample in zip(frames.time, frames.differential_mv):
        earlier = starts[starts < end]
        if not earlier.size:
            raise MeasureError(f"{data.path}: no rising edge of valid before the sample at {end:.6g} s")
        stop = end - SAMPLER_GUARD_S
        settled = np.interp(stop, time, output)
        inside = (time >= earlier[-1]) & (time <= stop)
        distance = np.abs(output[inside] - settled)
        bottom.semilogy(1e9 * (time[inside] - earlier[-1]), np.maximum(distance, FLOOR_MV),
                        linewidth=0.8, label=f"{sample:+.0f} mV frame")
    threshold = 1e-3 * np.abs(frames.differential_mv).min()
    bottom.axhline(threshold, color="gray", linestyle="--", linewidth=0.8)
    bottom.text(0.01, threshold, "0.1 % of the sample", transform=bottom.get_yaxis_transform(),
                ha="left", va="bottom", fontsize=7, color="gray")
    bottom.set_xlabel("time from the start of phase 3 (ns)")
    bottom.set_ylabel("distance (mV)")
    bottom.set_ylim(FLOOR_MV, None)
    bottom.grid(True, which="both", linewidth=0.3)
    bottom.legend(fontsize=7, loc="upper right", ncol=2)

    title = (f"Settling of +-32 fF steps at 250 kHz, {error['error_pct']:.4f} % from the run "
             f"with phases four times longer")
    _titled(figure, title, run)
    _save(figure, out / "settling.png")


def plot_loop_gain(run, out):
    data = read(run.folder / "stab_dm.txt", LOOP_COLUMNS)
    frequency = data["frequency"]
    loop_gain = voltage_ratio(data["v(x)"], data["v(y)"])
    result = margins(frequency, loop_gain)
    crossover = result["crossover_hz"]
    margin = result["phase_margin_deg"]
    phase = loop_phase(loop_gain)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    top.semilogx(frequency, 20 * np.log10(np.abs(loop_gain)), color="tab:blue", linewidth=1)
    top.axhline(0, color="gray", linewidth=0.8)
    top.set_ylabel("|T| (dB)")
    top.grid(True, which="both", linewidth=0.3)

    bottom.semilogx(frequency, phase, color="tab:blue", linewidth=1)
    bottom.axhline(-180, color="gray", linewidth=0.8)
    bottom.vlines(crossover, -180, margin - 180, color="tab:red", linewidth=1.5)
    bottom.annotate(f"phase margin {margin:.1f} deg", (crossover, margin / 2 - 180),
                    xytext=(6, 0), textcoords="offset points", va="center", fontsize=8, color="tab:red")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", linewidth=0.3)

    for axis in (top, bottom):
        axis.axvline(crossover, color="tab:red", linestyle="--", linewidth=0.8)
    top.annotate(f"crossover {crossover / 1e6:.2f} MHz", (crossover, 0), xytext=(6, 6),
                 textcoords="offset points", fontsize=8, color="tab:red")

    try:
        attenuation = gain_margin(frequency, loop_gain)
    except MeasureError:
        attenuation = None
    if attenuation and attenuation["phase_crossover_hz"] is not None:
        top.plot(attenuation["phase_crossover_hz"], -attenuation["gain_margin_db"], "v", color="tab:red",
                 markersize=5, label=f"gain margin {attenuation['gain_margin_db']:.1f} dB")
        top.legend(fontsize=8, loc="lower left")

    _titled(figure, "Differential loop gain T in the held phase-3 state", run)
    _save(figure, out / "loop_gain.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain", metavar="FOLDER", help="run folder of the gain testbench")
    parser.add_argument("--settling", metavar="FOLDER", help="run folder of the settling testbench")
    parser.add_argument("--stability", metavar="FOLDER", help="run folder of the stability testbench")
    parser.add_argument("--commit", help="commit the runs were made at (default: the worktree's)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs")
    args = parser.parse_args(argv)

    plots = [(name, folder, plot) for name, folder, plot in (
        ("gain", args.gain, plot_gain),
        ("settling", args.settling, plot_settling),
        ("stability", args.stability, plot_loop_gain),
    ) if folder]
    if not plots:
        parser.error("give at least one run folder")

    out = Path(args.out)
    failed = False
    try:
        commit = args.commit or _commit()
    except MeasureError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    for name, folder, plot in plots:
        try:
            plot(load_run(name, folder, commit), out)
        except (MeasureError, OSError, KeyError) as error:
            print(f"curves: {name}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
