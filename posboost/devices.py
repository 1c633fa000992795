"""Device lists of logic-like cells: PORTS, DEVICES and LABELS in cells/NAME/devices.py."""

import importlib.util
import pathlib
import re
from typing import NamedTuple

from .primitives.bins import check as check_bin

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
BODIES = {NFET: "VSS", PFET: "VDD"}
FIELDS = ("name", "device", "w", "l", "nf", "drain", "gate", "source")
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


class Device(NamedTuple):
    name: str
    device: str
    w: float
    l: float
    nf: int
    drain: str
    gate: str
    source: str

    @property
    def kind(self):
        return self.device[0]

    @property
    def body(self):
        return BODIES[self.device]

    def terminals(self):
        return {"D": self.drain, "G": self.gate, "S": self.source}


def _names(what, value):
    names = value.split() if isinstance(value, str) else list(value)
    for name in names:
        if not isinstance(name, str) or not NAME.match(name):
            raise ValueError(f"{what}: {name!r} is not a net name")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{what}: {', '.join(repeated)} given more than once")
    return names


def check(ports, devices, labels=()):
    """Refuse a device list that the schematic writer or rows.block could not draw; returns (ports, devices, labels)."""
    ports = _names("ports", ports)
    labels = _names("labels", labels)
    if not ports:
        raise ValueError("ports: none given")

    checked = []
    for entry in devices:
        if not isinstance(entry, (tuple, list)) or len(entry) != len(FIELDS):
            raise ValueError(f"device {entry!r} must have {len(FIELDS)} fields: {', '.join(FIELDS)}")
        device = Device(*entry)
        if not isinstance(device.name, str) or not NAME.match(device.name):
            raise ValueError(f"device name {device.name!r} is not a name")
        if device.device not in BODIES:
            raise ValueError(f"{device.name}: device {device.device!r} is not one of {', '.join(BODIES)}")
        for field in ("drain", "gate", "source"):
            net = getattr(device, field)
            if not isinstance(net, str) or not NAME.match(net):
                raise ValueError(f"{device.name}: {field} {net!r} is not a net name")
        check_bin(device.device, device.w, device.l, device.nf)
        checked.append(device)
    if not checked:
        raise ValueError("devices: none given")
    repeated = sorted({device.name for device in checked if [d.name for d in checked].count(device.name) > 1})
    if repeated:
        raise ValueError(f"devices: {', '.join(repeated)} named more than once")

    # every port and label must land on a device, so that no pin or track is left floating
    used = set()
    for device in checked:
        used.update(device.terminals().values())
        used.add(device.body)
    for what, names in (("port", ports), ("label", labels)):
        for name in names:
            if name not in used:
                raise ValueError(f"{what} {name} is on no device")
    for name in labels:
        if name in ports:
            raise ValueError(f"label {name} is a port already")
    for body in sorted({device.body for device in checked}):
        if body not in ports:
            raise ValueError(f"{body} carries device bodies and must be a port")
    return ports, checked, labels


def inverter(name, output, input_, n=((1, 1),), p=((2, 1),), length=0.5):
    """Device-list entries of an inverter; n and p list the (w, nf) of its parallel nFETs and pFETs."""
    entries = []
    for index in range(max(len(n), len(p))):
        for prefix, device, rail, sizes in (("MN", NFET, "VSS", n), ("MP", PFET, "VDD", p)):
            if index < len(sizes):
                w, nf = sizes[index]
                suffix = str(index) if len(sizes) > 1 else ""
                entries.append((f"{prefix}{name}{suffix}", device, w, length, nf, output, input_, rail))
    return entries


def load(folder):
    """PORTS, DEVICES and LABELS of folder/devices.py, checked."""
    path = pathlib.Path(folder) / "devices.py"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing")
    spec = importlib.util.spec_from_file_location(f"cells.{path.parent.name}.devices", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name in ("PORTS", "DEVICES"):
        if not hasattr(module, name):
            raise ValueError(f"{path} has no {name}")
    return check(module.PORTS, module.DEVICES, getattr(module, "LABELS", ()))
