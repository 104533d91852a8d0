#!/usr/bin/env python3
"""TEMVIS block mismatch bench: the terms of ln r, block by block, for one mismatch sample.

Run by signoff as the command bench `blocks` of model/mismatch.toml, once for the nominal netlist and once for each
fixed-seed sample, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (tt, with the kit's mismatch cards for a sample) and
$SIGNOFF_NETLIST (the drawn mirror and tracking load as extracted, the other cells as schematics). A run is one
sample: its mismatch holds through every temperature of its decks. ngspice on one thread.

  1. Array: replica_array (16 x 16 cells, checkerboard written while VDDC rises, as in the core) with VDDC forced to
     VC0 = 0.8 V (the model's reference supply), at 27, 0 and 85 C: I_A.
  2. Blocks, operating points at the same temperatures (as model/bench.py's BLOCK_DECK): iref enabled into the
     tracking load, both sinks held at VCMP: I_L (from the deck's 0 V ammeter vil between iref's NG and the load: I_L
     as it reaches the load, after the gated clamp at NG, as the core's vam_il reads it) and the sink ratios
     I_sink / I_L; the mirror from VREF with its diode forced to this sample's own I_A at that temperature and both
     copies held at VCMP: the copy ratios I_copy / I_A, taken back to the model's saturated gain
     k_c = I_copy / I_A (1 - e^(-V_SG/V_T)) (model/temvis_lnr.va's header).
  3. The decision that the model makes from these terms (its equations, with this sample's V_SG):
        ln r = ln I_A - ln I_L,   m_lo = ln r + ln(k_clo / k_slo) - ln(1 - e^(-V_SG/V_T)),   m_hi likewise with HI

Prints (name = number), at 27 C without a suffix, at 0 and 85 C with _0c and _85c: ln_ia, ln_il, ln_kclo, ln_kchi,
ln_kslo, ln_kshi, vsg_mv, ln_r, m_lo, m_hi; margin (worst of both thresholds on the typical side, exp |m|) and beside
it reads_typical (1 when m_lo > 0 and m_hi < 0). Any simulation that fails or any missing reading exits non-zero.
"""
from __future__ import annotations

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import (BenchError, ROOT, VC0, env, header_without_temp, margin, records,  # noqa: E402
                   run_ngspice, vt)

TEMPS = (27.0, 0.0, 85.0)
TYPICAL = 1  # corner code {hi, lo} = 01


def suffix(temp: float) -> str:
    return "" if temp == 27.0 else f"_{temp:g}c"


# VDDC rises to VC0 with WR held (the array is written while it powers up, as in the core) and stays there; the reading
# at 23.5 us is that of model/bench.py's first plateau (13.5 us after WR falls).
ARRAY_DECK = """* blocks_mm: replica array leakage at VDDC = {vc} V, one mismatch sample
.include {header}
.include {netlist}
.include {root}/spice/replica_array.spice
vdd vdd 0 {vdd}
vc vdc 0 pwl(0 0 2u {vc} 24u {vc})
vwr wrs 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
rwr wrs wr 1k
xa vdc wr vdd 0 replica_array
.control
set num_threads=1
foreach t {temps}
  option temp=$t
  tran 0.1u 24u 0 1u
  let ia = -i(vc)
  meas tran i0 find ia at=23.5u
  echo "A t=$t ia=$&i0"
end
rusage time
.endc
.end
"""

BLOCK_HEAD = """* blocks_mm: reference into the tracking load, and the mirror at this sample's I_A, one mismatch sample
.include {header}
.include {netlist}
vref vref 0 {vref}
ven en 0 {vdd}
venb enb 0 0
* iref enabled into the tracking load; both sinks held at VCMP (as model/bench.py's BLOCK_DECK). I_L is read by the
* 0 V ammeter vil between iref's NG output and the load, as the model's fit reads it: I_L as it reaches the load, after
* the gated clamp at NG (it was read inside the cell, from the output device, before that clamp's leakage)
xref vref en enb ngo vcmp 0 0 iref
vil ngo ng 0
xld ng snk_lo snk_hi 0 trackload
esl snk_lo 0 vcmp 0 1
esh snk_hi 0 vcmp 0 1
* the mirror from VREF (the header's drop at nA is left out), its diode forced, its copies held at VCMP
xm vref vdc cpy_lo cpy_hi 0 mirror
ia vdc 0 1n
ecl cpy_lo 0 vcmp 0 1
ech cpy_hi 0 vcmp 0 1
.control
set num_threads=1
"""

BLOCK_STEP = """option temp={t}
alter ia dc = {ia:.6e}
op
let il = i(vil)
let isl = -i(esl)
let ish = -i(esh)
let vsg = v(vref) - v(vdc)
let icl = i(ecl)
let ich = i(ech)
echo "B t={t} ia={ia:.6e} il=$&il isl=$&isl ish=$&ish vsg=$&vsg icl=$&icl ich=$&ich"
"""


def figures_at(temp: float, ia: float, b: dict[str, float]) -> list[tuple[str, float]]:
    """The model's terms and decision at one temperature from the array's I_A and the block reading b."""
    for key in ("il", "isl", "ish", "icl", "ich", "vsg"):
        if not b[key] > 0:
            raise BenchError(f"{key} reads {b[key]:.6g} at {temp:g} C; it must be positive")
    sat = 1.0 - math.exp(-b["vsg"] / vt(temp))
    ln_ia, ln_il = math.log(ia), math.log(b["il"])
    ln_kclo, ln_kchi = math.log(b["icl"] / ia * sat), math.log(b["ich"] / ia * sat)
    ln_kslo, ln_kshi = math.log(b["isl"] / b["il"]), math.log(b["ish"] / b["il"])
    ln_r = ln_ia - ln_il
    m_lo = ln_r + ln_kclo - ln_kslo - math.log(sat)
    m_hi = ln_r + ln_kchi - ln_kshi - math.log(sat)
    s = suffix(temp)
    return [(f"ln_ia{s}", ln_ia), (f"ln_il{s}", ln_il), (f"ln_kclo{s}", ln_kclo), (f"ln_kchi{s}", ln_kchi),
            (f"ln_kslo{s}", ln_kslo), (f"ln_kshi{s}", ln_kshi), (f"vsg_mv{s}", 1e3 * b["vsg"]),
            (f"ln_r{s}", ln_r), (f"m_lo{s}", m_lo), (f"m_hi{s}", m_hi),
            (f"margin{s}", margin(m_lo, m_hi, TYPICAL)), (f"reads_typical{s}", float(m_lo > 0 > m_hi))]


def main() -> int:
    try:
        work = Path(env("SIGNOFF_DIR"))
        header_path, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        vdd, vref = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VREF"))
        (work / ".spiceinit").write_text(
            (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
            + "set num_threads=1\n")
        header = header_without_temp(Path(header_path).read_text())
        (work / "hdr.spice").write_text(header)
        temps = " ".join(f"{t:g}" for t in TEMPS)

        deck = work / "array.sp"
        deck.write_text(ARRAY_DECK.format(header="hdr.spice", netlist=netlist, root=ROOT, vdd=vdd, vc=VC0,
                                          temps=temps))
        arr = {r["t"]: r["ia"] for r in records(run_ngspice(deck, work), "A")}
        if sorted(arr) != sorted(TEMPS) or not all(arr[t] > 0 for t in TEMPS):
            raise BenchError(f"the array deck read {arr} at {temps} C")

        text = BLOCK_HEAD.format(header="hdr.spice", netlist=netlist, vref=vref, vdd=vdd)
        text += "".join(BLOCK_STEP.format(t=f"{t:g}", ia=arr[t]) for t in TEMPS)
        text += "rusage time\n.endc\n.end\n"
        deck = work / "blocks.sp"
        deck.write_text(text)
        blk = {r["t"]: r for r in records(run_ngspice(deck, work), "B")}
        if sorted(blk) != sorted(TEMPS):
            raise BenchError(f"the block deck read temperatures {sorted(blk)}, expected {temps}")

        out = []
        for t in TEMPS:
            out += figures_at(t, arr[t], blk[t])
        for name, value in out:
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite")
            print(f"{name} = {value:.6g}")
    except (BenchError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as err:
        print(f"blocks_mm: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
