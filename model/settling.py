import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import fsolve

from model import ModelError
from model.decks import EDGE, STEPS, WINDOW_FAST

SAMPLE = 1e-9
LEAD = 0.2e-6


def slope(stage, swing, tau_in, source):
    """the buffer's large-signal equations

    state: vin, drive, vq across cc, out, pad, i1 the first stage's current into drive
    first stage:  i1 follows -I tanh(gm1 (vin - out) / I) through the folding pole,
                  with I the rise or fall current
    output stage: pmos square law about its operating point against a fixed sink
    """
    tau_fold = 1 / (2 * np.pi * stage.fold_pole)
    overdrive = 2 * swing.sink / stage.gm2

    def derivative(t, x):
        vin, drive, vq, out, pad, i1 = x
        difference = vin - out
        limit = swing.rise if difference > 0 else swing.fall
        target = -limit * np.tanh(stage.gm1 * difference / limit)

        # without a folding pole the first stage answers at once
        if tau_fold == 0:
            i1 = target

        vz = vq + out
        icc = (drive - vz) / stage.rz
        pull = max(0.0, 1 + (stage.vdrive - drive) / overdrive)
        iout = swing.sink * pull ** 2 - swing.sink

        return [
            (source(t) - vin) / tau_in,
            (i1 - stage.g1 * (drive - stage.vdrive) - icc) / stage.c1,
            icc / stage.cc,
            (iout + icc - stage.g2 * (out - stage.vout) - (out - pad) / stage.rs) / stage.c2,
            (out - pad) / (stage.rs * stage.cpad),
            (target - i1) / tau_fold if tau_fold else 0.0,
        ]
    return derivative


def rest(derivative, level):
    """steady state with the source held at level"""
    guess = [level, 0, 0, level, level, 0]
    state, info, status, message = fsolve(lambda x: derivative(0.0, x), guess, full_output=True)
    if status != 1:
        raise ModelError(f"no steady state at {level} V: {message}")
    return state


def step_response(stage, swing, tau_in, start, end, window=WINDOW_FAST):
    """time, source and pad over one window, the source stepping from start to end at t = 0"""
    def source(t):
        return start + (end - start) * min(max(t / EDGE, 0.0), 1.0)

    derivative = slope(stage, swing, tau_in, source)
    guess = rest(slope(stage, swing, tau_in, lambda t: start), start)
    time = np.arange(0, window + SAMPLE / 2, SAMPLE)
    solution = solve_ivp(derivative, (0, window), guess, method="Radau", t_eval=time,
                         rtol=1e-7, atol=1e-10, max_step=20e-9)
    if not solution.success:
        raise ModelError(f"step {start} to {end} V: {solution.message}")
    return time, np.array([source(t) for t in time]), solution.y[4]


def waveform(parameters):
    """the settle bench's steps back to back, each on the parameters at its end level

    parameters maps each end level to (stage, swing, tau_in)
    """
    lead = np.arange(0, LEAD, SAMPLE)
    times, sources, pads = [lead], [np.full_like(lead, STEPS[0])], [np.full_like(lead, STEPS[0])]
    offset = LEAD
    for start, end in zip(STEPS[:-1], STEPS[1:]):
        stage, swing, tau_in = parameters[end]
        time, source, pad = step_response(stage, swing, tau_in, start, end)
        times.append(time[:-1] + offset)
        sources.append(source[:-1])
        pads.append(pad[:-1])
        offset += time[-1]
    return np.concatenate(times), np.concatenate(sources), np.concatenate(pads)
