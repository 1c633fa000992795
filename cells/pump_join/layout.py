import pathlib

from posboost.devices import load
from posboost.primitives.rows import block


def build(layout):
    ports, devices, labels, _ = load(pathlib.Path(__file__).parent)
    return block(layout, "pump_join", ports, devices, labels)
