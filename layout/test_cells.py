import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv  # noqa: E402

OUT = "build/laytest"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def new(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def save(layout, name, netlist):
    os.makedirs(f"{OUT}/gds", exist_ok=True)
    layout.write(f"{OUT}/gds/{name}.gds")
    with open(f"{OUT}/{name}.spice", "w") as file:
        file.write(netlist)


def mosfet_line(name, d, g, s, b, model, w, l, fingers):
    # junctions of fingers that share inner diffusions
    area = w / fingers * dv.SD
    return (f"{name} {d} {g} {s} {b} {model} w={w} l={l} ad={area * fingers / 2:.3f} as={area * fingers / 2:.3f} "
            f"pd={(2 * w / fingers + 2 * dv.SD) * fingers / 2:.3f} ps={(2 * w / fingers + 2 * dv.SD) * fingers / 2:.3f}\n")


def tracks(cell, columns, nets, rows, width=0.32):
    """Horizontal met2 tracks over a row of devices, one per net, with a via on each of its columns."""
    ends = {}
    for net, y in rows.items():
        xs = [columns[i].center().x for i, n in enumerate(nets) if n == net]
        for x in xs:
            dv.via(cell, x, y, "m1", "m2")
        ends[net] = (min(xs), max(xs), y)
        dv.wire(cell, "m2", [(min(xs), y), (max(xs), y)], width)
    return ends


def dummy_to_column(cell, pad, column):
    """Tie a dummy's gate pad to a neighbouring source stripe in met1."""
    x, y = pad.center().x, pad.center().y
    dv.wire(cell, "m1", [(x, y), (column.center().x, y), (column.center().x, column.center().y)], 0.29)


# 1. COMMON-CENTROID PMOS PAIR, dA AA BB BB AA Ad, bulk on the common source
def pair():
    name = "test_pair"
    layout, cell = new(name)
    fingers = ["d", "a", "a", "b", "b", "b", "b", "a", "a", "d"]
    sides = ["t" if f in "ad" else "b" for f in fingers]
    device = dv.mos(cell, "p", 2.5, 1.0, sides)
    nets = ["s", "s", "da", "s", "db", "s", "db", "s", "da", "s", "s"]
    columns, pads = device["sd"], device["gates"]

    a = [pads[i] for i, f in enumerate(fingers) if f == "a"]
    b = [pads[i] for i, f in enumerate(fingers) if f == "b"]
    for group in (a, b):
        dv.strap(cell, group, "li")
        dv.strap(cell, group, "m1", 0.29)
    dummy_to_column(cell, pads[0], columns[0])
    dummy_to_column(cell, pads[-1], columns[-1])

    inner = dv.ring_inner(device["outline"], device["diff"])
    outer = dv.ring(cell, "n", inner)
    ends = tracks(cell, columns, nets, {"s": 0.45, "da": 1.25, "db": 2.05})
    y = ends["s"][2]
    dv.wire(cell, "m2", [(outer.left + 0.145, y), (outer.right - 0.145, y)], 0.32)
    dv.via(cell, outer.left + 0.145, y, "m1", "m2")
    dv.via(cell, outer.right - 0.145, y, "m1", "m2")

    dv.label(cell, "m2", ends["s"][0], ends["s"][2], "sa")
    dv.label(cell, "m2", ends["da"][0], ends["da"][2], "da")
    dv.label(cell, "m2", ends["db"][0], ends["db"][2], "db")
    dv.label(cell, "m1", a[0].center().x, a[0].center().y, "ga")
    dv.label(cell, "m1", b[0].center().x, b[0].center().y, "gb")
    netlist = (f".subckt {name} da db ga gb sa\n"
               + mosfet_line("xa", "da", "ga", "sa", "sa", PFET, 10, 1, 4)
               + mosfet_line("xb", "db", "gb", "sa", "sa", PFET, 10, 1, 4)
               + ".ends\n")
    save(layout, name, netlist)


# 2. INTERDIGITATED NMOS MIRROR, reference r, 1:1 a, 1:4 b
def mirror():
    name = "test_mirror"
    layout, cell = new(name)
    fingers = ["d", "b", "b", "b", "b", "r", "r", "a", "a", "b", "b", "b", "b", "d"]
    sides = ["b" if f == "d" else "t" for f in fingers]
    device = dv.mos(cell, "n", 2.0, 2.0, sides)
    nets = ["s", "s", "db", "s", "db", "s", "dr", "s", "da", "s", "db", "s", "db", "s", "s"]
    columns, pads = device["sd"], device["gates"]

    real = pads[1:-1]
    dv.strap(cell, real, "li")
    dv.strap(cell, real, "m1", 0.29)
    diode = columns[nets.index("dr")]
    dv.wire(cell, "m1", [(diode.center().x, diode.top - 0.1), (diode.center().x, real[0].center().y)], 0.23)
    dummy_to_column(cell, pads[0], columns[0])
    dummy_to_column(cell, pads[-1], columns[-1])

    inner = dv.ring_inner(device["outline"], device["diff"])
    outer = dv.ring(cell, "p", inner)
    ends = tracks(cell, columns, nets, {"s": 0.4, "db": 1.0, "da": 1.6})
    y = ends["s"][2]
    dv.wire(cell, "m2", [(outer.left + 0.145, y), (outer.right - 0.145, y)], 0.32)
    dv.via(cell, outer.left + 0.145, y, "m1", "m2")
    dv.via(cell, outer.right - 0.145, y, "m1", "m2")

    dv.label(cell, "m2", ends["s"][0], y, "vss")
    dv.label(cell, "m2", ends["da"][0], ends["da"][2], "da")
    dv.label(cell, "m2", ends["db"][0], ends["db"][2], "db")
    dv.label(cell, "m1", real[0].center().x, real[0].center().y, "dr")
    netlist = (f".subckt {name} dr da db vss\n"
               + mosfet_line("xr", "dr", "dr", "vss", "vss", NFET, 4, 2, 2)
               + mosfet_line("xa", "da", "dr", "vss", "vss", NFET, 4, 2, 2)
               + mosfet_line("xb", "db", "dr", "vss", "vss", NFET, 16, 2, 8)
               + ".ends\n")
    save(layout, name, netlist)


# 3. RESISTOR STRING WITH A TAP, 27 then 62 as two segments of 31
def divider():
    name = "test_divider"
    layout, cell = new(name)
    nodes, rpm = dv.resistor_string(cell, 0.0, 0.0, [27, 31, 31])
    # a 400 um resistor as four segments, in its own rpm
    long_nodes, long_rpm = dv.resistor_string(cell, rpm.right + 0.84 + 0.8, 0.0, [100, 100, 100, 100])
    # the trim string of res_high_po_1p41
    trim_nodes, trim_rpm = dv.resistor_string(cell, long_rpm.right + 0.84 + 1.0, 0.0, [2.6, 5.2, 10.4], width=1.41)
    inner = dv.grow(rpm + long_rpm + trim_rpm, 0.6)
    dv.ring(cell, "p", inner)
    for pad, text in ((nodes[0], "a"), (nodes[1], "tap"), (nodes[3], "b"), (long_nodes[0], "c"), (long_nodes[-1], "e"),
                      (trim_nodes[0], "t3"), (trim_nodes[1], "t2"), (trim_nodes[2], "t1"), (trim_nodes[3], "t0")):
        dv.label(cell, "m1", pad.center().x, pad.center().y, text)
    dv.label(cell, "m1", inner.left - 0.145, inner.center().y, "vss")
    netlist = (f".subckt {name} a tap b c e t3 t2 t1 t0 vss\n"
               "xr1 a tap vss sky130_fd_pr__res_high_po_0p35 l=27\n"
               "xr2 tap b vss sky130_fd_pr__res_high_po_0p35 l=62\n"
               "xr3 c e vss sky130_fd_pr__res_high_po_0p35 l=400\n"
               "xt0 t3 t2 vss sky130_fd_pr__res_high_po_1p41 l=2.6\n"
               "xt1 t2 t1 vss sky130_fd_pr__res_high_po_1p41 l=5.2\n"
               "xt2 t1 t0 vss sky130_fd_pr__res_high_po_1p41 l=10.4\n"
               ".ends\n")
    save(layout, name, netlist)


# 4. MIM CAPACITOR, 20 by 20
def capacitor():
    name = "test_mim"
    layout, cell = new(name)
    top, bottom = dv.mim(cell, 0.0, 0.0, 20.0, 20.0)
    dv.label(cell, "m4", top.center().x, top.center().y, "top")
    dv.label(cell, "m3", bottom.left + 0.25, bottom.center().y, "bot")
    netlist = (f".subckt {name} top bot\n"
               "xc top bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n"
               ".ends\n")
    save(layout, name, netlist)


# 5. GUARD RINGS, a PMOS in its n-tap ring inside a p-tap ring
def guard():
    name = "test_guard"
    layout, cell = new(name)
    device = dv.mos(cell, "p", 5.0, 0.5, ["t", "t"])
    columns, pads = device["sd"], device["gates"]
    dv.strap(cell, pads, "li")
    dv.strap(cell, pads, "m1", 0.29)
    inner = dv.ring_inner(device["outline"], device["diff"])
    well = dv.ring(cell, "n", inner)
    for column, edge in ((columns[0], well.left + 0.145), (columns[-1], well.right - 0.145)):
        yc = column.center().y
        dv.wire(cell, "m1", [(column.center().x, yc), (edge, yc)], 0.23)
    substrate = dv.ring(cell, "p", dv.grow(well, 0.8))

    dv.label(cell, "m1", pads[0].center().x, pads[0].center().y, "g")
    dv.label(cell, "m1", columns[1].center().x, columns[1].center().y, "d")
    dv.label(cell, "m1", well.left + 0.145, well.center().y + 1.0, "vin")
    dv.label(cell, "m1", substrate.left + 0.145, substrate.center().y, "vss")
    netlist = (f".subckt {name} d g vin vss\n"
               + mosfet_line("xp", "d", "g", "vin", "vin", PFET, 10, 0.5, 2)
               + ".ends\n")
    save(layout, name, netlist)


# 6. SIZE EXTREMES AND VIA STACKS, single fingers from w = 0.42 to l = 8
def sizes():
    name = "test_sizes"
    layout, cell = new(name)
    lines = []

    # NMOS group in a p-tap ring
    small = dv.mos(cell, "n", 0.42, 0.5, ["t"])
    long = dv.mos(cell, "n", 1.0, 8.0, ["b"], x=small["diff"].right + 1.0)

    # g1 climbs to met3 and d2 to met4 through the via stacks
    pad = small["gates"][0]
    g1 = dv.via(cell, pad.center().x, pad.center().y + 0.8, "m1", "m3")
    dv.wire(cell, "m1", [(pad.center().x, pad.center().y), (pad.center().x, pad.center().y + 0.8)], 0.29)
    drain = long["sd"][1]
    d2 = dv.via(cell, drain.center().x, drain.top + 0.6, "m1", "m4")
    dv.wire(cell, "m1", [(drain.center().x, drain.center().y), (drain.center().x, drain.top + 0.6)], 0.23)

    outline, diff = small["outline"] + long["outline"] + g1 + d2, small["diff"] + long["diff"]
    inner = dv.ring_inner(outline, diff)
    substrate = dv.ring(cell, "p", inner)
    for device, edge in ((small, inner.bottom - 0.145), (long, inner.top + 0.145)):
        source = device["sd"][0]
        dv.wire(cell, "m1", [(source.center().x, source.center().y), (source.center().x, edge)], 0.23)
    dv.label(cell, "m3", g1.center().x, g1.center().y, "g1")
    dv.label(cell, "m1", small["sd"][1].center().x, small["sd"][1].center().y, "d1")
    dv.label(cell, "m4", d2.center().x, d2.center().y, "d2")
    dv.label(cell, "m1", long["gates"][0].center().x, long["gates"][0].center().y, "g2")
    dv.label(cell, "m1", substrate.left + 0.145, substrate.center().y, "vss")
    lines += [mosfet_line("xn1", "d1", "g1", "vss", "vss", NFET, 0.42, 0.5, 1),
              mosfet_line("xn2", "d2", "g2", "vss", "vss", NFET, 1, 8, 1)]

    # PMOS group in an n-tap ring beside it, sources on the ring
    x0 = substrate.right + 1.0 + 0.29 + 0.5
    narrow = dv.mos(cell, "p", 0.42, 4.0, ["t"], x=x0)
    wide = dv.mos(cell, "p", 4.0, 4.0, ["t"], x=narrow["diff"].right + 1.0)
    outline, diff = narrow["outline"] + wide["outline"], narrow["diff"] + wide["diff"]
    inner = dv.ring_inner(outline, diff)
    well = dv.ring(cell, "n", inner)
    for device in (narrow, wide):
        source = device["sd"][0]
        dv.wire(cell, "m1", [(source.center().x, source.center().y), (source.center().x, inner.bottom - 0.145)], 0.23)
    for device, text in ((narrow, "3"), (wide, "4")):
        gate, drain = device["gates"][0], device["sd"][1]
        dv.label(cell, "m1", gate.center().x, gate.center().y, "g" + text)
        dv.label(cell, "m1", drain.center().x, drain.center().y, "d" + text)
    dv.label(cell, "m1", well.right - 0.145, well.center().y, "vin")
    lines += [mosfet_line("xp3", "d3", "g3", "vin", "vin", PFET, 0.42, 4, 1),
              mosfet_line("xp4", "d4", "g4", "vin", "vin", PFET, 4, 4, 1)]
    dv.finish(cell)
    save(layout, name, f".subckt {name} d1 g1 d2 g2 d3 g3 d4 g4 vin vss\n" + "".join(lines) + ".ends\n")


# 7. THIN-OXIDE TRIM SWITCHES in their own p-tap ring, beside a thick-oxide NMOS
def thin():
    name = "test_thin"
    layout, cell = new(name)
    single = dv.mos(cell, "n", 10.0, 0.15, ["t"], thick=False)
    split = dv.mos(cell, "n", 5.0, 0.15, ["t", "b"], x=single["diff"].right + 1.0, thick=False)
    outline, diff = single["outline"] + split["outline"], single["diff"] + split["diff"]
    inner = dv.ring_inner(outline, diff)
    substrate = dv.ring(cell, "p", inner, thick=False)
    for device, text in ((single, "1"), (split, "2")):
        source = device["sd"][0]
        dv.wire(cell, "m1", [(source.center().x, source.center().y), (source.center().x, inner.bottom - 0.145)], 0.23)
        for pad in device["gates"]:
            dv.label(cell, "m1", pad.center().x, pad.center().y, "g" + text)
        dv.label(cell, "m1", device["sd"][1].center().x, device["sd"][1].center().y, "d" + text)
    top, bottom = split["gates"]
    for pad in (top, bottom):
        dv.via(cell, pad.center().x, pad.center().y, "m1", "m2")
    dv.wire(cell, "m2", [(top.center().x, top.center().y), (top.center().x, bottom.center().y), (bottom.center().x, bottom.center().y)], 0.32)
    split_source = split["sd"][2]
    dv.wire(cell, "m1", [(split_source.center().x, split_source.center().y), (split_source.center().x, inner.top + 0.145)], 0.23)
    thick = dv.mos(cell, "n", 2.0, 0.5, ["t"], x=substrate.right + 2.0)
    dv.label(cell, "m1", thick["gates"][0].center().x, thick["gates"][0].center().y, "g3")
    dv.label(cell, "m1", thick["sd"][0].center().x, thick["sd"][0].center().y, "s3")
    dv.label(cell, "m1", thick["sd"][1].center().x, thick["sd"][1].center().y, "d3")
    dv.label(cell, "m1", substrate.left + 0.145, substrate.center().y, "vss")
    dv.finish(cell)
    nfet = "sky130_fd_pr__nfet_01v8"
    save(layout, name, f".subckt {name} d1 g1 d2 g2 d3 g3 s3 vss\n"
         + mosfet_line("xs1", "d1", "g1", "vss", "vss", nfet, 10, 0.15, 1)
         + mosfet_line("xs2", "d2", "g2", "vss", "vss", nfet, 10, 0.15, 2)
         + mosfet_line("xn3", "d3", "g3", "s3", "vss", NFET, 2, 0.5, 1)
         + ".ends\n")


CONFIG = """kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 5.5
temp = -25
res = "low"
cap = "low"

[library]
cells = [{cells}]
layout = "build/laytest/gds/{{cell}}.gds"
schematic = "build/laytest/{{cell}}.spice"
"""

if __name__ == "__main__":
    builders = {"test_pair": pair, "test_mirror": mirror, "test_divider": divider, "test_mim": capacitor, "test_guard": guard,
                "test_sizes": sizes, "test_thin": thin}
    chosen = sys.argv[1:] or list(builders)
    for cell in chosen:
        builders[cell]()
    with open(f"{OUT}/cells.toml", "w") as file:
        file.write(CONFIG.format(cells=", ".join(f'"{c}"' for c in builders)))
