import math
import re

import numpy as np

from measure import MeasureError
from measure.data import read_text

LINE = re.compile(r"^vos_mv = (.*)$", re.M)
SAMPLE = re.compile(r"_sample_(\d+)$")


def read_offset(path):
    text = read_text(path)

    found = LINE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines 'vos_mv = ...', one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: vos_mv is not a number ({found[0].strip()!r})")
    if not math.isfinite(value):
        raise MeasureError(f"{path}: vos_mv is {value}")
    return value


def samples(folder, case, count):
    """vos_mv of every mismatch sample of one case, in sample order"""
    numbers = {}
    for path in folder.glob(f"{case}_sample_*"):
        match = SAMPLE.search(path.name)
        if match:
            numbers[int(match.group(1))] = path

    # signoff numbers its samples from 1, and a gap means a run that never happened
    expected = list(range(1, count + 1))
    if sorted(numbers) != expected:
        missing = [n for n in expected if n not in numbers]
        extra = [n for n in sorted(numbers) if n not in expected]
        raise MeasureError(f"{folder}: samples of {case} are not exactly 1 to {count} "
                           f"(missing {missing or 'none'}, extra {extra or 'none'})")
    return np.array([read_offset(numbers[n] / "run.log") for n in expected])


def sigma(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError(f"{len(values)} samples, at least 2 needed for a sigma")
    return float(np.std(values, ddof=1))
