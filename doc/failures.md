# Design failures

Each design failure met while building TEMVIS: what failed, the run that showed it, its cause and its fix. A limit
still missed after three recorded attempts stays in signoff/pending as unmet, with its best figure.

## F1. Tracking load: the sink ratio carried the load's own Vt (trackload, attempt 1 of 2)

- Seen in: DC operating points of the sensor (leaf cells of the time, cells imposed in their written state), tt, ss, ff
  at 0, 27 and 85 C; an exploration deck that is not kept.
- Failure: with a plain diode MN_D (2 units of 2/4) and plain sinks, 2 I_sink(LO) / I_L was wrong by +0.33 to +0.92 in
  ln, and by corner (+0.41 ss, +0.57 tt, +0.92 ff at 0 C): the load's NMOS corner reached the decision, against the
  technique (the load's diode must cancel its own Vt).
- Cause: long sg13_lv NMOS devices have a low threshold (about 0.16-0.24 V at 100 nA x W/L, against 0.39 V at minimum
  L, the halo's reverse short-channel effect), so at nA the diode sat at NG = 18-100 mV, below subthreshold
  saturation (about 4 kT/q); its current depended on its VDS = VGS, the sinks' (at VCMP) did not.
- Fix: stacked diode input and cascoded sinks (xschem/trackload.sch). Cascode units of 0.3/4 run at a higher current
  density so they saturate; they hold every bottom device's drain at the diode's own VGS, so bottom devices see equal
  VGS and VDS, saturated or not. Error after the fix: at most 0.03 at tt and ss, 0.06 at ff, 0 C (same deck).

## F2. npn13G2: 'timestep too small' at the write edge (iref)

- Seen in: signoff sim margin, ss at 0 C 1.32 V and 85 C 1.08 V: 'Timestep too small; time = 5.50015e-05 ...
  trouble with xsens.xref.xqn:npn13g2_nx_vbic', the transient aborted.
- Cause: the kit's npn13G2 card carries a self-heating network (selft = 1, rth about 11 kK/W, cth 0.4 pF); its
  thermal node is stiff at this device's sub-uW dissipation.
- Fix: selft = 0 on QN. It dissipates under 5 uW at any corner (under 0.1 K), so the network models nothing here.

## F3. Margin bench: one ss run took over 25 CPU-minutes (simulation method)

- Seen in: signoff sim margin, ss, 0 C, 1.08 V (1.32 V finished in 78 s).
- Cause: (a) the gated sensor's supply VS floated behind the off header, so the operating point of the gated array had
  no defined state (64 s of operating point at 1.08 V); (b) ngspice's default sparse solver filled the matrix of the
  256 cells on shared nets tenfold (29,179 entries to 268,906): 87 of 99 s were matrix factoring.
- Fix: (a) MNVS in the header pulls VS to VSS while gated (a defined off state; also no floating gate in standby);
  (b) the KLU solver ([spice] options). The same run: 49 s.

## F4. Base-current sag of V_B over its budget at ss, 85 C (iref, attempt 1)

- Seen in: signoff sim iref --corner ss --at temp=85: vb_sag_mv = 3.75, sag_ln = 0.119 (budget 0.05, D3).
- Cause: tracking needs V_B = 0.64 VREF, where I_C(tt, 27 C) is about 0.38 uA, not the plan's 0.1 uA; the base current
  grows with it, through R_th = 0.26 MOhm.
- State: open (the row iref_base_sag stands in signoff/pending). The margin at ss, 85 C includes the sag and is
  5.8 on the schematic. Next attempt: lower R_th (shorter, wider rhigh units) within the calibration-current limit.
