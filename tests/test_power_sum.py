"""tools/power_sum.py: the power bench's sum of its two transistor-level parts.

The three logs in tests/cases/power_sum/ are hand-written in the shape of ngspice's output (round figures, not a
simulation). Each test changes one thing in them: a figure removed, a figure that is not a number, part (b) released
or enabled at another time, a standby window that has not settled, a timer rail that still moves, another latched
code. Two more logs stand in for the gated part: power_seq_gated_rail_decaying.log (the rail decays at a steady slope
while the window's two halves read the same current) and power_seq_gated_rail_missing.log (the deck's output before
it read the rail at its window's start and middle).
"""

import subprocess
import sys
from pathlib import Path

import pytest

from tools import power_sum

CASES = Path(__file__).parent / "cases" / "power_sum"
ROOT = Path(__file__).parent.parent


def logs():
    return {p: (CASES / f"power_{p}.log").read_text() for p in power_sum.PARTS}


def figures(lines):
    out = {}
    for line in lines:
        if line.startswith("note:"):
            continue
        k, v = line.split(" = ")
        out[k] = float(v)
    return out


def test_known_answer():
    f = figures(power_sum.power_sum(logs(), code=1))
    # i_cal_seq = (Q0 + I_count (t_done - t_w0)) / (t_done - t_rst)
    #           = (10 pC + 100 nA x (1795.003 - 92.5) us) / (1795.003 - 15.0025) us = 0.10126 uA
    i_cal_seq = (10e-12 + 100e-9 * (1795.003 - 92.5) * 1e-6) / ((1795.003 - 15.0025) * 1e-6) * 1e6
    assert i_cal_seq == pytest.approx(0.101264, abs=1e-6)
    assert f["i_cal_seq_ua"] == pytest.approx(i_cal_seq, rel=1e-5)
    assert f["i_cal_macro_ua"] == 2.5
    assert f["i_cal_avg_ua"] == pytest.approx(2.5 + i_cal_seq, rel=1e-5)
    assert f["i_standby_macro_na"] == 3.0
    assert f["i_standby_seq_na"] == 2.0
    assert f["i_standby_na"] == pytest.approx(5.0)
    assert f["i_vref_gated_na"] == pytest.approx(0.2)
    assert f["t_done_ms"] == pytest.approx(1.7800005, rel=1e-6)
    # the rail: 0.10005, 0.10002, 0.1 V over 40 us; the steeper half moves 0.03 mV in 20 us:
    # 1.2 pF x 0.03 mV / 20 us = 0.0018 nA
    assert f["vddt_end_v"] == pytest.approx(0.1)
    assert f["vddt_move_mv"] == pytest.approx(-0.05, rel=1e-6)
    assert f["i_vddt_move_na"] == pytest.approx(1.2e-12 * 0.03e-3 / 20e-6 * 1e9, rel=1e-4)
    assert f["cpu_macro_s"] == 812.5 and f["cpu_seq_cal_s"] == 400.25 and f["cpu_seq_gated_s"] == 30.5


def test_command_line_known_answer(tmp_path):
    for p, text in logs().items():
        (tmp_path / f"power_{p}.log").write_text(text)
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "power_sum.py"), str(tmp_path), "--code", "1"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout.splitlines())
    assert f["i_standby_na"] == pytest.approx(5.0)


@pytest.mark.parametrize("part,key", [
    ("macro", "i_cal_macro_ua"), ("macro", "i_standby_macro_na"), ("macro", "i_sb_last_na"),
    ("macro", "t_done_us"), ("seq_cal", "i_count_na"), ("seq_cal", "seq_ok"), ("seq_gated", "i_seq_gated_na"),
    ("seq_gated", "i_first_na"), ("seq_gated", "vddt_start_v"), ("seq_gated", "vddt_mid_v"),
    ("seq_gated", "vddt_end_v"), ("seq_gated", "t_win_us"),
])
def test_missing_key(part, key):
    d = logs()
    d[part] = "\n".join(l for l in d[part].splitlines() if not l.startswith(key + " = "))
    with pytest.raises(power_sum.SumError, match=f"{part}.{key} not printed"):
        power_sum.power_sum(d, code=1)


def test_missing_log(tmp_path):
    for p, text in logs().items():
        if p != "seq_gated":
            (tmp_path / f"power_{p}.log").write_text(text)
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "power_sum.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "power_seq_gated.log" in r.stderr
    assert "i_standby_na" not in r.stdout


@pytest.mark.parametrize("value", ["nan", "-inf", "1.2.3", "fail"])
def test_unparsed_value(value):
    d = logs()
    d["seq_gated"] = d["seq_gated"].replace("i_seq_gated_na = 2.000000e+00", f"i_seq_gated_na = {value}")
    with pytest.raises(power_sum.SumError, match="i_seq_gated_na"):
        power_sum.power_sum(d, code=1)


# Each case changes one printed figure of one part and must be refused, with the reason named:
# reset released 0.0225 us apart; EN half a clock period apart (the parts' clocks in opposite phases); the gated
# sequencer's last cycles 10 % below its first (still decaying); part (a)'s standby 0.09 nA down over its window.
@pytest.mark.parametrize("part, old, new, reason", [
    ("seq_cal", "t_rst_us = 1.500250e+01", "t_rst_us = 1.502500e+01", "different times"),
    ("seq_cal", "t_en_us = 5.000500e+01", "t_en_us = 4.500500e+01", "different times"),
    ("seq_gated", "i_last_na = 2.000000e+00", "i_last_na = 1.800000e+00", "seq_gated has not settled"),
    ("macro", "i_sb_last_na = 2.990000e+00", "i_sb_last_na = 2.900000e+00", "macro has not settled"),
])
def test_unequal_or_unsettled_parts(part, old, new, reason):
    d = logs()
    assert old in d[part]
    d[part] = d[part].replace(old, new)
    with pytest.raises(power_sum.SumError, match=reason):
        power_sum.power_sum(d, code=1)


def test_settled_within_floor():
    # 0.05 nA apart on a 2 nA part: at the 0.05 nA floor, which stands in for 2 % of 2 nA (0.04): settled
    d = logs()
    d["seq_gated"] = d["seq_gated"].replace("i_last_na = 2.000000e+00", "i_last_na = 2.050000e+00")
    power_sum.power_sum(d, code=1)


def test_wrong_code_or_sequence():
    with pytest.raises(power_sum.SumError, match="latched code 1"):
        power_sum.power_sum(logs(), code=3)
    d = logs()
    d["seq_gated"] = d["seq_gated"].replace("seq_ok = 1.000000e+00", "seq_ok = 0.000000e+00")
    with pytest.raises(power_sum.SumError, match="seq_ok"):
        power_sum.power_sum(d, code=1)


# ---- The timer rail of the gated part (VDDT behind the header): C_VDDT x dV/dt against the settling tolerance ----

def gated_with_rail(v0, v1, v2, figure="2.000000e+00", t_win="4.000000e+01"):
    d = logs()
    g = d["seq_gated"]
    for key, value in (("vddt_start_v", v0), ("vddt_mid_v", v1), ("vddt_end_v", v2), ("i_seq_gated_na", figure),
                       ("i_first_na", figure), ("i_last_na", figure), ("t_win_us", t_win)):
        g = "\n".join(f"{key} = {value}" if l.startswith(key + " = ") else l for l in g.splitlines())
    d["seq_gated"] = g
    return d


def test_rail_decaying_case_fails():
    # the R19 case: the rail still falls 5 mV a half window; the current's halves agree, the rail's check refuses it
    d = logs()
    d["seq_gated"] = (CASES / "power_seq_gated_rail_decaying.log").read_text()
    power_sum.settled("seq_gated", 2.01, 2.005, 2.0)  # the current's own check passes it
    with pytest.raises(power_sum.SumError, match=r"VDDT has not settled.*0\.3 nA, more than 0\.05 nA"):
        power_sum.power_sum(d, code=1)


def test_rail_missing_figures_fail(tmp_path):
    # the deck's output before the rail was read at the window's start: the sum is refused, not given without it
    d = logs()
    d["seq_gated"] = (CASES / "power_seq_gated_rail_missing.log").read_text()
    with pytest.raises(power_sum.SumError, match="seq_gated.vddt_start_v not printed"):
        power_sum.power_sum(d, code=1)
    for p, text in d.items():
        (tmp_path / f"power_{p}.log").write_text(text)
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "power_sum.py"), str(tmp_path), "--code", "1"],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "vddt_start_v not printed" in r.stderr
    assert "i_standby_na" not in r.stdout


@pytest.mark.parametrize("v0, v1, v2, figure, bound_na", [
    # settled at the floor: 0.8 mV in the steeper half, 1.2 pF x 0.8 mV / 20 us = 0.048 nA <= 0.05 nA
    ("3.008000e-01", "3.000000e-01", "3.000000e-01", "2.000000e+00", 0.048),
    # a rail that has stopped: 1 uV a half
    ("2.500010e-01", "2.500000e-01", "2.499990e-01", "2.000000e+00", 6e-5),
    # a 9 nA part: the tolerance is 2 % of it, 0.18 nA; 2.9 mV a half gives 0.174 nA
    ("1.029000e-01", "1.000000e-01", "1.000000e-01", "9.000000e+00", 0.174),
])
def test_rail_settled_passes(v0, v1, v2, figure, bound_na):
    f = figures(power_sum.power_sum(gated_with_rail(v0, v1, v2, figure), code=1))
    assert f["i_vddt_move_na"] == pytest.approx(bound_na, rel=1e-3)


@pytest.mark.parametrize("v0, v1, v2, figure", [
    # just over the floor: 0.9 mV in a half, 0.054 nA
    ("3.009000e-01", "3.000000e-01", "3.000000e-01", "2.000000e+00"),
    # a rail still rising (recovering) by 2 mV in its second half
    ("1.000000e-01", "1.000000e-01", "1.020000e-01", "2.000000e+00"),
    # down 3 mV and back up 3 mV: no net move over the window, but it still moves
    ("1.000000e-01", "9.700000e-02", "1.000000e-01", "2.000000e+00"),
    # a 9 nA part: 3.1 mV a half gives 0.186 nA, over 2 % of 9 nA
    ("1.031000e-01", "1.000000e-01", "1.000000e-01", "9.000000e+00"),
])
def test_rail_moving_fails(v0, v1, v2, figure):
    with pytest.raises(power_sum.SumError, match="VDDT has not settled"):
        power_sum.power_sum(gated_with_rail(v0, v1, v2, figure), code=1)


@pytest.mark.parametrize("t_win", ["0.000000e+00", "-4.000000e+01"])
def test_rail_window_without_length_fails(t_win):
    with pytest.raises(power_sum.SumError, match="no length"):
        power_sum.power_sum(gated_with_rail("1.0e-01", "1.0e-01", "1.0e-01", t_win=t_win), code=1)


@pytest.mark.parametrize("value", ["nan", "inf", "0.1V", "fail"])
def test_rail_unparsed_value_fails(value):
    d = logs()
    d["seq_gated"] = d["seq_gated"].replace("vddt_mid_v = 1.000200e-01", f"vddt_mid_v = {value}")
    with pytest.raises(power_sum.SumError, match="vddt_mid_v"):
        power_sum.power_sum(d, code=1)
