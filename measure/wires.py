import argparse
import re
import sys
from pathlib import Path

from measure import MeasureError, report

# each net between the blocks, and the block ports that it joins
NETS = {
    "vin": [("tap_mux", "vin"), ("tap_core", "vinp")],
    "out": [("tap_core", "out"), ("tap_core", "vinn"), ("tap_pad", "out")],
    "run": [("tap_core", "run")],
    "boost": [("tap_core", "boost")],
    "on0": [("tap_mux", "on0")],
    "on1": [("tap_mux", "on1")],
    "on2": [("tap_mux", "on2")],
    "on3": [("tap_mux", "on3")],
    "ch": [("tap_core", "ch")],
    "chb": [("tap_core", "chb")],
    "osc_bias": [("tap_core", "osc_bias")],
}

CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text, path, line):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if not match:
        raise MeasureError(f"{path}:{line}: unread capacitance {text}")
    try:
        return float(match.group(1)) * SCALE[match.group(2)]
    except ValueError:
        raise MeasureError(f"{path}:{line}: unread capacitance {text}")


def capacitance(path):
    """the extracted capacitance on every net, each capacitor counted on both of its nets"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    totals = {}
    found = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        match = CAPACITOR.match(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: unread capacitor line")
        found = True
        _, first, second, text = match.groups()
        farads = value(text, path, number)
        for net in {first, second}:
            totals[net] = totals.get(net, 0.0) + farads
    if not found:
        raise MeasureError(f"{path}: no capacitor, so no extraction with parasitics")
    return totals


def wiring(macro, blocks):
    """wiring of each net between the blocks in fF: the macro's extraction less the blocks' own"""
    whole = capacitance(macro)
    parts = {name: capacitance(path) for name, path in blocks.items()}
    loads = {}
    for net, ports in NETS.items():
        if net not in whole:
            raise MeasureError(f"{macro}: no net {net}")
        own = 0.0
        for block, port in ports:
            if port not in parts[block]:
                raise MeasureError(f"{blocks[block]}: no net {port}")
            own += parts[block][port]
        loads[net] = (whole[net] - own) * 1e15
    return loads


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", type=Path, default=Path("build/extracted"))
    args = parser.parse_args(argv)
    blocks = {name: args.dir / f"{name}.spice" for name in ("tap_mux", "tap_core", "tap_pad")}
    return report("wires", lambda: {f"{net}_ff": load for net, load in
                                     wiring(args.dir / "tap_analog.spice", blocks).items()})


if __name__ == "__main__":
    sys.exit(main())
