from measure import report as measure_report


class ModelError(Exception):
    pass


def report(label, compute):
    """prints compute()'s figures as name = value, or the reason on stderr with exit status 1"""
    return measure_report(label, compute, errors=(ModelError,))
