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


def deck_part(path, first, last):
    """The lines of a deck from the first that starts with `first` to the next that starts with `last`."""
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(first))
    end = next(index for index, line in enumerate(lines) if index > start and line.startswith(last))
    return "\n".join(lines[start:end + 1])


def deck_output(folder, text):
    deck = folder / "deck.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=120)
    return result.stdout


def run_deck(folder, text):
    return figures_of(deck_output(folder, text))
