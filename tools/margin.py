#!/usr/bin/env python3
"""Decision margin of the two current comparisons, from the margin bench's transient.

    python3 tools/margin.py --raw margin.raw --at T \\
        --copy-lo VEC --sink-lo VEC --copy-hi VEC --sink-hi VEC [--code N]

Each of the two mirrored copies of the array current I_A meets its threshold sink: the LO sink
carries 0.5 I_L, the HI sink 2 I_L (I_L the reference current). At time T (interpolated):

    ratio_lo = I_copy_lo / I_sink_lo        above 1: the LO comparator reads 1
    ratio_hi = I_copy_hi / I_sink_hi        above 1: the HI comparator reads 1

The corner's code {hi, lo} (--code, else $SIGNOFF_CORNER_CODE: slow 0, typical 1, fast 3) tells
which side each ratio must lie on:

    margin_lo = ratio_lo if lo is 1, else 1 / ratio_lo      (same for hi)
    margin_min = min(margin_lo, margin_hi)                  below 1: a wrong decision
    ln_r_lo = ln(I_copy_lo / (2 I_sink_lo))                 ln(I_A / I_L) through the LO pair
    ln_r_hi = ln(2 I_copy_hi / I_sink_hi)                   ln(I_A / I_L) through the HI pair

A vector name may start with '-' to negate it (ngspice gives a source's current flowing into its
+ node): --copy-lo=-i(vcopylo), or --copy-lo -i(vcopylo). After the sign every current must be
positive, and the HI sink must carry more than the LO sink (nominally 4 times): a current of the
wrong sign or sinks given in swapped order stop the script. A relative --raw counts from
$SIGNOFF_DIR when set. Figures go to stdout as `name = number`; anything that cannot be measured
exits non-zero with a message on stderr and prints no figure.
"""

from __future__ import annotations

import argparse
import math
import sys

try:
    from . import rawfile
except ImportError:  # run as a script: tools/ is on the path
    import rawfile

PROG = "margin.py"
VECTOR_OPTIONS = {"--copy-lo", "--sink-lo", "--copy-hi", "--sink-hi"}


def measure(tran: rawfile.Transient, at: float, vectors: dict[str, str], code: int) -> list[tuple[str, float]]:
    """The figures at time `at`; RawFileError when they cannot be had."""
    tran.require_time(at, "--at")
    current = {}
    for key, spec in vectors.items():
        value = tran.value_at(spec, at, "--at")
        if not value > 0:
            raise rawfile.RawFileError(
                f"{key} {spec} reads {value:.6g} A at {at:.6g} s; after its sign it must be positive"
                " (a swapped sign? prefix '-' to negate a source's current)")
        current[key] = value
    if not current["sink_hi"] > current["sink_lo"]:
        raise rawfile.RawFileError(
            f"the HI sink ({vectors['sink_hi']}, {current['sink_hi']:.6g} A) carries no more than the"
            f" LO sink ({vectors['sink_lo']}, {current['sink_lo']:.6g} A); it should carry 4 times as"
            " much (sinks given in swapped order?)")
    hi_expected = (code >> 1) & 1
    lo_expected = code & 1
    ratio_lo = current["copy_lo"] / current["sink_lo"]
    ratio_hi = current["copy_hi"] / current["sink_hi"]
    margin_lo = ratio_lo if lo_expected else 1.0 / ratio_lo
    margin_hi = ratio_hi if hi_expected else 1.0 / ratio_hi
    ln_r_lo = math.log(current["copy_lo"] / (2.0 * current["sink_lo"]))
    ln_r_hi = math.log(2.0 * current["copy_hi"] / current["sink_hi"])
    for key in ("copy_lo", "sink_lo", "copy_hi", "sink_hi"):
        print(f"{PROG}: {key} {vectors[key]}: {current[key]:.6g} A at {at:.6g} s", file=sys.stderr)
    return [("margin_min", min(margin_lo, margin_hi)), ("margin_lo", margin_lo), ("margin_hi", margin_hi),
            ("ln_r_lo", ln_r_lo), ("ln_r_hi", ln_r_hi)]


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog=PROG, description=__doc__.split("\n\n")[0],
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--raw", required=True, help="ngspice raw file (relative: from $SIGNOFF_DIR)")
    parser.add_argument("--at", required=True, help="time of the reading, s (SPICE suffixes allowed)")
    parser.add_argument("--copy-lo", required=True, help="current of the copy compared with the LO sink")
    parser.add_argument("--sink-lo", required=True, help="current of the LO sink (0.5 I_L)")
    parser.add_argument("--copy-hi", required=True, help="current of the copy compared with the HI sink")
    parser.add_argument("--sink-hi", required=True, help="current of the HI sink (2 I_L)")
    parser.add_argument("--code", help="corner code 0, 1 or 3 (default $SIGNOFF_CORNER_CODE)")
    args = parser.parse_args(rawfile.join_negative_values(argv, VECTOR_OPTIONS))
    try:
        code, _, _ = rawfile.corner_bits(args.code)
        at = rawfile.parse_number(args.at, "--at")
        tran = rawfile.read_transient(rawfile.resolve_raw_path(args.raw))
        figures = measure(tran, at, {"copy_lo": args.copy_lo, "sink_lo": args.sink_lo,
                                     "copy_hi": args.copy_hi, "sink_hi": args.sink_hi}, code)
        rawfile.print_figures(figures)
    except rawfile.RawFileError as err:
        return rawfile.fail(PROG, str(err))
    return 0


if __name__ == "__main__":
    sys.exit(main())
