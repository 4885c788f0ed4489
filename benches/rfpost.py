#!/usr/bin/env python3
"""NF (with its split by block), S11 and Re Zin post of the noise, s11 and cm benches (numpy and scikit-rf).

    build/venv/bin/python benches/rfpost.py noise|s11|zin_cm

runs from the project root after the deck, reads the deck's files in $SIGNOFF_DIR and prints figures as
`name = number`. Anything missing or unparsable exits non-zero and prints no figure.

Files (ngspice `wrdata` with `set wr_vecnames` and `set wr_singlescale`: one header line of names, then one
frequency column and one column per real vector, two (real, imaginary) per complex vector):
  noise.dat        frequency onoise_spectrum onoise_rsp onoise_rsn temp_rsp_c temp_rsn_c
                                             (noise1 plot, V/sqrt(Hz), C)
  noise_dev.dat    every vector of the noise1 plot (`wrdata noise_dev.dat all`, before any `let`): each device's
                   output noise onoise_<device> and its terms onoise_<device>_<term>, V/sqrt(Hz); for the
                   split of F-1 by block (DR-15). Terms of the OSDI resistors carry spaces in their names
                   ("nr1_body thermal noise"), so a name runs from one onoise_/inoise_/frequency word
                   to the next.
  zin_dm_band.dat  frequency zin_dm zin_dm   Zin,dm = V(RFINP,RFINN) / Idm (1 A AC into RFINP, out of RFINN), ohms,
                                             2.40-2.48 GHz in steps of at most 10 MHz (S11)
  zin_dm.dat       frequency zin_dm zin_dm   the same from 10 MHz to 10 GHz, 50 or more points a decade
  zin_cm.dat       frequency zin_cm zin_cm   Zin,cm = Vcm / (Ip + In), Vcm = (V(RFINP)+V(RFINN))/2, ohms,
                                             10 MHz to 10 GHz, 50 or more points a decade
Re Zin is checked from 10 MHz (DR-13: with the first tail damping Re Zin,cm was negative near 116 MHz, below
the 0.5 GHz where the check first began). The known-answer decks tests/cases/nf_pad_netlist.sp,
zin_dm_rc.sp and zin_cm_rc.sp write them with the same lines as benches/noise.sp, s11.sp and cm.sp.
"""
import os
import re
import sys

for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):   # one core is plenty
    os.environ.setdefault(_var, "1")

import numpy as np  # noqa: E402
import skrf  # noqa: E402

T0_K = 290.0                  # reference source temperature of the noise figure
F_NF = 2.44e9                 # NF frequency
BAND = (2.40e9, 2.48e9)       # S11 band
WIDE = (10e6, 10e9)           # stability band: Re Zin over it (DR-13)
MIN_PER_DECADE = 50           # the wide sweep must have at least this many points a decade
Z0_DM = 100.0                 # differential source impedance
F_TOL = 1e3                   # Hz: grid points within this of a band edge count as the edge
MAX_BAND_STEP = 10e6          # Hz: the S11 band must be sampled at least this densely
TEMP_TOL_C = 0.01             # the deck's source resistors must sit at SIGNOFF_TEMP


class PostError(Exception):
    """A figure that cannot be computed: the post fails, never prints a default."""


def load_table(path):
    """(header words, data rows) of a wrdata file: its first line split, the numbers below it."""
    if not os.path.isfile(path):
        raise PostError(f"{path}: missing")
    with open(path) as fh:
        words = fh.readline().split()
        try:
            return words, np.loadtxt(fh, ndmin=2)
        except ValueError as exc:
            raise PostError(f"{path}: unparsable ({exc})") from None


def check_data(path, data, names):
    """At least two rows, one column per name, every number finite."""
    if data.shape[0] < 2 or data.shape[1] != len(names):
        header = names if len(names) <= 8 else f"of {len(names)} names"
        raise PostError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for header {header}")
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path}: non-finite values")


def read_wrdata(path):
    """Columns of an ngspice wrdata file by name: {name: array}, complex where a name is repeated."""
    names, data = load_table(path)
    if not names or names[0] != "frequency":
        raise PostError(f"{path}: no wrdata header with a frequency column (set wr_vecnames, wr_singlescale)")
    check_data(path, data, names)
    cols, i = {"frequency": data[:, 0]}, 1
    while i < len(names):
        if i + 1 < len(names) and names[i + 1] == names[i]:      # complex vector: real, imaginary
            cols[names[i]] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            cols[names[i]] = data[:, i]
            i += 1
    if np.any(np.diff(cols["frequency"]) <= 0):
        raise PostError(f"{path}: frequency not increasing")
    return cols


def column(cols, name, path, complex_=False):
    if name not in cols:
        raise PostError(f"{path}: no column {name}")
    if np.iscomplexobj(cols[name]) != complex_:
        raise PostError(f"{path}: {name} must be {'complex' if complex_ else 'real'}")
    return cols[name]


def interp_at(f, y, f0, what):
    """y(f0), linear in frequency; f0 must lie inside the grid (no extrapolation)."""
    if not f[0] - F_TOL <= f0 <= f[-1] + F_TOL:
        raise PostError(f"{what}: {f0:g} Hz outside the grid {f[0]:g}..{f[-1]:g} Hz")
    return float(np.interp(f0, f, y))


# ---------------------------------------------------------------- noise figure
def noise_factor(n_total, n_src, temp_k):
    """F with the source at 290 K, from output noise densities (V^2/Hz) of a run where all sits at T.

    The source resistors at T give N_src at the output; at 290 K they would give N_src*290/T, and every
    other contribution is unchanged:
        F = (N_total - N_src + N_src*290/T) / (N_src*290/T)
    """
    if not n_src > 0:
        raise PostError(f"source noise {n_src:g} V^2/Hz: not positive")
    if n_total < n_src * (1 - 1e-6):
        raise PostError(f"total noise {n_total:g} below the source's share {n_src:g} V^2/Hz")
    n_src0 = n_src * T0_K / temp_k
    return (n_total - n_src + n_src0) / n_src0


def nf_from_file(path, temp_c):
    """NF in dB at 2.44 GHz from noise.dat; the source is rsp + rsn (two 50 ohm, 100 ohm differential)."""
    cols = read_wrdata(path)
    f = cols["frequency"]
    for name in ("temp_rsp_c", "temp_rsn_c"):        # the deck's own resistor temperatures
        t = column(cols, name, path)
        if np.max(np.abs(t - temp_c)) > TEMP_TOL_C:
            raise PostError(f"{path}: {name} = {t[0]:g} C, but SIGNOFF_TEMP = {temp_c:g} C")
    # ngspice's noise densities are V/sqrt(Hz); uncorrelated contributions add in V^2/Hz
    n_total = column(cols, "onoise_spectrum", path) ** 2
    n_src = column(cols, "onoise_rsp", path) ** 2 + column(cols, "onoise_rsn", path) ** 2
    f_nf = noise_factor(interp_at(f, n_total, F_NF, path), interp_at(f, n_src, F_NF, path),
                        temp_c + 273.15)
    return 10 * np.log10(f_nf)


# ---------------------------------------------------------------- F-1 by block (DR-15)
# Each device's output noise power over the source's at 290 K is its share of F-1 (the shares add up to
# F-1). Devices are grouped by instance path, first match wins; a device that matches no block (for
# example a device of an extracted core, whose names differ from the schematic's) counts in `other`, so
# that the parts still add up to F-1. Paths are ngspice's, without the device-type letter: a device X of
# subcircuit instance xdut.xcore is "xdut.xcore.X"; a kit MOS or rppd adds its own inner device
# (xm1[1].nsg13_lv_nmos, xrsh.nr1), a MIM its series r1.
SOURCE = r"rs[pn]"                                     # the 100 ohm source (benches/noise.sp), not a block
BLOCKS = (
    ("pair", (r"xdut\.xcore\.xm[12](\[\d+\])?\.",)),                       # input pair M1, M2
    ("cascodes", (r"xdut\.xcore\.xm[34](\[\d+\])?\.",)),                   # M3, M4
    ("followers", (r"xdut\.xbuf[pn]\.",)),                                  # sf_buffer, both sides
    ("rsh", (r"xdut\.xpas\.xrsh\.",)),                                     # gain-setting shunt
    ("lg", (r"xdut\.xlg[pn]\.",)),                                          # gate coils' series R
    ("load_coils", (r"xdut\.xload\.",)),                                    # load transformer's R
    ("deg_coils", (r"xdut\.xdeg\.",)),                                      # degeneration transformer's R
    ("mixer", (r"rmix[pn]$",)),                                             # the mixer model's 1 kohm loads
    ("rb", (r"xdut\.xrfin\.xrb[pn]\.",)),                                  # gate bias resistors
    ("mim", (r"xdut\.xrfin\.xcc[pn]\.", r"xdut\.xpas\.xct[pn]\.",           # MIM series R: DC blocks, tank,
             r"xdut\.xpas\.xctail\.")),                                     # tail bypass
    ("bias", (r"xdut\.xbias\.", r"xdut\.xdac\.", r"xdut\.xcmp\.",            # mirror, DAC, comparator,
              r"xdut\.xcore\.(xm5|xmr\d+|xmpd\d+|xmi\d+)(\[\d+\])?\.",          # tail, replica, pull-downs,
              r"xdut\.xpas\.xrdamp\.")),                                     # tail bypass damping
)
SPLIT_TOL = 1e-4              # relative: device totals must add up to the deck's total noise, parts to F-1


def read_noise_devices(path):
    """(frequency, {name: column}) of noise_dev.dat (every vector of the noise1 plot, see the file list)."""
    words, data = load_table(path)
    names = []
    for w in words:
        if w == "frequency" or w.startswith(("onoise_", "inoise_")):
            names.append(w)
        elif names:
            names[-1] += " " + w
        else:
            raise PostError(f"{path}: header starts with {w!r}, not frequency")
    if not names or names[0] != "frequency":
        raise PostError(f"{path}: no wrdata header with a frequency column")
    check_data(path, data, names)
    f = data[:, 0]
    if np.any(np.diff(f) <= 0):
        raise PostError(f"{path}: frequency not increasing")
    cols = {}
    for i, n in enumerate(names[1:], start=1):
        cols.setdefault(n, data[:, i])      # some terms repeat a name (PSP's flicker): totals never do
    return f, cols


def device_path(name):
    """Instance path of a device's total, from its noise vector's name (onoise_r.xdut.xdeg.r1 -> xdut.xdeg.r1)."""
    p = name[len("onoise_"):]
    return p[2:] if len(p) > 2 and p[1] == "." else p


def core_devices(cells_path):
    """{device name: block} of an extracted core, read from the run's netlist (cells.spice).

    An extracted lna_core renumbers its devices (X0, X1, ...), so they are placed by their nets, which
    keep the schematic's names (a resistance extraction's pieces NET__* count as NET): a gate on GP or GN is the pair; a gate on VCG (the cascodes' gate node,
    switched to VDD while EN is high) or VDD with a terminal on DP or DN is a cascode; every other device of the core (tail, replica, pull-downs, EN inverter) is bias. A
    missing file or a core written by xschem (devices XM1[1] ...) gives an empty map: the names serve.
    """
    if not os.path.isfile(cells_path):
        return {}
    out, inside = {}, False
    with open(cells_path) as fh:
        for line in fh:
            w = line.split()
            if not w:
                continue
            if w[0].lower() == ".subckt":
                inside = len(w) > 1 and w[1].lower() == "lna_core"
            elif w[0].lower() == ".ends":
                inside = False
            elif inside and w[0][0] in "xXmM" and len(w) >= 5 and "[" not in w[0]:
                d, g, s = (n.lower().split("__")[0] for n in w[1:4])    # an rc extraction's pieces NET__*
                if g in ("gp", "gn"):
                    out[w[0].lower()] = "pair"
                elif g in ("vcg", "vdd") and {d, s} & {"dp", "dn"}:
                    out[w[0].lower()] = "cascodes"
                else:
                    out[w[0].lower()] = "bias"
    return out


def block_of(path, core=None):
    if re.fullmatch(SOURCE, path, flags=re.I):
        return "source"
    m = re.match(r"xdut\.xcore\.([^.]+)\.", path, flags=re.I)
    if core and m and m[1].lower() in core:
        return core[m[1].lower()]
    for block, patterns in BLOCKS:
        if any(re.match(pat, path, flags=re.I) for pat in patterns):
            return block
    return "other"


def noise_split(path, temp_c, f0=F_NF, core=None):
    """Shares of F-1 by block at f0, the induced-gate noise, and the check that the parts add up.

    Returns {figure: value}: fm1_<block> for every block and other, fm1_parts (their sum), fm1 (from the
    devices: (N_total - N_src)/N_src0), fm1_igate and fm1_igate_pair (all _igig terms, the pair's),
    igate_share (fm1_igate over fm1) and igate_share_pair (the pair's _igig over the pair's share).
    """
    f, cols = read_noise_devices(path)
    names = set(cols)
    if "onoise_spectrum" not in names:
        raise PostError(f"{path}: no onoise_spectrum")
    # a name is a term when a shorter name and "_" begin it (onoise_x_igig of onoise_x); the rest are
    # the devices' totals
    def is_term(n):
        return any(n[:i] in names for i in range(len("onoise_") + 1, len(n)) if n[i] == "_")
    devs = sorted(n for n in names if n.startswith("onoise_") and n != "onoise_spectrum" and not is_term(n))
    power = {n: interp_at(f, cols[n] ** 2, f0, path) for n in devs}
    n_total = interp_at(f, cols["onoise_spectrum"] ** 2, f0, path)
    if abs(sum(power.values()) - n_total) > SPLIT_TOL * n_total:
        raise PostError(f"{path}: the devices' noise adds to {sum(power.values()):.6g} V^2/Hz, "
                        f"the total is {n_total:.6g}")
    groups = {n: block_of(device_path(n), core) for n in devs}
    n_src = sum(power[n] for n in devs if groups[n] == "source")
    if sum(groups[n] == "source" for n in devs) != 2 or not n_src > 0:
        raise PostError(f"{path}: the source resistors rsp and rsn are not both there")
    n_src0 = n_src * T0_K / (temp_c + 273.15)
    fig = {f"fm1_{b}": 0.0 for b, _ in BLOCKS}
    fig["fm1_other"] = 0.0
    igate = {"all": 0.0, "pair": 0.0}
    for n in devs:
        if groups[n] != "source":
            fig[f"fm1_{groups[n]}"] += power[n] / n_src0
        if n + "_igig" in names:
            p = interp_at(f, cols[n + "_igig"] ** 2, f0, path) / n_src0
            igate["all"] += p
            if groups[n] == "pair":
                igate["pair"] += p
    fig["fm1_parts"] = sum(fig[f"fm1_{b}"] for b, _ in BLOCKS) + fig["fm1_other"]
    fig["fm1"] = (n_total - n_src) / n_src0
    fig["fm1_igate"] = igate["all"]
    fig["fm1_igate_pair"] = igate["pair"]
    fig["igate_share"] = igate["all"] / fig["fm1"]
    fig["igate_share_pair"] = igate["pair"] / fig["fm1_pair"] if fig["fm1_pair"] > 0 else 0.0
    return fig


# ---------------------------------------------------------------- S11 and Re Zin
def s11_from_zin(f, zin, z0=Z0_DM):
    """Complex S11 of a one-port of impedance zin(f) in a z0 system: S11 = (Zin - z0)/(Zin + z0)."""
    freq = skrf.Frequency.from_f(np.asarray(f, float), unit="hz")
    z = np.asarray(zin, complex).reshape(-1, 1, 1)
    ntwk = skrf.Network(frequency=freq, s=skrf.network.z2s(z, z0=z0), z0=z0)
    return ntwk.s[:, 0, 0]


def band_mask(f, lo, hi, what, max_step=None):
    """Grid points in lo..hi; the grid must reach both edges (and be dense enough if max_step)."""
    m = (f >= lo - F_TOL) & (f <= hi + F_TOL)
    fb = f[m]
    if fb.size < 2 or fb[0] > lo + F_TOL or fb[-1] < hi - F_TOL:
        raise PostError(f"{what}: the grid does not cover {lo:g}..{hi:g} Hz")
    if max_step is not None and np.max(np.diff(fb)) > max_step:
        raise PostError(f"{what}: grid step {np.max(np.diff(fb)):g} Hz in {lo:g}..{hi:g} Hz, above {max_step:g}")
    return m


def wide_sweep(path, name):
    """(f, Zin) of a sweep that covers 10 MHz-10 GHz with at least MIN_PER_DECADE points a decade."""
    cols = read_wrdata(path)
    f, zin = cols["frequency"], column(cols, name, path, complex_=True)
    m = band_mask(f, *WIDE, path)
    step = np.max(np.diff(np.log10(f[m])))
    if step > 1.0 / MIN_PER_DECADE * (1 + 1e-6):
        raise PostError(f"{path}: {1 / step:.1f} points a decade somewhere in {WIDE[0]:g}..{WIDE[1]:g} Hz, "
                        f"under {MIN_PER_DECADE}")
    return f[m], zin[m]


def s11_figures(path_band, path_wide):
    """(worst S11 in dB over 2.40-2.48 GHz, minimum Re Zin,dm over 10 MHz-10 GHz in ohms).

    S11 from the band's sweep (zin_dm_band.dat); Re Zin,dm from both sweeps (zin_dm.dat and the band's).
    """
    cols = read_wrdata(path_band)
    fb, zb = cols["frequency"], column(cols, "zin_dm", path_band, complex_=True)
    band = band_mask(fb, *BAND, path_band, MAX_BAND_STEP)
    s11_db = 20 * np.log10(np.abs(s11_from_zin(fb[band], zb[band])))
    _, zw = wide_sweep(path_wide, "zin_dm")
    return float(np.max(s11_db)), float(min(np.min(zw.real), np.min(zb[band].real)))


def re_zin_cm_min(path):
    """Minimum Re Zin,cm over 10 MHz-10 GHz in ohms from zin_cm.dat."""
    _, zin = wide_sweep(path, "zin_cm")
    return float(np.min(zin.real))


# ---------------------------------------------------------------- command line
def figures(mode, run_dir, env):
    if mode == "noise":
        if "SIGNOFF_TEMP" not in env:
            raise PostError("SIGNOFF_TEMP not set")
        try:
            temp_c = float(env["SIGNOFF_TEMP"])
        except ValueError:
            raise PostError(f"SIGNOFF_TEMP = {env['SIGNOFF_TEMP']!r}: not a number") from None
        nf_db = nf_from_file(os.path.join(run_dir, "noise.dat"), temp_c)
        figs = {"nf_db": nf_db}
        figs.update(noise_split(os.path.join(run_dir, "noise_dev.dat"), temp_c,
                                core=core_devices(os.path.join(run_dir, "cells.spice"))))
        fm1_nf = 10 ** (nf_db / 10) - 1
        figs["fm1_sum_err"] = abs(figs["fm1_parts"] - fm1_nf)
        if figs["fm1_sum_err"] > SPLIT_TOL * fm1_nf:
            raise PostError(f"the split adds to F-1 = {figs['fm1_parts']:.6g}, the NF gives {fm1_nf:.6g}")
        return figs
    if mode == "s11":
        s11_max, re_min = s11_figures(os.path.join(run_dir, "zin_dm_band.dat"),
                                      os.path.join(run_dir, "zin_dm.dat"))
        return {"s11_max_db": s11_max, "re_zin_dm_min_ohm": re_min}
    if mode == "zin_cm":
        return {"re_zin_cm_min_ohm": re_zin_cm_min(os.path.join(run_dir, "zin_cm.dat"))}
    raise PostError(f"unknown mode {mode!r}: noise, s11 or zin_cm")


def main(argv, env):
    if len(argv) != 2:
        print("usage: rfpost.py noise|s11|zin_cm   (files in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        if not env.get("SIGNOFF_DIR"):
            raise PostError("SIGNOFF_DIR not set")
        figs = figures(argv[1], env["SIGNOFF_DIR"], env)
        for name, value in figs.items():
            if not np.isfinite(value):
                raise PostError(f"{name} = {value}: not finite")
    except PostError as exc:
        print(f"rfpost: {exc}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv, os.environ))
