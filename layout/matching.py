def centroid(points):
    if not points:
        raise ValueError("no fingers")
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return sum(xs) / len(xs), sum(ys) / len(ys)


def centroid_offset(fingers, first, second):
    """x and y distance between the finger centroids of two devices"""
    for name in (first, second):
        if name not in fingers:
            raise KeyError(f"no fingers recorded for {name}")
    (xa, ya), (xb, yb) = centroid(fingers[first]), centroid(fingers[second])
    return abs(xa - xb), abs(ya - yb)
