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
            kdiv=0.6404, vbo=-1.5e-3, tc_vb=-4.6e-6, rth0=1.0e5, tc_r=-2.5e-3, lncl0=-23.7, ea_cl=4000.0, xt_cl=3.0,
            kd0=6.7e-3, kd1=1.3e-4, k_slo=0.506, k_shi=2.025, vdd0=1.2, kv_a=0.02, kv_l=-0.01)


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


def i_cl(p, t):
    tk = t + 273.15
    return math.exp(p["lncl0"] - p["ea_cl"] * (1 / tk - 1 / T0) + p["xt_cl"] * math.log(tk / T0))


def vb0_of(p, t, vref):
    return p["kdiv"] * vref + p["vbo"] + p["tc_vb"] * (t + 273.15 - T0)


def vbe_of(p, t, vref):
    """V_BE at the base voltage that the base and clamp currents leave (the model's equation (2))."""
    rth = p["rth0"] * (1 + p["tc_r"] * (t + 273.15 - T0))
    return bisect(lambda x: x - (vb0_of(p, t, vref) - rth * (i_c(p, t, x) / beta(p, t) + i_cl(p, t))), 0.0, 1.0)


def vsg_of(p, t, i):
    """V_SG of the mirror diode at current i (the implicit equation of the model's header)."""
    v = vt(t)
    f = lambda s: p["vsg0"] + p["tc_sg"] * (t + 273.15 - T0) + p["n_sg"] * v * (
        math.log(i / 1e-9) - math.log(1 - math.exp(-s / v))) - s
    return bisect(f, 1e-6, 2.0)


def synthetic(p, vref=1.0):
    """Block readings as the decks print them, from the model's equations."""
    arr_full, arr_ch, blocks, npn, npn_up, mirror, div, arr_vdd, supply = [], [], [], [], [], [], [], [], []
    for t in bench.FIT_TEMPS:
        ich = [i_ch(p, t, v) for v in bench.VC_LEVELS]
        ig = [i_g(p, t, v) for v in bench.VC_LEVELS]
        arr_ch.append(dict(t=t, i0=ich[0], i1=ich[1], i2=ich[2]))
        arr_full.append(dict(t=t, i0=ich[0] + ig[0], i1=ich[1] + ig[1], i2=ich[2] + ig[2]))
        vb = vbe_of(p, t, vref)
        ic = i_c(p, t, vb)
        div.append(dict(t=t, ib=ic / beta(p, t), icl=i_cl(p, t), vb0=vb0_of(p, t, vref),
                        vb0lo=vb0_of(p, t, vref - bench.DVREF), vb0hi=vb0_of(p, t, vref + bench.DVREF)))
        il = p["kd0"] * (1 + p["kd1"] * (t + 273.15 - T0)) * ic
        blocks.append(dict(t=t, vb=vb, vc=0.75, vcmp=0.52, il=il, ild=il, isl=p["k_slo"] * il, ish=p["k_shi"] * il))
        npn.append(dict(t=t, vbe=vb, ic=ic, ib=ic / beta(p, t)))
        npn_up.append(dict(t=t, vbe=vb + 0.01, ic=i_c(p, t, vb + 0.01)))
        for i in bench.MIRROR_CURRENTS:
            s = vsg_of(p, t, i)
            sat = 1 - math.exp(-s / vt(t))
            mirror.append(dict(t=t, i=i, vsg=s, icl=p["k_clo"] * i / sat, ich=p["k_chi"] * i / sat))
    # the supply points at 27 C, about the fit's supply vdd0
    ia27 = i_ch(p, 27.0, bench.VC0) + i_g(p, 27.0, bench.VC0)
    il27 = p["kd0"] * (1 + p["kd1"] * (27.0 + 273.15 - T0)) * i_c(p, 27.0, vbe_of(p, 27.0, vref))
    for v in bench.VDD_ENDS:
        g = math.exp(p["kv_a"] * (v - p["vdd0"]))
        arr_vdd.append(dict(t=27.0, v=v, i0=0.9 * ia27 * g, i1=ia27 * g, i2=1.1 * ia27 * g))
        supply.append(dict(v=v, il=il27 * math.exp(p["kv_l"] * (v - p["vdd0"]))))
    return arr_full, arr_ch, blocks, npn, npn_up, mirror, div, arr_vdd, supply


@pytest.fixture
def vref_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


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
    arr_full, arr_ch, blocks, *rest = synthetic(TRUE)
    for b in blocks:
        b["isl"], b["ish"] = b["ish"], b["isl"]
    with pytest.raises(bench.BenchError):
        bench.fit(arr_full, arr_ch, blocks, *rest)


def test_fit_refuses_a_clamp_current_of_the_wrong_sign(vref_env):
    *head, div, arr_vdd, supply = synthetic(TRUE)
    div[1]["icl"] = -div[1]["icl"]
    with pytest.raises(bench.BenchError):
        bench.fit(*head, div, arr_vdd, supply)


def test_fit_refuses_a_missing_supply_point(vref_env):
    *head, arr_vdd, supply = synthetic(TRUE)
    with pytest.raises(bench.BenchError):
        bench.fit(*head, arr_vdd[:1], supply)


IREF = """.subckt iref VREF EN ENB NG VCMP VSS VE
XR1 VREF VB VSS rhigh w=2e-6 l=24e-6
XQN PDG VB VE VSS npn13G2 selft=0 Nx=1
XMNCB VB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XMNCG NG ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
.ends iref
"""

# the same reference with four npns in parallel, named otherwise (as a drawn or re-tapped cell may name them)
IREF_N4 = IREF.replace("XQN PDG VB VE VSS npn13G2 selft=0 Nx=1\n",
                       "".join(f"XQ_{k} PDG VB VE VSS npn13G2 selft=0 Nx=2\n" for k in range(4)))


def test_iref_variants_probe_the_base_and_the_clamp():
    text = bench.iref_variants(IREF)
    probe = text.split(".subckt iref_open")[0]
    opened = text.split(".subckt iref_open")[1]
    assert ".subckt iref_probe VREF EN ENB NG VCMP VSS VE" in probe
    assert "XQN PDG VBQ_ VE VSS npn13G2" in probe and "vqb VB VBQ_ 0" in probe
    assert "XMNCB VBC_ ENB VSS VSS" in probe and "vcb VB VBC_ 0" in probe
    assert "eqb VBQ_ 0 VB 0 1" in opened and "ecb VBC_ 0 VB 0 1" in opened
    assert "XMNCG NG ENB VSS VSS" in probe  # the clamp at NG is not on VB: left alone


def test_iref_variants_take_npns_in_parallel_by_model_name():
    """N npns in parallel, whatever their names: every base on VBQ_, one ammeter carrying their base current."""
    text = bench.iref_variants(IREF_N4)
    probe, opened = text.split(".subckt iref_open")
    for k in range(4):
        assert f"XQ_{k} PDG VBQ_ VE VSS npn13G2 selft=0 Nx=2" in probe
    assert probe.count("vqb VB VBQ_ 0") == 1 and opened.count("eqb VBQ_ 0 VB 0 1") == 1


def test_iref_variants_refuse_a_netlist_without_its_npn():
    with pytest.raises(bench.BenchError):
        bench.iref_variants(IREF.replace("npn13G2", "npn13G2_x"))
    with pytest.raises(bench.BenchError):
        bench.iref_variants("* no iref here\n")


def test_iref_variants_refuse_npns_on_two_bases_and_other_ports():
    with pytest.raises(bench.BenchError):
        bench.iref_variants(IREF_N4.replace("XQ_3 PDG VB ", "XQ_3 PDG R1_8 "))
    # the block deck wires iref's copies by position: a port list that is not IREF_PORTS is refused
    with pytest.raises(bench.BenchError):
        bench.iref_variants(IREF.replace("VCMP VSS VE\n", "VCMP VSS\n"))
    with pytest.raises(bench.BenchError):
        bench.npn_alone(IREF.replace("VCMP VSS VE\n", "VSS VCMP VE\n"))


def test_npn_alone_follows_the_netlist():
    """The npn-alone deck copies the iref netlist's npns: their parameters and their count."""
    assert bench.npn_alone(IREF) == "xq0 cq bq 0 0 npn13G2 selft=0 Nx=1"
    lines = bench.npn_alone(IREF_N4).splitlines()
    assert lines == [f"xq{k} cq bq 0 0 npn13G2 selft=0 Nx=2" for k in range(4)]
    assert bench.npn_alone(IREF.replace("Nx=1", "Nx=1 m=3")) == "xq0 cq bq 0 0 npn13G2 selft=0 Nx=1 m=3"
    with pytest.raises(bench.BenchError):
        bench.npn_alone(IREF.replace("npn13G2", "pnpMPA"))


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


def python_model(p, t, vref=1.0, vdd=1.2):
    """ln r, m_lo, m_hi from the header's equations, solved here by bisection."""
    v = vt(t)
    ga = math.exp(p["kv_a"] * (vdd - p["vdd0"]))

    def res_vc(vc):
        ia = (i_ch(p, t, vc) * math.exp(p.get("sm", 0.0) * (T0 / (t + 273.15)) ** 2) + i_g(p, t, vc)) * ga
        s = vref - vc
        return p["vsg0"] + p["tc_sg"] * (t + 273.15 - T0) + p["n_sg"] * v * (
            math.log(ia / 1e-9) - math.log(1 - math.exp(-max(s, 1e-6) / v))) - s

    vc = bisect(res_vc, vref - 2.0, vref - 1e-9)
    ia = (i_ch(p, t, vc) * math.exp(p.get("sm", 0.0) * (T0 / (t + 273.15)) ** 2) + i_g(p, t, vc)) * ga
    vbe = vbe_of(p, t, vref)
    il = p["kd0"] * (1 + p["kd1"] * (t + 273.15 - T0)) * i_c(p, t, vbe) * math.exp(p["kv_l"] * (vdd - p["vdd0"]))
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
        "vref vref 0 1.0", "vdd vdd 0 1.3", "n1 vref vdd lnr mlo mhi tv",
        ".control", f"pre_osdi {osdi}",
        "foreach t 0 45 85", "option temp=$t", "op",
        'echo "P t=$t lnr=$&v(lnr) mlo=$&v(mlo) mhi=$&v(mhi)"', "end", ".endc", ".end", ""]))
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    recs = bench.records(out.stdout, "P")
    assert len(recs) == 3, out.stdout + out.stderr
    for r in recs:
        want = python_model(p, r["t"], vdd=1.3)
        assert (r["lnr"], r["mlo"], r["mhi"]) == pytest.approx(want, abs=2e-4), r["t"]


def test_yield_joins_the_hbt_curves_by_a_quadratic_through_its_three_points():
    yield_mod = __import__("yield")
    ds = (-0.35, 0.0, 0.34)
    f = lambda d: 0.3 - 1.1 * d + 0.2 * d * d  # noqa: E731
    d = [-0.5, -0.35, 0.1, 0.34, 0.6]
    got = yield_mod.quad_in(__import__("numpy").array(d), ds, tuple(f(x) for x in ds))
    assert list(got) == pytest.approx([f(x) for x in d], abs=1e-12)


def test_yield_reads_calib_samples_and_refuses_a_missing_one(tmp_path):
    yield_mod = __import__("yield")
    for name, v in (("tt_temp_27", -0.25), ("tt_temp_27_sample_1", 0.1), ("tt_temp_27_sample_2", -0.1)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "post.log").write_text(f"code_ok = 1\nln_r = {v}\n")
    got = yield_mod.read_calib(tmp_path, 2)
    assert got["nominal"] == -0.25 and got["mean"] == pytest.approx(0.0) and got["sd"] == pytest.approx(0.1414, abs=1e-4)
    with pytest.raises(bench.BenchError):
        yield_mod.read_calib(tmp_path, 3)
    (tmp_path / "tt_temp_27_sample_2" / "post.log").write_text("code_ok = 1\n")
    with pytest.raises(bench.BenchError):
        yield_mod.read_calib(tmp_path, 2)
