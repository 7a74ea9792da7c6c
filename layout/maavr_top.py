#!/usr/bin/env python3
# ============================================================================
# maavr_top.py : the Maavr macro, four drawn blocks placed and wired
# ============================================================================
# Every wire is a straight met3 or met4 segment whose ends come from the
# blocks' pin shapes, found again from their labels each time the blocks
# are drawn. Horizontal runs are met4, drops to a pin are met3 or met4, the
# VDD and VSS ring is met5 over the blocks' edges.

import os

import klayout.db as db
from sky130_draw import LABELS, LAYERS, Canvas, nm, run, snap

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------
# The core is mirrored so that its code lines leave at the macro's top left,
# far from VREF and pgate, and the bias sits over the core's mirror bank.

GDS_DIR = "build/gds"
GAP = 3.0                       # block to block, outside each block's own ring

RING_W = 1.6                    # met5 width and spacing
VSS_BAND = 0.0                  # outer ring, from the edge
VDD_BAND = 3.2                  # inner ring

WIRE = 0.4                      # met3 and met4
ENCLOSURE = 0.055               # least metal around a cut, inside the pin
PAD = 0.5                       # met3 and met4 over a via, above met3's least area
SPACE = {"met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}

# VREF's run, above the buffer's and comparator's inputs and under the
# start of the code lines
Y_VREF = 66.0

# drops, as targets from each placed block's lower left corner; each moves
# along its line to the nearest place where the vias fit
DROPS = {
    "vref_core":  (170.0, 31.5),
    "vref_pin":   (100.0, 31.5),
    "pgate_core": (210.0, 70.6),
    "ngate_core": (195.0, 72.0),
    "pgate_bias": (None, 17.5),
    "ngate_bias": (None, 19.1),
    "vdd_core":   (80.0, 71.3),
    "vref_buf":   (93.24, 62.0),
    "pgate_buf":  (96.24, 56.4),
    "out_buf":    (95.5, 24.6),
    "fb_buf":     (100.5, 58.5),
    "en_buf":     (150.5, 30.2),
    "vref_cmp":   (33.61, 61.5),
    "vtrim_cmp":  (27.61, 60.8),
    "pgate_cmp":  (7.85, 80.6),
    "en_cmp":     (44.91, 83.4),
    "out_cmp":    (53.41, 86.9),
    "vdd_cmp":    (15.61, 79.9),
    "vss_cmp":    (50.61, 20.3),
}

VIAS = {                        # cut, lower pad, upper pad
    "via1": (0.15, ("met1", 0.32), ("met2", 0.32)),
    "via2": (0.20, ("met2", 0.37), ("met3", PAD)),
    "via3": (0.20, ("met3", PAD), ("met4", PAD)),
    "via4": (0.80, ("met4", 1.18), ("met5", 1.42)),
}
STACK = ["met1", "met2", "met3", "met4", "met5"]


# ----------------------------------------------------------------------------
# blocks
# ----------------------------------------------------------------------------

class Block:
    """A drawn block read from its GDS and placed as a subcell."""

    def __init__(self, canvas, name, x0, y0, mirror=False, right=False):
        """Placed with its lower left corner at (x0, y0), or its lower right
        corner there when right is set."""
        layout = canvas.layout
        layout.read(os.path.join(GDS_DIR, f"{name}.gds"))
        self.cell = layout.cell(name)
        self.layout = layout
        self.regions = {}
        base = db.Trans(db.Trans.M90) if mirror else db.Trans()
        box = self.cell.bbox().transformed(base)
        anchor = box.right if right else box.left
        self.trans = db.Trans(nm(x0) - anchor, nm(y0) - box.bottom) * base
        canvas.cell.insert(db.CellInstArray(self.cell.cell_index(), self.trans))
        box = self.cell.bbox().transformed(self.trans)
        self.box = (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
        self.name = name

    def shapes(self, layer):
        """The block's merged shapes on a layer in the macro's frame, built
        once, because every via placement asks for them."""
        if layer not in self.regions:
            index = self.layout.find_layer(db.LayerInfo(*LAYERS[layer]))
            self.regions[layer] = db.Region() if index is None else \
                db.Region(self.cell.begin_shapes_rec(index)).transformed(self.trans).merged()
        return self.regions[layer]

    def pin(self, port):
        """The layer and the merged metal under the port's label, the highest
        where a port is labelled on more than one layer."""
        for layer in reversed(STACK):
            index = self.layout.find_layer(db.LayerInfo(*LABELS[layer]))
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text() and shape.text.string == port:
                    spot = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
                    metal = self.shapes(layer).interacting(db.Region(spot.transformed(self.trans)))
                    if metal.is_empty():
                        raise SystemExit(f"maavr_top: {self.name}.{port} label sits on no {layer}")
                    return layer, metal
        raise SystemExit(f"maavr_top: {self.name} has no label {port}")


# ----------------------------------------------------------------------------
# nets
# ----------------------------------------------------------------------------

class Net:
    """Top-level shapes of one net, kept per layer for the clearance check."""

    def __init__(self, canvas, name):
        self.canvas = canvas
        self.name = name
        self.regions = {layer: db.Region() for layer in STACK}
        self.pins = {layer: db.Region() for layer in STACK}

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, x0, y0, x1, y1)
        self.regions[layer].insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def via(self, kind, x, y):
        cut, (low, low_pad), (high, high_pad) = VIAS[kind]
        self.canvas.centred(kind, x, y, cut, cut)
        self.box(low, x - low_pad / 2, y - low_pad / 2, x + low_pad / 2, y + low_pad / 2)
        self.box(high, x - high_pad / 2, y - high_pad / 2, x + high_pad / 2, y + high_pad / 2)

    def stack(self, low, high, x, y):
        for index in range(STACK.index(low), STACK.index(high)):
            self.via(f"via{index + 1}", x, y)

    def wire(self, layer, x0, y0, x1, y1, width=WIRE):
        """A straight run, its ends square and half a width past each point."""
        half = width / 2
        self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def label(self, layer, x, y, text=None):
        self.canvas.label(layer, text or self.name, x, y)


# ----------------------------------------------------------------------------
# drops onto a block's pin
# ----------------------------------------------------------------------------

def fits(blocks, layer, pin, x, y, up_to):
    """A via stack from the pin's layer up to up_to at (x, y) lands inside the
    pin and clears every block shape above it."""
    half = VIAS[f"via{STACK.index(layer) + 1}"][0] / 2 + ENCLOSURE
    landing = db.Region(db.Box(nm(x - half), nm(y - half), nm(x + half), nm(y + half)))
    if not (landing - pin).is_empty():
        return False
    for upper in STACK[STACK.index(layer) + 1:STACK.index(up_to) + 1]:
        half = PAD / 2 + SPACE[upper]
        keep_out = db.Region(db.Box(nm(x - half), nm(y - half), nm(x + half), nm(y + half)))
        for block in blocks:
            if not (block.shapes(upper) & keep_out).is_empty():
                return False
    return True


def on_line(pin, x, y):
    """The centre of the pin's line where a vertical through x crosses it
    nearest to y, or None."""
    probe = db.Region(db.Box(nm(x) - 1, nm(y) - 5000, nm(x) + 1, nm(y) + 5000))
    crossings = list((pin & probe).merged().each())
    if not crossings:
        return None
    nearest = min(crossings, key=lambda polygon: abs(polygon.bbox().center().y - nm(y)))
    return snap(nearest.bbox().center().y / 1000)


def drop(blocks, targets, x, up_to, reach=12.0):
    """The x nearest to x, in 50 nm steps, where a via stack up to up_to fits
    on every (block, port, y) of targets. Returns x and each target's y."""
    pins = [(block, port, y) + block.pin(port) for block, port, y in targets]
    for step in range(int(reach / 0.05) + 1):
        for sign in (1, -1) if step else (1,):
            px = snap(x + sign * step * 0.05)
            ys = [on_line(pin, px, y) for _, _, y, _, pin in pins]
            if None in ys:
                continue
            if all(fits(blocks, layer, pin, px, py, up_to) for (_, _, _, layer, pin), py in zip(pins, ys)):
                return px, ys
    names = ", ".join(f"{block.name}.{port}" for block, port, _ in targets)
    raise SystemExit(f"maavr_top: no via to {up_to} fits on {names} within {reach} um of x = {x}")


# ----------------------------------------------------------------------------
# macro
# ----------------------------------------------------------------------------

def build(name="maavr_macro"):
    canvas = Canvas(name)

    # placement
    core = Block(canvas, "maavr_core", 0, 0, mirror=True)
    bias = Block(canvas, "maavr_bias", core.box[2], core.box[3] + GAP, right=True)
    buf = Block(canvas, "maavr_buf", core.box[2] + GAP, 0)
    cmp = Block(canvas, "maavr_cmp", buf.box[2] + GAP, 0)
    blocks = [core, bias, buf, cmp]
    width = cmp.box[2]
    height = max(block.box[3] for block in blocks)
    nets = {}

    def net(key):
        return nets.setdefault(key, Net(canvas, key))

    def drop_to(key, up_to, *targets):
        """Via stacks onto the pins of targets (block, port, spot) at one x,
        the first target's. A spot is a key of DROPS, or None for the
        port's label."""
        offsets = [DROPS[spot] if spot else label_spot(block, port) for block, port, spot in targets]
        where = [(block, port, block.box[1] + dy) for (block, port, _), (_, dy) in zip(targets, offsets)]
        x, ys = drop(blocks, where, targets[0][0].box[0] + offsets[0][0], up_to)
        for (block, port, _), y in zip(targets, ys):
            layer, pin = block.pin(port)
            net(key).pins[layer] += pin
            net(key).stack(layer, up_to, x, y)
        return x, ys

    # VREF: the core's output to the comparator, the buffer and its pin
    x_core, (y_core,) = drop_to("vref", "met3", (core, "vref", "vref_core"))
    x_buf, (y_buf,) = drop_to("vref", "met3", (buf, "inp", "vref_buf"))
    x_cmp, (y_cmp,) = drop_to("vref", "met3", (cmp, "inn", "vref_cmp"))
    for x, y in ((x_core, y_core), (x_buf, y_buf), (x_cmp, y_cmp)):
        net("vref").wire("met3", x, y, x, Y_VREF)
        net("vref").via("via3", x, Y_VREF)
    net("vref").wire("met4", x_core, Y_VREF, x_cmp, Y_VREF)
    x, (y,) = drop_to("vref", "met3", (core, "vref", "vref_pin"))
    edge_pin(net("vref"), "met3", x, y, 0)

    # pgate: bias to core, buffer and comparator along the bias's own line
    x, (y_core, y_bias) = drop_to("pgate", "met4", (core, "pgate", "pgate_core"), (bias, "pgate", "pgate_bias"))
    net("pgate").wire("met4", x, y_bias, x, y_core)
    net("pgate").label("met4", x, (y_bias + y_core) / 2)
    x_buf, (y_buf,) = drop_to("pgate", "met3", (buf, "pgate", "pgate_buf"))
    net("pgate").wire("met3", x_buf, y_buf, x_buf, y_bias)
    net("pgate").via("via3", x_buf, y_bias)
    x_cmp, (y_cmp,) = drop_to("pgate", "met4", (cmp, "pgate", "pgate_cmp"))
    net("pgate").wire("met4", x_cmp, y_cmp, x_cmp, y_bias)
    net("pgate").wire("met4", x, y_bias, x_cmp, y_bias)

    # ngate: bias to core
    x, (y_core, y_bias) = drop_to("ngate", "met4", (core, "ngate", "ngate_core"), (bias, "ngate", "ngate_bias"))
    net("ngate").wire("met4", x, y_bias, x, y_core)
    net("ngate").label("met4", x, (y_bias + y_core) / 2)

    # pins straight to the bottom edge
    for key, block, port, spot in (("vtrim", cmp, "inp", "vtrim_cmp"),
                                   ("vref_buf", buf, "out", "out_buf"),
                                   ("vref_buf_sense", buf, "fb", "fb_buf"),
                                   ("buf_en", buf, "en", "en_buf")):
        x, (y,) = drop_to(key, "met3", (block, port, spot))
        edge_pin(net(key), "met3", x, y, 0)

    # digital pins straight to the top edge
    for key, port, spot in (("cmp_en", "en", "en_cmp"), ("cmp_out", "out", "out_cmp")):
        x, (y,) = drop_to(key, "met3", (cmp, port, spot))
        edge_pin(net(key), "met3", x, y, height)
    for bit in range(7):
        layer, pin = core.pin(f"code{bit}")
        box = pin.bbox()
        net(f"code{bit}").pins[layer] += pin
        net(f"code{bit}").box(layer, box.left / 1000, box.top / 1000 - 0.5, box.right / 1000, height)
        net(f"code{bit}").label(layer, snap(box.center().x / 1000), height - 0.2)

    # supplies: the ring, each block's own supply pins, and the buffer's apart
    ring(net("vss"), VSS_BAND, width, height)
    ring(net("vdd"), VDD_BAND, width, height)
    y_top = {"vdd": height - VDD_BAND - RING_W / 2, "vss": height - VSS_BAND - RING_W / 2}
    y_bottom = {"vdd": VDD_BAND + RING_W / 2, "vss": VSS_BAND + RING_W / 2}
    for block, port, spot, upward in ((core, "vdd", "vdd_core", True), (core, "vss", None, False),
                                      (bias, "vdd", None, True), (bias, "vss", None, True),
                                      (cmp, "vdd", "vdd_cmp", True), (cmp, "vss", "vss_cmp", False),
                                      (buf, "vss", None, False)):
        x, (y,) = drop_to(port, "met4", (block, port, spot))
        y_ring = y_top[port] if upward else y_bottom[port]
        net(port).wire("met4", x, y, x, y_ring)
        net(port).via("via4", x, y_ring)
    x, (y,) = drop_to("vdd_buf", "met3", (buf, "vdd", None))
    edge_pin(net("vdd_buf"), "met3", x, y, height)
    net("vss").label("met5", VSS_BAND + RING_W / 2, height / 2)
    net("vdd").label("met5", VDD_BAND + RING_W / 2, height / 2)

    check(blocks, nets)
    return canvas


def label_spot(block, port):
    """The centre of the metal under the port's label, in the block's placed
    frame."""
    _, pin = block.pin(port)
    centre = pin.bbox().center()
    return centre.x / 1000 - block.box[0], centre.y / 1000 - block.box[1]


def edge_pin(net, layer, x, y, y_edge):
    """A straight run from a drop to the macro's edge, labelled there."""
    half = WIRE / 2
    if y_edge > y:
        net.box(layer, x - half, y - half, x + half, y_edge)
        net.label(layer, x, y_edge - 0.2)
    else:
        net.box(layer, x - half, y_edge, x + half, y + half)
        net.label(layer, x, y_edge + 0.2)


def ring(net, band, width, height):
    outer = db.Box(nm(band), nm(band), nm(width - band), nm(height - band))
    shape = db.Region(outer) - db.Region(outer.enlarged(-nm(RING_W), -nm(RING_W)))
    net.canvas.cell.shapes(net.canvas.layers["met5"]).insert(shape)
    net.regions["met5"] += shape


# ----------------------------------------------------------------------------
# clearance check
# ----------------------------------------------------------------------------

def check(blocks, nets):
    """Every top-level shape clears the other nets' top-level shapes and
    every block shape but the pins of its own net. Signoff's DRC and LVS
    judge the result; this only stops a bad drop early with a clear message."""
    for layer in ("met2", "met3", "met4", "met5"):
        others = db.Region()
        for block in blocks:
            others += block.shapes(layer)
        for key, net in nets.items():
            own = net.regions[layer].merged()
            if own.is_empty():
                continue
            grown = own.sized(nm(SPACE[layer]) - 1)
            foreign = (others - others.interacting(net.pins[layer])) if not net.pins[layer].is_empty() else others
            clash = grown & foreign
            for other_key, other in nets.items():
                if other_key != key:
                    clash += grown & other.regions[layer]
            if not clash.is_empty():
                box = clash.bbox()
                raise SystemExit(f"maavr_top: {key} on {layer} comes within {SPACE[layer]} um of another net "
                                 f"at ({box.left / 1000:.2f}, {box.bottom / 1000:.2f})")


if __name__ == "__main__":
    run(build, "maavr_macro", width=1400)
