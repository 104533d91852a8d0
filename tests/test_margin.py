"""tools/margin.py: decision margins from currents of known value, and the inputs it must refuse.

Raw files are written into tmp_path by rawfile.write_transient. Each current ramps through its
value so that it equals it only at --at = 1.05 ms, between two points of the file: reading at the
wrong time or without interpolation gives another answer. The copies flow into their sources' +
nodes (positive i(...)), the sinks out of them (read as -i(...)), as ngspice signs them.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import margin, rawfile

ROOT = Path(__file__).resolve().parent.parent
T_AT = 1.05e-3


@pytest.fixture(autouse=True)
def no_corner_env(monkeypatch):
    for name in ("SIGNOFF_CORNER_CODE", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)


def margin_file(path, copy_lo, sink_lo, copy_hi, sink_hi, binary=True):
    t = np.linspace(0.0, 2e-3, 21)          # points every 0.1 ms; T_AT lies between two
    up = 0.5 + t / 2.1e-3                   # 1 at T_AT only
    down = 1.5 - t / 2.1e-3                 # 1 at T_AT only
    return rawfile.write_transient(path, t, {
        "i(vcopylo)": copy_lo * up, "i(vsinklo)": -sink_lo * down,
        "i(vcopyhi)": copy_hi * down, "i(vsinkhi)": -sink_hi * up,
    }, binary=binary)


ARGS = ["--at", "1.05m", "--copy-lo", "i(vcopylo)", "--sink-lo=-i(vsinklo)",
        "--copy-hi", "I(VCOPYHI)", "--sink-hi", "-i(vsinkhi)"]


def run(capsys, path, *extra, args=ARGS):
    rc = margin.main(["--raw", str(path), *args, *extra])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return rc, {k: float(v) for k, v in figures.items()}, err


def expected(copy_lo, sink_lo, copy_hi, sink_hi, code):
    r_lo, r_hi = copy_lo / sink_lo, copy_hi / sink_hi
    m_lo = r_lo if code & 1 else 1 / r_lo
    m_hi = r_hi if code & 2 else 1 / r_hi
    return m_lo, m_hi


@pytest.mark.parametrize("binary", [True, False])
def test_typical_known_answer(tmp_path, capsys, binary):
    # I_L = 1 nA: LO sink 0.5 nA, HI sink 2 nA; the copies read 1.7 and 1.5 nA
    path = margin_file(tmp_path / "m.raw", 1.7e-9, 0.5e-9, 1.5e-9, 2e-9, binary)
    rc, fig, err = run(capsys, path, "--code", "1")
    assert rc == 0, err
    assert list(fig) == ["margin_min", "margin_lo", "margin_hi", "ln_r_lo", "ln_r_hi"]
    assert fig["margin_lo"] == pytest.approx(3.4, rel=1e-5)
    assert fig["margin_hi"] == pytest.approx(2 / 1.5, rel=1e-5)
    assert fig["margin_min"] == pytest.approx(2 / 1.5, rel=1e-5)
    # ln(I_A / I_L) with I_L = 2 I_sink_lo = I_sink_hi / 2 = 1 nA
    assert fig["ln_r_lo"] == pytest.approx(math.log(1.7), abs=1e-5)
    assert fig["ln_r_hi"] == pytest.approx(math.log(1.5), abs=1e-5)


@pytest.mark.parametrize("code", [0, 1, 3])
def test_each_corner_side(tmp_path, capsys, code):
    currents = {0: (0.3e-9, 0.5e-9, 0.35e-9, 2e-9),   # slow: below both thresholds
                1: (1.2e-9, 0.5e-9, 0.9e-9, 2e-9),    # typical: between
                3: (3.1e-9, 0.5e-9, 2.8e-9, 2e-9)}[code]  # fast: above both
    path = margin_file(tmp_path / "m.raw", *currents)
    rc, fig, err = run(capsys, path, "--code", str(code))
    assert rc == 0, err
    m_lo, m_hi = expected(*currents, code)
    assert fig["margin_lo"] == pytest.approx(m_lo, rel=1e-5)
    assert fig["margin_hi"] == pytest.approx(m_hi, rel=1e-5)
    assert fig["margin_min"] == pytest.approx(min(m_lo, m_hi), rel=1e-5)
    assert fig["margin_min"] > 1  # each set of currents lies on its corner's side


def test_wrong_side_reads_below_one(tmp_path, capsys):
    # typical currents judged as a fast corner: the HI decision is wrong
    path = margin_file(tmp_path / "m.raw", 1.2e-9, 0.5e-9, 0.9e-9, 2e-9)
    rc, fig, _ = run(capsys, path, "--code", "3")
    assert rc == 0
    assert fig["margin_hi"] == pytest.approx(0.45, rel=1e-5)
    assert fig["margin_min"] == pytest.approx(0.45, rel=1e-5)


@pytest.mark.parametrize("lo_smaller", [True, False])
def test_unequal_margins_give_the_smaller(tmp_path, capsys, lo_smaller):
    currents = (0.8e-9, 0.5e-9, 0.5e-9, 2e-9) if lo_smaller else (2.5e-9, 0.5e-9, 1.5e-9, 2e-9)
    path = margin_file(tmp_path / "m.raw", *currents)
    rc, fig, _ = run(capsys, path, "--code", "1")
    assert rc == 0
    m_lo, m_hi = expected(*currents, 1)
    assert (m_lo < m_hi) == lo_smaller
    assert fig["margin_min"] == pytest.approx(min(m_lo, m_hi), rel=1e-5)
    assert fig["margin_min"] == pytest.approx(1.6 if lo_smaller else 2 / 1.5, rel=1e-5)


def test_copies_exchanged_give_another_answer(tmp_path, capsys):
    path = margin_file(tmp_path / "m.raw", 1.7e-9, 0.5e-9, 1.5e-9, 2e-9)
    swapped = ["--at", "1.05m", "--copy-lo", "i(vcopyhi)", "--sink-lo=-i(vsinklo)",
               "--copy-hi", "i(vcopylo)", "--sink-hi", "-i(vsinkhi)"]
    rc, right, _ = run(capsys, path, "--code", "1")
    rc2, wrong, _ = run(capsys, path, "--code", "1", args=swapped)
    assert rc == rc2 == 0
    assert right["margin_min"] == pytest.approx(2 / 1.5, rel=1e-5)
    assert wrong["margin_min"] == pytest.approx(2 / 1.7, rel=1e-5)   # differs: the swap shows
    assert wrong["ln_r_lo"] == pytest.approx(math.log(1.5), abs=1e-5)


def test_sinks_exchanged_fail(tmp_path, capsys):
    path = margin_file(tmp_path / "m.raw", 1.7e-9, 0.5e-9, 1.5e-9, 2e-9)
    swapped = ["--at", "1.05m", "--copy-lo", "i(vcopylo)", "--sink-lo=-i(vsinkhi)",
               "--copy-hi", "i(vcopyhi)", "--sink-hi", "-i(vsinklo)"]
    rc, fig, err = run(capsys, path, "--code", "1", args=swapped)
    assert rc != 0 and fig == {}
    assert "swapped order" in err


@pytest.mark.parametrize("which", ["--sink-lo", "--copy-hi"])
def test_swapped_sign_fails(tmp_path, capsys, which):
    path = margin_file(tmp_path / "m.raw", 1.7e-9, 0.5e-9, 1.5e-9, 2e-9)
    args = list(ARGS)
    for i, a in enumerate(args):
        if a.startswith(which):
            if "=" in a:
                args[i] = a.replace("=-", "=")
            else:
                v = args[i + 1]
                args[i + 1] = v[1:] if v.startswith("-") else "-" + v
    rc, fig, err = run(capsys, path, "--code", "1", args=args)
    assert rc != 0 and fig == {}
    assert "must be positive" in err


def test_reading_time_matters(tmp_path, capsys):
    path = margin_file(tmp_path / "m.raw", 1.7e-9, 0.5e-9, 1.5e-9, 2e-9)
    args = ["--at", "1.0m"] + ARGS[2:]
    rc, fig, _ = run(capsys, path, "--code", "1", args=args)
    assert rc == 0
    up, down = 0.5 + 1.0 / 2.1, 1.5 - 1.0 / 2.1
    assert fig["margin_lo"] == pytest.approx(1.7 * up / (0.5 * down), rel=1e-5)


def test_time_beyond_run_fails(tmp_path, capsys):
    path = margin_file(tmp_path / "m.raw", 1.7e-9, 0.5e-9, 1.5e-9, 2e-9)
    rc, fig, err = run(capsys, path, "--code", "1", args=["--at", "2.5m"] + ARGS[2:])
    assert rc != 0 and fig == {} and "does not cover" in err


def test_code_from_environment_and_invalid_codes(tmp_path, capsys, monkeypatch):
    path = margin_file(tmp_path / "m.raw", 3.1e-9, 0.5e-9, 2.8e-9, 2e-9)
    rc, fig, err = run(capsys, path)
    assert rc != 0 and fig == {} and "SIGNOFF_CORNER_CODE" in err
    monkeypatch.setenv("SIGNOFF_CORNER_CODE", "3")
    rc, fig, _ = run(capsys, path)
    assert rc == 0 and fig["margin_min"] == pytest.approx(1.4, rel=1e-5)
    rc, fig, err = run(capsys, path, "--code", "2")
    assert rc != 0 and fig == {} and "not 0 (slow), 1 (typical) or 3 (fast)" in err


def test_missing_vector_fails(tmp_path, capsys):
    path = margin_file(tmp_path / "m.raw", 1.7e-9, 0.5e-9, 1.5e-9, 2e-9)
    args = [a.replace("vsinkhi", "vsinkhx") for a in ARGS]
    rc, fig, err = run(capsys, path, "--code", "1", args=args)
    assert rc != 0 and fig == {} and "no vector 'i(vsinkhx)'" in err


def test_relative_path_from_signoff_dir(tmp_path, capsys, monkeypatch):
    margin_file(tmp_path / "margin.raw", 1.7e-9, 0.5e-9, 1.5e-9, 2e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rc, fig, _ = run(capsys, "margin.raw", "--code", "1")
    assert rc == 0 and fig["margin_min"] == pytest.approx(2 / 1.5, rel=1e-5)


def cli(tmp_path, raw, code="1"):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER_CODE=code)
    return subprocess.run([sys.executable, "tools/margin.py", "--raw", raw, *ARGS],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path):
    margin_file(tmp_path / "margin.raw", 1.7e-9, 0.5e-9, 1.5e-9, 2e-9)
    run = cli(tmp_path, "margin.raw")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["margin_min", "margin_lo", "margin_hi", "ln_r_lo", "ln_r_hi"]
    assert all(float(line.split(" = ")[1]) for line in lines)


@pytest.mark.parametrize("damage", ["truncated", "garbled"])
def test_command_line_refuses_damaged_file(tmp_path, damage):
    data = margin_file(tmp_path / "m.raw", 1.7e-9, 0.5e-9, 1.5e-9, 2e-9).read_bytes()
    if damage == "truncated":
        data = data[:-100]
    else:
        data = data.replace(b"No. Variables: 5", b"No. Var\xffables: 5")
    (tmp_path / "margin.raw").write_bytes(data)
    run = cli(tmp_path, "margin.raw")
    assert run.returncode != 0
    assert run.stdout == ""
    assert "margin.py: error:" in run.stderr
