"""Known answers for the model's equations (model/lna.py), on ideal inputs written here.

- a lossless tank (the load transformer's coil in differential mode with the tank capacitor) has no
  susceptance at 1/sqrt((1+k) L C) (Zhou, "CMOS Low Noise Amplifier Design Utilizing Monolithic
  Transformers", section 5.4, (1+k)L in differential mode);
- an ideal device (gm and Cgs only) with a lossless degeneration has Re Zin = gm Ls(1+k) / Cgs =
  wT Ls(1+k) (section 3.2.3), found by the model's own nodal solve of the half circuit;
- a matched resistive pad at T0 has a noise factor equal to its loss (the model's noise_factor);
- the gate's distributed resistance with both ends contacted is R/(12 N^2) (section 2.4);
- the drawn wiring's gate term and the gain with it (model/lna.py, wiring_noise and half_circuit_y's
  series) equal a nodal solve with the resistor drawn in; a voltage at an ideal cascode's source or gate
  (all of XP's current reaching D) adds no noise.
"""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import lna  # noqa: E402

W0 = 2 * np.pi * 2.44e9


def test_lossless_tank_resonance():
    p = {"load_l_h": 1.0e-9, "load_k": 0.7, "load_q": 1e15, "rsh_ohm": 1e18, "c_tank_f": 2.5e-12}
    w_res = 1 / np.sqrt((1 + 0.7) * 1.0e-9 * 2.5e-12)
    y = lna.tank_y(w_res, p)
    assert abs(y.imag) < 1e-9 * w_res * 2.5e-12
    assert lna.tank_y(1.05 * w_res, p).imag > 0 > lna.tank_y(0.95 * w_res, p).imag   # capacitive above


def test_transformer_modes():
    l, k = 0.7e-9, 0.5
    assert lna.xfmr_dm_z(W0, l, k, 1e15).imag == pytest.approx(W0 * 1.5 * l)
    assert lna.xfmr_cm_z(W0, l, k, 1e15).imag == pytest.approx(W0 * 0.5 * l)


def ideal_stage(gm, cgs, ls, k):
    """Parameters of a half circuit whose core is an ideal device (gm, Cgs), with lossless coils, a
    DC block and bias resistor that vanish, and a resistive load on the drain."""
    y = np.zeros((3, 3), complex)
    y[0, 0], y[0, 1] = 1j * W0 * cgs, -1j * W0 * cgs
    y[1, 0], y[1, 1] = -1j * W0 * cgs - gm, 1j * W0 * cgs + gm
    y[2, 0], y[2, 1] = gm, -gm
    band = np.array([2.40e9, 2.44e9, 2.48e9])
    # the same matrix at every frequency of the band is right at 2.44 GHz only: the test solves there
    core = np.array([[y] * 3] * 4)
    return {
        "cc_f": 1e-6, "cc_esr_ohm": 0.0, "c_pin_f": 0.0, "rb_ohm": 1e18, "c_rb_f": 0.0,
        "lg_h": 1e-9, "lg_q": 1e15, "deg_l_h": ls, "deg_k": k, "deg_q": 1e15,
        "load_l_h": 1e-9, "load_k": 0.7, "load_q": 1e15, "rsh_ohm": 200.0, "c_tank_f": 1e-12,
        "buf_g_in_s": 0.0, "buf_c_in_f": 0.0,
        "core_f_hz": band, "core_it_a": np.array([1e-3, 2e-3, 3e-3, 4e-3]), "core_y": core,
    }


def test_degenerated_stage_re_zin():
    gm, cgs, ls, k = 20e-3, 0.5e-12, 0.7e-9, 0.5
    p = ideal_stage(gm, cgs, ls, k)
    z = lna.zin_half(W0, 2.5e-3, p)
    assert z.real == pytest.approx(lna.re_zin_degenerated(gm, cgs, ls * (1 + k)), rel=1e-6)
    assert z.real == pytest.approx((gm / cgs) * ls * (1 + k), rel=1e-6)          # wT Ls(1+k)


@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_matched_pad_noise_factor_is_its_loss(loss_db):
    z0 = 50.0
    kk = 10 ** (loss_db / 20)
    r_sh = z0 * (kk + 1) / (kk - 1)
    r_se = z0 * (kk ** 2 - 1) / (2 * kk)
    g = 1 / np.array([z0, r_sh, r_se, r_sh, z0])   # source, shunt, series, shunt, noiseless load
    yy = np.array([[g[0] + g[1] + g[2], -g[2]], [-g[2], g[2] + g[3] + g[4]]], complex)
    kt0 = 4 * lna.K_B * lna.T0
    sources = [("shunt_in", {0: 1}, kt0 * g[1]), ("series", {0: 1, 1: -1}, kt0 * g[2]),
               ("shunt_out", {1: 1}, kt0 * g[3])]
    f, split = lna.noise_factor(yy, 1, 0, z0, sources)
    assert f == pytest.approx(10 ** (loss_db / 10), rel=1e-9)
    assert sum(split.values()) == pytest.approx(f - 1, rel=1e-12)


def test_gate_resistance_r_over_12n2():
    # one strip of 400 um x 0.13 um at 3 ohm/sq is 9231 ohm; 64 fingers contacted at both ends
    r = lna.gate_resistance(3.0, 400e-6, 0.13e-6, 64)
    assert r == pytest.approx(3.0 * 400 / 0.13 / (12 * 64 ** 2), rel=1e-12)
    assert lna.gate_resistance(3.0, 400e-6, 0.13e-6, 32) == pytest.approx(4 * r)


def test_s11_of_a_matched_and_a_known_input():
    gm, cgs, ls, k = 20e-3, 0.5e-12, 0.7e-9, 0.5
    p = ideal_stage(gm, cgs, ls, k)
    z = 2 * lna.zin_half(W0, 2.5e-3, p)
    assert lna.s11_db(W0, 2.5e-3, p) == pytest.approx(20 * np.log10(abs((z - 100) / (z + 100))), abs=1e-9)


def wired_stage(t=(0.0, 0.0, 1.0)):
    """ideal_stage with what wiring_noise needs: the core's transfer T from XP (the same at every bias and
    frequency), the cascodes' noise and gamma, a follower of gain 1 and no noise of its own."""
    p = ideal_stage(20e-3, 0.5e-12, 0.7e-9, 0.5)
    p.update({"core_t": np.array([[np.array(t, complex)] * 3] * 4), "buf_gain": 1.0, "buf_noise_v2": 0.0,
              "casc_noise_at": lambda i: 4 * lna.K_B * 300.0 * 1.0 * 15e-3, "gamma_at": lambda i: 1.0})
    return p


def test_wiring_gate_term_is_a_resistor_between_coil_and_gate():
    """The gate term (a noise voltage in series with the coil, carried as v / Z across the coil's branch
    with the resistor in series) and the half circuit's gain with it, against a nodal solve with the
    resistor drawn in between the coil and G (a sixth node)."""
    p, r, temp = wired_stage(), 0.5, 300.0
    term = lna.wiring_noise(W0, 2.5e-3, p, temp, {"gate": r}, series={"gate": r})["gate"]
    yy5 = lna.half_circuit_y(W0, 2.5e-3, p)
    y_lg = 1 / lna.coil_z(W0, p["lg_h"], p["lg_q"])
    yy = np.zeros((6, 6), complex)
    yy[:5, :5] = yy5
    gx = 5                                                  # the node between the coil and the resistor
    for a, b, y in ((lna.GP0, lna.G, -y_lg), (lna.GP0, gx, y_lg), (gx, lna.G, 1 / r)):
        yy[a, a] += y
        yy[b, b] += y
        yy[a, b] -= y
        yy[b, a] -= y
    f, split = lna.noise_factor(yy, lna.D, lna.PIN, lna.R_SRC_HALF,
                                [("r", {gx: 1, lna.G: -1}, 4 * lna.K_B * temp / r)])
    assert term == pytest.approx(split["r"], rel=1e-9)
    # and the gain the resistor takes: the half circuit with it in series against the drawn-in one
    v = lna.solve(lna.half_circuit_y(W0, 2.5e-3, p, series={"gate": r}), {lna.PIN: 1 / lna.R_SRC_HALF})
    v6 = np.linalg.solve(yy, np.eye(6)[lna.PIN] / lna.R_SRC_HALF)        # yy holds the 50 ohm source
    assert v[lna.D] / v[lna.PIN] == pytest.approx(v6[lna.D] / v6[lna.PIN], rel=1e-9)


def test_wiring_xp_and_vcg_vanish_behind_an_ideal_cascode():
    """All of a current at XP reaching D (T = 0, 0, 1): the cascode's noise, and so a voltage in series with
    its source or gate, changes no current at the ports."""
    terms = lna.wiring_noise(W0, 2.5e-3, wired_stage(), 300.0, {"xp": 1.0, "vcg": 1.0})
    assert terms["xp"] == pytest.approx(0.0, abs=1e-15) and terms["vcg"] == pytest.approx(0.0, abs=1e-15)
    lossy = lna.wiring_noise(W0, 2.5e-3, wired_stage((0.0, 0.1, 0.9)), 300.0, {"xp": 1.0, "vcg": 2.0})
    assert lossy["xp"] > 0 and lossy["vcg"] == pytest.approx(2 * lossy["xp"], rel=1e-12)
