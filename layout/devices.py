import math

import klayout.db as db

# GDS LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "hvi": (75, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44),
}
METALS = ["li", "m1", "m2", "m3", "m4"]
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# RULES, um
GRID = 0.005
CONTACT = 0.17           # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36        # 0.34 breaks the 0.19 mcon spacing
SD = 0.29                # gate to gate, and gate to diffusion end
GATE_CONTACT_GAP = 0.30  # diffusion edge to poly licon, above 0.235 for pdiff
IMPLANT = 0.125
WELL = 0.33              # nwell around thick-oxide diffusion and taps
WELL_THIN = 0.18
TAP = 0.29               # guard ring band
RES_WIDTH = 0.35
RES_HEAD = 2.16          # licon slot 2.0 um plus 0.08 at each end
RES_GAP = 0.6
CAP_MARGIN = 0.5         # met3 around capm
CAP_VIA_MARGIN = 0.2     # capm around the via3 array

# Cut sizes, spacings and the pads drawn around one cut, per via level
CUTS = {
    ("li", "m1"): ("mcon", 0.17, 0.19, 0.08, 0.06),
    ("m1", "m2"): ("via", 0.15, 0.17, 0.085, 0.085),
    ("m2", "m3"): ("via2", 0.20, 0.20, 0.085, 0.15),
    ("m3", "m4"): ("via3", 0.20, 0.20, 0.15, 0.15),
}


def snap(value):
    return round(value / GRID) * GRID


def nm(value):
    return int(round(snap(value) * 1000))


def rect(cell, layer, x1, y1, x2, y2):
    """Draw a rectangle in um and return it as a DBox."""
    index = cell.layout().layer(*LAYERS[layer])
    box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    cell.shapes(index).insert(box)
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return db.DBox(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)


def to_box(box):
    return db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))


def rect_box(cell, layer, box):
    return rect(cell, layer, box.left, box.bottom, box.right, box.top)


def cut_positions(start, stop, size, pitch):
    """Centres of as many cuts as fit in [start, stop], centred."""
    count = max(1, int(math.floor((stop - start - size) / pitch + 1e-9)) + 1)
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
    return [snap(first + i * pitch) for i in range(count)]


def cut(cell, layer, x, y, size):
    x, y, half = snap(x), snap(y), size / 2
    return rect(cell, layer, x - half, y - half, x + half, y + half)


# WIRES AND VIAS

def wire(cell, layer, points, width):
    """Manhattan wire through points, with square ends half a width long."""
    half = snap(width / 2)
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """Stack of cut arrays from bottom to top metal, centred on (x, y). Returns the top pad."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pad = None
    for lower, upper in zip(levels, levels[1:]):
        layer, size, space, below, above = CUTS[lower, upper]
        pitch = size + space
        width, height = (columns - 1) * pitch + size, (rows - 1) * pitch + size
        x0, y0 = x - (columns - 1) * pitch / 2, y - (rows - 1) * pitch / 2
        for i in range(columns):
            for j in range(rows):
                cut(cell, layer, x0 + i * pitch, y0 + j * pitch, size)
        core = db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        rect_box(cell, lower, pad_around(core, below, lower))
        pad = rect_box(cell, upper, pad_around(core, above, upper))
    return pad


def pad_around(core, margin, layer):
    """The pad around a cut array, widened to the layer's minimum area."""
    box = grow(core, margin)
    least = {"li": 0.0561, "m1": 0.083, "m2": 0.0676, "m3": 0.24, "m4": 0.24}[layer]
    least_width = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3}[layer]
    side = max(least_width, math.sqrt(least) + GRID)
    if box.width() * box.height() < least:
        box = grow(box, snap(max(0, side - box.width()) / 2 + GRID), snap(max(0, side - box.height()) / 2 + GRID))
    return db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))


def label(cell, layer, x, y, text, size=0.14):
    """Port label with its pin box, on metal that is already there."""
    layout = cell.layout()
    half = snap(size / 2)
    cell.shapes(layout.layer(*PIN[layer])).insert(db.Box(nm(x - half), nm(y - half), nm(x + half), nm(y + half)))
    cell.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def finish(cell):
    # Every primitive draws its own hvi, so neighbours can leave slivers under the 0.7 um spacing.
    # Call this once the cell is drawn, to fill them and the npc gaps under 0.27 um.
    layout = cell.layout()
    for layer, space in (("hvi", 0.7), ("npc", 0.27)):
        index = layout.layer(*LAYERS[layer])
        half = nm(space / 2)
        region = db.Region(cell.shapes(index)).merged().sized(half).sized(-half)
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)


# MOSFETS

def contact_column(cell, x, y1, y2, bare=False):
    """licon, li, mcon and met1 over a source or drain between y1 and y2. Returns the met1 stripe,
    or with bare only a met1 pad at its top end, which leaves the column in li."""
    licons = cut_positions(y1 + 0.06, y2 - 0.06, CONTACT, LICON_PITCH)
    for y in licons:
        cut(cell, "licon", x, y, CONTACT)
    reach = max(0.165, 0.175 - (licons[-1] - licons[0]) / 2)  # a lone licon gets li of the minimum area
    li = rect(cell, "li", x - 0.085, licons[0] - reach, x + 0.085, licons[-1] + reach)
    mcons = cut_positions(li.bottom, li.top, CONTACT, MCON_PITCH)
    if bare:
        mcons = mcons[-1:]
    for y in mcons:
        cut(cell, "mcon", x, y, CONTACT)
    bottom, top = mcons[0] - 0.145, mcons[-1] + 0.145
    if top - bottom < 0.37:
        bottom, top = (bottom + top) / 2 - 0.185, (bottom + top) / 2 + 0.185
    return rect(cell, "m1", x - 0.115, bottom, x + 0.115, top)


def head_span(x1, x2):
    """The x extent of the poly head of a gate from x1 to x2: the gate, or 0.27 um centred on it
    where the gate is shorter, to hold a licon with 0.05 um to spare on each side."""
    if x2 - x1 < CONTACT + 0.1:
        middle = (x1 + x2) / 2
        return middle - 0.135, middle + 0.135
    return x1, x2


def gate_contact(cell, x1, x2, y):
    """Poly licons along a gate from x1 to x2 at height y (bottom of the licons). Returns the met1 pad."""
    if head_span(x1, x2) != (x1, x2):
        x1, x2 = head_span(x1, x2)
        rect(cell, "poly", x1, y - 0.08, x2, y + CONTACT + 0.08)
    licons = cut_positions(x1 + 0.05, x2 - 0.05, CONTACT, LICON_PITCH)
    for x in licons:
        cut(cell, "licon", x, y + 0.085, CONTACT)
    li = rect(cell, "li", licons[0] - 0.165, y - 0.05, licons[-1] + 0.165, y + 0.22)
    mcons = cut_positions(li.left, li.right, CONTACT, MCON_PITCH)
    # the pad stays within the gate, so pads of neighbouring fingers keep their met1 spacing
    inside = [x for x in mcons if x - 0.145 >= x1 - 0.05 and x + 0.145 <= x2 + 0.05]
    if inside:
        mcons = inside
    for x in mcons:
        cut(cell, "mcon", x, y + 0.085, CONTACT)
    return rect(cell, "m1", mcons[0] - 0.145, y + 0.085 - 0.145, mcons[-1] + 0.145, y + 0.085 + 0.145)


def mos(cell, kind, w, l, gates, x=0.0, y=0.0, well=True, thick=True, bare=()):
    """Fingers of a g5v0d10v5, or of an 01v8 if not thick, on one diffusion from (x, y) up and right.

    kind is "n" or "p"; gates gives each finger's poly contact side, "t" or "b"; bare lists the
    columns left in li. Returns the met1 stripes of the sources and drains from the left, the met1
    gate pads, the diffusion and the outline of all that is drawn. A PMOS gets its own nwell but no tap: place it in an "n" ring.
    """
    w, l, x, y = snap(w), snap(l), snap(x), snap(y)
    count = len(gates)
    if l < CONTACT + 0.1 and any(a == b for a, b in zip(gates, gates[1:])):
        raise ValueError("short gates need their contacts on alternate sides, to keep the poly heads apart")
    pitch = l + SD
    length = count * l + (count + 1) * SD
    diff = rect(cell, "diff", x, y, x + length, y + w)
    rect_box(cell, "nsdm" if kind == "n" else "psdm", grow(diff, IMPLANT))

    columns = []
    for i in range(count + 1):
        xc = x + i * pitch + SD / 2
        columns.append(contact_column(cell, xc, y, y + w, bare=i in bare))

    pads = []
    top, bottom = y + w + GATE_CONTACT_GAP, y - GATE_CONTACT_GAP - CONTACT
    for i, side in enumerate(gates):
        x1 = x + SD + i * pitch
        if side == "t":
            rect(cell, "poly", x1, y - 0.13, x1 + l, top + CONTACT + 0.08)
            pads.append(gate_contact(cell, x1, x1 + l, top))
        else:
            rect(cell, "poly", x1, bottom - 0.08, x1 + l, y + w + 0.13)
            pads.append(gate_contact(cell, x1, x1 + l, bottom))
    # npc encloses the poly heads, which are wider than a gate under 0.27 um, by 0.1 um (licon.15)
    for side, y_row in (("t", top), ("b", bottom)):
        used = [i for i, s in enumerate(gates) if s == side]
        if used:
            left = head_span(x + SD + used[0] * pitch, x + SD + used[0] * pitch + l)[0]
            right = head_span(x + SD + used[-1] * pitch, x + SD + used[-1] * pitch + l)[1]
            rect(cell, "npc", left - 0.1, y_row - 0.1, right + 0.1, y_row + CONTACT + 0.1)

    outline = db.DBox(diff)
    for box in columns + pads:
        outline += box
    low = bottom - 0.08 if "b" in gates else y - 0.13
    high = top + CONTACT + 0.08 if "t" in gates else y + w + 0.13
    outline += db.DBox(x, low, x + length, high)
    cover = grow(diff, WELL if thick else WELL_THIN)
    if kind == "p" and well:
        rect_box(cell, "nwell", cover)
    if thick:
        rect_box(cell, "hvi", grow(outline, 0.1) + cover)
    return {"sd": columns, "gates": pads, "diff": diff, "outline": outline, "pitch": pitch}


def strap(cell, pads, layer="li", width=0.27):
    """Join gate pads that sit in one row with a straight wire through their centres."""
    yc = pads[0].center().y
    wire(cell, layer, [(pads[0].center().x, yc), (pads[-1].center().x, yc)], width)


# GUARD RINGS

def ring(cell, kind, inner, band=TAP, thick=True):
    """Closed tap ring with its inner edge on inner, contacted to li and met1 all round.

    A "p" ring taps the substrate; an "n" ring sits in an nwell that covers the inside too.
    Returns the outer edge of the band.
    """
    outer = grow(inner, band)
    sides = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        for layer in ("tap", "li", "m1"):
            rect_box(cell, layer, side)
    half = band / 2
    # ring contacts
    for yc in (outer.bottom + half, outer.top - half):
        for x in cut_positions(outer.left + 0.3, outer.right - 0.3, CONTACT, LICON_PITCH):
            cut(cell, "licon", x, yc, CONTACT)
        for x in cut_positions(outer.left + 0.3, outer.right - 0.3, CONTACT, MCON_PITCH):
            cut(cell, "mcon", x, yc, CONTACT)
    for xc in (outer.left + half, outer.right - half):
        for y in cut_positions(inner.bottom + 0.2, inner.top - 0.2, CONTACT, LICON_PITCH):
            cut(cell, "licon", xc, y, CONTACT)
        for y in cut_positions(inner.bottom + 0.2, inner.top - 0.2, CONTACT, MCON_PITCH):
            cut(cell, "mcon", xc, y, CONTACT)
    # the implant band reaches IMPLANT past the taps on both sides and no further, to stay off the devices
    implant = "psdm" if kind == "p" else "nsdm"
    band_region = db.Region(to_box(grow(outer, IMPLANT))) - db.Region(to_box(grow(inner, -IMPLANT)))
    cell.shapes(cell.layout().layer(*LAYERS[implant])).insert(band_region)
    well = grow(outer, WELL if thick else WELL_THIN)
    if kind == "n":
        rect_box(cell, "nwell", well)
    if thick:
        rect_box(cell, "hvi", well if kind == "n" else grow(outer, 0.2))
    return outer


def ring_inner(outline, diff, gap=0.3, diff_gap=0.5):
    """The inner edge of a ring around devices: gap from the drawn outline, diff_gap from diffusion."""
    box = grow(outline, gap) + grow(diff, diff_gap)
    return db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))


# POLY RESISTORS

def resistor(cell, x, y, l, width=RES_WIDTH):
    """One vertical res_high_po segment of the given width (0.35 or 1.41), centred on x, its lower
    head starting at y.

    Returns the met1 pads of the lower and upper heads. resistor_covers draws rpm, psdm and npc
    over a whole group, so that the gaps between segments do not break those masks.
    """
    l, half = snap(l), width / 2
    rect(cell, "poly", x - half, y, x + half, y + 2 * RES_HEAD + l)
    rect(cell, "polyres", x - half, y + RES_HEAD, x + half, y + RES_HEAD + l)
    slots = cut_positions(x - half + 0.08, x + half - 0.08, 0.19, 0.36)
    pads = []
    for base in (y, y + RES_HEAD + l):
        for xs in slots:
            rect(cell, "licon", xs - 0.095, base + 0.08, xs + 0.095, base + RES_HEAD - 0.08)
        li = rect(cell, "li", x - half, base, x + half, base + RES_HEAD)
        columns = cut_positions(li.left, li.right, CONTACT, MCON_PITCH)
        rows = cut_positions(li.bottom + 0.06, li.top - 0.06, CONTACT, MCON_PITCH)
        for xc in columns:
            for yc in rows:
                cut(cell, "mcon", xc, yc, CONTACT)
        pads.append(rect(cell, "m1", columns[0] - 0.145, rows[0] - 0.145, columns[-1] + 0.145, rows[-1] + 0.145))
    return pads


def resistor_covers(cell, boxes):
    """rpm, psdm and npc over a group of resistor segments (poly boxes). Returns the rpm box."""
    poly = boxes[0]
    for box in boxes[1:]:
        poly += box
    rpm = grow(poly, max(0.2, snap((1.27 - poly.width()) / 2 + GRID)), 0.2)
    rect_box(cell, "rpm", rpm)
    rect_box(cell, "psdm", rpm)
    rect_box(cell, "npc", grow(poly, 0.1))
    return rpm


def resistor_string(cell, x, y, lengths, width=RES_WIDTH, pitch=None):
    """Segments side by side from x, bottoms at y, joined in series by met1 as a meander.

    Returns the met1 pads of every node from the first segment's lower head to the last one's
    free head, and the rpm box.
    """
    pitch = pitch or width + RES_GAP
    polys, nodes = [], []
    for i, l in enumerate(lengths):
        xc = x + i * pitch
        lower, upper = resistor(cell, xc, y, l, width)
        polys.append(db.DBox(xc - width / 2, y, xc + width / 2, y + 2 * RES_HEAD + snap(l)))
        near, far = (lower, upper) if i % 2 == 0 else (upper, lower)
        if i == 0:
            nodes.append(near)
        else:
            previous = nodes[-1]
            if i % 2 == 1:
                level = max(previous.top, near.top) - 0.145
                wire(cell, "m1", [(previous.center().x, previous.top - 0.145), (previous.center().x, level),
                                  (near.center().x, level), (near.center().x, near.top - 0.145)], 0.29)
            else:
                wire(cell, "m1", [(previous.center().x, previous.bottom + 0.145),
                                  (near.center().x, near.bottom + 0.145)], 0.29)
        nodes.append(far)
    rpm = resistor_covers(cell, polys)
    return nodes, rpm


# MIM CAPACITOR

def mim(cell, x, y, w, l, margin=CAP_MARGIN):
    """cap_mim_m3_1 of w by l, capm's lower left corner at (x, y), met3 margin around capm. Returns
    the met4 top plate (the first terminal) and the met3 bottom plate."""
    capm = rect(cell, "capm", x, y, x + w, y + l)
    bottom = rect_box(cell, "m3", grow(capm, margin))
    top = rect_box(cell, "m4", capm)
    inside = grow(capm, -CAP_VIA_MARGIN)
    for xc in cut_positions(inside.left, inside.right, 0.2, 0.4):
        for yc in cut_positions(inside.bottom, inside.top, 0.2, 0.4):
            cut(cell, "via3", xc, yc, 0.2)
    return top, bottom
