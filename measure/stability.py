"""Loop gain by injection and its margins.

T is defined so that the closed loop goes as 1 / (1 + T), so a stable
negative-feedback loop has T real and positive at low frequency.
"""

import numpy as np

from .errors import MeasureError
from .report import Figures
from .waveform import read

COLUMNS = ("frequency", "v(x)", "v(y)")


def voltage_ratio(vx, vy):
    """Tv = -v_y / v_x for a series voltage injection.

    x is the injector's terminal toward the loop input, y the terminal the
    loop returns to. Into a high-impedance gate this alone is the loop gain.
    """
    vx = np.asarray(vx, dtype=complex)
    if np.any(vx == 0):
        raise MeasureError("v(x) is zero at some frequency")
    return -np.asarray(vy, dtype=complex) / vx


def current_ratio(ix, iy):
    """Ti = -i_y / i_x for a shunt current injection.

    i_x flows from the injection node into the loop input, i_y flows from the
    loop's return side into the node.
    """
    ix = np.asarray(ix, dtype=complex)
    if np.any(ix == 0):
        raise MeasureError("i_x is zero at some frequency")
    return -np.asarray(iy, dtype=complex) / ix


def double_injection(tv, ti):
    """Middlebrook's loop gain from a voltage and a current injection at one point."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def loop_phase(loop_gain):
    """Phase of T in degrees, unwrapped and kept within +-180 at the lowest frequency."""
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    return phase - 360 * np.round(phase[0] / 360)


def margins(frequency, loop_gain):
    """Crossover, phase margin and low-frequency gain of T.

    The crossover is the first point where |T| falls through 1, interpolated
    on log axes. The phase is unwrapped from the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")

    if magnitude[0] < 1:
        raise MeasureError(f"low-frequency loop gain {magnitude[0]:.3g} is below 1")

    # A loop that starts near 180 degrees is positive feedback or an injection
    # wired the wrong way round.
    phase = loop_phase(loop_gain)
    if abs(phase[0]) > 90:
        raise MeasureError(
            f"loop gain starts at {phase[0]:.1f} degrees, not near 0 (positive feedback or x and y swapped)"
        )

    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if not below.size:
        raise MeasureError("|T| never falls through 1 in the sweep")
    index = below[0]

    log_frequency = np.log10(frequency[index : index + 2])
    log_magnitude = np.log10(magnitude[index : index + 2])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    crossover = 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    crossover_phase = phase[index] + fraction * (phase[index + 1] - phase[index])

    return {
        "crossover_hz": crossover,
        "phase_margin_deg": 180 + crossover_phase,
        "dc_gain_db": 20 * np.log10(magnitude[0]),
    }


def gain_margin(frequency, loop_gain):
    """Least attenuation of T wherever it crosses the negative real axis.

    Each crossing of -180 degrees (or -180 plus a multiple of 360) is
    interpolated on log axes, and the smallest -20 log|T| among them is the
    gain margin. A crossing with |T| above 1 gives a negative margin.

    With no crossing in the sweep, the margin is read at the top of the sweep
    and phase_crossover_hz is None. That is a lower bound as long as |T| is
    still falling there, and no margin is given when it is not.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")

    phase = loop_phase(loop_gain)
    level = np.floor((phase - 180) / 360)
    crossings = np.flatnonzero(level[:-1] != level[1:])

    if not crossings.size:
        if not magnitude[-1] < min(1.0, magnitude[-2]):
            raise MeasureError("phase never reaches -180 degrees and |T| is not falling below 1 at the top of the sweep")
        return {"gain_margin_db": -20 * np.log10(magnitude[-1]), "phase_crossover_hz": None}

    found = []
    for index in crossings:
        target = 180 + 360 * max(level[index], level[index + 1])
        fraction = (target - phase[index]) / (phase[index + 1] - phase[index])
        log_frequency = np.log10(frequency[index : index + 2])
        log_magnitude = np.log10(magnitude[index : index + 2])
        at = 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
        found.append((-20 * (log_magnitude[0] + fraction * (log_magnitude[1] - log_magnitude[0])), at))

    margin, at = min(found)
    return {"gain_margin_db": margin, "phase_crossover_hz": at}


def loop_figures(name, result):
    return Figures(
        {
            f"pm_{name}_deg": result["phase_margin_deg"],
            f"fc_{name}_mhz": result["crossover_hz"] / 1e6,
            f"dcgain_{name}_db": result["dc_gain_db"],
        }
    )


def measure_loop(name, path):
    """Figures of one loop. A gain margin that can't be given is left out with a note."""
    data = read(path, COLUMNS)
    frequency = data["frequency"]
    try:
        loop_gain = voltage_ratio(data["v(x)"], data["v(y)"])
        figures = loop_figures(name, margins(frequency, loop_gain))
    except MeasureError as error:
        raise MeasureError(f"{path}: loop {name}: {error}") from None

    try:
        result = gain_margin(frequency, loop_gain)
    except MeasureError as error:
        figures.notes.append(f"loop {name}: no gain margin, {error}")
        return figures

    figures[f"gm_{name}_db"] = result["gain_margin_db"]
    if result["phase_crossover_hz"] is None:
        figures.notes.append(
            f"loop {name}: phase never reaches -180 degrees up to {frequency[-1]:.3g} Hz, "
            f"so gm_{name}_db is the attenuation there, a lower bound"
        )
    return figures
