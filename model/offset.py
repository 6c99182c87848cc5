import re
from pathlib import Path

import numpy as np

from model import ModelError

DRAWS = 1000
SEED = 1
SHIFT = 5e-3
INSTANCE = re.compile(r"^(x\S*)\s+(.*)$", re.IGNORECASE)


def subcircuits(text):
    """body lines of every subcircuit, continuation lines joined"""
    lines, bodies, name = [], {}, None
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            bodies[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(line.split("$")[0].strip())
    return bodies


def transistors(text, top="tap_core", prefix="xcore"):
    """(path, model, w, l) of every kit mos transistor under top, paths as ngspice names them"""
    bodies = subcircuits(text)
    if top not in bodies:
        raise ModelError(f"no subcircuit {top} in the netlist")
    found = []

    def walk(cell, path):
        for line in bodies[cell]:
            match = INSTANCE.match(line)
            if not match:
                continue
            words = line.split()
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            model = plain[-1]
            name = f"{path}.{words[0]}".lower()
            if model in bodies:
                walk(model, name)
            elif re.match(r"sky130_fd_pr__[np]fet_", model):
                try:
                    found.append((name, model, float(parameters["w"]), float(parameters["l"])))
                except (KeyError, ValueError):
                    raise ModelError(f"{name}: w and l must be given as numbers")
    walk(top, prefix)
    if not found:
        raise ModelError(f"no transistors under {top}")
    return found


def coefficients(header):
    """the kit's vt mismatch coefficient of each device, from the model files that the
    header includes"""
    values = {}
    header = Path(header)
    for include in re.findall(r"^\s*\.include\s+(\S+)", header.read_text(), re.MULTILINE):
        path = Path(include)
        if path.name != "models_global.spice":
            continue
        for name, value in re.findall(r"sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([-+0-9.eE]+)",
                                      path.read_text()):
            values[name] = float(value)
    if not values:
        raise ModelError(f"{header}: no mismatch coefficients found in the files it includes")
    return values


def sigma_vt(coefficient, w, l):
    """pelgrom: the kit's coefficient over the root of the gate area in um2"""
    if w <= 0 or l <= 0:
        raise ModelError("gate width and length must be positive")
    return coefficient / np.sqrt(w * l)


def block_of(path):
    """the core's own block that a transistor sits in (xcore.xinput.xnp_a1 is xinput)"""
    parts = path.split(".")
    return parts[1] if len(parts) > 1 else parts[0]


def block_sigmas(devices, sensitivity, coefficient):
    """input-referred offset sigma of each block, in V: the root sum of the squares of each
    device's vt sigma times its sensitivity"""
    power = {}
    for path, model, w, l in devices:
        if model not in coefficient:
            raise ModelError(f"{path}: the kit gives no mismatch coefficient for {model}")
        if path not in sensitivity:
            raise ModelError(f"{path}: no sensitivity was measured")
        part = (sensitivity[path] * sigma_vt(coefficient[model], w, l)) ** 2
        power[block_of(path)] = power.get(block_of(path), 0.0) + part
    return {block: float(np.sqrt(value)) for block, value in sorted(power.items())}


def draws(sigmas, systematic=0.0, count=DRAWS, seed=SEED):
    """offsets of count dice, each block an independent normal draw"""
    generator = np.random.default_rng(seed)
    total = np.full(count, float(systematic))
    for name in sorted(sigmas):
        total += sigmas[name] * generator.standard_normal(count)
    return total


def deck(title_line, body_top, devices, level, fast):
    """op at level, then each transistor's vt raised by SHIFT in turn"""
    lines = [f"let level = {level:g}", "alter vsrc dc = level", "op", "let out_base = v(out)",
             "print out_base"]
    for index, (path, model, w, l) in enumerate(devices):
        target = f"@m.{path}.m{model}[delvto]"
        # the vector base is gone after the next op, so its value is kept as a variable
        lines += [f"let base = {target}",
                  'set base_value = "$&base"',
                  f"let shifted = base + {SHIFT:g}",
                  f"alter {target} = shifted",
                  "op",
                  f"let out_{index:03d} = v(out)",
                  f"print out_{index:03d}",
                  f"alter {target} = $base_value"]
    control = "\n".join(lines)
    return f"""{title_line}
{body_top}
.control
set num_threads=1
set numdgt=12
{control}
.endc
.end
"""
