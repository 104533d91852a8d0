#!/usr/bin/env python3
"""Settling of the mirror's copies at the first strobe, from the settle bench's transient.

    python3 tools/settle.py --raw settle.raw --at T --tstop T_END --stretch W --tol TOL \\
        --copy-lo VEC --copy-hi VEC --vs VEC --vddc VEC \\
        [--free-vs VEC --free-vddc VEC] [--temp C]

The run holds each copy's drain at a fixed voltage (the margin bench's held sensor), and goes on
past the strobe time T until the copies have settled; its last point, T_END, gives the settled
currents. A vector name may start with '-' to negate it, as in margin.py.

  settle_excess   max over the two copies of |I(T) / I(T_END) - 1|: how far each copy's current
                  still lies from its settled value at the strobe. Printed only when the run has
                  settled: each copy's current moves by at most TOL of its end value over the run's
                  last stretch, T_END - W to T_END (max less min over the stretch). A run that has not
                  settled prints no settle_excess (stderr says by how much it moved), so a row that
                  reads it fails.
  settle_drift    the larger of the two copies' moves over the last stretch, as a fraction of the end
                  value: the figure the settled test compares with TOL.

With --free-vs and --free-vddc, the diode's V_SG = VS - VDDC of a second sensor whose sense nodes
are free (released as in the calibration, so that their own swing after release couples into VDDC):

  settle_excess_free   |exp(k (V_SG(T) - V_SG(T_END))) - 1|, the excess of a copy held at a fixed
                  drain with the free sensor's V_SG at the strobe, against its settled V_SG. k is
                  the copies' own d ln I / d V_SG, measured on the held sensor between T and T_END,
                  k = ln(I_sum(T) / I_sum(T_END)) / (V_SG(T) - V_SG(T_END)) with I_sum the two copies'
                  currents together, when the held V_SG moves by at least 50 uV over that time; else
                  (a held sensor settled before the strobe) k = q / kT at the run's temperature
                  (--temp, else $SIGNOFF_TEMP). q / kT is the steepest slope a MOS transistor's current
                  can have (weak inversion with n = 1), so k never exceeds it: a measured k above it is
                  replaced by it. Printed only when k (V_SG's max less min over the last stretch) is at
                  most TOL.
  settle_drift_free    that k times V_SG's move over the last stretch.

stderr gives each copy's currents, V_SG at T and T_END, k and its n = (q / kT) / k, and the decay
time of the held copies' excess between T and the start of the last stretch (an estimate, for
choosing the run's length; no figure depends on it).

The script exits non-zero, printing no figure, when the raw file is missing, cut short or garbled,
lacks a named vector, ends before --tstop, when the last stretch does not lie after T, or when a
copy's current is not positive after its sign. A relative --raw counts from $SIGNOFF_DIR.
"""

from __future__ import annotations

import argparse
import math
import sys

import numpy as np

try:
    from . import rawfile
except ImportError:  # run as a script: tools/ is on the path
    import rawfile

RawFileError = rawfile.RawFileError
PROG = "settle.py"
VECTOR_OPTIONS = {"--copy-lo", "--copy-hi", "--vs", "--vddc", "--free-vs", "--free-vddc"}
Q_OVER_K = 1.602176634e-19 / 1.380649e-23   # q / k, K per volt
KELVIN = 273.15
MIN_HELD_SWING = 50e-6                       # V: the held V_SG's move from T to T_END that k is measured over


def note(message: str) -> None:
    print(f"{PROG}: {message}", file=sys.stderr)


def stretch_span(tran: rawfile.Transient, y: np.ndarray, t0: float) -> float:
    """max less min of y from t0 (interpolated) to the run's end."""
    t = tran.time
    inside = y[t > t0]
    values = np.concatenate(([np.interp(t0, t, y)], inside))
    return float(values.max() - values.min())


def measure(tran: rawfile.Transient, args, at: float, stretch: float, tol: float) -> list[tuple[str, float]]:
    if (args.free_vs is None) != (args.free_vddc is None):
        raise RawFileError("--free-vs and --free-vddc go together")
    t_end = tran.t_end
    t0 = t_end - stretch
    if not t0 > at:
        raise RawFileError(f"the last stretch, {t0:.6g} to {t_end:.6g} s, does not lie after the strobe time"
                           f" {at:.6g} s: the run is too short for --stretch {stretch:.6g} s")
    tran.require_time(at, "--at")
    copies = {}
    for key in ("copy_lo", "copy_hi"):
        spec = getattr(args, key)
        y = tran.signed(spec)
        i_at, i_end = tran.value_at(y, at, "--at"), float(y[-1])
        for when, value in (("at the strobe", i_at), ("at the run's end", i_end)):
            if not value > 0:
                raise RawFileError(f"--{key.replace('_', '-')} {spec} reads {value:.6g} A {when}; after its sign"
                                   " it must be positive (a swapped sign? prefix '-' to negate)")
        copies[key] = (y, i_at, i_end)
    vs, vddc = tran.signed(args.vs), tran.signed(args.vddc)
    vsg = vs - vddc

    figures: list[tuple[str, float]] = []
    excess, drift = [], []
    for key, (y, i_at, i_end) in copies.items():
        excess.append(abs(i_at / i_end - 1.0))
        drift.append(stretch_span(tran, y, t0) / i_end)
        note(f"{key} {getattr(args, key)}: {i_at:.6g} A at {at:.6g} s, {i_end:.6g} A at the end {t_end:.6g} s"
             f" (excess {i_at / i_end - 1.0:+.4e}); moves {drift[-1]:.3e} of it over the last {stretch:.3g} s")
    settled = max(drift) <= tol
    if settled:
        figures.append(("settle_excess", max(excess)))
    else:
        note(f"not settled: a copy's current moves {max(drift):.3e} of its end value over the last {stretch:.3g} s,"
             f" more than --tol {tol:.3g}; settle_excess not printed (a longer run is needed)")
    figures.append(("settle_drift", max(drift)))

    # Decay time of the held copies' excess (both copies together), an estimate for choosing the run's length
    i_sum = copies["copy_lo"][0] + copies["copy_hi"][0]
    e1 = tran.value_at(i_sum, at) / i_sum[-1] - 1.0
    e2 = tran.value_at(i_sum, t0) / i_sum[-1] - 1.0
    if e1 * e2 > 0 and abs(e2) < abs(e1):
        note(f"held copies' excess {e1:+.3e} at {at:.6g} s, {e2:+.3e} at {t0:.6g} s: decay time about"
             f" {(t0 - at) / math.log(e1 / e2) * 1e6:.4g} us")
    else:
        note(f"held copies' excess {e1:+.3e} at {at:.6g} s, {e2:+.3e} at {t0:.6g} s: no decay time (not a"
             " one-signed, shrinking approach)")

    if args.free_vs is None:
        return figures
    temp = rawfile.env_number(args.temp, "SIGNOFF_TEMP", "--temp")
    if not temp > -KELVIN:
        raise RawFileError(f"--temp {temp:g} C lies below absolute zero")
    k_max = Q_OVER_K / (temp + KELVIN)
    dv_held = tran.value_at(vsg, at) - float(vsg[-1])
    if abs(dv_held) >= MIN_HELD_SWING:
        k = math.log(tran.value_at(i_sum, at) / float(i_sum[-1])) / dv_held
        how = f"measured on the held copies over a V_SG move of {dv_held * 1e6:.1f} uV"
        if not 0 < k <= k_max:
            note(f"k {k:.4g} /V {how} lies outside 0 to q/kT = {k_max:.4g} /V: q/kT taken")
            k, how = k_max, "q/kT"
    else:
        k, how = k_max, f"q/kT (the held V_SG moves only {dv_held * 1e6:.2f} uV from the strobe to the end)"
    note(f"k = {k:.4g} /V ({how}), n = {k_max / k:.3f} at {temp:g} C")
    fvsg = tran.signed(args.free_vs) - tran.signed(args.free_vddc)
    dv_free = tran.value_at(fvsg, at) - float(fvsg[-1])
    drift_free = k * stretch_span(tran, fvsg, t0)
    note(f"free sensor: V_SG {tran.value_at(fvsg, at):.6f} V at {at:.6g} s, {float(fvsg[-1]):.6f} V at the end"
         f" ({dv_free * 1e6:+.1f} uV); held sensor: {tran.value_at(vsg, at):.6f} V, {float(vsg[-1]):.6f} V")
    if drift_free <= tol:
        figures.append(("settle_excess_free", abs(math.exp(k * dv_free) - 1.0)))
    else:
        note(f"free sensor not settled: k times V_SG's move over the last {stretch:.3g} s is {drift_free:.3e},"
             f" more than --tol {tol:.3g}; settle_excess_free not printed (a longer run is needed)")
    figures.append(("settle_drift_free", drift_free))
    return figures


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog=PROG, description=__doc__.split("\n\n")[0],
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--raw", required=True, help="ngspice raw file (relative: from $SIGNOFF_DIR)")
    parser.add_argument("--at", required=True, help="strobe time, s (SPICE suffixes allowed)")
    parser.add_argument("--tstop", required=True, help="the bench's stop time, s: the run must reach it")
    parser.add_argument("--stretch", required=True, help="length of the run's last stretch for the settled test, s")
    parser.add_argument("--tol", required=True,
                        help="largest move over the last stretch, as a fraction, that counts as settled")
    parser.add_argument("--copy-lo", required=True, help="current of the LO copy, held ('-' to negate)")
    parser.add_argument("--copy-hi", required=True, help="current of the HI copy, held ('-' to negate)")
    parser.add_argument("--vs", required=True, help="the held sensor's mirror source VS")
    parser.add_argument("--vddc", required=True, help="the held sensor's diode and gate node VDDC")
    parser.add_argument("--free-vs", help="the free sensor's VS")
    parser.add_argument("--free-vddc", help="the free sensor's VDDC")
    parser.add_argument("--temp", help="the run's temperature, C (default $SIGNOFF_TEMP); with --free-* only")
    args = parser.parse_args(rawfile.join_negative_values(argv, VECTOR_OPTIONS))
    try:
        at = rawfile.parse_number(args.at, "--at")
        tstop = rawfile.parse_number(args.tstop, "--tstop")
        stretch = rawfile.parse_number(args.stretch, "--stretch")
        tol = rawfile.parse_number(args.tol, "--tol")
        if not stretch > 0:
            raise RawFileError(f"--stretch must be positive, not {stretch:g}")
        if not 0 < tol < 0.01:
            raise RawFileError(f"--tol must lie between 0 and 0.01, not {tol:g}")
        tran = rawfile.read_transient(rawfile.resolve_raw_path(args.raw))
        tran.require_end(tstop)
        figures = measure(tran, args, at, stretch, tol)
        rawfile.print_figures(figures)
    except RawFileError as err:
        return rawfile.fail(PROG, str(err))
    return 0


if __name__ == "__main__":
    sys.exit(main())
