"""Runs a known-answer deck in ngspice and returns the "name = number" lines it printed."""

import re
import subprocess

_FIGURE = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$")


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        match = _FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_deck(folder, text):
    deck = folder / "deck.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=120)
    return figures_of(result.stdout)
