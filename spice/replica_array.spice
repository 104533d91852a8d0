* replica_array: 16 x 16 sram6t cells in standby with their bit-line conditioning and word-line driver.
* Hand-written level above the xschem leaf cells sram6t and blcond (build/xschem/, netlisted by the Makefile).
* All 16 rows share one word line and all columns share the bit-line nets BLN and BLBN; odd columns swap BL and BLB
* on those nets, so one write (WR high: WL high, BLBN pulled low, BLN held at VDDC) leaves a column checkerboard:
* even columns Q = 1, odd columns Q = 0. In standby (WR low) both nets are precharged to VDDC and every cell leaks
* as in a real bank (pull-down, pull-up and pass gate of each half), which is the sensed current I_A.
* Estimated wire loads (no layout yet): word line 61 fF (16 x 16 x 1.2 um of Metal2 at 0.2 fF/um; a kit buf_2 drives it
* during the 50 us write);
* each bit-line net 16 columns x 16 x 1.2 um x 0.2 fF/um, about 60 fF; VDDC grid 80 fF.
* Ports: VDDC (array supply, from the mirror's diode), WR (VDD-level write strobe), VDD (word-line driver), VSS.

* One row of 16 cells on one word line: even columns take (BLN, BLBN) as (BL, BLB), odd columns the swap.
.subckt replica_row BLN BLBN WL VDDC VSS
xc0 BLN BLBN WL VDDC VSS sram6t
xc1 BLBN BLN WL VDDC VSS sram6t
xc2 BLN BLBN WL VDDC VSS sram6t
xc3 BLBN BLN WL VDDC VSS sram6t
xc4 BLN BLBN WL VDDC VSS sram6t
xc5 BLBN BLN WL VDDC VSS sram6t
xc6 BLN BLBN WL VDDC VSS sram6t
xc7 BLBN BLN WL VDDC VSS sram6t
xc8 BLN BLBN WL VDDC VSS sram6t
xc9 BLBN BLN WL VDDC VSS sram6t
xc10 BLN BLBN WL VDDC VSS sram6t
xc11 BLBN BLN WL VDDC VSS sram6t
xc12 BLN BLBN WL VDDC VSS sram6t
xc13 BLBN BLN WL VDDC VSS sram6t
xc14 BLN BLBN WL VDDC VSS sram6t
xc15 BLBN BLN WL VDDC VSS sram6t
.ends replica_row

.subckt replica_array VDDC WR VDD VSS
* Word-line driver: a kit buffer on VDD, so WL swings to VDD (above VDDC) for a strong write and sits at VSS in standby.
xwl WL WR VDD VSS sg13g2_buf_2
xbl VDDC BLN BLBN WR VSS blcond
cwl WL VSS 61f
cbl BLN VSS 60f
cblb BLBN VSS 60f
cvddc VDDC VSS 80f
xr0 BLN BLBN WL VDDC VSS replica_row
xr1 BLN BLBN WL VDDC VSS replica_row
xr2 BLN BLBN WL VDDC VSS replica_row
xr3 BLN BLBN WL VDDC VSS replica_row
xr4 BLN BLBN WL VDDC VSS replica_row
xr5 BLN BLBN WL VDDC VSS replica_row
xr6 BLN BLBN WL VDDC VSS replica_row
xr7 BLN BLBN WL VDDC VSS replica_row
xr8 BLN BLBN WL VDDC VSS replica_row
xr9 BLN BLBN WL VDDC VSS replica_row
xr10 BLN BLBN WL VDDC VSS replica_row
xr11 BLN BLBN WL VDDC VSS replica_row
xr12 BLN BLBN WL VDDC VSS replica_row
xr13 BLN BLBN WL VDDC VSS replica_row
xr14 BLN BLBN WL VDDC VSS replica_row
xr15 BLN BLBN WL VDDC VSS replica_row
.ends replica_array
