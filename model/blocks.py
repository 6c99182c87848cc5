from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.data import read
from model import ModelError
from model import decks
from model.spice import printed, run

LOW = 1e3
MIN_RZ = 1.0


@dataclass(frozen=True)
class Stage:
    """lumped two-stage amplifier at one input level and mode, with the pad behind it"""
    level: float
    fast: int
    gm1: float          # first stage, S
    fold_pole: float    # first stage's own pole at the folding nodes, Hz
    g1: float           # conductance at drive, S
    c1: float           # capacitance at drive to ground, F
    cc: float           # compensation capacitance, F
    rz: float           # its nulling resistance, ohm
    gm2: float          # output device, S
    g2: float           # conductance at out, S
    c2: float           # capacitance at out to ground, F
    rs: float           # pad series resistance, ohm
    cpad: float         # capacitance behind it at 10 pF of load, F
    vout: float         # out at the operating point, V
    vdrive: float       # drive at the operating point, V


def with_load(stage, cload):
    """the stage with cload at the pad in place of the 10 pF of the runs"""
    return replace(stage, cpad=stage.cpad - decks.CLOADS[0] + cload)


def load(path, columns):
    try:
        wave = read(path, ["frequency"] + [f"{name}_{part}" for name in columns
                                             for part in ("re", "im")])
    except MeasureError as error:
        raise ModelError(str(error))
    return wave["frequency"], {name: wave[f"{name}_re"] + 1j * wave[f"{name}_im"]
                               for name in columns}


def at(frequency, values, target):
    """complex value at target, interpolated in log frequency"""
    x = np.log10(frequency)
    where = np.log10(target)
    if not x[0] <= where <= x[-1]:
        raise ModelError(f"{target:.3g} Hz lies outside the run's {frequency[0]:.3g} "
                         f"to {frequency[-1]:.3g} Hz")
    return np.interp(where, x, values.real) + 1j * np.interp(where, x, values.imag)


def series_rc(admittance, frequency):
    """r and c of a series branch from its admittance at one frequency"""
    impedance = 1 / admittance
    if impedance.imag >= 0:
        raise ModelError(f"branch is not capacitive at {frequency:.3g} Hz")
    return impedance.real, -1 / (2 * np.pi * frequency * impedance.imag)


def stage_from(folder, tag, level, fast):
    folder = Path(folder)
    frequency, m1 = load(folder / f"m1_{tag}.dat", ["gm"])
    _, m2 = load(folder / f"m2_{tag}.dat", ["ydd", "yod"])
    _, m3 = load(folder / f"m3_{tag}.dat", ["yoo", "yc", "ypad"])
    try:
        point = read(folder / f"op_{tag}.dat", ["v(out)", "v(xcore.drive)"], points=1)
    except MeasureError as error:
        raise ModelError(str(error))

    gm1 = at(frequency, m1["gm"], LOW).real
    gm2 = at(frequency, m3["yc"] - m2["yod"], LOW).real
    if gm1 <= 0 or gm2 <= 0:
        raise ModelError(f"{folder} {tag}: gm1 {gm1:.3g} S and gm2 {gm2:.3g} S, "
                         "both must be positive")

    # branch values and the first stage's own pole taken at the loop's crossover, where the
    # phase margin is made; the crossover moves with them, so the fit is repeated
    crossover = gm1 / (2 * np.pi * series_rc(at(frequency, m3["yc"], LOW), LOW)[1])
    for _ in range(4):
        rz, cc = series_rc(at(frequency, m3["yc"], crossover), crossover)
        # a branch with no resistance in it fits to a few ohms of either sign
        rz = max(rz, MIN_RZ)
        rs, cpad = series_rc(at(frequency, m3["ypad"], crossover / 10), crossover / 10)
        lag = -np.angle(at(frequency, m1["gm"], crossover))
        fold_pole = crossover / np.tan(lag) if lag > 1e-4 else np.inf
        crossover = abs(at(frequency, m1["gm"], crossover)) / (2 * np.pi * cc)

    node_drive = at(frequency, m2["ydd"] - m3["yc"], LOW)
    node_out = at(frequency, m3["yoo"] - m3["yc"] - m3["ypad"], LOW)
    omega = 2 * np.pi * LOW
    return Stage(level=level, fast=fast, gm1=gm1, fold_pole=fold_pole,
                 g1=node_drive.real, c1=node_drive.imag / omega, cc=cc, rz=rz, gm2=gm2,
                 g2=node_out.real, c2=node_out.imag / omega, rs=rs, cpad=cpad,
                 vout=float(point["v(out)"][0]), vdrive=float(point["v(xcore.drive)"][0]))


def stages(folder, header, netlist, fast):
    run(folder, f"stage_fast{fast}", decks.stage(header, netlist, fast))
    return stages_from(folder, fast)


def stages_from(folder, fast, levels=None):
    return [stage_from(folder, f"{index:02d}", level, fast)
            for index, level in enumerate(levels or decks.LEVELS)]


@dataclass(frozen=True)
class Swing:
    """large-signal limits at one input level, fast mode"""
    level: float
    rise: float         # first-stage current that pulls drive down, input above out, A
    fall: float         # first-stage current that pushes drive up, input below out, A
    sink: float         # output-stage sink current, A


def swings(folder, header, netlist):
    return swings_from(run(folder, "slew", decks.slew(header, netlist)))


def swings_from(log):
    result = []
    for index, level in enumerate(decks.SETTLE_LEVELS):
        names = [f"{name}_{index:02d}" for name in ("rise", "fall", "sink")]
        values = printed(log, names)
        swing = Swing(level, *(values[name] for name in names))
        if min(swing.rise, swing.fall, swing.sink) <= 0:
            raise ModelError(f"slew run at {level} V: currents {swing} must all be positive")
        result.append(swing)
    return result


def input_delay(folder, tag, frequency_hz):
    """time constant of the source, mux and input capacitance as the closed loop sees it"""
    try:
        wave = read(Path(folder) / f"input_{tag}.dat", ["frequency", "vin_re", "vin_im"])
    except MeasureError as error:
        raise ModelError(str(error))
    response = at(wave["frequency"], wave["vin_re"] + 1j * wave["vin_im"], frequency_hz)
    tau = np.imag(1 / response) / (2 * np.pi * frequency_hz)
    if not 0 < tau < 1e-6:
        raise ModelError(f"input time constant {tau:.3g} s at {frequency_hz:.3g} Hz")
    return tau


def read_noise(folder, tag):
    """frequency and input-referred density of one noise run"""
    try:
        wave = read(Path(folder) / f"noise_{tag}.dat", ["frequency", "density"])
    except MeasureError as error:
        raise ModelError(str(error))
    return wave["frequency"], wave["density"]
