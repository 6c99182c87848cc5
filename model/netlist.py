import re
from pathlib import Path

from model import ModelError

CELLS = ("tap_control", "tap_mux", "tap_core", "tap_pad", "sky130_fd_sc_hd__buf_2")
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


def includes(deck):
    """files that a deck includes, in order"""
    return re.findall(r"^\s*\.include\s+(\S+)", deck, re.IGNORECASE | re.MULTILINE)
