import sys

import numpy as np

from measure import MeasureError, data_folder
from measure.data import parse

SPOT = 1e4
PARTS = ("_1overf", "_thermal")
LISTED = 10


def is_part(name, names):
    """a generator inside a device, whose total is listed too"""
    head, _, _ = name.rpartition(".")
    if head in names:
        return True
    return any(name.endswith(part) and name[: -len(part)] in names for part in PARTS)


def instance(name):
    """onoise.m.xdut.xcore.xmir.msky130... and onoise_r.xdut.xpad.xrs.rbody name their instance
    between the element letter and the last segment"""
    body = name[len("onoise") + 1:]
    segments = body.split(".")
    if len(segments) < 3:
        raise MeasureError(f"cannot read an instance from {name}")
    path = segments[1:-1]
    if path and path[0] == "xdut":
        path = path[1:]
    return ".".join(path)


def contributions(path):
    names, table = parse(path)
    if len(table) != 1:
        raise MeasureError(f"{path}: {len(table)} rows, one frequency expected")
    row = dict(zip(names, table[0]))
    for column in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if column not in row:
            raise MeasureError(f"{path}: no column {column}")
    if not np.isclose(row["frequency"], SPOT, rtol=1e-6, atol=0):
        raise MeasureError(f"{path}: taken at {row['frequency']:.6g} Hz, not {SPOT:.6g} Hz")
    if row["onoise_spectrum"] <= 0 or row["inoise_spectrum"] <= 0:
        raise MeasureError(f"{path}: noise density is not positive")

    sources = set(name for name in names if name.startswith(("onoise.", "onoise_"))) - {"onoise_spectrum"}
    if not sources:
        raise MeasureError(f"{path}: no device contributions")
    power = {}
    for name in sources:
        if is_part(name, sources):
            continue
        key = instance(name)
        power[key] = power.get(key, 0.0) + row[name] ** 2

    total = sum(power.values())
    if not np.isclose(total, row["onoise_spectrum"] ** 2, rtol=0.02, atol=0):
        raise MeasureError(f"{path}: contributions add to {np.sqrt(total):.4g} V/rtHz, "
                           f"the total is {row['onoise_spectrum']:.4g}")
    gain = row["onoise_spectrum"] / row["inoise_spectrum"]
    ranked = sorted(power.items(), key=lambda item: -item[1])
    return row["inoise_spectrum"], [(name, np.sqrt(value) / gain, value / total) for name, value in ranked]


def main(argv=None):
    folder = data_folder(argv)
    try:
        density, ranked = contributions(folder / "noise_parts.dat")
    except MeasureError as error:
        print(f"noise_parts: {error}", file=sys.stderr)
        return 1

    for name, referred, share in ranked[:LISTED]:
        print(f"{name:<40} {referred * 1e9:8.2f} nV/rtHz {share * 100:6.1f} %")
    print(f"vn_nv = {density * 1e9:.9g}")
    print(f"top_share_pct = {ranked[0][2] * 100:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
