import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure import settle as settle_measure
from measure.data import write
from model import ModelError, report, blocks, charge_injection, decks, gain_error, loop, noise, settling
from model.netlist import cells
from model.spice import printed, run

# the mux's designed turn-on delay, xoffn against xoffcap
GAP = 1e-9

# ngspice runs at once within one bench run, each on one thread
WORKERS = 3


def environment():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise ModelError(f"{missing} is not set; the model runs under signoff")
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"{path}: missing")
    return header.resolve(), netlist.resolve(), folder.resolve()


def least_margin(stages):
    margins = []
    for stage in stages:
        for cload in decks.CLOADS:
            crossing, margin = loop.phase_margin(blocks.with_load(stage, cload))
            margins.append((margin, crossing, stage.level, stage.fast, cload))
    return min(margins)


def figures(folder, header, netlist):
    origins = cells(netlist)
    print(f"tap_core in the simulated netlist: {origins['tap_core']}", file=sys.stderr)

    # the decks are independent, so a few run at once, longest first
    jobs = {
        "settle": (folder / "transistor_settle", "settle", decks.settle(header, netlist)),
        "stage1": (folder / "stage_fast1", "stage_fast1", decks.stage(header, netlist, 1)),
        "stage0": (folder / "stage_fast0", "stage_fast0", decks.stage(header, netlist, 0)),
        "charge": (folder / "charge", "charge", decks.charge(header, netlist)),
        "slew": (folder / "slew", "slew", decks.slew(header, netlist)),
        "follower": (folder / "follower", "follower", decks.follower(header, netlist)),
    }
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(run, *job) for name, job in jobs.items()}
        logs = {name: future.result() for name, future in futures.items()}

    stages = {fast: blocks.stages_from(folder / f"stage_fast{fast}", fast) for fast in (1, 0)}
    swings = blocks.swings_from(logs["slew"])

    # settling on the parameters of each step's end level
    parameters = {}
    for index, swing in enumerate(swings):
        stage = stages[1][decks.LEVELS.index(swing.level)]
        crossover = stage.gm1 / (2 * np.pi * stage.cc)
        tau = blocks.input_delay(folder / "follower", f"{index:02d}", crossover)
        parameters[swing.level] = (stage, swing, tau)
    time, source, pad = settling.waveform(parameters)
    model_folder = folder / "model_settle"
    model_folder.mkdir(exist_ok=True)
    write(model_folder / "settle.dat", {"time": time, "src": source, "pad": pad})
    try:
        model_settle = settle_measure.figures(model_folder)["t_settle_us"]
    except MeasureError as error:
        raise ModelError(f"model waveform: {error}")

    try:
        transistor_settle = settle_measure.figures(folder / "transistor_settle")["t_settle_us"]
    except MeasureError as error:
        raise ModelError(f"transistor settle run: {error}")

    margin, crossing, level, fast, cload = least_margin(stages[1] + stages[0])
    print(f"least model phase margin at {level} V, fast={fast}, {cload * 1e12:g} pF, "
          f"unity gain at {crossing / 1e6:.4g} MHz", file=sys.stderr)

    density = blocks.read_noise(folder / "follower", "01")
    errors = []
    for fast in (1, 0):
        levels = np.array([stage.level for stage in stages[fast]])
        gains = np.array([stage.gm1 * stage.gm2 / (stage.g1 * stage.g2) for stage in stages[fast]])
        outs = np.array([stage.vout for stage in stages[fast]])
        systematic = outs - gain_error.finite_gain(levels, gains)
        errors.append(gain_error.gain_error_pct(levels, gains, systematic))

    # charge that the opened switch leaves on vin, settled away through the next channel
    released = [printed(logs["charge"], [f"released_{index:02d}"])[f"released_{index:02d}"]
                for index in range(len(decks.SETTLE_LEVELS))]
    peaks = []
    for old, step_old in enumerate(released):
        for new, step_new in enumerate(released):
            if old != new:
                stage, swing, tau = parameters[decks.SETTLE_LEVELS[new]]
                ugb = stage.gm1 / (2 * np.pi * stage.cc)
                peaks.append(abs(charge_injection.pad_error(step_old, step_new, GAP, tau, ugb)[0]))

    return {
        "settle_error_pct": 100 * abs(model_settle - transistor_settle) / transistor_settle,
        "t_settle_us": model_settle,
        "transistor_t_settle_us": transistor_settle,
        "pm_deg": margin,
        "noise_10k_nv": 1e9 * noise.density_at(*density),
        "noise_rms_uv": 1e6 * noise.integrated(*density),
        "gain_error_pct": max(errors),
        "charge_step_mv": 1e3 * max(abs(step) for step in released),
        "charge_pad_mv": 1e3 * max(peaks),
    }


def main():
    def compute():
        header, netlist, folder = environment()
        return figures(folder, header, netlist)
    return report("model", compute)


if __name__ == "__main__":
    sys.exit(main())
