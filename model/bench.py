#!/usr/bin/env python3
"""TEMVIS model bench: block simulations at one corner, the fit, and the Verilog-A model against the extracted core.

Run by signoff as the command bench `model` (signoff/temvis.toml), once for each corner and temperature of its rows,
in $SIGNOFF_DIR, with $SIGNOFF_HEADER (the corner's model cards) and $SIGNOFF_NETLIST (the cells: the drawn mirror
and tracking load as extracted, the other blocks as schematics). Every simulation is ngspice on one thread.

  1. Array: replica_array with VDDC forced (0.7, 0.8, 0.9 V) at 27, 45 and 65 C, once with the kit's sg13_lv cards
     and once with a copy made here with gate tunnelling off (swigate = 0): channel and gate leakage apart.
     The same array at 27 C with VDD (its word-line driver's supply) at 1.08 and 1.32 V: the supply term kv_a.
  2. Blocks (operating points, 27, 45 and 65 C): iref enabled into the tracking load (V_B; I_L from the deck's 0 V
     ammeter vil between iref's NG and the load, i.e. I_L as it reaches the load, after the gated clamp at NG, as the
     core's vam_il reads it; both sinks held at VCMP), with 0 V ammeters added in a copy of iref at the npn's base
     (I_B) and at the V_B clamp MNCB (its leakage I_cl); a second copy whose npn base and clamp are fed from copies of
     V_B (voltage-controlled sources), so that its V_B is the unloaded divider's V_B0, at VREF and VREF -/+ 10 mV (the
     slope kdiv); the npn13G2 alone, as the iref netlist has it (each of its npn13G2 instances with its own parameters:
     emitter count and any parallel copies), at the loaded V_B and collector voltage (I_C, I_B) and 10 mV above it
     (NF); the mirror with its diode forced at 0.01 to 100 nA from VREF (V_SG and both copies held at VCMP); at 27 C,
     iref with its controls (EN) at VDD = 1.08 and 1.32 V (the supply term kv_l, from vil).
     The decks of steps 1 and 2 do not depend on the run's temperature: a second run at the same corner (the same
     decks, header, cells and included files, compared by their contents) reads their output from the first run's,
     kept in build/model/blocks_seen/ (its log says so, without the analysis time, which the first run's log counts).
  3. The fit of model/temvis_lnr.va's parameters (its header has the equations); no point at 0 or 85 C is used.
  4. The core: the margin bench's circuit (benches/held_sensor.inc: drivers, header, extracted mirror, array, iref,
     extracted load, every copy and sink held at VCMP) at $SIGNOFF_TEMP and $SIGNOFF_VDD; I_A and I_L from the
     sensor's 0 V ammeters (vam_ia in series with the array, vam_il between the reference's output NGR and the load's
     NG) at the first strobe, 1.725 ms, and its VREF node.
     Again at the other end of the supply range (other_vdd: 1.32 V for ss, 1.08 V for tt and ff), and, at the
     typical corner only (the row model_vref_slope's corner), at VREF -/+ 10 mV, as benches/vreftol.sp.
  5. The model (build/model/temvis_lnr.osdi, from `make model`) in ngspice with the fitted parameters, at
     $SIGNOFF_TEMP and each core run's VREF node (its bench feeds VREF through 100 Ohm) and supply, and over 0 to
     100 C in 1 C steps at $SIGNOFF_VREF and $SIGNOFF_VDD (the map).

Prints (name = number): lnratio_err = |ln r (model) - ln r (core)| at $SIGNOFF_TEMP; lnr_core and lnr_model;
lnratio_err_vdd, the worse of lnratio_err and the same at the other end of the supply range (lnr_core_vdd2,
lnr_model_vdd2, vdd2_v); margin_core (the core's copies against its sinks, worst of both on the corner's side) and
margin_model (the same from the model); margin_map_min, the model's worst margin from 0 to 85 C in 1 C steps;
params_drift, the largest difference from 0 to 100 C between this fit and the corner's committed set in
model/params.json (which the logic bench, the map and the yield use; `make model-params` renews it) in any of the
three quantities that decide: ln r, m_lo and m_hi (each threshold's copy-to-sink term with ln r; apart as
params_drift_lnr, params_drift_lo, params_drift_hi); at tt only, dlnr_dvref_core and dlnr_dvref_model (per volt at
the macro's VREF node, from the runs at VREF -/+ 10 mV) and vref_slope_err = |model / core - 1|. The fitted
parameters go to params.json in $SIGNOFF_DIR, the map to map.csv. Any simulation that fails, any missing reading or a
fit that cannot be made exits non-zero.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "temvis_lnr.osdi"
COMMITTED = ROOT / "model" / "params.json"
T0 = 300.15
KQ = 1.380649e-23 / 1.602176634e-19
FIT_TEMPS = (27.0, 45.0, 65.0)
VC_LEVELS = (0.7, 0.8, 0.9)
VC0 = 0.8
MIRROR_CURRENTS = (1e-11, 1e-10, 1e-9, 1e-8, 1e-7)
T_STROBE = "1.725m"
VDD_ENDS = (1.08, 1.32)       # the specification's supply range
DVREF = 0.01                  # V: the VREF steps of the slope (as benches/vreftol.sp)
SLOPE_CORNERS = ("tt",)       # the corners of the row model_vref_slope: the core runs at VREF -/+ 10 mV only there


def other_vdd(vdd: float) -> float:
    """The end of the supply range farther from the corner's supply (1.08 V for tt at 1.2 V: the least headroom)."""
    lo, hi = VDD_ENDS
    return hi if abs(hi - vdd) > abs(lo - vdd) + 1e-9 else lo


class BenchError(Exception):
    pass


def env(name: str) -> str:
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"${name} is not set (the bench runs under signoff)")
    return value


def vt(temp_c: float) -> float:
    return KQ * (temp_c + 273.15)


# ---------------------------------------------------------------------------------------------------------------
# Decks and ngspice


def header_without_temp(text: str) -> str:
    """The corner's header with its .temp line removed: each deck sets its own temperature."""
    lines = [line for line in text.splitlines() if not line.lower().startswith(".temp")]
    if len(lines) == len(text.splitlines()):
        raise BenchError("the header has no .temp line")
    return "\n".join(lines) + "\n"


def gate_off_header(header: str, work: Path) -> str:
    """The header with the sg13_lv MOS cards replaced by copies whose gate tunnelling is off (swigate = 0)."""
    match = re.search(r"^\.lib\s+(\S*cornerMOSlv\.lib)\s+(\S+)", header, re.M)
    if not match:
        raise BenchError("the header loads no cornerMOSlv.lib")
    kit = Path(match.group(1)).parent
    out = work / "models_gate_off"
    out.mkdir(exist_ok=True)
    parm = (kit / "sg13g2_moslv_parm.lib").read_text()
    parm_off, n = re.subn(r"(swigate\s*=\s*)1\.0", r"\g<1>0.0", parm)
    if n == 0 or re.search(r"swigate\s*=\s*1", parm_off):
        raise BenchError("swigate = 1.0 not found (or left) in the kit's sg13g2_moslv_parm.lib")
    (out / "sg13g2_moslv_parm.lib").write_text(parm_off)
    mod = (kit / "sg13g2_moslv_mod.lib").read_text()
    mod = re.sub(r"^(\s*\.include\s+)sg13g2_moslv_parm\.lib", rf"\g<1>{out}/sg13g2_moslv_parm.lib", mod, flags=re.M)
    (out / "sg13g2_moslv_mod.lib").write_text(mod)
    corner = (kit / "cornerMOSlv.lib").read_text()
    corner = re.sub(r"^(\s*\.include\s+)sg13g2_moslv_mod\.lib", rf"\g<1>{out}/sg13g2_moslv_mod.lib", corner, flags=re.M)
    corner = re.sub(r"^(\s*\.include\s+)(sg13g2_moslv_(?!mod\.lib)[a-z_]*\.lib)", rf"\g<1>{kit}/\2", corner, flags=re.M)
    (out / "cornerMOSlv.lib").write_text(corner)
    return header.replace(match.group(0), f".lib {out}/cornerMOSlv.lib {match.group(2)}")


IREF_PORTS = ("VREF", "EN", "ENB", "NG", "VCMP", "VSS", "VE")  # the order in which BLOCK_DECK wires iref's copies


def iref_subckt(netlist_text: str) -> tuple[str, list[str]]:
    """The port list and body lines of the netlist's .subckt iref; its ports must be IREF_PORTS, in that order."""
    m = re.search(r"^\.subckt\s+iref\s+([^\n]*)\n(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise BenchError("the netlist holds no .subckt iref")
    ports = m.group(1).split()
    if [p.upper() for p in ports] != list(IREF_PORTS):
        raise BenchError(f"iref's ports are {ports}; the block deck wires {list(IREF_PORTS)}")
    return " ".join(ports), m.group(2).splitlines()


def is_npn(fields: list[str]) -> bool:
    """An instance of the kit's npn13G2 subcircuit (X name, C B E substrate, model name): found by model, not name."""
    return bool(fields) and fields[0].upper().startswith("X") and len(fields) > 5 and fields[5].lower() == "npn13g2"


def iref_variants(netlist_text: str) -> str:
    """Two copies of the netlist's iref: iref_probe, with 0 V ammeters vqb at the npns' base and vcb at the V_B clamp
    (electrically the same), and iref_open, whose npn base and clamp are fed from voltage-controlled copies of their
    nodes, so that V_B is the divider's unloaded V_B0.

    What it depends on, in the iref netlist (schematic or any other view): the ports IREF_PORTS in that order; the
    npns are the X instances of the kit's subcircuit npn13G2 (found by model name, however they are named, one or
    several in parallel; nodes C B E substrate), their bases all on one net, so that vqb carries their base current
    together; the clamp is the one X MOS instance with its drain or source on the net named VB (found by net name).
    Nothing is found by a device's name, and nothing inside a device is probed."""
    ports, body = iref_subckt(netlist_text)
    out = {"probe": [], "open": []}
    bases = set()
    found_q = found_c = 0
    for line in body:
        f = line.split()
        probe = open_ = line
        if is_npn(f):
            found_q += 1
            bases.add(f[2])
            f[2] = "VBQ_"
            probe = open_ = " ".join(f)
        elif f and f[0].upper().startswith("X") and len(f) > 5 and "mos" in f[5].lower() and "VB" in (f[1], f[3]):
            found_c += 1
            k = 1 if f[1] == "VB" else 3
            f[k] = "VBC_"
            probe = " ".join(f) + "\nvcb VB VBC_ 0"
            open_ = " ".join(f) + "\necb VBC_ 0 VB 0 1"
        out["probe"].append(probe)
        out["open"].append(open_)
    if found_q < 1 or found_c != 1:
        raise BenchError(f"iref: {found_q} npn13G2 instances and {found_c} MOS on VB, expected at least one npn and"
                         " one clamp")
    if len(bases) != 1:
        raise BenchError(f"iref: the npn13G2 instances' bases are on {sorted(bases)}, not on one net")
    base = bases.pop()
    out["probe"].append(f"vqb {base} VBQ_ 0")
    out["open"].append(f"eqb VBQ_ 0 {base} 0 1")
    return "".join(f".subckt iref_{k} {ports}\n" + "\n".join(v) + f"\n.ends iref_{k}\n" for k, v in out.items())


def npn_alone(netlist_text: str) -> str:
    """The iref netlist's npn13G2 instances, each with its own model parameters as netlisted (emitter count Nx, selft,
    any multiplier), at the block deck's nodes: collector cq, base bq, emitter and substrate at 0. A reference with N
    npns in parallel (N instances, or one with a multiplier) is fitted as the whole it is. Found as iref_variants finds
    them (by model name in .subckt iref)."""
    _, body = iref_subckt(netlist_text)
    lines = [f"xq{k} cq bq 0 0 " + " ".join(f[5:]) for k, f in enumerate(l.split() for l in body if is_npn(l.split()))]
    if not lines:
        raise BenchError("iref: no npn13G2 instance")
    return "\n".join(lines)


SEEN = ROOT / "build" / "model" / "blocks_seen"   # outputs of the temperature-free decks, by the digest of their inputs
TEMPERATURE_FREE = ("arr_full", "arr_chan", "arr_vdd_lo", "arr_vdd_hi", "blocks")


def inputs_digest(text: str, work: Path, base: Path, seen: set[Path] | None = None) -> str:
    """sha256 of a deck and of every file it includes (.include, .lib; relative to the including file's folder),
    followed down, with the run's folder named alike in every run (the gate-off cards carry it in their paths) and
    comment lines left out. A name that resolves to no file counts by its text."""
    seen = set() if seen is None else seen
    h = hashlib.sha256()
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue  # a comment line (the header's first names the run's temperature)
        h.update(line.replace(str(work), "<run>").encode() + b"\n")
        m = re.match(r"^\s*\.(?:include|inc|lib)\s+[\"']?([^\s\"']+)", line, re.I)
        if m:
            path = Path(m.group(1))
            path = path if path.is_absolute() else base / path
            if path.is_file() and path.resolve() not in seen:
                seen.add(path.resolve())
                h.update(inputs_digest(path.read_text(errors="replace"), work, path.parent, seen).encode())
    return h.hexdigest()


def run_or_reuse(name: str, deck: Path, work: Path) -> str:
    """A temperature-free deck's output: from an earlier run of the same inputs at this corner, or ngspice's."""
    init = work / ".spiceinit"
    key = inputs_digest(init.read_text() + deck.read_text(), work, work)
    kept = SEEN / f"{name}_{key}.out"
    if kept.is_file():
        text = kept.read_text()
        print(f"model: {deck.name}: the same inputs ran before at this corner; output reused", file=sys.stderr)
        # its analysis time was counted in the run that made it
        deck.with_suffix(".log").write_text(
            f"* reused: {deck.name} with the same inputs ran before (build/model/blocks_seen/{kept.name})\n"
            + re.sub(r"^(Total (analysis|elapsed) time)", r"(reused) \1", text, flags=re.M))
        return text
    text = run_ngspice(deck, work)
    SEEN.mkdir(parents=True, exist_ok=True)
    tmp = kept.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(text)
    tmp.replace(kept)
    return text


def run_ngspice(deck: Path, work: Path) -> str:
    """Runs one deck in batch mode on one thread; returns its output, or fails on any error."""
    log = deck.with_suffix(".log")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True, timeout=1800)
    text = proc.stdout + proc.stderr
    log.write_text(text)
    for line in text.splitlines():
        if line.startswith("Total analysis time") or line.startswith("Total elapsed time"):
            print(f"model: {deck.name}: {line}", file=sys.stderr)
    bad = [l for l in text.splitlines() if re.search(r"\berror\b|timestep too small|simulation interrupted", l, re.I)
           and "Error opening" not in l]
    if proc.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name} (see {log}): {bad[:3]}")
    return text


def records(text: str, tag: str) -> list[dict[str, float]]:
    """Lines 'TAG k=v k=v ...' printed by a deck's echo commands."""
    out = []
    for line in text.splitlines():
        if line.startswith(tag + " "):
            rec = {}
            for item in line.split()[1:]:
                key, _, value = item.partition("=")
                try:
                    rec[key] = float(value)
                except ValueError as exc:
                    raise BenchError(f"unparsed reading '{item}' in: {line}") from exc
            out.append(rec)
    return out


ARRAY_DECK = """* model bench: replica array leakage against temperature and VDDC ({label})
.include {header}
.include {netlist}
.include {root}/spice/replica_array.spice
vdd vdd 0 {vdd}
* VDDC rises with WR held (the array is written while it powers up, as in the core), then three plateaus of 8 us
* (the cells' nodes settle within 1 us of each step: read 0.5 us before its end)
vc vdc 0 pwl(0 0 2u {v0} 14u {v0} 14.1u {v1} 22u {v1} 22.1u {v2} 30u {v2})
vwr wrs 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
rwr wrs wr 1k
xa vdc wr vdd 0 replica_array
.control
set num_threads=1
* reltol 1e-3: the same currents to 6 digits as 1e-4 at tt, in 0.6 of the CPU
option reltol=1e-3
foreach t {temps}
  option temp=$t
  tran 0.1u 30u 0 1u
  let ia = -i(vc)
  meas tran i0 find ia at=13.5u
  meas tran i1 find ia at=21.5u
  meas tran i2 find ia at=29.5u
  echo "A t=$t i0=$&i0 i1=$&i1 i2=$&i2"
end
rusage time
.endc
.end
"""

BLOCK_DECK = """* model bench: reference, tracking load, npn13G2 and mirror at their operating points
.include {header}
.include {netlist}
* iref with ammeters at the npn's base and the V_B clamp, and iref with both fed from copies of V_B (model/bench.py)
{iref_variants}
vref vref 0 {vref}
ven en 0 {vdd}
venb enb 0 0
* iref enabled into the tracking load; both sinks held at VCMP. I_L is read by the 0 V ammeter vil between iref's NG
* output and the load: I_L as it reaches the load, after the gated clamp MNCG at NG, as the core's vam_il reads it
* (it was read inside the cell, from the output device MPO, before that clamp's leakage)
xref vref en enb ngo vcmp 0 0 iref_probe
* the unloaded divider: its own VREF source (stepped -/+ 10 mV), its output into a 0 V source
vro vro 0 {vref}
xro vro en enb ngx vcmpx 0 0 iref_open
vngx ngx 0 0
vil ngo ng 0
xld ng snk_lo snk_hi 0 trackload
esl snk_lo 0 vcmp 0 1
esh snk_hi 0 vcmp 0 1
* the npn13G2 alone, as the iref netlist has it (each instance with its parameters: emitter count, selft, any parallel
* copies; model/bench.py npn_alone), at the base and collector voltages found there, its emitter at 0
vbq bq 0 0.64
vcq cq 0 0.5
{npn_alone}
* the mirror from VREF (the header's drop at nA is left out), its diode forced, its copies held at VCMP
xm vref vdc cpy_lo cpy_hi 0 mirror
ia vdc 0 1n
ecl cpy_lo 0 vcmp 0 1
ech cpy_hi 0 vcmp 0 1
.control
set num_threads=1
foreach t {temps}
  option temp=$t
  op
  let il = i(vil)
  let isl = -i(esl)
  let ish = -i(esh)
  let vb = v(xref.vb)
  let vpdg = v(xref.pdg)
  let vcm = v(vcmp)
  echo "R t=$t vb=$&vb vc=$&vpdg vcmp=$&vcm il=$&il isl=$&isl ish=$&ish"
  set vbs = "$&vb"
  set vcs = "$&vpdg"
  * the base and clamp currents in iref, and the unloaded divider at VREF and VREF -/+ 10 mV (each op makes a plot
  * of its own: readings are kept as strings)
  let ibq = i(v.xref.vqb)
  let icl = i(v.xref.vcb)
  let vb0 = v(xro.vb)
  set b1 = "ib=$&ibq icl=$&icl vb0=$&vb0"
  alter vro dc = {vref_lo}
  op
  let vb0lo = v(xro.vb)
  set b2 = "vb0lo=$&vb0lo"
  alter vro dc = {vref_hi}
  op
  let vb0hi = v(xro.vb)
  echo "B t=$t $b1 $b2 vb0hi=$&vb0hi"
  alter vro dc = {vref}
  alter vbq dc = $vbs
  alter vcq dc = $vcs
  op
  let ic = -i(vcq)
  let ib = -i(vbq)
  let vbe = v(bq)
  echo "Q t=$t vbe=$&vbe ic=$&ic ib=$&ib"
  let vup = v(bq) + 0.01
  set vus = "$&vup"
  alter vbq dc = $vus
  op
  let ic = -i(vcq)
  let vbe = v(bq)
  echo "U t=$t vbe=$&vbe ic=$&ic"
  foreach i {currents}
    alter ia dc = $i
    op
    let vsg = v(vref) - v(vdc)
    let icl = i(ecl)
    let ich = i(ech)
    echo "M t=$t i=$i vsg=$&vsg icl=$&icl ich=$&ich"
  end
end
* the supply term of the reference: its controls at both ends of the supply range, 27 C
option temp=27
alter ia dc = 1n
foreach v {vdd_ends}
  alter ven dc = $v
  op
  let il = i(vil)
  echo "S v=$v il=$&il"
end
rusage time
.endc
.end
"""

MODEL_DECK = """* model bench: temvis_lnr (Verilog-A, OpenVAF) with the fitted parameters
.model tvmodel temvis_lnr {params}
.model tvcommitted temvis_lnr {committed}
vref vref 0 {vref}
vdd vdd 0 {vdd}
n1 vref vdd lnr mlo mhi tvmodel
* the committed parameter set of this corner (model/params.json, for the logic bench, map and yield)
n2 vref vdd lnr_c mlo_c mhi_c tvcommitted
.temp {temp}
.control
pre_osdi {osdi}
set num_threads=1
{points}
alter vref dc = {vref_map}
alter vdd dc = {vdd_map}
dc temp 0 100 1
wrdata map.txt v(lnr) v(mlo) v(mhi) v(lnr_c) v(mlo_c) v(mhi_c)
.endc
.end
"""


def model_points(points: list[tuple[float, float]]) -> str:
    """An operating point of the model deck at each (VREF, VDD), printed as 'P k=INDEX lnr=... mlo=... mhi=...'."""
    lines = []
    for k, (v_ref, v_dd) in enumerate(points):
        lines += [f"alter vref dc = {v_ref:.9g}", f"alter vdd dc = {v_dd:.9g}", "op",
                  f'echo "P k={k} lnr=$&v(lnr) mlo=$&v(mlo) mhi=$&v(mhi)"']
    return "\n".join(lines)


def core_header(header: str, vdd: float, vref: float) -> str:
    """The corner's header with its supply and reference parameters set to one core run's."""
    out, n = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:.6g}", header, flags=re.M | re.I)
    out, m = re.subn(r"^\.param\s+vref\s*=\s*\S+", f".param vref={vref:.6g}", out, flags=re.M | re.I)
    if n != 1 or m != 1:
        raise BenchError("the header has not one .param vdd and one .param vref line")
    return out


def core_deck(header: str, netlist: str, vdd: float, vref: float, temp: float) -> str:
    """The margin bench's circuit (benches/held_sensor.inc) with its cells from $SIGNOFF_NETLIST."""
    inc = (ROOT / "benches" / "held_sensor.inc").read_text()
    body = []
    for line in inc.splitlines():
        low = line.strip().lower()
        if low.startswith(".include"):
            path = line.split()[1]
            if "build/xschem/" in path:
                continue  # the cells come from $SIGNOFF_NETLIST (drawn ones extracted)
            line = f".include {(ROOT / 'benches' / path).resolve()}"
        body.append(line)
    return "\n".join([
        "* model bench: the core of the margin bench at the corner's temperature and supply",
        f".include {header}", f".include {netlist}", f".temp {temp}",
        *body,
        # solver as benches/margin.sp: reltol 1e-3, noopiter (straight to gmin stepping) and a 20 us largest step
        ".control", "set num_threads=1", "option reltol=1e-3 noopiter",
        # I_A and I_L from the sensor's 0 V ammeters (spice/temvis_sensor.spice), the same in every view of its blocks:
        # vam_ia in series with the array's supply, vam_il between the reference's output NGR and the load's NG (I_L
        # as it reaches the load, after the gated clamp at NG; it was read inside iref, from its output device)
        "save i(ecl) i(ech) i(esl) i(esh) v(xsens.vddc) v(vref) i(v.xsens.vam_ia) i(v.xsens.vam_il)",
        "tran 1u 1.73m 0 20u", "rusage time",
        "let ia = i(v.xsens.vam_ia)",
        "let il = i(v.xsens.vam_il)",
        f"meas tran ia_s find ia at={T_STROBE}", f"meas tran il_s find il at={T_STROBE}",
        f"meas tran cl_s find i(ecl) at={T_STROBE}", f"meas tran ch_s find i(ech) at={T_STROBE}",
        f"meas tran sl_s find i(esl) at={T_STROBE}", f"meas tran sh_s find i(esh) at={T_STROBE}",
        f"meas tran vc_s find v(xsens.vddc) at={T_STROBE}", f"meas tran vr_s find v(vref) at={T_STROBE}",
        'echo "C ia=$&ia_s il=$&il_s cl=$&cl_s ch=$&ch_s sl=$&sl_s sh=$&sh_s vddc=$&vc_s vref=$&vr_s"',
        ".endc", ".end", ""])


# ---------------------------------------------------------------------------------------------------------------
# The fit (equations as in model/temvis_lnr.va)


def solve3(temps, values, basis) -> np.ndarray:
    a = np.array([basis(t) for t in temps])
    return np.linalg.solve(a, np.asarray(values))


def arrhenius_basis(temp_c: float) -> list[float]:
    t = temp_c + 273.15
    return [1.0, -(1.0 / t - 1.0 / T0), math.log(t / T0)]


def fit(arr_full, arr_ch, blocks, npn, npn_up, mirror, div, arr_vdd, supply) -> dict[str, float]:
    # vdd0: the supply of the fit's array and block runs (the corner's), about which the supply terms move
    p: dict[str, float] = {"vc0": VC0, "vdd0": float(env("SIGNOFF_VDD"))}
    temps = [r["t"] for r in arr_full]
    if sorted(temps) != sorted(FIT_TEMPS) or sorted(r["t"] for r in arr_ch) != sorted(FIT_TEMPS):
        raise BenchError(f"array runs at {temps}, expected {FIT_TEMPS}")
    full = {r["t"]: np.array([r["i0"], r["i1"], r["i2"]]) for r in arr_full}
    chan = {r["t"]: np.array([r["i0"], r["i1"], r["i2"]]) for r in arr_ch}
    vcs = np.array(VC_LEVELS)
    lnch_at0, lng_at0, dch, dg = [], [], [], []
    for t in FIT_TEMPS:
        ich, ig = chan[t], full[t] - chan[t]
        if np.any(ich <= 0) or np.any(ig <= 0):
            raise BenchError(f"array at {t} C: channel {ich} and gate {ig} leakage must both be positive")
        s_ch, c_ch = np.polyfit(vcs - VC0, np.log(ich), 1)
        s_g, c_g = np.polyfit(vcs - VC0, np.log(ig), 1)
        lnch_at0.append(c_ch); lng_at0.append(c_g)
        dch.append(s_ch * (t + 273.15) / T0); dg.append(s_g)
    c = solve3(FIT_TEMPS, lnch_at0, arrhenius_basis)
    p.update(lnich0=c[0], ea_ch=c[1], xt_ch=c[2], dch0=float(np.mean(dch)), d_g=float(np.mean(dg)))
    g = np.polyfit(np.array(FIT_TEMPS) - (T0 - 273.15), lng_at0, 1)
    p.update(lnig0=g[1], tc_g=g[0])

    # mirror diode: V_SG = vsg0 + tc_sg (T - T0) + n_sg V_T [ln(I / 1 nA) - ln(1 - exp(-V_SG / V_T))]
    rows, rhs, kc_lo, kc_hi = [], [], [], []
    for r in mirror:
        v_t = vt(r["t"])
        sat = 1.0 - math.exp(-r["vsg"] / v_t)
        rows.append([1.0, r["t"] + 273.15 - T0, v_t * (math.log(r["i"] / 1e-9) - math.log(sat))])
        rhs.append(r["vsg"])
        if 1e-10 <= r["i"] <= 1e-8:
            kc_lo.append(r["icl"] / r["i"] * sat); kc_hi.append(r["ich"] / r["i"] * sat)
    m = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)[0]
    p.update(vsg0=m[0], tc_sg=m[1], n_sg=m[2], k_clo=float(np.mean(kc_lo)), k_chi=float(np.mean(kc_hi)))

    # npn: ln I_C = ln IS(T) + V_BE / (nf V_T), with ln IS(T) in the VBIC form (three points, exact)
    q = {r["t"]: r for r in npn}
    u = {r["t"]: r for r in npn_up}
    nfs = [(u[t]["vbe"] - q[t]["vbe"]) / (vt(t) * math.log(u[t]["ic"] / q[t]["ic"])) for t in FIT_TEMPS]
    nf = float(np.mean(nfs))
    lnis = [math.log(q[t]["ic"]) - q[t]["vbe"] / (nf * vt(t)) for t in FIT_TEMPS]
    c = solve3(FIT_TEMPS, lnis, arrhenius_basis)
    p.update(nf=nf, lnis0=c[0], ea_q=c[1], xt_q=c[2])
    # beta(T) = beta0 (T / T0)^xt_b, least squares over the three points
    lt = [math.log((t + 273.15) / T0) for t in FIT_TEMPS]
    lb = [math.log(q[t]["ic"] / q[t]["ib"]) for t in FIT_TEMPS]
    b = np.polyfit(lt, lb, 1)
    p.update(beta0=math.exp(b[1]), xt_b=b[0])
    # divider, each term from its own block point: the unloaded V_B0 (npn base and clamp fed from copies of V_B) at
    # VREF -/+ 10 mV gives its slope kdiv, and at VREF its offset vbo and temperature term tc_vb; the sag V_B0 - V_B
    # against the base and clamp currents read in iref gives rth(T) = rth0 (1 + tc_r (T - T0)); the clamp's leakage
    # I_cl(T) is fitted in the VBIC-like form through its three points (exact)
    vref = float(env("SIGNOFF_VREF"))
    bl = {r["t"]: r for r in blocks}
    dv = {r["t"]: r for r in div}
    if sorted(dv) != sorted(FIT_TEMPS):
        raise BenchError(f"divider points at {sorted(dv)}, expected {FIT_TEMPS}")
    dts = np.array(FIT_TEMPS) - (T0 - 273.15)
    kdiv = float(np.mean([(dv[t]["vb0hi"] - dv[t]["vb0lo"]) / (2 * DVREF) for t in FIT_TEMPS]))
    g = np.polyfit(dts, [dv[t]["vb0"] - kdiv * vref for t in FIT_TEMPS], 1)
    p.update(kdiv=kdiv, vbo=g[1], tc_vb=g[0])
    if any(dv[t]["icl"] <= 0 for t in FIT_TEMPS):
        raise BenchError(f"the V_B clamp's leakage is not positive: {[dv[t]['icl'] for t in FIT_TEMPS]}")
    c = solve3(FIT_TEMPS, [math.log(dv[t]["icl"]) for t in FIT_TEMPS], arrhenius_basis)
    p.update(lncl0=c[0], ea_cl=c[1], xt_cl=c[2])
    load = [dv[t]["ib"] + dv[t]["icl"] for t in FIT_TEMPS]
    if min(load) <= 0:
        raise BenchError(f"the divider's load (base and clamp currents) is not positive: {load}")
    r = np.polyfit(dts, [(dv[t]["vb0"] - bl[t]["vb"]) / ld for t, ld in zip(FIT_TEMPS, load)], 1)
    if r[1] <= 0:
        # V_B does not sag with its load (the npn's base is not on VB): no sag term
        print(f"model: the divider's Thevenin resistance reads {r[1]:.4g} Ohm; set to 0", file=sys.stderr)
        p.update(rth0=0.0, tc_r=0.0)
    else:
        p.update(rth0=r[1], tc_r=r[0] / r[1])
    # supply terms (27 C): the array at VC0 (its middle plateau) and the reference's output at both ends of the range
    av = {r["v"]: r for r in arr_vdd}
    sv = {r["v"]: r for r in supply}
    lo, hi = VDD_ENDS
    if sorted(av) != sorted(VDD_ENDS) or sorted(sv) != sorted(VDD_ENDS):
        raise BenchError(f"supply points at {sorted(av)} and {sorted(sv)}, expected {VDD_ENDS}")
    p.update(kv_a=math.log(av[hi]["i1"] / av[lo]["i1"]) / (hi - lo), kv_l=math.log(sv[hi]["il"] / sv[lo]["il"]) / (hi - lo))
    # down-mirror and sinks
    kd = np.polyfit(np.array(FIT_TEMPS) - (T0 - 273.15), [bl[t]["il"] / q[t]["ic"] for t in FIT_TEMPS], 1)
    p.update(kd0=kd[1], kd1=kd[0] / kd[1])
    p.update(k_slo=float(np.mean([bl[t]["isl"] / bl[t]["il"] for t in FIT_TEMPS])),
             k_shi=float(np.mean([bl[t]["ish"] / bl[t]["il"] for t in FIT_TEMPS])))
    if not p["k_shi"] > p["k_slo"] > 0:
        raise BenchError(f"sinks out of order: LO {p['k_slo']:.4g}, HI {p['k_shi']:.4g} times I_L")
    return {key: float(value) for key, value in p.items()}


def margin(m_lo: float, m_hi: float, code: int) -> float:
    """The worst decision margin on the corner's side (as tools/margin.py): m = ln(copy / sink)."""
    lo = math.exp(m_lo) if code & 1 else math.exp(-m_lo)
    hi = math.exp(m_hi) if (code >> 1) & 1 else math.exp(-m_hi)
    return min(lo, hi)


def main() -> int:
    try:
        work = Path(env("SIGNOFF_DIR"))
        header_path, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        temp, vdd, vref = float(env("SIGNOFF_TEMP")), float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VREF"))
        code = int(env("SIGNOFF_CORNER_CODE"))
        corner = env("SIGNOFF_CORNER")
        if not OSDI.is_file():
            raise BenchError(f"{OSDI} is missing (make model)")
        (work / ".spiceinit").write_text(
            (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
            + "set num_threads=1\n")
        header = header_without_temp(Path(header_path).read_text())
        (work / "hdr.spice").write_text(header)
        (work / "hdr_gate_off.spice").write_text(gate_off_header(header, work))
        temps = " ".join(f"{t:g}" for t in FIT_TEMPS)
        common = dict(netlist=netlist, root=ROOT, vref=vref)
        levels = dict(v0=VC_LEVELS[0], v1=VC_LEVELS[1], v2=VC_LEVELS[2])
        # the core runs: (name, supply, reference at the bench's source)
        vdd2 = other_vdd(vdd)
        core_runs = [("core", vdd, vref), ("core_vdd2", vdd2, vref)]
        if corner in SLOPE_CORNERS:
            core_runs += [("core_vref_lo", vdd, vref - DVREF), ("core_vref_hi", vdd, vref + DVREF)]
        decks = {
            "arr_full": ARRAY_DECK.format(label="kit cards", header="hdr.spice", temps=temps, vdd=vdd, **levels,
                                          **common),
            "arr_chan": ARRAY_DECK.format(label="gate tunnelling off", header="hdr_gate_off.spice", temps=temps,
                                          vdd=vdd, **levels, **common),
            "arr_vdd_lo": ARRAY_DECK.format(label=f"kit cards, VDD = {VDD_ENDS[0]} V", header="hdr.spice", temps="27",
                                            vdd=VDD_ENDS[0], **levels, **common),
            "arr_vdd_hi": ARRAY_DECK.format(label=f"kit cards, VDD = {VDD_ENDS[1]} V", header="hdr.spice", temps="27",
                                            vdd=VDD_ENDS[1], **levels, **common),
            "blocks": BLOCK_DECK.format(header="hdr.spice", currents=" ".join(f"{i:g}" for i in MIRROR_CURRENTS),
                                        temps=temps, vdd=vdd, iref_variants=iref_variants(Path(netlist).read_text()),
                                        npn_alone=npn_alone(Path(netlist).read_text()),
                                        vref_lo=f"{vref - DVREF:.6g}", vref_hi=f"{vref + DVREF:.6g}",
                                        vdd_ends=" ".join(f"{v:g}" for v in VDD_ENDS), **common),
        }
        for name, v_dd, v_ref in core_runs:
            (work / f"hdr_{name}.spice").write_text(core_header(header, v_dd, v_ref))
            decks[name] = core_deck(f"{work}/hdr_{name}.spice", netlist, v_dd, v_ref, temp)
        out = {}
        for name, text in decks.items():
            deck = work / f"{name}.sp"
            deck.write_text(text)
            out[name] = run_or_reuse(name, deck, work) if name in TEMPERATURE_FREE else run_ngspice(deck, work)
        arr_full, arr_ch = records(out["arr_full"], "A"), records(out["arr_chan"], "A")
        arr_vdd = [{**records(out[n], "A")[0], "v": v} for n, v in (("arr_vdd_lo", VDD_ENDS[0]),
                                                                      ("arr_vdd_hi", VDD_ENDS[1]))
                   if len(records(out[n], "A")) == 1]
        blocks, npn, npn_up = records(out["blocks"], "R"), records(out["blocks"], "Q"), records(out["blocks"], "U")
        mirror, div, supply = records(out["blocks"], "M"), records(out["blocks"], "B"), records(out["blocks"], "S")
        if len(blocks) != 3 or len(npn) != 3 or len(npn_up) != 3 or len(mirror) != 3 * len(MIRROR_CURRENTS) \
                or len(div) != 3 or len(supply) != len(VDD_ENDS) or len(arr_vdd) != len(VDD_ENDS):
            raise BenchError("the block or array decks printed too few readings")
        cores = {}
        for name, v_dd, v_ref in core_runs:
            rec = records(out[name], "C")
            if len(rec) != 1:
                raise BenchError(f"the core deck {name} printed no reading")
            c = rec[0]
            if not (c["ia"] > 0 and c["il"] > 0 and c["cl"] > 0 and c["ch"] > 0 and c["sl"] < 0 and c["sh"] < 0):
                raise BenchError(f"core currents of the wrong sign in {name}: {c}")
            # the model at the macro's VREF node: the core's bench feeds VREF through 100 Ohm of pin and wiring, whose
            # drop (about 1 mV at ff, 85 C) belongs to the bench's source, not to the macro
            if not 0.9 * v_ref < c["vref"] <= v_ref:
                raise BenchError(f"the core's VREF node reads {c['vref']} V against {v_ref} V at its source ({name})")
            cores[name] = dict(c, vdd=v_dd, lnr=math.log(c["ia"] / c["il"]))
        params = fit(arr_full, arr_ch, blocks, npn, npn_up, mirror, div, arr_vdd, supply)
        (work / "params.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")

        model = work / "model.sp"
        committed = json.loads(COMMITTED.read_text())["corners"].get(corner)
        if committed is None or sorted(committed) != sorted(params):
            raise BenchError(f"{COMMITTED} holds no parameter set for corner {corner} with these names"
                             " (`make model-params` renews it)")
        names = [n for n, _, _ in core_runs]
        points = [(cores[n]["vref"], cores[n]["vdd"]) for n in names]
        (work / "map.txt").unlink(missing_ok=True)
        model.write_text(MODEL_DECK.format(params=" ".join(f"{k}={v:.10g}" for k, v in sorted(params.items())),
                                           committed=" ".join(f"{k}={v:.10g}" for k, v in sorted(committed.items())),
                                           vref=points[0][0], vdd=vdd, points=model_points(points), vref_map=vref,
                                           vdd_map=vdd, temp=temp, osdi=OSDI))
        rec = {int(r["k"]): r for r in records(run_ngspice(model, work), "P")}
        if sorted(rec) != list(range(len(points))):
            raise BenchError("the model deck printed too few readings")
        mod = {n: rec[k] for k, n in enumerate(names)}
        data = np.loadtxt(work / "map.txt")
        if data.ndim != 2 or data.shape != (101, 12):
            raise BenchError("the model's map has not 101 points of 6 quantities")
        tcol, lnr_map, mlo_map, mhi_map = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
        lnr_c, mlo_c, mhi_c = data[:, 7], data[:, 9], data[:, 11]
        with open(work / "map.csv", "w") as fh:
            fh.write("temp_c,lnr,m_lo,m_hi\n")
            for row in zip(tcol, lnr_map, mlo_map, mhi_map):
                fh.write(",".join(f"{x:.6g}" for x in row) + "\n")
        in_range = tcol <= 85.0 + 1e-9
        map_min = min(margin(a, b, code) for a, b in zip(mlo_map[in_range], mhi_map[in_range]))

        c, mp = cores["core"], mod["core"]
        margin_core = margin(math.log(c["cl"] / -c["sl"]), math.log(c["ch"] / -c["sh"]), code)
        err = abs(mp["lnr"] - c["lnr"])
        err2 = abs(mod["core_vdd2"]["lnr"] - cores["core_vdd2"]["lnr"])
        drift = {"lnr": float(np.max(np.abs(lnr_c - lnr_map))), "lo": float(np.max(np.abs(mlo_c - mlo_map))),
                 "hi": float(np.max(np.abs(mhi_c - mhi_map)))}
        figures = [
            ("lnratio_err", err),
            ("lnr_core", c["lnr"]), ("lnr_model", mp["lnr"]),
            ("lnratio_err_vdd", max(err, err2)),
            ("lnr_core_vdd2", cores["core_vdd2"]["lnr"]), ("lnr_model_vdd2", mod["core_vdd2"]["lnr"]),
            ("vdd2_v", vdd2),
            ("margin_core", margin_core), ("margin_model", margin(mp["mlo"], mp["mhi"], code)),
            ("margin_map_min", map_min),
            ("params_drift", max(drift.values())),
            ("params_drift_lnr", drift["lnr"]), ("params_drift_lo", drift["lo"]), ("params_drift_hi", drift["hi"]),
            ("vddc_core_v", c["vddc"]), ("vref_chip_v", c["vref"]),
        ]
        if corner in SLOPE_CORNERS:
            lo, hi = cores["core_vref_lo"], cores["core_vref_hi"]
            dv = hi["vref"] - lo["vref"]
            s_core = (hi["lnr"] - lo["lnr"]) / dv
            s_model = (mod["core_vref_hi"]["lnr"] - mod["core_vref_lo"]["lnr"]) / dv
            figures += [("dlnr_dvref_core", s_core), ("dlnr_dvref_model", s_model),
                        ("vref_slope_err", abs(s_model / s_core - 1.0))]
        for name, value in figures:
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite")
            print(f"{name} = {value:.6g}")
    except (BenchError, OSError, ValueError, KeyError, np.linalg.LinAlgError, subprocess.TimeoutExpired) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
