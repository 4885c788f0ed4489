"""The drawn core measured from its GDS and its extracted netlist, with no simulation.

    build/venv/bin/python layout/drawn.py build/layout/lna_core.gds build/extracted/lna_core.spice

Prints `name = number` lines, each the worse of the P and the N side:
  r_gate_ohm, r_source_ohm, r_drain_ohm, r_tail_ohm
      Wiring resistance from the port's label (GP/GN, SP/SN, DP/DN, TAIL) to the device terminals of its
      net, from the drawn metal and vias of that net alone. The row's figure is the effective series
      resistance: the current enters at the port and leaves in equal shares at every device terminal
      (a terminal is one finger's gate, or one finger's side of a source or drain strip, so a strip
      shared by two fingers takes two shares), and R = dissipated power / I^2 of the resistor network.
      Beside it, r_*_tied_ohm (every terminal tied together: the lower bound that the review quotes) and
      r_*_max_ohm (the worst single terminal, all the current into it); tied <= effective <= max.
      Within a terminal the current leaves its contacts in equal shares.
  r_gate_pn_pct
      |r(GP) - r(GN)| / the smaller of the two, in %: the two sides' gate wiring (review DR-32); each
      side's figures stand on its own echo line, as do the source's.
  i_cut_max_ma
      The largest DC current through one via cut (Via1 to TopVia2) of DP, DN or TAIL, with the bias
      current (1.2 mA into each of DP and DN, 2.4 mA into TAIL: the calibrated core current) leaving in
      the same equal shares at every finger as the effective resistance; the echo lines name each net's
      worst cut, its layer and place (review DR-36).
  tie_distance_um
      The largest distance from any point of any NMOS active (Activ outside NWell and outside pSD: the
      channels and the source/drain areas) to its nearest p+ tie (Activ under pSD outside NWell, with a
      contact), on a 0.05 um raster of the whole cell.
  pn_coupling_ff
      The largest |C(P,x) - C(N,x')| over the pairs GP/GN, SP/SN, XP/XN, DP/DN and every other net x of
      the extracted netlist (x' = x, or the other side's net when x is itself one of a pair), ground
      (VSS and the substrate) counted as a net; the nets are named on an echo line.

The wiring model: each metal layer of the net is cut into rectangles on a grid of its own, through
every edge of its shapes and of the vias and contacts that land on it, and each contact's middle (no
cell crosses a drawn edge), refined so that no cell is longer than 0.2 um; a cell
links to its neighbours with the sheet resistance (Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1
0.018, TopMetal2 0.011 ohm/sq) and to the layer above through the via cuts that cover it (Via1 to Via4
9 ohm for a 0.19 um cut, TopVia1 2.2 ohm for 0.42 um, TopVia2 1.1 ohm for 0.9 um, scaled by the cut's
area), all from the kit's typical ITF (libs.tech/parasitics/itf/sg13g2_typ.itf). A terminal is where
Metal1 meets the device's contacts: the contacts' own resistance, the poly and the diffusion are not
wiring (the gate poly is counted in the model). The port is the labelled metal within 0.5 um of the
label (a 1 um landing of the coil's lead), one potential up to its edge, as is each terminal in the
tied bound. The network is solved with scipy's sparse LU; tests/test_drawn.py checks it on lines,
a via, a bend and parallel terminals of known resistance.

Exits 1 when anything it needs is missing: a layer, a label, a net with no terminal, a terminal that the
port does not reach, a P/N net absent from the netlist. A check that cannot run fails.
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
# metal stack: name, drawing layer, sheet resistance (ohm/sq, typical ITF)
METALS = [
    ("Metal1", (8, 0), 0.110),
    ("Metal2", (10, 0), 0.088),
    ("Metal3", (30, 0), 0.088),
    ("Metal4", (50, 0), 0.088),
    ("Metal5", (67, 0), 0.088),
    ("TopMetal1", (126, 0), 0.018),
    ("TopMetal2", (134, 0), 0.011),
]
# vias: name, layer, index of the metal below, ohm per cut, the cut's area (um^2) (typical ITF)
VIAS = [
    ("Via1", (19, 0), 0, 9.0, 0.0361),
    ("Via2", (29, 0), 1, 9.0, 0.0361),
    ("Via3", (49, 0), 2, 9.0, 0.0361),
    ("Via4", (66, 0), 3, 9.0, 0.0361),
    ("TopVia1", (125, 0), 4, 2.2, 0.1764),
    ("TopVia2", (133, 0), 5, 1.1, 0.81),
]
LABEL_DATATYPES = (25, 1, 2)      # text, label, pin
REQUIRED = [ACTIV, GATPOLY, CONT, PSD] + [m[1] for m in METALS[:2]] + [VIAS[0][1]]

MAX_CELL_UM = 0.2                 # longest side of a wiring cell
PORT_HALF_UM = 0.5                # the port: labelled metal within this distance of the label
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
PAIRS = [("GP", "GN"), ("SP", "SN"), ("XP", "XN"), ("DP", "DN")]
GROUND_NAMES = {"VSS", "0", "GND", "VSUBS", "SUB", "SUB!", "SUBSTRATE", "VSUB"}


class DrawnError(Exception):
    """Something the measurement needs is missing: the check cannot run."""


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


def net_shapes(drawn, name):
    """Every metal, via and contact shape connected to the port labelled `name`.

    Returns (label layer index into METALS, label point in dbu, {metal index: Region},
    {via index: Region}, contacts Region)."""
    found = [lab for lab in drawn.labels if lab[0] == name]
    if not found:
        raise DrawnError(f"no label {name} on a metal layer of {drawn.top.name}")
    if len({(lab[1], lab[2]) for lab in found}) > 1:
        where = ", ".join(f"{lab[1][0]}/{lab[1][1]} at {lab[2]}" for lab in found)
        raise DrawnError(f"label {name} stands {len(found)} times ({where}): one port, one label")
    _, layer, point = found[0]
    midx = [m[1] for m in METALS].index(layer)
    probe = kdb.Region(kdb.Box(point[0] - 1, point[1] - 1, point[0] + 1, point[1] + 1))
    metals = {i: kdb.Region() for i in range(len(METALS))}
    metals[midx] = drawn.region(METALS[midx][1]).interacting(probe)
    if metals[midx].is_empty():
        raise DrawnError(f"label {name} lies on no {METALS[midx][0]}")
    vias = {i: kdb.Region() for i in range(len(VIAS))}
    while True:
        before = sum(r.count() for r in metals.values())
        for vi, (_, vlayer, lower, _, _) in enumerate(VIAS):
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
    for vi, (_, vlayer, lower, _, _) in enumerate(VIAS):
        vias[vi] = drawn.region(vlayer).overlapping(metals[lower]).overlapping(metals[lower + 1])
    contacts = drawn.region(CONT).overlapping(metals[0])
    return midx, point, metals, vias, contacts


def terminals(drawn, contacts, kind):
    """The device terminals among a net's contacts: a list of (weight, [contact boxes]).

    kind "gate": contacts on GatPoly outside Activ; a terminal is one poly piece, weighted by the
    channels (GatPoly inside Activ) under it. kind "diff": contacts on Activ outside GatPoly; a terminal
    is one source/drain piece (Activ less GatPoly), weighted by the channels that it borders."""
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
            weight = channels.overlapping(preg).count()
        else:
            weight = channels.interacting(preg).count()
        if weight == 0:
            continue
        boxes = [c.bbox() for c in conts.overlapping(preg).each()]
        result.append((weight, boxes))
    return result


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


def net_resistance(drawn, name, kind):
    """Wiring resistance of the net labelled `name` from its port to its device terminals.

    Returns a dict: eff (equal shares at every terminal), tied (every terminal tied), max (worst single
    terminal), terminals (count), fingers (sum of weights), nodes (network size), parts (the effective
    figure's share of each layer and via), cut_max (the largest current through one via cut, as a
    fraction of the port's current with equal shares), cut_where (that cut's via name and centre in um,
    None without cuts) and cuts (how many)."""
    midx, point, metals, vias, contacts = net_shapes(drawn, name)
    terms = terminals(drawn, contacts, kind)
    if not terms:
        raise DrawnError(f"net {name} reaches no device {'gate' if kind == 'gate' else 'source/drain'} contact")
    dbu = drawn.dbu
    half = drawn.um(PORT_HALF_UM)
    port_box = kdb.Box(point[0] - half, point[1] - half, point[0] + half, point[1] + half)

    # one grid a layer, through the edges of that layer's shapes, of the vias that land on it, of the
    # port (on the labelled layer) and of the contacts and their middles (on Metal1)
    step = drawn.um(MAX_CELL_UM)
    grids, ids = {}, {}
    count = 0
    for mi in range(len(METALS)):
        if metals[mi].is_empty():
            continue
        regs = [metals[mi]] + ([vias[mi - 1]] if mi > 0 else [contacts]) + ([vias[mi]] if mi < len(VIAS) else [])
        xs, ys = [], []
        for reg in regs:
            for poly in reg.each():
                for p in poly.each_point_hull():
                    xs.append(p.x)
                    ys.append(p.y)
        if mi == midx:
            xs += [port_box.left, port_box.right]
            ys += [port_box.bottom, port_box.top]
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
    # ha, hb the two cells' half lengths; a via's is k (ha = hb = 0 and not metal)
    links = []
    parts = [m[0] for m in METALS] + [v[0] for v in VIAS]

    cut_at = []     # each via cut's (name, centre in um), by its index in the links' cut column

    def link(a, b, k, ha, hb, part, metal=True, cut=-1):
        n = len(a)
        links.append((a, b, k, np.broadcast_to(ha, (n,)), np.broadcast_to(hb, (n,)),
                      np.full(n, parts.index(part)), np.full(n, metal), np.full(n, cut)))

    for mi, idx in ids.items():
        rs = METALS[mi][2]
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
    for vi, (vname, _, lower, rpv, cut) in enumerate(VIAS):
        if vias[vi].is_empty():
            continue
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
    a, b, kc, ha, hb, kind_of, is_metal, cut_of = (np.concatenate(c) for c in zip(*links))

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

    # port and terminal nodes
    j0, j1, i0, i1 = _box_cells(port_box, *grids[midx][:2])
    port = ids[midx][j0:j1, i0:i1]
    port = port[port >= 0]
    if port.size == 0:
        raise DrawnError(f"no {METALS[midx][0]} of {name} at its label")
    sinks = []      # per terminal: (weight, node array, node shares summing to 1)
    for weight, boxes in terms:
        nodes, shares = [], []
        for box in boxes:
            xe, ye, dx, dy = grids[0]
            cj0, cj1, ci0, ci1 = _box_cells(box, xe, ye)
            cell = ids[0][cj0:cj1, ci0:ci1]
            cell_area = dy[cj0:cj1, None] * dx[None, ci0:ci1]
            ok = cell >= 0
            if not ok.any():
                raise DrawnError(f"contact at {box} of net {name} has no Metal1 over it")
            nodes.append(cell[ok])
            shares.append(cell_area[ok] / cell_area[ok].sum() / len(boxes))
        sinks.append((weight, np.concatenate(nodes), np.concatenate(shares)))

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
    # where the effective figure's power is dissipated, layer by layer and via by via
    volts = np.zeros(count)
    volts[keep] = v_keep
    power = g * (volts[a] - volts[b]) ** 2
    share = {}
    for k, part in enumerate(parts):
        watts = float(power[kind_of == k].sum())
        if watts > 0:
            share[part] = watts
    # the current through each via cut (lower to upper layer) for 1 A into the port, equal shares
    cut_max, cut_where = 0.0, None
    if cut_at:
        flow = g * (volts[a] - volts[b])
        on_cut = cut_of >= 0
        per_cut = np.abs(np.bincount(cut_of[on_cut], weights=flow[on_cut], minlength=len(cut_at)))
        worst = int(np.argmax(per_cut))
        cut_max, cut_where = float(per_cut[worst]), cut_at[worst]

    # worst single terminal, in batches
    r_max = 0.0
    batch = 32
    for k in range(0, len(sinks), batch):
        chunk = sinks[k:k + batch]
        mat = np.column_stack([rhs(nodes, shares) for _, nodes, shares in chunk])
        sol = lu.solve(mat)
        r_max = max(r_max, float(np.max(np.sum(mat * sol, axis=0))))

    # every terminal tied: the contacts' cells become one node, their potential at their edges
    tied = np.zeros(count, dtype=bool)
    for _, nodes, _ in sinks:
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
            "fingers": int(total), "nodes": int(keep.sum()), "parts": share,
            "cut_max": cut_max, "cut_where": cut_where, "cuts": len(cut_at)}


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

def measure(gds, netlist, cell="lna_core"):
    """Every figure: a list of (name, value) and a list of echo lines."""
    drawn = Drawn.read(gds, cell)
    for layer in REQUIRED:
        if not drawn.has(layer):
            raise DrawnError(f"layer {layer[0]}/{layer[1]} is absent from {gds}")
    figures, notes, cuts = [], [], []
    for fig, pname, nname, kind in RESISTANCES:
        sides = [(s, net_resistance(drawn, s, kind)) for s in (pname, nname) if s]
        for s, r in sides:
            in_netlist = device_terminals(netlist, s, kind, cell)
            if in_netlist != r["fingers"]:
                notes.append(f"{fig}: note: {s} has {r['fingers']} finger terminals in the GDS and "
                             f"{in_netlist} device terminals in the extracted netlist")
            notes.append(f"{fig}: {s} effective {r['eff']:.3f}, tied {r['tied']:.3f}, worst terminal "
                         f"{r['max']:.3f} ohm ({r['terminals']} terminals, {r['fingers']} fingers, "
                         f"{r['nodes']} nodes); effective by part: "
                         + ", ".join(f"{k} {v:.3f}" for k, v in r["parts"].items()))
        figures.append((f"{fig}_ohm", max(r["eff"] for _, r in sides)))
        figures.append((f"{fig}_tied_ohm", max(r["tied"] for _, r in sides)))
        figures.append((f"{fig}_max_ohm", max(r["max"] for _, r in sides)))
        if fig == "r_gate":
            effs = [r["eff"] for _, r in sides]
            figures.append(("r_gate_pn_pct", 100.0 * abs(effs[0] - effs[1]) / min(effs)))
        for s, r in sides:
            if s in DC_MA:
                amps = r["cut_max"] * DC_MA[s]
                cuts.append(amps)
                if r["cut_where"] is None:
                    notes.append(f"i_cut: {s} has no via cut")
                else:
                    vname, (x, y) = r["cut_where"]
                    notes.append(f"i_cut: {s} {amps:.4f} mA through its worst cut, {vname} at ({x:.3f}, {y:.3f}) "
                                 f"um, of {r['cuts']} cuts ({DC_MA[s]} mA into {s}, equal shares at every finger)")
    figures.append(("i_cut_max_ma", max(cuts)))
    dist, beyond = tie_distance(drawn)
    figures.append(("tie_distance_um", dist))
    notes.append("tie_distance: NMOS active beyond 10 / 15 / 20 um of a p+ tie: "
                 + " / ".join(f"{beyond[t]:.1f}" for t in (10, 15, 20)) + f" um^2 ({TIE_STEP_UM} um raster)")
    diffs = pn_differences(read_caps(netlist, cell))
    figures.append(("pn_coupling_ff", diffs[0][0]))
    notes.append(f"pn_coupling_net: {diffs[0][1]}")
    for value, text in diffs[1:5]:
        notes.append(f"pn_coupling_next: {text} (differ by {value:.3f} fF)")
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
