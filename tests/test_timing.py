"""tools/timing.py: calibration figures from a whole-circuit transient of known shape.

The raw files are written into tmp_path by rawfile.write_transient: piecewise-linear digital
signals at vdd = 1.2 V with slow edges (so that the vdd/2 level and the edge direction change the
answer), a 16 x 16 replica array whose Q nodes hold the column checkerboard (1.0 V in even
columns, 0 in odd ones, vcell = 1.0 V), and an array current settling exponentially (ln_r reads it at the
strobe as it is; the copies' settling is the settle bench's figure, tests/test_settle.py).

Times (us): RST_N high at power-up, falls 20-22, rises 100-120 (crosses 0.6 V at 110).
DONE: a glitch at 50-60 before reset release, then rises 1300-1320 (crosses at 1310), so
t_done_ms = 1.2. STB: a glitch at 30-41 before reset release, then pulses rising 500-501
(strobe at 500.5) and falling 520-521, and again at 800-821.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import rawfile, timing

ROOT = Path(__file__).resolve().parent.parent
US = 1e-6
VDD = 1.2
T_S = 500.5 * US
CELL = "v(xcore.xarr.xc{}_{}.q)"
REGEX = r"v\(xcore\.xarr\.xc(\d+)_(\d+)\.q\)"
I_INF, I_L, TAU, T0 = 2e-9, 1e-9, 150 * US, 100 * US


@pytest.fixture(autouse=True)
def no_corner_env(monkeypatch):
    for name in ("SIGNOFF_CORNER_CODE", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF"):
        monkeypatch.delenv(name, raising=False)


def pwl(t, points):
    xs, ys = zip(*points)
    return np.interp(t, np.array(xs) * US, np.array(ys, dtype=float))


def calib_file(path, code=(0, 1), err=0, done=True, final_done=None, wrong=(), cell_level=None,
               ia=None, drop_cell=None, binary=True):
    """wrong: (row, col, from_us, to_us) spans where a cell holds the opposite value;
    ia: the array current as a function of time."""
    grid = np.arange(0, 2000.001, 10) * US
    extra = np.array([T_S])
    marks = [20, 22, 100, 120, 50, 51, 60, 61, 1290, 1291, 1300, 1320, 1900, 1901, 30, 31, 40, 41,
             500, 501, 520, 521, 800, 801, 820, 821]
    for _, _, a, b in wrong:
        marks += [a, a + 0.5, b, b + 0.5]
    t = np.unique(np.concatenate([grid, extra, np.array(marks) * US]))
    hi = VDD
    vec = {
        "v(rst_n)": pwl(t, [(0, hi), (20, hi), (22, 0), (100, 0), (120, hi), (2000, hi)]),
        "v(err)": pwl(t, [(0, 0), (1290, 0), (1291, err * hi), (2000, err * hi)]),
        "v(code1)": pwl(t, [(0, 0), (1290, 0), (1291, code[0] * hi), (2000, code[0] * hi)]),
        "v(code0)": pwl(t, [(0, 0), (1290, 0), (1291, code[1] * hi), (2000, code[1] * hi)]),
        "v(stb)": pwl(t, [(0, 0), (30, 0), (31, hi), (40, hi), (41, 0), (500, 0), (501, hi), (520, hi),
                          (521, 0), (800, 0), (801, hi), (820, hi), (821, 0), (2000, 0)]),
    }
    end = hi if final_done is None else final_done
    done_pts = [(0, 0), (50, 0), (51, hi), (60, hi), (61, 0)]
    done_pts += [(1300, 0), (1320, hi), (1900, hi), (1901, end), (2000, end)] if done else [(2000, 0)]
    vec["v(done)"] = pwl(t, done_pts)
    for r in range(16):
        for c in range(16):
            if (r, c) == drop_cell:
                continue
            good = 1.0 if c % 2 == 0 else 0.0
            if cell_level is not None and c % 2 == 0:
                good = cell_level
            q = np.full(len(t), good)
            for (wr, wc, a, b) in wrong:
                if (wr, wc) == (r, c):
                    q = np.where((t >= a * US) & (t <= b * US), 1.0 - good, q)
            vec[CELL.format(r, c)] = q
    if ia is None:
        ia = lambda t: I_INF * (1 + 0.5 * np.exp(-np.clip(t - T0, 0, None) / TAU))  # noqa: E731
    vec["i(vsens)"] = -ia(t)         # the array current flows out of the sense source's + node
    vec["i(vlref)"] = np.full(len(t), I_L)
    return rawfile.write_transient(path, t, vec, binary=binary)


BASE = ["--vdd", "1.2", "--vcell", "1.0", "--rst", "v(rst_n)", "--done", "v(done)", "--err", "v(err)",
        "--code1", "v(code1)", "--code0", "v(code0)", "--stb", "v(stb)", "--cells", REGEX]
CURRENTS = ["--ia", "-i(vsens)", "--il", "i(vlref)"]


def run(capsys, path, *extra, base=BASE, code="1"):
    argv = ["--raw", str(path), *base, *extra] + (["--code", code] if code is not None else [])
    rc = timing.main(argv)
    out, err = capsys.readouterr()
    return rc, {k: float(v) for k, v in (line.split(" = ") for line in out.splitlines())}, err


@pytest.mark.parametrize("binary", [True, False])
def test_typical_run_known_answer(tmp_path, capsys, binary):
    path = calib_file(tmp_path / "c.raw", binary=binary)
    rc, fig, err = run(capsys, path, *CURRENTS)
    assert rc == 0, err
    assert list(fig) == ["code_ok", "done_end", "err_end", "code_end", "t_done_ms", "pattern_ok", "ln_r"]
    assert (fig["done_end"], fig["err_end"], fig["code_end"]) == (1, 0, 1)
    assert fig["code_ok"] == 1
    assert fig["t_done_ms"] == pytest.approx(1.2, abs=1e-6)   # 110 us -> 1310 us, both at vdd/2
    assert fig["pattern_ok"] == 1
    excess = 0.5 * math.exp(-(T_S - T0) / TAU)
    assert fig["ln_r"] == pytest.approx(math.log(I_INF * (1 + excess) / I_L), abs=1e-5)


@pytest.mark.parametrize("code, bits", [("0", (0, 0)), ("1", (0, 1)), ("3", (1, 1))])
def test_each_corner_code(tmp_path, capsys, code, bits):
    path = calib_file(tmp_path / "c.raw", code=bits)
    rc, fig, _ = run(capsys, path, code=code)
    assert rc == 0 and fig["code_ok"] == 1
    for other in {"0", "1", "3"} - {code}:
        rc, fig, _ = run(capsys, path, code=other)
        assert rc == 0 and fig["code_ok"] == 0


def test_err_with_typical_code_is_not_ok(tmp_path, capsys):
    path = calib_file(tmp_path / "c.raw", code=(0, 1), err=1)
    rc, fig, err = run(capsys, path)
    assert rc == 0
    assert fig["code_ok"] == 0
    assert fig["t_done_ms"] == pytest.approx(1.2, abs=1e-6)
    assert "ERR 1" in err


@pytest.mark.parametrize("bits, err_level", [((0, 1), 1), ((1, 0), 1), ((1, 1), 0)])
def test_end_state_figures(tmp_path, capsys, bits, err_level):
    """The end-state figures read each bit at its own place: CODE1 is worth 2, CODE0 1."""
    path = calib_file(tmp_path / "c.raw", code=bits, err=err_level)
    rc, fig, _ = run(capsys, path)
    assert rc == 0
    assert fig["err_end"] == err_level
    assert fig["code_end"] == 2 * bits[0] + bits[1]
    assert fig["done_end"] == 1


def test_run_without_done(tmp_path, capsys):
    path = calib_file(tmp_path / "c.raw", done=False)
    rc, fig, err = run(capsys, path)
    assert rc == 0                       # the circuit failed, not the measurement
    assert fig["code_ok"] == 0
    assert "t_done_ms" not in fig
    assert "never rises" in err and "t_done_ms not measured" in err
    assert fig["pattern_ok"] == 1


def test_done_falling_again_is_not_ok(tmp_path, capsys):
    rc, fig, _ = run(capsys, calib_file(tmp_path / "c.raw", final_done=0.0))
    assert rc == 0 and fig["code_ok"] == 0 and fig["t_done_ms"] == pytest.approx(1.2, abs=1e-6)


def test_undecided_final_level_is_not_ok(tmp_path, capsys):
    rc, fig, err = run(capsys, calib_file(tmp_path / "c.raw", final_done=0.65))
    assert rc == 0 and fig["code_ok"] == 0 and "undecided" in err


def test_code_bits_exchanged_give_another_answer(tmp_path, capsys):
    path = calib_file(tmp_path / "c.raw", code=(0, 1))
    swapped = [{"v(code1)": "v(code0)", "v(code0)": "v(code1)"}.get(a, a) for a in BASE]
    rc, fig, _ = run(capsys, path, base=swapped)
    assert rc == 0 and fig["code_ok"] == 0


def test_level_is_half_vdd(tmp_path, capsys):
    path = calib_file(tmp_path / "c.raw")
    base = [a if a != "1.2" else "1.0" for a in BASE]          # vdd 1.0: level 0.5 V
    rc, fig, _ = run(capsys, path, base=base)
    # RST_N crosses 0.5 V at 108.33 us, DONE at 1308.33 us: the same 1.2 ms
    assert rc == 0 and fig["t_done_ms"] == pytest.approx(1.2, abs=1e-6)
    # a shorter reading would show a threshold not at vdd/2 on one edge only; check one edge alone
    tran = rawfile.read_transient(path)
    assert tran.crossing("v(rst_n)", VDD / 2, "rising") == pytest.approx(110 * US, rel=1e-9)


def test_pattern_judged_at_rising_strobe_edge(tmp_path, capsys):
    # right at the rising edge (500.5 us), wrong at the falling one (520.5 us)
    path = calib_file(tmp_path / "a.raw", wrong=[(3, 4, 510, 530)])
    rc, fig, _ = run(capsys, path)
    assert rc == 0 and fig["pattern_ok"] == 1
    # wrong at the rising edge, right at the falling one
    path = calib_file(tmp_path / "b.raw", wrong=[(3, 5, 495, 505)])
    rc, fig, err = run(capsys, path)
    assert rc == 0 and fig["pattern_ok"] == 0
    assert "xc3_5.q" in err


def test_pattern_uses_first_strobe_after_reset(tmp_path, capsys):
    # wrong at the strobe glitch before reset release and at the second strobe: neither counts
    path = calib_file(tmp_path / "c.raw", wrong=[(0, 0, 25, 45), (15, 15, 790, 810)])
    rc, fig, _ = run(capsys, path)
    assert rc == 0 and fig["pattern_ok"] == 1


def test_pattern_threshold_is_half_vcell(tmp_path, capsys, monkeypatch):
    path = calib_file(tmp_path / "c.raw", cell_level=0.55)   # even columns at 0.55 V
    rc, fig, _ = run(capsys, path)                            # vcell 1.0: above 0.5 V, right
    assert rc == 0 and fig["pattern_ok"] == 1
    base = [a for a in BASE if a not in ("--vcell", "1.0")]
    monkeypatch.setenv("SIGNOFF_VREF", "1.2")                 # threshold 0.6 V: wrong
    rc, fig, _ = run(capsys, path, base=base)
    assert rc == 0 and fig["pattern_ok"] == 0
    monkeypatch.delenv("SIGNOFF_VREF")
    rc, fig, err = run(capsys, path, base=base)
    assert rc != 0 and fig == {} and "SIGNOFF_VREF" in err


@pytest.mark.parametrize("case", ["none", "one group", "missing cell"])
def test_cells_that_cannot_be_judged_fail(tmp_path, capsys, case):
    path = calib_file(tmp_path / "c.raw", drop_cell=(7, 9) if case == "missing cell" else None)
    regex = {"none": r"v\(xcore\.xc(\d+)_(\d+)\.q\)", "one group": r"v\(xcore\.xarr\.xc(\d+)_\d+\.q\)",
             "missing cell": REGEX}[case]
    base = [regex if a == REGEX else a for a in BASE]
    rc, fig, err = run(capsys, path, base=base)
    assert rc != 0 and fig == {}
    assert {"none": "matches no vector", "one group": "two groups",
            "missing cell": "matches 255 vectors"}[case] in err


def test_current_sign_and_pairing(tmp_path, capsys):
    path = calib_file(tmp_path / "c.raw")
    rc, fig, err = run(capsys, path, "--ia", "i(vsens)", "--il", "i(vlref)")
    assert rc != 0 and fig == {} and "must be positive" in err
    rc, fig, err = run(capsys, path, "--ia", "-i(vsens)")
    assert rc != 0 and fig == {} and "go together" in err


def test_reset_never_released_fails(tmp_path, capsys):
    path = calib_file(tmp_path / "c.raw")
    base = [a if a != "v(rst_n)" else "v(err)" for a in BASE]   # ERR stays low: no rising edge
    rc, fig, err = run(capsys, path, base=base)
    assert rc != 0 and fig == {} and "no reset release" in err


def test_vdd_and_code_from_environment(tmp_path, capsys, monkeypatch):
    path = calib_file(tmp_path / "c.raw", code=(1, 1))
    base = BASE[2:]
    rc, fig, err = run(capsys, path, base=base, code=None)
    assert rc != 0 and fig == {} and "SIGNOFF_CORNER_CODE" in err
    monkeypatch.setenv("SIGNOFF_CORNER_CODE", "3")
    rc, fig, err = run(capsys, path, base=base, code=None)
    assert rc != 0 and fig == {} and "SIGNOFF_VDD" in err
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    rc, fig, _ = run(capsys, path, base=base, code=None)
    assert rc == 0 and fig["code_ok"] == 1


def test_run_ending_before_tstop_fails(tmp_path, capsys):
    path = calib_file(tmp_path / "c.raw")                 # the run ends at 2 ms
    rc, fig, _ = run(capsys, path, "--tstop", "2m")
    assert rc == 0 and fig["code_ok"] == 1
    rc, fig, err = run(capsys, path, "--tstop", "2.5m")
    assert rc != 0 and fig == {} and "before --tstop" in err


def test_missing_vector_fails(tmp_path, capsys):
    path = calib_file(tmp_path / "c.raw")
    base = [a if a != "v(err)" else "v(error)" for a in BASE]
    rc, fig, err = run(capsys, path, base=base)
    assert rc != 0 and fig == {} and "no vector 'v(error)'" in err


def cli(tmp_path, raw):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER_CODE="1", SIGNOFF_VDD="1.2", SIGNOFF_VREF="1.0")
    args = [a for a in BASE[2:] if a not in ("--vcell", "1.0")] + ["--ia", "-i(vsens)", "--il", "i(vlref)"]
    return subprocess.run([sys.executable, "tools/timing.py", "--raw", raw, *args],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def test_command_line(tmp_path):
    calib_file(tmp_path / "calib.raw")
    run = cli(tmp_path, "calib.raw")
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names == ["code_ok", "done_end", "err_end", "code_end", "t_done_ms", "pattern_ok", "ln_r"]


@pytest.mark.parametrize("damage", ["truncated", "garbled"])
def test_command_line_refuses_damaged_file(tmp_path, damage):
    data = calib_file(tmp_path / "c.raw").read_bytes()
    if damage == "truncated":
        data = data[:len(data) - 3000]
    else:
        data = data.replace(b"\tv(stb)\tvoltage", b"\tv(stb)", 1)
    (tmp_path / "calib.raw").write_bytes(data)
    run = cli(tmp_path, "calib.raw")
    assert run.returncode != 0
    assert run.stdout == ""
    assert "timing.py: error:" in run.stderr


def test_currents_read_before_the_strobe_edge(tmp_path, capsys):
    # an ammeter in a supply line carries the strobe edge's displacement current: here I_A swings negative at the
    # strobe itself and is flat otherwise; read 1 us before the crossing it is the steady current
    spike = lambda t: I_INF * (1 - 3 * (np.abs(t - T_S) < 0.1 * US))  # noqa: E731
    path = calib_file(tmp_path / "c.raw", ia=spike)
    rc, fig, err = run(capsys, path, *CURRENTS)
    assert rc != 0 and fig == {} and "positive" in err
    rc, fig, err = run(capsys, path, *CURRENTS, "--read-before", "1u")
    assert rc == 0, err
    assert fig["ln_r"] == pytest.approx(math.log(I_INF / I_L), abs=1e-6)
    assert "settle_excess" not in fig and fig["pattern_ok"] == 1
    rc, fig, err = run(capsys, path, *CURRENTS, "--read-before=-1u")
    assert rc != 0 and fig == {}
