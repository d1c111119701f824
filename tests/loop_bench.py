"""Parts of the loop bench's control section, run on known-answer netlists."""

from pathlib import Path

from deck_figures import deck_output, deck_part

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def bench_part(first, last):
    return deck_part(ROOT / "benches" / "loop.sp", first, last)


def run_control(folder, netlist, *lines):
    """ngspice's output for the netlist with the sequencer's times and the given control lines."""
    control = "\n".join([".control", *lines, ".endc"])
    sequence = f".include {ROOT / 'benches' / 'sequence.spice'}"
    return deck_output(folder, netlist + "\n" + sequence + "\n" + control + "\n.end\n")
