"""Known answers for layout/drawn.py (the drawn bench): wiring resistance, tie distance, P/N coupling.

Each layout is drawn here with KLayout's Python module at run time (no GDS is committed), on the kit's
layer numbers. Wiring: a line of width W and length L is Rs x L/W; a contact that takes the current
evenly over its length d adds Rs x d/(3W) (the current falls linearly across it), and a contact tied to
the other terminals adds nothing past its near edge; the port is the labelled metal within 0.5 um of the
label, so a line starts 0.5 um past a label at its end. A right-angle bend of a line of one width counts
0.559 squares for its corner square (the conformal-map result for an L of equal arms). A via cut of
area A is 9 ohm x 0.0361/A (the kit's typical ITF). Two arms from a port in the middle, with R1 and R2:
all terminals tied R1 R2/(R1 + R2), equal shares (R1 + R2)/4, worst single terminal max(R1, R2).
The wiring-only cases pass contacts=False; the contact cases add the kit's 15 ohm (gate) or 17 ohm
(active) a 0.16 um contact, n in parallel R/n, and a gate's poly neck slab by slab at 7.0 ohm/sq. The
edge port is a TopMetal2 pad at the core's edge, the whole pad one potential, with its via stack summed.
"""
import importlib.util
import os
import re
from pathlib import Path

for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):   # stay on one core
    os.environ.setdefault(_var, "1")

import klayout.db as kdb  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("drawn", ROOT / "layout" / "drawn.py")
drawn = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(drawn)

RS1, RS2 = 0.110, 0.088
TOL = 0.01          # relative: the raster's cells are at most 0.2 um, every drawn edge on a grid line


class Sketch:
    """A layout in um on the kit's layers."""

    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("lna_core")

    def box(self, layer, x0, y0, x1, y1):
        li = self.layout.layer(*layer)
        self.cell.shapes(li).insert(kdb.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        li = self.layout.layer(layer[0], 25)
        self.cell.shapes(li).insert(kdb.DText(text, x, y))

    def gate_contact(self, x0, y0, x1, y1):
        """A contact on a poly head, the poly running down across an active area (one channel)."""
        self.box(drawn.CONT, x0, y0, x1, y1)
        self.box(drawn.GATPOLY, x0 - 0.07, y0 - 3.0, x1 + 0.07, y1 + 0.07)
        self.box(drawn.ACTIV, x0 - 1.0, y0 - 2.5, x1 + 1.0, y0 - 1.5)

    def diff_contact(self, x0, y0, x1, y1, fingers=1):
        """A contact on a source/drain strip bordered by `fingers` (1 or 2) gates across its active."""
        self.box(drawn.CONT, x0, y0, x1, y1)
        self.box(drawn.ACTIV, x0 - 0.5, y0 - 0.3, x1 + 0.5, y1 + 0.3)
        self.box(drawn.GATPOLY, x1 + 0.1, y0 - 0.5, x1 + 0.23, y1 + 0.5)
        if fingers == 2:
            self.box(drawn.GATPOLY, x0 - 0.23, y0 - 0.5, x0 - 0.1, y1 + 0.5)

    def drawn(self):
        return drawn.Drawn(self.layout)


def near(value, expected, tol=TOL):
    return abs(value - expected) <= tol * abs(expected)


# ---- wiring resistance ------------------------------------------------------------------------------

def test_straight_bar():
    """Metal1, 0.2 um wide, 20 um from the label to the end; the contact is the last 0.2 um."""
    w, length, d = 0.2, 20.0, 0.2
    s = Sketch()
    s.box(drawn.METALS[0][1], 0, 0, length, w)
    s.label(drawn.METALS[0][1], "GP", 0, w / 2)
    s.gate_contact(length - d, 0, length, w)
    r = drawn.net_resistance(s.drawn(), "GP", "gate", contacts=False)
    line = RS1 * (length - 0.5 - d) / w
    assert near(r["tied"], line)
    assert near(r["eff"], line + RS1 * d / (3 * w))
    assert near(r["max"], r["eff"])
    assert r["terminals"] == 1 and r["fingers"] == 1


def test_two_layers_one_via():
    """Metal2 10 um from the label, one 0.2 um via cut, Metal1 10 um on to the contact."""
    w, d = 0.2, 0.2
    s = Sketch()
    s.box(drawn.METALS[1][1], 0, 0, 10.2, w)
    s.label(drawn.METALS[1][1], "SP", 0, w / 2)
    s.box(drawn.VIAS[0][1], 10.0, 0, 10.2, w)
    s.box(drawn.METALS[0][1], 10.0, 0, 20.2, w)
    s.diff_contact(20.2 - d, 0, 20.2, w)
    r = drawn.net_resistance(s.drawn(), "SP", "diff", contacts=False)
    via = 9.0 * 0.0361 / (w * w)
    # the via's middle is where the current changes layer
    expected = RS2 * (10.1 - 0.5) / w + via + RS1 * (20.2 - d - 10.1) / w
    assert near(r["tied"], expected)
    assert near(r["eff"], expected + RS1 * d / (3 * w))


def test_via_stack():
    """One cut of every via from TopMetal2 down to Metal1, stacked: the sum of the ITF's via resistances."""
    s = Sketch()
    cuts = [(0.19, 0.19)] * 4 + [(0.42, 0.42), (0.9, 0.9)]
    for (vname, vlayer, lower), (cw, ch) in zip(drawn.VIAS, cuts):
        s.box(vlayer, -cw / 2, -ch / 2, cw / 2, ch / 2)
        s.box(drawn.METALS[lower][1], -cw / 2, -ch / 2, cw / 2, ch / 2)
        s.box(drawn.METALS[lower + 1][1], -cw / 2, -ch / 2, cw / 2, ch / 2)
    s.label(drawn.METALS[6][1], "TAIL", 0, 0)
    s.diff_contact(-0.08, -0.08, 0.08, 0.08)
    r = drawn.net_resistance(s.drawn(), "TAIL", "diff", contacts=False)
    expected = 4 * 9.0 + 2.2 + 1.1
    assert near(r["tied"], expected, 0.005)
    assert set(r["parts"]) >= {v[0] for v in drawn.VIAS}


def test_l_shape():
    """A 1 um wide Metal1 L, arms 10 um (outer lengths), the contact across the end of the second arm."""
    w, a, b, d = 1.0, 10.0, 10.0, 0.2
    s = Sketch()
    s.box(drawn.METALS[0][1], 0, 0, a, w)
    s.box(drawn.METALS[0][1], a - w, 0, a, b)
    s.label(drawn.METALS[0][1], "GN", 0, w / 2)
    s.gate_contact(a - w, b - d, a, b)
    r = drawn.net_resistance(s.drawn(), "GN", "gate", contacts=False)
    squares = (a - w - 0.5) / w + 0.559 + (b - w - d) / w
    assert near(r["tied"], RS1 * squares, 0.005)
    # one square more for the corner would be 5 % off: the test tells the bend from a naive count
    assert not near(r["tied"], RS1 * (squares + 0.441), 0.005)


def test_two_terminals_in_parallel():
    """The port in the middle of a 0.2 um line, a contact at each end, arms of 6 and 12 um."""
    w, d, l1, l2 = 0.2, 0.2, 6.0, 12.0
    s = Sketch()
    s.box(drawn.METALS[0][1], -l1, 0, l2, w)
    s.label(drawn.METALS[0][1], "DP", 0, w / 2)
    s.diff_contact(-l1, 0, -l1 + d, w)
    s.diff_contact(l2 - d, 0, l2, w)
    r = drawn.net_resistance(s.drawn(), "DP", "diff", contacts=False)
    r1t, r2t = (RS1 * (lg - 0.5 - d) / w for lg in (l1, l2))
    r1, r2 = (rt + RS1 * d / (3 * w) for rt in (r1t, r2t))
    assert near(r["tied"], r1t * r2t / (r1t + r2t))
    assert near(r["eff"], (r1 + r2) / 4)
    assert near(r["max"], max(r1, r2))
    assert r["tied"] <= r["eff"] <= r["max"]


def test_shared_strip_takes_two_shares():
    """As above, but the far contact's strip is shared by two fingers: 2/3 of the current goes there."""
    w, d, l1, l2 = 0.2, 0.2, 6.0, 12.0
    s = Sketch()
    s.box(drawn.METALS[0][1], -l1, 0, l2, w)
    s.label(drawn.METALS[0][1], "DN", 0, w / 2)
    s.diff_contact(-l1, 0, -l1 + d, w, fingers=1)
    s.diff_contact(l2 - d, 0, l2, w, fingers=2)
    r = drawn.net_resistance(s.drawn(), "DN", "diff", contacts=False)
    r1, r2 = (RS1 * (lg - 0.5 - d + d / 3) / w for lg in (l1, l2))
    assert r["fingers"] == 3
    assert near(r["eff"], r1 / 9 + r2 * 4 / 9)


def test_current_through_a_cut():
    """Metal2 0.6 um wide with the port in the middle; at the left end one Via1 cut down to a strip shared by
    two fingers, at the right end two cuts side by side down to a strip of one finger. With equal shares at
    every finger the left cut carries 2/3 of the current whatever the wiring's resistance, and each right
    cut 1/6 (mirror symmetry across the line)."""
    s = Sketch()
    s.box(drawn.METALS[1][1], -6.0, 0, 12.0, 0.6)
    s.label(drawn.METALS[1][1], "DP", 0, 0.3)
    s.box(drawn.VIAS[0][1], -5.9, 0.205, -5.71, 0.395)
    s.box(drawn.METALS[0][1], -6.0, 0, -4.0, 0.6)
    s.diff_contact(-4.2, 0, -4.0, 0.6, fingers=2)
    for y0 in (0.05, 0.36):
        s.box(drawn.VIAS[0][1], 11.7, y0, 11.89, y0 + 0.19)
    s.box(drawn.METALS[0][1], 11.5, 0, 14.0, 0.6)
    s.diff_contact(13.8, 0, 14.0, 0.6, fingers=1)
    r = drawn.net_resistance(s.drawn(), "DP", "diff", contacts=False)
    assert r["cuts"] == 3 and r["fingers"] == 3
    assert abs(r["cut_max"] - 2.0 / 3.0) <= 1e-6
    vname, (x, y) = r["cut_where"]
    assert vname == "Via1" and abs(x + 5.805) <= 1e-3 and abs(y - 0.3) <= 1e-3


def test_via_array():
    """n Via1 cuts in parallel: Metal2 4 x 0.4 um wide from the label, a row of 4 cuts (0.19 um, one in the
    middle of each 0.4 um strip) across it at x 10.005..10.195, Metal1 on to a contact across the end.
    Each strip is alike, so each cut carries 1/4: the array is 9 ohm/4 = 2.25 ohm (one cut would be 9)."""
    n, pitch, d = 4, 0.4, 0.2
    w = n * pitch
    s = Sketch()
    s.box(drawn.METALS[1][1], 0, 0, 10.2, w)
    s.label(drawn.METALS[1][1], "SP", 0, w / 2)
    for k in range(n):
        yc = (k + 0.5) * pitch
        s.box(drawn.VIAS[0][1], 10.005, yc - 0.095, 10.195, yc + 0.095)
    s.box(drawn.METALS[0][1], 10.0, 0, 20.2, w)
    s.diff_contact(20.2 - d, 0, 20.2, w)
    r = drawn.net_resistance(s.drawn(), "SP", "diff", contacts=False)
    expected = RS2 * (10.1 - 0.5) / w + 9.0 / n + RS1 * (20.2 - d - 10.1) / w    # 0.528 + 2.25 + 0.681
    assert r["cuts"] == n
    assert near(r["tied"], expected)
    assert near(r["parts"]["Via1"], 9.0 / n)
    assert abs(r["cut_max"] - 1.0 / n) <= 0.01


def gate_finger(s, x0, w_ch=2.0, l_ch=0.13):
    """One gate finger as the kit draws a pair finger: a vertical channel of W = w_ch and L = l_ch at
    x0 .. x0 + l_ch, y 0 .. w_ch, the poly 0.07 um on past it at each end into a 0.3 x 0.3 um head with a
    0.16 um contact in its middle. Returns the two contacts' middles (bottom, top)."""
    xc = x0 + l_ch / 2
    s.box(drawn.ACTIV, x0 - 0.5, 0, x0 + l_ch + 0.5, w_ch)
    s.box(drawn.GATPOLY, x0, -0.07, x0 + l_ch, w_ch + 0.07)
    s.box(drawn.GATPOLY, xc - 0.15, -0.37, xc + 0.15, -0.07)
    s.box(drawn.GATPOLY, xc - 0.15, w_ch + 0.07, xc + 0.15, w_ch + 0.37)
    s.box(drawn.CONT, xc - 0.08, -0.30, xc + 0.08, -0.14)
    s.box(drawn.CONT, xc - 0.08, w_ch + 0.14, xc + 0.08, w_ch + 0.30)
    return (xc, -0.22), (xc, w_ch + 0.22)


# A finger's neck: from the contact's inner edge to the channel, 0.07 um of the 0.3 um head (0.233 sq)
# and 0.07 um of the 0.13 um poly (0.538 sq): 0.772 sq x 7.0 ohm/sq = 5.403 ohm at each end.
NECK = 7.0 * (0.07 / 0.3 + 0.07 / 0.13)


def test_gate_contacts_at_both_ends():
    """A finger whose two heads are fed alike: Metal1 from the label (x -3) along y 1.0 to a spine at
    x -2.2 .. -2.0, and from the spine an arm to each head's contact (the two arms mirror each other about
    y 1.0, so the heads sit at one potential and no current crosses the finger). Over the wiring alone
    (contacts=False: the current leaving the two contacts' Metal1 in equal shares) the contacts add each
    end's contact and neck, two in parallel: (15 + 5.403)/2 = 10.201 ohm; Cont takes 7.5 of it. The
    channel's own poly (7 x 2/0.13 = 107.7 ohm, R/12 = 9.0) is the model's and stays out."""
    s = Sketch()
    (xb, yb), (xt, yt) = gate_finger(s, 1.0)
    s.box(drawn.METALS[0][1], -3.0, 0.9, -2.0, 1.1)                  # the label's stub
    s.box(drawn.METALS[0][1], -2.2, yb - 0.1, -2.0, yt + 0.1)        # the spine
    s.box(drawn.METALS[0][1], -2.2, yb - 0.1, xb + 0.1, yb + 0.1)    # the arms
    s.box(drawn.METALS[0][1], -2.2, yt - 0.1, xt + 0.1, yt + 0.1)
    s.label(drawn.METALS[0][1], "GP", -3.0, 1.0)
    wiring = drawn.net_resistance(s.drawn(), "GP", "gate", contacts=False)
    r = drawn.net_resistance(s.drawn(), "GP", "gate")
    assert r["contacts"] == 2 and r["fingers"] == 1
    assert near(r["eff"] - wiring["eff"], (15.0 + NECK) / 2)
    assert near(r["parts"]["Cont"], 7.5)
    assert near(r["parts"]["GatPoly"], NECK / 2)
    assert near(r["tied"] - wiring["tied"], 7.5)                     # heads tied: the contacts alone
    assert r["tied"] <= r["eff"] <= r["max"]


def test_gate_heads_at_two_potentials():
    """A finger of W 20 um fed at its two ends from different potentials: the label on the bottom
    contact's Metal1 (so that contact is in the port), a 0.2 um Metal1 line from there up to the top
    contact. The channel's poly R = 7.0 x 20/0.13 = 1076.9 ohm joins the two heads, and the current splits
    as a distributed finger's would. The T: from the channel's middle, R/2 + a to the bottom (a = 15 +
    5.403 ohm, contact and neck) and R/2 + a + m to the top, m the line from the port's edge (0.5 um above
    the label) to the top contact, 19.86 um = 99.3 squares, plus a third of the contact's 0.16 um:
    m = 0.11 x (99.3 + 0.267) = 10.952 ohm. R_eff = the two in parallel less the model's R/4:
    538.46 + 20.40 = 558.87 and 569.82 in parallel, 282.15, less 269.23: 12.92 ohm. A gate taken as one
    node (no poly) would give a(a + m)/(2a + m) = 12.37 ohm, equal shares at the two contacts a/2 + m/2 =
    15.68 ohm. With the heads tied (the lower bound) the two contacts, one behind m: 15(15 + m)/(30 + m)
    = 9.51 ohm."""
    w_ch = 20.0
    s = Sketch()
    (xb, yb), (xt, yt) = gate_finger(s, 1.0, w_ch=w_ch)
    s.box(drawn.METALS[0][1], xb - 0.1, yb - 0.1, xt + 0.1, yt + 0.1)
    s.label(drawn.METALS[0][1], "GN", xb, yb)
    r = drawn.net_resistance(s.drawn(), "GN", "gate")
    big_r = 7.0 * w_ch / 0.13
    a = 15.0 + NECK
    m = RS1 * ((yt - 0.08 - (yb + 0.5)) / 0.2 + 0.16 / (3 * 0.2))
    bot, top = big_r / 2 + a, big_r / 2 + a + m
    expected = bot * top / (bot + top) - big_r / 4
    assert r["contacts"] == 2
    assert near(r["eff"], expected)
    assert not near(r["eff"], a * (a + m) / (2 * a + m), 0.03)
    assert near(r["max"], r["eff"])                                     # one finger: all its current
    assert near(r["tied"], 15.0 * (15.0 + m) / (30.0 + m))              # heads tied: the contacts alone


def test_diffusion_contacts():
    """A source strip with 4 contacts (0.16 um, 17 ohm each, the kit's ContIntActiv) under a 0.2 um Metal1
    line, bordered by two gates (so it takes two fingers' shares). The contacts are in parallel onto the
    strip: over the wiring alone (contacts=False) they add 17/4 = 4.25 ohm (the Metal1 between them,
    0.4 um = 2 squares a step, 0.22 ohm against 17, moves it by well under 1 %)."""
    s = Sketch()
    s.box(drawn.METALS[0][1], 0, 0, 6.5, 0.2)
    s.label(drawn.METALS[0][1], "SN", 0, 0.1)
    for x in (5.0, 5.4, 5.8, 6.2):
        s.box(drawn.CONT, x, 0.02, x + 0.16, 0.18)
    s.box(drawn.ACTIV, 4.4, -0.3, 6.96, 0.5)          # the gates cross it: a channel each side
    s.box(drawn.GATPOLY, 4.57, -0.5, 4.70, 0.7)
    s.box(drawn.GATPOLY, 6.66, -0.5, 6.79, 0.7)
    wiring = drawn.net_resistance(s.drawn(), "SN", "diff", contacts=False)
    r = drawn.net_resistance(s.drawn(), "SN", "diff")
    assert r["fingers"] == 2 and r["contacts"] == 4 and r["contact"] == "ContIntActiv"
    assert near(r["eff"] - wiring["eff"], 17.0 / 4)
    assert near(r["parts"]["ContIntActiv"], 17.0 / 4)
    assert 0.25 <= r["cont_max"] <= 0.27          # a quarter each; the contact nearest the port a little more


def pad_sketch(s, label_layer=drawn.METALS[6][1], metals=len(drawn.METALS)):
    """An edge port: a 3 x 3 um TopMetal2 pad at x 0..3 (the core's left edge), y 0..3, with the label in
    its middle, and under it a stack of 3 x 3 um pads of every metal joined by 4 cuts of every via, one in
    the middle of each quadrant (TopVia2 0.9 um, TopVia1 0.42 um, Via4 to Via1 0.19 um); Metal1 runs on as
    a 3 um bus to x 13, where 6 contacts (0.16 um, in the middle of six 0.5 um strips across the bus, x
    12.5..12.66) sit on a drain strip of one finger. With metals = 6 the stack stops at TopMetal1 (no
    TopMetal2, no TopVia2)."""
    sizes = {"TopVia2": 0.9, "TopVia1": 0.42}
    for mi, (_, layer) in enumerate(drawn.METALS[:metals]):
        s.box(layer, 0, 0, 13.0 if mi == 0 else 3.0, 3.0)
    for vname, vlayer, _ in drawn.VIAS[:metals - 1]:
        h = sizes.get(vname, 0.19) / 2
        for xc in (0.75, 2.25):
            for yc in (0.75, 2.25):
                s.box(vlayer, xc - h, yc - h, xc + h, yc + h)
    for k in range(6):
        yc = 0.25 + 0.5 * k
        s.box(drawn.CONT, 12.5, yc - 0.08, 12.66, yc + 0.08)
    s.box(drawn.ACTIV, 12.3, 0, 13.3, 3.0)
    s.box(drawn.GATPOLY, 12.96, -0.3, 13.09, 3.3)
    s.label(label_layer, "SP", 1.5, 1.5)


def test_edge_port():
    """The pad is the port, at one potential (the lead lands on all of it). The stack: 4 cuts of each via
    in parallel, (1.1 + 2.2 + 4 x 9)/4 = 9.825 ohm. The Metal1 bus, 3 um wide (0.11/3 ohm an um): each
    half carries half the current from the via1 cuts at x 0.75 to those at x 2.25 (1.5 um), all of it from
    there to the contacts at x 12.5 (10.25 um), and a third of their 0.16 um: (0.25 x 1.5 + 10.25 + 0.053)
    x 0.11/3 = 0.392 ohm. The 6 contacts in parallel, 17/6 = 2.833 ohm. Sum: 13.05 ohm."""
    s = Sketch()
    pad_sketch(s)
    land = drawn.landing(s.drawn(), "SP")
    assert land["on_pad"], land["text"]
    assert "TopMetal2 3.00 x 3.00 um" in land["text"] and "0.00 um from the core's left edge" in land["text"]
    r = drawn.net_resistance(s.drawn(), "SP", "diff")
    assert r["on_pad"]
    expected = (1.1 + 2.2 + 4 * 9.0) / 4 + (0.25 * 1.5 + 10.25 + 0.16 / 3) * RS1 / 3 + 17.0 / 6
    assert near(r["eff"], expected)
    assert near(r["parts"]["TopVia2"], 1.1 / 4) and near(r["parts"]["Via1"], 9.0 / 4)
    assert abs(r["cut_max"] - 0.25) <= 0.01


def test_port_off_a_pad():
    """The same stack, the port counted off a landing pad: (a) a Metal1 frame around the core puts the
    pad 5.2 um inside its edge; (b) the label on TopMetal1; (c) the pad and a TopMetal2 arm from it make
    an L (no rectangle); (d) as (c), with a pin rectangle (TopMetal2 pin, 134/2) on the pad: on a pad again."""
    s = Sketch()
    pad_sketch(s)
    for box in ((-5.2, -5.2, 18.2, -5.0), (-5.2, 8.0, 18.2, 8.2), (-5.2, -5.2, -5.0, 8.2), (18.0, -5.2, 18.2, 8.2)):
        s.box(drawn.METALS[0][1], *box)
    land = drawn.landing(s.drawn(), "SP")
    assert not land["on_pad"] and "5.20 um from the core's" in land["text"]
    s = Sketch()
    pad_sketch(s, label_layer=drawn.METALS[5][1])
    land = drawn.landing(s.drawn(), "SP")
    assert not land["on_pad"] and "label on TopMetal1" in land["text"]
    r = drawn.net_resistance(s.drawn(), "SP", "diff")
    # from the label on TopMetal1, only the current that takes the pad as a side path crosses TopVia2
    assert r["parts"].get("TopVia2", 0.0) < 0.01 * 1.1 / 4
    s = Sketch()
    pad_sketch(s)
    s.box(drawn.METALS[6][1], 3.0, 2.0, 9.0, 3.0)
    land = drawn.landing(s.drawn(), "SP")
    assert not land["on_pad"] and "no rectangle" in land["text"]
    s.box((drawn.METALS[6][1][0], drawn.PIN_DATATYPE), 0, 0, 3.0, 3.0)
    land = drawn.landing(s.drawn(), "SP")
    assert land["on_pad"], land["text"]


def test_topmetal1_pad():
    """A TopMetal1 pad (the underpass layer of a coil's inner turn) is a landing pad when no TopMetal2 lies
    over it: the stack of pad_sketch without its TopMetal2 and TopVia2, the label on TopMetal1 at the
    left edge: on a pad, and the stack is (2.2 + 4 x 9)/4 = 9.55 ohm plus the bus and the contacts as in
    test_edge_port. A TopMetal2 strap of another net over that pad puts the port off a pad."""
    s = Sketch()
    pad_sketch(s, label_layer=drawn.METALS[5][1], metals=6)
    land = drawn.landing(s.drawn(), "SP")
    assert land["on_pad"], land["text"]
    assert "TopMetal1 3.00 x 3.00 um" in land["text"]
    r = drawn.net_resistance(s.drawn(), "SP", "diff")
    expected = (2.2 + 4 * 9.0) / 4 + (0.25 * 1.5 + 10.25 + 0.16 / 3) * RS1 / 3 + 17.0 / 6
    assert near(r["eff"], expected)
    s.box(drawn.METALS[6][1], -1.0, 1.0, 4.0, 2.0)          # a TopMetal2 strap (no net of the port's) over the pad
    land = drawn.landing(s.drawn(), "SP")
    assert not land["on_pad"] and "TopMetal2 over it" in land["text"]


def test_kit_resistances(tmp_path):
    """The resistances come from the kit's typical ITF ($PDK_ROOT): the values that the known answers
    above use; without the file the bench cannot run, and fails."""
    res = drawn.kit()
    assert res["cut"]["Cont"] == (15.0, 0.0256) and res["cut"]["ContIntActiv"] == (17.0, 0.0256)
    assert res["cut"]["Via1"] == (9.0, 0.0361) and res["cut"]["TopVia2"] == (1.1, 0.81)
    assert res["rpsq"]["Metal1"] == RS1 and res["rpsq"]["Metal2"] == RS2 and res["rpsq"]["GatPoly"] == 7.0
    with pytest.raises(drawn.DrawnError, match="cannot read the kit's ITF"):
        drawn.kit(str(tmp_path / "none.itf"))
    broken = tmp_path / "broken.itf"
    broken.write_text("VIA Cont { FROM=GatPoly TO=Metal1 AREA=0.0256 RPV=15.0 }\n")
    with pytest.raises(drawn.DrawnError, match="no RPSQ for Metal1"):
        drawn.kit(str(broken))


def test_missing_label_and_terminal_fail():
    s = Sketch()
    s.box(drawn.METALS[0][1], 0, 0, 5, 0.2)
    s.label(drawn.METALS[0][1], "GP", 0, 0.1)
    with pytest.raises(drawn.DrawnError, match="no label GN"):
        drawn.net_resistance(s.drawn(), "GN", "gate", contacts=False)
    with pytest.raises(drawn.DrawnError, match="reaches no device"):
        drawn.net_resistance(s.drawn(), "GP", "gate", contacts=False)


def test_unreached_terminal_fails():
    """A contact on a piece of Metal1 that no metal joins to the port: the net has no terminal."""
    s = Sketch()
    s.box(drawn.METALS[0][1], 0, 0, 5, 0.2)
    s.label(drawn.METALS[0][1], "GP", 0, 0.1)
    s.box(drawn.METALS[0][1], 6, 0, 8, 0.2)
    s.gate_contact(7.8, 0, 8, 0.2)
    with pytest.raises(drawn.DrawnError, match="reaches no device"):
        drawn.net_resistance(s.drawn(), "GP", "gate", contacts=False)


# ---- tie distance -----------------------------------------------------------------------------------

def tie_sketch(gap, contacted=True):
    """A 1 x 1 um p+ tie at x 0..1, an NMOS active at x 1+gap .. 11+gap (y 0..1), a PMOS active in an
    NWell further out (not NMOS)."""
    s = Sketch()
    s.box(drawn.ACTIV, 0, 0, 1, 1)
    s.box(drawn.PSD, -0.2, -0.2, 1.2, 1.2)
    if contacted:
        s.box(drawn.CONT, 0.42, 0.42, 0.58, 0.58)
    s.box(drawn.ACTIV, 1 + gap, 0, 11 + gap, 1)
    s.box(drawn.GATPOLY, 5 + gap, -0.5, 5.13 + gap, 1.5)
    s.box(drawn.CONT, 2 + gap, 0.42, 2.16 + gap, 0.58)        # the NMOS's source contact
    s.box(drawn.NWELL, 14 + gap, -2, 30 + gap, 3)
    s.box(drawn.ACTIV, 16 + gap, 0, 28 + gap, 1)
    s.box(drawn.PSD, 15.8 + gap, -0.2, 28.2 + gap, 1.2)
    return s


def test_tie_distance():
    dist, beyond = drawn.tie_distance(tie_sketch(4.0).drawn())
    assert abs(dist - 14.0) <= 0.1                  # the active's far end, x = 15, from the tie's edge
    assert abs(beyond[10] - 4.0) <= 0.15            # x 11..15, 1 um tall
    assert beyond[15] == 0


def test_uncontacted_tie_is_no_tie():
    with pytest.raises(drawn.DrawnError, match="no contacted p\\+ tie"):
        drawn.tie_distance(tie_sketch(4.0, contacted=False).drawn())


# ---- P/N coupling ---------------------------------------------------------------------------------

NETLIST = (ROOT / "tests" / "cases" / "drawn" / "pn_caps.spice").read_text()   # hand-written, known answers


def test_pn_coupling(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    caps = drawn.read_caps(path)
    assert near(caps[frozenset(("DN", "VTAIL"))] * 1e15, 5.0)        # two capacitors add up
    assert near(caps[frozenset(("GN", "VSS"))] * 1e15, 9.7)          # the substrate is ground
    assert frozenset(("A", "B")) not in caps                         # another subcircuit's
    value, text = drawn.pn_coupling(caps)
    assert near(value, 6.5)                                         # DP-VDD 15.9 against DN-VDD 9.4
    assert text.startswith("DP-VDD 15.900 fF against DN-VDD 9.400 fF")
    # without the supply's difference, the next is VTAIL's, then GP-SP against GN-SN (mirrored: 0.8)
    caps[frozenset(("DN", "VDD"))] = caps[frozenset(("DP", "VDD"))]
    value, text = drawn.pn_coupling(caps)
    assert near(value, 4.97) and "DN-VTAIL" in text
    caps[frozenset(("DP", "VTAIL"))] = caps[frozenset(("DN", "VTAIL"))]
    value, text = drawn.pn_coupling(caps)
    assert near(value, 0.8) and "GP-SP" in text and "GN-SN" in text


def test_pn_coupling_missing_net_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST.replace("xn", "yn"))
    with pytest.raises(drawn.DrawnError, match="net XN"):
        drawn.pn_coupling(drawn.read_caps(path))


# ---- the command ----------------------------------------------------------------------------------

def test_command_fails_without_layers(tmp_path, capsys):
    s = Sketch()
    s.box(drawn.METALS[0][1], 0, 0, 5, 0.2)
    gds = tmp_path / "core.gds"
    s.layout.write(str(gds))
    net = tmp_path / "core.spice"
    net.write_text(NETLIST)
    assert drawn.main(["drawn.py", str(gds), str(net)]) == 1
    assert "absent" in capsys.readouterr().out
    assert drawn.main(["drawn.py", str(tmp_path / "none.gds"), str(net)]) == 1


def test_command_prints_figures(tmp_path, capsys):
    """A mirrored core of straight Metal1 lines, one per port: each row is the line's known value."""
    s = Sketch()
    w, d = 0.2, 0.2
    lengths = {"GP": 8.0, "GN": 8.0, "SP": 6.0, "SN": 6.5, "DP": 10.0, "DN": 10.0, "TAIL": 4.0}
    kinds = {"GP": "gate", "GN": "gate"}
    for k, (name, length) in enumerate(lengths.items()):
        y = 10.0 * k
        s.box(drawn.METALS[0][1], 0, y, length, y + w)
        s.label(drawn.METALS[0][1], name, 0, y + w / 2)
        if kinds.get(name) == "gate":
            s.gate_contact(length - d, y, length, y + w)
        else:
            s.diff_contact(length - d, y, length, y + w)
    s.box(drawn.METALS[1][1], 0, -10, 1, -9)          # Metal2 and Via1 must exist in a core
    s.box(drawn.VIAS[0][1], 0.4, -9.6, 0.6, -9.4)
    s.box(drawn.METALS[0][1], 0, -10, 1, -9)
    s.box(drawn.ACTIV, -3, 0, -2, 1)                  # a tie 2 um left of the lines' actives
    s.box(drawn.PSD, -3.2, -0.2, -1.8, 1.2)
    s.box(drawn.CONT, -2.58, 0.42, -2.42, 0.58)
    gds = tmp_path / "core.gds"
    s.layout.write(str(gds))
    net = tmp_path / "core.spice"
    net.write_text(NETLIST)
    assert drawn.main(["drawn.py", str(gds), str(net)]) == 0
    out = capsys.readouterr().out
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", out, re.M)}
    # each line, then its contact (0.2 x 0.2 um: 15 or 17 ohm x 0.0256/0.04) and, for a gate, the poly
    # from the contact down to the channel: 1.5 um of a 0.34 um poly, 7.0 x 1.5/0.34 = 30.88 ohm (the
    # finger is contacted at one end only, so no channel poly is in the network)
    extra = {"gate": 15.0 * 0.0256 / 0.04 + 7.0 * 1.5 / 0.34, "diff": 17.0 * 0.0256 / 0.04}
    eff = {n: RS1 * (lg - 0.5 - d + d / 3) / w + extra[kinds.get(n, "diff")] for n, lg in lengths.items()}
    assert near(figures["r_gate_ohm"], eff["GP"])
    assert near(figures["r_gate_gp_ohm"], eff["GP"]) and near(figures["r_gate_gn_ohm"], eff["GN"])
    assert near(figures["r_source_ohm"], eff["SN"])           # the worse side
    assert near(figures["r_source_sp_ohm"], eff["SP"]) and near(figures["r_source_sn_ohm"], eff["SN"])
    assert near(figures["r_drain_ohm"], eff["DP"])
    assert near(figures["r_drain_dp_ohm"], eff["DP"]) and near(figures["r_drain_dn_ohm"], eff["DN"])
    assert near(figures["r_tail_ohm"], eff["TAIL"])
    assert figures["rf_ports_off_pad"] == 7                   # every label on Metal1
    assert "landing: GP off a landing pad: label on Metal1" in out
    # the wiring capacitance from the hand-written netlist: GP 0.5 + 10 + 2 fF, XP 3 + 0.1 fF
    assert near(figures["c_wiring_gp_ff"], 12.5) and near(figures["c_wiring_xp_ff"], 3.1)
    assert "c_wiring: GP 12.50 fF in all; largest: VSS 10.00, SP 2.00, GN 0.50" in out
    assert near(figures["pn_coupling_ff"], 6.5)
    assert "pn_coupling_net: DP-VDD" in out
    assert figures["r_gate_pn_pct"] == 0                      # GP and GN drawn alike
    assert figures["r_gate_wiring_pn_pct"] == 0
    assert figures["i_cut_max_ma"] == 0 and "i_cut: DP has no via cut" in out
    assert figures["tie_distance_um"] > 10
    # every line with " = " is a figure: the names of nets stand on lines without one
    for line in out.splitlines():
        if " = " in line:
            assert re.match(r"^\w+ = [-+0-9.e]+$", line), line
