#!/usr/bin/env python3
"""Plot the core current of the wake bench against time, each wake-up with its settling band.

    build/venv/bin/python benches/plot_wake.py OUT_FOLDER PNG

OUT_FOLDER is the --out of `signoff sim ... wake`; the deck's wake.dat (time, core current, EN, DONE,
HALF) and its run.log lie in OUT_FOLDER/spec/wake/<corner>/. The bench runs two wake-ups (EN 5 ns before
and 5 ns after a CLK rising edge, DR-3) and prints for each k its EN time (wakek_ten_us), its settling
time (wakek_tset_us) and its final current (wakek_ifin_ma); the plot draws those printed figures, the
+-3 % band around each final value and a mark at each t_settle, one panel a wake-up, and says which
wake-up gave the printed t_settle_us (the worse of the two).
"""
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

PHASE = {1: "EN 5 ns before a CLK rising edge", 2: "EN 5 ns after a CLK rising edge"}


def printed(log):
    """The `name = value` figures of the bench's run log."""
    out = {}
    for line in open(log, errors="replace"):
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            out[m[1]] = float(m[2])
    need = [f"wake{k}_{n}" for k in (1, 2) for n in ("ten_us", "tset_us", "ifin_ma")] + ["t_settle_us"]
    missing = [n for n in need if n not in out]
    if missing:
        sys.exit(f"{log}: the bench printed no {', '.join(missing)}")
    return out


def main(folder, png):
    files = sorted(glob.glob(f"{folder}/spec/wake/*/wake.dat"))
    if len(files) != 1:
        sys.exit(f"expected one wake.dat under {folder}/spec/wake/, found {len(files)}")
    plot(files[0], png)


def plot(dat, png, note=None, size=(9, 4.8), dpi=80):
    """Draw one run's wake.dat (its run.log beside it) into png; note, if given, is printed below the plot."""
    corner = os.path.basename(os.path.dirname(os.path.abspath(dat)))
    fig_ = printed(os.path.join(os.path.dirname(dat), "run.log"))
    with open(dat) as fh:
        names = fh.readline().split()
        data = np.loadtxt(fh, ndmin=2)
    col = {name: data[:, i] for i, name in enumerate(names)}
    t = col[names[0]] * 1e6
    worse = 1 if fig_["wake1_tset_us"] >= fig_["wake2_tset_us"] else 2
    fig, axes = plt.subplots(2, 2, sharex="col", figsize=size, gridspec_kw={"height_ratios": [3, 1]})
    for k in (1, 2):
        ten, tset, ifin = (fig_[f"wake{k}_{n}"] for n in ("ten_us", "tset_us", "ifin_ma"))
        sel = (t >= ten - 0.1) & (t <= ten + 2.2)
        ax, ax2 = axes[0][k - 1], axes[1][k - 1]
        ax.plot(t[sel] - ten, col["icore"][sel] * 1e3, lw=1, label="core current (VDDLNA pin)")
        ax.axhspan(ifin * 0.97, ifin * 1.03, color="tab:green", alpha=0.2, label=f"final {ifin:.3f} mA +-3 %")
        ax.axhline(2.4, color="grey", ls=":", lw=0.8, label="target 32 x IREF = 2.4 mA")
        ax.axvline(tset, color="tab:red", lw=1, label=f"t_settle = {tset:.3f} us")
        ax.set_ylim(0, max(3.2, ifin * 1.3, 1.05 * np.max(col["icore"][sel]) * 1e3))   # the untrimmed peak too
        title = f"wake-up {k}: {PHASE[k]}"
        if k == worse:
            title += "\n(the worse: printed t_settle_us)"
        ax.set_title(title, fontsize=9)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, loc="lower right")
        for name, offset in (("v(en)", 0), ("v(half)", 1.5), ("v(done)", 3)):
            key = name if name in col else name.replace("v(", "").rstrip(")")
            ax2.plot(t[sel] - ten, col[key][sel] / max(col[key].max(), 1e-9) + offset, lw=1)
        ax2.set_yticks([0.5, 2.0, 3.5], ["EN", "HALF", "DONE"])
        ax2.set_xlabel("time from EN rising (us)")
    axes[0][0].set_ylabel("core current (mA)")
    fig.suptitle(f"esker-wake wake-up and calibration, corner {corner}: t_settle_us = {fig_['t_settle_us']:.3f} "
                 f"(wake bench; plot by benches/plot_wake.py)", fontsize=10)
    if note:
        fig.text(0.5, 0.005, note, ha="center", va="bottom", fontsize=7, color="dimgrey")
        fig.tight_layout(rect=(0, 0.01 + 0.03 * (note.count("\n") + 1), 1, 1))
    else:
        fig.tight_layout()
    fig.savefig(png, dpi=dpi, metadata={"Description": note} if note else None)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
