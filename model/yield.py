#!/usr/bin/env python3
"""The model's mismatch yield at tt: the block mismatch runs, the mismatch mean sm, and a 1000-draw classification.

    python3 model/yield.py --runs build/records/blocks_mm/spec/blocks --params model/params.json \\
        --work DIR --md doc/model_yield.md --csv doc/model_yield.csv

Reads the runs of model/blocks_mm.py that `signoff sim model/mismatch.toml blocks` made (the nominal netlist, folder
tt, and the fixed-seed samples, folders tt_sample_N; every one must be there with every figure) and:

  1. the mean and sigma of each term of ln r at 27, 0 and 85 C: ln I_A (array at VDDC = 0.8 V), ln I_L, the copy
     ratios ln k_clo, ln k_chi and the sink ratios ln k_slo, ln k_shi;
  2. sm, the model's mismatch mean: the shift of the channel part of ln I_A at T0 that gives the blocks' mean shift
     of ln I_A at 27 C (= T0) over the nominal model's (model/params.json, tt); and the check of the model's form,
     I_ch exp(sm (T0/T)^2) + I_g, against the shift measured at 0 and 85 C (and of the whole-of-I_A form beside it);
  3. the sigma of ln r and of m_lo, m_hi from the blocks, beside the 30 whole-circuit calib samples' 0.117;
  4. 1000 draws (numpy default_rng, seed SEED) of the six terms about the model's curve at tt with sm (the model run
     with sm), one draw a die, the same die at every temperature: each term's deviation is its sigma at that
     temperature times a standard normal; every sigma is interpolated linearly in T0/T through its measured 0, 27
     and 85 C values; the copy pair and the
     sink pair keep their measured correlation (they share the mirror's diode and the load's diode); terms of
     different blocks are drawn independent. The fraction that reads typical (m_lo > 0 > m_hi) and the fraction
     with a margin of 1.25 or more, at 0, 27, 45, 65, 85 C and at the worst temperature of the model's 1 C map,
     and again with the blocks' measured shift of ln I_A in place of the model's (a check of the model's form).

Writes doc/model_yield.md and doc/model_yield.csv (both say they are generated). Exits non-zero when a run or a
figure is missing, or when the model cannot be run.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import T0, BenchError, records, run_ngspice  # noqa: E402
from map import file_tag, load_params, model_map  # noqa: E402

SEED = 20240613
DRAWS = 1000
TERMS = ("ln_ia", "ln_il", "ln_kclo", "ln_kchi", "ln_kslo", "ln_kshi")
DERIVED = ("ln_r", "m_lo", "m_hi", "margin")
RUN_TEMPS = (0.0, 27.0, 85.0)
YIELD_TEMPS = (0.0, 27.0, 45.0, 65.0, 85.0)
T_SPEC_MAX = 85.0
MARGIN_SPEC = 1.25
# The npn13G2's collector current at V_BE = 0.7 V, V_CB = 0 (SG13G2 Process Specification, section 3.1): min, target
# and max in uA. The die-to-die spread is drawn lognormal about the window's log-centre, its 3 sigma at the window's
# edges: sigma = ln(max / min) / 6. The kit's own cards (hbt_wcs, hbt_typ, hbt_bcs) are simulated here at the same bias.
HBT_WINDOW_UA = (2.6, 3.8, 5.2)
HBT_SIGMA_AT = 3.0
HBT_CARDS = ("hbt_wcs", "hbt_typ", "hbt_bcs")
HBT_SEED = SEED + 1
F_29_29_95 = (0.476, 2.101)  # two-sided 95 % range of the ratio of two variances of 30 samples each (F table, 29/29)
TYPICAL = 1
ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "model" / "mismatch.toml"


def sfx(temp: float) -> str:
    return "" if temp == 27.0 else f"_{temp:g}c"


def read_run(folder: Path) -> dict:
    log = folder / "command.log"
    if not log.is_file():
        raise BenchError(f"{log} is missing")
    figs = {}
    for line in log.read_text().splitlines():
        m = re.match(r"^([a-z_0-9]+) = (\S+)$", line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    need = [f"{n}{sfx(t)}" for t in RUN_TEMPS for n in TERMS + DERIVED + ("reads_typical",)]
    missing = [n for n in need if n not in figs]
    if missing:
        raise BenchError(f"{log} lacks {missing[:4]}{' ...' if len(missing) > 4 else ''}")
    seed = None
    hdr = folder / "hdr.spice"
    if hdr.is_file():
        m = re.search(r"^\.option\s.*\bseed=(\d+)", hdr.read_text(), re.M)
        seed = int(m.group(1)) if m else None
    cpu = 0.0
    for name in ("array.log", "blocks.log"):
        for line in (folder / name).read_text().splitlines():
            if line.startswith("Total analysis time"):
                cpu += float(line.split("=")[1])
    return {"figs": figs, "seed": seed, "cpu": cpu}


def read_calib(folder: Path, n: int) -> dict:
    """ln r of the calib bench's nominal run and of its n mismatch samples (post.log of each run, 'ln_r = x')."""
    def one(run: Path) -> float:
        log = run / "post.log"
        if not log.is_file():
            raise BenchError(f"{log} is missing")
        found = re.findall(r"^ln_r = (\S+)$", log.read_text(), re.M)
        if len(found) != 1:
            raise BenchError(f"{log} holds no single ln_r")
        return float(found[0])
    if not folder.is_dir():
        raise BenchError(f"{folder} is not a folder of calib runs")
    runs = [p for p in folder.iterdir() if p.is_dir()]
    samples = {int(m.group(2)): p for p in runs if (m := re.match(r"^(.*)_sample_(\d+)$", p.name))}
    prefixes = {re.match(r"^(.*)_sample_\d+$", p.name).group(1) for p in samples.values()}
    if sorted(samples) != list(range(1, n + 1)) or len(prefixes) != 1:
        raise BenchError(f"{folder} holds samples {sorted(samples)} of {sorted(prefixes)}, expected 1 to {n} of one run")
    nominal = one(folder / prefixes.pop())
    lnr = np.array([one(samples[i]) for i in range(1, n + 1)])
    return {"nominal": nominal, "mean": float(lnr.mean()), "sd": float(lnr.std(ddof=1)), "n": n, "dir": folder}


HBT_DECK = """* yield: npn13G2 collector current at V_BE = 0.7 V, V_CB = 0, 27 C ({card})
.lib {lib} {card}
vb b 0 0.7
vc c 0 0.7
xq c b 0 0 npn13G2 selft=0 Nx=1
.control
set num_threads=1
option temp=27
op
let ic = -i(vc)
echo "H ic=$&ic"
.endc
.end
"""


def hbt_cards(hdr: Path, work: Path) -> dict[str, float]:
    """The kit's npn13G2 cards at the process specification's monitor bias: I_C in A for each HBT corner card."""
    m = re.search(r"^\.lib\s+(\S*cornerHBT\.lib)\s+\S+", hdr.read_text(), re.M)
    if not m:
        raise BenchError(f"{hdr} loads no cornerHBT.lib")
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(
        (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
        + "set num_threads=1\n")
    out = {}
    for card in HBT_CARDS:
        deck = work / f"hbt_{card}.sp"
        deck.write_text(HBT_DECK.format(lib=m.group(1), card=card))
        rec = records(run_ngspice(deck, work), "H")
        if len(rec) != 1 or not rec[0]["ic"] > 0:
            raise BenchError(f"no collector current from {deck}")
        out[card] = rec[0]["ic"]
    return out


def quad_in(d: np.ndarray, ds: tuple[float, float, float], ys: tuple) -> np.ndarray:
    """The quadratic through (ds[k], ys[k]) evaluated at d (each ys[k] an array over the draws' shape or a number)."""
    (x0, x1, x2), (y0, y1, y2) = ds, ys
    l0 = (d - x1) * (d - x2) / ((x0 - x1) * (x0 - x2))
    l1 = (d - x0) * (d - x2) / ((x1 - x0) * (x1 - x2))
    l2 = (d - x0) * (d - x1) / ((x2 - x0) * (x2 - x1))
    return l0 * y0 + l1 * y1 + l2 * y2


def samples_of_config() -> int:
    rows = tomllib.loads(CONFIG.read_text()).get("spec", [])
    counts = {r["samples"] for r in rows if "samples" in r}
    if len(counts) != 1:
        raise BenchError(f"{CONFIG}: the mismatch rows do not share one sample count ({counts})")
    return counts.pop()


def interp_t(sig: dict[float, float], temp: float) -> float:
    """A figure measured at 0, 27 and 85 C (a sigma, a shift), interpolated linearly in T0/T (held beyond the ends)."""
    xs = sorted((T0 / (t + 273.15), s) for t, s in sig.items())
    return float(np.interp(T0 / (temp + 273.15), [x for x, _ in xs], [s for _, s in xs]))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--runs", type=Path, required=True, help="signoff's spec/blocks folder of model/mismatch.toml")
    ap.add_argument("--params", type=Path, required=True)
    ap.add_argument("--work", type=Path, required=True)
    ap.add_argument("--md", type=Path, required=True)
    ap.add_argument("--csv", type=Path, required=True)
    ap.add_argument("--calib", type=Path, default=None,
                    help="signoff's spec/calib folder of a calib mismatch run at tt (tt and tt_sample_N, each with"
                         " post.log): the whole circuit's ln r, beside the blocks'")
    args = ap.parse_args(argv)
    try:
        return run(args)
    except (BenchError, OSError, ValueError, KeyError, np.linalg.LinAlgError) as err:
        print(f"yield: {err}", file=sys.stderr)
        return 1


def run(args) -> int:
    n_samples = samples_of_config()
    nominal = read_run(args.runs / "tt")
    samples = [read_run(args.runs / f"tt_sample_{i}") for i in range(1, n_samples + 1)]
    seeds = [s["seed"] for s in samples]
    if None in seeds or len(set(seeds)) != n_samples:
        raise BenchError(f"the samples' seeds are not {n_samples} distinct fixed seeds: {seeds}")
    extra = sorted(p.name for p in args.runs.iterdir() if p.is_dir() and p.name not in
                   {"tt", *(f"tt_sample_{i}" for i in range(1, n_samples + 1))})
    if extra:
        raise BenchError(f"runs not of this record in {args.runs}: {extra}")
    cpu_total = nominal["cpu"] + sum(s["cpu"] for s in samples)

    def col(name: str) -> np.ndarray:
        return np.array([s["figs"][name] for s in samples])

    params = load_params(args.params)["tt"]
    csv_rows: list[tuple[str, str, float, str, str]] = []
    src_blk = f"blocks: signoff sim model/mismatch.toml blocks, {n_samples} samples (array, iref schematic; mirror, load extracted)"
    src_nom = "blocks: the nominal netlist (array, iref schematic; mirror, load extracted)"
    src_model = f"model: model/temvis_lnr.va with {args.params}, tt"
    src_draw = f"draws: {DRAWS} fixed-seed draws (seed {SEED}) of the block sigmas about the model at tt with sm"

    def rec(name: str, temp, value: float, unit: str, source: str) -> None:
        csv_rows.append((name, "" if temp is None else f"{temp:g}", value, unit, source))

    # 1. terms: nominal, mean, shift, sigma at each run temperature
    stats = {}
    for t in RUN_TEMPS:
        for n in TERMS + ("ln_r", "m_lo", "m_hi"):
            v = col(f"{n}{sfx(t)}")
            stats[(n, t)] = dict(nom=nominal["figs"][f"{n}{sfx(t)}"], mean=float(v.mean()), sd=float(v.std(ddof=1)),
                                 lo=float(v.min()), hi=float(v.max()))
    for t in RUN_TEMPS:
        for n in TERMS + ("ln_r", "m_lo", "m_hi"):
            s = stats[(n, t)]
            rec(f"{n}_nominal", t, s["nom"], "ln units", src_nom)
            rec(f"{n}_mean", t, s["mean"], "ln units", src_blk)
            rec(f"{n}_sigma", t, s["sd"], "ln units", src_blk)

    # 2. sm, and the check of the model's form and of the array's sigma against a T0/T law
    ln_ia_model = math.log(math.exp(params["lnich0"]) + math.exp(params["lnig0"]))  # at T0 and VC0
    sm_total = stats[("ln_ia", 27.0)]["mean"] - ln_ia_model
    sm_netlist = stats[("ln_ia", 27.0)]["mean"] - stats[("ln_ia", 27.0)]["nom"]
    se_ia = stats[("ln_ia", 27.0)]["sd"] / math.sqrt(n_samples)
    rec("sm_total", 27, sm_total, "ln units", "blocks mean of ln I_A at 27 C less the nominal model's (tt)")
    rec("sm_netlist", 27, sm_netlist, "ln units", "blocks mean of ln I_A at 27 C less the nominal netlist's")
    rec("ln_ia_model_nominal", 27, ln_ia_model, "ln units", src_model)
    # The same shift carried by the channel (subthreshold) part alone, gate tunnelling left unshifted: the cells' Vt
    # mismatch moves the channel leakage, while the gate current's share of I_A grows as the temperature falls.
    # s_ch is set so that the channel form gives sm_netlist at 27 C; the gate share g(T) is the nominal model's.
    def gate_share(temp: float) -> float:
        tk = temp + 273.15
        lnich = params["lnich0"] - params["ea_ch"] * (1 / tk - 1 / T0) + params["xt_ch"] * math.log(tk / T0)
        lnig = params["lnig0"] + params["tc_g"] * (tk - T0)
        return 1.0 / (1.0 + math.exp(lnich - lnig))

    g27 = gate_share(27.0)
    s_ch = math.log((math.exp(sm_netlist) - g27) / (1.0 - g27))
    rec("sm_channel_only_netlist", 27, s_ch, "ln units",
        "the shift of the channel part alone that gives sm_netlist at 27 C")
    # The model's parameter: the channel part's shift that gives sm_total over the nominal model at 27 C.
    sm = math.log((math.exp(sm_total) - g27) / (1.0 - g27))
    rec("sm", 27, sm, "ln units", "the model's sm: channel part's shift at T0 giving sm_total at 27 C (tt)")
    shift_check = []
    for t in RUN_TEMPS:
        k = (T0 / (t + 273.15)) ** 2
        meas = stats[("ln_ia", t)]["mean"] - stats[("ln_ia", t)]["nom"]
        pred = sm_netlist * k
        g = gate_share(t)
        pred_ch = math.log((1.0 - g) * math.exp(s_ch * k) + g)
        sig_pred = stats[("ln_ia", 27.0)]["sd"] * T0 / (t + 273.15)
        shift_check.append((t, meas, pred, stats[("ln_ia", t)]["sd"], sig_pred, g, pred_ch))
        rec("ln_ia_shift_measured", t, meas, "ln units", src_blk + " less the nominal netlist")
        rec("ln_ia_shift_sm_T0_over_T_sq", t, pred, "ln units", "sm_netlist (T0/T)^2")
        rec("ln_ia_shift_channel_only", t, pred_ch, "ln units", "s_ch (T0/T)^2 on the channel part alone")
        rec("gate_share_of_ia", t, g, "fraction", src_model + ", nominal, VDDC = 0.8 V")
        rec("ln_ia_sigma_T0_over_T", t, sig_pred, "ln units", "27 C sigma times T0/T")

    # 3. the decisions from the blocks (the sigmas of ln r, m_lo and m_hi are recorded with the terms above)
    blk_margin = {t: col(f"margin{sfx(t)}") for t in RUN_TEMPS}
    blk_typ = {t: col(f"reads_typical{sfx(t)}") for t in RUN_TEMPS}
    for t in RUN_TEMPS:
        rec("blocks_reads_typical_fraction", t, float(blk_typ[t].mean()), "fraction", src_blk)
        rec("blocks_margin_min", t, float(blk_margin[t].min()), "ratio", src_blk)
        rec("blocks_margin_ge_1p25_fraction", t, float(np.mean(blk_margin[t] >= MARGIN_SPEC)), "fraction", src_blk)

    # 4. the model's curves at tt (nominal and with sm), and the draws
    mp_nom = model_map({**params, "sm": 0.0}, args.work / "tt")
    mp_sm = model_map({**params, "sm": sm}, args.work / "tt_sm")

    def model_margin(mp: np.ndarray) -> np.ndarray:
        return np.minimum(np.exp(mp[:, 2]), np.exp(-mp[:, 3]))

    in_spec = mp_sm[:, 0] <= T_SPEC_MAX + 1e-9
    mg_sm, mg_nom = model_margin(mp_sm), model_margin(mp_nom)
    i_w = int(np.argmin(np.where(in_spec, mg_sm, np.inf)))
    i_wn = int(np.argmin(np.where(in_spec, mg_nom, np.inf)))
    t_worst, t_worst_nom = float(mp_sm[i_w, 0]), float(mp_nom[i_wn, 0])
    rec("model_worst_margin_sm", t_worst, float(mg_sm[i_w]), "ratio", src_model + " with sm, 0-85 C, 1 C steps")
    rec("model_worst_margin_nominal", t_worst_nom, float(mg_nom[i_wn]), "ratio", src_model + ", 0-85 C, 1 C steps")
    for t in RUN_TEMPS:
        i = int(round(t))
        rec("model_ln_r_nominal", t, float(mp_nom[i, 1]), "ln units", src_model)
        rec("model_ln_r_sm", t, float(mp_sm[i, 1]), "ln units", src_model + " with sm")

    sig = {n: {t: stats[(n, t)]["sd"] for t in RUN_TEMPS} for n in TERMS}
    corr = np.eye(len(TERMS))
    pairs = {}
    for a, b in (("ln_kclo", "ln_kchi"), ("ln_kslo", "ln_kshi")):
        r = float(np.corrcoef(col(a), col(b))[0, 1])
        ia, ib = TERMS.index(a), TERMS.index(b)
        corr[ia, ib] = corr[ib, ia] = r
        pairs[(a, b)] = r
        rec(f"corr_{a}_{b}", 27, r, "1", src_blk)
    chol = np.linalg.cholesky(corr)
    rng = np.random.default_rng(SEED)
    z = rng.standard_normal((DRAWS, len(TERMS))) @ chol.T

    # The measured mean shift of ln I_A against the model's form (channel part only), interpolated linearly in T0/T
    # through 0, 27 and 85 C (zero at 27 C): the second mean curve of the draws, a check of the model's form.
    delta = {c[0]: c[1] - c[6] for c in shift_check}

    def draw_at(temp: float, measured_shift: bool = False):
        i = int(round(temp))
        if abs(mp_sm[i, 0] - temp) > 1e-9:
            raise BenchError(f"the map has no point at {temp} C")
        s = np.array([interp_t(sig[n], temp) for n in TERMS])
        d = z * s
        d_ia, d_il, d_clo, d_chi, d_slo, d_shi = d.T
        if measured_shift:
            d_ia = d_ia + interp_t(delta, temp)
        lnr = mp_sm[i, 1] + d_ia - d_il
        m_lo = mp_sm[i, 2] + d_ia - d_il + d_clo - d_slo
        m_hi = mp_sm[i, 3] + d_ia - d_il + d_chi - d_shi
        mg = np.minimum(np.exp(m_lo), np.exp(-m_hi))
        return lnr, m_lo, m_hi, mg, s

    yield_rows = []
    temps = list(YIELD_TEMPS) + [t_worst]
    for k, t in enumerate(temps):
        lnr, m_lo, m_hi, mg, s = draw_at(t)
        typ = (m_lo > 0) & (m_hi < 0)
        codes = {"00": int(np.sum((m_lo <= 0) & (m_hi <= 0))), "01": int(np.sum(typ)),
                 "11": int(np.sum((m_lo > 0) & (m_hi > 0))), "10": int(np.sum((m_lo <= 0) & (m_hi > 0)))}
        label = "worst of the map" if k == len(YIELD_TEMPS) else ""
        _, mb_lo, mb_hi, mgb, _ = draw_at(t, measured_shift=True)
        typ_b, m125_b = float(np.mean((mb_lo > 0) & (mb_hi < 0))), float(np.mean(mgb >= MARGIN_SPEC))
        yield_rows.append(dict(t=t, label=label, typ=float(typ.mean()), m125=float(np.mean(mg >= MARGIN_SPEC)),
                               codes=codes, sd_lnr=float(lnr.std(ddof=1)), sd_mlo=float(m_lo.std(ddof=1)),
                               sd_mhi=float(m_hi.std(ddof=1)), mg_min=float(mg.min()),
                               mg_med=float(np.median(mg)), s=s, typ_b=typ_b, m125_b=m125_b,
                               delta=interp_t(delta, t)))
        tag = "worst" if label else ""
        rec(f"yield_reads_typical{('_' + tag) if tag else ''}", t, float(typ.mean()), "fraction", src_draw)
        rec(f"yield_margin_ge_1p25{('_' + tag) if tag else ''}", t, float(np.mean(mg >= MARGIN_SPEC)), "fraction",
            src_draw)
        rec(f"yield_reads_typical_measured_shift{('_' + tag) if tag else ''}", t, typ_b, "fraction",
            src_draw + ", mean shifted by the blocks' measured shift of ln I_A in place of the model's")
        rec(f"yield_margin_ge_1p25_measured_shift{('_' + tag) if tag else ''}", t, m125_b, "fraction",
            src_draw + ", mean shifted by the blocks' measured shift of ln I_A in place of the model's")
        rec(f"draws_reads_slow{('_' + tag) if tag else ''}", t, codes["00"] / DRAWS, "fraction", src_draw)
        rec(f"draws_reads_fast{('_' + tag) if tag else ''}", t, codes["11"] / DRAWS, "fraction", src_draw)
        rec(f"draws_sigma_ln_r{('_' + tag) if tag else ''}", t, float(lnr.std(ddof=1)), "ln units", src_draw)
        rec(f"draws_margin_min{('_' + tag) if tag else ''}", t, float(mg.min()), "ratio", src_draw)
    # a die over the whole range: typical, and 1.25 or more, at every 1 C step from 0 to 85 C
    whole = {}
    for shifted in (False, True):
        all_typ = np.ones(DRAWS, bool)
        all_m = np.ones(DRAWS, bool)
        for t in range(0, int(T_SPEC_MAX) + 1):
            _, m_lo, m_hi, mg, _ = draw_at(float(t), measured_shift=shifted)
            all_typ &= (m_lo > 0) & (m_hi < 0)
            all_m &= mg >= MARGIN_SPEC
        whole[shifted] = (float(all_typ.mean()), float(all_m.mean()))
        tag = "_measured_shift" if shifted else ""
        rec(f"yield_reads_typical{tag}_0_85c_all", None, whole[shifted][0], "fraction", src_draw + ", every 1 C step")
        rec(f"yield_margin_ge_1p25{tag}_0_85c_all", None, whole[shifted][1], "fraction", src_draw + ", every 1 C step")

    # 5. the HBT's process spread (die to die, the process specification's window) beside the block mismatch: each die
    # draws a shift d of ln I_C at a fixed V_BE (of the npn's saturation current, lnis0), lognormal about the window's
    # log-centre with its 3 sigma at the window's edges; the model's curves with sm at d = d_lo, 0 and d_hi (the
    # window's edges against the kit's typical card) are joined by a quadratic in d at each temperature
    kit = hbt_cards(args.runs / "tt" / "hdr.spice", args.work / "hbt")
    i_typ = kit["hbt_typ"]
    w_lo, w_tgt, w_hi = (x * 1e-6 for x in HBT_WINDOW_UA)
    d_lo, d_hi, d_tgt = math.log(w_lo / i_typ), math.log(w_hi / i_typ), math.log(w_tgt / i_typ)
    d_c = 0.5 * (d_lo + d_hi)
    sig_h = (d_hi - d_lo) / (2 * HBT_SIGMA_AT)
    for card in HBT_CARDS:
        rec(f"kit_ic_0p7v_{card}", 27, kit[card] * 1e6, "uA", "the kit's card, npn13G2 Nx = 1, V_BE = 0.7 V, V_CB = 0")
        rec(f"kit_d_{card}", 27, math.log(kit[card] / i_typ), "ln units", "ln I_C against the typical card")
    rec("hbt_d_window_min", 27, d_lo, "ln units", "ln(2.6 uA / typical card)")
    rec("hbt_d_window_max", 27, d_hi, "ln units", "ln(5.2 uA / typical card)")
    rec("hbt_d_centre", 27, d_c, "ln units", "the window's log-centre against the typical card")
    rec("hbt_sigma", 27, sig_h, "ln units", "ln(5.2 / 2.6) / 6: 3 sigma at the window's edges")
    mp_edge = {"min": model_map({**params, "sm": sm, "lnis0": params["lnis0"] + d_lo}, args.work / "tt_sm_hbt_min"),
               "max": model_map({**params, "sm": sm, "lnis0": params["lnis0"] + d_hi}, args.work / "tt_sm_hbt_max")}
    ds = (d_lo, 0.0, d_hi)
    dh = d_c + sig_h * np.random.default_rng(HBT_SEED).standard_normal(DRAWS)
    edges = {}
    for k, mp in mp_edge.items():
        mg = model_margin(mp)
        for t in (0.0, 85.0):
            i = int(round(t))
            edges[(k, t)] = (float(mp[i, 1]), float(mg[i]), int(mp[i, 2] > 0) + 2 * int(mp[i, 3] > 0))
            rec(f"hbt_{k}_edge_ln_r", t, float(mp[i, 1]), "ln units", src_model + " with sm, the npn at the window's edge")
            rec(f"hbt_{k}_edge_margin", t, float(mg[i]), "ratio", src_model + " with sm, the npn at the window's edge")
        sel = mp[:, 0] <= T_SPEC_MAX + 1e-9
        j = int(np.argmin(np.where(sel, mg, np.inf)))
        edges[(k, "worst")] = (float(mp[j, 0]), float(mg[j]))
        rec(f"hbt_{k}_edge_worst_margin", float(mp[j, 0]), float(mg[j]), "ratio",
            src_model + " with sm, the npn at the window's edge, 0-85 C")

    def draw_hbt(temp: float):
        i = int(round(temp))
        s = np.array([interp_t(sig[n], temp) for n in TERMS])
        d_ia, d_il, d_clo, d_chi, d_slo, d_shi = (z * s).T
        lnr_c, mlo_c, mhi_c = (quad_in(dh, ds, (mp_edge["min"][i, k], mp_sm[i, k], mp_edge["max"][i, k]))
                               for k in (1, 2, 3))
        m_lo = mlo_c + d_ia - d_il + d_clo - d_slo
        m_hi = mhi_c + d_ia - d_il + d_chi - d_shi
        return m_lo, m_hi, np.minimum(np.exp(m_lo), np.exp(-m_hi))

    src_hbt = src_draw + f", and the npn's process spread (seed {HBT_SEED}, sigma {sig_h:.4f} in ln I_C)"
    hbt_rows = []
    for t in YIELD_TEMPS:
        m_lo, m_hi, mg = draw_hbt(t)
        typ = float(np.mean((m_lo > 0) & (m_hi < 0)))
        m125 = float(np.mean(mg >= MARGIN_SPEC))
        hbt_rows.append(dict(t=t, typ=typ, m125=m125, fast=int(np.sum((m_lo > 0) & (m_hi > 0))),
                             slow=int(np.sum((m_lo <= 0) & (m_hi <= 0))), mg_min=float(mg.min())))
        rec("yield_hbt_reads_typical", t, typ, "fraction", src_hbt)
        rec("yield_hbt_margin_ge_1p25", t, m125, "fraction", src_hbt)
    all_typ_h, all_m_h = np.ones(DRAWS, bool), np.ones(DRAWS, bool)
    for t in range(0, int(T_SPEC_MAX) + 1):
        m_lo, m_hi, mg = draw_hbt(float(t))
        all_typ_h &= (m_lo > 0) & (m_hi < 0)
        all_m_h &= mg >= MARGIN_SPEC
    whole_h = (float(all_typ_h.mean()), float(all_m_h.mean()))
    rec("yield_hbt_reads_typical_0_85c_all", None, whole_h[0], "fraction", src_hbt + ", every 1 C step")
    rec("yield_hbt_margin_ge_1p25_0_85c_all", None, whole_h[1], "fraction", src_hbt + ", every 1 C step")
    hbt = dict(kit=kit, d_lo=d_lo, d_hi=d_hi, d_tgt=d_tgt, d_c=d_c, sig=sig_h, edges=edges, rows=hbt_rows,
               whole=whole_h)

    calib = read_calib(args.calib, n_samples) if args.calib is not None else None
    if calib is not None:
        rec("calib_ln_r_sigma", 27, calib["sd"], "ln units", f"calib: {calib['dir']}, {n_samples} samples")
        rec("calib_ln_r_mean", 27, calib["mean"], "ln units", f"calib: {calib['dir']}, {n_samples} samples")
        rec("calib_ln_r_nominal", 27, calib["nominal"], "ln units", f"calib: {calib['dir']}, the nominal netlist")

    # the records
    gen = (f"Generated by model/yield.py (make model-yield) from the runs in {args.runs} and {file_tag(args.params)};"
           " do not edit.")
    with open(args.csv, "w") as fh:
        fh.write(f"# {gen} source: blocks = transistor-level block runs, model = the Verilog-A model,"
                 " draws = the model with the blocks' sigmas.\n")
        fh.write("name,temp_c,value,unit,source\n")
        for name, t, v, unit, source in csv_rows:
            fh.write(f"{name},{t},{v:.6g},{unit},\"{source}\"\n")

    md = write_md(args, gen, n_samples, seeds, cpu_total, stats, sm, sm_netlist, se_ia, ln_ia_model, shift_check,
                  blk_margin, blk_typ, mp_nom, mp_sm, t_worst, t_worst_nom, mg_sm, mg_nom, i_w, i_wn, pairs,
                  yield_rows, whole, nominal, s_ch, hbt, calib)
    args.md.write_text(md)
    print(f"yield: sm = {sm:+.4f} (over the nominal netlist {sm_netlist:+.4f}); sigma ln r (blocks, 27 C)"
          f" {stats[('ln_r', 27.0)]['sd']:.4f}"
          + (f" against the calib samples' {calib['sd']:.4f}" if calib else " (no calib run given)"))
    for y in hbt_rows:
        print(f"yield with the npn's process spread at {y['t']:g} C: reads typical {y['typ']:.3f},"
              f" margin >= 1.25 {y['m125']:.3f}")
    print(f"yield with the npn's process spread over 0-85 C at every 1 C: typical {whole_h[0]:.3f},"
          f" margin >= 1.25 {whole_h[1]:.3f}")
    for (k, t), v in edges.items():
        if t != "worst":
            print(f"typical die, npn at the window's {k} edge, {t:g} C: ln r {v[0]:+.3f}, margin {v[1]:.3f}, code {v[2]:02b}")
    for y in yield_rows:
        print(f"yield at {y['t']:g} C{' (' + y['label'] + ')' if y['label'] else ''}: reads typical {y['typ']:.3f},"
              f" margin >= 1.25 {y['m125']:.3f}, codes {y['codes']}")
    print(f"yield over 0-85 C at every 1 C: typical {whole[False][0]:.3f}, margin >= 1.25 {whole[False][1]:.3f}"
          f" (with the measured shift: {whole[True][0]:.3f}, {whole[True][1]:.3f});"
          f" block runs' analysis time {cpu_total:.0f} s; wrote {args.md}, {args.csv}")
    return 0


def write_md(args, gen, n, seeds, cpu, stats, sm, sm_netlist, se_ia, ln_ia_model, shift_check, blk_margin, blk_typ,
             mp_nom, mp_sm, t_worst, t_worst_nom, mg_sm, mg_nom, i_w, i_wn, pairs, yrows, whole,
             nominal, s_ch, hbt, calib) -> str:
    all_typ, all_m = whole[False]
    L = []
    a = L.append
    a("# TEMVIS: the model's mismatch yield at tt")
    a("")
    a(f"<!-- {gen} -->")
    a("")
    a("Generated by `model/yield.py` (`make model-yield`); every figure names its source: **blocks** = transistor-level")
    a("block runs (replica array and iref schematic, mirror and tracking load extracted with capacitance, kit cards with")
    a("mismatch), **model** = the Verilog-A model `model/temvis_lnr.va` (ngspice with OSDI) with the tt parameters of")
    a(f"`{args.params}`, **draws** = the model with the blocks' sigmas.")
    a("")
    a("## Method")
    a("")
    a(f"- Runs: `signoff sim model/mismatch.toml blocks` ran `model/blocks_mm.py` once on the nominal netlist and")
    a(f"  once for each of {n} fixed-seed samples at tt, 1.2 V (seeds {min(seeds)} to {max(seeds)}; a run keeps its")
    a("  mismatch at every temperature of its decks). Per run: the replica array's leakage with VDDC forced to 0.8 V")
    a("  (the model's reference supply; checkerboard written while VDDC rises), then operating points of the reference")
    a("  into the tracking load (I_L, sinks at VCMP) and of the mirror with its diode forced to that run's own I_A")
    a("  (copies at VCMP), at 27, 0 and 85 C. ngspice's analysis time for all the runs: "
      f"{cpu:.0f} s (one thread a run).")
    a("- Terms (as in the model's header): ln I_A, ln I_L, ln k_clo and ln k_chi (copy / diode input, taken back to the")
    a("  saturated gain), ln k_slo and ln k_shi (sink / I_L); m_lo = ln I_A - ln I_L + ln k_clo - ln k_slo - ln(1 -")
    a("  exp(-V_SG/V_T)), m_hi likewise.")
    a("- sm: the model's mismatch mean, a shift of the channel part of I_A (gate tunnelling carries none), set so that")
    a("  the model's ln I_A at 27 C (T0 = 300.15 K) meets the samples' mean there.")
    a(f"- Draws: {DRAWS} dies from numpy's `default_rng({SEED})`, each one draw of the six terms, kept at every")
    a("  temperature. The mean is the model's tt curve with sm (I_ch exp(sm (T0/T)^2) + I_g); each deviation is the")
    a("  term's sigma times a standard normal. Every term's sigma is interpolated linearly in T0/T through its measured")
    a("  0, 27 and 85 C values. The copy pair and the sink pair keep their measured correlation (each")
    a("  pair shares a diode: " + ", ".join(f"r({x}, {y}) = {r:+.2f}" for (x, y), r in pairs.items()) + "); terms of")
    a("  different blocks are drawn independent. Reads typical: m_lo > 0 > m_hi. Margin: exp |m| of the worse")
    a("  decision on the typical side (as tools/margin.py).")
    a("")
    a("## Block terms (blocks)")
    a("")
    a("| term | T (C) | nominal netlist | mean of samples | mean - nominal | sigma | range |")
    a("|---|---|---|---|---|---|---|")
    for name in TERMS + ("ln_r", "m_lo", "m_hi"):
        for t in RUN_TEMPS:
            s = stats[(name, t)]
            a(f"| {name} | {t:g} | {s['nom']:+.4f} | {s['mean']:+.4f} | {s['mean'] - s['nom']:+.4f} | {s['sd']:.4f} |"
              f" {s['lo']:+.3f} to {s['hi']:+.3f} |")
    a("")
    a("## The array's mismatch mean and spread (blocks against the model's form)")
    a("")
    a(f"- The mean of ln I_A at 27 C, {stats[('ln_ia', 27.0)]['mean']:+.4f} (standard error {se_ia:.4f}), stands"
      f" {stats[('ln_ia', 27.0)]['mean'] - ln_ia_model:+.4f} above the nominal model's {ln_ia_model:+.4f} and"
      f" {sm_netlist:+.4f} above the nominal netlist's (27 C, 0.8 V).")
    a(f"- **sm = {sm:+.4f}**: the shift of the channel part at T0 that gives the first of these with the model's gate"
      f" share ({next(c for c in shift_check if c[0] == 27.0)[5]:.3f} of I_A at 27 C).")
    a("")
    a("| T (C) | shift measured (mean - nominal netlist) | whole of I_A x (T0/T)^2 (not used) | model: channel part"
      " only | gate share of I_A | sigma measured | 27 C sigma x T0/T (not used) |")
    a("|---|---|---|---|---|---|---|")
    for t, meas, pred, sd, sdp, g, pred_ch in shift_check:
        a(f"| {t:g} | {meas:+.4f} | {pred:+.4f} | {pred_ch:+.4f} | {g:.3f} | {sd:.4f} | {sdp:.4f} |")
    a("")
    c0 = next(c for c in shift_check if c[0] == 0.0)
    g27 = next(c for c in shift_check if c[0] == 27.0)[5]
    a(f"**The shift does not grow from 27 C to 0 C** ({sm_netlist:+.4f} to {c0[1]:+.4f}); it falls above 27 C. A shift")
    a(f"of the whole of I_A as exp(s (T0/T)^2) would give {c0[2]:+.4f} at 0 C, {c0[2] - c0[1]:+.4f} more than the blocks:")
    a("gate tunnelling carries no Vt mismatch shift, and its share of I_A grows as the channel leakage falls")
    a(f"({c0[5]:.2f} of I_A at 0 C against {g27:.2f} at 27 C, from the tt parameters). The model therefore shifts the")
    a(f"channel part alone (over the netlist: {s_ch:+.4f} at T0, times (T0/T)^2), the column 'model: channel part")
    a("only', which meets the blocks within " + f"{max(abs(c[6] - c[1]) for c in shift_check):.4f}" + " at all three"
      " temperatures.")
    c27 = next(c for c in shift_check if c[0] == 27.0)
    c85 = next(c for c in shift_check if c[0] == 85.0)
    a("")
    a(f"The array's sigma, the same dies at each temperature: {c0[3] / c27[3]:.3f} times its 27 C value at 0 C and"
      f" {c85[3] / c27[3]:.3f} at 85 C, against T0/T = {T0 / 273.15:.3f} and {T0 / 358.15:.3f}. A T0/T")
    s_il0 = stats[("ln_il", 0.0)]["sd"]
    d_sd = math.hypot(s_il0, c0[4]) - math.hypot(s_il0, c0[3])
    a("law would overstate the array's sigma at 0 C for the same reason (by"
      f" {d_sd:.4f} in the sigma of ln r there), so the draws take every sigma from the measured values instead.")
    a("")
    a("")
    a("## Spread of ln r and of the decisions (blocks), beside the whole circuit")
    a("")
    s27 = stats[("ln_r", 27.0)]
    if calib is None:
        a(f"- sigma of ln r = ln I_A - ln I_L at 27 C: **{s27['sd']:.4f}** from the blocks. Mean of ln r: blocks"
          f" {s27['mean']:+.4f} (nominal netlist {s27['nom']:+.4f}); model with sm {mp_sm[27, 1]:+.4f} (nominal"
          f" {mp_nom[27, 1]:+.4f}). No calib mismatch run was given to this record (`--calib`), so the whole circuit's"
          " spread is not compared here.")
    else:
        a(f"- sigma of ln r = ln I_A - ln I_L at 27 C: **{s27['sd']:.4f}** from the blocks, against"
          f" **{calib['sd']:.4f}** from the calib bench's {calib['n']} whole-circuit samples at tt, 27 C, 1.2 V (read from")
        a(f"  the runs in {calib['dir']}; row mismatch_reads_typical; extracted mirror and load). Mean of ln r: blocks"
          f" {s27['mean']:+.4f} (nominal netlist {s27['nom']:+.4f}); calib {calib['mean']:+.4f} (nominal"
          f" {calib['nominal']:+.4f}); model with sm {mp_sm[27, 1]:+.4f} (nominal {mp_nom[27, 1]:+.4f}).")
        ratio = (calib["sd"] / s27["sd"]) ** 2
        inside = F_29_29_95[0] <= ratio <= F_29_29_95[1]
        a(f"  The ratio of the two variances, {ratio:.2f}, lies {'inside' if inside else 'outside'} the 95 % range of two"
          f" 30-sample estimates of one variance ({F_29_29_95[0]} to {F_29_29_95[1]}): the blocks"
          + (" account for the whole circuit's spread within sampling." if inside
             else " miss part of the whole circuit's spread."))
    for t in RUN_TEMPS:
        a(f"- {t:g} C: sigma of ln r {stats[('ln_r', t)]['sd']:.4f}, of m_lo {stats[('m_lo', t)]['sd']:.4f}, of m_hi"
          f" {stats[('m_hi', t)]['sd']:.4f}; of ln I_L alone {stats[('ln_il', t)]['sd']:.4f}, of ln I_A"
          f" {stats[('ln_ia', t)]['sd']:.4f}. Samples reading typical {int(blk_typ[t].sum())} of {n}, margin"
          f" {blk_margin[t].min():.3f} to {blk_margin[t].max():.3f} ({int(np.sum(blk_margin[t] >= MARGIN_SPEC))} of"
          f" {n} at 1.25 or more; nominal netlist {nominal['figs']['margin' + sfx(t)]:.3f}).")
    a("")
    a("## Classification yield (draws)")
    a("")
    a(f"The model's 1 C map at tt with sm has its worst margin, {mg_sm[i_w]:.3f}, at **{t_worst:g} C** (0-85 C); the")
    a(f"nominal tt curve (sm = 0) has its worst, {mg_nom[i_wn]:.3f}, at {t_worst_nom:g} C.")
    a("")
    a("Columns 'reads typical' and 'margin >= 1.25' are the draws about the model's curve with sm; the last two columns")
    a("are the same draws with the blocks' measured shift of ln I_A in place of the model's (previous section).")
    a("")
    a("| T (C) | model ln r (sm) | model margin (sm) | sigma ln I_A, I_L, k_clo, k_chi, k_slo, k_shi | sigma ln r"
      " | sigma m_lo / m_hi | reads typical | margin >= 1.25 | codes 00 / 01 / 11 / 10 | least margin"
      " | reads typical, measured shift | margin >= 1.25, measured shift |")
    a("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for y in yrows:
        i = int(round(y["t"]))
        c = y["codes"]
        a(f"| {y['t']:g}{' (worst)' if y['label'] else ''} | {mp_sm[i, 1]:+.3f} | {mg_sm[i]:.3f} |"
          f" {', '.join(f'{v:.3f}' for v in y['s'])} | {y['sd_lnr']:.3f} | {y['sd_mlo']:.3f} / {y['sd_mhi']:.3f} |"
          f" {y['typ']:.3f} | {y['m125']:.3f} | {c['00']} / {c['01']} / {c['11']} / {c['10']} | {y['mg_min']:.3f} |"
          f" {y['typ_b']:.3f} | {y['m125_b']:.3f} |")
    a("")
    a(f"Over the whole range (every 1 C step from 0 to 85 C, the same die throughout): {all_typ:.3f} of the dies read")
    a(f"typical at every step, {all_m:.3f} keep a margin of 1.25 or more at every step; with the measured shift,"
      f" {whole[True][0]:.3f} and {whole[True][1]:.3f}.")
    a("")
    a("## The HBT's process spread (draws, model)")
    a("")
    k = hbt["kit"]
    a(f"The process specification's window for the npn13G2's collector current at V_BE = 0.7 V, V_CB = 0 is"
      f" {HBT_WINDOW_UA[0]} / {HBT_WINDOW_UA[1]} / {HBT_WINDOW_UA[2]} uA min / target / max (SG13G2 Process"
      " Specification, section 3.1). The kit's cards at that bias (ngspice, 27 C, Nx = 1, run here): "
      + ", ".join(f"{c} {k[c] * 1e6:.3f} uA" for c in HBT_CARDS) + ".")
    a(f"Against the typical card the window's edges lie at {hbt['d_lo']:+.3f} and {hbt['d_hi']:+.3f} in ln I_C (the kit's"
      f" wcs and bcs cards at {math.log(k['hbt_wcs'] / k['hbt_typ']):+.3f} and"
      f" {math.log(k['hbt_bcs'] / k['hbt_typ']):+.3f}), the target at {hbt['d_tgt']:+.3f}.")
    a("")
    a(f"- Drawn: each die's shift of ln I_C at a fixed V_BE (the model's lnis0) is normal about the window's log-centre"
      f" ({hbt['d_c']:+.4f}) with sigma {hbt['sig']:.4f} = ln({HBT_WINDOW_UA[2]} / {HBT_WINDOW_UA[0]}) / 6: **its 3 sigma"
      f" lie at the window's edges** (a statement of the window as a 3 sigma range, not a measured distribution).")
    a(f"  numpy `default_rng({HBT_SEED})`, one draw a die, beside the same {DRAWS} block-mismatch draws as above; the")
    a("  model's curves with sm at the window's edges and at the typical card are joined by a quadratic in the shift at")
    a("  each temperature. Only the saturation current moves (beta, the temperature terms and the MOS stay typical).")
    a("")
    a("A typical die (tt MOS, its mismatch mean sm, no block mismatch) with its npn at the window's edges (model):")
    a("")
    a("| npn at | ln r at 0 C | margin at 0 C | code | ln r at 85 C | margin at 85 C | code | worst margin 0-85 C (at) |")
    a("|---|---|---|---|---|---|---|---|")
    for e in ("min", "max"):
        v0, v85, w = hbt["edges"][(e, 0.0)], hbt["edges"][(e, 85.0)], hbt["edges"][(e, "worst")]
        a(f"| {e} ({HBT_WINDOW_UA[0 if e == 'min' else 2]} uA) | {v0[0]:+.3f} | {v0[1]:.3f} | {v0[2]:02b} |"
          f" {v85[0]:+.3f} | {v85[1]:.3f} | {v85[2]:02b} | {w[1]:.3f} ({w[0]:g} C) |")
    a("")
    a("| T (C) | reads typical | margin >= 1.25 | read fast / slow | least margin |")
    a("|---|---|---|---|---|")
    for y in hbt["rows"]:
        a(f"| {y['t']:g} | {y['typ']:.3f} | {y['m125']:.3f} | {y['fast']} / {y['slow']} | {y['mg_min']:.3f} |")
    a("")
    a(f"Over the whole range (every 1 C step from 0 to 85 C, the same die throughout): {hbt['whole'][0]:.3f} of the dies"
      f" read typical at every step, {hbt['whole'][1]:.3f} keep a margin of 1.25 or more at every step.")
    a("")
    a("## What fails")
    a("")
    fails = []
    for y in [y for y in yrows if not (y["label"] and any(z["t"] == y["t"] for z in yrows if not z["label"]))]:
        if y["typ"] < 1.0:
            c = y["codes"]
            fails.append(f"- At {y['t']:g} C (draws): {DRAWS - c['01']} of {DRAWS} dies misread ({c['11']} fast,"
                         f" {c['00']} slow, {c['10']} the invalid code 10).")
        if y["m125"] < 1.0:
            fails.append(f"- At {y['t']:g} C (draws): {1 - y['m125']:.3f} of the dies keep less than 1.25 of margin"
                         f" (least {y['mg_min']:.3f}); with the measured shift of ln I_A in place of the model's"
                         f" form, {1 - y['m125_b']:.3f}. None misreads there, but the specification's 1.25 is not"
                         " kept by every die.")
    for t in RUN_TEMPS:
        bad = int(np.sum(blk_margin[t] < MARGIN_SPEC))
        if bad:
            fails.append(f"- At {t:g} C (blocks): {bad} of {n} samples keep less than 1.25 (least"
                         f" {blk_margin[t].min():.3f}); {n - int(blk_typ[t].sum())} misread.")
    if all_m < 1.0:
        fails.append(f"- Over 0-85 C (draws): {1 - all_m:.3f} of the dies fall below 1.25 at some temperature.")
    if hbt["whole"][0] < 1.0:
        fails.append(f"- With the npn's process spread over 0-85 C (draws): {1 - hbt['whole'][0]:.3f} of the dies"
                     " misread at some temperature.")
    if hbt["whole"][1] < 1.0:
        fails.append(f"- With the npn's process spread over 0-85 C (draws): {1 - hbt['whole'][1]:.3f} of the dies fall"
                     " below 1.25 at some temperature.")
    for e in ("min", "max"):
        if hbt["edges"][(e, "worst")][1] < MARGIN_SPEC:
            fails.append(f"- A typical die with its npn at the window's {e} edge (model): margin"
                         f" {hbt['edges'][(e, 'worst')][1]:.3f} at {hbt['edges'][(e, 'worst')][0]:g} C.")
    L.extend(fails or ["- Nothing: every draw and every sample reads typical with a margin of 1.25 or more."])
    a("")
    a("## Limits of the method")
    a("")
    a("- The draws are the model's: a normal law on each term fitted to 30 samples (a sigma known to about 13 %), about"
      " the model's curve; the fraction below 1.25 in the tails is an extrapolation of that law, not a count of"
      " transistor runs.")
    a("- The mean shifts of the terms other than ln I_A (the table above: mean - nominal) are left out of the curve, as"
      " the model carries the mismatch mean in sm alone; each is to be read against its standard error, sigma /"
      f" sqrt({n}).")
    a("- The array's supply is forced to 0.8 V in the block runs; in the circuit the mirror's diode sets it, so a die's"
      " diode offset also moves I_A through the supply term (dch0, about 0.7 per volt: 0.002 for 3 mV), left out.")
    a("- The margin here is the model's decision from the blocks' currents (copies and sinks held at VCMP); the"
      " comparators' own offset is not in it.")
    a("")
    return "\n".join(L)


if __name__ == "__main__":
    sys.exit(main())
