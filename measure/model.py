"""Parameters of the frame model from block runs, and figures of its frames."""

import math
import re

import numpy as np

from .errors import MeasureError
from .waveform import read

BOLTZMANN = 1.380649e-23
KELVIN_OFFSET = 273.15
SIDES = ("p", "n")

# .noise of the sampled outputs starts where the autozero stops removing the amplifier's noise
NOISE_LOW_HZ = 1e3


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE value such as 550f or 2p."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MeasureError(f"cannot read {text!r} as a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def deck_parameters(text, names):
    """Values of .param lines, each name present exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            if name in found:
                raise MeasureError(f"parameter {name} given twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no .param for {', '.join(missing)}")
    return {name: spice_number(found[name]) for name in names}


def _finite_positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be positive and finite, got {value}")
    return value


def network_capacitances(reads):
    """Per-side capacitances of the RNSF network from the held-state AC reads, in F.

    reads holds the values that benches/model_network.sp echoes: a2_* in phase 2,
    a3_* in phase 3 with RNSF on, a0_* in phase 3 with RNSF off.
    """
    found = {}
    for side in SIDES:
        def get(name):
            key = f"{name}_{side}"
            if key not in reads:
                raise MeasureError(f"network read {key} missing")
            return _finite_positive(key, reads[key])

        cni_plus_cnc = get("a3_common")
        cni_alone = get("a0_common")
        cnc = cni_plus_cnc - cni_alone
        cnc_join = get("a3_island") - get("a0_island")
        found[side] = {
            "ci": get("a3_outputs"),
            "cni": get("a2_outputs"),
            "cnc": _finite_positive(f"CNC on side {side} (a3_common - a0_common)", cnc),
            "cnc_join": _finite_positive(f"CNC on the island, side {side} (a3_island - a0_island)", cnc_join),
            "ccm": get("a3_reference"),
            "cosa": get("a3_cosa"),
            "cnet2": get("a2_island"),
            "cnet3": get("a0_island"),
            "cgate_network": _finite_positive(f"gate wiring on side {side}", get("a3_gate") - get("a3_cosa")),
        }
    return found


def feedback_factor(feedback, island, cosa, cgate):
    """Gate swing per differential output swing for one side: cf / k, k = c (cosa + cg) / cosa - cosa."""
    for name, value in (("feedback", feedback), ("island", island), ("cosa", cosa), ("gate", cgate)):
        _finite_positive(f"{name} capacitance", value)
    k = island * (cosa + cgate) / cosa - cosa
    return feedback / _finite_positive("island less COSA's share", k)


def _log_interpolate(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return float(np.interp(np.log10(at), np.log10(frequency), values))


def loop_crossover(frequency, gain, beta):
    """Frequency where beta |A| falls through 1."""
    loop = beta * np.abs(gain)
    below = np.flatnonzero((loop[:-1] >= 1) & (loop[1:] < 1))
    if loop[0] < 1 or below.size == 0:
        raise MeasureError("the loop gain never falls through 1 in the sweep")
    index = below[0]
    fraction = np.log10(loop[index]) / (np.log10(loop[index]) - np.log10(loop[index + 1]))
    return 10 ** (np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index]))


def closed_loop_time_constant(frequency, gain, beta):
    """1 / (2 pi f3) of the closed loop T / (1 + T), T = beta A, f3 where it falls 3 dB from the low end."""
    frequency = np.asarray(frequency, dtype=float)
    loop = beta * np.asarray(gain)
    response = np.abs(loop / (1 + loop))
    target = response[0] / math.sqrt(2)
    below = np.flatnonzero((response[:-1] >= target) & (response[1:] < target))
    if below.size == 0:
        raise MeasureError("the closed loop never falls 3 dB in the sweep")
    index = below[0]
    span = np.log10(response[index]) - np.log10(response[index + 1])
    fraction = (np.log10(response[index]) - np.log10(target)) / span
    f3 = 10 ** (np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index]))
    return 1 / (2 * math.pi * f3)


def sampled_output_noise(frequency, output_noise, gain, beta, low=NOISE_LOW_HZ):
    """rms differential output noise of the closed loop, from the open-loop output noise density.

    The open-loop density over |A| is the input-referred density, which the closed
    loop shapes by |A / (1 + beta A)|. Integrated from low to the end of the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    output_noise = np.asarray(output_noise, dtype=float)
    gain = np.asarray(gain)
    if frequency.shape != output_noise.shape or frequency.shape != gain.shape:
        raise MeasureError("noise and gain sweeps have different points")
    if np.any(output_noise < 0):
        raise MeasureError("negative noise density")
    keep = frequency >= low
    if keep.sum() < 2:
        raise MeasureError(f"the noise sweep holds fewer than two points above {low:.4g} Hz")
    shaped = (output_noise[keep] / np.abs(gain[keep])) ** 2 * np.abs(gain[keep] / (1 + beta * gain[keep])) ** 2
    steps = np.diff(frequency[keep])
    return math.sqrt(float(np.sum(steps * (shaped[1:] + shaped[:-1]) / 2)))


def gate_capacitance(frequency, admittance, at):
    """Gate capacitance, imag(Y) / omega, at a frequency of the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    capacitance = np.imag(np.asarray(admittance)) / (2 * math.pi * frequency)
    return _finite_positive(f"gate capacitance at {at:.4g} Hz", _log_interpolate(frequency, capacitance, at))


def amplifier_response(path):
    """Sweep of benches/model_amplifier.sp: frequency, gains and gate admittances."""
    data = read(path, ("gain2", "gain3", "gate2", "gate3"))
    if data.scale != "frequency":
        raise MeasureError(f"{path}: not an AC sweep")
    return data


def noise_density(path, frequency):
    """onoise_spectrum of one .noise run, on the AC sweep's points."""
    data = read(path, ("onoise_spectrum",))
    if data.scale != "frequency":
        raise MeasureError(f"{path}: not a noise sweep")
    if data["frequency"].shape != np.shape(frequency) or not np.allclose(data["frequency"], frequency, rtol=1e-6):
        raise MeasureError(f"{path}: frequencies differ from the AC sweep")
    return np.real(data["onoise_spectrum"])


def read_frames(text, count):
    """Frames that springmass_frames prints: index, dC, phase-2 and phase-3 outputs."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("frame "):
            continue
        tokens = line.split()
        if len(tokens) != 5:
            raise MeasureError(f"model output line {number} has {len(tokens)} fields, expected 5")
        try:
            index = int(tokens[1])
            values = [float(token) for token in tokens[2:]]
        except ValueError:
            raise MeasureError(f"model output line {number} cannot be parsed: {line!r}") from None
        if index != len(rows):
            raise MeasureError(f"model output line {number} is frame {index}, expected {len(rows)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"model output line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) != count:
        raise MeasureError(f"model printed {len(rows)} frames, expected {count}")
    table = np.array(rows, dtype=float)
    return {"dc": table[:, 0], "out2": table[:, 1], "out3": table[:, 2]}


def rejection_db(shift_off, shift_on):
    _finite_positive("RNSF-off shift", abs(shift_off))
    _finite_positive("RNSF-on shift", abs(shift_on))
    return 20 * math.log10(abs(shift_off) / abs(shift_on))


def floor_af_rthz(out_volt, gain_mv_per_ff, rate, band=1e3, segment=4096):
    """Input-referred floor in a band above DC, from the one-sided spectrum of the frame outputs."""
    from scipy.signal import welch

    _finite_positive("conversion gain", abs(gain_mv_per_ff))
    out = np.asarray(out_volt, dtype=float)
    if out.size < 2 * segment:
        raise MeasureError(f"{out.size} frames are too few for {segment}-frame segments")
    dc_ff = out * 1e3 / abs(gain_mv_per_ff)
    frequency, density = welch(dc_ff, fs=rate, nperseg=segment, detrend="constant")
    keep = (frequency > 0) & (frequency <= band)
    if keep.sum() < 2:
        raise MeasureError(f"fewer than two spectral points in the {band:.4g} Hz band")
    return math.sqrt(float(np.mean(density[keep]))) * 1e3


def gain_error_pct(model_gain, transistor_gain):
    _finite_positive("transistor gain", abs(transistor_gain))
    if not math.isfinite(model_gain):
        raise MeasureError(f"model gain is not finite: {model_gain}")
    return abs(model_gain - transistor_gain) / abs(transistor_gain) * 100


def ktc_energy(temp_c):
    kelvin = temp_c + KELVIN_OFFSET
    return BOLTZMANN * _finite_positive("temperature in kelvin", kelvin)
