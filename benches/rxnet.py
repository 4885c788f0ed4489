#!/usr/bin/env python3
"""The drawn core's wiring as the what-if runs see it (review DR-34): the resistance-and-capacitance
extraction checked and measured, and the core netlists that `make rx` simulates, each made from an
extracted netlist by a rule written here (never by hand).

    python3 benches/rxnet.py check RC.spice C.spice           the rc netlist's sanity and its wiring figures
    python3 benches/rxnet.py short RC.spice OUT.spice GROUP[,GROUP...]
                                                              the rc netlist with the resistors of those
                                                              net groups shorted
    python3 benches/rxnet.py wired C.spice DRAWN.txt OUT.spice [drains]
                                                              the capacitance-only netlist with the drawn
                                                              bench's wiring as lumped resistors at its ports
    python3 benches/rxnet.py decks CORE.spice FOLDER          the benches ac, noise and s11 on that core
    python3 benches/rxnet.py split RC.spice RUN_FOLDER        the rc core's resistors' own noise by net group

Magic's resistance extraction (parasitics = "rc", extresist) splits a net into pieces NET__*, joined by
resistors, with the port (or, for an inner net, the labelled name) as the bare NET; the devices and the
wiring capacitors hang on the pieces. A net group is the bare name: GP, xp, vcg ...

check prints, as `name = number`:
  rx_devices, rx_resistors, rx_capacitors, rx_cap_total_ff, c_cap_total_ff
      the device, resistor and capacitor counts of the rc netlist; the total wiring capacitance of both
      netlists (they must agree within 5 %)
  rx_res_<group>   the resistors of each group (every group is printed, zero included)
  and the wiring resistance of the nets that carry the RF signal, each solved from the rc netlist's
  resistors of that net alone (current in and out in equal shares at the terminals named; R = P / I^2):
  rx_r_gate_gp_ohm, rx_r_gate_gn_ohm      port GP (GN) to the pair's gates
  rx_r_source_sp_ohm, rx_r_source_sn_ohm  port SP (SN) to the pair's source terminals
  rx_r_drain_dp_ohm, rx_r_drain_dn_ohm    port DP (DN) to the cascodes' drain terminals
  rx_r_xp_ohm, rx_r_xn_ohm                the pair's drain terminals to the cascodes' source terminals
  rx_r_vcg_pn_ohm                         the P cascodes' gates to the N cascodes' gates (in differential
                                          mode a half sees half of it, to the virtual ground between)
  rx_r_tail_ohm                           port TAIL to the tail's drain terminals
  rx_r_vss_tail_ohm                       port VSS to the sources of every device gated by VTAIL (the
                                          tail's and the replica tail's units): the DC path of the core
                                          current, which the mirror's diode outside the core does not see
  (the model takes the gate, source, XP and VCG figures; TAIL, the drains and VSS are shown)
It fails (exit 1, no figure) when the rc netlist's devices differ from the capacitance-only one's (count,
model, size, or the net group of any terminal), when a resistor joins two groups, when a piece of a net
reaches neither its bare name nor another piece through resistors, or when the capacitances disagree.

short writes the rc netlist with every piece of the named groups merged into the bare net: their
resistors, and the capacitors between two pieces of one group, are dropped. `all` names every group.

wired writes the capacitance-only netlist with series resistors between each port GP, GN, SP, SN (and
DP, DN with `drains`) and the core's own net, from the drawn bench's printed figures (layout/drawn.py):
the per-side figures r_gate_gp_ohm ... r_drain_dn_ohm where the bench prints them, else its worse-side
r_gate_ohm, r_source_ohm, r_drain_ohm on both sides. They are plain resistors at the circuit's
temperature, so .noise counts their thermal noise.
"""
import collections
import re
import sys

# the classes of device terminals that the figures use, by the net group of the device's gate
PAIR_GATES = {"GP": "P", "GN": "N"}
CASCODE_GATE = "vcg"
TAIL_GATE = "VTAIL"
C_AGREE = 0.05                   # the two extractions' total wiring capacitance must agree this well
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetError(Exception):
    """The netlist is not what the what-if runs can trust."""


def number(text):
    m = re.match(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", text.strip().lower())
    if not m:
        raise NetError(f"not a number: {text!r}")
    return float(m[1]) * SCALE.get(m[2], 1.0)


def group(node):
    return node.split("__")[0]


class Netlist:
    """One flat .subckt: its header, and its elements as (kind, name, nodes, the rest of the line)."""

    def __init__(self, path):
        self.path = path
        self.pre, self.head, self.elems, self.post = [], None, [], []
        inside = done = False
        for line in open(path):
            w = line.split()
            if not inside and not done and w[:1] and w[0].lower() == ".subckt":
                self.head, inside = line.rstrip("\n"), True
                continue
            if inside and w[:1] and w[0].lower() == ".ends":
                inside, done = False, True
                self.post.append(line.rstrip("\n"))
                continue
            if not inside:
                (self.post if done else self.pre).append(line.rstrip("\n"))
                continue
            if not w or w[0].startswith("*"):
                continue
            if w[0].startswith("+"):
                raise NetError(f"{path}: a continued line, which this reader does not join: {line.strip()}")
            kind = w[0][0].upper()
            if kind in "RC":
                if len(w) < 4:
                    raise NetError(f"{path}: short line {line.strip()}")
                self.elems.append((kind, w[0], w[1:3], w[3:]))
            elif kind == "X":
                first_kv = next((i for i, x in enumerate(w) if "=" in x), len(w))
                if first_kv < 3:
                    raise NetError(f"{path}: no model on {line.strip()}")
                self.elems.append((kind, w[0], w[1:first_kv - 1], w[first_kv - 1:]))
            else:
                raise NetError(f"{path}: an element this reader does not know: {line.strip()}")
        if self.head is None or not done:
            raise NetError(f"{path}: no complete .subckt")
        self.ports = self.head.split()[2:]

    def write(self, path, elems=None, head=None, extra=()):
        with open(path, "w") as fh:
            for line in self.pre:
                fh.write(line + "\n")
            fh.write((head or self.head) + "\n")
            for line in extra:
                fh.write(line + "\n")
            for kind, name, nodes, rest in (self.elems if elems is None else elems):
                fh.write(" ".join([name] + list(nodes) + list(rest)) + "\n")
            for line in self.post:
                fh.write(line + "\n")

    def devices(self):
        """[(name, model, nodes d g s b, {param: text})] of the X elements."""
        out = []
        for kind, name, nodes, rest in self.elems:
            if kind == "X":
                params = dict(x.split("=", 1) for x in rest[1:] if "=" in x)
                out.append((name, rest[0], nodes, params))
        return out


# ---------------------------------------------------------------- the checks
def device_key(model, nodes, params):
    size = tuple(params.get(k, "") for k in ("w", "l", "ng", "m"))
    return (model, size, tuple(group(n).lower() for n in nodes))


def total_cap(net):
    return sum(number(rest[0]) for kind, _, _, rest in net.elems if kind == "C")


def resistor_groups(net):
    """{group: [(node a, node b, ohm)]}; fails on a resistor between two groups."""
    out = collections.defaultdict(list)
    for kind, name, nodes, rest in net.elems:
        if kind != "R":
            continue
        a, b = nodes
        if group(a) != group(b):
            raise NetError(f"{net.path}: resistor {name} joins {a} and {b}, two nets")
        r = number(rest[0])
        if not r > 0:
            raise NetError(f"{net.path}: resistor {name} of {rest[0]} ohm")
        out[group(a)].append((a, b, r))
    return out


def effective(res, sources, sinks):
    """Effective resistance of a resistor network: 1 A in at the source nodes and out at the sink nodes,
    in equal shares at each (a node listed twice takes two shares); R = dissipated power. A node that
    the resistors do not reach, other than one that is both a source and a sink, fails."""
    import numpy as np
    import scipy.sparse as sp
    import scipy.sparse.csgraph as csgraph
    import scipy.sparse.linalg as spla
    nodes = sorted({n for a, b, _ in res for n in (a, b)} | set(sources) | set(sinks))
    idx = {n: i for i, n in enumerate(nodes)}
    rows, cols, vals = [], [], []
    for a, b, r in res:
        g = 1.0 / r
        i, j = idx[a], idx[b]
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        vals += [g, g, -g, -g]
    n = len(nodes)
    gmat = sp.csr_matrix((vals, (rows, cols)), shape=(n, n))
    ncomp, labels = csgraph.connected_components(gmat, directed=False)
    comp = labels[idx[sources[0]]]
    for x in list(sources) + list(sinks):
        if labels[idx[x]] != comp:
            raise NetError(f"node {x} is not joined by resistors to {sources[0]}")
    inj = np.zeros(n)
    for s in sources:
        inj[idx[s]] += 1.0 / len(sources)
    for s in sinks:
        inj[idx[s]] -= 1.0 / len(sinks)
    keep = [i for i in range(n) if labels[i] == comp]
    ref = keep[-1]
    keep = keep[:-1]
    sub = gmat[keep][:, keep].tocsc()
    v = np.zeros(n)
    v[keep] = spla.spsolve(sub, inj[keep])
    v[ref] = 0.0
    return float(np.dot(inj, v))


def terminals(net):
    """Device terminals by class: {class: [node]}; a device's terminal node goes in once a terminal."""
    out = collections.defaultdict(list)
    for name, model, nodes, params in net.devices():
        if not model.startswith("sg13_lv_nmos"):
            continue
        d, g, s, _ = nodes
        gg = group(g)
        if gg in PAIR_GATES:
            side = PAIR_GATES[gg]
            out[f"pair_gate_{side}"].append(g)
            for x in (d, s):
                if group(x).lower() in ("xp", "xn"):
                    out[f"pair_drain_{side}"].append(x)
                elif group(x) in ("SP", "SN"):
                    out[f"pair_source_{side}"].append(x)
        elif gg == CASCODE_GATE:
            dx = [x for x in (d, s) if group(x) in ("DP", "DN")]
            sx = [x for x in (d, s) if group(x).lower() in ("xp", "xn")]
            if dx and sx:
                side = "P" if group(dx[0]) == "DP" else "N"
                out[f"cascode_drain_{side}"].append(dx[0])
                out[f"cascode_source_{side}"].append(sx[0])
                out[f"cascode_gate_{side}"].append(g)
        elif gg == TAIL_GATE:
            for x in (d, s):
                if group(x) == "TAIL":
                    out["tail_drain"].append(x)
                elif group(x) == "VSS":
                    out["tail_source"].append(x)
    return out


def check(rc_path, c_path):
    rc, c = Netlist(rc_path), Netlist(c_path)
    if [p.upper() for p in rc.ports] != [p.upper() for p in c.ports]:
        raise NetError(f"the ports differ: {rc.ports} against {c.ports}")
    drc, dc = rc.devices(), c.devices()
    krc = collections.Counter(device_key(m, n, p) for _, m, n, p in drc)
    kc = collections.Counter(device_key(m, n, p) for _, m, n, p in dc)
    if krc != kc:
        diff = list((krc - kc).items())[:3] + list((kc - krc).items())[:3]
        raise NetError(f"the rc netlist's devices differ from the capacitance-only one's: {diff}")
    res = resistor_groups(rc)
    groups = sorted({group(n) for _, _, nodes, _ in rc.elems for n in nodes})
    # every piece of a group must reach the group's bare node through its resistors
    for g in groups:
        pieces = {n for _, _, nodes, _ in rc.elems for n in nodes if group(n) == g}
        if len(pieces) > 1:
            effective(res[g], [g], sorted(pieces - {g}))
    c_rc, c_c = total_cap(rc), total_cap(c)
    if abs(c_rc - c_c) > C_AGREE * c_c:
        raise NetError(f"wiring capacitance {c_rc * 1e15:.1f} fF (rc) against {c_c * 1e15:.1f} fF (c only)")
    t = terminals(rc)
    need = ["pair_gate_P", "pair_gate_N", "pair_source_P", "pair_source_N", "pair_drain_P", "pair_drain_N",
            "cascode_drain_P", "cascode_drain_N", "cascode_source_P", "cascode_source_N", "cascode_gate_P",
            "cascode_gate_N", "tail_drain", "tail_source"]
    lost = [k for k in need if not t.get(k)]
    if lost:
        raise NetError(f"no device terminals of {', '.join(lost)} in {rc_path}")
    fig = [("rx_devices", len(drc)), ("rx_resistors", sum(len(v) for v in res.values())),
           ("rx_capacitors", sum(1 for e in rc.elems if e[0] == "C")),
           ("rx_cap_total_ff", c_rc * 1e15), ("c_cap_total_ff", c_c * 1e15)]
    fig += [(f"rx_res_{g}", len(res.get(g, []))) for g in groups]
    fig += [("rx_r_gate_gp_ohm", effective(res["GP"], ["GP"], t["pair_gate_P"])),
            ("rx_r_gate_gn_ohm", effective(res["GN"], ["GN"], t["pair_gate_N"])),
            ("rx_r_source_sp_ohm", effective(res["SP"], ["SP"], t["pair_source_P"])),
            ("rx_r_source_sn_ohm", effective(res["SN"], ["SN"], t["pair_source_N"])),
            ("rx_r_drain_dp_ohm", effective(res["DP"], ["DP"], t["cascode_drain_P"])),
            ("rx_r_drain_dn_ohm", effective(res["DN"], ["DN"], t["cascode_drain_N"])),
            ("rx_r_xp_ohm", effective(res["xp"], t["pair_drain_P"], t["cascode_source_P"])),
            ("rx_r_xn_ohm", effective(res["xn"], t["pair_drain_N"], t["cascode_source_N"])),
            ("rx_r_vcg_pn_ohm", effective(res[CASCODE_GATE], t["cascode_gate_P"], t["cascode_gate_N"])),
            ("rx_r_tail_ohm", effective(res["TAIL"], ["TAIL"], t["tail_drain"])),
            ("rx_r_vss_tail_ohm", effective(res["VSS"], ["VSS"], t["tail_source"]))]
    print(f"rxnet: {rc_path} against {c_path}: {len(drc)} devices alike (model, size, net of every terminal)")
    for name, val in fig:
        print(f"{name} = {val:.6g}")


# ---------------------------------------------------------------- the transformations
def short(rc_path, out_path, names):
    rc = Netlist(rc_path)
    groups = {group(n) for _, _, nodes, _ in rc.elems for n in nodes}
    want = groups if names == ["all"] else set(names)
    unknown = want - groups
    if unknown:
        raise NetError(f"{rc_path}: no net group {', '.join(sorted(unknown))} (groups: {', '.join(sorted(groups))})")
    merged, dropped = [], collections.Counter()
    for kind, name, nodes, rest in rc.elems:
        new = [group(n) if group(n) in want else n for n in nodes]
        if kind in "RC" and new[0] == new[1]:
            dropped[kind] += 1
            continue
        merged.append((kind, name, new, rest))
    note = (f"* {', '.join(sorted(want))}: every piece merged into the bare net by benches/rxnet.py short "
            f"({dropped['R']} resistors and {dropped['C']} capacitors inside those nets dropped)")
    rc.write(out_path, merged, extra=[note])
    print(f"rxnet: wrote {out_path}: {note[2:]}")


WIRED = [("GP", "r_gate_gp_ohm", "r_gate_ohm"), ("GN", "r_gate_gn_ohm", "r_gate_ohm"),
         ("SP", "r_source_sp_ohm", "r_source_ohm"), ("SN", "r_source_sn_ohm", "r_source_ohm")]
WIRED_DRAINS = [("DP", "r_drain_dp_ohm", "r_drain_ohm"), ("DN", "r_drain_dn_ohm", "r_drain_ohm")]


def drawn_figures(path):
    """Every `name = number` line of a file (the drawn bench's output, or benches/rxnet.py check's)."""
    out = {}
    for line in open(path):
        m = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line)
        if m:
            out[m[1]] = float(m[2])
    return out


def wired(c_path, drawn_path, out_path, drains):
    c = Netlist(c_path)
    figs = drawn_figures(drawn_path)
    ports = {p.upper(): p for p in c.ports}
    series = []
    for port, side_name, worse_name in WIRED + (WIRED_DRAINS if drains else []):
        name = side_name if side_name in figs else worse_name
        if name not in figs:
            raise NetError(f"{drawn_path}: the drawn bench printed neither {side_name} nor {worse_name}")
        if not figs[name] > 0:
            raise NetError(f"{drawn_path}: {name} = {figs[name]}")
        if port not in ports:
            raise NetError(f"{c_path}: no port {port}")
        series.append((ports[port], figs[name], name))
    inner = {p: p + "_core" for p, _, _ in series}
    used = {n for _, _, nodes, _ in c.elems for n in nodes}
    if any(v in used for v in inner.values()):
        raise NetError(f"{c_path}: a net already named like {list(inner.values())[0]}")
    elems = [(k, n, [inner.get(x, x) for x in nodes], rest) for k, n, nodes, rest in c.elems]
    extra = ["* the drawn bench's wiring as lumped resistors between the ports and the core's own nets "
             "(benches/rxnet.py wired, figures from " + drawn_path + ")"]
    for p, r, name in series:
        extra += [f"* {p}: {name}", f"Rwire_{p} {p} {inner[p]} {r:.6g}"]
    c.write(out_path, elems, extra=extra)
    print(f"rxnet: wrote {out_path}: " + ", ".join(f"{p} {r:.4g} ohm ({name})" for p, r, name in series))


# ---------------------------------------------------------------- the resistors' own noise
def split(rc_path, run_dir):
    """F-1 of the rc core's resistors by net group at 2.44 GHz, from a noise run on that core (its
    noise_dev.dat and the run's SIGNOFF_TEMP, read back from run.sp's .temp line): each resistor's output
    noise over the source's at 290 K, as benches/rfpost.py splits F-1 by block. This is their own thermal
    noise only; what a net's resistance does to the signal (the match, the gain) is in the shorting runs."""
    import os
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import rfpost
    rc = Netlist(rc_path)
    net_of = {name.lower(): group(nodes[0]) for kind, name, nodes, _ in rc.elems if kind == "R"}
    temp = re.search(r"^\.temp\s+(\S+)", open(os.path.join(run_dir, "run.sp")).read(), flags=re.M)
    if not temp:
        raise NetError(f"{run_dir}/run.sp: no .temp line")
    temp_c = float(temp[1])
    f, cols = rfpost.read_noise_devices(os.path.join(run_dir, "noise_dev.dat"))
    n_src = sum(rfpost.interp_at(f, cols[f"onoise_{r}"] ** 2, rfpost.F_NF, run_dir) for r in ("rsp", "rsn")
                if f"onoise_{r}" in cols)
    if not n_src > 0:
        raise NetError(f"{run_dir}: no source noise (onoise_rsp, onoise_rsn)")
    n_src0 = n_src * rfpost.T0_K / (temp_c + 273.15)
    out, seen = collections.Counter(), 0
    for name, col in cols.items():
        m = re.fullmatch(r"onoise_r\.xdut\.xcore\.(rw\d+)", name)
        if m:
            if m[1] not in net_of:
                raise NetError(f"{run_dir}: {m[1]} is not a resistor of {rc_path}")
            out[net_of[m[1]]] += rfpost.interp_at(f, col ** 2, rfpost.F_NF, run_dir) / n_src0
            seen += 1
    if seen != len(net_of):
        raise NetError(f"{run_dir}: {seen} of the core's {len(net_of)} resistors in noise_dev.dat")
    print(f"rxnet: {run_dir}: the core's {seen} resistors' own noise by net group at {rfpost.F_NF / 1e9:g} GHz, "
          f"{temp_c:g} C")
    print(f"rx_fm1_wires = {sum(out.values()):.6g}")
    for g in sorted(out):
        print(f"rx_fm1_wire_{g} = {out[g]:.6g}")


# ---------------------------------------------------------------- the what-if decks
DECKS = ("ac", "noise", "s11")
VARIANT_CORE, VARIANT_TOP = "lna_core_v", "esker_wake_v"


def rewrite(text, rules, what):
    """Each (pattern, replacement) must match exactly once in text (re.M)."""
    for pat, new in rules:
        text, n = re.subn(pat, new, text, flags=re.M)
        if n != 1:
            raise NetError(f"{what}: {pat!r} matched {n} times, not once")
    return text


def decks(core_path, folder):
    """FOLDER/ac.sp, noise.sp, s11.sp: the sign-off's benches (benches/*.sp) as they are, but for the
    fixture, which instantiates the top esker_wake_v, the top (spice/esker_wake.sp) with its core
    instance on lna_core_v, and lna_core_v, the core netlist given, renamed. The signoff configuration
    signoff/what_if_variant.toml runs them (deck = "build/rx/$variant/NAME.sp"); its own lna_core is
    then in no instance."""
    import os
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(folder, exist_ok=True)
    rel = lambda *p: os.path.relpath(os.path.join(root, *p), folder)
    core = open(core_path).read()
    core = rewrite(core, [(r"^\.subckt lna_core ", f".subckt {VARIANT_CORE} "),
                          (r"^\.ends lna_core\b.*$", f".ends {VARIANT_CORE}")], core_path)
    with open(os.path.join(folder, "lna_core_v.spice"), "w") as fh:
        fh.write(f"* {core_path} as {VARIANT_CORE} (benches/rxnet.py decks)\n" + core)
    top = open(os.path.join(root, "spice", "esker_wake.sp")).read()
    top = rewrite(top, [(r"^\.subckt esker_wake ", f".subckt {VARIANT_TOP} "),
                        (r"^\.ends esker_wake\b.*$", f".ends {VARIANT_TOP}"),
                        (r"^(xcore .*) lna_core\s*$", rf"\1 {VARIANT_CORE}")], "spice/esker_wake.sp")
    with open(os.path.join(folder, "esker_wake_v.sp"), "w") as fh:
        fh.write(f"* spice/esker_wake.sp with its core on {VARIANT_CORE} (benches/rxnet.py decks)\n" + top)
    fixture = open(os.path.join(root, "benches", "fixture_ss.sp")).read()
    fixture = rewrite(fixture, [(r"^\.include \.\./spice/esker_wake\.sp\s*$", ".include esker_wake_v.sp\n.include lna_core_v.spice"),
                                (r"^\.include \.\./spice/coil\.sp\s*$", f".include {rel('spice', 'coil.sp')}"),
                                (r"^\.include \.\./spice/xfmr\.sp\s*$", f".include {rel('spice', 'xfmr.sp')}"),
                                (r"^(xdut .*) esker_wake\s*$", rf"\1 {VARIANT_TOP}")], "benches/fixture_ss.sp")
    with open(os.path.join(folder, "fixture_v.sp"), "w") as fh:
        fh.write(f"* benches/fixture_ss.sp on {VARIANT_TOP} (benches/rxnet.py decks)\n" + fixture)
    for name in DECKS:
        deck = open(os.path.join(root, "benches", name + ".sp")).read()
        deck = rewrite(deck, [(r"^\.include fixture_ss\.sp\s*$", ".include fixture_v.sp"),
                              (r"^\.include sar_op\.inc\s*$", f".include {rel('benches', 'sar_op.inc')}")],
                       f"benches/{name}.sp")
        title, rest = deck.split("\n", 1)
        with open(os.path.join(folder, name + ".sp"), "w") as fh:
            fh.write(f"{title} (what-if core: {core_path})\n* benches/{name}.sp on fixture_v.sp "
                     f"(benches/rxnet.py decks)\n" + rest)
    print(f"rxnet: wrote {folder}: {', '.join(n + '.sp' for n in DECKS)} on {core_path}")


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "check":
            check(argv[2], argv[3])
        elif len(argv) == 5 and argv[1] == "short":
            short(argv[2], argv[3], argv[4].split(","))
        elif len(argv) == 4 and argv[1] == "split":
            split(argv[2], argv[3])
        elif len(argv) == 4 and argv[1] == "decks":
            decks(argv[2], argv[3])
        elif len(argv) in (5, 6) and argv[1] == "wired" and (len(argv) == 5 or argv[5] == "drains"):
            wired(argv[2], argv[3], argv[4], len(argv) == 6)
        else:
            print(__doc__.split("\n\n")[1])
            return 2
    except (NetError, OSError) as exc:
        print(f"rxnet: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
