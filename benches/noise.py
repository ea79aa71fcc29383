#!/usr/bin/env python3
"""springmass noise floor: .noise in the held phase states, with its own gain and rejection runs."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.decks import environment, preamble, project_deck, results, simulate  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.gain import measure_gain  # noqa: E402
from measure.noise import (charge_groups, feedback_capacitance, noise_floor_af_rthz,  # noqa: E402
                           sampled_charges, summing_node_capacitance)
from measure.rejection import ERROR_STEP_MV, measure_rejection  # noqa: E402

SAMPLE_RATE = 250e3
VREF = 0.6
EXPECTED_OFF_MV = 180
TOLERANCE = 0.35
GAIN_SKIP = 3
REJECTION_SKIP = 3

# phase-line states (s_az s_rst s_p1 s_p2 s_p3) and the instant in the third frame
# where the running transient gives the anchor levels
STATES = {
    "az": ((1, 0, 1, 0, 0), "2.5*4u+0.35u"),
    "rst": ((0, 1, 1, 0, 0), "2.5*4u+0.5u"),
    "ni": ((0, 0, 0, 1, 0), "3*4u-60n"),
    "p3": ((0, 0, 0, 0, 1), "3.5*4u-60n"),
}
ANCHORS = (("vainp", "inp", "v(xbench.inp)"), ("vainn", "inn", "v(xbench.inn)"),
           ("vagp", "gp", "v(xbench.xdut.gatep)"), ("vagn", "gn", "v(xbench.xdut.gaten)"),
           ("vacm", "cm", "v(xbench.xdut.cmctl)"))
# what each state's .noise integrates
# The reset reading is differential because the rotor, the CCM plate and vcmo are shared by both
# sides. Their noise on one summing node is common mode, never reaches the differential output, and
# made v(hinp) alone read a 2.83 pF node at tt where the island holds 3.4 pF.
OUTPUTS = {"rst": "v(hinp,hinn)", "az": "v(hgp,hgn)", "ni": "v(houtp,houtn)", "p3": "v(houtp,houtn)"}


def held_deck():
    lines = ["springmass noise: held phase states", preamble(),
             f".include {ROOT}/benches/held_states.spice",
             ".tran 10n {3.5*period}", ".control", "set num_threads=1",
             "save v(outp) v(outn) v(xbench.inp) v(xbench.inn) v(xbench.xdut.gatep) v(xbench.xdut.gaten) v(xbench.xdut.cmctl)",
             "run", "save all"]
    for state, (_, at) in STATES.items():
        for source, node, vector in ANCHORS:
            lines.append(f"meas tran {state}_{node} find {vector} at={at}")
            lines.append(f'set v_{state}_{node} = "$&{state}_{node}"')
        lines.append(f"meas tran {state}_op find v(outp) at={at}")
        lines.append(f"meas tran {state}_on find v(outn) at={at}")
        lines.append(f"let {state}_oc = ({state}_op + {state}_on)/2")
        lines.append(f'set v_{state}_oc = "$&{state}_oc"')
    # common-mode step of the summing nodes from phase 2 to phase 3
    lines.append("let dvcm = (p3_inp + p3_inn)/2 - (ni_inp + ni_inn)/2")
    lines.append('echo "result dvcm $&dvcm"')

    for state, (flags, _) in STATES.items():
        for name, value in zip(("s_az", "s_rst", "s_p1", "s_p2", "s_p3"), flags):
            lines.append(f"alterparam {name} = {value}")
        lines.append("reset")
        for source, node, _ in ANCHORS:
            lines.append(f"alter {source} dc = $v_{state}_{node}")
        lines.append(f"alter vaoc dc = $v_{state}_oc")
        lines.append("op")
        lines.append(f"noise {OUTPUTS[state]} vzp dec 20 1k 10g")
        lines.append(f'echo "result {state} $&onoise_total"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))

    held = results(simulate("held", held_deck(), folder), ["dvcm", *STATES], "the noise run")
    simulate("gain", project_deck("gain", "springmass noise: gain run"), folder)
    gain = measure_gain(folder / "gain.txt", GAIN_SKIP, vdd)["gain_mv_per_ff"]
    simulate("rejection", project_deck("rejection", "springmass noise: rejection run"), folder)
    rejection = measure_rejection(folder / "rejection_off.txt", folder / "rejection_on.txt", REJECTION_SKIP,
                                  vdd, EXPECTED_OFF_MV, TOLERANCE)

    # CI from this corner's gain, then Ctotal from the RNSF-off shift through that CI
    integrating = feedback_capacitance(gain, VREF + held["dvcm"])
    total = summing_node_capacitance(rejection["shift_off_mv"], ERROR_STEP_MV, integrating)
    readings = {"reset": held["rst"], "autozero": held["az"], "phase2": held["ni"], "phase3": held["p3"]}
    charges = sampled_charges(readings, total, integrating, temp)
    groups = charge_groups(charges)
    floor = noise_floor_af_rthz(groups, rejection["rejection_db"], VREF, held["dvcm"], SAMPLE_RATE)
    floor_off = noise_floor_af_rthz(groups, 0.0, VREF, held["dvcm"], SAMPLE_RATE)

    print("# estimate: .noise in held phase states, kT/C of the sampled nodes, measured gain and rejection")
    print(f"floor_af_rthz = {floor:.6g}")
    print(f"floor_rnsf_off_af_rthz = {floor_off:.6g}")
    print(f"rejection_db = {rejection['rejection_db']:.6g}")
    print(f"gain_mv_per_ff = {gain:.6g}")
    print(f"ci_ff = {integrating * 1e15:.6g}")
    print(f"ctotal_pf = {total * 1e12:.6g}")
    print(f"dvcm_mv = {held['dvcm'] * 1e3:.6g}")
    for name, value in charges.items():
        print(f"q_{name}_ac = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
