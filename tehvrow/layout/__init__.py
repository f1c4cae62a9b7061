import os
import shutil
import sys
import tempfile
from pathlib import Path

from tehvrow import template as template_table

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

# kit rules of Metal2, which the template does not hold
M2_WIDTH = 0.20
M2_SPACE = 0.21
M2_ENCLOSURE = 0.005
M2_ENDCAP = 0.05

# a Via1 beside the contacts of a gate feed stands this far from them, so that the cuts never overlap
VIA_GAP = 0.02

# datatypes of the kit's pin and text purposes
PIN_PURPOSE = 2
TEXT_PURPOSE = 25

_library = None


def _pcell_library():
    global _library
    if _library is not None:
        return _library
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; the SG13_dev PCells live under $PDK_ROOT/ihp-sg13g2")
    python = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not python.is_dir():
        raise RuntimeError(f"no KLayout PCell library of ihp-sg13g2 under {root}")
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    import pya  # noqa: F401  the kit's PCell code imports pya

    # the kit's library writes preprocessed modules under fixed names in the temporary folder and
    # deletes them again, so two layout runs at once race; each run gets a folder of its own
    private = tempfile.mkdtemp(prefix="tehvrow_pcells_")
    saved, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)
    import klayout.db as db
    _library = db.Library.library_by_name("SG13_dev")
    if _library is None:
        raise RuntimeError("the SG13_dev PCell library did not register")
    return _library


class LayoutError(RuntimeError):
    pass


def read(path, cell):
    """A drawn cell's GDS, as (layout, top cell)."""
    import klayout.db as db
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read the layout {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{path} has no cell {cell}")
    return layout, top


def ties(path, cell, template=None):
    """The x spans of a drawn cell's ties, in um, as {"substrate": [...], "well": [...]}: Activ with no
    GatPoly on it, in the NMOS band for the substrate and in the PMOS band for the NWell."""
    import klayout.db as db
    t = template or template_table.load()
    layout, top = read(path, cell)
    activ = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"])))
    found = {"substrate": [], "well": []}
    bands = {"substrate": t.nmos_band, "well": t.pmos_band}
    for polygon in activ.not_interacting(poly).each():
        box = polygon.bbox()
        low, high = box.bottom * layout.dbu, box.top * layout.dbu
        for kind, (floor, ceiling) in bands.items():
            if low >= floor - 1e-9 and high <= ceiling + 1e-9:
                found[kind].append((box.left * layout.dbu, box.right * layout.dbu))
    return {kind: sorted(spans) for kind, spans in found.items()}


def um(value):
    return int(round(value * 1000))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


def via_height(r):
    return r["V1.a"] + 2 * r["V1.c"]


def via_side_x(r):
    return r["V1.a"] / 2 + r["V1.c"]


def via_end_x(r):
    return r["V1.a"] / 2 + r["V1.c1"]


class Cell:
    """One row cell on the template, drawn in um from its lower left corner."""

    def __init__(self, name, sites, template=None):
        import klayout.db as db
        self.db = db
        self.t = template or template_table.load()
        self.name = name
        self.sites = sites
        self.width = round(sites * self.t.site_width, 6)
        self.height = self.t.height
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.ports = []

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            self.db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    # template layers
    def frame(self, wells=True, psd=True):
        t = self.t
        w, h = self.width, self.height
        half = t.rail_width / 2
        self.box("prBoundary", 0, 0, w, h)
        self.box("Metal1", 0, -half, w, half)
        self.box("Metal1", 0, h - half, w, h + half)
        self.pin("VSS", 0, -half, w, half)
        self.pin("VDD", 0, h - half, w, h + half)
        self.box("ThickGateOx", -t.tgo_extension, -t.tgo_extension, w + t.tgo_extension, h + t.tgo_extension)
        if wells:
            self.box("NWell", -t.nwell_side, t.nwell_edge, w + t.nwell_side, t.nwell_top)
        if psd:
            self.box("pSD", -t.psd_side, t.psd_edge, w + t.psd_side, t.psd_top)

    def pin(self, name, x1, y1, x2, y2):
        self.ports.append(name)
        self.box("Metal1.pin", x1, y1, x2, y2)
        self.label(name, (x1 + x2) / 2, (y1 + y2) / 2)

    def label(self, name, xc, yc):
        self.top.shapes(self.layers["Metal1.text"]).insert(self.db.Text(name, self.db.Trans(um(xc), um(yc))))

    # devices
    def _device(self, kind, x, y, w, ng):
        library = _pcell_library()
        params = {"w": f"{w:.3f}u", "l": f"{self.t.gate_length:.3f}u", "ng": str(ng)}
        variant = self.layout.create_cell(kind, library.name(), params)
        if variant is None:
            raise RuntimeError(f"SG13_dev has no PCell {kind}")
        self.top.insert(self.db.CellInstArray(variant.cell_index(), self.db.Trans(um(x), um(y))))
        return variant

    def nmos(self, x, w, ng=1, y=None):
        """nmosHV of ng fingers of w um each, its Activ's lower left corner at x and the NMOS band's floor."""
        low, high = self.t.nmos_band
        y = low if y is None else y
        if y < low - 1e-9 or y + w > high + 1e-9:
            raise ValueError(f"{self.name}: NMOS finger of {w} um at y={y} leaves the NMOS band {low}..{high}")
        return self._device("nmosHV", x, y, round(w * ng, 6), ng)

    def pmos(self, x, w, ng=1, y=None):
        """pmosHV of ng fingers of w um each, its Activ's lower left corner at x and its top at the PMOS
        band's ceiling."""
        low, high = self.t.pmos_band
        y = high - w if y is None else y
        if y < low - 1e-9 or y + w > high + 1e-9:
            raise ValueError(f"{self.name}: PMOS finger of {w} um at y={y} leaves the PMOS band {low}..{high}")
        return self._device("pmosHV", x, y, round(w * ng, 6), ng)

    def finger_width(self):
        """Activ width of a one-finger PCell: contacts, their spaces and the gate."""
        r = self.t.rules
        return 2 * (r["Cnt.c"] + r["Cnt.a"] + r["Cnt.f"]) + self.t.gate_length

    def finger(self, x):
        """Source, gate and drain columns of a one-finger PCell whose Activ starts at x."""
        return self.column(x, 0), self.gate(x, 0), self.column(x, 1)

    def finger_pitch(self):
        """Distance between the gates of a PCell with several fingers: a contact column and its spaces."""
        r = self.t.rules
        return self.t.gate_length + 2 * r["Cnt.f"] + r["Cnt.a"]

    def fingers_width(self, ng):
        """Activ width of a PCell of ng fingers."""
        return self.finger_width() + (ng - 1) * self.finger_pitch()

    def column(self, x, j):
        """Left and right edge of contact column j of a PCell whose Activ starts at x."""
        left = x + self.t.rules["Cnt.c"] + j * self.finger_pitch()
        return left, left + self.t.rules["Cnt.a"]

    def column_centre(self, x, j):
        left, right = self.column(x, j)
        return (left + right) / 2

    def gate(self, x, j):
        """Left and right edge of gate j (between columns j and j + 1) of a PCell whose Activ starts at x."""
        left = self.column(x, j)[1] + self.t.rules["Cnt.f"]
        return left, left + self.t.gate_length

    def via_landing(self):
        """Half sides of the least Metal1 that holds a Via1: (across, along the endcap)."""
        r = self.t.rules
        half = r["V1.a"] / 2
        return half + r["V1.c"], half + r["V1.c1"]

    def contact_grid(self, x1, y1, x2, y2):
        """Cont cuts inside a box, at the kit's width and least space, centred."""
        r = self.t.rules
        size = r["Cnt.a"]
        pitch = size + r["Cnt.b"]
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-9) + 1)
        x0 = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
        for i in range(columns):
            for j in range(rows):
                x = round((x0 + i * pitch) / 0.005) * 0.005
                y = round((y0 + j * pitch) / 0.005) * 0.005
                self.box("Cont", x, y, x + size, y + size)

    def poly_contact(self, xc, yc):
        """A GatPoly landing with one Cont at (xc, yc)."""
        r = self.t.rules
        half = r["Cnt.a"] / 2
        pad = half + r["Cnt.d"]
        self.box("GatPoly", xc - pad, yc - pad, xc + pad, yc + pad)
        self.box("Cont", xc - half, yc - half, xc + half, yc + half)

    def region(self, layer, region):
        """Every polygon of a klayout.db Region in um on a layer."""
        shapes = self.top.shapes(self.layers[layer])
        for polygon in region.each_merged():
            shapes.insert(polygon)

    def pin_region(self, name, region, x, y):
        """A Metal1 pin of any shape, labelled at (x, y), which must lie inside it."""
        self.ports.append(name)
        self.region("Metal1", region)
        self.region("Metal1.pin", region)
        point = self.db.Point(um(x), um(y))
        if not any(polygon.inside(point) for polygon in region.each_merged()):
            raise ValueError(f"{self.name}: the label of {name} at ({x}, {y}) lies outside its shape")
        self.top.shapes(self.layers["Metal1.text"]).insert(self.db.Text(name, self.db.Trans(point)))

    def rectangle(self, x1, y1, x2, y2):
        """A klayout.db Region of one box in um."""
        return self.db.Region(self.db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def poly_feed(self, xc, yc, columns=2, rows=1):
        """An array of Cont on GatPoly centred at (xc, yc), at the least contact space, with the
        GatPoly that encloses it. Returns the cuts' outline (x1, y1, x2, y2); the Metal1 that lands on
        it is drawn by the caller, which knows its room."""
        r = self.t.rules
        size, pitch = r["Cnt.a"], r["Cnt.a"] + r["Cnt.b"]
        width = (columns - 1) * pitch + size
        height = (rows - 1) * pitch + size
        x0, y0 = snap(xc - width / 2), snap(yc - height / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box("Cont", x, y, x + size, y + size)
        pad = r["Cnt.d"]
        self.box("GatPoly", x0 - pad, y0 - pad, x0 + width + pad, y0 + height + pad)
        return x0, y0, x0 + width, y0 + height

    def gate_feed(self, xc, y_low, contacts=2, via="right"):
        """A Metal1 landing whose bottom edge is at y_low, centred on xc, holding a row of contacts
        to GatPoly and, unless via is None, a Via1 beside them on the given side. The landing is as
        tall as a Via1 needs. Returns the landing (x1, y1, x2, y2) and the Via1's centre."""
        r = self.t.rules
        cut, space, endcap = r["Cnt.a"], r["Cnt.b"], r["M1.c1"]
        height = r["V1.a"] + 2 * r["V1.c"]
        row = contacts * cut + (contacts - 1) * space
        beside = 0.0 if via is None else VIA_GAP + r["V1.a"]
        width = 2 * endcap + row + beside
        x1, yc = snap(xc - width / 2), y_low + height / 2
        if via == "left":
            contacts_x = x1 + endcap + beside + row / 2
            via_x = x1 + endcap + r["V1.a"] / 2
        else:
            contacts_x = x1 + endcap + row / 2
            via_x = x1 + endcap + row + VIA_GAP + r["V1.a"] / 2
        self.poly_feed(contacts_x, yc, columns=contacts)
        self.box("Metal1", x1, y_low, x1 + width, y_low + height)
        if via is not None:
            self.via1(via_x, yc)
        return (x1, y_low, x1 + width, y_low + height), (via_x, yc)

    def inverter(self, fingers):
        """Y = !A of fingers unit pairs: one nmosHV and one pmosHV of that many fingers, Activ centred.

        Sources go to the rails and drains cross the gap, and the middle column is a source. A Y bar
        low in the gap joins the drains, and a GatPoly bar joins every gate under the A landing, which
        stands over the middle column with rows of contacts and room for a Via1 on a Metal1 track and
        a Metal2 track. Each drain strap widens to hold a Via1 on its nearest Metal2 track that keeps
        clear of the other Metal1.
        """
        t, r = self.t, self.t.rules
        if fingers < 2:
            raise ValueError(f"{self.name}: the inverter helper needs two fingers or more, not {fingers}")
        n_low, n_high = t.nmos_band
        p_low, p_high = t.pmos_band
        strap = r["Cnt.a"] / 2
        across, along = self.via_landing()
        wide_space = r["M1.e"]

        # devices
        activ = self.fingers_width(fingers)
        x = snap((self.width - activ) / 2)
        if min(x, self.width - x - activ) < t.activ_margin - 1e-9:
            raise ValueError(f"{self.name}: {fingers} fingers leave less than {t.activ_margin} um of the "
                             f"{self.sites} sites beside their Activ")
        self.nmos(x, t.wn, fingers)
        self.pmos(x, t.wp, fingers)
        centres = [self.column_centre(x, j) for j in range(fingers + 1)]
        middle = fingers // 2
        sources = [centre for j, centre in enumerate(centres) if (j - middle) % 2 == 0]
        drains = [centre for j, centre in enumerate(centres) if (j - middle) % 2 == 1]
        xa = centres[middle]

        # sources to the rails
        for centre in sources:
            self.box("Metal1", centre - strap, 0, centre + strap, n_high)
            self.box("Metal1", centre - strap, p_low, centre + strap, self.height)

        # A landing: contacts on the gate bar above the Y bar, up to the first Metal1 track that
        # holds a whole Via1 landing, on the Metal2 track nearest the middle column
        y_bar = (n_high + r["M1.b"], n_high + r["M1.b"] + r["M1.a"])
        low = y_bar[1] + r["M1.b"]
        track = min(y for y in t.m1_tracks() if y - across >= low - 1e-9)
        high = track + across
        if high + r["M1.b"] > p_low + 1e-9:
            raise ValueError(f"{self.name}: the A landing on the track at {track} um comes too near the PMOS band")
        room = (centres[middle - 1] + strap + r["M1.b"], centres[middle + 1] - strap - r["M1.b"])
        cut, pitch, endcap = r["Cnt.a"], r["Cnt.a"] + r["Cnt.b"], r["M1.c1"]
        columns = min(3, int((room[1] - room[0] - 2 * endcap - cut) / pitch + 1e-9) + 1)
        rows = int((high - low - cut) / pitch + 1e-9) + 1
        x1, y1, x2, y2 = self.poly_feed(xa, (low + high) / 2, columns, rows)
        column_a = min(t.m2_tracks(self.width), key=lambda m: abs(m - xa))
        a = (min(x1 - endcap, column_a - along), low, max(x2 + endcap, column_a + along), high)
        if a[0] < room[0] - 1e-9 or a[2] > room[1] + 1e-9 or y1 < low - 1e-9 or y2 > high + 1e-9:
            raise ValueError(f"{self.name}: the A landing does not fit between the drains beside the middle column")
        self.box("Metal1", *a)
        self.pin("A", *a)

        # gates: each finger across the gap, all joined by a bar as tall as the contacts need
        gates = [self.gate(x, j) for j in range(fingers)]
        for left, right in gates:
            self.box("GatPoly", left, n_high, right, p_low)
        self.box("GatPoly", gates[0][0], y1 - r["Cnt.d"], gates[-1][1], y2 + r["Cnt.d"])

        # drains and the Y bar; each drain widens to its nearest Metal2 track that keeps M1.e from
        # the sources, M1.e from the A landing and half of M1.b from the cell's sides
        keep_out = [(centre - strap, centre + strap) for centre in sources] + [(a[0], a[2])]
        y = self.rectangle(drains[0] - strap, y_bar[0], drains[-1] + strap, y_bar[1])
        widened = 0
        for centre in drains:
            y += self.rectangle(centre - strap, n_low, centre + strap, p_high)
            fits = []
            for m in t.m2_tracks(self.width):
                left, right = min(m - across, centre - strap), max(m + across, centre + strap)
                clear = all(right + wide_space <= other[0] + 1e-9 or left - wide_space >= other[1] - 1e-9
                            for other in keep_out)
                if clear and left >= r["M1.b"] / 2 - 1e-9 and right <= self.width - r["M1.b"] / 2 + 1e-9:
                    fits.append((abs(m - centre), left, right))
            if fits:
                _, left, right = min(fits)
                y += self.rectangle(left, n_low, right, p_high)
                widened += 1
        if not widened:
            raise ValueError(f"{self.name}: no drain strap of Y can reach a Metal2 track")
        self.pin_region("Y", y, drains[0], (y_bar[0] + y_bar[1]) / 2)

    def via1(self, xc, yc, vertical=True):
        """A Via1 at (xc, yc) with its Metal2 pad, the endcap along y when vertical. The Metal1
        landing is drawn by the caller."""
        half = self.t.rules["V1.a"] / 2
        self.box("Via1", xc - half, yc - half, xc + half, yc + half)
        side, end = half + M2_ENCLOSURE, half + M2_ENDCAP
        side = max(side, M2_WIDTH / 2)
        if vertical:
            self.box("Metal2", xc - side, yc - end, xc + side, yc + end)
        else:
            self.box("Metal2", xc - end, yc - side, xc + end, yc + side)

    # metal2 wires and a Via1 on a contact column
    def metal2_vertical(self, xc, y1, y2):
        half = M2_WIDTH / 2
        self.box("Metal2", xc - half, min(y1, y2) - half, xc + half, max(y1, y2) + half)

    def metal2_horizontal(self, x1, x2, yc):
        half = M2_WIDTH / 2
        self.box("Metal2", min(x1, x2) - half, yc - half, max(x1, x2) + half, yc + half)

    def column_via(self, xc, yc, lying=False):
        r = self.t.rules
        self.box("Metal1", xc - via_side_x(r), yc - via_end_x(r), xc + via_side_x(r), yc + via_end_x(r))
        self.via1(xc, yc, vertical=not lying)

    def drop_stray_pins(self):
        """Remove pin-purpose shapes that carry no port label of the cell.

        The kit's PCells mark their terminals on Metal1.pin and GatPoly.pin, and a flow that reads the
        pin purpose would take each of them for a pin of the cell.
        """
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype != PIN_PURPOSE:
                continue
            text_index = self.layout.find_layer(info.layer, TEXT_PURPOSE)
            labels = [] if text_index is None else [
                shape.text.trans.disp for shape in self.top.shapes(text_index).each()
                if shape.is_text() and shape.text.string in self.ports]
            shapes = self.top.shapes(index)
            stray = [shape for shape in shapes.each() if not shape.is_text()
                     and not any(shape.polygon.inside(point) for point in labels)]
            for shape in stray:
                shapes.erase(shape)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.top.flatten(True)
        for cell in list(self.layout.each_cell()):
            if cell.cell_index() != self.top.cell_index():
                self.layout.delete_cell(cell.cell_index())
        self.drop_stray_pins()
        options = self.db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        self.layout.write(str(path), options)
        return path


class Gap:
    """Three Metal1 levels across the gap between a cell's bands, lower, channel and upper, each M1.a
    high and M1.b apart, the lower one M1.b above the NMOS band. The buffers draw their contact
    straps and their input strip with it."""

    def __init__(self, cell):
        t, r = cell.t, cell.t.rules
        n_high, p_low = t.nmos_band[1], t.pmos_band[0]
        self.cell = cell
        self.strap = r["Cnt.a"] / 2
        self.lower = (n_high + r["M1.b"], n_high + r["M1.b"] + r["M1.a"])
        self.channel = (self.lower[1] + r["M1.b"], self.lower[1] + r["M1.b"] + r["M1.a"])
        self.upper = (self.channel[1] + r["M1.b"], self.channel[1] + r["M1.b"] + r["M1.a"])
        if self.upper[1] + r["M1.b"] > p_low + 1e-9:
            raise ValueError(f"{cell.name}: three Metal1 levels do not fit between the bands")
        self.middle = (self.channel[0] + self.channel[1]) / 2
        self.high_mid = (self.upper[0] + self.upper[1]) / 2

    # metal1 straps of a contact column
    def to_rail(self, xc, band):
        t, strap = self.cell.t, self.strap
        if band == "top":
            self.cell.box("Metal1", xc - strap, t.pmos_band[1], xc + strap, t.height)
        else:
            self.cell.box("Metal1", xc - strap, 0, xc + strap, t.nmos_band[0])

    def full(self, xc):
        t, strap = self.cell.t, self.strap
        self.cell.box("Metal1", xc - strap, t.nmos_band[1], xc + strap, t.pmos_band[0])

    def stub(self, xc, band):
        t, strap = self.cell.t, self.strap
        if band == "top":
            self.cell.box("Metal1", xc - strap, self.upper[0], xc + strap, t.pmos_band[0])
        else:
            self.cell.box("Metal1", xc - strap, t.nmos_band[1], xc + strap, self.lower[1])

    def input_strip(self, x, fingers):
        """The input strip on the Activ that starts at x: INV1 of one finger and INV2 of three fingers
        or more, in columns D1 S D2 S D2 and so on, and the A pin. The caller places the devices.

        INV2's gate bar runs on the channel level with its contact at column 3, and the first D2 column
        is split into stubs under the lower and upper bars that join the D2 columns. The A landing
        stands on the Metal1 track nearest the upper level, over INV1's gate contact. D1 is dropped
        under it and rises onto the channel to INV2's gate contact. Returns the centres of the D2
        columns.
        """
        cell = self.cell
        t, r = cell.t, cell.t.rules
        n_high, p_low = t.nmos_band[1], t.pmos_band[0]
        strap = self.strap
        land = r["Cnt.a"] / 2 + r["M1.c1"]
        poly_half = r["Cnt.a"] / 2 + r["Cnt.d"]
        lower, channel, upper, middle = self.lower, self.channel, self.upper, self.middle

        # columns, gates and INV2's bar
        d1 = cell.column_centre(x, 0)
        d2 = [cell.column_centre(x, j) for j in range(2, fingers + 2, 2)]
        for j in range(1, fingers + 2, 2):
            self.to_rail(cell.column_centre(x, j), "top")
            self.to_rail(cell.column_centre(x, j), "bottom")
        for j in range(1 + fingers):
            left, right = cell.gate(x, j)
            cell.box("GatPoly", left, n_high, right, p_low)
        first, last = cell.gate(x, 1), cell.gate(x, fingers)
        n0_contact = cell.column_centre(x, 3)
        cell.box("GatPoly", first[0], middle - poly_half, last[1], middle + poly_half)
        cell.poly_contact(n0_contact, middle)
        self.full(d1)
        self.stub(d2[0], "top")
        self.stub(d2[0], "bottom")
        for xc in d2[1:]:
            self.full(xc)
        cell.box("Metal1", d2[0] - strap, lower[0], d2[-1] + strap, lower[1])
        cell.box("Metal1", d2[0] - strap, upper[0], d2[-1] + strap, upper[1])

        # input landing, INV1's drain dropped under it
        across, _ = cell.via_landing()
        track = min(t.m1_tracks(), key=lambda y: abs(y - self.high_mid))
        a_low, a_high = track - across, track + across
        if a_high + r["M1.b"] > p_low + 1e-9:
            raise ValueError(f"{cell.name}: the input landing on the track at {track} um comes too near "
                             "the PMOS band")
        g_left, g_right = cell.gate(x, 0)
        cell.poly_contact((g_left + g_right) / 2, track)
        drop = (a_low - r["M1.b"] - r["M1.a"], a_low - r["M1.b"])
        drop_end = d2[0] - strap - r["M1.b"]
        rise_start = drop_end - r["M1.a"]
        a = (d1 + strap + r["M1.b"], a_low, rise_start - r["M1.b"], a_high)
        cell.box("Metal1", d1 - strap, drop[0], drop_end, drop[1])
        cell.box("Metal1", rise_start, channel[0], n0_contact + land, channel[1])
        cell.box("Metal1", *a)
        cell.pin("A", *a)
        return d2


def main(build):
    """Entry of a cell's layout.py: build(template) returns a Cell, written to argv[1]."""
    if len(sys.argv) != 2:
        print(f"usage: {sys.argv[0]} OUT.gds", file=sys.stderr)
        raise SystemExit(2)
    cell = build(template_table.load())
    out = cell.write(sys.argv[1])
    print(f"{cell.name}: {cell.width:.2f} x {cell.height:.2f} um -> {out}")
