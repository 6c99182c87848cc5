import os
import sys
from pathlib import Path

import numpy as np

from model import ModelError, report, blocks, charge_injection, decks, gain_error, noise, offset
from model.bench import GAP, environment
from model.netlist import cells
from model.spice import printed, run

OFFSET_LEVELS = (0.3, 0.9, 1.3)
LIMIT_SIGMA = 4e-3
SPOTS = (1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6, 1e7)
BANDS = ((1.0, 150.0), (10.0, 1e6), (1.0, 1e7))


def offset_record(folder, header, netlist):
    """1,000 dice from the block sigmas at each level and mode, on the schematic core"""
    if "extracted" in cells(netlist)["tap_core"]:
        raise ModelError("the offset record needs the schematic core's block names: "
                         "run it with --schematic")
    devices = offset.transistors(Path(netlist).read_text())
    coefficient = offset.coefficients(header)
    lines = ["level  fast  block     sigma_mV", ""]
    summary = ["level  fast  systematic_mV  sigma_mV  3sigma_mV  worst_mV  over_4mV", ""]
    worst_sigma = 0.0
    for fast in (1, 0):
        top = decks.top("offset sensitivities", header, netlist, fast) + \
            "\nvsrc src 0 dc 0.9\nrsrc src in0 10k\n"
        for level in OFFSET_LEVELS:
            name = f"offset_fast{fast}_{level:g}"
            log = run(folder, name, offset.deck(f"kansa-tap model, offset at {level:g} V",
                                                 top.split("\n", 1)[1], devices, level, fast))
            names = ["out_base"] + [f"out_{index:03d}" for index in range(len(devices))]
            values = printed(log, names)
            sensitivity = {path: (values[f"out_{index:03d}"] - values["out_base"]) / offset.SHIFT
                           for index, (path, *_) in enumerate(devices)}
            sigmas = offset.block_sigmas(devices, sensitivity, coefficient)
            systematic = values["out_base"] - level
            dice = offset.draws(sigmas, systematic)
            sigma = float(np.std(dice, ddof=1))
            worst_sigma = max(worst_sigma, sigma)
            for block, value in sigmas.items():
                lines.append(f"{level:5.2f}  {fast:4d}  {block:8s}  {1e3 * value:8.3f}")
            summary.append(f"{level:5.2f}  {fast:4d}  {1e3 * systematic:13.3f}  {1e3 * sigma:8.3f}  "
                           f"{3e3 * sigma:9.3f}  {1e3 * np.max(np.abs(dice)):8.3f}  "
                           f"{np.mean(np.abs(dice) > LIMIT_SIGMA):8.3f}")
    (folder / "offset_record.txt").write_text("\n".join(summary + [""] + lines) + "\n")
    return {"offset_sigma_mv": 1e3 * worst_sigma}


def linearity_record(folder, header, netlist):
    """the follower's transfer over 0 to vdd: finite loop gain and systematic offset at each
    level, from the stage runs; levels where the model has no valid stage are listed"""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise ModelError("SIGNOFF_VDD is not set to a number")
    levels = [round(0.05 * k, 2) for k in range(1, int(vdd / 0.05))]
    lines = ["level  fast  loop_gain_dB  systematic_mV  finite_gain_mV", ""]
    result = {}
    for fast in (1, 0):
        stage_folder = folder / f"linearity_fast{fast}"
        run(stage_folder, "stage", decks.stage(header, netlist, fast, levels))
        good, gains, outs = [], [], []
        for index, level in enumerate(levels):
            try:
                stage = blocks.stage_from(stage_folder, f"{index:02d}", level, fast)
            except ModelError as error:
                lines.append(f"{level:5.2f}  {fast:4d}  no model: {error}")
                continue
            gain = stage.gm1 * stage.gm2 / (stage.g1 * stage.g2)
            finite = level * gain / (1 + gain) - level
            lines.append(f"{level:5.2f}  {fast:4d}  {20 * np.log10(gain):12.1f}  "
                         f"{1e3 * (stage.vout - level - finite):13.3f}  {1e3 * finite:14.4f}")
            good.append(level)
            gains.append(gain)
            outs.append(stage.vout)
        good, outs = np.array(good), np.array(outs)
        inside = (good >= gain_error.SPAN[0] - 1e-9) & (good <= gain_error.SPAN[1] + 1e-9)
        fit = np.polyfit(good[inside], outs[inside], 1)
        result[f"inl_mv_fast{fast}"] = 1e3 * float(np.max(np.abs(outs[inside] - np.polyval(fit, good[inside]))))
        result[f"gain_error_pct_fast{fast}"] = 100 * abs(fit[0] - 1)
    (folder / "linearity_record.txt").write_text("\n".join(lines) + "\n")
    return result


def noise_record(folder, header, netlist):
    run(folder / "follower", "follower", decks.follower(header, netlist))
    lines = ["level  " + "  ".join(f"{spot:>8g}Hz" for spot in SPOTS) + "   (nV/rtHz)"]
    bands = ["level  " + "  ".join(f"{low:g}-{high:g}Hz" for low, high in BANDS) + "   (uV rms)"]
    result = {}
    for index, level in enumerate(decks.NOISE_LEVELS):
        frequency, density = blocks.read_noise(folder / "follower", f"{index:02d}")
        spots = [1e9 * noise.density_at(frequency, density, spot) for spot in SPOTS]
        rms = [1e6 * noise.integrated(frequency, density, band) for band in BANDS]
        lines.append(f"{level:5.2f}  " + "  ".join(f"{value:10.1f}" for value in spots))
        bands.append(f"{level:5.2f}  " + "  ".join(f"{value:10.2f}" for value in rms))
        result[f"noise_rms_uv_{level:g}"] = rms[1]
    (folder / "noise_record.txt").write_text("\n".join(lines + [""] + bands) + "\n")
    return result


def charge_record(folder, header, netlist):
    """pad error for every change between four channels held at the settle bench's levels"""
    log = run(folder, "charge", decks.charge(header, netlist))
    released = printed(log, [f"released_{index:02d}" for index in range(len(decks.SETTLE_LEVELS))])
    stages = blocks.stages(folder / "stage_fast1", header, netlist, 1)
    run(folder / "follower", "follower", decks.follower(header, netlist))
    lines = ["from  to  level_from  level_to  released_mV  pad_peak_mV  within_10uV_ns", ""]
    worst = 0.0
    for old, level_old in enumerate(decks.SETTLE_LEVELS):
        for new, level_new in enumerate(decks.SETTLE_LEVELS):
            if old == new:
                continue
            stage = stages[decks.LEVELS.index(level_new)]
            ugb = stage.gm1 / (2 * np.pi * stage.cc)
            tau = blocks.input_delay(folder / "follower", f"{new:02d}", ugb)
            peak, settled = charge_injection.pad_error(released[f"released_{old:02d}"],
                                                       released[f"released_{new:02d}"], GAP, tau, ugb)
            worst = max(worst, abs(peak))
            lines.append(f"{old:4d}  {new:2d}  {level_old:10.2f}  {level_new:8.2f}  "
                         f"{1e3 * released[f'released_{old:02d}']:11.3f}  {1e3 * peak:11.4f}  "
                         f"{1e9 * settled:14.1f}")
    (folder / "charge_record.txt").write_text("\n".join(lines) + "\n")
    return {"charge_pad_peak_mv": 1e3 * worst}


RECORDS = {"offset": offset_record, "linearity": linearity_record, "noise": noise_record,
           "charge": charge_record}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def compute():
        if not argv or any(name not in RECORDS for name in argv):
            raise ModelError(f"name one or more of {', '.join(RECORDS)}")
        header, netlist, folder = environment()
        results = {}
        for name in argv:
            results.update(RECORDS[name](folder, header, netlist))
        return results
    return report("model records", compute)


if __name__ == "__main__":
    sys.exit(main())
