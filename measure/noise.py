"""Input-referred noise floor from the per-side sampled charges."""

import math

from .errors import MeasureError

BOLTZMANN = 1.380649e-23
KELVIN_OFFSET = 273.15
ATTOCOULOMB = 1e-18
ATTOFARAD = 1e-18
FEMTOFARAD = 1e-15

TYPE_A = ("reset", "autozero")
OTHER = ("sampling", "phase2", "phase3")


def ktc_charge_ac(c_farad, temp_c):
    """rms kT/C charge on a capacitor, in aC."""
    kelvin = temp_c + KELVIN_OFFSET
    if c_farad <= 0 or kelvin <= 0:
        raise MeasureError(f"kT/C needs a positive capacitance and temperature, got {c_farad} F at {temp_c} C")
    return math.sqrt(BOLTZMANN * kelvin * c_farad) / ATTOCOULOMB


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be positive and finite, got {value}")
    return value


def feedback_capacitance(gain_mv_per_ff, drive):
    """CI as the output sees it, in F, from a differential gain of 2 drive / CI."""
    _positive("conversion gain", gain_mv_per_ff)
    _positive("drive (vref + dvcm)", drive)
    return 2 * drive * FEMTOFARAD / (gain_mv_per_ff * 1e-3)


def summing_node_capacitance(shift_off_mv, error_mv, ci_farad):
    """Ctotal, in F, from the RNSF-off output shift for a reset-reference error on one side."""
    _positive("reference error", error_mv)
    _positive("CI", ci_farad)
    return _positive("RNSF-off shift", abs(shift_off_mv)) / error_mv * ci_farad


def sampled_charges(noise_v, ctotal_farad, ci_farad, temp_c):
    """Per-side rms charges in aC from the held-state .noise readings.

    noise_v holds the differential rms voltages that .noise integrates: "reset"
    on the summing nodes, "autozero" on the gates, "phase2" and "phase3" on the
    outputs. Reset and autozero errors are charge on Ctotal, everything sampled
    at the output is charge on CI, and CI, CNI and CNC each add their own kT/C.
    """
    missing = {"reset", "autozero", "phase2", "phase3"} - set(noise_v)
    if missing:
        raise MeasureError(f"no .noise reading for {sorted(missing)}")
    for name, value in noise_v.items():
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f".noise reading {name} must be finite and not negative, got {value}")
    _positive("Ctotal", ctotal_farad)
    _positive("CI", ci_farad)

    per_side = 1 / math.sqrt(2)
    return {
        "reset": noise_v["reset"] * per_side * ctotal_farad / ATTOCOULOMB,
        "autozero": noise_v["autozero"] * per_side * ctotal_farad / ATTOCOULOMB,
        "sampling": ktc_charge_ac(3 * ci_farad, temp_c),
        "phase2": noise_v["phase2"] * per_side * ci_farad / ATTOCOULOMB,
        "phase3": noise_v["phase3"] * per_side * ci_farad / ATTOCOULOMB,
    }


def charge_groups(charges_ac):
    """Named charges sorted into the groups that noise_floor_af_rthz takes."""
    missing = set(TYPE_A + OTHER) - set(charges_ac)
    if missing:
        raise MeasureError(f"no charge for {sorted(missing)}")
    return {"type_a": [charges_ac[name] for name in TYPE_A], "other": [charges_ac[name] for name in OTHER]}


def _quadrature(charges):
    charges = list(charges)
    if any(charge < 0 for charge in charges):
        raise MeasureError(f"rms charges must not be negative, got {charges}")
    return math.sqrt(sum(charge**2 for charge in charges))


def noise_floor_af_rthz(charges_ac, rejection_db, vref, dvcm, fs):
    """Differential input-referred floor in aF/rtHz.

    charges_ac maps "type_a" (reset kT/C, and the autozero kT/C referred to the
    summing node) and "other" (sampling on CI, CNI and CNC, amplifier noise
    sampled at the ends of phases 2 and 3) to per-side rms charges in aC. RNSF
    divides only the type-A charges by its rejection.
    """
    unknown = set(charges_ac) - {"type_a", "other"}
    if unknown:
        raise MeasureError(f"unknown charge groups {sorted(unknown)}, expected type_a and other")
    drive = vref + dvcm
    if drive <= 0 or fs <= 0:
        raise MeasureError(f"noise floor needs vref + dvcm > 0 and fs > 0, got {drive} V and {fs} Hz")

    type_a = _quadrature(charges_ac.get("type_a", ())) / 10 ** (rejection_db / 20)
    per_side = math.hypot(type_a, _quadrature(charges_ac.get("other", ())))

    per_sample_af = per_side * ATTOCOULOMB / (math.sqrt(2) * drive) / ATTOFARAD
    return per_sample_af * math.sqrt(2 / fs)
