#!/usr/bin/env python3
"""esker-wake model bench: fit the model from its block benches at one corner and compare it with the
transistors at every code.

    build/venv/bin/python model/bench.py                 the command bench `model` (signoff/esker_wake.toml)
    build/venv/bin/python model/bench.py --report RUN    the long report of a run (make model)

As a command bench it runs from the project's root with signoff's variables: $SIGNOFF_DIR (its run
folder), $SIGNOFF_HEADER (the corner's models, temperature and vdd), $SIGNOFF_NETLIST (the blocks in
the bench's cell list, the core extracted), $SIGNOFF_CORNER and $SIGNOFF_TEMP. In the run folder it runs
four decks of model/decks with ngspice, one after another, each on one thread:
  bias.sp      the DAC and the mirror by op at all 64 codes
  core.sp      the core alone over its tail current (nine codes): admittances, drain noise, DC transfer
  passives.sp  rf_input, core_passives and one follower by .ac and .noise
  lna.sp       the whole LNA's gain at 2.44 GHz at every code 0..63, code forced, HALF off (transistors)
then fits the model (model/fit.py), evaluates its equations (model/lna.py) and prints, as `name = number`:
  gain_err_db     the largest |model - transistors| of the gain over the 64 codes (row model_gain)
  iip3_dbm        IIP3 at the pins from the model, at the calibrated code (row iip3, stretch)
  and beside them the worst code, the model's gain, NF, S11, input 1 dB compression, its F-1 split and
  the terms that .noise leaves out, and each wiring term of the model per ohm (wiring_fm1_per_ohm_NET,
  model/lna.py's wiring_noise; make rx multiplies them by the resistance extraction's figures). It writes model.json in the run folder (read by make model and the
  datasheet). Nothing is read from another bench's run or from a cache. Any failed simulation or
  unreadable output exits non-zero with no figure.
"""
import json
import os
import shutil
import subprocess
import sys

for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
import lna  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = ("bias", "core", "passives", "lna")
CORE_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)       # the core's bias points
F0 = 2.44e9                                            # the gain's and NF's frequency
BAND = np.linspace(2.40e9, 2.48e9, 17)                 # S11 band, 5 MHz steps
IREF_A = 75e-6
TARGET_IT_A = 32 * IREF_A                              # the calibration's target (architecture: 32 x IREF)
REPORT_CODES = (0, 16, 32, 48, 63)
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")


class BenchError(Exception):
    pass


def need_env(name):
    val = os.environ.get(name)
    if not val:
        raise BenchError(f"${name} is not set: run this as signoff's command bench (or make model)")
    return val


def prepare(run_dir, header, netlist):
    """The run folder: the decks, the corner's header and cells, the top's levels, the kit's .spiceinit."""
    for src, name in ((header, "header.spice"), (netlist, "cells.spice")):
        dst = os.path.join(run_dir, name)
        if os.path.abspath(src) != os.path.abspath(dst):
            shutil.copyfile(src, dst)
    for deck in DECKS:
        shutil.copyfile(os.path.join(ROOT, "model", "decks", deck + ".sp"), os.path.join(run_dir, deck + ".sp"))
    with open(os.path.join(run_dir, "project.spice"), "w") as fh:
        fh.write("* the levels above the leaf cells, as every bench includes them (written by model/bench.py)\n")
        for f in ("esker_wake.sp", "coil.sp", "xfmr.sp"):
            fh.write(f".include {os.path.join(ROOT, 'spice', f)}\n")
    with open(os.path.join(run_dir, "codes.inc"), "w") as fh:
        fh.write("* the core's bias points (written by model/bench.py)\n")
        fh.write("set codes = ( " + " ".join(str(c) for c in CORE_CODES) + " )\n")
    with open(os.path.join(run_dir, "core_x.spice"), "w") as fh:
        fh.write(core_with_inner_ports(open(os.path.join(run_dir, "cells.spice")).read()))
    shutil.copyfile(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), os.path.join(run_dir, ".spiceinit"))


def core_with_inner_ports(cells_text):
    """lna_core with its inner nets XP and XN as two more ports (lna_core_x), for the core's bench: a copy
    of the run's own subcircuit (extracted or schematic), renamed, with the two nets appended to its
    port list. Fails if the core or the nets are not there."""
    lines = cells_text.splitlines()
    start = next((i for i, ln in enumerate(lines) if ln.lower().split()[:2] == [".subckt", "lna_core"]), None)
    if start is None:
        raise BenchError("the run's netlist has no .subckt lna_core")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None or (start + 1 < len(lines) and lines[start + 1].startswith("+")):
        raise BenchError("lna_core's subcircuit: no .ends, or a continued port line")
    body = lines[start + 1:end]
    nets = {w.lower() for ln in body for w in ln.split()[1:5]}
    if not {"xp", "xn"} <= nets:
        raise BenchError("lna_core has no nets XP and XN")
    head = lines[start].split()
    head[1] = "lna_core_x"
    return "\n".join(["* lna_core with XP and XN as ports (written by model/bench.py from the run's netlist)",
                      " ".join(head + ["xp", "xn"])] + body + [".ends lna_core_x", ""])


def run_deck(run_dir, deck):
    """One deck in ngspice (batch, one thread); the text of its standard output, where the echo lines go.
    Its messages (standard error) go to their own file, so that a note cannot run into an echo line.
    A non-zero exit or an error line in either fails."""
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    log = os.path.join(run_dir, deck + ".log")
    err = os.path.join(run_dir, deck + ".err")
    with open(log, "w") as fh, open(err, "w") as fe:
        rc = subprocess.run(["ngspice", "-b", deck + ".sp"], cwd=run_dir, env=env, stdout=fh, stderr=fe).returncode
    text = open(log).read()
    bad = [ln for ln in (text + open(err).read()).splitlines() if ln.lstrip().lower().startswith("error")]
    if rc != 0 or bad:
        raise BenchError(f"ngspice {deck}.sp exited {rc}: {bad[:3]} (see {log} and {err})")
    return text


def evaluate(p, temp_k, t_gains):
    """The model at every code, the comparison, and its figures at the calibrated code."""
    w0 = 2 * np.pi * F0
    codes = np.arange(64)
    it = np.array([lna.tail_current(c, p) for c in codes])
    g_model = np.array([20 * np.log10(abs(lna.gain_pins_to_d(w0, i, p))) for i in it])
    g_tran = np.array([20 * np.log10(abs(t_gains[c][1])) for c in codes])
    it_tran = np.array([t_gains[c][0] for c in codes])
    err = np.abs(g_model - g_tran)
    worst = int(np.argmax(err))
    cal = int(np.argmin(np.abs(it - TARGET_IT_A)))
    i_cal = it[cal]
    s11 = max(lna.s11_db(2 * np.pi * f, i_cal, p) for f in BAND)
    f_psp, split = lna.lna_noise(w0, i_cal, p, temp_k)
    f_rg, split_rg = lna.lna_noise(w0, i_cal, p, temp_k, with_gate_r=True)
    iip3, p1db = lna.iip3_dbm(w0, i_cal, p)
    cp = p["core_params_at"](i_cal)
    ls_eff = p["deg_l_h"] * (1 + p["deg_k"])
    zin = 2 * lna.zin_half(w0, i_cal, p)
    return {
        "codes": codes.tolist(),
        "itail_model_a": it.tolist(),
        "itail_transistors_a": it_tran.tolist(),
        "gain_model_db": g_model.tolist(),
        "gain_transistors_db": g_tran.tolist(),
        "gain_err_db": float(err[worst]),
        "worst_code": worst,
        "model_code": cal,
        "model_itail_ma": float(i_cal * 1e3),
        "model_gain_db": float(g_model[cal]),
        "nf_model_db": float(10 * np.log10(f_psp)),
        "nf_with_omitted_db": float(10 * np.log10(f_rg)),
        "nf_optimism_db": float(10 * np.log10(f_rg) - 10 * np.log10(f_psp)),
        "s11_model_db": float(s11),
        "iip3_dbm": float(iip3),
        "p1db_dbm": float(p1db),
        "fm1_model": {k: float(v) for k, v in split.items()},
        "igate_est_fm1": float(split["igate"]),
        "rg_fm1": float(split_rg["gate_r"]),
        "wiring_fm1": float(split_rg["wiring_gate"] + split_rg["wiring_source"]),
        "wiring_split_fm1": {k: float(split_rg[k]) for k in ("wiring_gate", "wiring_source")},
        # what each net's wiring adds to F per ohm a half, its noise and (gate, source) its loss, and its
        # noise alone (make rx multiplies them by the resistance extraction's figures)
        "wiring_fm1_per_ohm": {k: float(v) for k, v in lna.wiring_cost_per_ohm(w0, i_cal, p, temp_k).items()},
        "wiring_noise_fm1_per_ohm": {k: float(v) for k, v in
                                     lna.wiring_noise(w0, i_cal, p, temp_k, {n: 1.0 for n in lna.WIRING_NETS}).items()},
        "cascode_gm_s": float(lna.cascode_gm(i_cal, p, temp_k)),
        "re_zin_dm_model_ohm": float(zin.real),
        "re_zin_wt_ls_dm_ohm": float(2 * lna.re_zin_degenerated(cp["gm_s"], cp["cgg_f"], ls_eff)),
        "core_at_model_code": {k: float(v) for k, v in cp.items()},
    }


def params_for_json(p):
    keys = ["cc_f", "cc_esr_ohm", "c_pin_f", "rb_ohm", "c_rb_f", "rsh_ohm", "c_tank_f", "buf_g_in_s",
            "buf_c_in_f", "lg_h", "lg_q", "deg_l_h", "deg_k", "deg_q", "load_l_h", "load_k", "load_q",
            "gate_rsh_ohm_sq", "pair_w_m", "pair_fingers", "pair_l_m", "gate_r_ohm",
            "wiring_gate_ohm", "wiring_source_ohm", "wiring_drain_ohm"]
    out = {k: float(p[k]) for k in keys}
    out["buf_gain_mag"] = float(abs(p["buf_gain"]))
    out["buf_noise_nv_rthz"] = float(np.sqrt(p["buf_noise_v2"]) * 1e9)
    return out


def core_table_for_json(p):
    """The core's figures at its nine bias points (lists, one entry a bias point)."""
    out = {}
    out["mirror_m"] = [float(x) for x in p["mirror_m"]]
    out["core_codes"] = [int(c) for c in p["core_codes"]]
    out["core_itail_a"] = [float(x) for x in p["core_it_a"]]
    out["core_gm_s"] = [float(q["gm_s"]) for q in p["core_params"]]
    out["core_cgs_f"] = [float(q["cgs_f"]) for q in p["core_params"]]
    out["core_cgg_f"] = [float(q["cgg_f"]) for q in p["core_params"]]
    out["core_cgd_f"] = [float(q["cgd_f"]) for q in p["core_params"]]
    out["core_gout_s"] = [float(q["gout_s"]) for q in p["core_params"]]
    out["core_wt_grad_s"] = [float(q["wt_rad_s"] / 1e9) for q in p["core_params"]]
    out["core_t_d_mag"] = [float(x) for x in p["core_t_d_mag"]]
    out["core_s_casc_a2hz"] = [float(x) for x in p["core_s_casc"]]
    out["core_gamma"] = [float(x) for x in p["core_gamma"]]
    out["core_g1_s"] = [float(x) for x in p["core_g1_s"]]
    out["core_g3_s_v2"] = [float(x) for x in p["core_g3_s_v2"]]
    return out


def bench():
    run_dir = need_env("SIGNOFF_DIR")
    header = need_env("SIGNOFF_HEADER")
    netlist = need_env("SIGNOFF_NETLIST")
    corner = need_env("SIGNOFF_CORNER")
    temp_k = float(need_env("SIGNOFF_TEMP")) + 273.15
    prepare(run_dir, header, netlist)
    logs = {deck: run_deck(run_dir, deck) for deck in DECKS}
    p = {}
    p.update(lna.DESIGN_COILS)
    p.update(fit.fit_passives(logs["passives"]))
    p.update(fit.fit_bias(logs["bias"]))
    p.update(fit.fit_core(logs["core"], temp_k))
    p.update(fit.pair_gate(os.path.join(ROOT, "build", "netlist", "lna_core.spice"),
                           os.path.join(KIT, "libs.tech", "ngspice", "models", "sg13g2_moslv_parm.lib")))
    p.update(fit.wiring(os.path.join(ROOT, "build", "layout", "lna_core.gds")))
    res = evaluate(p, temp_k, fit.transistor_gains(logs["lna"]))
    res["corner"] = corner
    res["temp_k"] = temp_k
    res["generator"] = "model/bench.py"
    res["params"] = params_for_json(p)
    res["core_table"] = core_table_for_json(p)
    with open(os.path.join(run_dir, "model.json"), "w") as fh:
        json.dump(res, fh, indent=1)
    figures = [("gain_err_db", res["gain_err_db"]), ("worst_code", res["worst_code"]),
               ("iip3_dbm", res["iip3_dbm"]), ("p1db_dbm", res["p1db_dbm"]),
               ("model_code", res["model_code"]), ("model_gain_db", res["model_gain_db"]),
               ("nf_model_db", res["nf_model_db"]), ("s11_model_db", res["s11_model_db"]),
               ("nf_optimism_db", res["nf_optimism_db"]), ("rg_fm1", res["rg_fm1"]),
               ("wiring_fm1", res["wiring_fm1"]), ("igate_est_fm1", res["igate_est_fm1"])]
    figures += [(f"fm1_model_{k}", v) for k, v in sorted(res["fm1_model"].items())]
    figures += [(f"wiring_fm1_per_ohm_{k}", v) for k, v in res["wiring_fm1_per_ohm"].items()]
    figures += [("cascode_gm_ms", res["cascode_gm_s"] * 1e3)]
    for name, val in figures:
        if not np.isfinite(val):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {val:.6g}")


# ---------------------------------------------------------------- make model's report
def report(run_root):
    """The long report of `make model`: from RUN/spec/model/CORNER/model.json and, beside the model's NF
    and S11, the noise and s11 benches' figures of the same signoff sim (RUN/spec/values.csv)."""
    import csv
    import glob
    found = glob.glob(os.path.join(run_root, "spec", "model", "*", "model.json"))
    if len(found) != 1:
        raise BenchError(f"{run_root}: expected one model.json under spec/model/, found {len(found)}")
    res = json.load(open(found[0]))
    corner = res["corner"]
    vals = {}
    with open(os.path.join(run_root, "spec", "values.csv")) as fh:
        for row in csv.DictReader(fh):
            if row["where"].split()[0] == corner:
                vals[row["row"]] = float(row["value"])
    for need in ("nf", "s11"):
        if need not in vals:
            raise BenchError(f"{run_root}/spec/values.csv: no row {need} at {corner}")
    p = dict(res["params"], **res["core_table"])
    print(f"esker-wake model at {corner} ({res['temp_k'] - 273.15:.0f} C), from {found[0]}")
    print("fitted parameters (block benches at this corner):")
    print(f"  rf_input       Cc {p['cc_f']*1e12:.3f} pF (ESR {p['cc_esr_ohm']:.2f} ohm), pin shunt {p['c_pin_f']*1e15:.1f} fF, "
          f"Rb {p['rb_ohm']/1e3:.2f} kohm || {p['c_rb_f']*1e15:.1f} fF")
    print(f"  gate coil      Lg {p['lg_h']*1e9:.2f} nH, Q {p['lg_q']:.0f} at 2.4 GHz")
    print(f"  degeneration   L {p['deg_l_h']*1e9:.2f} nH a coil, k {p['deg_k']:+.2f}: (1+k)L = {p['deg_l_h']*(1+p['deg_k'])*1e9:.3f} nH a side")
    print(f"  load           L {p['load_l_h']*1e9:.2f} nH a coil, k {p['load_k']:+.2f}; Rsh {p['rsh_ohm']:.0f} ohm differential; "
          f"tank {p['c_tank_f']*1e12:.3f} pF a side")
    print(f"  follower       Cin {p['buf_c_in_f']*1e15:.1f} fF, Gin {p['buf_g_in_s']*1e3:+.3f} mS, |gain| {p['buf_gain_mag']:.3f}, "
          f"output noise {p['buf_noise_nv_rthz']:.2f} nV/rtHz")
    print(f"  pair gate      {p['pair_fingers']:.0f} fingers, W {p['pair_w_m']*1e6:.0f} um a side, rshg {p['gate_rsh_ohm_sq']} ohm/sq: "
          f"R/(12N^2) = {p['gate_r_ohm']:.3f} ohm")
    print("  core over its tail current (a half, 100 MHz):")
    print("    code  I_T mA   gm mS   Cgs fF  C_GG fF  wT Grad/s  |T_D| 2.44G  gamma   g3 mS/V^2  mirror m")
    for k, c in enumerate(p["core_codes"]):
        print(f"    {c:4d}  {p['core_itail_a'][k]*1e3:6.3f}  {p['core_gm_s'][k]*1e3:6.2f}  {p['core_cgs_f'][k]*1e15:6.1f}  "
              f"{p['core_cgg_f'][k]*1e15:7.1f}  {p['core_wt_grad_s'][k]:9.1f}  {p['core_t_d_mag'][k]:11.3f}  "
              f"{p['core_gamma'][k]:6.3f}  {p['core_g3_s_v2'][k]*1e3:9.1f}  {p['mirror_m'][k]:.4f}")
    print(f"model at its calibrated code {res['model_code']} (I_T {res['model_itail_ma']:.3f} mA, nearest 32 x IREF):")
    print(f"  gain {res['model_gain_db']:.2f} dB at 2.44 GHz")
    print(f"  NF   {res['nf_model_db']:.2f} dB (model)   beside the noise bench's {vals['nf']:.2f} dB (row nf, its SAR code)")
    print(f"  S11  {res['s11_model_db']:.1f} dB (model, worst in 2.40-2.48 GHz)   beside the s11 bench's {vals['s11']:.1f} dB")
    print(f"  Re Zin,dm {res['re_zin_dm_model_ohm']:.1f} ohm (model) against wT (1+k)Ls x 2 = {res['re_zin_wt_ls_dm_ohm']:.1f} ohm (Zhou 3.2.3)")
    print(f"  IIP3 {res['iip3_dbm']:.1f} dBm, input 1 dB compression {res['p1db_dbm']:.1f} dBm (first order, Zhou 3.1.2)")
    print(f"  F-1 split: " + ", ".join(f"{k} {v:.3f}" for k, v in sorted(res['fm1_model'].items(), key=lambda kv: -kv[1])))
    print(f"  left out of .noise: the gate's R/(12N^2), F-1 {res['rg_fm1']:.4f}, and the drawn RF wiring "
          f"(gate {p['wiring_gate_ohm']:.3f}, source {p['wiring_source_ohm']:.3f} ohm a side; the drain's "
          f"{p['wiring_drain_ohm']:.3f} ohm sits in series with a current source and is left out), "
          f"F-1 {res['wiring_fm1']:.4f}: NF {res['nf_optimism_db']:+.3f} dB together; substrate not modelled")
    print("agreement with the transistors, gain at 2.44 GHz, code forced, HALF off:")
    print("    code  model dB  transistors dB  error dB")
    for c in list(REPORT_CODES) + [res["worst_code"]]:
        tag = "  (worst)" if c == res["worst_code"] else ""
        print(f"    {c:4d}  {res['gain_model_db'][c]:8.3f}  {res['gain_transistors_db'][c]:14.3f}  "
              f"{res['gain_model_db'][c] - res['gain_transistors_db'][c]:+8.3f}{tag}")
    print(f"gain_err_db = {res['gain_err_db']:.4f} (largest over the 64 codes, at code {res['worst_code']}; the limit is 0.5 dB)")


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "--report":
            report(argv[2])
        elif len(argv) == 1:
            bench()
        else:
            print(__doc__)
            return 2
    except (BenchError, fit.FitError, ValueError, KeyError, OSError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
