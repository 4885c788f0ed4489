"""The drawn core measured from its GDS and its extracted netlist, with no simulation.

    build/venv/bin/python layout/drawn.py build/layout/lna_core.gds build/extracted/lna_core.spice

Prints `name = number` lines (echo lines, without " = ", name the nets, parts and places):
  r_gate_ohm, r_source_ohm, r_drain_ohm, r_tail_ohm
      The worse side's resistance from the port's landing pad (GP/GN, SP/SN, DP/DN, TAIL) to the device
      terminals of its net: the pad's via stack, the drawn metal and vias of that net alone, and each
      terminal's contacts (review DR-34). The row's figure is the effective series resistance: the
      current enters at the pad and leaves in equal shares at every device terminal (a terminal is one
      finger's gate, or one finger's side of a source or drain strip, so a strip shared by two fingers
      takes two shares), and R = dissipated power / I^2 of the resistor network. Beside it,
      r_*_tied_ohm (every terminal tied together on the device side of its contacts: the lower bound
      that the review quotes) and r_*_max_ohm (the worst single terminal, all the current into it);
      tied <= effective <= max. The echo line splits the effective figure into metal and vias, contacts
      and (gate) the poly outside the channel.
  r_gate_gp_ohm, r_gate_gn_ohm, r_source_sp_ohm, r_source_sn_ohm, r_drain_dp_ohm, r_drain_dn_ohm
      Each side's effective figure.
  r_gate_pn_pct, r_gate_wiring_pn_pct
      |r(GP) - r(GN)| / the smaller of the two, in %: the two sides' gate resistance (review DR-32); and
      the same of their metal and vias alone (the contacts and poly, alike on both sides, left out).
  i_cut_max_ma
      The largest DC current through one via cut (Via1 to TopVia2) of DP, DN or TAIL, with the bias
      current (1.2 mA into each of DP and DN, 2.4 mA into TAIL: the calibrated core current) leaving in
      the same equal shares at every finger as the effective resistance; the echo lines name each net's
      worst cut, its layer and place, and its worst contact's current (review DR-36).
  rf_ports_off_pad
      How many of the RF ports GP, GN, SP, SN, DP, DN, TAIL are not on a landing pad (landing()): a label
      on a metal below TopMetal1, on a TopMetal1 pad with TopMetal2 over it, on a top-metal shape that is
      no rectangle, or on a pad away from the core's edge.
      Each port's echo line says which, and where; such a port is measured from its label instead.
  tie_distance_um
      The largest distance from any point of any NMOS active (Activ outside NWell and outside pSD: the
      channels and the source/drain areas) to its nearest p+ tie (Activ under pSD outside NWell, with a
      contact), on a 0.05 um raster of the whole cell.
  pn_coupling_ff
      The largest |C(P,x) - C(N,x')| over the pairs GP/GN, SP/SN, XP/XN, DP/DN and every other net x of
      the extracted netlist (x' = x, or the other side's net when x is itself one of a pair), ground
      (VSS and the substrate) counted as a net; the nets are named on an echo line.
  c_wiring_gp_ff, c_wiring_gn_ff, c_wiring_sp_ff, c_wiring_sn_ff, c_wiring_xp_ff, c_wiring_xn_ff
      The wiring capacitance on the net in the extracted netlist (every capacitor on it, ground
      included); the echo line names its five largest neighbours (review DR-33).

The wiring model: each metal layer of the net is cut into rectangles on a grid of its own, through
every edge of its shapes, of the vias and contacts that land on it and of the landing, and each
contact's middle (no cell crosses a drawn edge), refined so that no cell is longer than 0.2 um; a cell
links to its neighbours with the sheet resistance and to the layer above through the via cuts that
cover it, each cut's resistance scaled by its area. Every resistance comes from the kit's typical ITF
($PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf), read at run time: today Metal1 0.110,
Metal2 to Metal5 0.088, TopMetal1 0.018, TopMetal2 0.011, GatPoly 7.0 ohm/sq; Via1 to Via4 9 ohm a
0.19 um cut, TopVia1 2.2 ohm a 0.42 um cut, TopVia2 1.1 ohm a 0.9 um cut; Cont (onto GatPoly) 15 ohm and
ContIntActiv (onto Activ) 17 ohm a 0.16 um contact. The kit's Magic extraction rules (ihp-sg13g2.tech)
give the same 15 and 17 ohm.

The lead's landing: the whole landing pad is one potential up to its edges (the lead lands on all of
it), so the pad's via stack down to the bus and everything after it count (landing()). Off a pad the
port is the labelled metal within 0.5 um of the label, as before the pads.

The contacts: each terminal is a node joined to the Metal1 over each of its contacts by the contact's
resistance. A source or drain strip's diffusion is one node (its own resistance is the device's). A
gate finger contacted at both ends is a T: the poly from each end's contacts to the channel (its neck,
counted slab by slab), then half the channel's poly to the middle, where the finger's current leaves.
The T carries the current that crosses a finger from one end to the other when the two ends sit at
different potentials; its own term for the channel's poly is left out, as the model counts the gate's
distributed resistance R/(12 N^2). Within the network the current divides as the resistances
say. The network is solved with scipy's sparse LU; tests/test_drawn.py checks it on lines, a via, a via
array, a bend, parallel terminals, contacts and a landing pad of known resistance.

Exits 1 when anything it needs is missing: the kit's ITF, a layer, a label, a net with no terminal, a
terminal that the landing does not reach, a P/N net absent from the netlist. A check that cannot run
fails.
"""
import math
import os
import re
import sys

for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):   # one core
    os.environ.setdefault(_var, "1")

import klayout.db as kdb  # noqa: E402
import numpy as np  # noqa: E402
import scipy.sparse as sp  # noqa: E402
import scipy.sparse.csgraph as csgraph  # noqa: E402
import scipy.sparse.linalg as spla  # noqa: E402

# IHP SG13G2 GDS layers (the kit's KLayout layer properties, sg13g2.lyp)
ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
# metal stack, bottom up: name (as the kit's ITF calls the conductor), drawing layer
METALS = [
    ("Metal1", (8, 0)),
    ("Metal2", (10, 0)),
    ("Metal3", (30, 0)),
    ("Metal4", (50, 0)),
    ("Metal5", (67, 0)),
    ("TopMetal1", (126, 0)),
    ("TopMetal2", (134, 0)),
]
# vias: name (as the ITF calls it), layer, index of the metal below
VIAS = [
    ("Via1", (19, 0), 0),
    ("Via2", (29, 0), 1),
    ("Via3", (49, 0), 2),
    ("Via4", (66, 0), 3),
    ("TopVia1", (125, 0), 4),
    ("TopVia2", (133, 0), 5),
]
# the contact (layer Cont) that joins Metal1 to a device terminal, by terminal kind, as the ITF calls it:
# Cont onto GatPoly (a gate), ContIntActiv onto Activ (a source or drain)
CONTACT_VIA = {"gate": "Cont", "diff": "ContIntActiv"}
# The kit's typical ITF under $PDK_ROOT gives every sheet resistance (CONDUCTOR ... RPSQ) and every cut's
# (VIA ... RPV for a cut of AREA um^2); they are read from it at run time, never typed in here.
ITF = ("ihp-sg13g2", "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")
LABEL_DATATYPES = (25, 1, 2)      # text, label, pin
PIN_DATATYPE = 2                  # Magic's port label with a rectangle writes it as a pin shape (134/2, 126/2)
REQUIRED = [ACTIV, GATPOLY, CONT, PSD] + [m[1] for m in METALS[:2]] + [VIAS[0][1]]

MAX_CELL_UM = 0.2                 # longest side of a wiring cell
PORT_HALF_UM = 0.5                # off a landing pad: the labelled metal within this distance of the label
EDGE_UM = 2.0                     # a landing pad's outer side lies within this of the core's outline
TIE_STEP_UM = 0.05                # raster step of the tie distance

# DC current into the nets that carry the core's bias, mA: I_T = 32 x IREF = 2.4 mA through the tail,
# half of it through each side (architecture, "Signal path and calibration loop")
DC_MA = {"DP": 1.2, "DN": 1.2, "TAIL": 2.4}

# figure name, P port, N port, terminal kind
RESISTANCES = [
    ("r_gate", "GP", "GN", "gate"),
    ("r_source", "SP", "SN", "diff"),
    ("r_drain", "DP", "DN", "diff"),
    ("r_tail", "TAIL", None, "diff"),
]
RF_PORTS = ["GP", "GN", "SP", "SN", "DP", "DN", "TAIL"]   # each lands on a pad of the top metal (review DR-34)
PAIRS = [("GP", "GN"), ("SP", "SN"), ("XP", "XN"), ("DP", "DN")]
WIRING_CAP_NETS = ["GP", "GN", "SP", "SN", "XP", "XN"]   # wiring capacitance printed (review DR-33)
GROUND_NAMES = {"VSS", "0", "GND", "VSUBS", "SUB", "SUB!", "SUBSTRATE", "VSUB"}


class DrawnError(Exception):
    """Something the measurement needs is missing: the check cannot run."""


# ---------------------------------------------------------------------------------------------------
# The kit's resistances

_KIT = {}


def itf_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrawnError("PDK_ROOT is not set: the kit's typical ITF gives every sheet and cut resistance")
    return os.path.join(root, *ITF)


def kit(path=None):
    """The kit's typical resistances from its ITF: {"rpsq": {conductor: ohm/sq}, "cut": {via: (ohm a cut,
    the cut's area in um^2)}}, for every metal, via and contact that the measurement uses."""
    path = path or itf_path()
    if path in _KIT:
        return _KIT[path]
    try:
        with open(path) as f:
            text = f.read()
    except OSError as err:
        raise DrawnError(f"cannot read the kit's ITF {path}: {err}")

    def fields(body):
        return {k.upper(): v for k, v in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", body)}

    rpsq, cut = {}, {}
    for name, body in re.findall(r"^\s*CONDUCTOR\s+(\w+)\s*\{([^}]*)\}", text, re.M):
        if "RPSQ" in fields(body):
            rpsq[name] = float(fields(body)["RPSQ"])
    for name, body in re.findall(r"^\s*VIA\s+(\w+)\s*\{([^}]*)\}", text, re.M):
        f = fields(body)
        if "RPV" in f and "AREA" in f:
            cut[name] = (float(f["RPV"]), float(f["AREA"]))
    for name in [m[0] for m in METALS] + ["GatPoly"]:
        if name not in rpsq:
            raise DrawnError(f"the kit's ITF {path} gives no RPSQ for {name}")
    for name in [v[0] for v in VIAS] + list(CONTACT_VIA.values()):
        if name not in cut:
            raise DrawnError(f"the kit's ITF {path} gives no RPV and AREA for {name}")
    _KIT[path] = {"rpsq": rpsq, "cut": cut}
    return _KIT[path]


# ---------------------------------------------------------------------------------------------------
# The layout

class Drawn:
    """The flat, merged shapes of every layer that the measurement reads, and the labels."""

    def __init__(self, layout, cell=None):
        self.layout = layout
        self.dbu = layout.dbu
        top = layout.cell(cell) if cell else layout.top_cell()
        if top is None:
            raise DrawnError(f"no cell {cell} in the layout")
        self.top = top
        self._regions = {}
        self.labels = []              # (text, (layer, datatype) of the metal, point in dbu)
        metal_layers = {m[1][0] for m in METALS}
        for li in layout.layer_indexes():
            info = layout.get_info(li)
            if info.layer in metal_layers and info.datatype in LABEL_DATATYPES:
                it = top.begin_shapes_rec(li)
                it.max_depth = 0          # the top cell's labels only: the PCells' own are no ports
                while not it.at_end():
                    shape = it.shape()
                    if shape.is_text():
                        point = it.trans() * shape.text.trans.disp
                        entry = (shape.text.string, (info.layer, 0), (point.x, point.y))
                        if entry not in self.labels:
                            self.labels.append(entry)
                    it.next()

    @classmethod
    def read(cls, path, cell=None):
        layout = kdb.Layout()
        try:
            layout.read(path)
        except RuntimeError as err:
            raise DrawnError(f"cannot read {path}: {err}")
        return cls(layout, cell)

    def has(self, layer):
        li = self.layout.find_layer(*layer)
        return li is not None and not self.region(layer).is_empty()

    def region(self, layer):
        if layer not in self._regions:
            li = self.layout.find_layer(*layer)
            if li is None:
                reg = kdb.Region()
            else:
                reg = kdb.Region(self.top.begin_shapes_rec(li))
                reg.merge()
            self._regions[layer] = reg
        return self._regions[layer]

    def um(self, value):
        return int(round(value / self.dbu))


def _polys_of(region):
    return [p for p in region.each()]


def port_label(drawn, name):
    """The port label `name`: (index into METALS of its layer, its point in dbu). One port, one label."""
    found = [lab for lab in drawn.labels if lab[0] == name]
    if not found:
        raise DrawnError(f"no label {name} on a metal layer of {drawn.top.name}")
    if len({(lab[1], lab[2]) for lab in found}) > 1:
        where = ", ".join(f"{lab[1][0]}/{lab[1][1]} at {lab[2]}" for lab in found)
        raise DrawnError(f"label {name} stands {len(found)} times ({where}): one port, one label")
    _, layer, point = found[0]
    return [m[1] for m in METALS].index(layer), point


def landing(drawn, name):
    """Where the lead of port `name` lands: a dict with midx (the metal's index), point (the label, dbu),
    region (the landing, equipotential), on_pad (bool) and text (what was found, for the echo line).

    The lead's landing is modelled as the whole landing pad at one potential: the pad is the labelled
    shape of a top metal (TopMetal2, or TopMetal1, the underpass layer that a coil's inner turn or centre
    tap leaves on), or, where the label carries a rectangle that Magic writes as a pin shape (134/2 on
    TopMetal2, 126/2 on TopMetal1), the part of that shape under the pin. It is a landing pad when it is
    one rectangle whose outer side lies within EDGE_UM of the core's outline (the bounding box of every
    drawn shape) with no other metal of its layer between them, so that a lead from off the core reaches
    it, and, on TopMetal1, with no TopMetal2 over it (the architecture: nothing of another net over a
    pad; TopMetal2 over a TopMetal1 pad would also take the lead's place). Anything else is off a landing
    pad: the label on a lower metal, a TopMetal1 pad under TopMetal2, a shape that is no rectangle, a pad
    inside the core. Off a pad, the landing is the labelled metal within PORT_HALF_UM of the label (a 1 um landing),
    and the text says so."""
    midx, point = port_label(drawn, name)
    layer = METALS[midx][1]
    probe = kdb.Region(kdb.Box(point[0] - 1, point[1] - 1, point[0] + 1, point[1] + 1))
    shape = drawn.region(layer).interacting(probe)
    if shape.is_empty():
        raise DrawnError(f"label {name} lies on no {METALS[midx][0]}")
    half = drawn.um(PORT_HALF_UM)
    near_label = shape & kdb.Region(kdb.Box(point[0] - half, point[1] - half, point[0] + half, point[1] + half))
    at = f"({point[0] * drawn.dbu:.3f}, {point[1] * drawn.dbu:.3f}) um"
    off = {"midx": midx, "point": point, "region": near_label, "on_pad": False}
    top = len(METALS) - 1
    if midx < top - 1:
        off["text"] = (f"off a landing pad: label on {METALS[midx][0]} at {at}, not on {METALS[top - 1][0]} "
                       f"or {METALS[top][0]}; measured from the label (its metal within {PORT_HALF_UM} um)")
        return off
    pins = drawn.region((layer[0], PIN_DATATYPE)).interacting(probe)
    pad = (shape & pins).merged() if not pins.is_empty() else shape
    if midx == top - 1 and not (drawn.region(METALS[top][1]) & pad).is_empty():
        off["text"] = (f"off a landing pad: label on {METALS[midx][0]} at {at}, a pad with {METALS[top][0]} "
                       f"over it; measured from the label (its metal within {PORT_HALF_UM} um)")
        return off
    top = midx
    polys = list(pad.each())
    if len(polys) != 1 or not polys[0].is_box():
        bb = pad.bbox()
        off["text"] = (f"off a landing pad: label at {at} on a {METALS[top][0]} shape of "
                       f"{bb.width() * drawn.dbu:.2f} x {bb.height() * drawn.dbu:.2f} um that is no rectangle "
                       f"(a pad is one rectangle, or a port label's rectangle, the pin shape {layer[0]}/"
                       f"{PIN_DATATYPE}); measured from the label (its metal within {PORT_HALF_UM} um)")
        return off
    pb, core = pad.bbox(), drawn.top.bbox()
    others = drawn.region(layer) - shape
    lanes = [("left", pb.left - core.left, kdb.Box(core.left, pb.bottom, pb.left, pb.top)),
             ("right", core.right - pb.right, kdb.Box(pb.right, pb.bottom, core.right, pb.top)),
             ("bottom", pb.bottom - core.bottom, kdb.Box(pb.left, core.bottom, pb.right, pb.bottom)),
             ("top", core.top - pb.top, kdb.Box(pb.left, pb.top, pb.right, core.top))]
    size = (f"{METALS[top][0]} {pb.width() * drawn.dbu:.2f} x {pb.height() * drawn.dbu:.2f} um at "
            f"({pb.left * drawn.dbu:.3f}, {pb.bottom * drawn.dbu:.3f}; {pb.right * drawn.dbu:.3f}, "
            f"{pb.top * drawn.dbu:.3f})")
    clear = [(gap, side) for side, gap, lane in lanes
             if gap <= drawn.um(EDGE_UM) and (gap <= 0 or (others & kdb.Region(lane)).is_empty())]
    if not clear:
        gap, side = min((gap, side) for side, gap, _ in lanes)
        off["text"] = (f"off a landing pad: {size} is {gap * drawn.dbu:.2f} um from the core's {side} edge "
                       f"(at most {EDGE_UM} um, with no other {METALS[top][0]} between); measured from the "
                       f"label (its metal within {PORT_HALF_UM} um)")
        return off
    gap, side = min(clear)
    return {"midx": midx, "point": point, "region": pad, "on_pad": True,
            "text": f"on a landing pad: {size}, {max(gap, 0) * drawn.dbu:.2f} um from the core's {side} edge; "
                    "the whole pad is the port (the lead lands on all of it)"}


def net_shapes(drawn, name):
    """Every metal, via and contact shape connected to the port labelled `name`.

    Returns (label layer index into METALS, label point in dbu, {metal index: Region},
    {via index: Region}, contacts Region)."""
    midx, point = port_label(drawn, name)
    probe = kdb.Region(kdb.Box(point[0] - 1, point[1] - 1, point[0] + 1, point[1] + 1))
    metals = {i: kdb.Region() for i in range(len(METALS))}
    metals[midx] = drawn.region(METALS[midx][1]).interacting(probe)
    if metals[midx].is_empty():
        raise DrawnError(f"label {name} lies on no {METALS[midx][0]}")
    vias = {i: kdb.Region() for i in range(len(VIAS))}
    while True:
        before = sum(r.count() for r in metals.values())
        for vi, (_, vlayer, lower) in enumerate(VIAS):
            cuts = drawn.region(vlayer)
            if cuts.is_empty():
                continue
            vias[vi] = cuts.overlapping(metals[lower]) + cuts.overlapping(metals[lower + 1])
            vias[vi].merge()
            metals[lower] = metals[lower] + drawn.region(METALS[lower][1]).overlapping(vias[vi])
            metals[lower].merge()
            metals[lower + 1] = metals[lower + 1] + drawn.region(METALS[lower + 1][1]).overlapping(vias[vi])
            metals[lower + 1].merge()
        if sum(r.count() for r in metals.values()) == before:
            break
    for vi, (_, vlayer, lower) in enumerate(VIAS):
        vias[vi] = drawn.region(vlayer).overlapping(metals[lower]).overlapping(metals[lower + 1])
    contacts = drawn.region(CONT).overlapping(metals[0])
    return midx, point, metals, vias, contacts


def terminals(drawn, contacts, kind):
    """The device terminals among a net's contacts: a list of (weight, [contact boxes], finger).

    kind "gate": contacts on GatPoly outside Activ; a terminal is one poly piece, weighted by the
    channels (GatPoly inside Activ) under it. kind "diff": contacts on Activ outside GatPoly; a terminal
    is one source/drain piece (Activ less GatPoly), weighted by the channels that it borders.
    finger (gate pieces of one channel only, else None) is finger_poly()'s account of the piece."""
    activ, poly = drawn.region(ACTIV), drawn.region(GATPOLY)
    channels = (poly & activ).merged()
    if kind == "gate":
        pieces = poly
        conts = contacts.overlapping(poly).not_interacting(activ)
    else:
        pieces = (activ - poly).merged()
        conts = contacts.overlapping(activ).not_overlapping(poly)
    result = []
    for piece in _polys_of(pieces.interacting(conts)):
        preg = kdb.Region(piece)
        if kind == "gate":
            under = channels.overlapping(preg)
            weight = under.count()
        else:
            weight = channels.interacting(preg).count()
        if weight == 0:
            continue
        boxes = [c.bbox() for c in conts.overlapping(preg).each()]
        finger = None
        if kind == "gate" and weight == 1:
            finger = finger_poly(drawn, preg, next(under.each()).bbox(), boxes)
        result.append((weight, boxes, finger))
    return result


def finger_poly(drawn, piece, channel, boxes):
    """One gate finger's poly between its contacts: {"side": [0 or 1 for each contact box: the channel's
    low or high end along the finger], "neck": [ohm, ohm] (the poly from the nearest contact's inner edge
    to the channel's edge at each end, slab by slab, GatPoly's RPSQ from the ITF), "channel": ohm (the
    poly over the channel, RPSQ x W / L)}."""
    rs = kit()["rpsq"]["GatPoly"]
    vertical = channel.height() >= channel.width()        # the finger runs along its width W
    lo_c, hi_c = (channel.bottom, channel.top) if vertical else (channel.left, channel.right)
    w_ch = channel.height() if vertical else channel.width()
    l_ch = channel.width() if vertical else channel.height()
    side = []
    for box in boxes:
        mid = box.center().y if vertical else box.center().x
        side.append(0 if mid < 0.5 * (lo_c + hi_c) else 1)
    neck = [0.0, 0.0]
    bb = piece.bbox()
    for end in (0, 1):
        mine = [b for b, sd in zip(boxes, side) if sd == end]
        if not mine:
            neck[end] = None
            continue
        if end == 0:
            edge = max((b.top if vertical else b.right) for b in mine)
            a0, a1 = edge, lo_c
        else:
            edge = min((b.bottom if vertical else b.left) for b in mine)
            a0, a1 = hi_c, edge
        if a1 <= a0:
            continue
        strip = kdb.Box(bb.left, a0, bb.right, a1) if vertical else kdb.Box(a0, bb.bottom, a1, bb.top)
        squares = 0.0
        mode = kdb.Polygon.TD_htrapezoids if vertical else kdb.Polygon.TD_vtrapezoids
        for poly in (piece & kdb.Region(strip)).each():
            for trap in poly.decompose_trapezoids(mode):
                pts = [(q.x, q.y) for q in trap.each_point()]
                along = [q[1] if vertical else q[0] for q in pts]
                across = [q[0] if vertical else q[1] for q in pts]
                lo, hi = min(along), max(along)
                if hi <= lo:
                    continue
                ends_lo = sorted(c for c, a in zip(across, along) if a == lo)
                ends_hi = sorted(c for c, a in zip(across, along) if a == hi)
                width = 0.5 * ((ends_lo[-1] - ends_lo[0]) + (ends_hi[-1] - ends_hi[0]))
                squares += (hi - lo) / max(width, 1)
        neck[end] = rs * squares
    return {"side": side, "neck": neck, "channel": rs * w_ch / l_ch}


# ---------------------------------------------------------------------------------------------------
# The resistor network

def _grid_lines(coords, max_step):
    """Sorted grid lines through every coordinate, no gap longer than max_step (dbu)."""
    base = np.unique(np.asarray(coords, dtype=np.int64))
    lines = [base[:1]]
    for a, b in zip(base[:-1], base[1:]):
        n = int(math.ceil((b - a) / max_step))
        if n > 1:
            lines.append(np.round(a + (b - a) * np.arange(1, n) / n).astype(np.int64))
        lines.append(np.array([b]))
    return np.unique(np.concatenate(lines))


def raster(region, xe, ye):
    """Boolean mask [ny, nx] of the grid cells (edges xe, ye) whose centres lie in the region."""
    xc = 0.5 * (xe[:-1] + xe[1:])
    yc = 0.5 * (ye[:-1] + ye[1:])
    mask = np.zeros((len(yc), len(xc)), dtype=bool)
    for poly in region.each():
        for trap in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            pts = [(p.x, p.y) for p in trap.each_point()]
            ys = [p[1] for p in pts]
            y0, y1 = min(ys), max(ys)
            if y1 <= y0:
                continue
            j0, j1 = np.searchsorted(yc, y0), np.searchsorted(yc, y1)
            if j1 <= j0:
                continue
            # left and right edges: the two non-horizontal sides
            bot = sorted(p[0] for p in pts if p[1] == y0)
            topx = sorted(p[0] for p in pts if p[1] == y1)
            xl0, xr0 = bot[0], bot[-1]
            xl1, xr1 = topx[0], topx[-1]
            if xl0 == xl1 and xr0 == xr1:
                i0, i1 = np.searchsorted(xc, xl0), np.searchsorted(xc, xr0)
                mask[j0:j1, i0:i1] = True
            else:
                for j in range(j0, j1):
                    t = (yc[j] - y0) / (y1 - y0)
                    xl = xl0 + t * (xl1 - xl0)
                    xr = xr0 + t * (xr1 - xr0)
                    i0, i1 = np.searchsorted(xc, xl), np.searchsorted(xc, xr)
                    mask[j, i0:i1] = True
    return mask


def _box_cells(box, xe, ye):
    """Index ranges of the grid cells whose centres lie in a box."""
    xc = 0.5 * (xe[:-1] + xe[1:])
    yc = 0.5 * (ye[:-1] + ye[1:])
    return (np.searchsorted(yc, box.bottom), np.searchsorted(yc, box.top),
            np.searchsorted(xc, box.left), np.searchsorted(xc, box.right))


def net_resistance(drawn, name, kind, contacts=True):
    """Resistance of the net labelled `name` from where its lead lands (landing()) to its device
    terminals, through the drawn metal and vias and, with `contacts`, each terminal's contacts.

    With contacts, a terminal is a node of its own (one finger's gate: its poly heads at both ends of the
    finger, the poly between them left to the model's gate term; one source/drain strip: its diffusion),
    joined to the Metal1 over each of its contacts by the contact's resistance (the ITF's Cont onto GatPoly
    or ContIntActiv onto Activ, scaled by the cut's area); without, the terminal is the Metal1 over its
    contacts, the current leaving them in equal shares.

    Returns a dict: eff (equal shares at every terminal), tied (every terminal tied), max (worst single
    terminal), terminals (count), fingers (sum of weights), nodes (network size), parts (the effective
    figure's share of each layer, via and contact: they add up to eff), contact (the contact's name, or
    None), cut_max (the largest current through one via cut, as a fraction of the port's current with
    equal shares), cut_where (that cut's via name and centre in um, None without cuts), cuts (how many),
    cont_max (the largest current through one contact, likewise, 0 without contacts), on_pad and landing
    (whether the port is on a landing pad, and what landing() found)."""
    land = landing(drawn, name)
    midx, _, metals, vias, conts = net_shapes(drawn, name)
    return _solve(drawn, name, kind, contacts, land, midx, metals, vias, conts)


def _solve(drawn, name, kind, with_contacts, land, midx, metals, vias, contacts):
    """net_resistance()'s network, built and solved."""
    res = kit()
    terms = terminals(drawn, contacts, kind)
    if not terms:
        raise DrawnError(f"net {name} reaches no device {'gate' if kind == 'gate' else 'source/drain'} contact")
    dbu = drawn.dbu
    port_region = land["region"]

    # one grid a layer, through the edges of that layer's shapes, of the vias that land on it, of the
    # landing (on the labelled layer) and of the contacts and their middles (on Metal1)
    step = drawn.um(MAX_CELL_UM)
    grids, ids = {}, {}
    count = 0
    for mi in range(len(METALS)):
        if metals[mi].is_empty():
            continue
        regs = [metals[mi]] + ([vias[mi - 1]] if mi > 0 else [contacts]) + ([vias[mi]] if mi < len(VIAS) else [])
        if mi == midx:
            regs.append(port_region)
        xs, ys = [], []
        for reg in regs:
            for poly in reg.each():
                for p in poly.each_point_hull():
                    xs.append(p.x)
                    ys.append(p.y)
        if mi == 0:
            for poly in contacts.each():      # two cells across each contact, for the current it takes
                xs.append(poly.bbox().center().x)
                ys.append(poly.bbox().center().y)
        xe, ye = _grid_lines(xs, step), _grid_lines(ys, step)
        mask = raster(metals[mi], xe, ye)
        idx = -np.ones(mask.shape, dtype=np.int64)
        n = int(mask.sum())
        idx[mask] = np.arange(count, count + n)
        count += n
        grids[mi], ids[mi] = (xe, ye, np.diff(xe) * dbu, np.diff(ye) * dbu), idx
    # links: (a, b, k, ha, hb, part); a metal link's conductance is k / (ha + hb), k = width / Rs and
    # ha, hb the two cells' half lengths; a via's or a contact's is k (ha = hb = 0 and not metal)
    links = []
    cname = CONTACT_VIA[kind] if with_contacts else None
    parts = [m[0] for m in METALS] + [v[0] for v in VIAS] + ([cname, "GatPoly"] if cname else [])

    cut_at = []     # each via cut's (name, centre in um), by its index in the links' cut column
    cont_at = []    # each contact's centre in um, by its index in the links' contact column

    def link(a, b, k, ha, hb, part, metal=True, cut=-1, cont=-1):
        n = len(a)
        links.append((a, b, k, np.broadcast_to(ha, (n,)), np.broadcast_to(hb, (n,)),
                      np.full(n, parts.index(part)), np.full(n, metal), np.full(n, cut), np.full(n, cont)))

    for mi, idx in ids.items():
        rs = res["rpsq"][METALS[mi][0]]
        _, _, dx, dy = grids[mi]
        # horizontal neighbours: half lengths dx_i/2 and dx_i+1/2, width dy_j
        a, b = idx[:, :-1], idx[:, 1:]
        ok = (a >= 0) & (b >= 0)
        k = np.broadcast_to(dy[:, None] / rs, a.shape)
        ha = np.broadcast_to(0.5 * dx[None, :-1], a.shape)
        hb = np.broadcast_to(0.5 * dx[None, 1:], a.shape)
        link(a[ok], b[ok], k[ok], ha[ok], hb[ok], METALS[mi][0])
        a, b = idx[:-1, :], idx[1:, :]
        ok = (a >= 0) & (b >= 0)
        k = np.broadcast_to(dx[None, :] / rs, a.shape)
        ha = np.broadcast_to(0.5 * dy[:-1, None], a.shape)
        hb = np.broadcast_to(0.5 * dy[1:, None], a.shape)
        link(a[ok], b[ok], k[ok], ha[ok], hb[ok], METALS[mi][0])
    for vi, (vname, _, lower) in enumerate(VIAS):
        if vias[vi].is_empty():
            continue
        rpv, cut = res["cut"][vname]
        xe, ye, dx, dy = grids[lower]
        uxe, uye = grids[lower + 1][:2]
        uxc, uyc = 0.5 * (uxe[:-1] + uxe[1:]), 0.5 * (uye[:-1] + uye[1:])
        for poly in vias[vi].each():
            # the lower layer's cells under the cut, each linked to the upper layer's cell over its middle
            j0, j1, i0, i1 = _box_cells(poly.bbox(), xe, ye)
            sub = raster(kdb.Region(poly), xe[i0:i1 + 1], ye[j0:j1 + 1])
            lo = ids[lower][j0:j1, i0:i1]
            xc = 0.5 * (xe[i0:i1] + xe[i0 + 1:i1 + 1])
            yc = 0.5 * (ye[j0:j1] + ye[j0 + 1:j1 + 1])
            ui = np.clip(np.searchsorted(uxe, xc) - 1, 0, len(uxc) - 1)
            uj = np.clip(np.searchsorted(uye, yc) - 1, 0, len(uyc) - 1)
            hi = ids[lower + 1][np.ix_(uj, ui)]
            ok = sub & (lo >= 0) & (hi >= 0)
            if not ok.any():
                raise DrawnError(f"{vname} cut at {poly.bbox()} of net {name} lies outside its metals")
            cell_area = dy[j0:j1, None] * dx[None, i0:i1]
            centre = poly.bbox().center()
            cut_at.append((vname, (centre.x * dbu, centre.y * dbu)))
            link(lo[ok], hi[ok], cell_area[ok] / (rpv * cut), 0.0, 0.0, vname, metal=False,
                 cut=len(cut_at) - 1)

    # the terminals: each contact's Metal1 cells (those whose centres lie in it) and their areas
    def under(box):
        xe, ye, dx, dy = grids[0]
        cj0, cj1, ci0, ci1 = _box_cells(box, xe, ye)
        cell = ids[0][cj0:cj1, ci0:ci1]
        cell_area = dy[cj0:cj1, None] * dx[None, ci0:ci1]
        ok = cell >= 0
        if not ok.any():
            raise DrawnError(f"contact at {box} of net {name} has no Metal1 over it")
        return cell[ok], cell_area[ok]

    sinks = []      # per terminal: (weight, node array, node shares summing to 1)
    selfs = []      # per terminal: the T's own term for the channel's poly (the model's), ohm
    ties = []       # per terminal: the nodes that the tied bound joins
    if with_contacts:
        # a node a terminal, joined to the Metal1 over each of its contacts through the contact. A gate
        # finger contacted at both ends is a T: each end's contacts meet at a head node, and each head
        # reaches the channel's middle, where the finger's current leaves, through its neck (the poly
        # from the contacts to the channel) and half the channel's poly. The T gives the two heads the
        # currents of the distributed finger for any two head potentials, so a current that crosses
        # from one head to the other is counted; its own term for the channel's poly (R/4 against the
        # distributed R/12) is left out, since the model carries the gate's distributed resistance.
        rpv, cut = res["cut"][cname]
        for weight, boxes, finger in terms:
            sides = sorted(set(finger["side"])) if finger else [0]
            heads = {sd: count + k for k, sd in enumerate(sides)}
            count += len(heads)
            for k, box in enumerate(boxes):
                cells, area = under(box)
                cont_at.append((box.center().x * dbu, box.center().y * dbu))
                node = heads[finger["side"][k] if finger else 0]
                link(cells, np.full(len(cells), node), area / (rpv * cut), 0.0, 0.0, cname, metal=False,
                     cont=len(cont_at) - 1)
            if finger:
                mid = count
                count += 1
                both = len(heads) == 2
                for sd, head in heads.items():
                    r_arm = finger["neck"][sd] + (0.5 * finger["channel"] if both else 0.0)
                    link(np.array([head]), np.array([mid]), np.array([1.0 / max(r_arm, 1e-9)]), 0.0, 0.0,
                         "GatPoly", metal=False)
                sinks.append((weight, np.array([mid]), np.array([1.0])))
                selfs.append(0.25 * finger["channel"] if both else 0.0)
            else:
                sinks.append((weight, np.array([heads[0]]), np.array([1.0])))
                selfs.append(0.0)
            ties.append(np.array(list(heads.values())))
    else:
        for weight, boxes, _ in terms:
            nodes, shares = [], []
            for box in boxes:
                cells, area = under(box)
                nodes.append(cells)
                shares.append(area / area.sum() / len(boxes))
            sinks.append((weight, np.concatenate(nodes), np.concatenate(shares)))
            selfs.append(0.0)
            ties.append(sinks[-1][1])
    a, b, kc, ha, hb, kind_of, is_metal, cut_of, cont_of = (np.concatenate(c) for c in zip(*links))

    def conductance(ideal):
        """Each link's conductance, an ideal (equipotential) cell contributing no length of its own:
        the port's or a tied terminal's potential sits at its edge."""
        la = np.where(ideal[a], 0.0, ha)
        lb = np.where(ideal[b], 0.0, hb)
        return np.where(is_metal, kc / np.maximum(la + lb, 1e-9), kc)

    def laplacian(g, index, n):
        """The conductance matrix of the unknowns index >= 0 (several nodes may share an index: tied);
        index -1 is ground."""
        ia, ib = index[a], index[b]
        valid = ia != ib
        diag = np.zeros(n)
        m = valid & (ia >= 0)
        np.add.at(diag, ia[m], g[m])
        m = valid & (ib >= 0)
        np.add.at(diag, ib[m], g[m])
        off = valid & (ia >= 0) & (ib >= 0)
        upper = sp.coo_matrix((-g[off], (ia[off], ib[off])), shape=(n, n))
        return (upper + upper.T + sp.diags(diag)).tocsc()

    # the port: every cell of the landing, at one potential
    xe, ye = grids[midx][:2]
    port = ids[midx][raster(port_region, xe, ye) & (ids[midx] >= 0)]
    if port.size == 0:
        raise DrawnError(f"no {METALS[midx][0]} of {name} at its landing")

    # what the port reaches
    graph = sp.coo_matrix((np.ones(len(a)), (a, b)), shape=(count, count))
    _, comp = csgraph.connected_components(graph, directed=False)
    reach = comp == comp[port[0]]
    if not reach[port].all():
        raise DrawnError(f"the port of {name} is split")
    for _, nodes, _ in sinks:
        if not reach[nodes].all():
            raise DrawnError(f"a terminal of {name} is not reached from its port by the drawn metal")
    is_port = np.zeros(count, dtype=bool)
    is_port[port] = True
    keep = reach & ~is_port
    order = -np.ones(count, dtype=np.int64)
    order[keep] = np.arange(int(keep.sum()))
    g = conductance(is_port)
    lap = laplacian(g, order, int(keep.sum()))
    lu = spla.splu(lap)

    def rhs(nodes, shares, scale=1.0):
        vec = np.zeros(lap.shape[0])
        np.add.at(vec, order[nodes], shares * scale)
        return vec

    total = float(sum(w for w, _, _ in sinks))
    b_eff = np.zeros(lap.shape[0])
    for weight, nodes, shares in sinks:
        b_eff += rhs(nodes, shares, weight / total)
    v_keep = lu.solve(b_eff)
    r_eff = float(b_eff @ v_keep)
    # where the effective figure's power is dissipated, layer by layer, via by via and in the contacts
    volts = np.zeros(count)
    volts[keep] = v_keep
    power = g * (volts[a] - volts[b]) ** 2
    self_eff = float(sum((w / total) ** 2 * r for (w, _, _), r in zip(sinks, selfs)))
    r_eff -= self_eff
    share = {}
    for k, part in enumerate(parts):
        watts = float(power[kind_of == k].sum()) - (self_eff if part == "GatPoly" else 0.0)
        if watts > 1e-12:
            share[part] = watts
    # the current through each via cut (lower to upper layer) and each contact for 1 A into the port
    flow = g * (volts[a] - volts[b])
    cut_max, cut_where = 0.0, None
    if cut_at:
        on_cut = cut_of >= 0
        per_cut = np.abs(np.bincount(cut_of[on_cut], weights=flow[on_cut], minlength=len(cut_at)))
        worst = int(np.argmax(per_cut))
        cut_max, cut_where = float(per_cut[worst]), cut_at[worst]
    cont_max = 0.0
    if cont_at:
        on_cont = cont_of >= 0
        cont_max = float(np.max(np.abs(np.bincount(cont_of[on_cont], weights=flow[on_cont],
                                                   minlength=len(cont_at)))))

    # worst single terminal, in batches
    r_max = 0.0
    batch = 32
    for k in range(0, len(sinks), batch):
        chunk = sinks[k:k + batch]
        mat = np.column_stack([rhs(nodes, shares) for _, nodes, shares in chunk])
        sol = lu.solve(mat)
        r_max = max(r_max, float(np.max(np.sum(mat * sol, axis=0) - np.array(selfs[k:k + batch]))))

    # every terminal tied: the terminals' nodes, a gate finger's two heads (the poly left out; without
    # contacts, the contacts' cells, their potential at their edges), become one node
    tied = np.zeros(count, dtype=bool)
    for nodes in ties:
        tied[nodes] = True
    tied &= ~is_port
    rest = keep & ~tied
    index = -np.ones(count, dtype=np.int64)
    index[rest] = np.arange(int(rest.sum()))
    super_node = int(rest.sum())
    index[tied] = super_node
    lap_t = laplacian(conductance(is_port | tied), index, super_node + 1)
    unit = np.zeros(super_node + 1)
    unit[super_node] = 1.0
    r_tied = float(spla.splu(lap_t).solve(unit)[super_node])
    return {"eff": r_eff, "tied": r_tied, "max": r_max, "terminals": len(sinks),
            "fingers": int(total), "nodes": int(keep.sum()), "parts": share, "contact": cname,
            "cut_max": cut_max, "cut_where": cut_where, "cuts": len(cut_at), "cont_max": cont_max,
            "contacts": len(cont_at), "on_pad": land["on_pad"], "landing": land["text"]}


# ---------------------------------------------------------------------------------------------------
# Substrate ties

def tie_distance(drawn, step_um=TIE_STEP_UM):
    """Largest distance (um) from any NMOS active to its nearest contacted p+ tie, on a raster of step_um.

    Returns (distance, {threshold um: NMOS area beyond it, um^2})."""
    from scipy import ndimage
    for layer in (ACTIV, PSD, CONT):
        if not drawn.has(layer):
            raise DrawnError(f"layer {layer[0]}/{layer[1]} is absent: no NMOS active or no tie")
    activ, nwell, psd = drawn.region(ACTIV), drawn.region(NWELL), drawn.region(PSD)
    outside = activ - nwell
    nmos = (outside - psd).merged()
    ties = (outside & psd).merged().interacting(drawn.region(CONT))
    if nmos.is_empty():
        raise DrawnError("no NMOS active (Activ outside NWell and pSD)")
    if ties.is_empty():
        raise DrawnError("no contacted p+ tie (Activ under pSD outside NWell)")
    box = nmos.bbox() + ties.bbox()
    step = drawn.um(step_um)
    xe = np.arange(box.left - step, box.right + 2 * step, step, dtype=np.int64)
    ye = np.arange(box.bottom - step, box.top + 2 * step, step, dtype=np.int64)
    m_nmos = raster(nmos, xe, ye)
    m_tie = raster(ties, xe, ye)
    if not m_tie.any() or not m_nmos.any():
        raise DrawnError("the tie raster is empty: step too coarse")
    dist = ndimage.distance_transform_edt(~m_tie) * step_um
    far = dist[m_nmos]
    beyond = {t: float((far > t).sum() * step_um ** 2) for t in (10, 15, 20)}
    return float(far.max()), beyond


# ---------------------------------------------------------------------------------------------------
# P/N coupling from the extracted netlist

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "a": 1e-18}


def spice_number(text):
    found = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * _SUFFIX.get(found.group(2) or "", 1.0)


def cell_lines(path, cell="lna_core"):
    """The element lines of the subcircuit `cell` (the top level if the file has no such subcircuit), each
    as its list of words, continuation lines joined and nested subcircuits left out."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as err:
        raise DrawnError(f"cannot read {path}: {err}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    has_cell = any(re.match(rf"\.subckt\s+{re.escape(cell)}\s", ln.strip(), re.I) for ln in lines)
    inside = not has_cell
    depth = 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if has_cell and words[1].lower() == cell.lower():
                inside = True
            elif inside:
                depth += 1
            continue
        if head == ".ends":
            if depth:
                depth -= 1
            elif has_cell and inside:
                inside = False
            continue
        if inside and not depth:
            yield words


def read_caps(path, cell="lna_core"):
    """Capacitance (F) between each pair of nets: {frozenset({a, b}): C}, names upper case, the grounds
    (VSS, substrate) as VSS. Reads the subcircuit `cell` if the file has one, else the top level;
    capacitors between the same two nets add up."""
    caps = {}
    for words in cell_lines(path, cell):
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        nets = []
        for w in words[1:3]:
            n = w.upper()
            nets.append("VSS" if n in GROUND_NAMES else n)
        value = None
        for w in words[3:]:
            if "=" in w:
                k, v = w.split("=", 1)
                if k.lower() in ("c", "value"):
                    value = spice_number(v)
                    break
            else:
                value = spice_number(w)
                break
        if value is None:
            raise DrawnError(f"capacitor without a value: {' '.join(words)}")
        if nets[0] == nets[1]:
            continue
        key = frozenset(nets)
        caps[key] = caps.get(key, 0.0) + value
    if not caps:
        raise DrawnError(f"no capacitor in {path}")
    return caps


def device_terminals(path, net, kind, cell="lna_core"):
    """How many MOS gates (kind "gate") or drain and source sides (kind "diff") of the extracted netlist's
    subcircuit `cell` sit on `net`: the count that the GDS's fingers should equal."""
    count = 0
    for words in cell_lines(path, cell):
        if words[0][0].lower() in "xm" and len(words) > 5 and "mos" in words[5].lower():
            d, g, src = (w.upper() for w in words[1:4])
            count += (g == net) if kind == "gate" else (d == net) + (src == net)
    return count


def pn_differences(caps):
    """Every |C(P,x) - C(N,x')| in fF with the two couplings named, largest first: [(value, text)]."""
    nets = set().union(*caps)
    for p, n in PAIRS:
        for net in (p, n):
            if net not in nets:
                raise DrawnError(f"net {net} has no capacitor in the extracted netlist")
    mirror = {}
    for p, n in PAIRS:
        mirror[p], mirror[n] = n, p
    found = {}
    for p, n in PAIRS:
        for x in sorted(nets - {p, n}):
            xm = mirror.get(x, x)
            cp = caps.get(frozenset((p, x)), 0.0) * 1e15
            cn = caps.get(frozenset((n, xm)), 0.0) * 1e15
            a, b = (f"{p}-{x}", cp), (f"{n}-{xm}", cn)
            big, small = (a, b) if cp >= cn else (b, a)
            key = frozenset((frozenset((p, x)), frozenset((n, xm))))   # GP-SP/GN-SN is SP-GP/SN-GN
            found.setdefault(key, (abs(cp - cn), f"{big[0]} {big[1]:.3f} fF against {small[0]} {small[1]:.3f} fF"))
    return sorted(found.values(), key=lambda item: -item[0])


def pn_coupling(caps):
    """Largest |C(P,x) - C(N,x')| in fF, with the two couplings named: (value, text)."""
    return pn_differences(caps)[0]


# ---------------------------------------------------------------------------------------------------

def wiring_capacitance(caps, net, count=5):
    """The wiring capacitance on `net` (fF, every capacitor of the extracted netlist on it, ground
    included) and its `count` largest neighbours, largest first: (total, [(net, fF)])."""
    mine = [(next(iter(key - {net})), value * 1e15) for key, value in caps.items() if net in key]
    if not mine:
        raise DrawnError(f"net {net} has no capacitor in the extracted netlist")
    mine.sort(key=lambda item: -item[1])
    return sum(v for _, v in mine), mine[:count]


def measure(gds, netlist, cell="lna_core"):
    """Every figure: a list of (name, value) and a list of echo lines."""
    drawn = Drawn.read(gds, cell)
    for layer in REQUIRED:
        if not drawn.has(layer):
            raise DrawnError(f"layer {layer[0]}/{layer[1]} is absent from {gds}")
    figures, notes, cuts = [], [], []
    landed = {}
    for fig, pname, nname, kind in RESISTANCES:
        sides = [(s, net_resistance(drawn, s, kind)) for s in (pname, nname) if s]
        for s, r in sides:
            landed[s] = r
            in_netlist = device_terminals(netlist, s, kind, cell)
            if in_netlist != r["fingers"]:
                notes.append(f"{fig}: note: {s} has {r['fingers']} finger terminals in the GDS and "
                             f"{in_netlist} device terminals in the extracted netlist")
            cont = r["parts"].get(r["contact"], 0.0)
            gpoly = r["parts"].get("GatPoly", 0.0)
            poly = f", gate poly {gpoly:.3f} (necks, and current between a finger's heads)" if kind == "gate" else ""
            notes.append(f"{fig}: {s} effective {r['eff']:.3f} ohm: metal and vias {r['eff'] - cont - gpoly:.3f}, "
                         f"contacts {cont:.3f} ({r['contacts']} {r['contact']}){poly}; tied {r['tied']:.3f}, worst terminal "
                         f"{r['max']:.3f} ohm ({r['terminals']} terminals, {r['fingers']} fingers, "
                         f"{r['nodes']} nodes); effective by part: "
                         + ", ".join(f"{k} {v:.3f}" for k, v in r["parts"].items()))
        figures.append((f"{fig}_ohm", max(r["eff"] for _, r in sides)))
        figures.append((f"{fig}_tied_ohm", max(r["tied"] for _, r in sides)))
        figures.append((f"{fig}_max_ohm", max(r["max"] for _, r in sides)))
        if nname:
            for s, r in sides:
                figures.append((f"{fig}_{s.lower()}_ohm", r["eff"]))
        if fig == "r_gate":
            effs = [r["eff"] for _, r in sides]
            figures.append(("r_gate_pn_pct", 100.0 * abs(effs[0] - effs[1]) / min(effs)))
            wires = [r["eff"] - r["parts"].get(r["contact"], 0.0) - r["parts"].get("GatPoly", 0.0) for _, r in sides]
            figures.append(("r_gate_wiring_pn_pct", 100.0 * abs(wires[0] - wires[1]) / min(wires)))
            notes.append(f"r_gate_pn: {pname} {effs[0]:.3f} against {nname} {effs[1]:.3f} ohm, "
                         f"{100.0 * abs(effs[0] - effs[1]) / min(effs):.2f} %; their metal and vias alone "
                         f"{wires[0]:.3f} against {wires[1]:.3f} ohm, "
                         f"{100.0 * abs(wires[0] - wires[1]) / min(wires):.2f} %")
        for s, r in sides:
            if s in DC_MA:
                amps = r["cut_max"] * DC_MA[s]
                cuts.append(amps)
                if r["cut_where"] is None:
                    notes.append(f"i_cut: {s} has no via cut")
                else:
                    vname, (x, y) = r["cut_where"]
                    notes.append(f"i_cut: {s} {amps:.4f} mA through its worst cut, {vname} at ({x:.3f}, {y:.3f}) "
                                 f"um, of {r['cuts']} cuts ({DC_MA[s]} mA into {s}, equal shares at every finger); "
                                 f"{r['cont_max'] * DC_MA[s]:.4f} mA through its worst contact")
    figures.append(("i_cut_max_ma", max(cuts)))
    off = 0
    for s in RF_PORTS:
        notes.append(f"landing: {s} {landed[s]['landing']}")
        off += not landed[s]["on_pad"]
    figures.append(("rf_ports_off_pad", off))
    dist, beyond = tie_distance(drawn)
    figures.append(("tie_distance_um", dist))
    notes.append("tie_distance: NMOS active beyond 10 / 15 / 20 um of a p+ tie: "
                 + " / ".join(f"{beyond[t]:.1f}" for t in (10, 15, 20)) + f" um^2 ({TIE_STEP_UM} um raster)")
    caps = read_caps(netlist, cell)
    diffs = pn_differences(caps)
    figures.append(("pn_coupling_ff", diffs[0][0]))
    notes.append(f"pn_coupling_net: {diffs[0][1]}")
    for value, text in diffs[1:5]:
        notes.append(f"pn_coupling_next: {text} (differ by {value:.3f} fF)")
    for net in WIRING_CAP_NETS:
        total, near = wiring_capacitance(caps, net)
        figures.append((f"c_wiring_{net.lower()}_ff", total))
        notes.append(f"c_wiring: {net} {total:.2f} fF in all; largest: "
                     + ", ".join(f"{other} {value:.2f}" for other, value in near))
    return figures, notes


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1])
        return 2
    try:
        figures, notes = measure(argv[1], argv[2])
    except DrawnError as err:
        print(f"drawn: {err}")
        return 1
    print("drawn: the r_* rows take the effective resistance (equal shares at every device terminal); "
          "_tied is its lower bound, _max the worst single terminal")
    for line in notes:
        print(line)
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
