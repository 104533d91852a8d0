#!/usr/bin/env python3
"""The model's map: ln r, m_lo, m_hi and the margin of each corner from 0 to 100 C in 1 C steps, at VREF = 1.0 V.

    python3 model/map.py --params model/params.json --yield-csv doc/model_yield.csv --work DIR \\
        --csv doc/model_map.csv --png doc/model_map.png

The Verilog-A model (model/temvis_lnr.va, build/model/temvis_lnr.osdi from `make model`) runs in ngspice with the deck
of the model bench (model/bench.py's MODEL_DECK: an operating point, then `dc temp 0 100 1`), once for each corner's
fitted parameters (model/params.json, nominal netlist: sm = 0), and once more for tt with the mismatch mean sm of ln I_A
(from doc/model_yield.csv, written by model/yield.py from the block mismatch runs). The margin is that of the corner's
own code ({hi, lo}: ss 00, tt 01, ff 11), exp |m| of the worse of the two decisions on that side (model/bench.py's
margin(), as tools/margin.py). Prints each curve's worst margin from 0 to 85 C and from 0 to 100 C, and where.
Any run that fails, or an input that is missing, exits non-zero.
"""
from __future__ import annotations

import argparse
import csv
import hashlib
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import MODEL_DECK, OSDI, BenchError, margin, model_points, records, run_ngspice  # noqa: E402

CORNERS = ("ss", "tt", "ff")
CODES = {"ss": 0, "tt": 1, "ff": 3}
SUPPLY = {"ss": 1.08, "tt": 1.2, "ff": 1.32}  # each corner at its own supply (the specification's corners)
VREF = 1.0
MARGIN_SPEC = 1.25
T_SPEC_MAX = 85.0


def file_tag(path: Path) -> str:
    """The file's name and the start of its SHA-256, to name the exact input in a record."""
    return f"{path} (sha256 {hashlib.sha256(path.read_bytes()).hexdigest()[:12]})"


def load_params(path: Path) -> dict[str, dict[str, float]]:
    data = json.loads(path.read_text())
    sets = data.get("corners", {})
    if sorted(sets) != sorted(CORNERS):
        raise BenchError(f"{path} holds corners {sorted(sets)}, expected {list(CORNERS)}")
    names = sorted(sets["tt"])
    for c in CORNERS:
        if sorted(sets[c]) != names:
            raise BenchError(f"{path}: the parameter names of {c} differ from tt's")
    if sets["ss"] == sets["tt"] or sets["ff"] == sets["tt"]:
        raise BenchError(f"{path}: the corner sets are not distinct (a fit not yet regenerated?)")
    return sets


def read_sm(path: Path) -> float:
    """The mismatch mean sm of ln I_A at T0, from model/yield.py's record."""
    with open(path) as fh:
        rows = [r for r in csv.DictReader(line for line in fh if not line.startswith("#"))]
    found = [r for r in rows if r.get("name") == "sm"]
    if len(found) != 1:
        raise BenchError(f"{path} holds no single row named sm")
    return float(found[0]["value"])


def model_map(params: dict[str, float], work: Path, vref: float = VREF, vdd: float = 1.2) -> np.ndarray:
    """The model over 0..100 C in 1 C steps at VREF and VDD: rows of (temp_c, ln r, m_lo, m_hi)."""
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing (make model)")
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(
        (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
        + "set num_threads=1\n")
    (work / "map.txt").unlink(missing_ok=True)
    deck = work / "model.sp"
    plist = " ".join(f"{k}={v:.10g}" for k, v in sorted(params.items()))
    # the bench's deck carries a second instance for its committed set: here the same set
    deck.write_text(MODEL_DECK.format(params=plist, committed=plist, vref=vref, vdd=vdd, vref_map=vref, vdd_map=vdd,
                                      points=model_points([(vref, vdd)]), temp=27, osdi=OSDI))
    if len(records(run_ngspice(deck, work), "P")) != 1:
        raise BenchError(f"the model deck in {work} printed no reading")
    data = np.loadtxt(work / "map.txt")
    if data.ndim != 2 or data.shape != (101, 12):
        raise BenchError(f"the model's map in {work} has not 101 rows of 12 columns")
    out = np.column_stack([data[:, 0], data[:, 1], data[:, 3], data[:, 5]])
    if not np.allclose(out[:, 0], np.arange(101)) or not np.all(np.isfinite(out)):
        raise BenchError(f"the model's map in {work} is not 0..100 C in 1 C steps, or not finite")
    return out


def margins(mp: np.ndarray, code: int) -> np.ndarray:
    return np.array([margin(a, b, code) for a, b in zip(mp[:, 2], mp[:, 3])])


def worst(mp: np.ndarray, code: int, t_max: float) -> tuple[float, float]:
    """(worst margin, its temperature) from 0 C to t_max."""
    m = margins(mp, code)
    sel = mp[:, 0] <= t_max + 1e-9
    i = int(np.argmin(np.where(sel, m, np.inf)))
    return float(m[i]), float(mp[i, 0])


def curves(params: dict[str, dict[str, float]], sm: float, work: Path) -> list[tuple[str, str, float, np.ndarray]]:
    """(corner, case, sm, map) for each corner's nominal netlist, and tt with the mismatch mean."""
    out = [(c, "nominal", 0.0, model_map({**params[c], "sm": 0.0}, work / c, vdd=SUPPLY[c])) for c in CORNERS]
    out.append(("tt", "mismatch_mean", sm, model_map({**params["tt"], "sm": sm}, work / "tt_sm")))
    return out


def write_csv(path: Path, rows, header_line: str) -> None:
    with open(path, "w") as fh:
        fh.write(header_line + "\n")
        fh.write("temp_c,corner,case,sm,ln_r,m_lo,m_hi,margin\n")
        for corner, case, sm, mp in rows:
            m = margins(mp, CODES[corner])
            for (t, lnr, mlo, mhi), mg in zip(mp, m):
                fh.write(f"{t:.0f},{corner},{case},{sm:.4f},{lnr:.5f},{mlo:.5f},{mhi:.5f},{mg:.4f}\n")


def plot(path: Path, rows, caption: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"ss": "tab:blue", "tt": "tab:green", "ff": "tab:red"}
    fig, ax = plt.subplots(figsize=(8.0, 5.0), dpi=100)
    tt = next(mp for c, case, _, mp in rows if c == "tt" and case == "nominal")
    t = tt[:, 0]
    # The thresholds in ln r terms: ln r where m_lo = 0 and where m_hi = 0 (tt's; they move with the corner only
    # through the diode's unsaturated term, which the legend's note bounds).
    thr_lo, thr_hi = tt[:, 1] - tt[:, 2], tt[:, 1] - tt[:, 3]
    band = math.log(MARGIN_SPEC)
    for thr, name in ((thr_lo, "LO"), (thr_hi, "HI")):
        ax.fill_between(t, thr - band, thr + band, color="0.85", lw=0)
        ax.plot(t, thr, color="0.3", lw=1.0)
        ax.text(101, thr[-1], f"{name}\nthreshold", va="center", fontsize=8, color="0.3")
    for corner, case, sm, mp in rows:
        style = "-" if case == "nominal" else "--"
        label = f"{corner}, nominal" if case == "nominal" else f"{corner}, mismatch mean (sm = {sm:+.3f})"
        ax.plot(mp[:, 0], mp[:, 1], style, color=colours[corner], lw=1.8, label=label)
    ax.plot([], [], color="0.85", lw=8, label="margin below 1.25 (threshold +/- ln 1.25)")
    ax.set_xlim(0, 100)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("ln r = ln I_A - ln I_L")
    ax.set_title("TEMVIS model (Verilog-A): ln r and the two thresholds, VREF = 1.0 V", fontsize=11)
    ax.grid(True, lw=0.4, color="0.9")
    ax.legend(fontsize=8, loc="upper right", ncol=2, framealpha=0.9)
    ylo = min(min(mp[:, 1].min() for *_, mp in rows), thr_lo.min()) - 0.6
    yhi = max(max(mp[:, 1].max() for *_, mp in rows), thr_hi.max()) + 1.4
    ax.set_ylim(ylo, yhi)
    fig.text(0.01, 0.01, caption, fontsize=7, color="0.25", ha="left", va="bottom", wrap=True)
    fig.subplots_adjust(left=0.09, right=0.91, top=0.93, bottom=0.17)
    fig.savefig(path)
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--params", type=Path, required=True)
    ap.add_argument("--yield-csv", type=Path, required=True, help="model/yield.py's record, for sm")
    ap.add_argument("--work", type=Path, required=True, help="scratch folder for the model's runs")
    ap.add_argument("--csv", type=Path, required=True)
    ap.add_argument("--png", type=Path, required=True)
    args = ap.parse_args(argv)
    try:
        params = load_params(args.params)
        sm = read_sm(args.yield_csv)
        rows = curves(params, sm, args.work)
        tt = next(mp for c, case, _, mp in rows if c == "tt" and case == "nominal")
        spread = 0.0
        for c, case, _, mp in rows:
            spread = max(spread, float(np.max(np.abs((mp[:, 1] - mp[:, 2]) - (tt[:, 1] - tt[:, 2])))),
                         float(np.max(np.abs((mp[:, 1] - mp[:, 3]) - (tt[:, 1] - tt[:, 3])))))
        src = (f"model/map.py: the Verilog-A model (model/temvis_lnr.va, ngspice with OSDI) with {file_tag(args.params)}"
               f" and sm from {file_tag(args.yield_csv)}")
        header = (f"# Generated by {src}; VREF = {VREF} V, 0-100 C in 1 C steps; from the model, not a transistor"
                  " simulation. margin: the corner's own side (ss 00, tt 01, ff 11), exp |m| of the worse decision."
                  " Do not edit.")
        write_csv(args.csv, rows, header)
        caption = (f"From the model (not transistors): model/map.py with {args.params} and sm from {args.yield_csv}"
                   f" (make model-map). Thresholds drawn are tt's; other corners' lie within {spread:.3f} of them.")
        plot(args.png, rows, caption)
        for corner, case, sm_c, mp in rows:
            w85, t85 = worst(mp, CODES[corner], T_SPEC_MAX)
            w100, t100 = worst(mp, CODES[corner], 100.0)
            print(f"map {corner} {case} (sm = {sm_c:+.4f}): worst margin {w85:.4f} at {t85:.0f} C (0-85 C),"
                  f" {w100:.4f} at {t100:.0f} C (0-100 C)")
        print(f"map: thresholds of the other corners within {spread:.4f} of tt's; wrote {args.csv}, {args.png}")
    except (BenchError, OSError, ValueError, KeyError) as err:
        print(f"map: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
