import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import NullFormatter

from measure import MeasureError
from measure.data import numbered, read
from measure.loop import normalised_phase, unity_gain
from measure.offset import samples, sigma
from measure.settle import find_steps, settling_time

CORNERS = ("tt", "ss_cold", "ff_hot")
MODES = ((1, "fast mode"), (0, "low-power mode"))
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}

# steps and input levels of bench/settle.sp and bench/loop.sp
SETTLE_STEPS = 8
# the levels of bench/loop.sp
LOOP_LEVELS = np.array([0.2, 0.3, 0.4, 0.5, 0.6, 0.7] + [0.725 + 0.025 * k for k in range(28)])
BODE_LEVEL = 0.9

NOISE_LEVELS = (0.3, 0.9, 1.3)
NOISE_CORNERS = ("tt", "ss_cold")
NOISE_GOAL = 40e-9

OFFSET_LEVELS = ("0.3", "0.9", "1.3")
OFFSET_SAMPLES = 30

SIZE = (6, 4)
DPI = 100


def netlist(path):
    """what the run simulated of the buffer core, from the netlist kept beside the data"""
    file = path / "cells.spice"
    if not file.is_file():
        raise MeasureError(f"{file}: missing, so the netlist of the run is unknown")
    text = file.read_text(errors="replace")
    drawn = [cell for cell in ("tap_mux", "tap_core", "tap_pad")
             if re.search(rf"^\* {cell}, extracted by ", text, re.M)]
    if drawn == ["tap_mux", "tap_core", "tap_pad"]:
        return "extracted mux, core and pad"
    if "tap_core" in drawn:
        return "extracted core"
    if re.search(r"^\.subckt tap_core\b", text, re.M | re.I):
        return "schematic"
    raise MeasureError(f"{file}: holds no tap_core, extracted or schematic")


def common_netlist(folders):
    kinds = {}
    for path in folders:
        kinds.setdefault(netlist(path), path)
    if len(kinds) > 1:
        mixed = ", ".join(f"{kind} in {path}" for kind, path in kinds.items())
        raise MeasureError(f"the runs behind one figure mix netlists ({mixed})")
    return next(iter(kinds))


def existing(path):
    if not path.is_dir():
        raise MeasureError(f"{path}: missing")
    return path


def loop_paths(path):
    paths = numbered(path, "loop", least=len(LOOP_LEVELS))
    if len(paths) != len(LOOP_LEVELS):
        raise MeasureError(f"{path}: {len(paths)} loop files, {len(LOOP_LEVELS)} expected")
    return paths


def ugb_curve(path):
    """unity-gain frequency at each input level of the loop bench"""
    ugbs = [unity_gain(file, read(file, ["frequency", "tdb", "tph"]))[0] for file in loop_paths(path)]
    return LOOP_LEVELS.copy(), np.array(ugbs)


def loop_gain(path, level):
    matches = np.flatnonzero(np.isclose(LOOP_LEVELS, level))
    if not matches.size:
        raise MeasureError(f"{level} V is not an input level of the loop bench")
    index = int(matches[0])
    file = loop_paths(path)[index]
    wave = read(file, ["frequency", "tdb", "tph"])
    ugb, phase = unity_gain(file, wave)
    return {"frequency": wave["frequency"], "gain_db": wave["tdb"],
            "phase_deg": normalised_phase(file, wave["tph"]), "ugb": ugb, "margin_deg": 180 + phase}


def settle_steps(path):
    """pad and source around the 0.3 to 1.3 V step and the step back, time from the first edge"""
    wave = read(path / "settle.dat", ["time", "src", "pad"])
    time, src = wave["time"], wave["src"]
    steps = find_steps(wave)
    if len(steps) != SETTLE_STEPS:
        raise MeasureError(f"{path}: {len(steps)} steps, {SETTLE_STEPS} expected")
    if src.min() < 0.29 or src.max() > 1.31:
        raise MeasureError(f"{path}: src leaves 0.3 to 1.3 V")
    starts = time[[start for start, _, _ in steps]]
    if not np.allclose(np.diff(starts), starts[0], rtol=0.01):
        raise MeasureError(f"{path}: steps are not one window apart")

    for number, ((start, end, size), (low, high)) in enumerate(zip(steps, [(0.3, 1.3), (1.3, 0.3)]), 1):
        if abs(src[start] - low) > 0.01 or abs(src[start] + size - high) > 0.01:
            raise MeasureError(f"{path}: step {number} runs {src[start]:.3g} to {src[start] + size:.3g} V, "
                               f"not {low} to {high} V")

    (first, middle, _), (_, last, _) = steps[:2]
    origin = time[first]
    window = time[middle] - origin
    shown = (time >= origin - 0.1 * window) & (time <= time[last])
    settled = [settling_time(wave, number, step) for number, step in enumerate(steps[:2], 1)]
    return {"time": time[shown] - origin, "src": src[shown], "pad": wave["pad"][shown],
            "window": window, "edges": [0.0, time[middle] - origin], "settled": settled}


def noise_spectra(path):
    paths = numbered(path, "noise", least=len(NOISE_LEVELS))
    if len(paths) != len(NOISE_LEVELS):
        raise MeasureError(f"{path}: {len(paths)} noise files, {len(NOISE_LEVELS)} expected")
    spectra = []
    for file, level in zip(paths, NOISE_LEVELS):
        wave = read(file, ["frequency", "vn"])
        if np.any(wave["vn"] <= 0):
            raise MeasureError(f"{file}: noise density is not positive")
        spectra.append((level, wave["frequency"], wave["vn"]))
    return spectra


def load_ugb(spec):
    folders = {(corner, fast): existing(spec / "loop" / f"{corner}_cload_10p_fast_{fast}")
               for fast, _ in MODES for corner in CORNERS}
    curves = {key: ugb_curve(path) for key, path in folders.items()}
    return {"curves": curves, "netlist": common_netlist(folders.values())}


def load_settle(spec):
    folders = {fast: existing(spec / "settle" / f"tt_fast_{fast}") for fast, _ in MODES}
    steps = {fast: settle_steps(path) for fast, path in folders.items()}
    return {"steps": steps, "netlist": common_netlist(folders.values())}


def load_bode(spec):
    folders = {(fast, load): existing(spec / "loop" / f"tt_cload_{load}_fast_{fast}")
               for fast, _ in MODES for load in ("10p", "30p")}
    loops = {key: loop_gain(path, BODE_LEVEL) for key, path in folders.items()}
    return {"loops": loops, "netlist": common_netlist(folders.values())}


def load_noise(spec):
    folders = {corner: existing(spec / "noise" / f"{corner}_fast_1") for corner in NOISE_CORNERS}
    spectra = {corner: noise_spectra(path) for corner, path in folders.items()}
    return {"spectra": spectra, "netlist": common_netlist(folders.values())}


def load_offset(spec):
    offsets = existing(spec / "offset")
    cases = {(fast, level): f"tt_fast_{fast}_vin_{level}" for fast, _ in MODES for level in OFFSET_LEVELS}
    values = {key: samples(offsets, case, OFFSET_SAMPLES) for key, case in cases.items()}
    runs = [offsets / f"{case}_sample_{n}" for case in cases.values() for n in range(1, OFFSET_SAMPLES + 1)]
    return {"samples": values, "netlist": common_netlist(runs)}


def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    return figure, np.atleast_1d(axes)


def finish(figure, title, netlist, where, run):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, f"{netlist}, {where}, {run}", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def draw_ugb(data, run):
    figure, axes = new_figure(1, 2)
    for axis, (fast, mode) in zip(axes, MODES):
        for corner in CORNERS:
            levels, ugbs = data["curves"][(corner, fast)]
            ratio = ugbs.max() / ugbs.min()
            axis.plot(levels, ugbs / 1e6, color=COLOURS[corner], label=f"{corner}, ratio {ratio:.2f}")
        axis.set_title(mode, fontsize=9)
        axis.set_xlabel("input level (V)")
        axis.set_ylim(bottom=0)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower center")
    axes[0].set_ylabel("unity-gain bandwidth (MHz)")
    return finish(figure, "Unity-gain bandwidth against input level, 10 pF at the pad",
                  data["netlist"], "tt, ss_cold and ff_hot", run)


def draw_settle(data, run):
    figure, axes = new_figure(2, 1)
    for axis, (fast, mode) in zip(axes, MODES):
        step = data["steps"][fast]
        axis.plot(step["time"] * 1e6, step["src"], color="0.6", label="source")
        axis.plot(step["time"] * 1e6, step["pad"], color="tab:blue", label="pad")
        for edge, settled in zip(step["edges"], step["settled"]):
            axis.axvline((edge + settled) * 1e6, color="tab:red", linestyle=":", linewidth=1)
            axis.annotate(f"0.1% at {settled * 1e6:.2f} us", ((edge + settled) * 1e6, 0.8),
                          xytext=(3, 0), textcoords="offset points", fontsize=7, color="tab:red")
        axis.set_title(f"{mode}, {step['window'] * 1e6:.3g} us windows", fontsize=9)
        axis.set_ylabel("V")
        axis.set_ylim(0.2, 1.4)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper right")
    axes[-1].set_xlabel("time from the first edge (us)")
    return finish(figure, "Settling, 0.3 to 1.3 V and back, 10 pF at the pad", data["netlist"], "tt", run)


def draw_bode(data, run):
    figure, axes = new_figure(2, 1, sharex=True)
    styles = {"10p": "-", "30p": "--"}
    colours = {1: "tab:blue", 0: "tab:orange"}
    for (fast, load), loop in data["loops"].items():
        mode = dict(MODES)[fast]
        label = (f"{mode}, {load[:-1]} pF: {loop['ugb'] / 1e6:.2f} MHz, "
                 f"{loop['margin_deg']:.1f} deg")
        style = {"color": colours[fast], "linestyle": styles[load], "linewidth": 1}
        axes[0].semilogx(loop["frequency"], loop["gain_db"], label=label, **style)
        axes[1].semilogx(loop["frequency"], loop["phase_deg"], **style)
    axes[0].axhline(0, color="0.5", linewidth=0.8)
    axes[1].axhline(-180, color="0.5", linewidth=0.8)
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
    axes[0].legend(fontsize=7, loc="lower left")
    return finish(figure, f"Loop gain at out over vinn, input at {BODE_LEVEL} V", data["netlist"], "tt", run)


def draw_noise(data, run):
    figure, axes = new_figure()
    axis = axes[0]
    styles = {"tt": "-", "ss_cold": "--"}
    colours = dict(zip(NOISE_LEVELS, ("tab:blue", "tab:green", "tab:red")))
    for corner, spectra in data["spectra"].items():
        for level, frequency, density in spectra:
            axis.loglog(frequency, density * 1e9, color=colours[level], linestyle=styles[corner],
                        linewidth=1, label=f"{corner}, {level} V")
    axis.axhline(NOISE_GOAL * 1e9, color="0.4", linestyle=":", linewidth=1)
    axis.annotate("stretch goal at 10 kHz", (1e4, NOISE_GOAL * 1e9), xytext=(3, -10),
                  textcoords="offset points", fontsize=7, color="0.3")
    axis.axvline(1e4, color="0.6", linewidth=0.8)
    axis.set_yticks([30, 40, 60, 100, 200, 400, 600], labels=["30", "40", "60", "100", "200", "400", "600"])
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    return finish(figure, "Input-referred noise, fast mode, 10 pF at the pad", data["netlist"],
                  "tt and ss_cold", run)


def draw_offset(data, run):
    figure, axes = new_figure(1, 2, sharey=True)
    every = np.concatenate(list(data["samples"].values()))
    reach = np.ceil(np.abs(every).max() * 2) / 2
    bins = np.arange(-reach, reach + 0.25, 0.5)
    colours = dict(zip(OFFSET_LEVELS, ("tab:blue", "tab:green", "tab:red")))
    for axis, (fast, mode) in zip(axes, MODES):
        for level in OFFSET_LEVELS:
            values = data["samples"][(fast, level)]
            axis.hist(values, bins=bins, histtype="step", color=colours[level],
                      label=f"{level} V, sigma {sigma(values):.2f} mV")
        axis.set_title(mode, fontsize=9)
        axis.set_xlabel("offset, pad minus source (mV)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper left")
    axes[0].set_ylabel(f"samples of {OFFSET_SAMPLES}")
    return finish(figure, f"Input offset, {OFFSET_SAMPLES} mismatch samples a level", data["netlist"],
                  "tt", run)


FIGURES = (
    ("ugb_flatness.png", load_ugb, draw_ugb),
    ("settling.png", load_settle, draw_settle),
    ("bode.png", load_bode, draw_bode),
    ("noise.png", load_noise, draw_noise),
    ("offset_histogram.png", load_offset, draw_offset),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's figures from the spec folder of a run")
    parser.add_argument("spec", nargs="?", type=Path, default=Path("build/signoff/tap/spec"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--run", default="sign-off run of signoff/tap.toml",
                        help="name of the run, printed under every figure")
    args = parser.parse_args(argv)

    # every input is read before anything is drawn, so a bad run leaves the old figures in place
    try:
        existing(args.spec)
        loaded = [(name, draw, load(args.spec)) for name, load, draw in FIGURES]
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for name, draw, data in loaded:
        path = args.out / name
        figure = draw(data, args.run)
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        print(f"{path} {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
