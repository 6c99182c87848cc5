import re
from pathlib import Path

from model import ModelError

CELLS = ("tap_control", "tap_osc", "tap_mux", "tap_core", "tap_pad", "sky130_fd_sc_hd__buf_2")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
ORIGIN = re.compile(r"^\*\s*(\S+),\s*(.+?)\s*$", re.MULTILINE)


def cells(path):
    """cells that the netlist defines, each with the origin that its comment line gives"""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    text = path.read_text()
    defined = SUBCKT.findall(text)
    doubled = sorted({name for name in defined if defined.count(name) > 1})
    if doubled:
        raise ModelError(f"{path}: {', '.join(doubled)} defined twice")
    missing = [name for name in CELLS if name not in defined]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    origins = dict(ORIGIN.findall(text))
    return {name: origins.get(name, "origin not stated") for name in defined}


WIRES = "tap_analog_wires"
WIRE_LINE = re.compile(r"^(cw_\w+)\s+(\w+)\s+vss\s+(\d+(?:\.\d+)?f)\b", re.IGNORECASE)


def wire_loads(path):
    """each wire load of the macro's schematic as (name, net, value) from its wiring subcircuit"""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    body = re.search(rf"^\s*\.subckt\s+{WIRES}\b[^\n]*\n(.*?)^\s*\.ends\b", path.read_text(),
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise ModelError(f"{path}: no subcircuit {WIRES}")
    loads = []
    for line in body.group(1).splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = WIRE_LINE.match(line.strip())
        if not match:
            raise ModelError(f"{path}: unread line in {WIRES}: {line.strip()}")
        loads.append(match.groups())
    if not loads:
        raise ModelError(f"{path}: {WIRES} holds no wire load")
    return loads


def includes(deck):
    """files that a deck includes, in order"""
    return re.findall(r"^\s*\.include\s+(\S+)", deck, re.IGNORECASE | re.MULTILINE)
