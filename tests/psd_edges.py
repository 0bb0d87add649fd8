# pSD of a cell's GDS against the template's edge rule
#
#   psd_edges.py check GDS CELL WIDTH HEIGHT PSD_Y   (um)
#   psd_edges.py write CASE.txt OUT.gds
#
# At both side edges pSD must cover exactly PSD_Y to the top edge, nothing may
# pass the top or bottom edge, and past a side edge pSD may lie only between
# PSD_Y and the top. Exit 0 when clean, 1 on a fault, 2 when the input cannot
# be read.

import sys

import klayout.db as db

PSD = (14, 0)


class Unreadable(Exception):
    pass


def intervals(region, axis):
    """Merged (low, high) spans of a region along y (axis 1) or x (axis 0)."""
    spans = []
    for polygon in region.merged().each():
        box = polygon.bbox()
        spans.append((box.bottom, box.top) if axis else (box.left, box.right))
    return sorted(spans)


def faults(region, width, height, psd_y, dbu):
    def um(value):
        return f"{value * dbu:.3f}"

    found = []
    if region.is_empty():
        return ["no pSD at all"]
    big = 10 * (width + height)

    # side edges, one database unit inside the cell
    for side, x0 in (("left", 0), ("right", width - 1)):
        strip = region & db.Region(db.Box(x0, -big, x0 + 1, big))
        spans = intervals(strip, 1)
        if spans != [(psd_y, height)]:
            text = ", ".join(f"{um(low)} to {um(high)}" for low, high in spans) or "nothing"
            found.append(f"{side} edge has pSD at {text}, not {um(psd_y)} to {um(height)}")

    # top and bottom edges
    for edge, box in (("top", db.Box(-big, height, width + big, big)),
                      ("bottom", db.Box(-big, -big, width + big, 0))):
        past = region & db.Region(box)
        if not past.is_empty():
            bbox = past.bbox()
            found.append(f"pSD passes the {edge} edge, x {um(bbox.left)} to {um(bbox.right)},"
                         f" y {um(bbox.bottom)} to {um(bbox.top)}")

    # past the side edges, only inside the band
    outside = region & db.Region([db.Box(-big, -big, 0, big), db.Box(width, -big, big, big)])
    stray = outside - db.Region(db.Box(-big, psd_y, big, height))
    if not stray.is_empty():
        bbox = stray.bbox()
        found.append(f"pSD past a side edge outside the band, y {um(bbox.bottom)} to {um(bbox.top)}")
    return found


def check(path, cell_name, width, height, psd_y):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise Unreadable(f"{path} has no cell {cell_name}")
    dbu = layout.dbu
    layer = layout.find_layer(*PSD)
    region = db.Region() if layer is None else db.Region(cell.begin_shapes_rec(layer))
    sizes = [round(value / dbu) for value in (width, height, psd_y)]
    return faults(region, *sizes, dbu)


def write(case, out):
    """A cell from a case file: 'cell NAME' then 'box X0 Y0 X1 Y1' lines in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(*PSD)
    cell = None
    try:
        lines = open(case).read().splitlines()
    except OSError as error:
        raise Unreadable(f"cannot read {case}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            if words[0] == "cell" and len(words) == 2 and cell is None:
                cell = layout.create_cell(words[1])
                continue
            if words[0] == "box" and len(words) == 5 and cell is not None:
                x0, y0, x1, y1 = (round(float(word) / layout.dbu) for word in words[1:])
                if x1 > x0 and y1 > y0:
                    cell.shapes(layer).insert(db.Box(x0, y0, x1, y1))
                    continue
        except ValueError:
            pass
        raise Unreadable(f"{case}:{number}: cannot read '{line}'")
    if cell is None:
        raise Unreadable(f"{case} names no cell")
    layout.write(out)


def main(arguments):
    try:
        if len(arguments) == 6 and arguments[0] == "check":
            try:
                width, height, psd_y = (float(value) for value in arguments[3:])
            except ValueError:
                raise Unreadable(f"sizes must be numbers: {' '.join(arguments[3:])}")
            found = check(arguments[1], arguments[2], width, height, psd_y)
            for fault in found:
                print(f"psd: {arguments[2]}: {fault}")
            if not found:
                print(f"psd: {arguments[2]}: clean")
            return 1 if found else 0
        if len(arguments) == 3 and arguments[0] == "write":
            write(arguments[1], arguments[2])
            return 0
    except Unreadable as error:
        print(f"psd: {error}")
        return 2
    print("usage: psd_edges.py check GDS CELL WIDTH HEIGHT PSD_Y | write CASE.txt OUT.gds")
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
