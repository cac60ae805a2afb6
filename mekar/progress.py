"""Stage lines of the long benches on standard error, apart from the figures on standard output."""
import pathlib
import sys


def say(text):
    """One line, "program: text", where program is the module that python3 -m runs (lane, train, budget)."""
    program = pathlib.Path(sys.argv[0]).stem
    print(f"{program}: {text}", file=sys.stderr, flush=True)
