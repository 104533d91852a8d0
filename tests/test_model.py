"""model/bench.py, model/params.py and model/temvis_lnr.va: the fit, the margin, the readings and the model itself.

The fit is fed block readings made from the model's own equations with known parameters, so it must give those
parameters back: a factor of 2, a swapped sign or a wrong temperature reference shows as a wrong parameter. The
Verilog-A model is compiled with OpenVAF and run in ngspice against the same equations solved here.
"""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import params as params_mod  # noqa: E402

T0 = bench.T0

TRUE = dict(lnich0=-20.1, ea_ch=1900.0, xt_ch=10.5, dch0=0.7, lnig0=-22.7, tc_g=0.0075, d_g=4.2, vc0=0.8,
            vsg0=0.18, tc_sg=-1.3e-3, n_sg=1.24, k_clo=1.004, k_chi=1.006,
            nf=1.03, lnis0=-38.8, ea_q=11700.0, xt_q=2.05, beta0=640.0, xt_b=-1.0,
            kdiv=0.639, rth=1.4e5, kd0=6.7e-3, kd1=1.3e-4, k_slo=0.506, k_shi=2.025)


def vt(temp_c):
    return bench.vt(temp_c)


def bisect(f, lo, hi, n=200):
    flo = f(lo)
    for _ in range(n):
        mid = 0.5 * (lo + hi)
        if (f(mid) > 0) == (flo > 0):
            lo, flo = mid, f(mid)
        else:
            hi = mid
    return 0.5 * (lo + hi)


def i_ch(p, t, vc):
    tk = t + 273.15
    return math.exp(p["lnich0"] - p["ea_ch"] * (1 / tk - 1 / T0) + p["xt_ch"] * math.log(tk / T0)
                    + p["dch0"] * (T0 / tk) * (vc - p["vc0"]))


def i_g(p, t, vc):
    return math.exp(p["lnig0"] + p["tc_g"] * (t + 273.15 - T0) + p["d_g"] * (vc - p["vc0"]))


def i_c(p, t, vbe):
    tk = t + 273.15
    return math.exp(p["lnis0"] - p["ea_q"] * (1 / tk - 1 / T0) + p["xt_q"] * math.log(tk / T0) + vbe / (p["nf"] * vt(t)))


def beta(p, t):
    return p["beta0"] * ((t + 273.15) / T0) ** p["xt_b"]


def vsg_of(p, t, i):
    """V_SG of the mirror diode at current i (the implicit equation of the model's header)."""
    v = vt(t)
    f = lambda s: p["vsg0"] + p["tc_sg"] * (t + 273.15 - T0) + p["n_sg"] * v * (
        math.log(i / 1e-9) - math.log(1 - math.exp(-s / v))) - s
    return bisect(f, 1e-6, 2.0)


def synthetic(p, vref=1.0):
    """Block readings as the decks print them, from the model's equations."""
    arr_full, arr_ch, blocks, npn, npn_up, mirror = [], [], [], [], [], []
    for t in bench.FIT_TEMPS:
        ich = [i_ch(p, t, v) for v in bench.VC_LEVELS]
        ig = [i_g(p, t, v) for v in bench.VC_LEVELS]
        arr_ch.append(dict(t=t, i0=ich[0], i1=ich[1], i2=ich[2]))
        arr_full.append(dict(t=t, i0=ich[0] + ig[0], i1=ich[1] + ig[1], i2=ich[2] + ig[2]))
        vb = bisect(lambda x: x - (p["kdiv"] * vref - p["rth"] * i_c(p, t, x) / beta(p, t)), 0.0, 1.0)
        ic = i_c(p, t, vb)
        il = p["kd0"] * (1 + p["kd1"] * (t + 273.15 - T0)) * ic
        blocks.append(dict(t=t, vb=vb, vc=0.75, vcmp=0.52, il=il, ild=il, isl=p["k_slo"] * il, ish=p["k_shi"] * il))
        npn.append(dict(t=t, vbe=vb, ic=ic, ib=ic / beta(p, t)))
        npn_up.append(dict(t=t, vbe=vb + 0.01, ic=i_c(p, t, vb + 0.01)))
        for i in bench.MIRROR_CURRENTS:
            s = vsg_of(p, t, i)
            sat = 1 - math.exp(-s / vt(t))
            mirror.append(dict(t=t, i=i, vsg=s, icl=p["k_clo"] * i / sat, ich=p["k_chi"] * i / sat))
    return arr_full, arr_ch, blocks, npn, npn_up, mirror


@pytest.fixture
def vref_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")


def test_fit_gives_back_known_parameters(vref_env):
    got = bench.fit(*synthetic(TRUE))
    # beta is fitted as a power law through three points of a power law: exact; so is every other term
    for key, want in TRUE.items():
        assert got[key] == pytest.approx(want, rel=2e-3, abs=2e-6), key


def test_fit_sees_a_doubled_reference_current(vref_env):
    """A reference twice as strong (kd0 x 2) must come back as ln 2 in ln I_L, nowhere else."""
    p2 = dict(TRUE, kd0=2 * TRUE["kd0"])
    got = bench.fit(*synthetic(p2))
    assert math.log(got["kd0"] / TRUE["kd0"]) == pytest.approx(math.log(2), abs=1e-6)
    assert got["lnis0"] == pytest.approx(TRUE["lnis0"], abs=1e-6)


def test_fit_refuses_swapped_sinks(vref_env):
    arr_full, arr_ch, blocks, npn, npn_up, mirror = synthetic(TRUE)
    for b in blocks:
        b["isl"], b["ish"] = b["ish"], b["isl"]
    with pytest.raises(bench.BenchError):
        bench.fit(arr_full, arr_ch, blocks, npn, npn_up, mirror)


def test_fit_refuses_gate_leakage_above_the_whole(vref_env):
    """Channel leakage (gate tunnelling off) above the whole array's leakage is a swapped pair of runs."""
    arr_full, arr_ch, *rest = synthetic(TRUE)
    with pytest.raises(bench.BenchError):
        bench.fit(arr_ch, arr_full, *rest)


def test_margin_picks_the_worse_side_in_both_orders():
    # typical (code 01): LO must read 1 (m_lo > 0), HI 0 (m_hi < 0)
    assert bench.margin(math.log(1.5), -math.log(1.3), 1) == pytest.approx(1.3)
    assert bench.margin(math.log(1.3), -math.log(1.5), 1) == pytest.approx(1.3)
    # slow (00) and fast (11)
    assert bench.margin(-math.log(2.0), -math.log(5.0), 0) == pytest.approx(2.0)
    assert bench.margin(math.log(4.0), math.log(1.4), 3) == pytest.approx(1.4)
    # a die on the wrong side of a threshold reads below 1
    assert bench.margin(math.log(1.5), math.log(1.2), 1) == pytest.approx(1 / 1.2)


def test_records_parse_and_refuse_garbage():
    text = "Circuit: x\nA t=27 i0=1.5e-09 i1=2e-09 i2=2.5E-09\nB t=27 x=1\n"
    assert bench.records(text, "A") == [dict(t=27.0, i0=1.5e-9, i1=2e-9, i2=2.5e-9)]
    with pytest.raises(bench.BenchError):
        bench.records("A t=27 i0=1.5e-09 i1=nan-ish\n", "A")


def test_header_without_temp_needs_a_temp_line():
    assert ".temp" not in bench.header_without_temp("* x\n.lib a b\n.temp 85\n")
    with pytest.raises(bench.BenchError):
        bench.header_without_temp("* x\n.lib a b\n")


def test_params_writes_both_files_and_refuses_a_missing_corner(tmp_path):
    files = {}
    for k, c in enumerate(("ss", "tt", "ff")):
        f = tmp_path / f"{c}.json"
        f.write_text(json.dumps(dict(TRUE, lnich0=TRUE["lnich0"] + k)))
        files[c] = f
    assert params_mod.main([str(tmp_path)] + [f"{c}={files[c]}" for c in ("ss", "tt", "ff")]) == 0
    svh = (tmp_path / "temvis_params.svh").read_text()
    assert "1: tvp_lnich0 = -19.1;" in svh and "0: tvp_lnich0 = -20.1;" in svh and "2: tvp_lnich0 = -18.1;" in svh
    data = json.loads((tmp_path / "params.json").read_text())
    assert data["corners"]["ff"]["lnich0"] == pytest.approx(-18.1)
    assert params_mod.main([str(tmp_path), f"ss={files['ss']}", f"tt={files['tt']}"]) != 0


def test_committed_parameter_files_agree():
    """model/temvis_params.svh is what model/params.py writes from model/params.json's three sets."""
    data = json.loads((ROOT / "model" / "params.json").read_text())["corners"]
    svh = (ROOT / "model" / "temvis_params.svh").read_text()
    for i, c in enumerate(("ss", "tt", "ff")):
        for name, value in data[c].items():
            assert f"        {i}: tvp_{name} = {value:.10g};" in svh, (c, name)


def python_model(p, t, vref=1.0):
    """ln r, m_lo, m_hi from the header's equations, solved here by bisection."""
    v = vt(t)

    def res_vc(vc):
        ia = i_ch(p, t, vc) * math.exp(p.get("sm", 0.0) * (T0 / (t + 273.15)) ** 2) + i_g(p, t, vc)
        s = vref - vc
        return p["vsg0"] + p["tc_sg"] * (t + 273.15 - T0) + p["n_sg"] * v * (
            math.log(ia / 1e-9) - math.log(1 - math.exp(-max(s, 1e-6) / v))) - s

    vc = bisect(res_vc, vref - 2.0, vref - 1e-9)
    ia = i_ch(p, t, vc) * math.exp(p.get("sm", 0.0) * (T0 / (t + 273.15)) ** 2) + i_g(p, t, vc)
    vbe = bisect(lambda x: x - (p["kdiv"] * vref - p["rth"] * i_c(p, t, x) / beta(p, t)), 0.0, 1.0)
    il = p["kd0"] * (1 + p["kd1"] * (t + 273.15 - T0)) * i_c(p, t, vbe)
    lnr = math.log(ia / il)
    unsat = math.log(1 - math.exp(-(vref - vc) / v))
    return lnr, lnr + math.log(p["k_clo"] / p["k_slo"]) - unsat, lnr + math.log(p["k_chi"] / p["k_shi"]) - unsat


@pytest.mark.parametrize("sm", [0.0, 0.25])
def test_verilog_a_model_solves_its_equations(tmp_path, sm):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed: the model cannot be checked"
    osdi = tmp_path / "temvis_lnr.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "temvis_lnr.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    p = dict(TRUE, sm=sm)
    deck = tmp_path / "m.sp"
    deck.write_text("\n".join([
        "* temvis_lnr against its equations",
        ".model tv temvis_lnr " + " ".join(f"{k}={v:.10g}" for k, v in p.items()),
        "vref vref 0 1.0", "n1 vref lnr mlo mhi tv",
        ".control", f"pre_osdi {osdi}",
        "foreach t 0 45 85", "option temp=$t", "op",
        'echo "P t=$t lnr=$&v(lnr) mlo=$&v(mlo) mhi=$&v(mhi)"', "end", ".endc", ".end", ""]))
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    recs = bench.records(out.stdout, "P")
    assert len(recs) == 3, out.stdout + out.stderr
    for r in recs:
        want = python_model(p, r["t"])
        assert (r["lnr"], r["mlo"], r["mhi"]) == pytest.approx(want, abs=2e-4), r["t"]
