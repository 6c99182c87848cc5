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


def device_unit(units, name):
    """finger width and length of a device, the same in every piece of it"""
    if name not in units or not units[name]:
        raise KeyError(f"no unit recorded for {name}")
    shapes = {(width, length) for width, length, _ in units[name]}
    if len(shapes) > 1:
        raise ValueError(f"{name} is drawn with fingers of {sorted(shapes)}")
    return shapes.pop()


def finger_count(units, name):
    device_unit(units, name)
    return sum(fingers for _, _, fingers in units[name])


def mirror_unit(units, names):
    """the one finger width and length of every device in a mirror"""
    shapes = {name: device_unit(units, name) for name in names}
    if len(set(shapes.values())) > 1:
        listed = ", ".join(f"{name} {width} x {length}" for name, (width, length) in shapes.items())
        raise ValueError(f"mirror drawn from more than one unit: {listed}")
    return shapes[names[0]]


def mirror_offset(fingers, first, second, axis):
    """how far two devices' finger centroids are from mirror images about the vertical line x = axis"""
    for name in (first, second):
        if name not in fingers:
            raise KeyError(f"no fingers recorded for {name}")
    (xa, ya), (xb, yb) = centroid(fingers[first]), centroid(fingers[second])
    return abs(xa + xb - 2 * axis), abs(ya - yb)
