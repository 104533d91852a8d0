"""tools/settle.py: the copies' settling at the strobe, from a transient of known shape.

The raw files are written into tmp_path by rawfile.write_transient: a held sensor whose V_SG falls
exponentially (time constant TAU from the release at T0) onto its settled value, with both copies'
currents I0 exp(K (V_SG - V_END)) (K = 35 /V, n = 1.2 at 0 C), and a free sensor whose V_SG starts
DV_FREE above its settled value at T0 and falls with the same TAU. The strobe is at T_S, the run
ends at T_END.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import rawfile, settle

ROOT = Path(__file__).resolve().parent.parent
US = 1e-6
T0, T_S, T_END = 1225 * US, 1725 * US, 5000 * US
TAU = 350 * US
I0 = 42e-12
V_END = 0.167
K = 35.0
DV_HELD = 1.27e-3          # held V_SG above its settled value at the release
DV_FREE = 2.4e-3           # free V_SG above its settled value at the release (the release's kick)
TEMP = 0.0
K_MAX = 1.602176634e-19 / 1.380649e-23 / (TEMP + 273.15)


@pytest.fixture(autouse=True)
def no_corner_env(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)


def approach(t, dv, tau):
    return dv * np.exp(-np.clip(t - T0, 0, None) / tau)


def settle_file(path, tau=TAU, tau_free=None, k=K, dv_held=DV_HELD, dv_free=DV_FREE, hi_scale=1.0,
                lo_extra=None, t_end=T_END, sign=1.0):
    """hi_scale scales the HI copy's excess (its V_SG term); lo_extra(t) adds a relative term to LO alone."""
    t = np.unique(np.concatenate([np.arange(0, t_end + 1e-12, 10 * US), [T0, T_S]]))
    vsg = V_END + approach(t, dv_held, tau)
    lo = I0 * np.exp(k * (vsg - V_END))
    if lo_extra is not None:
        lo = lo * (1 + lo_extra(t))
    hi = I0 * np.exp(hi_scale * k * (vsg - V_END))
    fvsg = V_END + 2e-4 + approach(t, dv_free, tau if tau_free is None else tau_free)
    vec = {
        "i(ecl)": sign * lo, "i(ech)": sign * hi,
        "v(xsens.vs)": np.full(len(t), 0.9998), "v(xsens.vddc)": 0.9998 - vsg,
        "v(xsensf.vs)": np.full(len(t), 0.9997), "v(xsensf.vddc)": 0.9997 - fvsg,
    }
    return rawfile.write_transient(path, t, vec)


BASE = ["--at", "1.725m", "--tstop", "5m", "--stretch", "1m", "--tol", "5e-4", "--copy-lo", "i(ecl)",
        "--copy-hi", "i(ech)", "--vs", "v(xsens.vs)", "--vddc", "v(xsens.vddc)"]
FREE = ["--free-vs", "v(xsensf.vs)", "--free-vddc", "v(xsensf.vddc)", "--temp", "0"]


def run(capsys, path, *extra, base=BASE):
    rc = settle.main(["--raw", str(path), *base, *extra])
    out, err = capsys.readouterr()
    return rc, {k: float(v) for k, v in (line.split(" = ") for line in out.splitlines())}, err


def held_excess(dv=DV_HELD, tau=TAU, k=K, t=T_S):
    return math.exp(k * dv * math.exp(-(t - T0) / tau)) / math.exp(k * dv * math.exp(-(T_END - T0) / tau)) - 1


def test_known_answer(tmp_path, capsys):
    rc, fig, err = run(capsys, settle_file(tmp_path / "s.raw"), *FREE)
    assert rc == 0, err
    assert list(fig) == ["settle_excess", "settle_drift", "settle_excess_free", "settle_drift_free"]
    assert fig["settle_excess"] == pytest.approx(held_excess(), rel=1e-3)
    # the drift over the last 1 ms: the excess at 4 ms less that at the end
    assert fig["settle_drift"] == pytest.approx(held_excess(t=T_END - 1e-3), rel=1e-2)
    # k measured on the held copies is K: the free excess is exp(K dV_free(T_S)) - 1 against its own end
    dv = DV_FREE * (math.exp(-(T_S - T0) / TAU) - math.exp(-(T_END - T0) / TAU))
    assert fig["settle_excess_free"] == pytest.approx(math.exp(K * dv) - 1, rel=1e-3)
    assert f"n = {K_MAX / K:.3f}" in err
    # the held copies' excess decays as exp(K dV) - 1, nearly as dV: with TAU, to 1 %
    tau_us = float(err.split("decay time about ")[1].split(" us")[0])
    assert tau_us == pytest.approx(TAU / US, rel=0.01)


def test_not_settled_prints_no_excess(tmp_path, capsys):
    # a 2 ms time constant: the copies still move by far more than 5e-4 over the last 1 ms
    rc, fig, err = run(capsys, settle_file(tmp_path / "s.raw", tau=2000 * US, tau_free=2000 * US), *FREE)
    assert rc == 0
    assert "settle_excess" not in fig and "settle_excess_free" not in fig
    assert fig["settle_drift"] > 5e-4 and fig["settle_drift_free"] > 5e-4
    assert "not settled" in err and "free sensor not settled" in err


def test_free_alone_not_settled(tmp_path, capsys):
    rc, fig, err = run(capsys, settle_file(tmp_path / "s.raw", tau_free=2000 * US), *FREE)
    assert rc == 0 and "settle_excess" in fig and "settle_excess_free" not in fig
    assert "free sensor not settled" in err


def test_tolerance_decides(tmp_path, capsys):
    path = settle_file(tmp_path / "s.raw")
    drift = held_excess(t=T_END - 1e-3)
    rc, fig, _ = run(capsys, path, base=[a if a != "5e-4" else f"{drift * 0.9:.4g}" for a in BASE])
    assert rc == 0 and "settle_excess" not in fig
    rc, fig, _ = run(capsys, path, base=[a if a != "5e-4" else f"{drift * 1.1:.4g}" for a in BASE])
    assert rc == 0 and "settle_excess" in fig


def test_larger_copy_excess_counts(tmp_path, capsys):
    # the HI copy's excess is 1.5 times steeper in V_SG: the figure is HI's
    rc, fig, _ = run(capsys, settle_file(tmp_path / "s.raw", hi_scale=1.5))
    assert rc == 0
    hi = math.exp(1.5 * K * DV_HELD * math.exp(-(T_S - T0) / TAU)) \
        / math.exp(1.5 * K * DV_HELD * math.exp(-(T_END - T0) / TAU)) - 1
    assert fig["settle_excess"] == pytest.approx(hi, rel=1e-3)


def test_approach_from_below_counts_its_size(tmp_path, capsys):
    rc, fig, _ = run(capsys, settle_file(tmp_path / "s.raw", dv_held=-DV_HELD, dv_free=-DV_FREE), *FREE)
    assert rc == 0
    assert fig["settle_excess"] == pytest.approx(-held_excess(dv=-DV_HELD), rel=1e-3)
    assert fig["settle_excess"] > 0 and fig["settle_excess_free"] > 0


def test_ringing_in_the_last_stretch_is_not_settled(tmp_path, capsys):
    # LO moves +-1e-3 about its value in the last stretch, ending where it started: max less min counts
    ring = lambda t: 1e-3 * np.sin(2 * np.pi * np.clip(t - (T_END - 1e-3), 0, None) / 1e-3)  # noqa: E731
    rc, fig, err = run(capsys, settle_file(tmp_path / "s.raw", lo_extra=ring))
    assert rc == 0 and "settle_excess" not in fig and fig["settle_drift"] == pytest.approx(2e-3, rel=0.05)


def test_held_settled_before_strobe_takes_q_over_kt(tmp_path, capsys):
    # the held V_SG moves 0.1 uV after the strobe: k cannot be measured, q/kT (the steepest) stands in
    rc, fig, err = run(capsys, settle_file(tmp_path / "s.raw", dv_held=1e-6), *FREE)
    assert rc == 0, err
    dv = DV_FREE * (math.exp(-(T_S - T0) / TAU) - math.exp(-(T_END - T0) / TAU))
    assert fig["settle_excess_free"] == pytest.approx(math.exp(K_MAX * dv) - 1, rel=1e-3)
    assert "q/kT (the held V_SG moves only" in err


def test_measured_slope_above_q_over_kt_is_clipped(tmp_path, capsys):
    rc, fig, err = run(capsys, settle_file(tmp_path / "s.raw", k=60.0), *FREE)
    assert rc == 0
    dv = DV_FREE * (math.exp(-(T_S - T0) / TAU) - math.exp(-(T_END - T0) / TAU))
    assert fig["settle_excess_free"] == pytest.approx(math.exp(K_MAX * dv) - 1, rel=1e-3)
    assert "outside 0 to q/kT" in err


def test_temperature_from_environment(tmp_path, capsys, monkeypatch):
    path = settle_file(tmp_path / "s.raw", dv_held=1e-6)
    free = FREE[:-2]
    rc, fig, err = run(capsys, path, *free)
    assert rc != 0 and fig == {} and "SIGNOFF_TEMP" in err
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    rc, fig, err = run(capsys, path, *free)
    assert rc == 0 and "at 85 C" in err
    dv = DV_FREE * (math.exp(-(T_S - T0) / TAU) - math.exp(-(T_END - T0) / TAU))
    assert fig["settle_excess_free"] == pytest.approx(math.exp(K_MAX * 273.15 / 358.15 * dv) - 1, rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("tstop", "before --tstop"),
    ("stretch", "does not lie after the strobe"),
    ("sign", "must be positive"),
    ("vector", "no vector 'i(ecx)'"),
    ("pair", "go together"),
    ("tol", "--tol must lie"),
])
def test_cannot_measure_fails(tmp_path, capsys, case, message):
    path = settle_file(tmp_path / "s.raw", sign=-1.0 if case == "sign" else 1.0)
    base, extra = list(BASE), list(FREE)
    if case == "tstop":
        base[base.index("5m")] = "6m"
    elif case == "stretch":
        base[base.index("1m")] = "3.5m"
    elif case == "vector":
        base[base.index("i(ecl)")] = "i(ecx)"
    elif case == "pair":
        extra = FREE[:2] + FREE[4:]
    elif case == "tol":
        base[base.index("5e-4")] = "0.02"
    rc, fig, err = run(capsys, path, *extra, base=base)
    assert rc != 0 and fig == {} and message in err


def test_negated_copies(tmp_path, capsys):
    path = settle_file(tmp_path / "s.raw", sign=-1.0)
    base = [{"i(ecl)": "-i(ecl)", "i(ech)": "-i(ech)"}.get(a, a) for a in BASE]
    rc, fig, _ = run(capsys, path, base=base)
    assert rc == 0 and fig["settle_excess"] == pytest.approx(held_excess(), rel=1e-3)


def test_command_line(tmp_path):
    settle_file(tmp_path / "settle.raw")
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="0")
    args = BASE + FREE[:-2]
    run = subprocess.run([sys.executable, "tools/settle.py", "--raw", "settle.raw", *args],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names == ["settle_excess", "settle_drift", "settle_excess_free", "settle_drift_free"]
    data = (tmp_path / "settle.raw").read_bytes()
    (tmp_path / "settle.raw").write_bytes(data[:len(data) - 2000])
    run = subprocess.run([sys.executable, "tools/settle.py", "--raw", "settle.raw", *args],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0 and run.stdout == "" and "settle.py: error:" in run.stderr
