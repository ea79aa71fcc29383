#!/usr/bin/env python3
"""springmass model: block runs give the frame model's parameters, and its gain meets the transistors'."""

import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.decks import environment, project_deck, results, simulate  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.gain import fit_gain, measure_gain  # noqa: E402
from measure.model import (SIDES, amplifier_response, closed_loop_time_constant, deck_parameters,  # noqa: E402
                           feedback_factor, floor_af_rthz, gain_error_pct, gate_capacitance, ktc_energy,
                           loop_crossover, network_capacitances, noise_density, read_frames, rejection_db,
                           sampled_output_noise)
from measure.settling import relative_error_pct  # noqa: E402

SOURCES = [ROOT / "model/springmass_model_pkg.sv", ROOT / "model/springmass_frames.sv"]
NETWORK_READS = [f"{name}_{side}" for name in ("a2_island", "a2_outputs", "a3_island", "a3_outputs", "a3_common",
                                               "a3_reference", "a3_cosa", "a3_gate", "a0_island", "a0_common")
                 for side in SIDES]

VREF = 0.6
RATE = 250e3
# phase lengths at 250 kHz from the clock generator's phase table
PHASE2 = 1.35e-6
PHASE3 = 1.95e-6
GAIN_DC_FF = (-20, -10, 0, 10, 20)
STEP_FF = 32
SETTLING_FRAMES = 8
SETTLING_SKIP = 3
ERROR_V = 2e-3
NOISE_FRAMES = 1 << 15
NOISE_SEED = 20261221
TRANSISTOR_GAIN_SKIP = 3


def phase_loop(frequency, gain, admittance, feedback, island, cosa, cgate_network):
    """beta, crossover, time constant and gate capacitance of one phase's loop, per side mean.

    The gate capacitance is read at the loop's crossover, which depends on it, so two passes.
    """
    cgate = {side: gate_capacitance(frequency, admittance, 1e6) + cgate_network[side] for side in SIDES}
    for _ in range(2):
        beta = sum(feedback_factor(feedback[side], island[side], cosa[side], cgate[side]) for side in SIDES) / 2
        crossover = loop_crossover(frequency, gain, beta)
        cgate = {side: gate_capacitance(frequency, admittance, crossover) + cgate_network[side] for side in SIDES}
    beta = sum(feedback_factor(feedback[side], island[side], cosa[side], cgate[side]) for side in SIDES) / 2
    return beta, crossover, closed_loop_time_constant(frequency, gain, beta), cgate


def build_model(folder):
    build = folder / "model_build"
    command = ["verilator", "--binary", "-O2", "--top-module", "springmass_frames", "-Mdir", str(build),
               *map(str, SOURCES)]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "model_build.log").write_text(run.stdout + run.stderr)
    binary = build / "Vspringmass_frames"
    if run.returncode != 0 or not binary.is_file():
        raise MeasureError(f"verilator failed (exit {run.returncode}), see model_build.log")
    return binary


def run_model(binary, parameters, frames, **settings):
    arguments = {**parameters, **settings, "frames": frames}
    command = [str(binary)] + [f"+{name}={value}" for name, value in arguments.items()]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise MeasureError(f"model run failed (exit {run.returncode}): {(run.stdout + run.stderr).strip()[-300:]}")
    return read_frames(run.stdout, frames)


def model_parameters(folder, temp):
    reads = results(simulate("model_network", project_deck("model_network", "springmass model: network run", top=False),
                             folder), NETWORK_READS, "the network run")
    network = network_capacitances(reads)

    simulate("model_amplifier", project_deck("model_amplifier", "springmass model: amplifier run", top=False), folder)
    response = amplifier_response(folder / "model_amplifier_ac.txt")
    frequency = response["frequency"]
    noise2 = noise_density(folder / "model_noise2.txt", frequency)
    noise3 = noise_density(folder / "model_noise3.txt", frequency)

    fixture = deck_parameters((ROOT / "benches/fixture.spice").read_text(), ["cstatic", "cparasitic"])
    sensor = fixture["cstatic"] + fixture["cparasitic"]
    cosa = {side: network[side]["cosa"] for side in SIDES}
    wiring = {side: network[side]["cgate_network"] for side in SIDES}

    beta2, crossover2, tau2, _ = phase_loop(
        frequency, response["gain2"], response["gate2"], {side: network[side]["cni"] for side in SIDES},
        {side: sensor + network[side]["cnet2"] for side in SIDES}, cosa, wiring)
    beta3, crossover3, tau3, cgate = phase_loop(
        frequency, response["gain3"], response["gate3"], {side: network[side]["ci"] for side in SIDES},
        {side: sensor + network[side]["cnet3"] for side in SIDES}, cosa, wiring)

    parameters = {"vref": VREF, "kt": ktc_energy(temp), "cstatic": fixture["cstatic"],
                  "cparasitic": fixture["cparasitic"], "t2": PHASE2, "t3": PHASE3,
                  "a0": abs(response["gain3"][0]), "tau2": tau2, "tau3": tau3,
                  "sigma2": sampled_output_noise(frequency, noise2, response["gain2"], beta2),
                  "sigma3": sampled_output_noise(frequency, noise3, response["gain3"], beta3)}
    for side in SIDES:
        for name in ("ci", "cni", "cnc", "cnc_join", "ccm", "cosa", "cnet2", "cnet3"):
            parameters[f"{name}_{side}"] = network[side][name]
        parameters[f"cgate_{side}"] = cgate[side]
    loops = {"beta2": beta2, "beta3": beta3, "crossover2": crossover2, "crossover3": crossover3}
    return parameters, loops


def model_figures(binary, parameters):
    quiet = {"noise": 0, "error_p": 0, "error_n": 0, "step_dc": 0}

    outputs = [run_model(binary, parameters, 3, **quiet, rnsf=1, dc=dc * 1e-15)["out3"][-1] for dc in GAIN_DC_FF]
    gain = fit_gain(GAIN_DC_FF, [out * 1e3 for out in outputs])

    settling = {**quiet, "rnsf": 1, "dc": 0, "step_dc": STEP_FF * 1e-15}
    fast = run_model(binary, parameters, SETTLING_FRAMES, **settling)["out3"][SETTLING_SKIP:]
    slow = run_model(binary, {**parameters, "t2": 4 * PHASE2, "t3": 4 * PHASE3}, SETTLING_FRAMES,
                     **settling)["out3"][SETTLING_SKIP:]
    settling_pct = relative_error_pct(fast * 1e3, slow * 1e3)

    shifts = {}
    for rnsf in (0, 1):
        base = run_model(binary, parameters, 3, **quiet, rnsf=rnsf, dc=0)["out3"][-1]
        moved = run_model(binary, parameters, 3, **{**quiet, "error_p": ERROR_V}, rnsf=rnsf, dc=0)["out3"][-1]
        shifts[rnsf] = moved - base
    rejection = rejection_db(shifts[0], shifts[1])

    floors = {}
    for rnsf in (1, 0):
        frames = run_model(binary, parameters, NOISE_FRAMES, noise=1, seed=NOISE_SEED, rnsf=rnsf, dc=0,
                           error_p=0, error_n=0)
        floors[rnsf] = floor_af_rthz(frames["out3"], gain["gain_mv_per_ff"], RATE)

    return {"gain_mv_per_ff": gain["gain_mv_per_ff"], "linearity_pct": gain["linearity_pct"],
            "settling_error_pct": settling_pct, "rejection_db": rejection,
            "shift_off_mv": shifts[0] * 1e3, "floor_af_rthz": floors[1], "floor_rnsf_off_af_rthz": floors[0]}


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))

    parameters, loops = model_parameters(folder, temp)
    (folder / "model_parameters.txt").write_text(
        "".join(f"+{name}={value:.9g}\n" for name, value in parameters.items()))
    binary = build_model(folder)
    figures = model_figures(binary, parameters)

    simulate("gain", project_deck("gain", "springmass model: transistor gain run"), folder)
    transistor = measure_gain(folder / "gain.txt", TRANSISTOR_GAIN_SKIP, vdd)["gain_mv_per_ff"]

    print("# model: frame model in Verilator, parameters from the network and amplifier block runs")
    print(f"gain_error_pct = {gain_error_pct(figures['gain_mv_per_ff'], transistor):.6g}")
    print(f"transistor_gain_mv_per_ff = {transistor:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"open_loop_gain_db = {20 * math.log10(parameters['a0']):.6g}")
    print(f"tau2_ns = {parameters['tau2'] * 1e9:.6g}")
    print(f"tau3_ns = {parameters['tau3'] * 1e9:.6g}")
    print(f"crossover3_mhz = {loops['crossover3'] / 1e6:.6g}")
    print(f"beta3 = {loops['beta3']:.6g}")
    print(f"sigma2_mv = {parameters['sigma2'] * 1e3:.6g}")
    print(f"sigma3_mv = {parameters['sigma3'] * 1e3:.6g}")
    for side in SIDES:
        for name in ("ci", "cni", "cnc", "ccm"):
            print(f"{name}_{side}_ff = {parameters[f'{name}_{side}'] * 1e15:.6g}")
        print(f"cosa_{side}_pf = {parameters[f'cosa_{side}'] * 1e12:.6g}")
        print(f"cgate_{side}_pf = {parameters[f'cgate_{side}'] * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
