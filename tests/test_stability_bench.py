import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TERMINALS = ("drain", "gate", "source", "body")

# inner loop: its test current and the transistor it runs across
OPENED_AT = {"ifirstcm": "xsensemirror", "iservo": "xservoa"}


def transistors(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if words and words[0].startswith("x") and models:
            model = models[0]
            parameters = dict(word.split("=") for word in words[model + 1 :])
            found[words[0]] = {"nodes": words[1:model], "model": words[model], "parameters": parameters}
    return found


def held(node):
    """Name of an amplifier node in the stability testbench's held copy."""
    return node if node in ("vdd", "vss") else f"xheld.xcore.xamp.{node}"


def test_copies_match_the_amplifier():
    deck = (ROOT / "benches" / "stability.sp").read_text()
    cell = transistors(ROOT / "cells" / "amplifier.spice")
    copies = {name.removesuffix("copy"): device for name, device in transistors(ROOT / "benches" / "stability.sp").items()
              if name.endswith("copy")}
    assert set(copies) == set(OPENED_AT.values())

    for source, name in OPENED_AT.items():
        copy, device = copies[name], cell[name]
        assert (copy["model"], copy["parameters"]) == (device["model"], device["parameters"]), name

        # the copy is biased again in every held state that opens its loop
        opened = len(re.findall(rf"^alter @{source}\[acmag\] = 1$", deck, re.MULTILINE))
        assert opened >= 1, source
        for terminal, node in zip(TERMINALS, device["nodes"]):
            bias = re.findall(rf"^alter v{name[1:]}{terminal} dc = v\((\S+)\)$", deck, re.MULTILINE)
            assert bias == [held(node)] * opened, f"{name} {terminal}"


def test_test_currents_run_across_the_copied_transistors():
    deck = (ROOT / "benches" / "stability.sp").read_text()
    device = transistors(ROOT / "cells" / "amplifier.spice")
    for source, name in OPENED_AT.items():
        lines = re.findall(rf"^{source} (\S+) (\S+) dc 0 ac 0$", deck, re.MULTILINE)
        drain, _, source_node, _ = device[name]["nodes"]
        assert lines == [(held(drain), held(source_node))], source
