"""esker-wake: the LNA's equations, one function a block (differential-mode half circuit).

Source throughout: J. J. Zhou, "CMOS Low Noise Amplifier Design Utilizing Monolithic Transformers"
(PhD thesis, Oregon State University, 1998), cited as Zhou with its section:
  2.4  the gate's distributed resistance, R/(12 N^2) with both ends of each finger contacted
  2.6, 2.7  induced gate noise, gg = w^2 Cgs^2 / (5 gm), its correlation with the channel noise
  3.1.2  nonlinearity: a1, a3 of the power series, IIP3 amplitude sqrt(4/3 |a1/a3|), 1 dB point
  3.2.2, 3.2.3  the LC-tuned and the inductively degenerated stage, Re Zin = wT Ls
  3.3.1  its noise factor
  5.4  the monolithic transformer: (1+k)L in differential mode, (1-k)L in common mode

The LNA is symmetric and driven differentially, so one half is solved, with every centre point (the
tail, VBG, the load's centre tap VDDLNA) at AC ground. A half sees the half of each differential
quantity: 50 ohm of the 100 ohm source, half of the shunt Rsh. The half circuit's nodes are

    PIN --[Cc]-- GP0 --[Lg]-- G ==[ core: G S D ]== D --+-- load: coil, tank, Rsh/2, follower
                  |                 |                   |
                 Rb                [Zs] degeneration   (OUT = follower's output, mixer model)

and every block is an admittance between them. The core (the pair with its cascode, drawn and
extracted) is carried as its own three-port admittance matrix, measured by its block bench at the
code's tail current (model/fit.py says why); every other block is the equation of its elements.
Units are SI throughout (ohm, F, H, S, A, V, Hz, K).
"""
import numpy as np
import skrf

K_B = 1.380649e-23          # J/K
T0 = 290.0                  # K, the noise figure's reference temperature
F_Q = 2.4e9                 # Hz: the coils' Q is stated at this frequency (spice/coil.sp, xfmr.sp)
R_SRC_HALF = 50.0           # ohm: half of the 100 ohm differential source
PIN, GP0, G, S, D = range(5)  # node indices of the half circuit
N_NODES = 5

# The coils as designed: lumped models outside the drawn core (the top's header, "Sizes of the passives
# that live here"; the architecture's coil and xfmr blocks). The model carries the design's values, not
# the netlist's: its comparison with the transistors (row model_gain) is what checks that the top
# instantiates them as designed (a coil's value or a transformer's winding sense changed there moves
# the transistors' gain away from the model's).
DESIGN_COILS = {
    "lg_h": 8.5e-9, "lg_q": 30.0,                        # gate coil a side, Q 30
    "deg_l_h": 0.7e-9, "deg_k": 0.5, "deg_q": 10.0,      # degeneration transformer: (1+k)L = 1.05 nH a side
    "load_l_h": 1.0e-9, "load_k": 0.7, "load_q": 10.0,   # load transformer: 2(1+k)L = 3.4 nH differential
}


# ---------------------------------------------------------------- passive blocks (equations)
def coil_z(w, l, q):
    """Series coil, Zhou 3.2.2 (an inductance Lg with its series loss RL): Z = RL + jwL, where the
    loss is set by Q at 2.4 GHz, RL = 2 pi 2.4 GHz L / Q (the project's coil model)."""
    return 2 * np.pi * F_Q * l / q + 1j * w * l


def xfmr_dm_z(w, l, k, q):
    """One side of a transformer driven differentially (Zhou 5.4): the two coils' fluxes add, so a
    side sees (1+k)L with one coil's loss: Z = RL + jw(1+k)L."""
    return 2 * np.pi * F_Q * l / q + 1j * w * (1 + k) * l


def xfmr_cm_z(w, l, k, q):
    """One side of the same transformer in common mode (Zhou 5.4): the fluxes cancel, (1-k)L."""
    return 2 * np.pi * F_Q * l / q + 1j * w * (1 - k) * l


def rf_input_y(w, p):
    """The pin's DC block and the gate bias (rf_input), a pi of its elements (fitted by .ac):
    a series Cc with its series resistance between PIN and GP0, the pin's shunt capacitance to
    ground, and at GP0 the bias resistor Rb (to VBG, AC ground) with its capacitance.
    Returns (y_series, y_shunt_pin, y_shunt_gp0)."""
    y_series = 1.0 / (p["cc_esr_ohm"] + 1.0 / (1j * w * p["cc_f"]))
    y_pin = 1j * w * p["c_pin_f"]
    y_gp0 = 1.0 / p["rb_ohm"] + 1j * w * p["c_rb_f"]
    return y_series, y_pin, y_gp0


def tank_y(w, p):
    """The load a side (the load transformer's coil, Zhou 5.4, with the tank's MIM capacitor and
    half the shunt Rsh of core_passives): Y = 1/(RL + jw(1+k)L) + 2/Rsh + jw Ct."""
    z_coil = xfmr_dm_z(w, p["load_l_h"], p["load_k"], p["load_q"])
    return 1.0 / z_coil + 2.0 / p["rsh_ohm"] + 1j * w * p["c_tank_f"]


def follower_y(w, p):
    """The source follower's input (sf_buffer into the mixer model, fitted by .ac): a capacitance
    with the follower's (negative) input conductance, Y = Gin + jw Cin."""
    return p["buf_g_in_s"] + 1j * w * p["buf_c_in_f"]


def load_y(w, p):
    """All that hangs on the drain D of a half: the tank and the follower's input."""
    return tank_y(w, p) + follower_y(w, p)


# ---------------------------------------------------------------- the DAC and the mirror
def tail_current(code, p):
    """Code -> tail current. idac6 and the base current feed the mirror's diode MD (its current
    I_MD(code) is read by op at each of the 64 codes); the tail, 32 units beside the one-unit diode,
    carries I_T = 32 I_MD m, where m < 1 is the mirror's ratio error (the tail sits at a lower Vds
    than the diode), fitted against I_MD on the core's bench."""
    i_md = np.interp(code, p["codes"], p["i_md_a"])
    m = np.polyval(p["mirror_m_poly"], i_md)
    return 32.0 * i_md * m


# ---------------------------------------------------------------- the core
def core_y(w, i_t, p):
    """The pair with its cascode, seen at G, S and D of a half in differential mode: the 3 x 3
    admittance matrix (currents into the core per volt), measured by the core's bench at nine tail
    currents and three frequencies in the band, interpolated in frequency (linear, within the
    band) and in the tail current (cubic). Its readable parameters (gm, gmb, gds, Cgs, Cgd, wT, the
    cascode's current gain) are drawn from it in core_params()."""
    return _core_at(p["core_y"], w, i_t, p)


def core_t(w, i_t, p):
    """Where a current inside the core goes: for 1 A injected at the pair's drain XP (the cascode's
    source) with the ports shorted, the currents T_G, T_S, T_D that leave the core at G, S and D,
    measured by the core's bench like its admittances. By superposition a current i between XP and a
    port is, seen from outside, the currents T i at the ports (its Norton equivalent): this is how the
    pair's channel noise and its third-order current, which flow from XP to S, and the cascodes'
    noise, from D to XP, enter the half circuit."""
    return _core_at(p["core_t"], w, i_t, p)


def _core_at(data, w, i_t, p):
    """A core quantity [bias, frequency, ...] at w (linear in frequency, within the band) and at the
    tail current i_t (cubic)."""
    f = w / (2 * np.pi)
    fs = p["core_f_hz"]
    if not (fs[0] - 1.0 <= f <= fs[-1] + 1.0):
        raise ValueError(f"core: {f:.4g} Hz lies outside the core's measured band {fs[0]:.4g}-{fs[-1]:.4g} Hz")
    k = min(max(int(np.searchsorted(fs, f)) - 1, 0), len(fs) - 2)
    t = (f - fs[k]) / (fs[k + 1] - fs[k])
    at_f = (1 - t) * data[:, k] + t * data[:, k + 1]
    flat = at_f.reshape(at_f.shape[0], -1)
    out = np.array([_cubic(p["core_it_a"], flat[:, n].real, i_t) + 1j * _cubic(p["core_it_a"], flat[:, n].imag, i_t)
                    for n in range(flat.shape[1])])
    return out.reshape(at_f.shape[1:])


def _cubic(x, y, x0):
    """Cubic interpolation through the four measured points nearest x0 (beyond 2 % outside them: refused)."""
    if not (x[0] * 0.98 <= x0 <= x[-1] * 1.02):   # within 2 % of the measured range
        raise ValueError(f"tail current {x0:.4g} A lies outside the core's measured range {x[0]:.4g}-{x[-1]:.4g} A")
    k = int(np.clip(np.searchsorted(x, x0) - 2, 0, len(x) - 4))
    xs, ys = x[k:k + 4], y[k:k + 4]
    # Lagrange's form of the cubic through the four points
    return float(sum(ys[i] * np.prod([(x0 - xs[j]) / (xs[i] - xs[j]) for j in range(4) if j != i]) for i in range(4)))


def core_params(y_lo, y_rf, w_lo):
    """Readable parameters of the core from its admittances (quasi-static hybrid-pi at 100 MHz):
    gm = Re Y_DG, gmb + gds = -Re Y_DS - gm, Cgs from the gate's current when the source is driven
    (-Im Y_GS / w), the whole gate capacitance C_GG = Im Y_GG / w, wT = gm / C_GG; the cascode's
    current gain at the band, alpha = Y_DG(rf) / Y_DG(lo) (Zhou 3.2.3: the cascode isolates the
    load; alpha falls as the pair's drain capacitance shunts the cascode's source)."""
    gm = y_lo[2, 0].real
    cgs = -y_lo[0, 1].imag / w_lo
    cgg = y_lo[0, 0].imag / w_lo
    cgd = -y_lo[0, 2].imag / w_lo
    return {
        "gm_s": gm,
        "gmb_plus_gds_s": -y_lo[2, 1].real - gm,
        "gout_s": y_lo[2, 2].real,
        "cgs_f": cgs,
        "cgd_f": cgd,
        "cgg_f": cgg,
        "wt_rad_s": gm / cgg,
        "cascode_alpha_mag": abs(y_rf[2, 0] / y_lo[2, 0]),
        "gate_g_rf_s": y_rf[0, 0].real,
    }


# ---------------------------------------------------------------- the half circuit
def half_circuit_y(w, i_t, p, rs=R_SRC_HALF, series=None):
    """The nodal admittance matrix of the half circuit (nodes PIN GP0 G S D) at the tail current i_t,
    with the source resistance rs at PIN (None: no source). series = {"gate": R_g, "source": R_s,
    "xp_kappa": k} puts resistances in series with the gate coil (between it and G) and with the
    degeneration coil (between S and it), and scales the pair's current that reaches D (the core's
    Y_DG and Y_DS) by k, the loss of a resistance in XP (xp_kappa): the gate's distributed resistance and
    the drawn wiring, which the extracted core's measured admittances do not hold (lna_noise)."""
    series = series or {}
    yy = np.zeros((N_NODES, N_NODES), complex)

    def branch(a, b, y):
        yy[a, a] += y
        yy[b, b] += y
        yy[a, b] -= y
        yy[b, a] -= y

    y_series, y_pin, y_gp0 = rf_input_y(w, p)
    branch(PIN, GP0, y_series)
    yy[PIN, PIN] += y_pin
    yy[GP0, GP0] += y_gp0
    branch(GP0, G, 1.0 / (coil_z(w, p["lg_h"], p["lg_q"]) + series.get("gate", 0.0)))
    yy[S, S] += 1.0 / (xfmr_dm_z(w, p["deg_l_h"], p["deg_k"], p["deg_q"]) + series.get("source", 0.0))
    yy[D, D] += load_y(w, p)
    yc = np.array(core_y(w, i_t, p))
    yc[2, 0:2] *= series.get("xp_kappa", 1.0)
    for a, na in enumerate((G, S, D)):
        for b, nb in enumerate((G, S, D)):
            yy[na, nb] += yc[a, b]
    if rs is not None:
        yy[PIN, PIN] += 1.0 / rs
    return yy


def solve(yy, inject):
    """Node voltages for current injections (dict node -> A) into the nodal matrix yy."""
    i = np.zeros(yy.shape[0], complex)
    for n, val in inject.items():
        i[n] += val
    return np.linalg.solve(yy, i)


def gain_pins_to_d(w, i_t, p):
    """Voltage gain from the pins to the buffer input, V(DP,DN)/V(RFINP,RFINN) = v_D/v_PIN of a half
    (the ac bench's figure): PIN driven by a source of any resistance, the ratio does not depend on it."""
    v = solve(half_circuit_y(w, i_t, p), {PIN: 1.0 / R_SRC_HALF})
    return v[D] / v[PIN]


def zin_half(w, i_t, p):
    """Input impedance of a half at PIN (no source): v/i for 1 A into PIN. Zin,dm = 2 Zin,half."""
    v = solve(half_circuit_y(w, i_t, p, rs=None), {PIN: 1.0})
    return v[PIN]


def s11_db(w, i_t, p):
    """S11 of the differential input to 100 ohm, (Zdm - 100)/(Zdm + 100) with Zdm = 2 Zin,half, through
    scikit-rf's impedance-to-scattering conversion (as the s11 bench's post computes it)."""
    z = 2 * zin_half(w, i_t, p)
    s11 = skrf.network.z2s(np.array([[[z]]]), z0=2 * R_SRC_HALF)[0, 0, 0]
    return 20 * np.log10(abs(s11))


def re_zin_degenerated(gm, cgs, ls_eff):
    """Zhou 3.2.3: the inductively degenerated stage's input resistance, Re Zin = gm Ls / Cgs =
    wT Ls (with Ls the degeneration a side sees, here (1+k)Ls of the transformer, Zhou 5.4)."""
    return gm * ls_eff / cgs


def gate_resistance(rsh_gate, w_total, l_gate, n_fingers):
    """Zhou 2.4: a gate of total width W split into N fingers, each contacted at both ends, has the
    distributed resistance R/(12 N^2), with R = Rsh W / L the resistance of the whole width as one strip."""
    return rsh_gate * w_total / l_gate / (12.0 * n_fingers ** 2)


def transfer_to(yy, node):
    """The transfer from a current into each node to the voltage of one node (a row of yy's inverse)."""
    return np.linalg.solve(yy.T, np.eye(yy.shape[0])[node])


def inner_current(t):
    """The weights at the ports of a current that flows inside the core from XP to S (the pair's
    channel current, its noise and its third-order current): T at the ports, less the current at S."""
    t_g, t_s, t_d = t
    return {G: t_g, S: t_s - 1.0, D: t_d}


def through(z_out, weights):
    """The voltage at z_out's node for a current injected at the nodes with the given weights."""
    return sum(z_out[n] * c for n, c in weights.items())


# ---------------------------------------------------------------- noise
def noise_factor(yy, out_node, src_node, rs, sources, out_gain=1.0, out_noise_v2=0.0):
    """Noise factor from a nodal matrix (Zhou 3.1.1, 3.3.1): F = 1 + sum of each source's output noise
    over the source resistance's at T0. Each source is (name, {node: coefficient}, S in A^2/Hz): a
    current injected at the nodes with the given weights (+1 into a node, -1 out of one). out_gain
    takes the node's voltage on to the output (the follower), out_noise_v2 adds the output's own
    noise (V^2/Hz). Returns F and the split {name: share of F - 1}."""
    return noise_split(transfer_to(yy, out_node), src_node, rs, sources, out_gain, out_noise_v2)


def source_noise(z_out, src_node, rs, out_gain=1.0):
    """The output noise of the source resistance rs at src_node, at T0 (V^2/Hz)."""
    return abs(z_out[src_node] * out_gain) ** 2 * 4 * K_B * T0 / rs


def noise_split(z_out, src_node, rs, sources, out_gain=1.0, out_noise_v2=0.0):
    """noise_factor from the transfer z_out to the output node (transfer_to)."""
    n_src = source_noise(z_out, src_node, rs, out_gain)
    split = {}
    for name, weights, psd in sources:
        split[name] = split.get(name, 0.0) + abs(through(z_out, weights) * out_gain) ** 2 * psd / n_src
    if out_noise_v2:
        split["followers_mixer"] = split.get("followers_mixer", 0.0) + out_noise_v2 / n_src
    return 1.0 + sum(split.values()), split


def induced_gate_noise(w, gm, cgs, gamma, temp_k):
    """Zhou 2.6, 2.7: the channel's induced gate noise, i_g^2 = 4 k T delta gg with gg = w^2 Cgs^2 /
    (5 gm) and delta = 2 gamma (4/3 for gamma = 2/3); correlated with the channel noise by c = 0.395 j."""
    gg = w ** 2 * cgs ** 2 / (5.0 * gm)
    return 4 * K_B * temp_k * 2.0 * gamma * gg


C_CORR = 0.395j  # Zhou 2.6: correlation coefficient of induced gate noise and channel noise (long channel)


def lna_noise(w, i_t, p, temp_k, with_gate_r=False, wiring=None):
    """Noise factor of the LNA at the buffered output, as the noise bench measures it (Zhou 3.3.1 with
    the blocks' own losses). Sources, each a current into the half circuit's nodes:
      rb         Rb at GP0; lg: the gate coil's loss (a Norton current across the coil);
      deg_coils  the degeneration coil's loss; load_coils: the load coil's loss; rsh: Rsh/2;
      pair       the channel noise 4 k T gamma gm, from XP to S inside the core: T at the ports, -1 at S;
      igate      the induced gate noise (Zhou 2.6) from S to G, correlated with the channel noise
                 (c = 0.395 j), estimated from the channel-noise model: PSP computes its own in .noise;
      cascodes   the cascodes' noise (channel and induced gate), from D to XP: +1 at D, -T at the ports;
      followers_mixer  the followers' and the mixer resistor's noise at the output;
      gate_r     (with_gate_r) the gate's distributed resistance R/(12 N^2) in series with G, which the
                 kit's PSP leaves out at rfmode = 0 (Zhou 2.4);
      wiring_gate, wiring_source, wiring_xp, wiring_vcg  (with_gate_r) the drawn core's wiring
                 resistance, which the benches' capacitance-only netlist leaves out (wiring_noise below):
                 the drawn bench's effective figures for the gate and the source (p's wiring_gate_ohm,
                 wiring_source_ohm), or the resistances that `wiring` gives ({net: ohm a half}, nets of
                 WIRING_NETS; make rx's figures from the resistance extraction). The drain wiring lies
                 in series with the cascodes' drains, a current source: its noise reaches D only through
                 their output conductance and drain capacitance, and the model leaves it out.
    With with_gate_r the gate's resistances (R/(12 N^2) and the gate wiring) and the source wiring also
    stand in the half circuit, in series with the gate coil and the degeneration coil (half_circuit_y's
    series): the input's match and the gain lose by them, and every other source's share grows with
    that loss. XP's wiring takes its share of the pair's current away from the cascode (xp_kappa), which
    scales what reaches D of the pair's signal and channel noise. VCG's enters as noise only (its loss,
    omega Cgs R with the cascodes' gates, is under 0.01).
    The source is the 50 ohm half source at T0; every other resistor and device sits at temp_k.
    Returns F and the split of F - 1."""
    r_wire = {}
    series = None
    if with_gate_r:
        r_wire = {"gate": p["wiring_gate_ohm"], "source": p["wiring_source_ohm"]}
        r_wire.update(wiring or {})
        series = {"gate": p["gate_r_ohm"] + r_wire.get("gate", 0.0), "source": r_wire.get("source", 0.0),
                  "xp_kappa": xp_kappa(w, i_t, p, temp_k, r_wire.get("xp", 0.0))}
    elif wiring:
        raise ValueError("lna_noise: wiring needs with_gate_r")
    yy = half_circuit_y(w, i_t, p, series=series)
    kt = 4 * K_B * temp_k
    cp = p["core_params_at"](i_t)
    gm, cgs = cp["gm_s"], cp["cgs_f"]
    gamma = p["gamma_at"](i_t)
    s_id = kt * gamma * gm
    t_g, t_s, t_d = core_t(w, i_t, p)
    t_d = t_d * (series or {}).get("xp_kappa", 1.0)      # what reaches D through a resistance in XP
    pair_w = inner_current((t_g, t_s, t_d))
    z_lg = coil_z(w, p["lg_h"], p["lg_q"])
    z_deg = xfmr_dm_z(w, p["deg_l_h"], p["deg_k"], p["deg_q"])
    z_load = xfmr_dm_z(w, p["load_l_h"], p["load_k"], p["load_q"])
    # a noise voltage in series with a coil is a current v / Z across the coil's whole branch
    z_g_branch = z_lg + (series or {}).get("gate", 0.0)
    z_s_branch = z_deg + (series or {}).get("source", 0.0)
    srcs = [
        ("rb", {GP0: 1}, kt / p["rb_ohm"]),
        ("lg", {GP0: 1, G: -1}, kt * z_lg.real / abs(z_g_branch) ** 2),
        ("deg_coils", {S: 1}, kt * z_deg.real / abs(z_s_branch) ** 2),
        ("load_coils", {D: 1}, kt * z_load.real / abs(z_load) ** 2),
        ("rsh", {D: 1}, kt * 2.0 / p["rsh_ohm"]),
        ("pair", pair_w, s_id),
        ("cascodes", {G: -t_g, S: -t_s, D: 1.0 - t_d}, p["casc_noise_at"](i_t)),
    ]
    a_f = p["buf_gain"]
    z_out = transfer_to(yy, D)
    _, split = noise_split(z_out, PIN, R_SRC_HALF, srcs, out_gain=a_f, out_noise_v2=p["buf_noise_v2"])
    # the induced gate noise, with its correlation to the channel noise: E[i_g i_d*] = c sqrt(S_g S_d)
    h_d = through(z_out, pair_w)
    h_g = z_out[G] - z_out[S]
    s_ig = induced_gate_noise(w, gm, cgs, gamma, temp_k)
    cross = 2 * np.real(h_g * np.conj(h_d) * C_CORR * np.sqrt(s_ig * s_id))
    n_src = source_noise(z_out, PIN, R_SRC_HALF, a_f)
    split["igate"] = (abs(h_g) ** 2 * s_ig + cross) * abs(a_f) ** 2 / n_src
    if with_gate_r:
        # the gate resistance's noise voltage in series with the coil: a current v / Z across its branch
        split["gate_r"] = abs((z_out[GP0] - z_out[G]) / z_g_branch * a_f) ** 2 * kt * p["gate_r_ohm"] / n_src
        for net, val in wiring_noise(w, i_t, p, temp_k, r_wire, series).items():
            split["wiring_" + net] = val
    return 1.0 + sum(split.values()), split


WIRING_NETS = ("gate", "source", "xp", "vcg")


def cascode_gm(i_t, p, temp_k):
    """The cascode's transconductance a half, from its measured noise: the core bench gives the cascodes'
    noise as a current S_c between D and XP (channel and induced gate noise together); with the channel
    noise 4 k T gamma g_mc and the pair's fitted gamma (the same device at the same current),
    g_mc = S_c / (4 k T gamma). The induced gate noise in S_c makes it an upper bound."""
    return p["casc_noise_at"](i_t) / (4 * K_B * temp_k * p["gamma_at"](i_t))


def xp_kappa(w, i_t, p, temp_k, r_x):
    """What a resistance R_x in XP leaves of the pair's current that reaches D. The pair's current at XP
    divides between the cascode's source, an admittance g_mc, and all else at XP (its capacitance, the
    pair's output), Y_x; with the ports shorted the core's bench measures the cascode's share,
    T_D = g_mc / (g_mc + Y_x), so Y_x = g_mc (1 - T_D) / T_D. R_x in series with the cascode's source
    makes its admittance g_mc / (1 + g_mc R_x), and the share
        T_D' = T_D / (1 + g_mc R_x (1 - T_D)),   kappa = T_D' / T_D = 1 / (1 + g_mc R_x (1 - T_D)).
    At 2.44 GHz XP's capacitance is of the cascode's g_mc (T_D well under 1), so a few ohm cost a tenth
    of a dB of gain. g_mc from cascode_gm."""
    t_d = core_t(w, i_t, p)[2]
    return 1.0 / (1.0 + cascode_gm(i_t, p, temp_k) * r_x * (1.0 - t_d))


def wiring_noise(w, i_t, p, temp_k, r_ohm, series=None):
    """The drawn wiring's own thermal noise as shares of F - 1, a term a net, for the resistances r_ohm
    {net: ohm a half} (nets of WIRING_NETS), in the half circuit with the series resistances `series`
    (half_circuit_y). Each R is a noise voltage v, 4 k T R, in series somewhere in the half circuit;
    N_src is the 50 ohm half source's output noise at T0, a_f the follower's gain, z the transfer to D
    (transfer_to), Z_g and Z_s the gate coil's and the degeneration coil's branches with their series R:
      gate    R_g between the gate coil and G, in series with the coil: a current v / Z_g across the
              branch (GP0 to G), F-1 = |(z_GP0 - z_G) / Z_g|^2 |a_f|^2 4kT R_g / N_src
      source  R_s between S and the degeneration coil: a current v / Z_s into S,
              F-1 = |z_S / Z_s|^2 |a_f|^2 4kT R_s / N_src
      xp      R_x between the pair's drains and the cascodes' sources (the net XP, which the core's
              measured admittances hold at no resistance): v in series with the cascode's source moves
              its channel current as its gate-source voltage does, by g_mc v, which is where the
              cascode's own channel noise sits (a current from D to XP, entering the half circuit through
              T as the cascodes' term does): F-1 = |z_D (1 - T_D) - z_G T_G - z_S T_S|^2 |a_f|^2
              g_mc^2 4kT R_x / N_src
      vcg     R_c between the cascodes' gates and VCG's AC ground: v at the cascode's gate, the same
              current g_mc v, F-1 as xp's with R_c. In differential mode the virtual ground lies between
              the two sides' gates, so a half's R_c is half the P-to-N resistance of VCG's wiring.
    g_mc from cascode_gm."""
    unknown = set(r_ohm) - set(WIRING_NETS)
    if unknown:
        raise ValueError(f"wiring_noise: no term for {sorted(unknown)}")
    series = series or {}
    yy = half_circuit_y(w, i_t, p, series=series)
    kt = 4 * K_B * temp_k
    a_f = p["buf_gain"]
    z_out = transfer_to(yy, D)
    n_src = source_noise(z_out, PIN, R_SRC_HALF, a_f)
    z_g = coil_z(w, p["lg_h"], p["lg_q"]) + series.get("gate", 0.0)
    z_s = xfmr_dm_z(w, p["deg_l_h"], p["deg_k"], p["deg_q"]) + series.get("source", 0.0)
    t_g, t_s, t_d = core_t(w, i_t, p)
    t_d = t_d * series.get("xp_kappa", 1.0)
    h_casc = through(z_out, {G: -t_g, S: -t_s, D: 1.0 - t_d})
    g_mc = cascode_gm(i_t, p, temp_k)
    per_ohm = {
        "gate": abs((z_out[GP0] - z_out[G]) / z_g * a_f) ** 2 * kt / n_src,
        "source": abs(z_out[S] / z_s * a_f) ** 2 * kt / n_src,
        "xp": abs(h_casc * a_f) ** 2 * g_mc ** 2 * kt / n_src,
        "vcg": abs(h_casc * a_f) ** 2 * g_mc ** 2 * kt / n_src,
    }
    return {net: per_ohm[net] * r for net, r in r_ohm.items()}


def wiring_cost_per_ohm(w, i_t, p, temp_k):
    """What each net's wiring adds to F, per ohm a half: F with one ohm on that net alone (its noise and,
    for the gate and the source, its loss in the half circuit) less F with no wiring, both with the
    gate's R/(12 N^2) (lna_noise with with_gate_r). The secant over one ohm; the drawn figures are
    0.2 to 3 ohm, and the terms are linear in R but for the loss, which is (1 + R/Re Zin)^2 to first order."""
    zero = {n: 0.0 for n in WIRING_NETS}
    f0, _ = lna_noise(w, i_t, p, temp_k, with_gate_r=True, wiring=zero)
    out = {}
    for net in WIRING_NETS:
        f1, _ = lna_noise(w, i_t, p, temp_k, with_gate_r=True, wiring=dict(zero, **{net: 1.0}))
        out[net] = f1 - f0
    return out


# ---------------------------------------------------------------- linearity
def iip3_dbm(w, i_t, p):
    """IIP3 at the pins, from the pair's third-order transconductance with the degeneration's feedback
    (Zhou 3.1.2). The pair's current a half is i = g1 v + g3 v^3 in its gate-source voltage v; for two
    tones of amplitude A_gs at G-S, the IM3 current is (3/4) g3 A_gs^3. The linear network (with the
    degeneration) sets A_gs = |H_gs| e per source EMF e, and takes both the fundamental (H_D) and the
    IM3 current (Z_t, injected like the channel current) to D. IIP3 is where they are equal:
        e^2 = (4/3) |H_D| / (|g3| |H_gs|^3 |Z_t|)
    and its power is the available power of the 100 ohm differential source, e^2 / 200 (peak EMF e a side).
    Returns (IIP3 dBm, input 1 dB compression dBm by Zhou (3.5): IIP3 - 9.6 dB, first order)."""
    yy = half_circuit_y(w, i_t, p)
    v = solve(yy, {PIN: 1.0 / R_SRC_HALF})      # 1 V EMF behind 50 ohm
    h_gs = v[G] - v[S]
    h_d = v[D]
    z_t = through(transfer_to(yy, D), inner_current(core_t(w, i_t, p)))   # the IM3 current, XP to S, to v_D
    g3 = abs(p["g3_at"](i_t))
    e2 = 4.0 / 3.0 * abs(h_d) / (g3 * abs(h_gs) ** 3 * abs(z_t))
    p_w = e2 / 200.0
    iip3 = 10 * np.log10(p_w / 1e-3)
    return iip3, iip3 - 9.64
