from pathlib import Path

import numpy as np

from measure import MeasureError, warn

SCALES = ("time", "frequency", "v-sweep")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})")


def parse(path):
    path = Path(path)
    text = read_text(path)

    # blank lines carry nothing, so they are skipped rather than refused
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, words) for number, words in lines if words]
    if not lines:
        raise MeasureError(f"{path}: empty")

    names = lines[0][1]
    if all(is_number(name) for name in names):
        raise MeasureError(f"{path}: no header of vector names")

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers")
    table = np.array(rows, dtype=float).reshape(len(rows), len(names))

    broken = np.flatnonzero(~np.isfinite(table).all(axis=1))
    if broken.size:
        raise MeasureError(f"{path}:{lines[broken[0] + 1][0]}: value is not finite")
    return names, table


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def check_scale(path, name, values):
    steps = np.diff(values)
    if name == "v-sweep":
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise MeasureError(f"{path}: {name} is not monotonic")
        return
    if not np.all(steps > 0):
        raise MeasureError(f"{path}: {name} is not strictly increasing")
    if name == "frequency" and values[0] <= 0:
        raise MeasureError(f"{path}: frequency is not positive")


def read(path, columns, points=2):
    names, table = parse(path)
    if len(table) < points:
        raise MeasureError(f"{path}: {len(table)} points, at least {points} needed")

    if names[0] in SCALES:
        check_scale(path, names[0], table[:, 0])

    wave = {}
    for column in columns:
        count = names.count(column)
        if count == 0:
            raise MeasureError(f"{path}: no column {column}")
        if count > 1:
            raise MeasureError(f"{path}: column {column} appears {count} times")
        wave[column] = table[:, names.index(column)]
    return wave


def write(path, columns):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def numbered(folder, stem, least=1):
    paths = []
    while (folder / f"{stem}_{len(paths):02d}.dat").is_file():
        paths.append(folder / f"{stem}_{len(paths):02d}.dat")

    # a gap usually means one run of the sweep failed, so it is worth a line on stderr
    stray = [path.name for path in sorted(folder.glob(f"{stem}_*.dat")) if path not in paths]
    if stray:
        warn(f"{', '.join(stray)} ignored after the gap at {stem}_{len(paths):02d}.dat")

    if len(paths) < least:
        raise MeasureError(f"{folder}: {len(paths)} files {stem}_NN.dat from {stem}_00.dat, "
                           f"at least {least} needed")
    return paths
