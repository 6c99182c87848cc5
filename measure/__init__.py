import argparse
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def warn(message):
    print(f"warning: {message}", file=sys.stderr)


def data_folder(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", type=Path, default=None,
                        help="folder of the bench's data (default: SIGNOFF_DIR or the current folder)")
    args = parser.parse_args(argv)
    if args.dir is not None:
        return args.dir
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.9g}"


def report(label, compute, errors=(MeasureError,)):
    """prints compute()'s figures as name = value, or the reason on stderr with exit status 1"""
    try:
        results = compute()
        for name, value in results.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except (MeasureError, *errors) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {format_figure(value)}")
    return 0


def run(bench, figures, argv=None):
    folder = data_folder(argv)
    return report(bench, lambda: figures(folder))
