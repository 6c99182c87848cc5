import argparse
import sys

import klayout.db as db

# drawn layer, pin layer and text layer of each routing layer, as GDS (layer, datatype)
METALS = {
    "li1": ((67, 20), (67, 16), (67, 5)),
    "met1": ((68, 20), (68, 16), (68, 5)),
    "met2": ((69, 20), (69, 16), (69, 5)),
    "met3": ((70, 20), (70, 16), (70, 5)),
    "met4": ((71, 20), (71, 16), (71, 5)),
}


class LefError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, layer):
    """text of the top cell alone, as (net, point)"""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.append((shape.text.string, shape.text.trans.disp))
    return found


def rectangles(area):
    """a Manhattan region cut into rectangles, in database units"""
    boxes = []
    for polygon in area.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise LefError(f"a shape near {box} is not Manhattan")
        boxes.append(box)
    return sorted(boxes, key=lambda b: (b.bottom, b.left))


def cell_boxes(layout, top, names):
    """bounding boxes, in the top cell's coordinates, of every placement of the named cells"""
    boxes = []
    found = set()
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        child = layout.cell(iterator.inst_cell().cell_index())
        if child.name in names:
            found.add(child.name)
            boxes.append(child.bbox().transformed(iterator.trans() * iterator.inst_trans()))
        iterator.next()
    missing = sorted(set(names) - found)
    if missing:
        raise LefError(f"no placement of {', '.join(missing)} under the macro")
    return boxes


def on_edge(piece, bbox):
    return piece.left == bbox.left or piece.right == bbox.right or piece.bottom == bbox.bottom \
        or piece.top == bbox.top


def abstract(path, name, pins, shielded=()):
    """pins: net -> (direction, use). Every routing layer is obstructed over the whole macro
    except its pin shapes, and met5 over the placements of the shielded cells. Returns the
    macro's size, its pin rectangles by net and layer, and its obstructions by layer, all in
    um from the cell's lower left corner."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: unreadable ({error})")
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{path}: no cell {name}")
    unit = layout.dbu
    bbox = cell.bbox()
    if bbox.empty():
        raise LefError(f"{path}: {name} is empty")

    ports = {net: {} for net in pins}
    obstructions = {}
    for metal, (drawn, pin, text) in METALS.items():
        metal_area = region(layout, cell, drawn)
        pin_area = db.Region()
        pin_shapes = region(layout, cell, pin)
        for net, point in labels(layout, cell, text):
            if net not in pins:
                raise LefError(f"{path}: label {net} on {metal} is no port of the macro")
            touched = [p for p in pin_shapes.each() if p.bbox().contains(point)]
            if not touched:
                raise LefError(f"{path}: label {net} on {metal} has no pin shape under it")
            for polygon in touched:
                piece = db.Region(polygon)
                if not (piece - metal_area).is_empty():
                    raise LefError(f"{path}: pin {net} on {metal} reaches beyond drawn metal")
                if not on_edge(piece.bbox(), bbox):
                    raise LefError(f"{path}: pin {net} on {metal} does not reach the macro's edge")
                ports[net].setdefault(metal, []).extend(rectangles(piece))
                pin_area += piece
        rest = db.Region(bbox) - pin_area.merged()
        if not rest.is_empty():
            obstructions[metal] = rectangles(rest)

    # met5 over the high-impedance nodes, which no drawn shape of the macro reaches
    if shielded:
        cover = db.Region()
        for piece in cell_boxes(layout, cell, shielded):
            cover.insert(piece & bbox)
        obstructions["met5"] = rectangles(cover.merged())

    missing = [net for net, shapes in ports.items() if not shapes]
    if missing:
        raise LefError(f"{path}: no pin drawn for {', '.join(missing)}")

    def um(box):
        return tuple(round(v * unit, 4) for v in (box.left - bbox.left, box.bottom - bbox.bottom,
                                                   box.right - bbox.left, box.top - bbox.bottom))

    size = (round(bbox.width() * unit, 4), round(bbox.height() * unit, 4))
    ports = {net: {metal: [um(b) for b in boxes] for metal, boxes in shapes.items()}
             for net, shapes in ports.items()}
    obstructions = {metal: [um(b) for b in boxes] for metal, boxes in obstructions.items()}
    return size, ports, obstructions


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def rect(box):
    return "RECT " + " ".join(number(v) for v in box) + " ;"


def write(name, size, ports, obstructions, pins):
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {number(size[0])} BY {number(size[1])} ;"]
    for net, (direction, use) in pins.items():
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, boxes in ports[net].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {rect(box)}" for box in boxes]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for metal, boxes in obstructions.items():
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {rect(box)}" for box in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def read(text):
    """a written abstract back as (size, pins, obstructions), each rectangle as (x0, y0, x1, y1)"""
    size = None
    pins = {}
    obstructions = {}
    current = None
    shapes = None
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        try:
            if words[0] == "SIZE":
                size = (float(words[1]), float(words[3]))
            elif words[0] == "PIN":
                current = pins.setdefault(words[1], {})
                shapes = None
            elif words[0] == "OBS":
                current = obstructions
                shapes = None
            elif words[0] == "LAYER":
                if current is None:
                    raise LefError(f"line {line_number}: a layer outside a pin or the obstructions")
                shapes = current.setdefault(words[1], [])
            elif words[0] == "RECT":
                if shapes is None or len(words) != 5:
                    raise LefError(f"line {line_number}: a rectangle outside a layer")
                shapes.append(tuple(float(v) for v in words[1:]))
        except (IndexError, ValueError):
            raise LefError(f"line {line_number}: unread '{line.strip()}'") from None
    if size is None:
        raise LefError("no SIZE line")
    if not obstructions:
        raise LefError("no obstruction")
    return size, pins, obstructions


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    args = parser.parse_args(argv)

    sys.path.insert(0, __file__.rsplit("/", 1)[0])
    module = __import__(args.cell)
    try:
        size, ports, obstructions = abstract(args.gds, args.cell, module.PINS,
                                             module.SHIELDED)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(write(args.cell, size, ports, obstructions, module.PINS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
