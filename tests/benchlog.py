"""Figures printed by a bench run, for the tests that run decks on fake cells."""
import re

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", re.M)


def figures_from(log):
    """Lines 'name = number' of a log; values that are no number are left out."""
    figures = {}
    for name, value in FIGURE.findall(log):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures


def figure(figures, name):
    assert name in figures, f"the bench printed no figure {name}"
    return figures[name]
