#!/usr/bin/env python3
"""Input range over which each pair leaves its tail source TAIL_VDS of headroom."""

import pathlib
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gmid  # noqa: E402

LENGTH_UM = 0.5
TAIL_VDS = 0.15
MODES = {"fast": (32e-6, 18.0), "low_power": (4e-6, None)}
CURRENT_SCALE = {"tt": 1.0, "ss_cold": 0.7, "ff_hot": 1.15}
SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


def width_for(device, tail, target_gm_id):
    density, _ = gmid.at_gm_id(device, "tt", LENGTH_UM, 0.45, target_gm_id)
    return round(tail / 2 / density, 2)


def edges(corner, tail, width_n, width_p):
    process, temp, res, cap = gmid.CORNERS[corner]
    vdd = SUPPLY[corner]
    current = tail / 2 * CURRENT_SCALE[corner]
    text = f"""pair headroom at {corner}
{gmid.model_header(process, temp, res, cap)}
vdd vdd 0 {vdd}
vin g 0 0.9
vdn dn 0 {vdd / 2}
vdp dp 0 {vdd / 2}
in sn 0 {current}
ip vdd sp {current}
xn dn g sn 0 sky130_fd_pr__nfet_01v8_lvt w={width_n} l={LENGTH_UM} ad={0.29*width_n:.3f} as={0.29*width_n:.3f} pd={2*width_n+0.58:.3f} ps={2*width_n+0.58:.3f}
xp dp g sp sp sky130_fd_pr__pfet_01v8_lvt w={width_p} l={LENGTH_UM} ad={0.29*width_p:.3f} as={0.29*width_p:.3f} pd={2*width_p+0.58:.3f} ps={2*width_p+0.58:.3f}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vin 0 {vdd} 0.002
let vsn = v(sn)
let vsp = v(sp)
wrdata headroom.dat vsn vsp
.endc
.end
"""
    with tempfile.TemporaryDirectory(prefix="headroom-") as scratch:
        folder = pathlib.Path(scratch)
        (folder / "headroom.sp").write_text(text)
        run = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
        if run.returncode != 0 or not (folder / "headroom.dat").exists():
            raise SystemExit(f"headroom: ngspice failed at {corner}\n{run.stdout[-1500:]}")
        data = gmid.read_wrdata(folder / "headroom.dat")
    vin = data["v-sweep"]
    nmos_low = np.interp(TAIL_VDS, data["vsn"], vin)
    pmos_high = np.interp(vdd - TAIL_VDS, data["vsp"], vin)
    return nmos_low, pmos_high


def main():
    print("mode       corner   W_n(um) W_p(um) NMOS works above  PMOS works below  overlap (V)")
    fast_tail, fast_target = MODES["fast"]
    width_n = width_for("nfet_01v8_lvt", fast_tail, fast_target)
    width_p = width_for("pfet_01v8_lvt", fast_tail, fast_target)
    for mode, (tail, _) in MODES.items():
        for corner in gmid.CORNERS:
            low, high = edges(corner, tail, width_n, width_p)
            print(f"{mode:10s} {corner:8s} {width_n:7.2f} {width_p:7.2f} {low:16.3f} {high:17.3f} {high - low:12.3f}")


if __name__ == "__main__":
    main()
