#!/usr/bin/env python3
"""Plot the core current of the wake bench against time.

    build/venv/bin/python benches/plot_wake.py OUT_FOLDER PNG

OUT_FOLDER is the --out of `signoff sim ... wake`; the deck's wake.dat (time, core current, EN, DONE,
HALF) lies in OUT_FOLDER/spec/wake/<corner>/.
"""
import glob
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(folder, png):
    files = sorted(glob.glob(f"{folder}/spec/wake/*/wake.dat"))
    if len(files) != 1:
        sys.exit(f"expected one wake.dat under {folder}/spec/wake/, found {len(files)}")
    with open(files[0]) as fh:
        names = fh.readline().split()
        data = np.loadtxt(fh, ndmin=2)
    col = {name: data[:, i] for i, name in enumerate(names)}
    t = col[names[0]] * 1e6
    fig, (ax, ax2) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), gridspec_kw={"height_ratios": [3, 1]})
    ax.plot(t, col["icore"] * 1e3, lw=1)
    ax.axhline(2.4, color="grey", ls=":", lw=0.8)
    ax.set_ylabel("core current (mA)")
    ax.set_title(f"esker-wake: wake-up and calibration ({files[0].split('/')[-2]})")
    ax.grid(alpha=0.3)
    for name, offset in (("v(en)", 0), ("v(half)", 1.5), ("v(done)", 3)):
        key = name if name in col else name.replace("v(", "").rstrip(")")
        ax2.plot(t, col[key] / max(col[key].max(), 1e-9) + offset, lw=1, label=name[2:-1].upper())
    ax2.set_yticks([0.5, 2.0, 3.5], ["EN", "HALF", "DONE"])
    ax2.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
