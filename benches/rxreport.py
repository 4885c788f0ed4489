#!/usr/bin/env python3
"""The summary of make rx (benches/rx.mk): the drawn wiring's whole cost in NF and gain (review DR-34).

    build/venv/bin/python benches/rxreport.py build/rx CORNERS VARIANT [VARIANT ...]

CORNERS has commas between the corners (tt,ss_hot). It reads what make rx left in the folder:
  c.log, rc.log              signoff sim's lines `BENCH CORNER: name=value, ...` (ac, noise, s11)
  run_VARIANT.log            the same for each variant (ac, noise)
  commit.txt                 the commit that make rx simulated, and clean or dirty
  check.txt, drawn.txt       benches/rxnet.py check and the drawn bench (`name = value`)
  split_CORNER.txt           benches/rxnet.py split at each corner
  model/spec/model/CORNER/model.json   the model's wiring terms per ohm (wiring_fm1_per_ohm)
prints the tables, and writes them with every figure as `CORNER.name = value` to FOLDER/rx.txt (read by
docs/datasheet.py). Anything missing or unparsable fails (exit 1) and writes no rx.txt. It also fails
when the variant `asis` (the rc core through the variant decks) does not give the rc run's NF and gain:
then the variants do not measure what the rc run measures.
"""
import json
import math
import os
import re
import sys

from rxnet import drawn_figures

AGREE_DB = 0.02          # the model's wiring terms against the runs (the tolerance)
SAME_DB = 0.002          # the variant rc against the rc run
# model terms: (term, resistance of a half, from check.txt's per-side figures)
RX_TERMS = [("gate", ("rx_r_gate_gp_ohm", "rx_r_gate_gn_ohm"), 1.0),
            ("source", ("rx_r_source_sp_ohm", "rx_r_source_sn_ohm"), 1.0),
            ("xp", ("rx_r_xp_ohm", "rx_r_xn_ohm"), 1.0),
            ("vcg", ("rx_r_vcg_pn_ohm",), 0.5)]       # a half sees half of the P-to-N resistance
WIRED = {"gate": (("r_gate_gp_ohm", "r_gate_gn_ohm"), "r_gate_ohm"),
         "source": (("r_source_sp_ohm", "r_source_sn_ohm"), "r_source_ohm")}
SHORT_NAMES = {"gate": "GP/GN", "source": "SP/SN", "drain": "DP/DN", "xp": "XP/XN", "vcg": "VCG",
               "tail": "TAIL", "vbg": "VBG", "other": "VTAIL, VSS, EN, ENB, RT, RX, REP, VDD", "all": "every net"}


class ReportError(Exception):
    pass


def sim_figures(path):
    """{(bench, corner): {name: value}} of a signoff sim log."""
    if not os.path.isfile(path):
        raise ReportError(f"{path}: missing (make rx)")
    out = {}
    for line in open(path, errors="replace"):
        m = re.match(r"^(\w+) ([\w.+-]+): (.*)$", line.strip())
        if m and "=" in m[3]:
            out[(m[1], m[2])] = {k: float(v) for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", m[3])}
    return out


def printed(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: missing (make rx)")
    return drawn_figures(path)


def need(d, key, where):
    if key not in d or not math.isfinite(d[key]):
        raise ReportError(f"{where}: no {key}")
    return d[key]


def run_fig(figs, bench, corner, name, where):
    return need(figs.get((bench, corner), {}), name, f"{where} ({bench} at {corner})")


def db(f):
    return 10 * math.log10(f)


def main(argv):
    if len(argv) < 4:
        print(__doc__.split("\n\n")[1])
        return 2
    folder, corners, variants = argv[1], argv[2].split(","), argv[3:]
    c = sim_figures(os.path.join(folder, "c.log"))
    rc = sim_figures(os.path.join(folder, "rc.log"))
    runs = {v: sim_figures(os.path.join(folder, f"run_{v}.log")) for v in variants}
    check = printed(os.path.join(folder, "check.txt"))
    drawn = printed(os.path.join(folder, "drawn.txt"))
    stamp = open(os.path.join(folder, "commit.txt")).read().split() if os.path.isfile(
        os.path.join(folder, "commit.txt")) else []
    if len(stamp) != 2 or stamp[1] not in ("clean", "dirty"):
        raise ReportError(f"{folder}/commit.txt: missing or unreadable (make rx-runs writes it)")
    commit = stamp[0]
    label = commit + (" with uncommitted changes" if stamp[1] == "dirty" else "")
    fig, lines = [], []
    lines.append(f"make rx on commit {label}: the core as make layout-gds draws it, at {', '.join(corners)}")
    lines.append(f"rc netlist (benches/rxnet.py check): {int(need(check, 'rx_devices', 'check.txt'))} devices as in "
                 f"the c netlist, {int(need(check, 'rx_resistors', 'check.txt'))} resistors, wiring "
                 f"{need(check, 'rx_cap_total_ff', 'check.txt'):.1f} fF (c: {need(check, 'c_cap_total_ff', 'check.txt'):.1f} fF)")
    lines.append("  wiring resistance solved from its resistors (ohm): " + ", ".join(
        f"{k[5:-4]} {v:.3f}" for k, v in check.items() if k.startswith("rx_r_")))
    for k, v in check.items():
        fig.append((k, v))
    for corner in corners:
        row = {}
        for name, src, where in (("c", c, "c.log"), ("rc", rc, "rc.log")):
            row[f"gain_{name}_db"] = run_fig(src, "ac", corner, "gain_db", where)
            row[f"nf_{name}_db"] = run_fig(src, "noise", corner, "nf_db", where)
            row[f"s11_{name}_db"] = run_fig(src, "s11", corner, "s11_max_db", where)
            row[f"code_{name}"] = run_fig(src, "noise", corner, "code", where)
        for v in variants:
            row[f"gain_{v}_db"] = run_fig(runs[v], "ac", corner, "gain_db", f"run_{v}.log")
            row[f"nf_{v}_db"] = run_fig(runs[v], "noise", corner, "nf_db", f"run_{v}.log")
        if "asis" in variants:
            d_nf = abs(row["nf_rc_db"] - row["nf_asis_db"])
            d_g = abs(row["gain_rc_db"] - row["gain_asis_db"])
            if d_nf > SAME_DB or d_g > SAME_DB:
                raise ReportError(f"at {corner} the variant asis (the rc core through the variant decks) gives NF and gain {d_nf:.4f} and {d_g:.4f} dB away "
                                  "from the rc run's: the variant decks do not simulate what the rc run does")
        f_c = 10 ** (row["nf_c_db"] / 10)
        # the model's wiring terms per ohm at this corner
        mpath = os.path.join(folder, "model", "spec", "model", corner, "model.json")
        if not os.path.isfile(mpath):
            raise ReportError(f"{mpath}: missing (make rx-model)")
        per_ohm = json.load(open(mpath)).get("wiring_fm1_per_ohm")
        if not isinstance(per_ohm, dict):
            raise ReportError(f"{mpath}: no wiring_fm1_per_ohm (the model bench of this commit writes it)")
        # 1. the lumped resistors of the drawn bench against the model's gate and source terms
        if "wired" in variants:
            fm1 = 0.0
            for term, (sides, worse) in WIRED.items():
                vals = [drawn[s] for s in sides if s in drawn] or [need(drawn, worse, "drawn.txt")] * 2
                fm1 += need(per_ohm, term, mpath) * sum(vals) / len(vals)
            row["model_wired_dnf_db"] = db(f_c + fm1) - row["nf_c_db"]
            row["wired_dnf_db"] = row["nf_wired_db"] - row["nf_c_db"]
        # 2. the rc extraction against the model with every net it counts
        fm1_all = 0.0
        for term, names, share in RX_TERMS:
            r = share * sum(need(check, n, "check.txt") for n in names) / len(names)
            row[f"model_fm1_{term}"] = need(per_ohm, term, mpath) * r
            fm1_all += row[f"model_fm1_{term}"]
        row["nf_model_wired_db"] = db(f_c + fm1_all)
        split = printed(os.path.join(folder, f"split_{corner}.txt"))
        row["fm1_wires_rc"] = need(split, "rx_fm1_wires", f"split_{corner}.txt")
        for k, v in split.items():
            if k.startswith("rx_fm1_wire_"):
                row[k[3:]] = v
        for k, v in row.items():
            fig.append((f"{corner}.{k}", v))
        lines.append("")
        lines.append(f"at {corner} (code {int(row['code_c'])} capacitance only, {int(row['code_rc'])} rc):")
        lines.append(f"  {'core':<44} {'gain dB':>8} {'NF dB':>8} {'S11 dB':>8}")
        lines.append(f"  {'capacitance only (signoff/esker_wake.toml)':<44} {row['gain_c_db']:8.3f} {row['nf_c_db']:8.4f} {row['s11_c_db']:8.2f}")
        lines.append(f"  {'rc extraction (signoff/what_if_rx.toml)':<44} {row['gain_rc_db']:8.3f} {row['nf_rc_db']:8.4f} {row['s11_rc_db']:8.2f}")
        lines.append(f"  {'what the wiring adds':<44} {row['gain_rc_db'] - row['gain_c_db']:+8.3f} "
                     f"{row['nf_rc_db'] - row['nf_c_db']:+8.4f} {row['s11_rc_db'] - row['s11_c_db']:+8.2f}")
        for v in variants:
            if v.startswith("wired"):
                lines.append(f"  {'c core, drawn bench lumped: ' + v:<44} {row[f'gain_{v}_db']:8.3f} {row[f'nf_{v}_db']:8.4f}"
                             f"   (NF {row[f'nf_{v}_db'] - row['nf_c_db']:+.4f}, gain {row[f'gain_{v}_db'] - row['gain_c_db']:+.3f} dB)")
        if "wired" in variants:
            ok = abs(row["model_wired_dnf_db"] - row["wired_dnf_db"]) <= AGREE_DB
            lines.append(f"  the model's gate and source terms on the drawn bench's figures: NF {row['model_wired_dnf_db']:+.4f} dB "
                         f"against the lumped run's {row['wired_dnf_db']:+.4f} ({'within' if ok else 'outside'} {AGREE_DB} dB)")
        lines.append("  the rc core with one net group's resistors shorted: what that group costs (rc less shorted)")
        for v in variants:
            if v.startswith("short_"):
                g = v[len("short_"):]
                lines.append(f"    {SHORT_NAMES.get(g, g):<40} NF {row['nf_rc_db'] - row[f'nf_{v}_db']:+.4f} dB, "
                             f"gain {row['gain_rc_db'] - row[f'gain_{v}_db']:+.3f} dB")
        lines.append("  the rc core's resistors' own noise by net group (F-1, benches/rxnet.py split): " + ", ".join(
            f"{k[9:]} {v:.4f}" for k, v in sorted(row.items()) if k.startswith("fm1_wire_") and v >= 5e-4)
            + f"; all {row['fm1_wires_rc']:.4f}")
        terms = ", ".join(f"{t} {row[f'model_fm1_{t}']:.4f}" for t, _, _ in RX_TERMS)
        ok = abs(row["nf_model_wired_db"] - row["nf_rc_db"]) <= AGREE_DB
        lines.append(f"  the model's wiring terms on the rc figures (F-1: {terms}) on the capacitance-only NF: "
                     f"{row['nf_model_wired_db']:.4f} dB against the rc run's {row['nf_rc_db']:.4f} "
                     f"({row['nf_model_wired_db'] - row['nf_rc_db']:+.4f}, {'within' if ok else 'outside'} {AGREE_DB} dB)")
    text = "\n".join(lines)
    print(text)
    with open(os.path.join(folder, "rx.txt"), "w") as fh:
        fh.write("\n".join("# " + ln for ln in lines) + "\n")
        for k, v in fig:
            fh.write(f"{k} = {v:.6g}\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ReportError, OSError, ValueError, json.JSONDecodeError) as exc:
        print(f"rxreport: {exc}", file=sys.stderr)
        sys.exit(1)
