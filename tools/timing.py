#!/usr/bin/env python3
"""Calibration figures of the whole circuit, from the calib bench's transient.

    python3 tools/timing.py --raw calib.raw [--vdd V] [--code N] \\
        --rst VEC --done VEC --err VEC --code1 VEC --code0 VEC --stb VEC \\
        --cells REGEX [--vcell V] [--ncells 256] \\
        [--ia VEC --il VEC [--read-before 0]] [--tstop T]

Digital outputs are node voltages judged against vdd/2 (--vdd, else $SIGNOFF_VDD). A final level
closer to vdd/2 than 0.1 vdd counts as undecided, which fails code_ok.

  t_done_ms   from the first rising crossing of RST_N to the first rising crossing of DONE after
              it, in ms. Not printed when DONE never rises (a message says so on stderr).
  code_ok     1 when, at the last point of the run, DONE = 1, ERR = 0 and {CODE1, CODE0} equals
              the corner's code (--code, else $SIGNOFF_CORNER_CODE: slow 0, typical 1, fast 3);
              else 0, also for a run in which DONE never rises.
  done_end, err_end, code_end
              DONE, ERR and the code 2 CODE1 + CODE0 (0 to 3) read at the last point of the run, as
              0/1 levels: the figures of a run that must end in an error (VREF missing: ERR = 1,
              CODE = 01).
  pattern_ok  at the strobe, the first rising crossing of STB after reset release: 1 when every
              replica cell holds the written column checkerboard, Q high in even columns and low
              in odd ones, else 0. The cells are the vectors whose whole name matches REGEX (two
              groups: row, column), e.g. 'v\\(xcore\\.xarr\\.xc(\\d+)_(\\d+)\\.q\\)'; exactly --ncells
              (256) of them must match. Q counts as high above half the cells' supply, --vcell,
              else $SIGNOFF_VREF (the sensor and its replica array run on VREF), and low below.
  ln_r        with --ia and --il (currents, '-' to negate as in margin.py): ln(I_A / I_L) at the
              strobe, or --read-before ahead of it: an ammeter in a supply line also carries the
              displacement current that the strobe's edge couples into that node, so a bench that
              reads its currents from ammeters reads them just before the edge.
  The copies' settling at the strobe (settle_excess) is not read here: it is a figure of the settle
  bench (benches/settle.sp, tools/settle.py), against a settled value that its run simulates.

--tstop T: the time the bench's .tran runs to; a run that ends earlier (an aborted simulation)
fails rather than reading as a circuit that never finished. Benches should give it.

The script exits non-zero, printing no figure, when the input is missing, cut short or garbled,
lacks a named vector, does not cover a time asked for, when RST_N never rises, or when a current
is not positive after its sign. A circuit that fails (no DONE, a wrong code, no strobe) is a
measured result: exit 0 with what could be measured. A relative --raw counts from $SIGNOFF_DIR.
"""

from __future__ import annotations

import argparse
import math
import re
import sys

try:
    from . import rawfile
except ImportError:  # run as a script: tools/ is on the path
    import rawfile

RawFileError = rawfile.RawFileError
PROG = "timing.py"
VECTOR_OPTIONS = {"--rst", "--done", "--err", "--code1", "--code0", "--stb", "--ia", "--il"}
UNDECIDED = 0.1  # a final digital level within this fraction of vdd from vdd/2 is no level


def note(message: str) -> None:
    print(f"{PROG}: {message}", file=sys.stderr)


def pattern_check(tran: rawfile.Transient, regex: str, t_s: float, vcell: float, ncells: int) -> int:
    """1 if every replica cell holds the column checkerboard at t_s, else 0."""
    try:
        pattern = re.compile(regex, re.IGNORECASE)
    except re.error as err:
        raise RawFileError(f"--cells '{regex}' is not a regular expression: {err}") from None
    if pattern.groups != 2:
        raise RawFileError(f"--cells '{regex}' must have two groups (row, column), it has {pattern.groups}")
    cells: dict[tuple[int, int], str] = {}
    for name in tran.names:
        m = pattern.fullmatch(name)
        if not m:
            continue
        try:
            key = (int(m.group(1)), int(m.group(2)))
        except (TypeError, ValueError):
            raise RawFileError(f"--cells: vector '{name}' gives row '{m.group(1)}' and column"
                               f" '{m.group(2)}', not integers") from None
        if key in cells:
            raise RawFileError(f"--cells: '{cells[key]}' and '{name}' are both cell {key}")
        cells[key] = name
    if not cells:
        raise RawFileError(f"--cells '{regex}' matches no vector of {tran.path}")
    if len(cells) != ncells:
        raise RawFileError(f"--cells '{regex}' matches {len(cells)} vectors, not the {ncells} cells")
    threshold = vcell / 2.0
    wrong = []
    low_high, high_low = math.inf, -math.inf
    for (row, col), name in sorted(cells.items()):
        q = tran.value_at(name, t_s, "strobe")
        expect_high = col % 2 == 0
        if expect_high:
            low_high = min(low_high, q)
        else:
            high_low = max(high_low, q)
        if (q > threshold) != expect_high:
            wrong.append(f"{name} {q:.3f} V")
    note(f"cells at {t_s:.6g} s: {len(cells)}, threshold {threshold:.3f} V, lowest high Q {low_high:.3f} V,"
         f" highest low Q {high_low:.3f} V")
    if wrong:
        note(f"{len(wrong)} cells do not hold the written pattern: {', '.join(wrong[:8])}"
             + (" ..." if len(wrong) > 8 else ""))
        return 0
    return 1


def measure(tran: rawfile.Transient, args, vdd: float, vcell: float, code_bits: tuple[int, int, int]) -> list[tuple[str, float]]:
    code, hi, lo = code_bits
    level = vdd / 2.0
    for opt in ("rst", "done", "err", "code1", "code0", "stb"):
        tran.signed(getattr(args, opt))  # every named vector must exist, used or not
    if (args.ia is None) != (args.il is None):
        raise RawFileError("--ia and --il go together")
    if args.ia is not None:
        tran.signed(args.ia)
        tran.signed(args.il)

    t_rst = tran.crossing(args.rst, level, "rising")
    if t_rst is None:
        raise RawFileError(f"{args.rst} never rises through {level:.3g} V: the run holds no reset release")

    figures: list[tuple[str, float]] = []
    t_done = tran.crossing(args.done, level, "rising", after=t_rst)
    final = {opt: tran.value_at(getattr(args, opt), tran.t_end) for opt in ("done", "err", "code1", "code0")}
    bits = {}
    undecided = []
    for opt, v in final.items():
        bits[opt] = int(v > level)
        if abs(v - level) < UNDECIDED * vdd:
            undecided.append(f"{getattr(args, opt)} {v:.3f} V")
    note(f"at the end of the run, {tran.t_end:.6g} s: DONE {bits['done']}, ERR {bits['err']},"
         f" CODE {bits['code1']}{bits['code0']}; the corner's code {hi}{lo}")
    code_ok = 1
    if t_done is None:
        note(f"{args.done} never rises after reset release at {t_rst:.6g} s: the calibration did not"
             " finish, t_done_ms not measured")
        code_ok = 0
    if undecided:
        note(f"undecided final levels (within {UNDECIDED:g} vdd of vdd/2): {', '.join(undecided)}")
        code_ok = 0
    if bits["done"] != 1 or bits["err"] != 0 or (bits["code1"], bits["code0"]) != (hi, lo):
        code_ok = 0
    figures.append(("code_ok", code_ok))
    figures += [("done_end", bits["done"]), ("err_end", bits["err"]), ("code_end", 2 * bits["code1"] + bits["code0"])]
    if t_done is not None:
        figures.append(("t_done_ms", (t_done - t_rst) * 1e3))

    t_s = tran.crossing(args.stb, level, "rising", after=t_rst)
    if t_s is None:
        note(f"{args.stb} never rises after reset release: no strobe, pattern_ok"
             + (" and ln_r" if args.ia is not None else "") + " not measured")
        return figures
    figures.append(("pattern_ok", pattern_check(tran, args.cells, t_s, vcell, args.ncells)))

    if args.ia is not None:
        before = rawfile.parse_number(args.read_before, "--read-before")
        if not 0 <= before < 1e-4:
            raise RawFileError(f"--read-before must lie between 0 and 100 us, not {before:g}")
        t_s -= before
        ia = tran.value_at(args.ia, t_s, "strobe")
        il = tran.value_at(args.il, t_s, "strobe")
        for opt, value in (("--ia", ia), ("--il", il)):
            if not value > 0:
                raise RawFileError(f"{opt} {getattr(args, opt[2:])} reads {value:.6g} A at the strobe; after"
                                   " its sign it must be positive (a swapped sign? prefix '-' to negate)")
        note(f"at the strobe less {before:.3g} s, {t_s:.6g} s: I_A {ia:.6g} A, I_L {il:.6g} A")
        figures.append(("ln_r", math.log(ia / il)))
    return figures


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog=PROG, description=__doc__.split("\n\n")[0],
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--raw", required=True, help="ngspice raw file (relative: from $SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="logic supply, V (default $SIGNOFF_VDD)")
    parser.add_argument("--code", help="corner code 0, 1 or 3 (default $SIGNOFF_CORNER_CODE)")
    for opt, what in (("--rst", "RST_N"), ("--done", "DONE"), ("--err", "ERR"), ("--code1", "CODE[1] (hi)"),
                      ("--code0", "CODE[0] (lo)"), ("--stb", "comparator strobe STB")):
        parser.add_argument(opt, required=True, help=f"node voltage of {what}")
    parser.add_argument("--cells", required=True, help="regex over the cells' Q vectors, groups (row, column)")
    parser.add_argument("--vcell", help="supply of the replica cells, V (default $SIGNOFF_VREF)")
    parser.add_argument("--ncells", type=int, default=256, help="number of replica cells (default 256)")
    parser.add_argument("--ia", help="array current I_A ('-' to negate)")
    parser.add_argument("--il", help="reference current I_L ('-' to negate)")
    parser.add_argument("--tstop", help="the bench's stop time, s: the run must reach it")
    parser.add_argument("--read-before", default="0",
                        help="read I_A and I_L this long before the strobe's crossing, s (default 0)")
    args = parser.parse_args(rawfile.join_negative_values(argv, VECTOR_OPTIONS))
    try:
        code_bits = rawfile.corner_bits(args.code)
        vdd = rawfile.env_number(args.vdd, "SIGNOFF_VDD", "--vdd")
        if not vdd > 0:
            raise RawFileError(f"vdd must be positive, not {vdd:g}")
        vcell = rawfile.env_number(args.vcell, "SIGNOFF_VREF", "--vcell")
        if not vcell > 0:
            raise RawFileError(f"--vcell must be positive, not {vcell:g}")
        if args.ncells < 1:
            raise RawFileError(f"--ncells must be positive, not {args.ncells}")
        tran = rawfile.read_transient(rawfile.resolve_raw_path(args.raw))
        if args.tstop is not None:
            tstop = rawfile.parse_number(args.tstop, "--tstop")
            tran.require_end(tstop, "aborted? the run does not cover the calibration")
        figures = measure(tran, args, vdd, vcell, code_bits)
        rawfile.print_figures(figures)
    except RawFileError as err:
        return rawfile.fail(PROG, str(err))
    return 0


if __name__ == "__main__":
    sys.exit(main())
