* iref_block_tb: the reference (iref) alone, enabled: its divider's taps against their design fractions
*
* The row judges the divider as drawn: each tap must sit at its design fraction of the top of the divider, VB at
* 16/25 (the npn's base) and VCMP at 13/25 (the comparators' threshold). A tap taken from a neighbouring unit moves
* its fraction by one of the 25 units, 1/16 (0.065 in ln) at VB, 1/13 (0.08) at VCMP.
* The top of the divider (RTOP) is inside the cell, behind the top switch MPS: the fractions are taken of VREF, the
* port, in the enabled state (EN = VDD, ENB = VSS), so the figures carry MPS's drop (about 1 kOhm at the divider's
* 2.3 uA, 0.0025 in ln) and the npn's base current through the divider's 0.1 MOhm at VB (up to 1.5 mV, 0.0023;
* doc/failures.md F4); both lower the two taps by the same factor. VB is read at the cell's net VB, which the layout
* labels in its top cell.
* NG is held at 0.15 V (the tracking load's input NG at I_L, tt, 27 C) by a source that reads I_L; VE is tied to VSS
* through a 0 V ammeter that reads the npn's emitter current. VCMP is a free port (the comparators' gates).
* gmin is 1e-15 S, so that the simulator's own conductance does not load the nA nodes.
* Figures:
*   vb_ratio_err     |ln(V_B / (16/25 V_VREF))|
*   vcmp_ratio_err   |ln(V_VCMP / (13/25 V_VREF))|
*   tap_ratio_err    the worse of the two (the row's figure); a tap at 0 V reads as a large finite error
*   vb_frac, vcmp_frac   V_B / V_VREF and V_VCMP / V_VREF (0.64 and 0.52 by design)
*   i_l_na           I_L into NG at 0.15 V; i_e_ua the npn's emitter current; i_vref_ua the current from VREF
.param vdd=1.2 vref=1.0 corner_code=1
.option gmin=1e-15

vvdd vdd 0 {vdd}
vvref vref 0 {vref}
ven en 0 {vdd}
venb enb 0 0
xdut vref en enb ngo vcmp 0 veo iref
* ammeters: I_L into the load-like NG, and the emitter current into VSS
vil ngo ng 0
vng ng 0 0.15
vqe veo 0 0
cw_vcmp vcmp 0 20f

.control
set num_threads=1
op
let v_ref = v(vref)
let v_b = max(v(xdut.vb), 1e-6)
let v_cmp = max(v(vcmp), 1e-6)
let vb_frac = v_b / v_ref
let vcmp_frac = v_cmp / v_ref
let vb_ratio_err = abs(ln(vb_frac / (16 / 25)))
let vcmp_ratio_err = abs(ln(vcmp_frac / (13 / 25)))
let tap_ratio_err = max(vb_ratio_err, vcmp_ratio_err)
let i_l_na = i(vil) * 1e9
let i_e_ua = i(vqe) * 1e6
let i_vref_ua = -i(vvref) * 1e6
print vb_frac vcmp_frac vb_ratio_err vcmp_ratio_err tap_ratio_err
print i_l_na i_e_ua i_vref_ua
rusage time
.endc
.end
