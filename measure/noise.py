"""Input-referred noise floor from the per-side sampled charges."""

import math

from .errors import MeasureError

BOLTZMANN = 1.380649e-23
KELVIN_OFFSET = 273.15
ATTOCOULOMB = 1e-18
ATTOFARAD = 1e-18


def ktc_charge_ac(c_farad, temp_c):
    """rms kT/C charge on a capacitor, in aC."""
    kelvin = temp_c + KELVIN_OFFSET
    if c_farad <= 0 or kelvin <= 0:
        raise MeasureError(f"kT/C needs a positive capacitance and temperature, got {c_farad} F at {temp_c} C")
    return math.sqrt(BOLTZMANN * kelvin * c_farad) / ATTOCOULOMB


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
