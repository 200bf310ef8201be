import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def printed_figures(text):
    """The 'name = number' lines that a post script printed."""
    printed = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed
