import math

import numpy as np
import pytest

from conftest import write_wrdata
from measure import MeasureError
from measure.model import (amplifier_response, closed_loop_time_constant, deck_parameters, feedback_factor,
                           floor_af_rthz, gain_error_pct, gate_capacitance, loop_crossover, network_capacitances,
                           noise_density, read_frames, rejection_db, sampled_output_noise, spice_number)

FREQUENCY = np.logspace(0, 9, 181)


def single_pole(a0=1e4, pole=100.0):
    return a0 / (1 + 1j * FREQUENCY / pole)


def network_reads(**changes):
    base = {"a2_island": 4.618e-12, "a2_outputs": 37.85e-15, "a3_island": 4.660e-12, "a3_outputs": 37.78e-15,
            "a3_common": 75.69e-15, "a3_reference": 307.3e-15, "a3_cosa": 4.18e-12, "a3_gate": 4.197e-12,
            "a0_island": 4.618e-12, "a0_common": 37.85e-15}
    base.update(changes)
    return {f"{name}_{side}": value for name, value in base.items() for side in "pn"}


# SPICE values and the fixture's parameters

def test_spice_numbers():
    assert spice_number("550f") == pytest.approx(550e-15)
    assert spice_number("2p") == pytest.approx(2e-12)
    assert spice_number("10meg") == pytest.approx(1e7)
    assert spice_number("-1.5e-3") == pytest.approx(-1.5e-3)
    for garbled in ("2x", "f", "", "1..2p"):
        with pytest.raises(MeasureError):
            spice_number(garbled)


def test_deck_parameters():
    text = "* sensor\n.param cstatic=550f cparasitic=2p\n.param other = 3\n"
    assert deck_parameters(text, ["cstatic", "cparasitic"]) == pytest.approx({"cstatic": 550e-15, "cparasitic": 2e-12})
    with pytest.raises(MeasureError, match="no .param"):
        deck_parameters(text, ["cstatic", "cmissing"])
    with pytest.raises(MeasureError, match="twice"):
        deck_parameters(text + ".param cstatic=600f\n", ["cstatic"])


# network reads

def test_network_capacitances_known_answer():
    found = network_capacitances(network_reads())
    for side in "pn":
        assert found[side]["ci"] == pytest.approx(37.78e-15)
        assert found[side]["cni"] == pytest.approx(37.85e-15)
        assert found[side]["cnc"] == pytest.approx(37.84e-15)
        assert found[side]["cnc_join"] == pytest.approx(42e-15)
        assert found[side]["cgate_network"] == pytest.approx(17e-15)
        assert found[side]["cnet3"] == pytest.approx(4.618e-12)


def test_network_capacitances_refuse_swapped_or_missing_reads():
    # CNC comes from RNSF on less RNSF off, so swapped reads give a negative capacitance
    with pytest.raises(MeasureError, match="CNC"):
        network_capacitances(network_reads(a3_common=37.85e-15, a0_common=75.69e-15))
    with pytest.raises(MeasureError, match="negative|positive"):
        network_capacitances(network_reads(a3_outputs=-37.78e-15))
    reads = network_reads()
    del reads["a3_cosa_n"]
    with pytest.raises(MeasureError, match="a3_cosa_n"):
        network_capacitances(reads)


# loop

def test_feedback_factor_known_answer():
    # k = 4.6 p x 4.4 / 4 - 4 p = 1.06 p
    assert feedback_factor(37.5e-15, 4.6e-12, 4e-12, 0.4e-12) == pytest.approx(37.5 / 1060, rel=1e-9)
    assert feedback_factor(75e-15, 4.6e-12, 4e-12, 0.4e-12) == pytest.approx(2 * 37.5 / 1060, rel=1e-9)
    with pytest.raises(MeasureError):
        feedback_factor(37.5e-15, 4.6e-12, 4e-12, -0.4e-12)


def test_crossover_and_time_constant_of_a_single_pole():
    # beta A0 = 100, so |T| = 1 at 100 Hz x sqrt(100^2 - 1) and the closed loop has its pole at 10.1 kHz
    gain = single_pole()
    assert loop_crossover(FREQUENCY, gain, 0.01) == pytest.approx(100 * math.sqrt(9999), rel=0.01)
    assert closed_loop_time_constant(FREQUENCY, gain, 0.01) == pytest.approx(1 / (2 * math.pi * 10100), rel=0.01)
    assert closed_loop_time_constant(FREQUENCY, gain, 0.02) == pytest.approx(1 / (2 * math.pi * 20100), rel=0.01)


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasureError, match="never falls"):
        loop_crossover(FREQUENCY, single_pole(a0=50), 0.01)
    with pytest.raises(MeasureError, match="never falls"):
        closed_loop_time_constant(FREQUENCY, np.full(FREQUENCY.size, 1e4 + 0j), 0.01)


def test_sampled_noise_of_a_white_input():
    # e^2 |A / (1 + beta A)|^2 is e^2 (A0 / (1 + beta A0))^2 over a single pole at f3, integrated from 1 kHz
    density = 10e-9
    gain = single_pole()
    f3 = 10100.0
    low_gain = 1e4 / 101
    expected = math.sqrt(density**2 * low_gain**2 * f3 * (math.pi / 2 - math.atan(1e3 / f3)))
    output = density * np.abs(gain)
    assert sampled_output_noise(FREQUENCY, output, gain, 0.01) == pytest.approx(expected, rel=0.01)
    assert sampled_output_noise(FREQUENCY, 2 * output, gain, 0.01) == pytest.approx(2 * expected, rel=0.01)


def test_sampled_noise_refuses_bad_input():
    gain = single_pole()
    with pytest.raises(MeasureError, match="negative"):
        sampled_output_noise(FREQUENCY, -np.abs(gain) * 1e-8, gain, 0.01)
    with pytest.raises(MeasureError, match="different points"):
        sampled_output_noise(FREQUENCY[:-1], np.abs(gain[:-1]) * 1e-8, gain, 0.01)


def test_gate_capacitance():
    admittance = 2j * math.pi * FREQUENCY * 0.55e-12
    assert gate_capacitance(FREQUENCY, admittance, 1.2e6) == pytest.approx(0.55e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        gate_capacitance(FREQUENCY, -admittance, 1.2e6)
    with pytest.raises(MeasureError, match="outside"):
        gate_capacitance(FREQUENCY, admittance, 1e10)


# block run files

def test_amplifier_and_noise_files(tmp_path):
    gain = single_pole()
    gate = 2j * math.pi * FREQUENCY * 0.5e-12
    path = write_wrdata(tmp_path / "ac.txt", {"frequency": FREQUENCY, "gain2": gain, "gain3": gain,
                                              "gate2": gate, "gate3": gate})
    data = amplifier_response(path)
    assert data["gain3"][0] == pytest.approx(gain[0])
    noise = write_wrdata(tmp_path / "noise.txt", {"frequency": FREQUENCY, "onoise_spectrum": np.abs(gain) * 1e-8})
    assert noise_density(noise, data["frequency"])[0] == pytest.approx(abs(gain[0]) * 1e-8)
    with pytest.raises(MeasureError, match="differ"):
        noise_density(noise, data["frequency"] * 1.1)

    short = write_wrdata(tmp_path / "short.txt", {"frequency": FREQUENCY, "gain2": gain, "gain3": gain})
    with pytest.raises(MeasureError, match="missing column"):
        amplifier_response(short)
    with pytest.raises(MeasureError, match="not found"):
        amplifier_response(tmp_path / "none.txt")


# model output

def frames_text(rows):
    return "\n".join(f"frame {index} " + " ".join(f"{value:.6e}" for value in row) for index, row in enumerate(rows))


def test_read_frames():
    text = "some banner\n" + frames_text([(1e-15, 0.1, 0.2), (-1e-15, -0.1, -0.2)]) + "\n- finish\n"
    frames = read_frames(text, 2)
    assert frames["out3"] == pytest.approx([0.2, -0.2])
    assert frames["dc"] == pytest.approx([1e-15, -1e-15])


def test_read_frames_refuses_garbled_output():
    good = frames_text([(0, 0.1, 0.2), (0, 0.1, 0.2)])
    with pytest.raises(MeasureError, match="expected 3"):
        read_frames(good, 3)
    with pytest.raises(MeasureError, match="fields"):
        read_frames(good + "\nframe 2 0 0.1", 3)
    with pytest.raises(MeasureError, match="parsed"):
        read_frames(good + "\nframe 2 0 0.1 x", 3)
    with pytest.raises(MeasureError, match="expected 1"):
        read_frames("frame 0 0 0 0\nframe 0 0 0 0", 2)
    with pytest.raises(MeasureError, match="not finite"):
        read_frames("frame 0 0 nan 0", 1)


# figures

def test_rejection_db():
    assert rejection_db(-185e-3, -1.85e-3) == pytest.approx(40.0)
    assert rejection_db(185e-3, -18.5e-3) == pytest.approx(20.0)
    assert rejection_db(1.85e-3, 185e-3) == pytest.approx(-40.0)
    with pytest.raises(MeasureError):
        rejection_db(-185e-3, 0.0)


def test_floor_of_white_frames():
    # 1 mV rms at 29.5 mV/fF is 33.9 aF per frame, times sqrt(2 / 250 kHz)
    rng = np.random.default_rng(7)
    out = 1e-3 * rng.standard_normal(1 << 15)
    expected = 1e3 / 29.5 * math.sqrt(2 / 250e3)
    assert floor_af_rthz(out, 29.5, 250e3) == pytest.approx(expected, rel=0.1)
    assert floor_af_rthz(2 * out, 29.5, 250e3) == pytest.approx(2 * floor_af_rthz(out, 29.5, 250e3))
    assert floor_af_rthz(out, -29.5, 250e3) == pytest.approx(floor_af_rthz(out, 29.5, 250e3))
    # an offset is not noise
    assert floor_af_rthz(out + 0.3, 29.5, 250e3) == pytest.approx(floor_af_rthz(out, 29.5, 250e3), rel=1e-6)


def test_floor_needs_enough_frames():
    with pytest.raises(MeasureError, match="too few"):
        floor_af_rthz(np.zeros(1000), 29.5, 250e3)


def test_gain_error_pct():
    assert gain_error_pct(29.517, 29.349) == pytest.approx(0.5724, rel=1e-3)
    assert gain_error_pct(29.349, 29.517) == pytest.approx(0.5692, rel=1e-3)
    assert gain_error_pct(-29.349, 29.349) == pytest.approx(200.0)
    with pytest.raises(MeasureError):
        gain_error_pct(29.5, 0.0)
    with pytest.raises(MeasureError):
        gain_error_pct(float("nan"), 29.3)


# files that the spectra script reads back

def test_spectra_reads_printed_figures(tmp_path):
    from model.spectra import parameters, printed

    log = tmp_path / "command.log"
    log.write_text("# model\ngain_mv_per_ff = 29.517\nfloor_af_rthz = 0.207\n")
    assert printed(log, "gain_mv_per_ff") == pytest.approx(29.517)
    with pytest.raises(MeasureError, match="0 values"):
        printed(log, "floor_rnsf_off_af_rthz")
    log.write_text("gain_mv_per_ff = 29.5\ngain_mv_per_ff = 29.6\n")
    with pytest.raises(MeasureError, match="2 values"):
        printed(log, "gain_mv_per_ff")
    with pytest.raises(MeasureError, match="not found"):
        printed(tmp_path / "none.log", "gain_mv_per_ff")
    log.write_text("gain_mv_per_ff = twenty\n")
    with pytest.raises(MeasureError, match="not a number"):
        printed(log, "gain_mv_per_ff")

    values = tmp_path / "model_parameters.txt"
    values.write_text("+ci_p=3.7784e-14\n+a0=44870\n")
    assert parameters(values) == pytest.approx({"ci_p": 3.7784e-14, "a0": 44870})
    for garbled in ("ci_n 3.7e-14", "+ci_n=abc", "+ci_n=1e-3e"):
        values.write_text(f"+ci_p=3.7784e-14\n{garbled}\n")
        with pytest.raises(MeasureError, match="line 2"):
            parameters(values)
