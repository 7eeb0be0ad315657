"""Picture of ota1's layout for the docs: layout_png.py IN.gds OUT.png (KLayout's Python module).

The layout is drawn with the kit's layer colours; over it the script draws what a designer reads,
in an annotation made here (the layout and its ports are not changed):
  - every labelled net (the ports bright, internal nets grey) in a column left of the cell, spread
    so that no two overlap, each with a leader to where its label sits in the layout;
  - each device's name on its fingers: the transistors are extracted from the layout (poly over
    diffusion, connected through the kit's contact and metal layers to the labelled nets) and each
    finger is named by the device list (::wuchop::xschem::ota1_devices) of the run's sized design
    by its kind, gate net and source/drain nets; a finger no device matches, or a device with
    another finger count than the list's, is an error naming both;
  - a legend of the devices' sizes under the cell.
IN.gds must sit in the run folder's layout/ (build/JOB/layout/ota1.gds, as `wuchop layout` writes
it): the design is build/JOB/size/design.cfg.
"""
import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# sky130 GDS layers (layer, datatype) the extraction reads
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
LABEL = (69, 5)     # metal2 label texts (Magic's labels)
PIN = (69, 16)      # metal2 pin shapes (Magic's ports)
CHAIN = [("psd", "licon"), ("nsd", "licon"), ("poly", "licon"), ("tap", "licon"), ("licon", "li"),
         ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"),
         ("via2", "met3")]
KINDS = {"pfet": "PMOS", "nfet": "NMOS"}

# the annotation: layers of the picture only, and their look (fill, frame, text colours)
# (the view draws a layer of a higher number over a lower one: boxes first, then leaders, texts)
ANN = {"box": (1000, 0), "dbox": (1001, 0), "lead": (1002, 0), "dlead": (1003, 0), "text": (1010, 0),
       "dtext": (1011, 0), "dim": (1012, 0)}
LOOK = {"box": (0x101828, 0x9fb3ff), "dbox": (0x000000, 0x808080), "lead": (0xffe066, 0xffe066),
        "dlead": (0xa0a0a0, 0xa0a0a0), "text": (0xffffff, 0xffffff), "dtext": (0xffe066, 0xffe066),
        "dim": (0xd0d0d0, 0xd0d0d0)}
PIN_H = 3.0         # um: size of a net's name (about 12 px where the README shows the picture)
DEV_H = 3.0         # um: size of a device's name
LEGEND_H = 2.4      # um: size of the legend's lines
PAD = 0.5           # um: a name's box beyond its glyphs


def die(msg):
    sys.exit("layout_png: " + msg)


def device_list(gds):
    """The device list of the run's sized design: [(name, kind, nets dict, props dict)]."""
    job = os.path.dirname(os.path.dirname(os.path.abspath(gds)))
    design = os.path.join(job, "size", "design.cfg")
    if not os.path.exists(design):
        die(f"{gds}: no sized design {design} beside it; expected IN.gds in build/JOB/layout/ (make layout)")
    tcl = ("lappend auto_path [lindex $argv 0]; package require wuchop\n"
           "set d [::wuchop::config::read_design [lindex $argv 1]]\n"
           "foreach {n k nets p} [::wuchop::xschem::ota1_devices $d] { puts \"$n $k | $nets | $p\" }\n")
    r = subprocess.run(["tclsh", "/dev/stdin", os.path.join(ROOT, "lib"), design], input=tcl,
                       capture_output=True, text=True)
    if r.returncode:
        die(f"reading the device list of {design}: {r.stderr.strip()}")
    out = []
    for line in r.stdout.strip().splitlines():
        head, nets, props = (x.split() for x in line.split("|"))
        out.append((head[0], head[1], dict(zip(nets[::2], nets[1::2])), dict(zip(props[::2], props[1::2]))))
    return out


def extract(layout, top):
    """Every transistor finger of the layout: [(class, G net, {S, D} nets, DBox of the gate)]."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    r = {n: l2n.make_layer(layout.layer(*ld), n) for n, ld in LAYERS.items()}
    labels = l2n.make_text_layer(layout.layer(*LABEL), "labels")
    pdiff, ndiff = r["diff"] & r["psdm"], r["diff"] & r["nsdm"]
    pgate, ngate = pdiff & r["poly"], ndiff & r["poly"]
    r["psd"], r["nsd"] = pdiff - pgate, ndiff - ngate
    for n, reg in (("pgate", pgate), ("ngate", ngate), ("psd", r["psd"]), ("nsd", r["nsd"])):
        l2n.register(reg, n)
    sub = l2n.make_layer("sub")     # the nfets' bulk: not needed to name them
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {"SD": r["psd"], "G": pgate, "P": r["poly"], "W": r["nwell"]})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"), {"SD": r["nsd"], "G": ngate, "P": r["poly"], "W": sub})
    for a in {n for pair in CHAIN for n in pair} | {"nwell"}:
        l2n.connect(r[a])
    l2n.connect(sub)
    for a, b in CHAIN:
        l2n.connect(r[a], r[b])
    l2n.connect(r["met2"], labels)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    fingers = []
    for d in circuit.each_device():
        net = lambda t: d.net_for_terminal(t).name if d.net_for_terminal(t) else "?"
        c = d.trans.disp     # the gate's centre (um)
        w, l = d.parameter("W"), d.parameter("L")
        box = db.DBox(c.x - l / 2, c.y - w / 2, c.x + l / 2, c.y + w / 2)
        fingers.append((d.device_class().name, net("G"), frozenset((net("S"), net("D"))), box))
    return fingers


def name_fingers(devices, fingers):
    """dict device name -> the gate boxes of its fingers; an error for a finger no device of the
    list matches and for a device whose finger count differs from the list's."""
    named = {name: [] for name, *_ in devices}
    for cls, g, sd, box in fingers:
        hit = [name for name, kind, nets, _ in devices
               if KINDS.get(kind) == cls and nets["G"] == g and frozenset((nets["S"], nets["D"])) == sd]
        if len(hit) != 1:
            die(f"a {cls} finger at {box.center()} um (gate {g}, source/drain {'/'.join(sorted(sd))}) matches "
                f"{len(hit)} devices of the list ({', '.join(hit) or 'none'}); expected one")
        named[hit[0]].append(box)
    for name, kind, nets, props in devices:
        if len(named[name]) != int(props["nf"]):
            die(f"device {name}: {len(named[name])} fingers in the layout, {props['nf']} in the device list")
    return named


def clusters(boxes):
    """BOXES (one device's fingers) in runs of neighbours: fingers in one row closer than a
    finger's length apart; [DBox of each run]."""
    out = []
    for b in sorted(boxes, key=lambda b: (round(b.center().y, 3), b.left)):
        last = out[-1] if out else None
        if last and abs(last.center().y - b.center().y) < 1e-3 and b.left - last.right < b.width():
            out[-1] = last + b
        else:
            out.append(b.dup())
    return out


FONT = "2"          # KLayout's stick font: scales with the text's size, lower case kept


def text_extents(strings, h):
    """The drawn extent {x0 x1 y0 y1} (um, from the anchor) of each of STRINGS at text size H um
    in the stick font, left-aligned and vertically centred on its anchor, measured on a
    rendering (the font is proportional and its centre is not the glyphs')."""
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("measure")
    li = ly.layer(1, 0)
    pitch = 3 * h
    for i, s in enumerate(strings):
        t = db.DText(s, db.DTrans(db.DVector(0, i * pitch)))
        t.size = h
        t.halign, t.valign = db.HAlign.HAlignLeft, db.VAlign.VAlignCenter
        cell.shapes(li).insert(t)
    view = lay.LayoutView()
    view.show_layout(ly, False)
    view.max_hier()
    view.add_missing_layers()
    for k, v in (("text-font", FONT), ("text-color", "#ffffff"), ("grid-visible", "false"),
                 ("text-lazy-rendering", "false"), ("background-color", "#000000")):
        view.set_config(k, v)
    res = 20.0      # px per um
    span = db.DBox(-h, -pitch / 2, 1.2 * h * max(len(s) for s in strings) + h, (len(strings) - 0.5) * pitch)
    view.zoom_box(span)
    pb = view.get_pixels(int(span.width() * res), int(span.height() * res))
    sx, sy = pb.width() / span.width(), pb.height() / span.height()
    out = []
    for i, s in enumerate(strings):
        band = range(max(0, int((span.top - (i + 0.5) * pitch) * sy)), min(pb.height(), int((span.top - (i - 0.5) * pitch) * sy)))
        hits = [(px, py) for py in band for px in range(pb.width()) if pb.pixel(px, py) & 0xffffff == 0xffffff]
        if not hits:
            die(f"the text '{s}' drew nothing at size {h} um (KLayout's stick font)")
        xs, ys = [p[0] for p in hits], [p[1] for p in hits]
        out.append((span.left + min(xs) / sx, span.left + (max(xs) + 1) / sx,
                    span.top - (max(ys) + 1) / sy - i * pitch, span.top - min(ys) / sy - i * pitch))
    return out


class Annotation:
    """The picture's annotation: texts (KLayout's stick font) on filled boxes, leaders, dots, in
    layers of the view's own layout (microns). Labels are collected, measured, then drawn."""

    def __init__(self, layout, top):
        self.layout, self.top = layout, top
        self.idx = {k: layout.layer(db.LayerInfo(*ld, "wuchop " + k)) for k, ld in ANN.items()}
        self.todo = []

    def label(self, s, h, at, align, box="box", text="text"):
        """S of size H at point AT (um), ALIGN 'l', 'r' or 'c' (the text's left, right or centre
        at AT.x; vertically centred), on a filled box (BOX None: no box) (drawn by `draw`)."""
        self.todo.append((s, h, at, align, box, text))

    def draw(self):
        """Measure and draw the collected labels; returns their boxes (DBox) in order."""
        boxes = []
        for h in sorted({t[1] for t in self.todo}):
            group = [t for t in self.todo if t[1] == h]
            for (s, _, at, align, box, text), (x0, x1, y0, y1) in zip(group, text_extents([t[0] for t in group], h)):
                w = x1 - x0
                x = {"l": at.x, "r": at.x - w, "c": at.x - w / 2}[align] - x0
                # the anchor moved so that the glyphs (not the font's box) centre on AT.y
                y = at.y - (y0 + y1) / 2
                t = db.DText(s, db.DTrans(db.DVector(x, y)))
                t.size = h
                t.halign, t.valign = db.HAlign.HAlignLeft, db.VAlign.VAlignCenter
                self.top.shapes(self.idx[text]).insert(t)
                bb = db.DBox(x + x0 - PAD, y + y0 - PAD, x + x1 + PAD, y + y1 + PAD)
                if box:
                    self.top.shapes(self.idx[box]).insert(bb)
                boxes.append(bb)
        self.todo = []
        return boxes

    def line(self, pts, w, layer="lead"):
        self.top.shapes(self.idx[layer]).insert(db.DPath(pts, w))

    def dot(self, p, r, layer="lead"):
        self.top.shapes(self.idx[layer]).insert(db.DBox(p.x - r, p.y - r, p.x + r, p.y + r))


def spread(ys, gap, lo, hi):
    """Positions near YS (sorted ascending) at least GAP apart, inside [LO, HI] when they fit."""
    out = []
    for y in ys:
        out.append(max(y, out[-1] + gap) if out else y)
    over = out[-1] - hi if out else 0
    if over > 0:
        out = [y - over for y in out]
        for i in range(len(out) - 2, -1, -1):
            out[i] = min(out[i], out[i + 1] - gap)
    if out and out[0] < lo:
        out = [y + lo - out[0] for y in out]
    return out


def nets_column(ann, layout, top, cell):
    """The labelled nets, left of the cell (ports bright, internal nets grey), spread so that
    none overlaps another, each with a leader to its label in the layout."""
    pins = db.Region(top.begin_shapes_rec(layout.layer(*PIN)))
    labels = []
    it = top.begin_shapes_rec(layout.layer(*LABEL))
    while not it.at_end():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans())
            p = t.trans.disp.to_dtype(layout.dbu)
            port = not pins.interacting(db.Region(db.Box(t.trans.disp, t.trans.disp).enlarged(1, 1))).is_empty()
            labels.append((p.y, t.string, p, port))
        it.next()
    if not labels:
        die("the layout has no metal2 net labels to name")
    labels.sort()
    names = [name if port else name + " (net)" for _, name, _, port in labels]
    gap = max(e[3] - e[2] for e in text_extents(names, PIN_H)) + 2 * PAD + 0.4
    ys = spread([y for y, *_ in labels], gap, cell.bottom - 6.0, cell.top + 3.0)
    xr = cell.left - 7.0
    for y, (_, name, p, port), text in zip(ys, labels, names):
        lead = "lead" if port else "dlead"
        ann.line([db.DPoint(xr + PAD, y), db.DPoint(xr + 2.5, y), db.DPoint(p.x, p.y)], 0.12, lead)
        ann.dot(p, 0.25, lead)
        ann.label(text, PIN_H, db.DPoint(xr, y), "r", "box" if port else "dbox", "text" if port else "dim")


def sizes(props):
    """'nf x W/L um' of a device's props (W the total width, um)."""
    nf = int(props["nf"])
    return f"{nf} x {float(props['W']) / nf:g}/{float(props['L']):g} um"


def style(view):
    """The annotation's layers in their colours, solid; the layout's own label texts hidden
    (they sit on top of each other at the tracks' left ends)."""
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        src = (lp.source_layer, lp.source_datatype)
        n = lp.dup()
        if src == LABEL:
            n.visible = False
        for k, ld in ANN.items():
            if src == ld:
                n.fill_color, n.frame_color = LOOK[k]
                n.dither_pattern = 0
                n.width = 2 if k in ("text", "dtext", "dim") else 1    # the stick font's strokes
        view.set_layer_properties(it, n)
        it.next()
    for k, v in (("text-font", FONT), ("text-lazy-rendering", "false"), ("text-color", "auto"),
                 ("apply-text-trans", "true")):
        view.set_config(k, v)


def main(gds, png):
    devices = device_list(gds)
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    cell = top.dbbox()
    named = name_fingers(devices, extract(layout, top))
    ann = Annotation(layout, top)
    nets_column(ann, layout, top, cell)
    # device names on their fingers: a run of neighbouring fingers gets one name, in a smaller
    # size where the name would be wider than the run
    runs = [(name, run) for name, boxes in named.items() for run in clusters(boxes)]
    wide = {n: e[1] - e[0] for n, e in zip([n for n, _ in runs], text_extents([n for n, _ in runs], DEV_H))}
    for name, run in runs:
        h = DEV_H if wide[name] + 2 * PAD <= run.width() else DEV_H * 0.6
        ann.label(name, h, run.center(), "c", "dbox", "dtext")
    # the legend under the cell: each device, its kind, fingers x W/L and nets
    lines = [f"{name} {kind} {sizes(props)}: G {nets['G']}, D {nets['D']}, S {nets['S']}"
             for name, kind, nets, props in devices]
    per = 2
    colw = cell.width() / per
    y0 = cell.bottom - 2.0 - LEGEND_H
    for i, line in enumerate(lines):
        ann.label(line, LEGEND_H, db.DPoint(cell.left + (i % per) * colw, y0 - (i // per) * 1.7 * LEGEND_H), "l",
                  None, "dim")
    ann.label(f"{top.name}: {cell.width():.2f} x {cell.height():.2f} um; nets (ports bright, internal grey) and"
              " devices named by the sized design's device list", LEGEND_H, db.DPoint(cell.left, cell.top + 3.0),
              "l", None, "dim")
    world = cell.dup()
    for b in ann.draw():
        world += b
    lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.add_missing_layers()
    style(view)
    world = world.enlarged(1.5, 1.5)
    view.zoom_box(world)
    width = 2400
    height = int(width * world.height() / world.width()) + 1
    tmp = png + ".tmp.png"
    view.save_image(tmp, width, height)
    os.replace(tmp, png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py IN.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
