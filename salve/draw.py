"""Drawing helpers on klayout.db"""

import math

import klayout.db as kdb

from salve import tech


class Rect:
    """An axis-aligned box in um, snapped to the grid."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((tech.snap(x0), tech.snap(x1)))
        self.y0, self.y1 = sorted((tech.snap(y0), tech.snap(y1)))

    @property
    def width(self):
        return round(self.x1 - self.x0, 3)

    @property
    def height(self):
        return round(self.y1 - self.y0, 3)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored_y(self):
        return Rect(self.x0, -self.y1, self.x1, -self.y0)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def __repr__(self):
        return f"Rect({self.x0}, {self.y0}, {self.x1}, {self.y1})"


class Canvas:
    """Shapes and labels of one cell, kept in um until written."""

    def __init__(self):
        self.shapes = []
        self.labels = []

    def box(self, layer, rect):
        if layer not in tech.LAYERS:
            raise KeyError(f"unknown layer {layer}")
        if rect.width <= 0 or rect.height <= 0:
            raise ValueError(f"empty box on {layer}: {rect}")
        self.shapes.append((layer, rect))
        return rect

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, tech.snap(x), tech.snap(y)))

    def pin(self, metal, text, rect):
        """Label a port on metal with a text and a pin box."""
        self.box(metal + ".pin", rect)
        self.label(metal + ".label", text, rect.cx, rect.cy)

    def extend(self, other, dx=0.0, dy=0.0, mirror_y=False):
        for layer, rect in other.shapes:
            rect = rect.mirrored_y() if mirror_y else rect
            self.shapes.append((layer, rect.moved(dx, dy)))
        for layer, text, x, y in other.labels:
            y = -y if mirror_y else y
            self.labels.append((layer, text, tech.snap(x + dx), tech.snap(y + dy)))

    def bbox(self, layers=None):
        rects = [r for layer, r in self.shapes if layers is None or layer in layers]
        if not rects:
            raise ValueError("no shapes")
        out = rects[0]
        for rect in rects[1:]:
            out = out.union(rect)
        return out

    def write(self, layout, cell):
        dbu = layout.dbu
        for layer, rect in self.shapes:
            index = layout.layer(*tech.LAYERS[layer])
            cell.shapes(index).insert(kdb.Box(
                round(rect.x0 / dbu), round(rect.y0 / dbu),
                round(rect.x1 / dbu), round(rect.y1 / dbu)))
        for layer, text, x, y in self.labels:
            index = layout.layer(*tech.LAYERS[layer])
            cell.shapes(index).insert(kdb.Text(text, round(x / dbu), round(y / dbu)))
        # Merge each layer so that touching boxes become one polygon
        for layer_index in layout.layer_indexes():
            info = layout.get_info(layer_index)
            if info.datatype in (5,):
                continue
            shapes = cell.shapes(layer_index)
            region = kdb.Region(shapes)
            if region.is_empty():
                continue
            texts = [s.text for s in shapes.each() if s.is_text()]
            shapes.clear()
            shapes.insert(region.merged())
            for text in texts:
                shapes.insert(text)


def count_fit(span, size, space, margin):
    """How many cuts of size and space fit in span with margin at both ends."""
    room = span - 2 * margin
    if room < size - 1e-9:
        return 0
    return int(math.floor((room - size) / (size + space) + 1e-9)) + 1


def cut_positions(low, high, size, space, margin, layer):
    """Start coordinates of a centred line of cuts between low and high."""
    count = count_fit(high - low, size, space, margin)
    if count == 0:
        raise ValueError(f"no room for {layer} between {low} and {high}")
    used = count * size + (count - 1) * space
    first = tech.snap((low + high - used) / 2)
    return [first + index * (size + space) for index in range(count)]


def cut_row(canvas, layer, x0, x1, y0, size, space, margin=0.0):
    """Place a centred row of square cuts along x between x0 and x1."""
    starts = cut_positions(x0, x1, size, space, margin, layer)
    for x in starts:
        canvas.box(layer, Rect(x, y0, x + size, y0 + size))
    return len(starts)


def cut_column(canvas, layer, y0, y1, x0, size, space, margin=0.0):
    """Place a centred column of square cuts along y between y0 and y1."""
    starts = cut_positions(y0, y1, size, space, margin, layer)
    for y in starts:
        canvas.box(layer, Rect(x0, y, x0 + size, y + size))
    return len(starts)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def save(layout, path):
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)
