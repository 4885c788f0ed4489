"""Known answers for benches/rfpost.py (NF, S11, Re Zin), through ngspice and the post's command line.

NF: a matched 100 ohm differential pad of loss L, driven and named as in the noise bench, all at T:
    F = 1 + (L - 1)*T/290        (F = L at 290 K; the uncorrected N_total/N_src would read L at any T)
S11: a symmetric RC one-port, each pin to ground through Zh = r1 + (r2 || c1):
    Zin,dm = 2*Zh,  Zin,cm = Zh/2,  S11 = (Zin,dm - 100)/(Zin,dm + 100)
Re Zin from 10 MHz (DR-13): a one-port Zh = r1 + (r2 || c1) + (r3 || l1) whose real part is negative only
below 0.5 GHz.
F-1 by block (DR-15): three resistors in series with the source at known instance paths (gate coil,
shunt, an unnamed device of the core), share R/100 * T/290 each; the parts add up to F-1.
The decks are in tests/cases/ and are run in a temporary folder, as the sign-off tool runs a bench.
"""
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):   # stay on one core
    os.environ.setdefault(_var, "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "rfpost.py"

_spec = importlib.util.spec_from_file_location("rfpost", POST)
rfpost = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rfpost)

NF_TOL_DB = 0.05
S11_TOL_DB = 0.05
S11_TOL_DEG = 1.0


def deck_values(deck):
    """{name: value} of the deck's .param lines (plain numbers) and its .temp as 'temp'."""
    vals = {}
    for line in (CASES / deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            vals.update({k: float(v) for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)(?=\s|$)", line)})
        elif line.lower().startswith(".temp"):
            vals["temp"] = float(line.split()[1])
    return vals


def run_deck(tmp_path, deck, include, out):
    """Run a case deck with ngspice in tmp_path; return the folder, which must hold the file `out`."""
    assert shutil.which("ngspice"), "ngspice not on PATH: the known-answer tests cannot run"
    for name in (deck, include):
        shutil.copy(CASES / name, tmp_path / name)
    res = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert res.returncode == 0, res.stdout + res.stderr
    assert (tmp_path / out).is_file(), f"ngspice wrote no {out}:\n{res.stdout}{res.stderr}"
    return tmp_path


def post(mode, run_dir, temp_c=None):
    """Run the post as the sign-off tool does: from the project root, folder in SIGNOFF_DIR."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(run_dir)
    if temp_c is not None:
        env["SIGNOFF_TEMP"] = repr(temp_c)
    return subprocess.run([sys.executable, str(POST), mode], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(res):
    assert res.returncode == 0, res.stderr
    figs = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in res.stdout.splitlines())
    return {k: float(v) for k, v in figs.items()}


def zh(f, v):
    """Half-circuit impedance of rc_oneport.sp: r1 + (r2 || c1)."""
    w = 2 * np.pi * np.asarray(f)
    return v["r1"] + v["r2"] / (1 + 1j * w * v["r2"] * v["c1"])


# ---------------------------------------------------------------- NF of a matched pad
@pytest.mark.parametrize("deck", ["nf_pad_3db_290k.sp", "nf_pad_10db_290k.sp",
                                  "nf_pad_10db_85c.sp", "nf_pad_3db_m40c.sp"])
def test_nf_of_matched_pad(tmp_path, deck):
    v = deck_values(deck)
    run_deck(tmp_path, deck, "nf_pad_netlist.sp", "noise.dat")
    nf_db = figures(post("noise", tmp_path, v["temp"]))["nf_db"]
    loss = 10 ** (v["loss_db"] / 10)
    t_k = v["temp"] + 273.15
    expected = 10 * math.log10(1 + (loss - 1) * t_k / 290)
    assert abs(nf_db - expected) < NF_TOL_DB, (nf_db, expected)
    if abs(t_k - 290) < 1e-9:
        assert abs(nf_db - v["loss_db"]) < NF_TOL_DB      # NF equals the loss at 290 K
    else:
        assert abs(expected - v["loss_db"]) > 5 * NF_TOL_DB  # the 290 K correction is really exercised


def test_nf_fails_on_wrong_temperature(tmp_path):
    """The deck's source resistors must sit at SIGNOFF_TEMP (a deck that sets its own .temp fails)."""
    run_deck(tmp_path, "nf_pad_10db_85c.sp", "nf_pad_netlist.sp", "noise.dat")
    res = post("noise", tmp_path, 27.0)
    assert res.returncode != 0 and res.stdout == ""


def test_nf_fails_without_temperature(tmp_path):
    run_deck(tmp_path, "nf_pad_3db_290k.sp", "nf_pad_netlist.sp", "noise.dat")
    res = post("noise", tmp_path, None)
    assert res.returncode != 0 and res.stdout == ""


# ---------------------------------------------------------------- F-1 split by block
@pytest.mark.parametrize("deck", ["noise_split_290k.sp", "noise_split_85c.sp"])
def test_noise_split_of_known_resistors(tmp_path, deck):
    v = deck_values(deck)
    run_deck(tmp_path, deck, "noise_split_netlist.sp", "noise_dev.dat")
    figs = figures(post("noise", tmp_path, v["temp"]))
    k = (v["temp"] + 273.15) / 290
    expected = {"fm1_lg": 0.10 * k, "fm1_rsh": 0.20 * k, "fm1_other": 0.05 * k}
    for name, value in figs.items():
        if name.startswith("fm1_") and name not in ("fm1_parts", "fm1_sum_err"):
            assert value == pytest.approx(expected.get(name, 0.0), rel=1e-4, abs=1e-9), name
    assert figs["fm1_parts"] == pytest.approx(0.35 * k, rel=1e-4)
    assert figs["fm1"] == pytest.approx(figs["fm1_parts"], rel=1e-6)
    assert figs["fm1_sum_err"] < 1e-6
    assert figs["nf_db"] == pytest.approx(10 * math.log10(1 + 0.35 * k), abs=1e-3)
    assert figs["igate_share"] == 0 and figs["igate_share_pair"] == 0
    for block in ("pair", "cascodes", "followers", "load_coils", "deg_coils", "mixer", "rb", "mim", "bias"):
        assert f"fm1_{block}" in figs


def test_noise_split_fails_when_devices_miss(tmp_path):
    """A device's columns dropped from noise_dev.dat: the parts no longer add to the total, so the post fails."""
    run_deck(tmp_path, "noise_split_290k.sp", "noise_split_netlist.sp", "noise_dev.dat")
    path = tmp_path / "noise_dev.dat"
    lines = path.read_text().splitlines()
    drop = {i for i, w in enumerate(lines[0].split()) if w.startswith("onoise_r.xdut.xlgp.r1")}
    assert len(drop) == 3                                   # the device's total, thermal and 1/f terms
    path.write_text("\n".join(" ".join(w for i, w in enumerate(line.split()) if i not in drop)
                              for line in lines) + "\n")
    res = post("noise", tmp_path, 16.85)
    assert res.returncode != 0 and res.stdout == ""


def test_block_of_paths():
    """The schematic's instance paths land in their blocks; an extracted core's unknown names in other."""
    cases = {"xdut.xcore.xm1[7].nsg13_lv_nmos": "pair", "xdut.xcore.xm4[2].nsg13_lv_nmos": "cascodes",
             "xdut.xbufn.xmf.nsg13_lv_nmos": "followers", "xdut.xpas.xrsh.nr1": "rsh", "xdut.xlgn.r1": "lg",
             "xdut.xload.r2": "load_coils", "xdut.xdeg.r1": "deg_coils", "rmixp": "mixer",
             "xdut.xrfin.xrbp.nr1": "rb", "xdut.xrfin.xccn.r1": "mim", "xdut.xpas.xctail.r1": "mim",
             "xdut.xcore.xm5[32].nsg13_lv_nmos": "bias", "xdut.xcore.xmr1[3].nsg13_lv_nmos": "bias",
             "xdut.xdac.xmu5.nsg13_lv_pmos": "bias", "xdut.xpas.xrdamp.nr1": "bias", "rsp": "source",
             "xdut.xcore.xm0.nsg13_lv_nmos": "other", "xdut.xcore.xsg13_lv_nmos_12.nsg13_lv_nmos": "other"}
    for path, block in cases.items():
        assert rfpost.block_of(path) == block, path


def test_extracted_core_devices(tmp_path):
    """An extracted core's renumbered devices are placed by their nets (tests/cases/extracted_core.spice)."""
    core = rfpost.core_devices(os.path.join(CASES, "extracted_core.spice"))
    assert core == {"x0": "cascodes", "x1": "pair", "x2": "pair", "x3": "bias", "x4": "bias", "x5": "cascodes",
                    "x6": "bias"}
    assert rfpost.block_of("xdut.xcore.x1.nsg13_lv_nmos", core) == "pair"
    assert rfpost.block_of("xdut.xcore.x5.nsg13_lv_nmos", core) == "cascodes"
    assert rfpost.block_of("xdut.xcore.x9.nsg13_lv_nmos", core) == "other"
    assert rfpost.core_devices(str(tmp_path / "none.spice")) == {}


# ---------------------------------------------------------------- S11 and Re Zin of an RC one-port
def test_s11_of_rc_oneport(tmp_path):
    deck = "zin_dm_rc.sp"
    v = deck_values(deck)
    run_deck(tmp_path, deck, "rc_oneport.sp", "zin_dm.dat")
    cols = rfpost.read_wrdata(tmp_path / "zin_dm_band.dat")
    f, zin = cols["frequency"], cols["zin_dm"]
    assert f.size == 17 and f[0] == pytest.approx(2.40e9) and f[-1] == pytest.approx(2.48e9)
    z_ref = 2 * zh(f, v)
    s11 = rfpost.s11_from_zin(f, zin)
    s11_ref = (z_ref - 100) / (z_ref + 100)
    assert np.max(np.abs(20 * np.log10(np.abs(s11 / s11_ref)))) < S11_TOL_DB
    assert np.max(np.abs(np.degrees(np.angle(s11 / s11_ref)))) < S11_TOL_DEG
    wide = rfpost.read_wrdata(tmp_path / "zin_dm.dat")
    assert wide["frequency"][0] == pytest.approx(10e6) and wide["frequency"][-1] == pytest.approx(10e9)
    np.testing.assert_allclose(wide["zin_dm"], 2 * zh(wide["frequency"], v), rtol=1e-5)

    figs = figures(post("s11", tmp_path))
    assert abs(figs["s11_max_db"] - np.max(20 * np.log10(np.abs(s11_ref)))) < S11_TOL_DB
    assert figs["re_zin_dm_min_ohm"] == pytest.approx(2 * zh(10e9, v).real, rel=1e-4)  # at 10 GHz


def test_negative_re_zin_dm(tmp_path):
    """A one-port with negative Re Zin (as an unstable input would show) is reported with its sign."""
    deck = "zin_dm_negr.sp"
    v = deck_values(deck)
    run_deck(tmp_path, deck, "rc_oneport.sp", "zin_dm.dat")
    figs = figures(post("s11", tmp_path))
    assert figs["re_zin_dm_min_ohm"] < 0
    assert figs["re_zin_dm_min_ohm"] == pytest.approx(2 * zh(10e9, v).real, rel=1e-4)
    z = 2 * zh(np.linspace(2.40e9, 2.48e9, 17), v)
    assert abs(figs["s11_max_db"] - np.max(20 * np.log10(np.abs((z - 100) / (z + 100))))) < S11_TOL_DB


def test_re_zin_cm_of_rc_oneport(tmp_path):
    deck = "zin_cm_rc.sp"
    v = deck_values(deck)
    run_deck(tmp_path, deck, "rc_oneport.sp", "zin_cm.dat")
    cols = rfpost.read_wrdata(tmp_path / "zin_cm.dat")
    f, zin = cols["frequency"], cols["zin_cm"]
    np.testing.assert_allclose(zin, zh(f, v) / 2, rtol=1e-5)
    figs = figures(post("zin_cm", tmp_path))
    assert figs["re_zin_cm_min_ohm"] == pytest.approx(zh(10e9, v).real / 2, rel=1e-4)


def zh_dip(f, v):
    """Half-circuit impedance of dip_oneport.sp: r1 + (r2 || c1) + (r3 || l1)."""
    w = 2 * np.pi * np.asarray(f)
    return (v["r1"] + v["r2"] / (1 + 1j * w * v["r2"] * v["c1"])
            + 1j * w * v["l1"] * v["r3"] / (v["r3"] + 1j * w * v["l1"]))


def test_negative_re_zin_cm_below_half_ghz(tmp_path):
    """A Re Zin,cm that is negative only below 0.5 GHz (DR-13's shape) is found, at its least value."""
    deck = "zin_cm_dip.sp"
    v = deck_values(deck)
    run_deck(tmp_path, deck, "dip_oneport.sp", "zin_cm.dat")
    f = rfpost.read_wrdata(tmp_path / "zin_cm.dat")["frequency"]
    re_ref = (zh_dip(f, v) / 2).real
    assert np.all(re_ref[f >= 0.5e9] > 0) and np.min(re_ref) < -10     # negative below 0.5 GHz alone
    fine = np.logspace(7, 10, 30001)                                    # the dip's own least value
    assert np.min(re_ref) == pytest.approx(np.min((zh_dip(fine, v) / 2).real), abs=0.05)
    figs = figures(post("zin_cm", tmp_path))
    assert figs["re_zin_cm_min_ohm"] == pytest.approx(np.min(re_ref), rel=1e-4)


# ---------------------------------------------------------------- the post fails rather than guess
def test_s11_from_zin_exact():
    s = rfpost.s11_from_zin([1e9, 2e9, 3e9], [100, 0, 100j])
    np.testing.assert_allclose(s, [0, -1, 1j], atol=1e-12)


def write_zin(path, f, columns, names):
    header = " ".join(["frequency"] + names)
    np.savetxt(path, np.column_stack([f] + columns), header=header, comments="")


def test_post_fails_on_missing_or_bad_files(tmp_path):
    for mode in ("noise", "s11", "zin_cm"):                      # nothing written
        res = post(mode, tmp_path, 27.0)
        assert res.returncode != 0 and res.stdout == ""
    def cplx(f, name):
        return [np.full_like(f, 50.0), np.zeros_like(f)], [name, name]

    fb, fw = np.linspace(2.40e9, 2.48e9, 17), np.logspace(7, 10, 301)
    write_zin(tmp_path / "zin_dm_band.dat", fb, *cplx(fb, "zin_dm"))
    write_zin(tmp_path / "zin_dm.dat", fw, *cplx(fw, "zin_dm"))
    assert figures(post("s11", tmp_path))["re_zin_dm_min_ohm"] == 50.0   # the good pair is read
    write_zin(tmp_path / "zin_dm.dat", fw, [np.full_like(fw, 50.0)], ["zin_dm"])   # real, not complex
    assert post("s11", tmp_path).returncode != 0
    write_zin(tmp_path / "zin_dm.dat", fw, *cplx(fw, "zin_dm"))
    fs = np.linspace(2.40e9, 2.48e9, 5)                           # 20 MHz steps: band not dense
    write_zin(tmp_path / "zin_dm_band.dat", fs, *cplx(fs, "zin_dm"))
    assert post("s11", tmp_path).returncode != 0
    (tmp_path / "zin_dm_band.dat").unlink()                       # band file missing
    assert post("s11", tmp_path).returncode != 0
    write_zin(tmp_path / "zin_cm.dat", fw, *cplx(fw, "zin_cm"))
    assert figures(post("zin_cm", tmp_path))["re_zin_cm_min_ohm"] == 50.0
    fo = np.linspace(0.5e9, 10e9, 1901)                           # the old grid: does not reach 10 MHz
    write_zin(tmp_path / "zin_cm.dat", fo, *cplx(fo, "zin_cm"))
    assert post("zin_cm", tmp_path).returncode != 0
    fc = np.logspace(7, 10, 61)                                   # 20 points a decade: too coarse
    write_zin(tmp_path / "zin_cm.dat", fc, *cplx(fc, "zin_cm"))
    assert post("zin_cm", tmp_path).returncode != 0
    res = post("nf", tmp_path, 27.0)                              # unknown mode
    assert res.returncode != 0 and res.stdout == ""
