import argparse
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import MeasureError, report
from measure.chop import period_mean, whole_periods
from measure.data import numbered, read
from model import ModelError
from model.netlist import cells
from model.spice import run as run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "chop_gain.sp"
FIXTURE = "bench/fixture/pins.spice"
TOP = ("tap_top", "tap_analog")

# the deck's levels: 0.2 to 1.4 V, 0.1 V apart
LEVELS = np.round(0.2 + 0.1 * np.arange(13), 9)
# the source is a dc level; one that moves, or sits off its level, is not this bench's run
LEVEL_TOLERANCE = 1e-6
# ch and chb on the same side of mid-supply for longer than this share of the averaged periods
# means that the chopper was not running in its two phases
SAME_PHASE = 0.05

# ngspice runs at once within one run of the bench, each on one thread in its own folder. signoff
# counts the bench as one core, so the levels run at the lowest priority and take only the cores
# that its other runs leave; a level waits that long at most
WORKERS = 4
NICE = 19
MINUTES = 60

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
VIN = re.compile(r"^(\.param\b.*\bvin=)(\S+)(.*)$", re.MULTILINE)


def level_offset(path):
    """(level, offset): the source, and the pad's mean over the last whole chopper periods less
    the source"""
    wave = read(path, ["time", "vdd", "xdut.ch", "xdut.chb", "src", "pad"])
    time, src, ch, chb = wave["time"], wave["src"], wave["xdut.ch"], wave["xdut.chb"]
    if np.ptp(src) > LEVEL_TOLERANCE:
        raise MeasureError(f"{path.name}: the source moves by {np.ptp(src) * 1e3:.4g} mV")
    middle = wave["vdd"][-1] / 2
    start, stop = whole_periods(time, ch, middle, time[-1])
    inside = (time >= start) & (time <= stop)
    same = ((ch > middle) == (chb > middle)) & inside
    share = np.sum(np.diff(time)[same[:-1]]) / (stop - start)
    if share > SAME_PHASE:
        raise MeasureError(f"{path.name}: ch and chb in the same state for {100 * share:.3g} % "
                           "of the averaged periods")
    offset = period_mean(time, wave["pad"] - src, ch, middle, time[-1])
    return src[-1], offset


def figures(folder):
    paths = numbered(folder, "chop_gain", least=len(LEVELS))
    if len(paths) != len(LEVELS):
        raise MeasureError(f"{len(paths)} level files, {len(LEVELS)} expected")
    levels, offsets = np.array([level_offset(path) for path in paths]).T
    order = np.argsort(levels)
    levels, offsets = levels[order], offsets[order]
    if np.abs(levels - LEVELS).max() > LEVEL_TOLERANCE:
        raise MeasureError("levels " + ", ".join(f"{v:.6g}" for v in levels) + " V, not 0.2 to 1.4 V by 0.1 V")

    # the best-fit slope of the period mean against the source is 1 plus that of the offset
    slope = 1 + np.polyfit(levels, offsets, 1)[0]
    return {
        "error_pct": 100 * abs(slope - 1),
        "slope": slope,
        "offset_least_mv": offsets.min() * 1e3,
        "offset_most_mv": offsets.max() * 1e3,
    }


def top_subcircuits(defined, folder=ROOT / "cir"):
    """tap_top and tap_analog as the schematic writes them, each cell that they include left to
    the netlist, which must define it"""
    parts = []
    for name in TOP:
        text = (folder / f"{name}.spice").read_text()
        for include in INCLUDE.findall(text):
            cell = Path(include).stem
            if cell not in TOP and cell not in defined:
                raise MeasureError(f"{name}.spice includes {include}, and the netlist has no {cell}")
        parts.append(INCLUDE.sub("", text).strip())
    return "\n\n".join(parts)


def level_deck(text, level, header, netlist, top):
    """the bench's deck at one level, on the header's corner and the netlist's cells"""
    lines = text.splitlines()
    own = f".include cir/{TOP[0]}.spice"
    for wanted in (own, f".include {FIXTURE}"):
        if lines.count(wanted) != 1:
            raise MeasureError(f"{DECK.name}: '{wanted}' should stand once on a line of its own")
    if len(VIN.findall(text)) != 1:
        raise MeasureError(f"{DECK.name}: no single .param line that sets vin")
    body = "\n".join(lines[1:])
    body = body.replace(own, f".include {header}\n.include {netlist}\n{top}")
    body = body.replace(f".include {FIXTURE}", f".include {ROOT / FIXTURE}")
    body = VIN.sub(lambda match: f"{match.group(1)}{level:.9g}{match.group(3)}", body)
    return f"{lines[0]}, {level:.9g} V\n{body}\n"


def sweep(folder, header, netlist):
    """runs the deck at every level, a few at once, and gathers each level's data as
    chop_gain_NN.dat in folder"""
    top = top_subcircuits(cells(netlist))
    text = DECK.read_text()
    jobs = [(folder / f"level_{index:02d}", level_deck(text, level, header, netlist, top))
            for index, level in enumerate(LEVELS)]
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(run_deck, level_folder, "chop_gain", deck, MINUTES, NICE)
                   for level_folder, deck in jobs]
        try:
            for future in futures:
                future.result()
        except (MeasureError, ModelError):
            # a void level voids the sweep, so the levels not yet started are dropped
            for future in futures:
                future.cancel()
            raise
    for index, (level_folder, _) in enumerate(jobs):
        data = level_folder / "chop_gain.dat"
        if not data.is_file():
            raise MeasureError(f"{data}: missing")
        shutil.copyfile(data, folder / f"chop_gain_{index:02d}.dat")


def environment():
    try:
        paths = [Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set; --run runs under signoff")
    for path in paths[:2]:
        if not path.is_file():
            raise MeasureError(f"{path}: missing")
    return [path.resolve() for path in paths]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", action="store_true",
                        help="run the deck at every level under signoff, then measure")
    parser.add_argument("--dir", type=Path, default=None,
                        help="folder of level files to measure (default: SIGNOFF_DIR or the current folder)")
    args = parser.parse_args(argv)

    def compute():
        if args.run:
            header, netlist, folder = environment()
            sweep(folder, header, netlist)
            return figures(folder)
        return figures(args.dir or Path(os.environ.get("SIGNOFF_DIR") or "."))
    return report("chop_gain", compute, errors=(MeasureError, ModelError))


if __name__ == "__main__":
    sys.exit(main())
