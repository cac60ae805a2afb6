"""Training on the model: block benches, the model's parameters, bring-up through the logic, model figures."""
import argparse
import json
import os
import pathlib
import sys

from mekar import spice

ROOT = spice.ROOT
TRAINED_KEYS = ("corner", "codes", "sample_s", "lsb_v", "latencies", "figures")


class TrainError(RuntimeError):
    pass


def load(path, corner=None):
    """A trained.json written by an earlier bring-up."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TrainError(f"no trained codes file {path}")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TrainError(f"{path} is not JSON: {error}") from None
    missing = [key for key in TRAINED_KEYS if key not in found]
    if missing:
        raise TrainError(f"{path} lacks {missing}")
    if corner is not None and found["corner"] != corner:
        raise TrainError(f"{path} was trained at {found['corner']}, not {corner}")
    return found
