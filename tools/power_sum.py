#!/usr/bin/env python3
"""TEMVIS supply current: the sum of the power bench's two transistor-level parts (rows calibration_current and
standby_current).

    python3 tools/power_sum.py DIR [--code N]

DIR holds the three ngspice logs that mk/power.mk writes: power_macro.log (part (a), the macro with its sequencer as
RTL), power_seq_cal.log and power_seq_gated.log (part (b), the routed sequencer on transistors). --code is the corner's
expected code (signoff's SIGNOFF_CORNER_CODE; none: not checked).

    i_cal_seq  = (Q(RST_N to the counting window) + I_count x (t_done - window start)) / (t_done - t_rst)
    i_cal_avg  = i_cal_macro + i_cal_seq                         (uA)
    i_standby  = i_standby_macro + i_seq_gated                   (nA)

Exits non-zero, with the reason on stderr, when a log is missing, a figure is not printed or not a number, part (a)
latched another code or an error, a sequencer run's sequence went wrong (seq_ok), the parts release reset or raise EN
at different times (RST_N within 0.01 us, EN within 2.5 us: a quarter period), a standby part has not settled (the
average of its window's first and last parts differ by more than SETTLE_REL of the figure, or SETTLE_ABS_NA if
larger), or the gated part's timer rail VDDT still moves: C_VDDT times its steeper half-window slope, the most by which
the rail's movement can shift the gated current from its settled value, exceeds that same tolerance. Prints the
figures as "name = value" lines, and the notes that say what they are.
"""
import argparse
import math
import os
import re
import sys

PARTS = ("macro", "seq_cal", "seq_gated")
# A standby part is settled when its window's first and last parts agree within 2 % of the figure, or 0.05 nA where
# that is larger (a tenth of one always-on flip-flop's leakage at tt, 27 C).
SETTLE_REL = 0.02
SETTLE_ABS_NA = 0.05
# The timer rail VDDT of the gated part (behind the PMOS header, off while SLEEP = 1) has settled when its movement over
# the window cannot shift the gated current by more than the tolerance above. Why C dV/dt bounds that shift: at the
# rail, I_hdr(V) = I_tmr(V) + C dV/dt (the header's current feeds the unpowered timer's leakage and charges the rail's
# capacitance C). Settled, I_hdr(Vs) = I_tmr(Vs). Near Vs, with g_h = dI_hdr/dV < 0 (less drain-source voltage across
# the header as the rail rises) and g_t = dI_tmr/dV > 0 (the timer's leakage grows with its supply),
#     I_hdr(V) - I_hdr(Vs) = g_h (V - Vs)  and  (g_t - g_h)(V - Vs) = -C dV/dt,
# so the VDD current is off its settled value by  C dV/dt x |g_h| / (g_t + |g_h|),  at most C |dV/dt| (all of the
# rail's displacement current when the header's dependence on VDDT dominates, less when the timer's does; the
# always-on cells at the timer's outputs add to g_h, and the header's few fF from the rail to VDD add their own
# displacement current, both small beside the timer's g_t and the rail's C). The bound takes no g from the run and is
# loose where the header's current hardly depends on VDDT: at tt, 27 C a window whose rail still fell 5 mV/us (C dV/dt
# about 5 nA) read within 0.4 % of the settled current (benches/power_seq_gated.sp), so a window passes only where the
# rail has all but stopped. A rail
# decaying at a steady slope shifts the window's first and last parts alike, so the check above cannot see it; this
# one takes the steeper of the window's two halves (VDDT at its start, middle and end): C_VDDT x |dV| / (t_win / 2).
# C_VDDT: the bench's 50 fF of rail (cw_vddt) and the timer cells' own capacitance on their supply pin, which an AC
# run of the routed netlist (tt, 27 C, VDDT held by a source, 100 kHz) read as 0.24 pF at 20 mV, 0.37 pF at 0.1 V,
# 0.86 pF at 0.2 V and 1.11 pF at 1.2 V: 1.2 pF, its largest (so the check errs towards failing). At the tolerance's
# 0.05 nA floor that is 0.83 mV over a 20 us half window; at 2 % of 9 nA, 3.0 mV.
C_VDDT_PF = 1.2
T_RST_TOL_US = 0.01
T_EN_TOL_US = 2.5

LINE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")
CPU = re.compile(r"^Total analysis time(?: \(seconds\))? = (\S+)\s*$")


class SumError(Exception):
    """A reason why the sum cannot be given."""


def parse_log(text):
    """Every 'name = value' line of an ngspice log: {name: value as text}, the last one of a name; and the analysis
    CPU time as text (None if not printed)."""
    values, cpu = {}, None
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m:
            values[m.group(1)] = m.group(2)
        m = CPU.match(line.strip())
        if m:
            cpu = m.group(1)
    return values, cpu


def number(values, part, key):
    if key not in values:
        raise SumError(f"{part}.{key} not printed")
    text = values[key]
    try:
        x = float(text)
    except ValueError:
        raise SumError(f"{part}.{key} = {text} is not a number") from None
    if not math.isfinite(x):
        raise SumError(f"{part}.{key} = {text} is not a finite number")
    return x


def settled(part, first, last, figure):
    tol = max(SETTLE_REL * abs(figure), SETTLE_ABS_NA)
    if abs(last - first) > tol:
        raise SumError(f"part {part} has not settled: its window's first and last parts read {first:.6g} and "
                       f"{last:.6g} nA (more than {tol:.3g} nA apart)")


def rail_settled(v0, v1, v2, t_win_us, figure):
    """VDDT at the gated window's start, middle and end (V), the window's length (us), the gated part's figure (nA).
    Returns the bound on the current's shift (nA); raises SumError when it exceeds the settling tolerance."""
    if not t_win_us > 0:
        raise SumError(f"seq_gated.t_win_us = {t_win_us:g}: the gated window has no length")
    dv = max(abs(v1 - v0), abs(v2 - v1))
    bound = C_VDDT_PF * 1e-12 * dv / (0.5 * t_win_us * 1e-6) * 1e9
    tol = max(SETTLE_REL * abs(figure), SETTLE_ABS_NA)
    if bound > tol:
        raise SumError(f"part seq_gated: the timer rail VDDT has not settled: it reads {v0:.6g}, {v1:.6g}, {v2:.6g} V "
                       f"at its window's start, middle and end ({t_win_us:g} us), {dv * 1e3:.3g} mV over a half: "
                       f"{C_VDDT_PF:g} pF x dV/dt = {bound:.3g} nA, more than {tol:.3g} nA")
    return bound


def power_sum(logs, code=None):
    """logs: {part: log text}. Returns the printed lines (list of str); raises SumError."""
    vals, cpu = {}, {}
    for p in PARTS:
        if p not in logs:
            raise SumError(f"no log of part {p}")
        vals[p], cpu[p] = parse_log(logs[p])
    a, c, g = vals["macro"], vals["seq_cal"], vals["seq_gated"]

    icm = number(a, "macro", "i_cal_macro_ua")
    ism = number(a, "macro", "i_standby_macro_na")
    ism1 = number(a, "macro", "i_sb_first_na")
    ism2 = number(a, "macro", "i_sb_last_na")
    irg = number(a, "macro", "i_vref_gated_na")
    tr = number(a, "macro", "t_rst_us")
    te = number(a, "macro", "t_en_us")
    td = number(a, "macro", "t_done_us")
    ce = number(a, "macro", "code_end")
    ee = number(a, "macro", "err_end")
    w0 = number(c, "seq_cal", "t_w0_us")
    q0 = number(c, "seq_cal", "q_start_pc")
    ic = number(c, "seq_cal", "i_count_na")
    ok1 = number(c, "seq_cal", "seq_ok")
    tr_b = number(c, "seq_cal", "t_rst_us")
    te_b = number(c, "seq_cal", "t_en_us")
    ig = number(g, "seq_gated", "i_seq_gated_na")
    ig1 = number(g, "seq_gated", "i_first_na")
    ig2 = number(g, "seq_gated", "i_last_na")
    ok2 = number(g, "seq_gated", "seq_ok")
    vt0 = number(g, "seq_gated", "vddt_start_v")
    vt1 = number(g, "seq_gated", "vddt_mid_v")
    vt2 = number(g, "seq_gated", "vddt_end_v")
    twin = number(g, "seq_gated", "t_win_us")

    if code is not None and (ce != code or ee != 0):
        raise SumError(f"part (a) latched code {ce:g}, err {ee:g}: its sequence went wrong")
    if ok1 != 1 or ok2 != 1:
        raise SumError(f"a sequencer run on transistors went wrong (seq_ok {ok1:g}, {ok2:g})")
    if abs(tr_b - tr) > T_RST_TOL_US or abs(te_b - te) > T_EN_TOL_US:
        raise SumError(f"parts (a) and (b) release reset ({tr:g}, {tr_b:g} us) or raise EN ({te:g}, {te_b:g} us) "
                       "at different times")
    if not (tr < w0 < td):
        raise SumError(f"part (b)'s counting window starts at {w0:g} us, outside reset release ({tr:g} us) to "
                       f"DONE ({td:g} us)")
    settled("macro", ism1, ism2, ism)
    settled("seq_gated", ig1, ig2, ig)
    i_rail = rail_settled(vt0, vt1, vt2, twin, ig)

    ics = (q0 * 1e-12 + ic * 1e-9 * (td - w0) * 1e-6) / ((td - tr) * 1e-6) * 1e6
    out = [
        "note: i_cal_avg_ua and i_standby_na are each the sum of two transistor-level runs: (a) the macro with its "
        "sequencer as RTL, (b) the sequencer routed by the stock flow, kit cells on transistors",
        "note: part (b) of i_cal_avg_ua is four counting cycles scaled to the calibration; part (b) of i_standby_na "
        "is gated by the VREF-missing path",
        "note: i_vddt_move_na bounds how far the timer rail's movement over the gated window (vddt_move_mv, start to "
        "end; the bound takes the steeper half) can shift i_standby_seq_na from its settled value: C_VDDT x dV/dt",
        f"i_cal_macro_ua = {icm:.6g}",
        f"i_cal_seq_ua = {ics:.6g}",
        f"i_standby_macro_na = {ism:.6g}",
        f"i_standby_seq_na = {ig:.6g}",
        f"i_cal_avg_ua = {icm + ics:.6g}",
        f"i_standby_na = {ism + ig:.6g}",
        f"i_vref_gated_na = {irg:.6g}",
        f"t_done_ms = {(td - tr) / 1000:.6g}",
        f"vddt_end_v = {vt2:.6g}",
        f"vddt_move_mv = {(vt2 - vt0) * 1e3:.6g}",
        f"i_vddt_move_na = {i_rail:.6g}",
    ]
    for p in PARTS:
        if cpu[p] is not None:
            out.append(f"cpu_{p}_s = {cpu[p]}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("dir", help="folder with power_macro.log, power_seq_cal.log, power_seq_gated.log")
    ap.add_argument("--code", default=os.environ.get("SIGNOFF_CORNER_CODE", ""),
                    help="expected code of part (a) (default: $SIGNOFF_CORNER_CODE; empty: not checked)")
    args = ap.parse_args(argv)
    try:
        code = None
        if args.code != "":
            try:
                code = float(args.code)
            except ValueError:
                raise SumError(f"corner code {args.code!r} is not a number") from None
        logs = {}
        for p in PARTS:
            path = os.path.join(args.dir, f"power_{p}.log")
            try:
                with open(path) as f:
                    logs[p] = f.read()
            except OSError as e:
                raise SumError(f"cannot read {path}: {e.strerror}") from None
        lines = power_sum(logs, code)
    except SumError as e:
        print(f"power-sum: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
