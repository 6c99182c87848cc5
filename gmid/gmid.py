#!/usr/bin/env python3
"""Sweep the kit's core devices in ngspice and write gm/ID tables to gmid/tables/."""

import argparse
import math
import os
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
TABLES = HERE / "tables"

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.35, 0.5, 1.0, 2.0, 4.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.35, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8": ("p", [0.15, 0.35, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0, 4.0]),
}

CORNERS = {
    "tt": ("tt", 27, "typical", "typical"),
    "ss_cold": ("ss", -40, "high", "high"),
    "ff_hot": ("ff", 85, "low", "low"),
}

VDS = [0.1, 0.2, 0.45, 0.9]
WIDTH_UM = 5.0


def model_header(process, temp, res, cap):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not kit.is_dir():
        raise SystemExit(f"gmid: no kit models at {kit}")
    res_name = f"res_{res}__cap_{cap}"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{'nom' if res == 'typical' else res}.spice",
        f".include {kit}/continuous/parameters_cap_{'nom' if cap == 'typical' else cap}.spice",
    ]
    for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {kit}/continuous/models_{part}.spice")
    lines.append(f".include {kit}/corners/{process}.spice")
    lines.append(f".include {kit}/rescap/{res_name}.spice")
    lines.append(f".include {kit}/rescap/{res_name}__lin.spice")
    lines.append(f".temp {temp}")
    return "\n".join(lines)


def deck(device, corner):
    polarity, lengths = DEVICES[device]
    process, temp, res, cap = CORNERS[corner]
    sign = 1 if polarity == "n" else -1
    model = f"sky130_fd_pr__{device}"
    text = [f"gm/ID sweep of {device} at {corner}", model_header(process, temp, res, cap)]
    text.append("vg g 0 0")
    text.append("vd d 0 0")
    probes = []
    for index, length in enumerate(lengths):
        width = WIDTH_UM
        area = 0.29 * width
        perimeter = 2 * width + 0.58
        text.append(f"xm{index} d g 0 0 {model} w={width} l={length} "
                    f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")
        for quantity in ["id", "gm", "gds", "cgg", "vth"]:
            probes.append(f"@m.xm{index}.m{model}[{quantity}]")
    text.append(".control")
    text.append("set num_threads=1")
    text.append("set wr_singlescale")
    text.append("set wr_vecnames")
    text.append("save " + " ".join(probes))
    for step, vds in enumerate(VDS):
        text.append(f"alter vd dc = {sign * vds}")
        if sign > 0:
            text.append("dc vg 0 1.4 0.02")
        else:
            text.append("dc vg -1.4 0 0.02")
        text.append(f"wrdata sweep_{step}.dat " + " ".join(probes))
        text.append("destroy all")
    text.append(".endc")
    text.append(".end")
    return "\n".join(text) + "\n", lengths, sign


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [list(map(float, line.split())) for line in handle if line.strip()]
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"gmid: garbled sweep output {path}")
    return {name: data[:, i] for i, name in enumerate(names)}


def sweep(device, corner, workdir):
    text, lengths, sign = deck(device, corner)
    (workdir / "sweep.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir,
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise SystemExit(f"gmid: ngspice failed for {device} {corner}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    model = f"sky130_fd_pr__{device}"
    rows = []
    for step, vds in enumerate(VDS):
        path = workdir / f"sweep_{step}.dat"
        if not path.exists():
            raise SystemExit(f"gmid: no sweep output for {device} {corner} at vds {vds}")
        data = read_wrdata(path)
        vgs = np.abs(data["v-sweep"])
        for index, length in enumerate(lengths):
            key = f"@m.xm{index}.m{model}"
            drain = np.abs(data[f"{key}[id]"])
            gm = np.abs(data[f"{key}[gm]"])
            gds = np.abs(data[f"{key}[gds]"])
            cgg = np.abs(data[f"{key}[cgg]"])
            vth = np.abs(data[f"{key}[vth]"])
            for k in range(len(vgs)):
                if drain[k] <= 1e-13 or gds[k] <= 0 or cgg[k] <= 0:
                    continue
                rows.append((length, vgs[k], vds, drain[k] / WIDTH_UM, gm[k] / drain[k],
                             gm[k] / gds[k], gm[k] / (2 * math.pi * cgg[k]), vth[k]))
    if not rows:
        raise SystemExit(f"gmid: no usable points for {device} {corner}")
    return rows


def load_table(device, corner):
    path = TABLES / f"{device}_{corner}.csv"
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    names = lines[0].strip().split(",")
    data = np.array([list(map(float, line.split(","))) for line in lines[1:] if line.strip()])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"gmid: garbled table {path}")
    return {name: data[:, i] for i, name in enumerate(names)}


def at_gm_id(device, corner, length, vds, target):
    """Current density (A/um) and |vgs| where the device runs at the given gm/ID."""
    table = load_table(device, corner)
    keep = np.isclose(table["l_um"], length) & np.isclose(table["vds"], vds)
    if not keep.any():
        raise SystemExit(f"gmid: no {device} {corner} rows at l {length} vds {vds}")
    order = np.argsort(table["vgs"][keep])
    vgs = table["vgs"][keep][order]
    gm_id = table["gm_id"][keep][order]
    density = table["id_per_um"][keep][order]
    peak = int(np.argmax(gm_id))
    branch = slice(peak, None)
    if not gm_id[branch][-1] <= target <= gm_id[peak]:
        raise SystemExit(f"gmid: gm/ID {target} out of range for {device} {corner} l {length}")
    falling = gm_id[branch][::-1]
    return (float(np.interp(target, falling, density[branch][::-1])),
            float(np.interp(target, falling, vgs[branch][::-1])))


def write_table(device, corner, rows):
    # pmos rows carry magnitudes of vgs, vds and vth
    TABLES.mkdir(exist_ok=True)
    path = TABLES / f"{device}_{corner}.csv"
    with open(path, "w") as handle:
        handle.write("# generated by gmid/gmid.py from ngspice sweeps of the kit's models, W = 5 um, vsb = 0\n")
        handle.write("l_um,vgs,vds,id_per_um,gm_id,gm_gds,ft_hz,vth\n")
        for row in rows:
            handle.write("{:.2f},{:.3f},{:.2f},{:.4e},{:.3f},{:.1f},{:.4e},{:.4f}\n".format(*row))
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--device", choices=sorted(DEVICES), action="append")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    args = parser.parse_args()
    for device in args.device or sorted(DEVICES):
        for corner in args.corner or list(CORNERS):
            with tempfile.TemporaryDirectory(prefix="gmid-") as scratch:
                rows = sweep(device, corner, pathlib.Path(scratch))
            print(write_table(device, corner, rows))


if __name__ == "__main__":
    sys.exit(main())
