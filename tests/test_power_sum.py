"""tools/power_sum.py: the power bench's sum of its two transistor-level parts.

The three logs in tests/cases/power_sum/ are hand-written in the shape of ngspice's output (round figures, not a
simulation). Each test changes one thing in them: a figure removed, a figure that is not a number, part (b) released
or enabled at another time, a standby window that has not settled, another latched code.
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
    ("seq_gated", "i_first_na"),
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
