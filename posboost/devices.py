"""Device lists of cells: PORTS, DEVICES, CAPACITORS and LABELS in cells/NAME/devices.py.

A device is (name, device, w, l, nf, drain, gate, source), with its body implied (nFETs on VSS, pFETs on
VDD), or the same with a ninth field that names its body, for a pFET in a well of its own. A capacitor is
(name, w, l, top, bottom), a cap_mim_m3_1 whose top plate is the first terminal. An instance is (name, cell,
nets), one of another device-list cell, with its nets in that cell's port order.
"""

import importlib.util
import pathlib
import re
from typing import NamedTuple

from .primitives.bins import check as check_bin

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
NVT = "nfet_03v3_nvt"
MIM = "cap_mim_m3_1"
BODIES = {NFET: "VSS", PFET: "VDD", NVT: "VSS"}
FIELDS = ("name", "device", "w", "l", "nf", "drain", "gate", "source")
CAPACITOR_FIELDS = ("name", "w", "l", "top", "bottom")
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


class Capacitor(NamedTuple):
    name: str
    w: float
    l: float
    top: str
    bottom: str


class Instance(NamedTuple):
    name: str
    cell: str
    nets: tuple


class Device(NamedTuple):
    name: str
    device: str
    w: float
    l: float
    nf: int
    drain: str
    gate: str
    source: str
    well: str = ""

    @property
    def kind(self):
        return self.device[0]

    @property
    def body(self):
        return self.well or BODIES[self.device]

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


def _capacitors(capacitors):
    checked = []
    for entry in capacitors:
        if not isinstance(entry, (tuple, list)) or len(entry) != len(CAPACITOR_FIELDS):
            raise ValueError(f"capacitor {entry!r} must have {len(CAPACITOR_FIELDS)} fields: {', '.join(CAPACITOR_FIELDS)}")
        capacitor = Capacitor(*entry)
        if not isinstance(capacitor.name, str) or not NAME.match(capacitor.name):
            raise ValueError(f"capacitor name {capacitor.name!r} is not a name")
        for field in ("w", "l"):
            value = getattr(capacitor, field)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value >= 1:
                raise ValueError(f"{capacitor.name}: {field} = {value!r} is not a side of at least 1 um")
        for field in ("top", "bottom"):
            net = getattr(capacitor, field)
            if not isinstance(net, str) or not NAME.match(net):
                raise ValueError(f"{capacitor.name}: {field} {net!r} is not a net name")
        if capacitor.top == capacitor.bottom:
            raise ValueError(f"{capacitor.name}: both plates on {capacitor.top}")
        checked.append(capacitor)
    return checked


def _instances(instances, cells):
    """Instances checked against cells, a mapping of cell name to its ports."""
    checked = []
    for entry in instances:
        if not isinstance(entry, (tuple, list)) or len(entry) != 3:
            raise ValueError(f"instance {entry!r} must have 3 fields: name, cell, nets")
        name, cell, nets = entry
        if not isinstance(name, str) or not NAME.match(name):
            raise ValueError(f"instance name {name!r} is not a name")
        if cell not in cells:
            raise ValueError(f"{name}: cell {cell!r} has no device list")
        nets = tuple(nets.split() if isinstance(nets, str) else nets)
        for net in nets:
            if not isinstance(net, str) or not NAME.match(net):
                raise ValueError(f"{name}: {net!r} is not a net name")
        if len(nets) != len(cells[cell]):
            raise ValueError(f"{name}: {len(nets)} nets for the {len(cells[cell])} ports of {cell}")
        checked.append(Instance(name, cell, nets))
    return checked


def check(ports, devices, labels=(), capacitors=(), instances=(), cells=None):
    """Refuse a device list that the schematic writer or the layouts could not draw.

    cells maps the name of each instantiated cell to its ports. Returns (ports, devices, labels, capacitors).
    """
    ports = _names("ports", ports)
    labels = _names("labels", labels)
    if not ports:
        raise ValueError("ports: none given")

    checked = []
    for entry in devices:
        if not isinstance(entry, (tuple, list)) or len(entry) not in (len(FIELDS), len(FIELDS) + 1):
            raise ValueError(f"device {entry!r} must have {len(FIELDS)} fields: {', '.join(FIELDS)}, "
                             "and may add its body")
        device = Device(*entry)
        if not isinstance(device.name, str) or not NAME.match(device.name):
            raise ValueError(f"device name {device.name!r} is not a name")
        if device.device not in BODIES:
            raise ValueError(f"{device.name}: device {device.device!r} is not one of {', '.join(BODIES)}")
        if device.well and device.device != PFET:
            raise ValueError(f"{device.name}: only a pFET may name its body, in a well of its own")
        for field in ("drain", "gate", "source") + (("well",) if device.well else ()):
            net = getattr(device, field)
            if not isinstance(net, str) or not NAME.match(net):
                raise ValueError(f"{device.name}: {field} {net!r} is not a net name")
        check_bin(device.device, device.w, device.l, device.nf)
        checked.append(device)
    capacitors = _capacitors(capacitors)
    instances = _instances(instances, cells or {})
    if not checked and not capacitors and not instances:
        raise ValueError("devices: none given")
    names = ([device.name for device in checked] + [capacitor.name for capacitor in capacitors]
             + [instance.name for instance in instances])
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"devices: {', '.join(repeated)} named more than once")

    # every port and label must land on a device, so that no pin or track is left floating
    used = set()
    for device in checked:
        used.update(device.terminals().values())
        used.add(device.body)
    for capacitor in capacitors:
        used.update((capacitor.top, capacitor.bottom))
    for instance in instances:
        used.update(instance.nets)
    for what, names in (("port", ports), ("label", labels)):
        for name in names:
            if name not in used:
                raise ValueError(f"{what} {name} is on no device")
    for name in labels:
        if name in ports:
            raise ValueError(f"label {name} is a port already")
    for body in sorted({device.body for device in checked if not device.well}):
        if body not in ports:
            raise ValueError(f"{body} carries device bodies and must be a port")
    return ports, checked, labels, capacitors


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


def _module(folder):
    path = pathlib.Path(folder) / "devices.py"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing")
    spec = importlib.util.spec_from_file_location(f"cells.{path.parent.name}.devices", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name in ("PORTS", "DEVICES"):
        if not hasattr(module, name):
            raise ValueError(f"{path} has no {name}")
    return module


def _siblings(folder, entries):
    """Ports of each cell that entries instantiate, read from the cell folders beside folder."""
    cells = {}
    for entry in entries:
        if not isinstance(entry, (tuple, list)) or len(entry) != 3:
            continue
        cell = entry[1]
        if cell == pathlib.Path(folder).resolve().name:
            raise ValueError(f"{entry[0]}: {cell} cannot hold an instance of itself")
        if isinstance(cell, str) and NAME.match(cell) and cell not in cells:
            sibling = pathlib.Path(folder).resolve().parent / cell
            if (sibling / "devices.py").exists() or (sibling / f"{cell}.sym").exists():
                cells[cell] = ports(sibling)
    return cells


def ports(folder):
    """The ports of a cell in order: PORTS of its device list, or else the pins of its drawn symbol."""
    from .schematic import symbol_pins      # the schematic writer imports this module

    folder = pathlib.Path(folder).resolve()
    if (folder / "devices.py").exists():
        return load(folder)[0]
    path = folder / f"{folder.name}.sym"
    if not path.exists():
        raise FileNotFoundError(f"{folder} has neither devices.py nor {path.name}")
    return _names("ports", list(symbol_pins(path)))


def instances(folder):
    """The checked INSTANCES of folder/devices.py, none when it has none."""
    entries = getattr(_module(folder), "INSTANCES", ())
    return _instances(entries, _siblings(folder, entries))


def load(folder):
    """PORTS, DEVICES, LABELS and CAPACITORS of folder/devices.py, checked; the last two may be absent."""
    module = _module(folder)
    entries = getattr(module, "INSTANCES", ())
    return check(module.PORTS, module.DEVICES, getattr(module, "LABELS", ()), getattr(module, "CAPACITORS", ()),
                 entries, _siblings(folder, entries))
