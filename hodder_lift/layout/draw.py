# ---------------------------------------------------------------------------
# draw.py: layout canvas, boxes, labels and cut arrays
# ---------------------------------------------------------------------------

import klayout.db as db


def gds_bytes(layout):
    """GDS of a layout, without time stamps so that a rebuild gives the same bytes."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    return layout.write_bytes(options)


def nm(value):
    """um to integer nm."""
    return int(round(value * 1000))


class Box:
    """Axis-aligned box in nm."""

    __slots__ = ("x1", "y1", "x2", "y2")

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1 = min(x1, x2), min(y1, y2)
        self.x2, self.y2 = max(x1, x2), max(y1, y2)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2

    @property
    def cy(self):
        return (self.y1 + self.y2) // 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))

    def __repr__(self):
        return f"Box({self.x1}, {self.y1}, {self.x2}, {self.y2})"


class Drawing:
    """One layout with its kit, a top cell and cached cut cells."""

    def __init__(self, kit, top):
        self.kit    = kit
        self.layout = db.Layout()
        self.layout.dbu = kit.DBU
        technology = getattr(kit, "PCELL_TECHNOLOGY", None)
        if technology:
            self.layout.technology_name = technology
        self.top    = self.layout.create_cell(top)
        self.grid   = nm(kit.GRID)
        self._cuts  = {}

    def rule(self, name):
        return nm(self.kit.RULES[name])

    def layer(self, name):
        layer, datatype = self.kit.LAYERS[name]
        return self.layout.layer(layer, datatype)

    def snap(self, value):
        return (value // self.grid) * self.grid

    def box(self, cell, name, box):
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"empty {name} box {box} in {cell.name}")
        cell.shapes(self.layer(name)).insert(db.Box(box.x1, box.y1, box.x2, box.y2))
        return box

    def label(self, cell, metal, text, x, y):
        layer, datatype = self.kit.LABELS[metal]
        index = self.layout.layer(layer, datatype)
        cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))

    def new_cell(self, name):
        if self.layout.has_cell(name):
            raise ValueError(f"cell {name} drawn twice")
        return self.layout.create_cell(name)

    def place(self, parent, child, x, y):
        parent.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))

    # -----------------------------------------------------------------------
    # Cut arrays
    # -----------------------------------------------------------------------

    def cut_cell(self, kind):
        if kind not in self._cuts:
            name, size, *_ = self.kit.CUTS[kind]
            cell = self.new_cell(f"{self.top.name}_{kind}")
            side = nm(size)
            self.box(cell, name, Box(0, 0, side, side))
            self._cuts[kind] = cell
        return self._cuts[kind]

    def cut_array(self, cell, kind, area):
        """Cuts of one kind centred in area, as one array reference."""
        _, size, space, *_ = self.kit.CUTS[kind]
        side, pitch = nm(size), nm(size) + nm(space)
        columns = (area.width - side) // pitch + 1
        rows    = (area.height - side) // pitch + 1
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for a {kind} cut in {area} of {cell.name}")
        x = area.x1 + self.snap((area.width - (columns - 1) * pitch - side) // 2)
        y = area.y1 + self.snap((area.height - (rows - 1) * pitch - side) // 2)
        cut = self.cut_cell(kind)
        cell.insert(db.CellInstArray(cut.cell_index(), db.Trans(x, y),
                                     db.Vector(pitch, 0), db.Vector(0, pitch),
                                     columns, rows))
        return Box(x, y, x + (columns - 1) * pitch + side, y + (rows - 1) * pitch + side)

    def via(self, cell, kind, area):
        """Cuts in area with both metals drawn over the whole area."""
        _, _, _, lower, lower_enc, upper, upper_enc = self.kit.CUTS[kind]
        enclosure = nm(max(lower_enc, upper_enc))
        cuts = self.cut_array(cell, kind, area.grow(-enclosure))
        for metal in (lower, upper):
            if metal:
                self.box(cell, metal, area)
        return cuts

    def via_size(self, kind, count=1):
        """Side of the square area that holds count by count cuts."""
        _, size, space, _, lower_enc, _, upper_enc = self.kit.CUTS[kind]
        side = count * nm(size) + (count - 1) * nm(space) + 2 * nm(max(lower_enc, upper_enc))
        return -(-side // self.grid) * self.grid
