"""esker-wake model: the block benches' output read and turned into the model's parameters.

The block benches (model/decks/*.sp, run by model/bench.py in one run folder) echo their results as
lines that start with a tag (core_op, core_y, core_noise, core_dc, bias_op, rfin_y, pas_y, buf_y,
buf_noise). Each reader below takes one tag; a tag that is missing, short or unparsable raises
FitError, so the bench fails rather than fit from a default.

Why the core is carried as its measured admittances: a hybrid-pi with reciprocal capacitances and an
internal cascode node was fitted first (eleven elements, least squares over 100 MHz to 2.44 GHz). It
missed the reverse entries by 60 to 100 % and gave Cgd about equal to Cgs: PSP's charges make the
capacitances non-reciprocal (the gate's current when the source moves is not the source's when the
gate moves), and the cascode's node adds a pole. So the model keeps the core's 3 x 3 admittance
matrix at the band (what an RF designer keeps for a device: its Y-parameters), and reads its
hybrid-pi parameters (gm, Cgs, wT) from it for the equations that use them. Currents that flow inside
the core (the pair's channel noise and third-order current, the cascodes' noise) enter through the
Norton transfer T of a current injected at the pair's drain XP (lna.core_t).
"""
import os
import re

import numpy as np

import lna

NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class FitError(Exception):
    """A block bench's output that cannot be read."""


def tagged(text, tag):
    """Every line of the logs that starts with tag (echo may quote it), split into words."""
    out = []
    for line in text.splitlines():
        words = line.strip().strip('"').split()
        if words and words[0] == tag:
            out.append(words[1:])
    if not out:
        raise FitError(f"no '{tag}' line in the block bench's output")
    return out


def numbers(words, n, what):
    """The last n words as floats, exactly n of them."""
    vals = words[-n:] if len(words) >= n else []
    if len(vals) != n or not all(NUM.match(v) for v in vals):
        raise FitError(f"{what}: expected {n} numbers, got {' '.join(words)!r}")
    return np.array([float(v) for v in vals])


def complex_cols(vals, nf):
    """An echo of k complex vectors of nf points each: all real parts, then all imaginary parts,
    vector by vector (re[nf] im[nf] re[nf] im[nf] ...)."""
    k = len(vals) // (2 * nf)
    v = vals.reshape(k, 2, nf)
    return v[:, 0, :] + 1j * v[:, 1, :]          # [vector, frequency]


# ---------------------------------------------------------------- the passives and the followers
F_BAND = np.array([2.40e9, 2.44e9, 2.48e9])
I_244 = 1                                         # index of 2.44 GHz in F_BAND


def fit_passives(text):
    """rf_input's pi elements, core_passives' Rsh and Ct, the follower's input and gain, at 2.44 GHz."""
    w = 2 * np.pi * F_BAND[I_244]
    rows = {r[0]: numbers(r, 12, "rfin_y " + r[0]) for r in tagged(text, "rfin_y")}
    if set(rows) != {"pin", "gp0"}:
        raise FitError(f"rfin_y: expected the rows pin and gp0, got {sorted(rows)}")
    # each row: current into the block at PIN, then at GP0, for 0.5 V a side
    pin_drive = complex_cols(rows["pin"], 3) / 0.5
    gp0_drive = complex_cols(rows["gp0"], 3) / 0.5
    y11, y21 = pin_drive[0, I_244], pin_drive[1, I_244]
    y12, y22 = gp0_drive[0, I_244], gp0_drive[1, I_244]
    z_series = 1.0 / (-y12)
    p = {
        "cc_f": -1.0 / (w * z_series.imag),
        "cc_esr_ohm": z_series.real,
        "c_pin_f": (y11 + y12).imag / w,
        "rb_ohm": 1.0 / (y22 + y12).real,
        "c_rb_f": (y22 + y12).imag / w,
        "rfin_reciprocity": abs(y12 - y21) / abs(y12),
    }
    y_pas = complex_cols(numbers(tagged(text, "pas_y")[0], 6, "pas_y"), 3)[0, I_244] / 0.5
    p["rsh_ohm"] = 2.0 / y_pas.real          # a half sees Rsh/2
    p["c_tank_f"] = y_pas.imag / w
    buf = complex_cols(numbers(tagged(text, "buf_y")[0], 12, "buf_y"), 3)
    p["buf_g_in_s"] = buf[0, I_244].real
    p["buf_c_in_f"] = buf[0, I_244].imag / w
    p["buf_gain"] = buf[1, I_244]
    p["buf_noise_v2"] = numbers(tagged(text, "buf_noise")[0], 3, "buf_noise")[I_244] ** 2
    return p


# ---------------------------------------------------------------- the DAC and the mirror
def fit_bias(text):
    """I_MD (the mirror diode's current) at every code 0..63."""
    rows = tagged(text, "bias_op")
    codes, i_md = [], []
    for r in rows:
        v = numbers(r, 9, "bias_op")
        bits = v[:6]
        if not np.all((bits == 0) | (bits == 1)):
            raise FitError(f"bias_op: bits {bits}")
        codes.append(int(np.dot(bits, [32, 16, 8, 4, 2, 1])))
        i_md.append(v[6])
    order = np.argsort(codes)
    codes = np.array(codes)[order]
    if list(codes) != list(range(64)):
        raise FitError(f"bias_op: codes {list(codes)} are not 0..63")
    return {"codes": codes, "i_md_a": np.array(i_md)[order]}


# ---------------------------------------------------------------- the core over current
F_LO = 100e6
V_DC_STEP = 0.002
V_DC_SPAN = 0.04


def fit_core(text, temp_k):
    """The core's admittances at each bias, its mirror ratio, channel-noise gamma and the pair's g3."""
    ops = {}
    for r in tagged(text, "core_op"):
        v = numbers(r, 6, "core_op")
        ops[int(v[0])] = v[1:]
    codes = sorted(ops)
    if len(codes) < 4:
        raise FitError(f"core_op: {len(codes)} bias points, need at least 4")
    y_lo = {c: np.zeros((3, 3), complex) for c in codes}
    y_rf = {c: np.zeros((3, 3, 3), complex) for c in codes}     # [frequency, row, column]
    seen = set()
    for r in tagged(text, "core_y"):
        code, port, band = int(r[0]), r[1], r[2]
        col = {"vgd": 0, "vsd": 1, "vdd_d": 2}[port]
        nf = 1 if band == "lo" else 3
        cols = complex_cols(numbers(r, 6 * nf, f"core_y {code} {port} {band}"), nf) / 0.5   # [g s d, f]
        if band == "lo":
            y_lo[code][:, col] = cols[:, 0]
        else:
            y_rf[code][:, :, col] = cols.T
        seen.add((code, port, band))
    missing = [(c, pt, b) for c in codes for pt in ("vgd", "vsd", "vdd_d") for b in ("lo", "rf") if (c, pt, b) not in seen]
    if missing:
        raise FitError(f"core_y: missing {missing[:4]}")
    # the Norton transfer of a current injected at XP to the shorted ports: T_k = current out of the core
    # at port k per ampere into XP (so T_G + T_S + T_D is 1 less what the bulk takes)
    t_lo = {}
    t_rf = {}
    for r in tagged(text, "core_x"):
        code, band = int(r[0]), r[1]
        nf = 1 if band == "lo" else 3
        cols = -complex_cols(numbers(r, 6 * nf, f"core_x {code} {band}"), nf)      # [g s d, f]
        if band == "lo":
            t_lo[code] = cols[:, 0]
        else:
            t_rf[code] = cols.T
    if set(t_lo) != set(codes) or set(t_rf) != set(codes):
        raise FitError("core_x: not one lo and one rf line for every bias point")
    noise = {int(r[0]): numbers(r, 2, "core_noise") for r in tagged(text, "core_noise")}
    dc = {int(r[0]): numbers(r, 41, "core_dc") for r in tagged(text, "core_dc")}
    if set(noise) != set(codes) or set(dc) != set(codes):
        raise FitError("core_noise / core_dc: not one line for every bias point")
    it = np.array([ops[c][0] for c in codes])
    i_md = np.array([ops[c][1] for c in codes])
    if np.any(np.diff(it) <= 0):
        raise FitError("core_op: tail current does not rise with the code")
    params = [lna.core_params(y_lo[c], y_rf[c][I_244], 2 * np.pi * F_LO) for c in codes]
    gm = np.array([q["gm_s"] for q in params])
    # channel noise: the differential drain noise is twice a side's. At 0.5 GHz the pair's channel noise
    # reaches the shorted drain through T_D (about 1) and the cascodes' stays inside them (1 - T_D is
    # about 0): the pair's noise is S_D(0.5 GHz) / |T_D|^2, with gamma = S / (4 k T gm). At 2.44 GHz, what the
    # drain has above |T_D|^2 times the pair's is the cascodes' (their channel and induced gate noise
    # together), as a current between D and XP: S_c = (S_D - |T_D|^2 S_pair) / |1 - T_D|^2.
    s_side = np.array([noise[c] for c in codes]) ** 2 / 2.0          # [bias, (0.5 GHz, 2.44 GHz)]
    t_d_lo = np.array([t_lo[c][2] for c in codes])
    t_d_rf = np.array([t_rf[c][I_244][2] for c in codes])
    s_pair = s_side[:, 0] / np.abs(t_d_lo) ** 2
    gamma = s_pair / (4 * lna.K_B * temp_k * gm)
    s_casc = np.maximum(s_side[:, 1] - np.abs(t_d_rf) ** 2 * s_pair, 0.0) / np.abs(1 - t_d_rf) ** 2
    # g1, g3 of a half from the differential DC transfer: i_diff = G1 v + G3 v^3 + G5 v^5 in v = vid;
    # a half sees v/2 and carries i/2, so g1 = G1 and g3 = 4 G3
    vid = np.linspace(-V_DC_SPAN, V_DC_SPAN, 41)
    g1, g3 = [], []
    for c in codes:
        coef = np.linalg.lstsq(np.vstack([vid, vid ** 3, vid ** 5]).T, dc[c], rcond=None)[0]
        g1.append(coef[0])
        g3.append(4 * coef[1])
    m = it / (32.0 * i_md)
    p = {
        "core_codes": np.array(codes),
        "core_it_a": it,
        "core_f_hz": F_BAND,
        "core_y": np.array([y_rf[c] for c in codes]),
        "core_t": np.array([t_rf[c] for c in codes]),             # [bias, frequency, port]
        "core_vbg_v": np.array([ops[c][2] for c in codes]),
        "core_vtail_v": np.array([ops[c][3] for c in codes]),
        "core_params": params,
        "core_gamma": gamma,
        "core_s_drain": s_side[:, 1],
        "core_s_casc": s_casc,
        "core_t_d_mag": np.abs(t_d_rf),
        "core_g1_s": np.array(g1),
        "core_g3_s_v2": np.array(g3),
        "mirror_m": m,
        "mirror_m_poly": np.polyfit(i_md, m, 1),
    }

    def at(values):
        return lambda i: lna._cubic(it, np.asarray(values, float), i)

    p["gamma_at"] = at(gamma)
    p["casc_noise_at"] = at(s_casc)
    p["g3_at"] = at(g3)

    def core_params_at(i):
        return {k: lna._cubic(it, np.array([q[k] for q in params]), i) for k in params[0]}

    p["core_params_at"] = core_params_at
    return p


# ---------------------------------------------------------------- SPICE numbers and the pair's gate
def spice_number(text):
    """A SPICE number with its scale suffix (8.5n, 0.7n, 30)."""
    m = re.match(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not m:
        raise FitError(f"not a SPICE number: {text!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(m.group(1)) * scale[m.group(2)]


def pair_gate(core_schematic, kit_parm):
    """The pair's gate resistance a side, Zhou 2.4: its width and finger count from the core's schematic
    (the XM1 units), the gate's sheet resistance from the kit's RF model card (rshg, used only with
    rfmode = 1, which the design does not set)."""
    w_total, fingers, l_gate = 0.0, 0, None
    for line in open(core_schematic):
        words = line.split()
        if words and words[0].upper().startswith("XM1["):
            kv = dict(x.split("=", 1) for x in words if "=" in x)
            w_total += spice_number(kv["w"])
            fingers += int(kv["ng"])
            l_gate = spice_number(kv["l"])
    if not fingers:
        raise FitError(f"{core_schematic}: no XM1 unit")
    text = open(kit_parm).read()
    block = text[text.index(".model sg13g2_lv_nmos_psp_rf"):]
    m = re.search(r"rshg\s*=\s*'rfmode\s*\*\s*([\d.]+)'", block)
    if not m:
        raise FitError(f"{kit_parm}: no rshg for sg13g2_lv_nmos_psp_rf")
    rsh = float(m.group(1))
    return {"gate_rsh_ohm_sq": rsh, "pair_w_m": w_total, "pair_fingers": fingers, "pair_l_m": l_gate,
            "gate_r_ohm": lna.gate_resistance(rsh, w_total, l_gate, fingers)}


def wiring(gds):
    """The drawn core's RF wiring resistance a side, the port's landing pad to the devices' terminals, the
    worse of P and N: the drawn bench's effective figure (layout/drawn.py: current leaving in equal shares
    at every finger), computed from the drawn metal, vias and contacts of the GDS with the kit's ITF (the
    gate's poly over the channel left to gate_r). The model carries it; no bench does."""
    import sys
    here = os.path.dirname(os.path.abspath(__file__))
    sys.path.insert(0, os.path.join(here, "..", "layout"))
    try:
        import drawn
    finally:
        sys.path.pop(0)
    if not os.path.exists(gds):
        raise FitError(f"{gds}: no drawn core (make layout-gds)")
    try:
        d = drawn.Drawn.read(gds)
        out = {}
        for key, nets, kind in (("wiring_gate_ohm", ("GP", "GN"), "gate"),
                                ("wiring_source_ohm", ("SP", "SN"), "diff"),
                                ("wiring_drain_ohm", ("DP", "DN"), "diff")):
            out[key] = max(drawn.net_resistance(d, n, kind)["eff"] for n in nets)
    except drawn.DrawnError as exc:
        raise FitError(f"{gds}: {exc}") from None
    return out


# ---------------------------------------------------------------- the transistors' gains
def transistor_gains(text):
    """The whole LNA's gain at 2.44 GHz at each code (lna.sp): code -> (tail current, complex gain)."""
    out = {}
    for r in tagged(text, "lna_code"):
        v = numbers(r, 9, "lna_code")
        bits = v[:6]
        code = int(np.dot(bits, [32, 16, 8, 4, 2, 1]))
        out[code] = (v[6], v[7] + 1j * v[8])
    if sorted(out) != list(range(64)):
        raise FitError(f"lna_code: codes {sorted(out)} are not 0..63")
    return out
