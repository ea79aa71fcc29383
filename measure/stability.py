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

    # The phase of T is kept within +-180 degrees at the lowest frequency, and a
    # loop that starts near 180 degrees is positive feedback or an injection
    # wired the wrong way round.
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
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


def loop_figures(name, result):
    return Figures(
        {
            f"pm_{name}_deg": result["phase_margin_deg"],
            f"fc_{name}_mhz": result["crossover_hz"] / 1e6,
            f"dcgain_{name}_db": result["dc_gain_db"],
        }
    )


def measure_loop(name, path):
    data = read(path, COLUMNS)
    try:
        result = margins(data["frequency"], voltage_ratio(data["v(x)"], data["v(y)"]))
    except MeasureError as error:
        raise MeasureError(f"{path}: loop {name}: {error}") from None
    return loop_figures(name, result)
