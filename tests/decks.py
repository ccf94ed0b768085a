"""Parts of the project's decks for the tests of their own measurements."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def measure_part(bench, kinds=(".save", ".tran")):
    """The lines of a bench that hold its in-deck measurement: the given dot lines and the control section."""
    text = (ROOT / "benches" / bench).read_text()
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    if control is None:
        raise AssertionError(f"{bench} has no control section")
    lines = [line for line in text.splitlines() if line.startswith(kinds)]
    return "\n".join(lines + [control.group(0)])


def printed_figures(text):
    """Figures that a deck printed as 'name = number'; a line whose value is no number is left out."""
    figures = {}
    for key, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        try:
            figures[key] = float(value)
        except ValueError:
            pass
    return figures
