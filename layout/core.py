import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv  # noqa: E402

GDS = "build/gds"

RISER = 0.14        # met2 from a pin up to its track
TRACK = 0.5         # met3 track, as wide as a via2 landing to leave no notches
TRACK_PITCH = 0.8   # clears a via2 landing beside a neighbouring track
GROUP_GAP = 3.0     # ring to ring, clears the 2.0 um spacing of two thick-oxide wells
SPINE_PITCH = 0.8
LANE_PITCH = 2.0    # local lanes of the fast nets, 1.5 um apart to keep them off each other

# LIMITER AND EA SHUNT SIZES, w and l as in the schematic
LIMIT_PULLUP = (10, 0.5, 2)     # xlimpu, and its fingers
LIMIT_MILLER = 7                # xclm, square
RESTART_COPY = (0.5, 0.5)       # xrscp
RESTART_DIODE = (1, 2)          # xrsd
RESTART_SINK = (1, 8)           # xrsk
LIMIT_REFERENCE = (2, 4)        # xnlim and xnlimc
EA_SHUNT = 10.6                 # xc1, square


class Block:
    """A block cell drawn as rows of ringed device groups, each row with a met3 channel above it.

    Every pin rises in met2 to the track of its net in the channel of its row. Nets found in
    more than one channel are joined by met2 risers in a spine to the right of all rows. Local nets
    stay in their row: they rise to short met3 lanes of their own between the rings and the channel.
    """

    def __init__(self, name, heights=None, local=()):
        self.name = name
        self.planned = heights
        self.local = list(local)
        self.quiet = []
        self.outward = set()    # local nets that leave as ports, their lanes run to the right edge
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.rows = []
        self.start_row(0.0)

    # ROWS AND GROUPS

    def start_row(self, y=None):
        """A new row above the last one and its channel."""
        if y is None:
            if self.planned:
                count = self.planned[len(self.rows) - 1]
            else:
                count = len({net for net, _, _ in self.row["pins"] if net not in self.local})
            y = self.channel_base(self.row) + count * TRACK_PITCH + 3.0
        self.row = {"y": y, "x": 0.0, "pins": [], "top": y, "boxes": []}
        self.rows.append(self.row)
        self.open_group()

    def lanes(self, row):
        """Lanes of the local nets of a row, as {net: [(x1, x2, y), ...]} from pin to pin.

        Each piece clears only the groups beneath it, and pieces of different nets that overlap are
        kept LANE_PITCH apart, in the order of local. A port's last piece runs on to the right edge.
        """
        placed, lanes = [], {}
        for net in self.local:
            xs = sorted(x for name, x, _ in row["pins"] if name == net)
            if not xs:
                continue
            if any(b - a < 0.7 for a, b in zip(xs, xs[1:])):
                raise ValueError(f"local net {net} has pins too close for two via2 cuts")
            stops = xs + [float("inf")] if net in self.outward or len(xs) == 1 else xs
            pieces = []
            for x1, x2 in zip(stops, stops[1:]):
                low, high = x1 - 1.0, x2 + 1.0
                y = max([box.top for box in row["boxes"] if box.right > low and box.left < high] + [row["y"]]) + 1.0
                clashes = [level for start, end, level in placed if start < high and end > low]
                while any(abs(y - level) < LANE_PITCH for level in clashes):
                    y += 0.5
                placed.append((low, high, dv.snap(y)))
                pieces.append((x1, x2, dv.snap(y)))
            lanes[net] = pieces
        return lanes

    def channel_base(self, row):
        levels = [y for pieces in self.lanes(row).values() for _, _, y in pieces]
        return max([row["top"] + 1.0] + [level + LANE_PITCH for level in levels])

    def open_group(self):
        self.group = {"outline": None, "pins": []}

    def extend(self, box):
        self.group["outline"] = box if self.group["outline"] is None else self.group["outline"] + box
        self.row["x"] = max(self.row["x"], box.right)

    def pin(self, net, x, y):
        x, y = dv.snap(x), dv.snap(y)
        self.extend(dv.via(self.cell, x, y, "m1", "m2"))
        self.group["pins"].append((net, x, y))

    def close_group(self, kind, net, thick=True, margin=0.6):
        """Ring the group, tie the ring to net at its upper left corner, and move on."""
        inner = dv.grow(self.group["outline"], margin)
        inner = db.DBox(dv.snap(inner.left), dv.snap(inner.bottom), dv.snap(inner.right), dv.snap(inner.top))
        outer = dv.ring(self.cell, kind, inner, thick=thick)
        self.row["boxes"].append(outer)
        self.row["pins"] += self.group["pins"]
        tie = (outer.left + 0.145, outer.top - 0.145)
        dv.via(self.cell, tie[0], tie[1], "m1", "m2")
        self.row["pins"].append((net, dv.snap(tie[0]), dv.snap(tie[1])))
        self.row["top"] = max(self.row["top"], outer.top)
        self.row["x"] = outer.right + GROUP_GAP + 0.6 + dv.TAP
        self.open_group()
        return outer

    # DEVICES

    def mosfet(self, kind, w, l, d, g, s, fingers=1, thick=True, gap=1.0, bare=(), rise=0, aside=None, tied=()):
        """fingers of w / fingers on one diffusion, sources on the even columns."""
        columns = [s if i % 2 == 0 else d for i in range(fingers + 1)]
        return self.array(kind, w / fingers, l, columns, [g] * fingers, thick, gap, bare, rise, aside, tied)

    def array(self, kind, w, l, columns, gates, thick=True, gap=1.0, bare=(), rise=0, aside=None, tied=()):
        """Fingers of width w on one diffusion, a net for every column and every gate, gates on top.

        Columns of the nets in bare stay in li, with met1 only where they rise. Fingers on one gate
        net are strapped, and the gate rises from finger rise (-1 for the last). A single gate with
        aside ("left" or "right") is taken out in met1 past the end column on that side and rises
        there, as short gates always are on the left. Columns of the nets in tied get no pin, for
        tie_down to join them to the group's ring."""
        x, y = self.row["x"], self.row["y"]
        if self.group["outline"] is not None:
            x += gap
        if l < 0.5:
            if len(gates) > 1:
                raise ValueError("short gates are drawn single")
            aside = "left"
        if aside and len(set(gates)) > 1:
            raise ValueError("gates taken aside are one net")
        if aside:
            rise = 0 if aside == "left" else -1
        if aside == "left":
            x += 0.6
        stripped = [i for i, net in enumerate(columns) if net in bare or net in self.quiet]
        device = dv.mos(self.cell, kind, w, l, ["t"] * len(gates), x, y, thick=thick, bare=stripped)
        # the outline that mos returns is rounded to whole um, so the extent is taken from the parts
        diff = device["diff"]
        extent = db.DBox(diff.left, diff.bottom - 0.13, diff.right, diff.top + 0.13)
        for box in device["sd"] + device["gates"]:
            extent += box
        self.extend(extent)
        for i, (column, net) in enumerate(zip(device["sd"], columns)):
            if net in tied:
                continue
            # short gates put the columns 0.44 apart, so alternate landings are staggered
            drop = 0.5 if l < 0.5 and i % 2 else 0.0
            self.pin(net, column.center().x, column.top - 0.16 - drop)
        pads = device["gates"]
        if len(gates) > 1 and len(set(gates)) == 1:
            dv.strap(self.cell, pads)
            pads, gates = [pads[rise]], gates[:1]
        for pad, net in zip(pads, gates):
            xc, yc = pad.center().x, pad.center().y
            if aside:
                # a short gate leaves no room for a riser between its columns, and a riser there
                # couples to a fast drain
                end = diff.left - 0.45 if aside == "left" else diff.right + 0.45
                dv.wire(self.cell, "m1", [(xc, yc), (end, yc)], 0.29)
                xc = end
            self.pin(net, xc, yc)
        device["columns"] = columns
        return device

    def tie_down(self, device, net, ring):
        """The columns of net in device, run down in met1 into the bottom band of their ring."""
        for column, name in zip(device["sd"], device["columns"]):
            if name == net:
                x = column.center().x
                dv.wire(self.cell, "m1", [(x, column.bottom), (x, ring.bottom + dv.TAP / 2)], 0.23)

    def resistor(self, w, l, a, b, gap=1.0):
        """One vertical res_high_po segment, a on the upper head, b on the lower head.

        The lower head is taken in met1 into the gap on the right and rises there.
        """
        x = self.row["x"] + (gap if self.group["outline"] is not None else 0) + w / 2
        y = self.row["y"]
        lower, upper = dv.resistor(self.cell, x, y, l, w)
        poly = db.DBox(x - w / 2, y, x + w / 2, y + 2 * dv.RES_HEAD + dv.snap(l))
        self.group.setdefault("polys", []).append(poly)
        self.extend(poly)
        self.pin(a, upper.center().x, upper.center().y)
        side = dv.snap(x + w / 2 + gap / 2)
        yc = lower.center().y
        dv.wire(self.cell, "m1", [(lower.center().x, yc), (side, yc)], 0.29)
        self.pin(b, side, yc)
        self.row["x"] = x + w / 2
        return poly

    def string(self, w, lengths, a, b, gap=1.7):
        """Segments in series as a meander, a on the first segment's lower head and b on the last
        segment's free head. Lower heads are taken in met1 into the gap on their right."""
        pitch = w + dv.RES_GAP
        x = self.row["x"] + (gap if self.group["outline"] is not None else 0) + w / 2
        nodes, rpm = dv.resistor_string(self.cell, x, self.row["y"], lengths, w)
        self.extend(rpm)
        ends = [(a, nodes[0], x, True), (b, nodes[-1], x + (len(lengths) - 1) * pitch, len(lengths) % 2 == 0)]
        for net, pad, xc, lower in ends:
            yc = pad.center().y
            if lower:
                side = dv.snap(xc + pitch / 2)
                dv.wire(self.cell, "m1", [(pad.center().x, yc), (side, yc)], 0.29)
                self.pin(net, side, yc)
            else:
                self.pin(net, pad.center().x, yc)
        return rpm

    def cover_resistors(self):
        rpm = dv.resistor_covers(self.cell, self.group.pop("polys"))
        self.extend(rpm)
        return rpm

    def capacitor(self, w, l, top, bottom, gap=2.0, side=None, margin=dv.CAP_MARGIN):
        """cap_mim_m3_1 with both plates brought out on tabs above it, clear of the bottom plate.

        With side ("left" or "right") the top plate leaves on that side instead, level with the top of
        the last group, so that a local lane to it need not clear the capacitor.
        """
        x = self.row["x"] + (gap if self.group["outline"] is not None else 0) + margin
        if side == "left":
            x += 1.5
        y = self.row["y"]
        plate, base = dv.mim(self.cell, x, y, w, l, margin)
        self.extend(base)
        # 1.34 um from capm and 1.2 um from the bottom plate to the top plate's met3 landing
        level = plate.top + 2.2
        if side:
            last = self.row["boxes"][-1].top - 1.0 if self.row["boxes"] else plate.bottom
            low = dv.snap(min(max(last, plate.bottom + 1.0), plate.top - 1.0))
            left = base.left - 1.2 if side == "left" else base.right + 1.2
            edge = plate.left + 0.5 if side == "left" else plate.right - 0.5
            dv.rect(self.cell, "m4", min(left, edge) - 0.25, low - 0.25, max(left, edge) + 0.25, low + 0.25)
            dv.via(self.cell, left, low, "m2", "m4")
            self.group["pins"].append((top, dv.snap(left), low))
        else:
            left = plate.left + 1.0
            dv.rect(self.cell, "m4", left - 0.5, plate.top - 0.5, left + 0.5, level + 0.25)
            self.extend(dv.via(self.cell, left, level, "m2", "m4"))
            self.group["pins"].append((top, dv.snap(left), dv.snap(level)))
        right = plate.right - 1.0
        self.extend(dv.rect(self.cell, "m3", right - 0.5, base.top - 0.5, right + 0.5, level + 0.25))
        dv.via(self.cell, right, level, "m2", "m3")
        self.group["pins"].append((bottom, dv.snap(right), dv.snap(level)))

    def close_plain(self):
        """End a group that needs no ring, such as capacitors."""
        self.row["pins"] += self.group["pins"]
        self.row["boxes"].append(self.group["outline"])
        self.row["top"] = max(self.row["top"], self.group["outline"].top)
        self.row["x"] = self.group["outline"].right + GROUP_GAP
        self.open_group()

    # ROUTING

    def plan(self, ports):
        """Tracks for every row, by the left-edge rule: nets whose spans do not meet share a track.

        Nets that leave the channel (to the spine, or to the right edge as ports) run to its end.
        Only x positions are used, so the plan of a first build sets the channel heights of a second.
        """
        spans = []
        for row in self.rows:
            extent = {}
            for net, x, _ in row["pins"]:
                if net in self.local:
                    continue
                low, high = extent.get(net, (x, x))
                extent[net] = (min(low, x), max(high, x))
            spans.append(extent)
        shared = {net for extent in spans for net in extent if sum(net in other for other in spans) > 1}
        exits = []
        for extent in spans:
            leaving = {net for net in extent if net in shared}
            leaving |= {net for net in ports if net in extent and not any(net in e for e in exits)}
            exits.append(leaving)
        plans = []
        for extent, leaving in zip(spans, exits):
            ends, tracks = [], {}
            for net in sorted(extent, key=lambda n: (extent[n][0], n)):
                low = extent[net][0]
                high = float("inf") if net in leaving else extent[net][1]
                for k, end in enumerate(ends):
                    if low - end >= 1.0:
                        break
                else:
                    k = len(ends)
                    ends.append(None)
                ends[k] = high
                tracks[net] = k
            plans.append(tracks)
        return plans, shared, exits

    def route(self, ports):
        """Channels above every row, the spine, and the port labels on met3."""
        cell = self.cell
        self.outward = set(ports) & set(self.local)
        plans, shared, exits = self.plan(ports)
        self.heights = [len(set(tracks.values())) for tracks in plans]
        channels, lanes = [], {}
        for row, plan in zip(self.rows, plans):
            for net, pieces in self.lanes(row).items():
                if net in lanes:
                    raise ValueError(f"local net {net} has pins in more than one row")
                lanes[net] = self.lane(net, row, pieces)
            base = self.channel_base(row)
            following = self.rows.index(row) + 1
            if following < len(self.rows) and base + len(set(plan.values())) * TRACK_PITCH > self.rows[following]["y"]:
                raise ValueError(f"a port's lane lifts the channel of row {following - 1} into the next row")
            tracks = {net: dv.snap(base + k * TRACK_PITCH) for net, k in plan.items()}
            spans, landed = {}, {}
            for net, x, y in sorted(row["pins"], key=lambda pin: pin[1]):
                if net in self.local:
                    continue
                ty = tracks[net]
                dv.wire(cell, "m2", [(x, y), (x, ty)], RISER)
                last = landed.get(net)
                if last is not None and x - last < 0.7:
                    # a diode's gate and drain sit 0.395 um apart, too close for two via2 cuts
                    dv.rect(cell, "m2", last, ty - 0.185, x + 0.07, ty + 0.185)
                else:
                    dv.via(cell, x, ty, "m2", "m3")
                    landed[net] = x
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
            channels.append((tracks, spans))

        ordered = [net for tracks, _ in channels for net in tracks if net in shared]
        ordered = sorted(set(ordered), key=ordered.index)
        right = max(high for _, spans in channels for _, high in spans.values()) + 1.5
        spine = {net: dv.snap(right + k * SPINE_PITCH) for k, net in enumerate(ordered)}
        for tracks, spans in channels:
            for net, (low, high) in spans.items():
                if net in spine:
                    high = spine[net]
                    dv.via(cell, high, tracks[net], "m2", "m3")
                if high > low:
                    dv.wire(cell, "m3", [(low, tracks[net]), (high, tracks[net])], TRACK)
        for net, x in spine.items():
            levels = [tracks[net] for tracks, _ in channels if net in tracks]
            dv.wire(cell, "m2", [(x, min(levels)), (x, max(levels))], RISER)

        # port tracks run out to the right edge, where the level above picks them up
        edge = dv.snap(cell.dbbox().right + 0.5)
        self.ports = {}
        for net in ports:
            if net in lanes:
                low, ly = lanes[net]
                dv.wire(cell, "m3", [(low, ly), (edge, ly)], TRACK)
                dv.label(cell, "m3", low, ly, net)
                self.ports[net] = (edge, ly)
                continue
            index = next((i for i, leaving in enumerate(exits) if net in leaving and net in channels[i][0]), None)
            if index is None:
                raise ValueError(f"port {net} has no pin")
            tracks, spans = channels[index]
            dv.wire(cell, "m3", [(spans[net][0], tracks[net]), (edge, tracks[net])], TRACK)
            dv.label(cell, "m3", spans[net][0], tracks[net], net)
            self.ports[net] = (edge, tracks[net])
        dv.finish(cell)

    def lane(self, net, row, pieces):
        """Risers of a local net up to the pieces of its lane on either side, and the pieces."""
        for name, x, y in row["pins"]:
            if name != net:
                continue
            levels = sorted({level for x1, x2, level in pieces if x in (x1, x2)})
            dv.wire(self.cell, "m2", [(x, y), (x, levels[-1])], RISER)
            for level in levels:
                dv.via(self.cell, x, level, "m2", "m3")
        for x1, x2, level in pieces:
            if x2 != float("inf"):
                dv.wire(self.cell, "m3", [(x1, level), (x2, level)], TRACK)
        return pieces[-1][0], pieces[-1][2]

    def save(self):
        os.makedirs(GDS, exist_ok=True)
        self.layout.write(f"{GDS}/{self.name}.gds")


# 1. DIVIDER
def divider(heights=None):
    block = Block("blevreg_divider", heights)

    # string, 1p41 side by side, one body a segment as in the schematic, whose lengths count one head each
    for length, a, b in ((119.57, "vout", "pgtap"), (23.46, "pgtap", "fb"), (270.58, "fb", "t3")):
        block.resistor(1.41, length, a, b)
    rpm = block.cover_resistors()
    block.row["x"] = rpm.right + 1.5

    # trim, 1p41
    for length, a, b in ((2.6, "t3", "t2"), (5.2, "t2", "t1"), (10.4, "t1", "vss")):
        block.resistor(1.41, length, a, b)
    rpm = block.cover_resistors()
    block.row["x"] = rpm.right + 2.0

    # trim switches, thin oxide
    for d, g, s in (("t3", "trim0", "t2"), ("t2", "trim1", "t1"), ("t1", "trim2", "vss")):
        block.mosfet("n", 10, 0.15, d, g, s, thick=False, gap=1.5)
    block.close_group("p", "vss", thick=False, margin=0.9)

    block.route(["vout", "vss", "fb", "pgtap", "trim0", "trim1", "trim2"])
    return block


# 2. BIAS
def bias(heights=None):
    block = Block("blevreg_bias", heights)

    # beta multiplier core and the output copies, NMOS
    block.mosfet("n", 4, 4, "nmir1", "ngate", "vss")
    block.mosfet("n", 4, 4, "ngate", "ncasc", "nmir1")
    block.mosfet("n", 16, 4, "nmir2", "ngate", "degen", fingers=4)
    block.mosfet("n", 16, 4, "pcasc", "ncasc", "nmir2", fingers=4)
    for out in ("ota", "buf", "cmp"):
        block.mosfet("n", 4, 4, f"{out}_src", "ngate", "vss")
        block.mosfet("n", 4, 4, f"ib_{out}", "ncasc", f"{out}_src")
    block.mosfet("n", *LIMIT_REFERENCE, "lim_src", "ngate", "vss")
    block.mosfet("n", *LIMIT_REFERENCE, "ib_lim", "ncasc", "lim_src")
    block.close_group("p", "vss")

    # start-up, sense, gate and disable, NMOS
    block.start_row()
    block.mosfet("n", 12, 2, "start", "ngate", "vss", fingers=3)
    block.mosfet("n", 1, 1, "pcasc", "start", "vss")
    block.mosfet("n", 4, 4, "sense", "ngate", "vss")
    block.mosfet("n", 1, 0.5, "sense_tap", "bok_h", "sense")
    block.mosfet("n", 1, 0.5, "sense", "start", "vss")
    block.mosfet("n", 4, 4, "vin_low", "sense", "vss")
    block.mosfet("n", 2, 0.5, "good", "vin_low", "vss")
    block.mosfet("n", 2, 0.5, "good", "start", "vss")
    block.mosfet("n", 0.42, 0.5, "good_b", "good", "vss")
    block.mosfet("n", 0.42, 0.5, "bok_h", "good_b", "vss")
    block.mosfet("n", 1, 0.5, "ngate", "en_hb", "vss")
    block.mosfet("n", 1, 0.5, "start", "en_hb", "vss")
    block.mosfet("n", 1, 0.5, "sense", "en_hb", "vss")
    block.close_group("p", "vss")

    # mirrors, sense, detector, gate and disable, PMOS
    block.mosfet("p", 4, 4, "pmir1", "pgate", "vin")
    block.mosfet("p", 4, 4, "pgate", "pcasc", "pmir1")
    block.mosfet("p", 4, 4, "pmir2", "pgate", "vin")
    block.mosfet("p", 4, 4, "ncasc", "pcasc", "pmir2")
    block.mosfet("p", 12, 2, "sense_top", "pgate", "vin", fingers=3)
    block.mosfet("p", 4, 4, "sense_drop", "sense_drop", "sense_top")
    block.mosfet("p", 1, 4, "vin_low", "pgate", "vin")
    block.mosfet("p", 1, 4, "good", "pgate", "vin")
    block.mosfet("p", 1, 0.5, "good_b", "good", "vin")
    block.mosfet("p", 1, 0.5, "bok_h", "good_b", "vin")
    block.mosfet("p", 1, 0.5, "pgate", "en_h", "vin")
    block.mosfet("p", 1, 0.5, "vin_low", "en_h", "vin")
    block.close_group("n", "vin")

    # weak start-up pull-up, PMOS
    block.start_row()
    block.mosfet("p", 0.42, 1, "weak0", "en_hb", "vin")
    chain = ["weak0", "weak1", "weak2", "weak3", "weak4", "weak5", "weak6", "start"]
    for source, drain in zip(chain, chain[1:]):
        block.mosfet("p", 0.42, 20, drain, "vss", source)
    block.close_group("n", "vin")

    # resistors
    block.start_row()
    block.string(0.35, [30] * 10, "pgate", "pcasc")
    block.string(0.35, [30] * 10, "ncasc", "ngate")
    block.string(0.35, [33.5] * 2, "degen", "vss")
    block.string(0.35, [400 / 14] * 14, "sense_drop", "sense_tap")
    block.string(0.35, [30] * 4, "sense_tap", "sense")
    block.close_group("p", "vss", thick=False, margin=0.9)

    # gate hold and sense filter capacitors
    block.start_row()
    block.capacitor(5, 5, "pcasc", "vin")
    block.capacitor(10, 10, "sense", "vss")
    block.close_plain()

    block.route(["vin", "vss", "en_h", "en_hb", "ib_ota", "ib_buf", "ib_cmp", "ib_lim", "bok_h"])
    return block


# 3. BUFFER
def buffer(heights=None):
    block = Block("blevreg_buffer", heights)

    # follower bias, boost copy, detector bias and power-down, PMOS on vin
    block.mosfet("p", 2, 1, "ib_buf", "ib_buf", "vin")
    block.mosfet("p", 5, 1, "ib_fol", "ib_fol", "vin")
    for _ in range(3):
        block.mosfet("p", 0.67, 3.5, "vb", "ib_buf", "vin")
    block.mosfet("p", 1, 0.5, "ib_buf", "en_h", "vin")
    block.mosfet("p", 1, 0.5, "ib_fol", "en_h", "vin")
    block.close_group("n", "vin")

    # detector replica and power-down, NMOS
    for _ in range(3):
        block.mosfet("n", 8, 1, "vb", "vb", "vm")
    for _ in range(3):
        block.mosfet("n", 4, 1, "vm", "vm", "vss")
    block.mosfet("n", 1, 0.5, "vb", "en_hb", "vss")
    block.mosfet("n", 1, 0.5, "vm", "en_hb", "vss")
    block.close_group("p", "vss")

    # boost lag resistor
    block.string(0.35, [20] * 10, "ib_fol", "fol_gate")
    block.close_group("p", "vss", thick=False, margin=0.9)

    # capacitors, lag and vb hold
    block.start_row()
    block.capacitor(22, 22, "fol_gate", "vin")
    block.capacitor(14, 14, "vb", "vss")
    block.capacitor(6, 6, "ib_buf", "vin")
    block.close_plain()

    block.route(["vin", "vss", "ib_buf", "ib_fol", "fol_gate", "vb", "en_h", "en_hb"])
    return block


# 4. FAST GROUP
# ea, x, ds and the pass gate never leave this row, so they take no channel track. Its devices come
# from the OTA and the buffer, and LVS compares the flattened core, so it is drawn as the OTA's top row.
FAST_NETS = ["x", "ea", "gate", "ds"]   # lanes from the rings up


def fast(block):
    n, p = "n", "p"
    # light nodes keep their columns in li
    block.quiet = ["x", "ea", "ds"]

    # Cd, top plate on ds
    block.capacitor(45, 45, "ds", "vout", side="right")
    block.close_plain()

    # detector, pass-gate mirror and cascode, NMOS
    block.mosfet(n, 8, 1, "dd", "vb", "ds")
    block.mosfet(n, 2, 0.5, "ds", "en_h", "dsk")
    block.mosfet(n, 1, 0.5, "dsk", "en_hb", "vss")
    block.mosfet(n, 4, 1, "dsk", "dsk", "vss")
    block.mosfet(n, 1, 0.5, "dn", "en_hb", "vss")
    block.mosfet(n, 1, 1, "dn", "dn", "vss")
    for _ in range(10):
        block.mosfet(n, 1, 1, "dc", "dn", "vss")
    block.mosfet(n, 10, 0.5, "gate", "vb", "dc", fingers=2)
    block.close_group("p", "vss")

    # detector mirror and gate pull-ups, PMOS on vin
    block.mosfet(p, 1, 0.5, "ds", "en_h", "vin")
    block.mosfet(p, 1, 0.5, "dd", "en_h", "vin")
    block.mosfet(p, 4, 1, "dd", "dd", "vin")
    block.mosfet(p, 4, 1, "dn", "dd", "vin")
    block.mosfet(p, 4, 0.5, "gate", "en_h", "vin")
    block.mosfet(p, 10, 1, "gate", "ib_buf", "vin")
    block.mosfet(p, 35, 1, "gate", "fol_gate", "vin", fingers=7)
    block.close_group("n", "vin")

    # source follower in its own well on its source, drains left in li, ea taken out on the right
    block.mosfet(p, 400, 0.5, "vss", "ea", "gate", fingers=20, bare=["vss"], rise=-1)
    block.close_group("n", "gate")

    # ea shunt, top plate on ea
    block.capacitor(EA_SHUNT, EA_SHUNT, "ea", "vin")
    block.close_plain()

    # clamp, in its own well on ea
    # The ring sits 0.4 um in, not 0.6, since the well's capacitance to the substrate is on ea.
    block.mosfet(p, 1, 4, "nclp", "vcl", "ea")
    block.close_group("n", "ea", margin=0.4)

    # ea hold, pull-ups, the limiter's pull-up and soft-restart copy, and the standing sources'
    # mirrors in ABBA, PMOS on vin
    # Gates on ea drains rise past a source column, which shields ea from them. Neighbouring ea
    # drains are kept 2 um apart, or ea's lane would step up to a third level.
    block.mosfet(p, 1, 0.5, "ea", "ss_h", "vin", aside="left")
    block.array(p, 5, 2, ["ea", "vin"], ["pa1"], gap=1.8, aside="right")
    block.mosfet(p, 5, 2, "ea", "pb1", "vin", aside="left")
    width, length, fingers = LIMIT_PULLUP
    columns = ["vin" if (fingers - i) % 2 == 0 else "ea" for i in range(fingers + 1)]
    block.array(p, width / fingers, length, columns, ["lim_g"] * fingers, gap=1.8 if fingers % 2 else 1.0,
                aside="right")
    # the negative gap puts the copy's gate riser on the pull-up's
    block.array(p, *RESTART_COPY, ["nrs", "vin"], ["lim_g"], gap=-0.31, aside="left")
    block.array(p, 10, 5.75, ["ea", "vin", "pld", "vin", "ea"], ["pld"] * 4)
    block.close_group("n", "vin")

    # limiter's Miller capacitor, top plate on ea so that the bottom plate's substrate capacitance sits
    # on lim_g
    # It sits right of the pull-up's gate, where lim_g's track already runs, so lim_g gains only a riser.
    # Magic counts the top plate over the bottom plate again as met4 to met3 overlap, about 4 fF from ea
    # to lim_g, and its fringe onto the met3 margin on top of that, so the margin is the rule's 0.14 um.
    block.capacitor(LIMIT_MILLER, LIMIT_MILLER, "ea", "lim_g", margin=0.14)
    block.close_plain()

    # rest source's cascode, in its own well on its source
    # prs joins its ring below the device, so that no prs riser runs beside ea's
    cascode = block.mosfet(p, 20, 1, "ea", "prc", "prs", fingers=2, aside="left", tied=["prs"])
    block.tie_down(cascode, "prs", block.close_group("n", "prs"))

    # common-gate device, pull-downs, load-share sink and the rest sink's pair in ABBA, NMOS
    block.mosfet(n, 60, 0.5, "ea", "vcn", "x", fingers=4, aside="left")
    block.mosfet(n, 2, 2, "x", "a2", "vss")
    block.mosfet(n, 2, 2, "x", "b2", "vss")
    block.mosfet(n, 48, 3, "x", "isense", "vss", fingers=4)
    block.array(n, 1.25, 20, ["x", "vss", "nrc", "vss", "x"], ["nfix"] * 4)
    block.close_group("p", "vss")

    # Cc, top plate on x so that the bottom plate's substrate capacitance sits on vout
    block.capacitor(28, 28, "x", "vout", side="left")
    block.close_plain()
    block.quiet = []


# 5. OTA
def ota(heights=None):
    block = Block("blevreg_ota", heights, local=FAST_NETS)
    n, p = "n", "p"

    # pair loads and their copies, interleaved a and b with dummies at the ends
    block.mosfet(n, 2, 2, "vss", "vss", "vss")
    for d, g in (("a1", "a1"), ("b1", "b1"), ("a2", "a2"), ("b2", "b2"), ("pa1", "a1"), ("pb1", "b1"),
                 ("pa2", "a2"), ("pb2", "b2"), ("nsa1", "a1"), ("nsb1", "b1"), ("nsa2", "a2"), ("nsb2", "b2"),
                 ("ib_fol", "a1"), ("ib_fol", "a2")):
        block.mosfet(n, 2, 2, d, g, "vss")
    block.mosfet(n, 2, 2, "vss", "vss", "vss")
    block.close_group("p", "vss")

    # K mirror sink cascodes and the bias chain
    for d, s in (("qa1", "nsa1"), ("qb1", "nsb1"), ("qa2", "nsa2"), ("qb2", "nsb2")):
        block.mosfet(n, 2, 1, d, "vbn", s)
    block.mosfet(n, 2, 4, "vbn", "vbn", "nbm")
    block.mosfet(n, 2, 4, "nbm", "nbm", "vss")
    block.mosfet(n, 4, 4, "vcp", "nbm", "vss")
    block.mosfet(n, 0.5, 8, "vcn", "vcn", "vss")
    block.mosfet(n, 1, 16, "vcl", "nbm", "vss")
    block.close_group("p", "vss")

    # sense mirror, cascode, follower boost and pull-down, NMOS
    block.start_row()
    block.mosfet(n, 108, 0.5, "isense", "vcn", "xr", fingers=6)
    block.mosfet(n, 64, 2, "xr", "isense", "vss", fingers=4)
    block.mosfet(n, 54, 0.5, "tref", "vcn", "ynsm", fingers=3)
    block.mosfet(n, 32, 2, "ynsm", "isense", "vss", fingers=2)
    block.mosfet(n, 64, 2, "ib_fol", "isense", "vss", fingers=4)
    block.mosfet(n, 54, 0.5, "pld", "vcn", "ylsd", fingers=3)
    block.mosfet(n, 48, 3, "ylsd", "isense", "vss", fingers=4)
    block.mosfet(n, 54, 0.5, "prc", "vcn", "nrc", fingers=3)
    block.mosfet(n, 5, 20, "nfix", "nfix", "vss")
    block.mosfet(n, 2.5, 20, "tref", "nfix", "vss")
    block.mosfet(n, 3.75, 20, "ib_fol", "nfix", "vss")
    block.mosfet(n, 50, 1, "vout", "pdn", "vss", fingers=5)
    block.mosfet(n, 1, 1, "pdn", "pdn", "vss")
    block.close_group("p", "vss")

    # switches, NMOS
    block.mosfet(n, 1, 0.5, "isense", "en_hb", "vss")
    block.mosfet(n, 1, 0.5, "pdn", "en_hb", "vss")
    block.mosfet(n, 1, 0.5, "nclp", "ss_h", "vss")
    block.mosfet(n, 10, 0.5, "vout", "en_hb", "vss")
    for d in ("vcn", "vbn", "nbm", "a1", "a2", "b1", "b2"):
        block.mosfet(n, 0.42, 0.5, d, "en_hb", "vss")
    block.mosfet(n, 2, 0.5, "vref", "ss_h", "rs")
    block.mosfet(n, 1, 0.5, "ref_ss", "ss_hb", "vss")
    block.mosfet(n, *RESTART_SINK, "ref_ss", "nrs", "vss")
    block.mosfet(n, *RESTART_DIODE, "nrs", "nrs", "vss")
    block.close_group("p", "vss")

    # precharge copies of the vcn, vbn and vcp branches
    block.start_row()
    block.mosfet(n, 1, 0.5, "vcn", "ss_hb", "vcnf")
    block.mosfet(n, 10, 8, "vcnf", "vcnh", "vss", fingers=20)
    block.mosfet(n, 1, 0.5, "vbn", "ss_hb", "vbnf")
    block.mosfet(n, 20, 4, "vbnf", "vbn", "nbmf", fingers=10)
    block.mosfet(n, 20, 4, "nbmf", "nbmf", "vss", fingers=10)
    block.mosfet(n, 12, 4, "vcp", "nbmf", "ncps", fingers=3)
    block.mosfet(n, 1, 0.5, "ncps", "ss_hb", "vss")
    block.close_group("p", "vss")

    # K mirrors interleaved, then their cascodes
    block.start_row()
    block.mosfet(p, 4.5, 2, "vin", "vin", "vin")
    for d, g in (("nka1", "qa1"), ("nkb1", "qb1"), ("nka2", "qa2"), ("nkb2", "qb2")):
        block.mosfet(p, 4.5, 2, d, g, "vin")
    block.mosfet(p, 4.5, 2, "vin", "vin", "vin")
    block.array(p, 4.5, 1, ["nka1", "sb", "nka2"], ["vcp", "vcp"])
    block.array(p, 4.5, 1, ["nkb1", "sa", "nkb2"], ["vcp", "vcp"])

    # pair-load mirrors and the cross-fed K legs
    for d in ("pa1", "pb1", "pa2", "pb2"):
        block.mosfet(p, 5, 2, d, d, "vin")
    for q, u in (("qa1", "pa2"), ("qa2", "pa1"), ("qb1", "pb2"), ("qb2", "pb1")):
        block.mosfet(p, 6.5, 2, q, u, "vin")
        block.mosfet(p, 5, 2, "n" + q, q, "vin")
        block.mosfet(p, 5, 1, q, "vcp", "n" + q)
    block.close_group("n", "vin")

    # bias, tails, output pull-ups and switches, PMOS
    block.start_row()
    block.mosfet(p, 4, 4, "ib_ota", "ib_ota", "vin")
    block.mosfet(p, 4.8, 4, "nfix", "ib_ota", "vin")
    block.mosfet(p, 1.2, 4, "isense", "ib_ota", "vin")
    block.array(p, 4, 20, ["prs", "vin", "prm", "vin", "prs"], ["prm"] * 4)
    block.mosfet(p, 16, 4, "tref", "tref", "vin", fingers=4)
    block.mosfet(p, 1.2, 4, "sa", "tref", "vin")
    block.mosfet(p, 1.2, 4, "sb", "tref", "vin")
    block.mosfet(p, 1, 4, "vbn", "ib_ota", "vin")
    block.mosfet(p, 1, 4, "vcn", "ib_ota", "vin")
    block.mosfet(p, 1, 1, "ncp", "ncp", "vin")
    block.mosfet(p, 20, 4, "vcnp", "ib_ota", "vin", fingers=20)
    block.mosfet(p, 1, 0.5, "vcn", "ss_h", "vcnp")
    block.mosfet(p, 10, 4, "vbnp", "ib_ota", "vin", fingers=10)
    block.mosfet(p, 1, 0.5, "vbn", "ss_h", "vbnp")
    block.mosfet(p, 1, 0.5, "vcpt", "ss_h", "vin")
    block.mosfet(p, 3, 1, "ncpf", "ncpf", "vcpt", fingers=3)
    block.mosfet(p, 5, 2, "pdn", "qb1", "vin")
    block.mosfet(p, 200, 0.5, "nrp", "nrp", "vin", fingers=10)
    block.mosfet(p, 1, 0.5, "ib_ota", "en_h", "vin")
    block.mosfet(p, 1, 0.5, "tref", "en_h", "vin")
    for d in ("vcl", "vcp", "qa1", "qa2", "qb1", "qb2"):
        block.mosfet(p, 0.42, 0.5, d, "en_h", "vin")
    block.close_group("n", "vin")

    # input pairs in common centroid, each in its own well on its tail
    block.start_row()
    for tail, first, second in (("sa", "a1", "a2"), ("sb", "b1", "b2")):
        columns = [tail, tail, first, tail, second, tail, second, tail, first, tail, tail]
        gates = [tail, "ref_ss", "ref_ss", "fb", "fb", "fb", "fb", "ref_ss", "ref_ss", tail]
        block.array(p, 2.5, 1, columns, gates)
        block.close_group("n", tail)

    # rest reference's cascode diode, in its own well on its source
    block.mosfet(p, 20, 1, "prc", "prc", "prm", fingers=2)
    block.close_group("n", "prm")

    # replica of the pass device and follower, each in its own well
    block.mosfet(p, 12, 0.5, "nrf", "nrf", "nrp", fingers=2)
    block.close_group("n", "nrp")
    block.mosfet(p, 4, 4, "vcl", "vcl", "nrf")
    block.close_group("n", "nrf")

    # resistors and C_ss
    block.start_row()
    block.string(0.35, [30] * 10, "ncp", "vcp")
    block.string(0.35, [30] * 11, "rs", "ref_ss")
    for _ in range(3):
        block.string(0.35, [30] * 10, "ncpf", "vcp")
    block.string(0.35, [25] * 2, "vcn", "vcnh")
    block.close_group("p", "vss", thick=False, margin=0.9)
    block.capacitor(50, 50, "ref_ss", "vss")
    block.close_plain()

    # bias hold capacitors
    block.capacitor(40, 40, "vcnh", "vss")
    block.capacitor(16, 16, "vbn", "vss")
    block.capacitor(18, 18, "vcp", "vin")
    for net in ("ncp", "ncpf", "vcl", "prc", "nrf"):
        block.capacitor(6, 6, net, "vin")
    block.close_plain()

    block.start_row()
    fast(block)

    block.route(["vin", "vss", "vref", "ref_ss", "fb", "gate", "vout", "ib_ota", "isense", "ib_fol", "ib_buf",
                 "fol_gate", "vb", "lim_g", "en_h", "en_hb", "ss_h", "ss_hb"])
    return block


# 6. CORE
CORE_PORTS = ["vin", "vss", "vref", "vout", "gate", "isense", "pgtap", "ib_cmp", "ib_lim", "lim_g", "bok_h", "en_h",
              "en_hb", "ss_h", "ss_hb", "trim0", "trim1", "trim2"]
INTERNAL = ["ib_ota", "ib_buf", "ib_fol", "fol_gate", "vb", "fb"]


def core(columns):
    """Columns of stacked blocks, each port stub rising in met2 to the right of its column to a met3
    bus above all of them."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blevreg_core")
    nets = CORE_PORTS + INTERNAL
    x, stubs, height = 0.0, [], 0.0
    for column in columns:
        y, placed = 0.0, []
        for block in column:
            child = layout.create_cell(block.name)
            child.copy_tree(block.cell)
            box = block.cell.dbbox()
            dx, dy = dv.snap(x - box.left), dv.snap(y - box.bottom)
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(dx, dy)))
            placed.append((block, dx, dy))
            y = box.top + dy + 3.0
        height = max(height, y)
        riser = dv.snap(max(block.cell.dbbox().right + dx for block, dx, _ in placed) + 1.0)
        for block, dx, dy in placed:
            for net, (edge, ty) in block.ports.items():
                if net not in nets:
                    continue
                dv.wire(top, "m3", [(edge + dx, ty + dy), (riser, ty + dy)], TRACK)
                dv.via(top, riser, ty + dy, "m2", "m3")
                stubs.append((net, riser, ty + dy))
                riser = dv.snap(riser + TRACK_PITCH)
        x = riser + 1.5

    used = [net for net in nets if any(stub[0] == net for stub in stubs)]
    tracks = {net: dv.snap(height + k * TRACK_PITCH) for k, net in enumerate(used)}
    for net, xs, y in stubs:
        dv.wire(top, "m2", [(xs, y), (xs, tracks[net])], RISER)
        dv.via(top, xs, tracks[net], "m2", "m3")
    for net in used:
        xs = [stub[1] for stub in stubs if stub[0] == net]
        if len(xs) > 1:
            dv.wire(top, "m3", [(min(xs), tracks[net]), (max(xs), tracks[net])], TRACK)
        if net in CORE_PORTS:
            dv.label(top, "m3", min(xs), tracks[net], net)
    missing = [net for net in CORE_PORTS if net not in used]
    if missing:
        raise ValueError(f"core ports with no pin: {missing}")
    os.makedirs(GDS, exist_ok=True)
    layout.write(f"{GDS}/blevreg_core.gds")


BUILDERS = {"blevreg_divider": divider, "blevreg_bias": bias, "blevreg_buffer": buffer, "blevreg_ota": ota}

if __name__ == "__main__":
    blocks = []
    for name, builder in BUILDERS.items():
        # a first build plans the channels, a second one is drawn with their heights
        block = builder(builder().heights)
        block.save()
        blocks.append(block)
    core([[blocks[1], blocks[2]], [blocks[3]], [blocks[0]]])
