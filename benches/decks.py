"""Decks for command testbenches: signoff's header and netlist, the project's decks, ngspice runs."""

import math
import os
import re
import subprocess
from pathlib import Path

from measure.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this bench through signoff")
    return value


def preamble(top=True):
    """signoff's header and cell netlist, which holds the converter, and with top the bench fixture."""
    lines = [Path(environment("SIGNOFF_HEADER")).read_text(), Path(environment("SIGNOFF_NETLIST")).read_text()]
    if top:
        cells = Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        if not cells.is_file():
            raise MeasureError(f"kit standard cells not found at {cells}")
        lines += [f".include {cells}", f".include {ROOT}/benches/fixture.spice"]
    return "\n".join(lines)


def project_deck(bench, title, top=True):
    """A deck of benches/ under signoff's preamble, its own includes dropped, one thread."""
    body = (ROOT / f"benches/{bench}.sp").read_text().splitlines()
    kept = []
    for line in body[1:]:
        if not line.startswith(".include"):
            kept.append(line)
        if line.strip() == ".control":
            kept.append("set num_threads=1")
    return "\n".join([title, preamble(top)] + kept) + "\n"


def simulate(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    failed = re.search(r"(?im)^.*(error|too small|aborted).*$", run.stdout + run.stderr)
    if run.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit {run.returncode}"
        raise MeasureError(f"{name}.sp: ngspice failed: {reason}")
    return run.stdout


def results(output, names, source="the run"):
    """Values echoed as 'result NAME VALUE', every name present and finite."""
    found = dict(re.findall(r"^result (\w+) (\S+)$", output, re.M))
    values = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"no result for {name} in {source}")
        try:
            value = float(found[name])
        except ValueError:
            raise MeasureError(f"result {name} in {source} is not a number: {found[name]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"result {name} in {source} is not finite")
        values[name] = value
    return values
