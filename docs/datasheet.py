#!/usr/bin/env python3
"""Write the datasheet of esker-wake (datasheet.md and its PNG plots) from one sign-off run.

    build/venv/bin/python docs/datasheet.py [--label TEXT] [--out FOLDER] [--rx RX_FOLDER] [RUN_FOLDER [CORE_RUN_FOLDER]]

RUN_FOLDER is the folder that `signoff run signoff/esker_wake.toml` fills (default build/signoff/esker_wake),
CORE_RUN_FOLDER that of `signoff run signoff/lna_core.toml` (default build/signoff/lna_core), FOLDER where
datasheet.md and its PNGs go (default docs). TEXT names the run in every file written (default: the run
folder, the time of its report.json and the commit of the working tree, with a note if it has uncommitted
changes). Run it from the project's root (make datasheet does).

It reads, for each corner C of the specification (signoff/esker_wake.limits.toml):
  RUN/report.json, RUN/spec/values.csv     verdict, every row's status and figures, the planted faults
                                           (the table of rows is docs/results_table.py's)
  RUN/spec/ac/C/run.log, ac_wide.dat       calibrated code and core current; gain from 1 to 4 GHz
  RUN/spec/noise/C/post.log                NF and F-1 by block (fm1_*, fm1_igate, igate_share)
  RUN/spec/noise/C/noise_wide.dat          output noise from 1.44 to 3.44 GHz, NF by benches/rfpost.py
  RUN/spec/s11/C/zin_dm_band.dat, zin_dm.dat   S11 and Re Zin,dm (10 MHz to 10 GHz), by rfpost.py
  RUN/spec/cm/C/zin_cm.dat                 Re Zin,cm (10 MHz to 10 GHz), by rfpost.py
  RUN/spec/wake/C/run.log                  t_done_us (and t_settle_us); the worst corner's wake.dat is
                                           drawn by benches/plot_wake.py
  RUN/spec/model/C/model.json              the model bench's gain against code, IIP3, P1dB, noise terms
  CORE_RUN/report.json                     the core's DRC, LVS, extraction, rows and planted fault
  RX/rx.txt                                the what-if runs of make rx (benches/rx.mk, default build/rx):
                                           NF, gain and S11 at tt and ss_hot on the core's resistance
                                           extraction beside the capacitance-only core's, the lumped wiring
                                           and the cost by net group; it must be of the working tree's commit
                                           or of one from which only docs/ and README.md changed
and in the project: README.md (what the IP is, block diagram), spice/esker_wake.sp (ports, from its
header), signoff/*.toml (corners, rows, [[fault]] entries), signoff/pending, tests/faults/*.patch (what
each planted fault is), docs/lna_core.png (the drawn core, made by make layout-png; linked).
Anything missing (a file, a key, a figure, a corner) stops it with a message and nothing is written; no
section is left out or filled with a default. Each figure that a file gives twice (the row's value and
the bench's own file) is checked to agree, so that every file read belongs to the same run.
"""
import contextlib
import glob
import io
import json
import math
import os
import re
import sys
import tempfile
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "docs"), os.path.join(ROOT, "benches")]
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):   # one core is plenty
    os.environ.setdefault(_var, "1")

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import PIL.Image  # noqa: E402   (matplotlib's own dependency)
import PIL.PngImagePlugin  # noqa: E402

import plot_wake  # noqa: E402   benches/plot_wake.py
import results_table  # noqa: E402   docs/results_table.py
import rfpost  # noqa: E402   benches/rfpost.py

GENERATOR = "docs/datasheet.py"
PNG_W, PNG_H, DPI = 8.0, 5.0, 100      # 800 x 500 px
PNG_MAX_BYTES = 100_000
AGREE_DB = 0.01                        # a curve's value at 2.44 GHz against its row's figure
AGREE_OHM = 0.01
F0 = rfpost.F_NF                       # 2.44 GHz
N_CODES = 64
MODEL_KEYS = ("corner", "codes", "gain_transistors_db", "gain_model_db", "gain_err_db", "worst_code", "iip3_dbm",
              "p1db_dbm", "nf_model_db", "s11_model_db", "fm1_model", "igate_est_fm1", "rg_fm1", "wiring_fm1",
              "nf_optimism_db", "model_code", "core_at_model_code", "params")
MODEL_NULLABLE = ("p1db_dbm",)
# The pins' kinds; the names and their meaning come from the header of spice/esker_wake.sp.
PIN_KIND = {"RFINP": "analog in", "RFINN": "analog in", "OUTP": "analog out", "OUTN": "analog out",
            "EN": "digital in", "CLK": "digital in", "IREF": "current reference", "CMP": "digital out",
            "CMP_EN": "digital in", "HALF": "digital in", "B5": "digital in", "B4": "digital in",
            "B3": "digital in", "B2": "digital in", "B1": "digital in", "B0": "digital in",
            "REP": "analog (observation)", "VDDLNA": "supply", "VDD": "supply", "VSS": "ground"}


class Missing(Exception):
    """Something the datasheet needs and cannot find: it stops with this message."""


def need(path, what):
    if not os.path.isfile(path):
        raise Missing(f"{path}: missing ({what})")
    return path


def key(d, name, where):
    if name not in d:
        raise Missing(f"{where}: no key {name}")
    return d[name]


def number(x, where):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise Missing(f"{where}: {x!r} is not a finite number")
    return float(x)


def printed(path, names, what):
    """{name: value} of the `name = number` lines of a bench's log (the last of each); every name needed."""
    out = {}
    for line in open(need(path, what), errors="replace"):
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            out[m[1]] = float(m[2])
    lost = [n for n in names if n not in out]
    if lost:
        raise Missing(f"{path}: the bench printed no {', '.join(lost)} ({what})")
    return out


def fmt(x, digits=4):
    return f"{x:.{digits}g}"


def label_note(label):
    return f"generated by {GENERATOR} from the run: {label}"


# ---------------------------------------------------------------- inputs
def corners():
    lim = tomllib.load(open("signoff/esker_wake.limits.toml", "rb"))
    out = key(lim, "corner", "signoff/esker_wake.limits.toml")
    if len(out) != 5:
        raise Missing(f"signoff/esker_wake.limits.toml: {len(out)} corners, the specification has five")
    return out


def row_values(values, row, names):
    """{corner: value} of a row that holds one value a corner, for every corner named."""
    got = dict(values.get(row, []))
    lost = [c for c in names if c not in got]
    if lost:
        raise Missing(f"spec/values.csv: row {row} has no value at {', '.join(lost)}")
    return {c: got[c] for c in names}


def readme_parts():
    """(what the IP is: the README's opening paragraphs, its block diagram)."""
    text = open(need("README.md", "what the IP is and its block diagram")).read()
    m = re.match(r"# esker-wake\n\n(.*?)\n## Block diagram\n\n```\n(.*?)```\n", text, flags=re.S)
    if not m:
        raise Missing("README.md: no opening paragraph followed by '## Block diagram' and a fenced diagram")
    return m[1].strip(), m[2].rstrip("\n")


def pins():
    """[(pins, kinds, meaning)] as spice/esker_wake.sp's header groups them; every port of the subcircuit once."""
    path = need("spice/esker_wake.sp", "the pins")
    lines = open(path).read().splitlines()
    sub = [l for l in lines if l.lower().startswith(".subckt esker_wake ")]
    if len(sub) != 1:
        raise Missing(f"{path}: no .subckt esker_wake line")
    ports = sub[0].split()[2:]
    # the header's port list: "* Ports: NAMES   meaning", then "*        NAMES   meaning" lines, up to a
    # line of "*" alone; NAMES are pins or a range such as B5..B0; a line whose names column is blank
    # goes on with the meaning above it
    start = [i for i, l in enumerate(lines) if l.startswith("* Ports:")]
    if len(start) != 1:
        raise Missing(f"{path}: no '* Ports:' list in its header")
    groups, seen = [], []
    for l in lines[start[0]:]:
        body = l[len("* Ports:"):] if l.startswith("* Ports:") else l[1:] if l.startswith("*") else ""
        if not body.strip():
            break
        if groups and re.match(r"\s{12,}\S", body):
            # a continuation of the meaning above it (its names column blank)
            shown_, names_, text_ = groups[-1]
            groups[-1] = (shown_, names_, text_ + " " + body.strip())
            continue
        parts = re.split(r"\s{2,}", body.strip(), maxsplit=1)
        if len(parts) != 2:
            raise Missing(f"{path}: port line {l!r} has no meaning after its names")
        names = []
        for n in parts[0].split():
            m = re.fullmatch(r"([A-Z]+)(\d+)\.\.\1(\d+)", n)
            names += [f"{m[1]}{i}" for i in range(int(m[2]), int(m[3]) - 1, -1)] if m else [n]
        groups.append((parts[0], names, parts[1]))
        seen += names
    lost = [p for p in ports if p not in seen]
    if lost:
        raise Missing(f"{path}: the header's port list does not describe {', '.join(lost)}")
    extra = [p for p in seen if p not in ports or seen.count(p) > 1]
    if extra:
        raise Missing(f"{path}: the header describes {', '.join(extra)} more than the subcircuit has")
    kinds = [p for p in ports if p not in PIN_KIND]
    if kinds:
        raise Missing(f"{GENERATOR}: no kind for the pins {', '.join(kinds)} (PIN_KIND)")
    return [(shown_, ", ".join(dict.fromkeys(PIN_KIND[n] for n in names)), text) for shown_, names, text in groups]


def read_model(run, corner):
    path = need(os.path.join(run, "spec", "model", corner, "model.json"),
                f"the model bench's output at {corner}")
    try:
        m = json.load(open(path))
    except json.JSONDecodeError as exc:
        raise Missing(f"{path}: unreadable ({exc})") from None
    for k in MODEL_KEYS:
        key(m, k, path)
    if m["corner"] != corner:
        raise Missing(f"{path}: corner {m['corner']!r}, not {corner}")
    if list(m["codes"]) != list(range(N_CODES)):
        raise Missing(f"{path}: codes are not 0..{N_CODES - 1}")
    for k in ("gain_transistors_db", "gain_model_db"):
        if len(m[k]) != N_CODES:
            raise Missing(f"{path}: {k} has {len(m[k])} values, not {N_CODES}")
        m[k] = np.array([number(x, f"{path}: {k}") for x in m[k]])
    for k in MODEL_KEYS[4:]:
        if k in ("fm1_model", "params", "core_at_model_code"):
            if not isinstance(m[k], dict) or not m[k]:
                raise Missing(f"{path}: {k} is not a table of numbers")
            m[k] = {n: number(v, f"{path}: {k}.{n}") for n, v in m[k].items()}
        elif not (m[k] is None and k in MODEL_NULLABLE):
            m[k] = number(m[k], f"{path}: {k}")
    if not 0 <= m["worst_code"] < N_CODES:
        raise Missing(f"{path}: worst_code {m['worst_code']} outside 0..{N_CODES - 1}")
    return m


def nf_curve(path, temp_c):
    """(f, NF in dB) of noise_wide.dat, by rfpost's reader and noise factor, the source referred to 290 K."""
    try:
        cols = rfpost.read_wrdata(path)
        for name in ("temp_rsp_c", "temp_rsn_c"):         # the deck's resistors sit at the corner's temperature
            t = rfpost.column(cols, name, path)
            if np.max(np.abs(t - temp_c)) > rfpost.TEMP_TOL_C:
                raise Missing(f"{path}: {name} = {t[0]:g} C, but the corner is at {temp_c:g} C")
        n_total = rfpost.column(cols, "onoise_spectrum", path) ** 2
        n_src = rfpost.column(cols, "onoise_rsp", path) ** 2 + rfpost.column(cols, "onoise_rsn", path) ** 2
        nf = [10 * np.log10(rfpost.noise_factor(a, b, temp_c + 273.15)) for a, b in zip(n_total, n_src)]
    except rfpost.PostError as exc:
        raise Missing(str(exc)) from None
    return cols["frequency"], np.array(nf)


def gain_curve(path):
    try:
        cols = rfpost.read_wrdata(path)
        return cols["frequency"], rfpost.column(cols, "gdb", path)
    except rfpost.PostError as exc:
        raise Missing(str(exc)) from None


def zin_curve(path, name):
    try:
        cols = rfpost.read_wrdata(path)
        return cols["frequency"], rfpost.column(cols, name, path, complex_=True)
    except rfpost.PostError as exc:
        raise Missing(str(exc)) from None


def agree(a, b, tol, what):
    if abs(a - b) > tol:
        raise Missing(f"{what}: {a:.6g} against the row's {b:.6g}; the file is not from the same run")


def collect(run, core_run):
    """Everything the datasheet shows, read and cross-checked; raises Missing on the first gap."""
    d = {"run": run, "core_run": core_run}
    d["report"] = json.load(open(need(os.path.join(run, "report.json"), "the sign-off run's report")))
    need(os.path.join(run, "spec", "values.csv"), "every row's figures")
    d["values"] = results_table.read_values(run)
    d["corners"] = corners()
    names = [c["name"] for c in d["corners"]]
    d["names"] = names
    d["intro"], d["diagram"] = readme_parts()
    d["pins"] = pins()
    d["layout_png"] = need("docs/lna_core.png", "the drawn core, made by make layout-png")
    d["core"] = json.load(open(need(os.path.join(core_run, "report.json"),
                                    "the core's sign-off, signoff run signoff/lna_core.toml")))
    v = d["values"]
    rows = {r: row_values(v, r, names) for r in ("gain", "nf", "s11", "cm_rejection", "wake_time", "re_zin_dm",
                                                 "re_zin_cm", "cm_kick", "headroom")}
    d["rows"] = rows
    spec = os.path.join(run, "spec")
    d["ac"], d["noise"], d["wake"], d["model"], d["curves"] = {}, {}, {}, {}, {}
    split_names = [f"fm1_{b}" for b, _ in rfpost.BLOCKS] + ["fm1_other", "fm1", "nf_db", "fm1_igate",
                                                            "fm1_igate_pair", "igate_share", "igate_share_pair"]
    for c in d["corners"]:
        n = c["name"]
        d["ac"][n] = printed(os.path.join(spec, "ac", n, "run.log"), ["code", "icore_ma", "gain_db"],
                             "the ac bench's calibrated code, core current and gain")
        d["noise"][n] = printed(os.path.join(spec, "noise", n, "post.log"), split_names,
                                "the noise bench's F-1 by block")
        d["wake"][n] = printed(os.path.join(spec, "wake", n, "run.log"), ["t_settle_us", "t_done_us", "code", "done"],
                               "the wake bench's times; benches/wake.sp prints t_done_us since the datasheet came")
        d["model"][n] = read_model(run, n)
        agree(d["ac"][n]["gain_db"], rows["gain"][n], AGREE_DB, f"{spec}/ac/{n}/run.log gain_db")
        agree(d["noise"][n]["nf_db"], rows["nf"][n], AGREE_DB, f"{spec}/noise/{n}/post.log nf_db")
        agree(d["wake"][n]["t_settle_us"], rows["wake_time"][n], 1e-6, f"{spec}/wake/{n}/run.log t_settle_us")
        fg, g = gain_curve(need(os.path.join(spec, "ac", n, "ac_wide.dat"), "the ac bench's wide sweep"))
        agree(rfpost.interp_at(fg, g, F0, "ac_wide.dat"), rows["gain"][n], AGREE_DB, f"{spec}/ac/{n}/ac_wide.dat at 2.44 GHz")
        fn, nf = nf_curve(need(os.path.join(spec, "noise", n, "noise_wide.dat"), "the noise bench's wide sweep"),
                          c["temp"])
        agree(rfpost.interp_at(fn, nf, F0, "noise_wide.dat"), rows["nf"][n], AGREE_DB,
              f"{spec}/noise/{n}/noise_wide.dat at 2.44 GHz")
        band = need(os.path.join(spec, "s11", n, "zin_dm_band.dat"), "the s11 bench's band sweep")
        wide = need(os.path.join(spec, "s11", n, "zin_dm.dat"), "the s11 bench's sweep from 10 MHz to 10 GHz")
        zcm = need(os.path.join(spec, "cm", n, "zin_cm.dat"), "the cm bench's sweep from 10 MHz to 10 GHz")
        try:
            s11_max, re_dm = rfpost.s11_figures(band, wide)
            re_cm = rfpost.re_zin_cm_min(zcm)
        except rfpost.PostError as exc:
            raise Missing(str(exc)) from None
        agree(s11_max, rows["s11"][n], AGREE_DB, f"{band} worst S11")
        agree(re_dm, rows["re_zin_dm"][n], AGREE_OHM, f"{wide} least Re Zin,dm")
        agree(re_cm, rows["re_zin_cm"][n], AGREE_OHM, f"{zcm} least Re Zin,cm")
        fz, zdm = zin_curve(wide, "zin_dm")
        fc, zc = zin_curve(zcm, "zin_cm")
        d["curves"][n] = {"gain": (fg, g), "nf": (fn, nf), "zdm": (fz, zdm), "zcm": (fc, zc)}
    # the model's rows: where the run judged the model, its figures must be these files'
    d["model_judged"] = {}
    for row, k in (("model_gain", "gain_err_db"), ("iip3", "iip3_dbm")):
        got = dict(v.get(row, []))
        for n in names:
            if n in got:
                agree(d["model"][n][k], got[n], 1e-3, f"{spec}/model/{n}/model.json {k}")
        d["model_judged"][row] = sorted(got)
    d["worst_wake"] = max(names, key=lambda n: rows["wake_time"][n])
    d["wake_dat"] = need(os.path.join(spec, "wake", d["worst_wake"], "wake.dat"),
                         "the wake-up waveform of the wake_time row's worst corner")
    d["power"] = row_values(v, "power", ["tt"])["tt"]
    d["pd"] = dict(v.get("pd_current", []))
    if not d["pd"]:
        raise Missing("spec/values.csv: row pd_current has no value")
    d["pd_tt"] = row_values(v, "pd_current_tt", ["tt"])["tt"]
    d["logic_leakage"] = row_values(v, "logic_leakage", ["tt"])["tt"]
    d["faults"] = faults(d["report"], d["core"])
    d["pending"] = pending()
    return d


RX_CORNERS = ("tt", "ss_hot")
RX_SHORTS = (("gate", "GP/GN"), ("source", "SP/SN"), ("drain", "DP/DN"), ("xp", "XP/XN"), ("vcg", "VCG"),
             ("tail", "TAIL"), ("vbg", "VBG"), ("other", "VTAIL, VSS and the rest"), ("all", "every net"))
RX_MATTERS_DB = 0.01     # a net group whose shorting takes at least this off the rc core's NF is named


def read_rx(folder):
    """make rx's summary (FOLDER/rx.txt, benches/rxreport.py): its commit and `CORNER.name = value` figures.
    It must be of the working tree's commit, or of one from which only docs/ and README.md changed: a
    summary of another design would be a stale number."""
    path = need(os.path.join(folder, "rx.txt"), "the what-if runs on the core's resistance extraction: make rx")
    head = open(path).readline()
    m = re.match(r"^# make rx on commit (\w+)", head)
    if not m:
        raise Missing(f"{path}: no 'make rx on commit' first line")
    # current: the commit simulated is HEAD, or nothing but docs/ and README.md changed since; and the
    # tree had no uncommitted changes then
    if "with uncommitted changes" in head:
        raise Missing(f"{path}: make rx ran on a tree with uncommitted changes: run make rx on a commit")
    import subprocess
    try:
        changed = subprocess.run(["git", "diff", "--name-only", m[1], "HEAD", "--", ".", ":(exclude)docs",
                                  ":(exclude)README.md"], capture_output=True, text=True, check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise Missing(f"{path}: its commit {m[1]} cannot be compared with HEAD ({exc})") from None
    if changed:
        raise Missing(f"{path} is from commit {m[1]}, and {len(changed)} files outside docs/ changed since "
                      f"({', '.join(changed[:3])}{' ...' if len(changed) > 3 else ''}): run make rx")
    figs = {}
    for line in open(path):
        mm = re.match(r"^([\w.]+) = ([-+0-9.eE]+)\s*$", line)
        if mm:
            figs[mm[1]] = float(mm[2])
    names = (["gain_c_db", "gain_rc_db", "nf_c_db", "nf_rc_db", "s11_c_db", "s11_rc_db", "nf_wired_db",
              "gain_wired_db", "nf_wired_drains_db", "gain_wired_drains_db", "wired_dnf_db", "model_wired_dnf_db",
              "nf_model_wired_db", "code_c", "code_rc"] + [f"nf_short_{g}_db" for g, _ in RX_SHORTS] + [f"gain_short_{g}_db" for g, _ in RX_SHORTS])
    lost = [f"{c}.{n}" for c in RX_CORNERS for n in names if f"{c}.{n}" not in figs]
    if lost:
        raise Missing(f"{path}: no {', '.join(lost[:4])}{' ...' if len(lost) > 4 else ''} (make rx at tt and ss_hot)")
    return {"path": path, "commit": m[1], "head": head[2:].strip(),
            "at": {c: {n: figs[f"{c}.{n}"] for n in names} for c in RX_CORNERS}}


def rx_section(rx):
    """The datasheet's lines on what the drawn wiring adds, from make rx's summary."""
    at = rx["at"]
    L = ["", "### What the drawn wiring adds (what-if: make rx)", "",
         "The rows above simulate the core extracted with capacitance only. `make rx` (benches/rx.mk) runs "
         "the same ac, noise and s11 benches at tt and ss_hot on the core's resistance-and-capacitance "
         "extraction (Magic's extresist, signoff/what_if_rx.toml) beside the capacitance-only core of the same "
         f"commit ({rx['path']}: {rx['head']}). No row judges these figures; they are what the drawn wiring "
         "adds to the rows' NF and gain:", ""]
    L += table(["corner", "gain, c only (dB)", "gain, rc (dB)", "NF, c only (dB)", "NF, rc (dB)", "S11, c only (dB)",
                "S11, rc (dB)", "the wiring adds: gain, NF (dB)"],
               [[c, fmt(a["gain_c_db"]), fmt(a["gain_rc_db"]), fmt(a["nf_c_db"]), fmt(a["nf_rc_db"]),
                 fmt(a["s11_c_db"]), fmt(a["s11_rc_db"]),
                 f"{a['gain_rc_db'] - a['gain_c_db']:+.3f}, {a['nf_rc_db'] - a['nf_c_db']:+.3f}"]
                for c, a in at.items()])
    L += ["", "The drawn bench's gate and source resistances as lumped resistors at the core's ports (on the "
          "capacitance-only core) add to NF " + ", ".join(f"{at[c]['wired_dnf_db']:+.3f} dB at {c}" for c in at) +
          " (with the drains' too: " + ", ".join(f"{at[c]['nf_wired_drains_db'] - at[c]['nf_c_db']:+.3f} dB" for c in at) +
          "); the model's gate and source terms give " + ", ".join(f"{at[c]['model_wired_dnf_db']:+.3f} dB" for c in at) +
          ". The rest lies on other nets. The rc core with one net group's resistors shorted at a time "
          "(benches/rxnet.py short), what each group costs (the rc core's NF and gain less the shorted one's):", ""]
    L += table(["net group"] + [f"NF at {c} (dB)" for c in at] + [f"gain at {c} (dB)" for c in at],
               [[label] + [f"{at[c]['nf_rc_db'] - at[c][f'nf_short_{g}_db']:+.3f}" for c in at] +
                [f"{at[c]['gain_rc_db'] - at[c][f'gain_short_{g}_db']:+.3f}" for c in at] for g, label in RX_SHORTS])
    beyond = [label for g, label in RX_SHORTS if g not in ("gate", "source", "all") and
              max(at[c]["nf_rc_db"] - at[c][f"nf_short_{g}_db"] for c in at) >= RX_MATTERS_DB]
    L += ["", "The nets that carry the part of the cost that lumped gate and source resistors leave out (each "
          f"{RX_MATTERS_DB} dB of NF or more at a corner): " + (", ".join(beyond) if beyond else "none") +
          ". The model with its wiring terms on the extraction's resistances (gate, source, XP and VCG; "
          "model/lna.py, wiring_noise) gives NF " + ", ".join(
              f"{at[c]['nf_model_wired_db']:.3f} dB at {c} (rc {at[c]['nf_rc_db']:.3f})" for c in at) +
          " on the capacitance-only NF. The calibration trims the rc core to the same current at another code "
          "(" + ", ".join(f"{int(at[c]['code_rc'])} against {int(at[c]['code_c'])} at {c}" for c in at) +
          "): the core current's way to VSS has resistance that the bias mirror outside the core does not see."]
    return L


def pending():
    """[(key, reason)] of signoff/pending."""
    out = []
    for line in open(need("signoff/pending", "what is not met or not built yet")):
        line = line.strip()
        if line and not line.startswith("#"):
            k, _, reason = line.partition(" ")
            out.append((k, reason.strip()))
    return out


def faults(report, core):
    """[(config, name, patch, row, what it is, how it was caught)] of every [[fault]] of signoff/*.toml."""
    out = []
    for cfg in sorted(glob.glob("signoff/*.toml")):
        conf = tomllib.load(open(cfg, "rb"))
        if not conf.get("fault"):
            continue
        rep = {"signoff/esker_wake.toml": report, "signoff/lna_core.toml": core}.get(cfg)
        if rep is None:
            raise Missing(f"{cfg}: has [[fault]] entries, but the datasheet reads no run of it")
        caught = {i["name"]: i for i in rep["checks"].get("faults", {}).get("items", [])}
        for f in conf["fault"]:
            patch = key(f, "patch", f"{cfg} [[fault]]")
            name = f.get("name", os.path.splitext(os.path.basename(patch))[0])
            if name not in caught:
                raise Missing(f"{cfg}: fault {name} has no result in its run's report.json")
            head = open(need(patch, f"the planted fault {name}")).read().split("\n\n", 1)[0]
            if "deliberate test bug" not in head.lower():
                raise Missing(f"{patch}: its first lines do not say it is a deliberate test bug")
            item = caught[name]
            how = item["text"] if item["status"] == "pass" else f"NOT caught ({item['status']}): {item['text']}"
            out.append((cfg, name, patch, key(f, "fails", f"{cfg} fault {name}"), " ".join(head.split()), how))
    if not out:
        raise Missing("signoff/*.toml: no [[fault]] entry")
    return out


# ---------------------------------------------------------------- plots
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:cyan", "ff_hot": "tab:red"}


def footer(fig, label):
    """Print the note (generator and run) below the plot; returns the height it takes, as a fraction."""
    note = textwrap.fill(label_note(label), 150)
    fig.text(0.5, 0.005, note, ha="center", va="bottom", fontsize=6.5, color="dimgrey")
    return 0.01 + 0.025 * (note.count("\n") + 1)


def save(fig, path, label):
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    small_png(path, label)


def small_png(path, label):
    """Rewrite a plot as a 256-colour PNG that carries its note (generator and run) as text, and check its size."""
    img = PIL.Image.open(path).convert("RGB").quantize(colors=256, method=PIL.Image.Quantize.MEDIANCUT)
    info = PIL.PngImagePlugin.PngInfo()
    info.add_text("Description", label_note(label))
    info.add_text("Software", GENERATOR)
    img.save(path, optimize=True, pnginfo=info)
    size = os.path.getsize(path)
    if size > PNG_MAX_BYTES:
        raise Missing(f"{path}: {size} bytes, over the {PNG_MAX_BYTES} a plot may have")


def corner_text(c):
    return f"{c['name']} ({c['vdd']:g} V, {c['temp']:g} C)"


def plot_frequency(d, path, label):
    lim = {s["name"]: s for s in results_table.rows()}
    fig, axes = plt.subplots(2, 2, figsize=(PNG_W, PNG_H))
    (ag, an), (as_, al) = axes
    for c in d["corners"]:
        n, cv = c["name"], d["curves"][c["name"]]
        f, g = cv["gain"]
        ag.plot(f / 1e9, g, color=COLOURS[n], lw=1, label=corner_text(c))
        f, nf = cv["nf"]
        an.plot(f / 1e9, nf, color=COLOURS[n], lw=1, marker=".", ms=3)
        f, z = cv["zdm"]
        sel = (f >= 1e9) & (f <= 4e9)
        s11 = 20 * np.log10(np.abs(rfpost.s11_from_zin(f[sel], z[sel])))
        as_.plot(f[sel] / 1e9, s11, color=COLOURS[n], lw=1)
    for ax, title, row, unit in ((ag, "gain, pins to buffer input (ac bench)", "gain", "dB"),
                                 (an, "NF, 100 ohm source at 290 K (noise bench)", "nf", "dB"),
                                 (as_, "S11 to 100 ohm differential (s11 bench)", "s11", "dB")):
        ax.axvspan(2.40, 2.48, color="tab:green", alpha=0.15)
        s = lim[row]
        ax.axhline(s.get("min", s.get("max")), color="grey", ls="--", lw=0.8)
        ax.set_title(title, fontsize=8)
        ax.set_ylabel(unit, fontsize=8)
        ax.set_xlabel("frequency (GHz)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
        ax.set_xlim(1, 4)
    al.axis("off")
    handles, labels = ag.get_legend_handles_labels()
    handles.append(plt.Rectangle((0, 0), 1, 1, color="tab:green", alpha=0.15))
    labels.append("band 2.40-2.48 GHz")
    handles.append(plt.Line2D([], [], color="grey", ls="--", lw=0.8))
    labels.append("the specification's limit")
    al.legend(handles, labels, fontsize=7.5, loc="center", title="corner", title_fontsize=8)
    fig.suptitle("esker-wake against frequency, five corners, calibrated bias", fontsize=10)
    fig.tight_layout(rect=(0, footer(fig, label), 1, 1))
    save(fig, path, label)


def plot_code(d, path, label):
    fig, ax = plt.subplots(figsize=(PNG_W, PNG_H))
    for c in d["corners"]:
        n, m = c["name"], d["model"][c["name"]]
        codes = np.arange(N_CODES)
        ax.plot(codes, m["gain_transistors_db"], color=COLOURS[n], lw=1.2, label=f"{corner_text(c)}, transistors")
        ax.plot(codes, m["gain_model_db"], color=COLOURS[n], lw=1, ls="--", label=f"{n}, model")
        k = int(d["ac"][n]["code"])
        ax.plot([k], [m["gain_transistors_db"][k]], "o", color=COLOURS[n], ms=5)
    ax.set_xlabel("calibration code (idac6)")
    ax.set_ylabel("gain, pins to buffer input, 2.44 GHz (dB)")
    ax.set_title("gain against calibration code: transistors (solid), the model (dashed);\n"
                 "dot: the code that the SAR search chose (ac bench)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6.5, ncol=2, loc="lower right")
    fig.tight_layout(rect=(0, footer(fig, label), 1, 1))
    save(fig, path, label)


def plot_zin(d, path, label):
    fig, axes = plt.subplots(1, 2, figsize=(PNG_W, PNG_H))
    for c in d["corners"]:
        n = c["name"]
        f, z = d["curves"][n]["zdm"]
        axes[0].semilogx(f, z.real, color=COLOURS[n], lw=1, label=corner_text(c))
        f, z = d["curves"][n]["zcm"]
        axes[1].semilogx(f, z.real, color=COLOURS[n], lw=1)
    for ax, title in ((axes[0], "Re Zin, differential (s11 bench)"), (axes[1], "Re Zin, common mode (cm bench)")):
        ax.set_yscale("symlog", linthresh=10)
        ax.axhline(0, color="grey", ls="--", lw=0.8)
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("frequency (Hz)", fontsize=8)
        ax.set_ylabel("ohm (linear within +-10)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3, which="both")
    axes[0].legend(fontsize=7)
    fig.suptitle("real part of the input impedance, 10 MHz to 10 GHz, five corners (must stay above 0)", fontsize=10)
    fig.tight_layout(rect=(0, footer(fig, label), 1, 1))
    save(fig, path, label)


def plot_wakeup(d, path, label):
    with contextlib.redirect_stdout(io.StringIO()):          # plot_wake says "wrote ..." itself
        plot_wake.plot(d["wake_dat"], path, note=textwrap.fill(label_note(label), 150), size=(PNG_W * DPI / 80, PNG_H * DPI / 80), dpi=80)
    small_png(path, label)


# ---------------------------------------------------------------- text
def table(head, rows_):
    """Markdown table lines; a | inside a cell is escaped."""
    cell = lambda x: str(x).replace("|", "\\|")  # noqa: E731
    return (["| " + " | ".join(map(cell, head)) + " |", "|" + "---|" * len(head)] +
            ["| " + " | ".join(map(cell, r)) + " |" for r in rows_])


def write(d, out, label):
    names, corners_ = d["names"], d["corners"]
    rows, model = d["rows"], d["model"]
    cnames = [corner_text(c) for c in corners_]
    rel = lambda p: os.path.relpath(p, out)  # noqa: E731
    png = {k: os.path.join(out, f"datasheet_{k}.png") for k in ("frequency", "code", "wake", "zin")}
    report = d["report"]
    stamp = results_table.report_stamp(d["run"])
    vdd = [c["vdd"] for c in corners_]
    temp = [c["temp"] for c in corners_]
    lim = {s["name"]: s for s in results_table.rows()}
    L = [f"<!-- generated by {GENERATOR} (make datasheet) from the run: {label}; do not edit by hand -->",
         "# esker-wake datasheet", "",
         f"Generated by `{GENERATOR}` (`make datasheet`) from the sign-off run `signoff run "
         f"signoff/esker_wake.toml`: {label}." + ("" if stamp in label else f" Its report was written at {stamp}.") +
         f" Verdict: {results_table.verdict_text(report)}; {results_table.netlists_text()}. Every figure and plot "
         f"below comes from that run's folder and from the core's sign-off in {d['core_run']}.", ""]

    L += ["## What it is", "", d["intro"], "",
          f"Conditions: supply {min(vdd):g} to {max(vdd):g} V (VDD and VDDLNA), temperature {min(temp):g} to "
          f"{max(temp):g} C. VDDLNA, VDD and VSS must be AC grounds at 2.4 GHz at the core, VDDLNA through "
          "on-die decoupling at the load's centre tap: every row is measured with ideal supplies, and the "
          "common-mode rejection fails through an undecoupled supply lead. The sign-off corners are:", ""]
    L += table(["corner", "process", "supply (V)", "temperature (C)", "resistors, capacitors"],
               [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c.get("res", "typical")] for c in corners_])
    L += ["", "## Summary", "",
          "Over the five corners, from this run (limits and statuses in the table of rows below):", ""]
    L += table(["figure", "over the corners", "limit"], summary(d, lim))
    L += ["", "## Block diagram", "", "```", d["diagram"], "```", ""]

    L += ["## Pins", "",
          "The ports of the esker_wake subcircuit (spice/esker_wake.sp), as its header lists them. The calibration logic sar_cal "
          "(rtl/sar_cal.sv: clk, en, cmp in; code[5:0], half, done, cmp_en out) drives CMP_EN, HALF and B5..B0 "
          "from CMP; DONE is its output.", ""]
    L += table(["pins", "kind", "function"], [[p, k, t] for p, k, t in d["pins"]])
    L += ["",
          "**Output bias.** OUTP and OUTN are NMOS source followers with no bias current of their own: their "
          "current flows through the mixer's input resistance (1 kohm to VSS in every bench, beside 200 fF), "
          "so the mixer input must give that DC path to VSS. An AC-coupled mixer input needs its own resistor "
          "to VSS at the followers' side.", "",
          "**Enable and calibration timing.** EN is asynchronous and active high: the analog turns on at once. "
          f"EN must rise after VDD and VDDLNA are within {min(vdd):g} to {max(vdd):g} V. A search that runs "
          "while the supplies ramp trims the bias wrongly, and its code holds until EN falls. "
          "CLK is 10 MHz. sar_cal synchronises EN (two stages), holds the reset code for two cycles, then "
          "decides one bit a cycle from B5 to B0 (the comparator evaluates on CLK falling); DONE rises on the "
          "10th CLK rising edge after EN and the code then holds until EN falls. The SoC sinks 75 uA from "
          "IREF exactly while EN is high (the reference is gated with the same enable); with EN low IREF "
          "carries nothing. IREF must carry its 75 uA before CMP_EN rises on the fourth CLK rising edge after "
          "EN (0.3 us at 10 MHz): the base current holds its sample of IREF from then until DONE. A reference "
          "that settles later fails the trim. EN low stops the search at once; without CLK the code stays at "
          "100000 and DONE low. Every wake-up calibrates again.", ""]

    L += ["## Electrical characteristics", "",
          "Every row of the sign-off: the specification's locked rows, then the project's own. tt gives every "
          "sample's range where a row draws mismatch samples; worst is over every corner and sample of the "
          "row, at the corner named. The status is the one the sign-off gave the row.", ""]
    L += results_table.table_lines(d["run"], report)

    wc = d["worst_wake"]
    L += ["", "## Frequency response", "",
          f"![gain, NF and S11 against frequency]({rel(png['frequency'])})", "",
          "Gain from the ac bench's sweep of 1 to 4 GHz (ac_wide.dat), NF from the noise bench's second .noise "
          "of 1.44 to 3.44 GHz (noise_wide.dat, computed with benches/rfpost.py's noise factor, the source "
          "referred to 290 K), S11 from the s11 bench's sweep of 10 MHz to 10 GHz (zin_dm.dat, through "
          "rfpost.py). Each curve's value at 2.44 GHz (and the worst S11 in the band) equals its row's "
          f"figure in this run; the plot says which run made it.", ""]
    band = []
    for n in names:
        f, g = d["curves"][n]["gain"]
        peak = f[np.argmax(g)]
        band.append([n, fmt(rows["gain"][n]), fmt(np.max(g)), f"{peak / 1e9:.2f}", fmt(rows["nf"][n]),
                     fmt(rows["s11"][n]), fmt(rows["cm_rejection"][n])])
    L += table(["corner", "gain at 2.44 GHz (dB)", "peak gain (dB)", "at (GHz)", "NF at 2.44 GHz (dB)",
                "worst S11 in band (dB)", "CM rejection (dB)"], band)

    L += ["", "## Gain against calibration code: the model beside the transistors", "",
          f"![gain against code]({rel(png['code'])})", "",
          "Gain at 2.44 GHz at each of the 64 codes, on transistors and on the Python model (the model "
          "bench's model.json at each corner); the dot marks the code that the ac bench's SAR search chose. "
          f"The specification asks for agreement within {lim['model_gain'].get('max')} dB at every code (row "
          "model_gain).", ""]
    L += table(["corner", "calibrated code", "core current (mA)", "largest model-transistor difference (dB)", "at code",
                "NF model / noise bench (dB)", "S11 model / s11 bench (dB)"],
               [[n, f"{int(d['ac'][n]['code'])}", fmt(d["ac"][n]["icore_ma"]), fmt(model[n]["gain_err_db"]),
                 f"{int(model[n]['worst_code'])}",
                 f"{fmt(model[n]['nf_model_db'])} / {fmt(rows['nf'][n])}",
                 f"{fmt(model[n]['s11_model_db'])} / {fmt(rows['s11'][n])}"] for n in names])
    L += ["", "The model's NF and S11 are at its own calibrated code (the code whose tail current is nearest "
          "32 x IREF by its DAC and mirror chain), the benches' at their SAR search's code. The model's NF is "
          "higher mainly by the induced gate noise, which it takes from the thesis's estimate (see Noise)."]
    unjudged = [r for r, got in d["model_judged"].items() if set(got) != set(names)]
    if unjudged:
        L += ["", f"**Note:** this run's rows {' and '.join(unjudged)} do not hold a value at every corner, so "
              "these model files were not all judged by this sign-off run; the model's figures on this page "
              "stand beside the run's, not in its rows."]
    pnames = list(model[names[0]]["params"])
    if any(list(model[n]["params"]) != pnames for n in names):
        raise Missing("model.json: params differ in their names between corners")
    L += ["", "The model's parameters at each corner (SI units, as named; the coils as designed, the rest "
          "fitted by the model bench's block benches at the corner):", ""]
    L += table(["parameter"] + names, [[p] + [fmt(model[n]["params"][p]) for n in names] for p in pnames])
    core_keys = [("gm_s", "gm a side (S)"), ("cgs_f", "Cgs (F)"), ("cgg_f", "gate capacitance C_GG (F)"),
                 ("wt_rad_s", "wT = gm / C_GG (rad/s)"), ("gout_s", "output conductance (S)")]
    for n in names:
        for k, _ in core_keys:
            if k not in model[n]["core_at_model_code"]:
                raise Missing(f"model.json at {n}: no core_at_model_code.{k}")
    L += ["", "The core a half at the model's calibrated code, read from its measured admittances at 100 MHz:", ""]
    L += table(["quantity"] + names,
               [["calibrated code"] + [f"{int(model[n]['model_code'])}" for n in names]] +
               [[label] + [fmt(model[n]["core_at_model_code"][k]) for n in names] for k, label in core_keys])

    L += ["", "## Wake-up", "",
          f"![wake-up at {wc}]({rel(png['wake'])})", "",
          f"The core current (the VDDLNA pin's) after EN rises, at {wc}, the corner where the row wake_time is "
          "worst, with its +-3 % band and t_settle; two wake-ups, EN 5 ns before and 5 ns after a CLK rising "
          "edge (drawn by benches/plot_wake.py from the wake bench's wake.dat of this run). t_settle is the time "
          "from EN until the core current stays within 3 % of its final value; t_done the time from EN to DONE "
          "rising; each the worse of the two wake-ups. " + settle_vs_done(d), ""]
    L += table(["corner", "t_settle (us)", "t_done (us)", "code", "DONE"],
               [[n, fmt(d["wake"][n]["t_settle_us"]), fmt(d["wake"][n]["t_done_us"]), f"{int(d['wake'][n]['code'])}",
                 f"{int(d['wake'][n]['done'])}"] for n in names])

    L += ["", "## Power", ""]
    pd_rows = [[w, fmt(x)] for w, x in sorted(d["pd"].items())] + [["tt (row pd_current_tt)", fmt(d["pd_tt"])]]
    L += [f"Active power at tt, every supply after DONE (power bench, row power): {fmt(d['power'])} mW "
          f"(limit {lim['power'].get('max')} mW); the specification sets it at tt alone. It leaves out the "
          "logic, which runs under d_cosim. The core current after calibration (ac bench) is given under the "
          "gain against code above.", "",
          f"Power-down current, EN low and IREF off, every supply (pd bench; stretch row pd_current at 85 C, "
          f"limit {lim['pd_current'].get('max')} uA):", ""]
    L += table(["corner", "current (uA)"], pd_rows)
    L += ["", f"The pd bench runs sar_cal under d_cosim, so the logic's leakage is in none of these figures. "
          f"Its estimate from the routed block's Liberty (flow bench, row logic_leakage, OpenSTA's report_power "
          f"with no activity): {fmt(d['logic_leakage'])} uW from the slow Liberty at 1.08 V and 125 C, "
          f"{fmt(d['logic_leakage'] / 1.08)} uA at 1.08 V; the kit has no fast hot Liberty of its standard "
          "cells, so this is an estimate at another process and temperature than the pd bench's ff_hot."]

    L += ["", "## Noise", "",
          "The NF comes from .noise. The kit's PSP models set swigate = 1, so .noise includes each MOS's "
          "induced gate noise beside its channel noise; the noise bench measures its share (igate_share, of "
          "F-1) and adds no estimate on top. .noise leaves out the distributed gate resistance R/(12N^2), "
          "since with rfmode = 0 the simulated gate is ideal, the drawn core's RF wiring resistance from its "
          "ports to the devices (the benches simulate the core extracted with capacitance only; the core's "
          "drawn bench gives the resistances, rows r_gate, r_source, r_drain and r_tail), and substrate "
          "noise; the model carries the first two (rg_fm1, and wiring_fm1 for the gate and source wiring; the "
          "drain wiring sits in series with the cascodes' drains, a current source, and is left out). F-1 by block at 2.44 GHz (noise bench, each block's output noise over the source's "
          "at 290 K; the parts add up to F-1):", ""]
    blocks = [b for b, _ in rfpost.BLOCKS] + ["other"]
    nz = d["noise"]
    L += table(["block"] + names,
               [[b] + [fmt(nz[n][f"fm1_{b}"], 3) for n in names] for b in blocks] +
               [["F-1 (sum)"] + [fmt(nz[n]["fm1"], 3) for n in names],
                ["NF (dB)"] + [fmt(nz[n]["nf_db"]) for n in names],
                ["induced gate noise, all devices (F-1)"] + [fmt(nz[n]["fm1_igate"], 3) for n in names],
                ["its share of F-1 (igate_share)"] + [f"{100 * nz[n]['igate_share']:.1f} %" for n in names],
                ["the pair's induced gate noise (F-1)"] + [fmt(nz[n]["fm1_igate_pair"], 3) for n in names]])
    L += ["", "The gate-noise term estimated from the channel-noise model (the induced gate noise as Zhou "
          "writes it, omega^2 Cgs^2 / (5 gm), with its correlation to the channel noise; the model's "
          "igate_est_fm1) beside the ones PSP gives in .noise (the noise bench's fm1_igate_pair, the input "
          "pair's _igig terms, and fm1_igate, every device's), and the terms that .noise leaves out, from the "
          "model:", ""]
    L += table(["corner", "gate noise, model estimate (F-1)", "PSP, pair (F-1)", "PSP, all devices (F-1)",
                "gate resistance R/(12N^2) (F-1)", "RF wiring, gate and source (F-1)", "NF bench (dB)",
                "NF optimism (dB)", "NF with the omitted terms (dB)"],
               [[n, fmt(model[n]["igate_est_fm1"], 3), fmt(nz[n]["fm1_igate_pair"], 3), fmt(nz[n]["fm1_igate"], 3),
                 fmt(model[n]["rg_fm1"], 3), fmt(model[n]["wiring_fm1"], 3), fmt(nz[n]["nf_db"]),
                 fmt(model[n]["nf_optimism_db"], 3),
                 fmt(nz[n]["nf_db"] + model[n]["nf_optimism_db"])] for n in names])
    worst_opt = max(names, key=lambda n: model[n]["nf_optimism_db"])
    L += ["", f"So the NF of the rows is optimistic by up to {fmt(model[worst_opt]['nf_optimism_db'], 3)} dB "
          f"({worst_opt}), by the model's count of the terms that .noise leaves out (NF with them minus NF "
          "without). With the thesis's estimate of the pair's induced gate noise in place of PSP's, the rows' "
          "NF would read " + ", ".join(
              f"{fmt(10 * np.log10(1 + nz[n]['fm1'] - nz[n]['fm1_igate_pair'] + model[n]['igate_est_fm1']))} dB at {n}"
              for n in names) + " (the noise bench's F-1 with the pair's _igig terms exchanged for the model's "
          "igate_est_fm1): PSP's short-channel gate noise is the smaller, and the rows keep it. The model's own split of F-1 beside the bench's, bench / model at each corner. The "
          "bench's pair holds the pair's channel and induced gate noise; here they stand apart. The model "
          "takes the induced gate noise from the thesis's estimate, so its NF is higher than the bench's by "
          "about the difference in that row:", ""]
    def both(n, bench_val, key):
        fm = model[n]["fm1_model"]
        if key not in fm:
            raise Missing(f"model.json at {n}: no fm1_model.{key}")
        return f"{fmt(bench_val, 3)} / {fmt(fm[key], 3)}"
    split_rows = [
        ("pair, channel noise", lambda n: nz[n]["fm1_pair"] - nz[n]["fm1_igate_pair"], "pair"),
        ("pair, induced gate noise", lambda n: nz[n]["fm1_igate_pair"], "igate"),
        ("cascodes", lambda n: nz[n]["fm1_cascodes"], "cascodes"),
        ("followers and mixer", lambda n: nz[n]["fm1_followers"] + nz[n]["fm1_mixer"], "followers_mixer"),
        ("rsh", lambda n: nz[n]["fm1_rsh"], "rsh"),
        ("lg", lambda n: nz[n]["fm1_lg"], "lg"),
        ("load_coils", lambda n: nz[n]["fm1_load_coils"], "load_coils"),
        ("deg_coils", lambda n: nz[n]["fm1_deg_coils"], "deg_coils"),
        ("rb", lambda n: nz[n]["fm1_rb"], "rb"),
    ]
    L += table(["block"] + names,
               [[label] + [both(n, get(n), key) for n in names] for label, get, key in split_rows] +
               [["mim, bias (not in the model)"] + [f"{fmt(nz[n]['fm1_mim'] + nz[n]['fm1_bias'], 3)} / -" for n in names],
                ["NF (dB)"] + [f"{fmt(nz[n]['nf_db'])} / {fmt(model[n]['nf_model_db'])}" for n in names]])

    L += rx_section(d["rx"])

    L += ["", "## Linearity (from the model)", "",
          "IIP3 and input-referred 1 dB compression come from the Python model, not from a transistor "
          "simulation: available power of the 100 ohm differential source, at 2.44 GHz. IIP3 is the "
          f"specification's stretch row iip3 (at least {lim['iip3'].get('min')} dBm).", ""]
    L += table(["corner", "IIP3 (dBm)", "input P1dB (dBm)"],
               [[n, fmt(model[n]["iip3_dbm"]),
                 fmt(model[n]["p1db_dbm"]) if model[n]["p1db_dbm"] is not None else "the model gives none"]
                for n in names])

    L += ["", "## Stability", "",
          "The RF path has no feedback amplifier and no self-biased block: a cascode pair into source "
          "followers, with no path from output back to input but the devices' own capacitance. The bias has one "
          "loop: an OTA servo holds a node at V(IREF), sampled on a 2 pF MIM referred to VDD while the "
          "comparator is not clocking, across three of Rref's rppd units, so the base current is (2/3) IREF "
          "whatever the supply; it is mirrored into the DAC and the tail. Its start at enable and its step "
          "response (1 % of IREF) at five corners, and the base's shift between the search and its value after "
          "DONE, are in the design notes (Calibration, the base current from IREF, attempts 2 and 3), from the "
          "committed benches base_loop and code_match. Since the base and the comparator's threshold both come "
          "from IREF, a wrong IREF no longer shows in the code: it scales the trimmed current with it. The SAR "
          "trims the bias once after each enable and then holds its code, so the calibration is no continuous "
          "loop. What is left to check is the input port: its real part, "
          "differential and common mode, stays positive from 10 MHz to 10 GHz at every corner (rows re_zin_dm "
          "and re_zin_cm, from the s11 bench's zin_dm.dat and the cm bench's zin_cm.dat), and a common-mode "
          "kick decays (row cm_kick).", "",
          f"![Re Zin against frequency]({rel(png['zin'])})", ""]
    L += table(["corner", "least Re Zin,dm (ohm)", "least Re Zin,cm (ohm)", "CM kick ratio", "least saturation margin (mV)"],
               [[n, fmt(rows["re_zin_dm"][n]), fmt(rows["re_zin_cm"][n]), fmt(rows["cm_kick"][n]),
                 fmt(rows["headroom"][n])] for n in names])

    core = d["core"]
    L += ["", "## Layout of the core", "",
          f"![the drawn core]({rel(d['layout_png'])})", "",
          "The drawn core (pair, cascodes, tail, replica, power-down switches), written by `make layout-png`; "
          f"its own sign-off (`signoff run signoff/lna_core.toml`, {d['core_run']}, verdict SIGNOFF "
          f"{core.get('verdict', '?')}):", ""]
    L += [f"- {c}: {t}" for c in ("drc", "lvs", "pex", "spec") for t in results_table.item_lines(core, c)]

    L += ["", "## Pending and out of reach", "",
          "signoff/pending, what is not met or not built yet:", ""]
    L += [f"- `{k}`: {r}" for k, r in d["pending"]] or ["- (empty)"]
    table_ = results_table.table_rows(d["run"], report)
    reported = [r["name"] for r in table_ if r["limit"] == "reported"]
    unmet = [r for r in table_ if r["limit"] != "reported" and not r["status"].startswith("met")]
    L += ["", "Rows of this run with a limit that are not met (the rows with no limit, "
          f"{', '.join(reported) or 'none'}, are reported above):", ""]
    L += [f"- {r['name']} ({r['origin']}, {r['limit']} {r['unit']}): {r['status']}" for r in unmet] or ["- (none)"]
    far = [s_ for s_ in results_table.rows() if s_.get("out_of_reach")]
    L += ["", "Rows marked out of reach (measured, unmet, with the records of three attempts):", ""]
    L += [f"- {s_['name']}: {len(s_['out_of_reach'])} records" for s_ in far] or ["- (none)"]
    L += ["", "## Planted faults", "",
          "Each a patch under tests/faults/ whose first lines say it is a deliberate test bug; the sign-off "
          "applies it, reruns the row named and must see that row fail.", ""]
    L += table(["fault", "configuration", "row", "what it is", "result in this run"],
               [[n, cfg, row, what, how] for cfg, n, _, row, what, how in d["faults"]])
    return "\n".join(L) + "\n", png


def span(values, unit, digits=4):
    lo, hi = min(values), max(values)
    return f"{fmt(lo, digits)} {unit}" if fmt(lo, digits) == fmt(hi, digits) else f"{fmt(lo, digits)} to {fmt(hi, digits)} {unit}"


def summary(d, lim):
    """Rows of the summary table: each figure's range over the corners, and its limit."""
    rows, names, model = d["rows"], d["names"], d["model"]
    def limit(row):
        s = lim[row]
        text = results_table.limit_text(s)
        return f"{text} {s['unit']}" + (" (stretch)" if s.get("stretch") else "")
    return [
        ["gain at 2.44 GHz, pins to buffer input", span(rows["gain"].values(), "dB"), limit("gain")],
        ["NF at 2.44 GHz, 100 ohm source", span(rows["nf"].values(), "dB"), limit("nf")],
        ["worst S11, 2.40 to 2.48 GHz", span(rows["s11"].values(), "dB"), limit("s11")],
        ["CM rejection, worst in the band", span(rows["cm_rejection"].values(), "dB"), limit("cm_rejection")],
        ["IIP3 (model)", span([model[n]["iip3_dbm"] for n in names], "dBm"), limit("iip3")],
        ["core current after calibration", span([d["ac"][n]["icore_ma"] for n in names], "mA", 3), "(32 x IREF = 2.4 mA)"],
        ["EN to core current within 3 %", span(rows["wake_time"].values(), "us"), limit("wake_time")],
        ["EN to DONE", span([d["wake"][n]["t_done_us"] for n in names], "us"), "(none)"],
        ["active power at tt", f"{fmt(d['power'])} mW", limit("power")],
        [f"power-down current at {', '.join(sorted(d['pd']))}", span(d["pd"].values(), "uA"), limit("pd_current")],
    ]


def settle_vs_done(d):
    early = [n for n in d["names"] if d["wake"][n]["t_settle_us"] < d["wake"][n]["t_done_us"]]
    if len(early) == len(d["names"]):
        return ("At every corner the core current is within 3 % before DONE rises: the last decisions move it "
                "by less than that.")
    return (f"The core current is within 3 % before DONE rises at {', '.join(early) or 'no corner'}; "
            "elsewhere it settles after DONE.")


def bench_text(x):
    return fmt(x) if x is not None else "not measured"


def main(argv):
    label, out, rx = None, "docs", "build/rx"
    args = list(argv)
    while args[:1] and args[0].startswith("--"):
        if args[0] not in ("--label", "--out", "--rx") or len(args) < 2:
            sys.exit(__doc__)
        if args[0] == "--label":
            label = args[1]
        elif args[0] == "--rx":
            rx = args[1]
        else:
            out = args[1]
        args = args[2:]
    rx = os.path.abspath(rx)
    if len(args) > 2:
        sys.exit(__doc__)
    run = os.path.abspath(args[0] if args else "build/signoff/esker_wake")
    core_run = os.path.abspath(args[1] if len(args) > 1 else "build/signoff/lna_core")
    out = os.path.abspath(out)
    os.chdir(ROOT)
    shown = lambda p: os.path.relpath(p) if p.startswith(ROOT + os.sep) else p  # noqa: E731
    try:
        need(os.path.join(run, "report.json"), "the sign-off run's report; make datasheet runs signoff first")
        if label is None:
            label = (f"{shown(run)}, report of {results_table.report_stamp(run)}, "
                     f"{results_table.source_text()}")
        d = collect(run, core_run)
        d["run"], d["core_run"] = run, shown(core_run)
        d["rx"] = read_rx(rx)
        d["rx"]["path"] = shown(d["rx"]["path"])
        os.makedirs(out, exist_ok=True)
        text, png = write(d, out, label)
        # every file is drawn into a temporary folder first: a plot that fails leaves the old files as they were
        with tempfile.TemporaryDirectory(dir=out, prefix=".datasheet-") as tmp:
            staged = {k: os.path.join(tmp, os.path.basename(p)) for k, p in png.items()}
            plot_frequency(d, staged["frequency"], label)
            plot_code(d, staged["code"], label)
            plot_wakeup(d, staged["wake"], label)
            plot_zin(d, staged["zin"], label)
            md = os.path.join(tmp, "datasheet.md")
            open(md, "w").write(text)
            for k in png:
                os.replace(staged[k], png[k])
            os.replace(md, os.path.join(out, "datasheet.md"))
    except Missing as exc:
        sys.exit(f"datasheet: {exc}")
    print(f"wrote {shown(os.path.join(out, 'datasheet.md'))} and {', '.join(shown(p) for p in png.values())} "
          f"from {shown(run)}")


if __name__ == "__main__":
    main(sys.argv[1:])
