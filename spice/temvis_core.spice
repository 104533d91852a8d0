* temvis_core: the whole TEMVIS macro below its sequencer: sensor (on VREF), two StrongARM comparators, the timer's
* PMOS header and kit standard cells (transistor level) on every digital pin. Hand-written level above the leaf cells.
*
* Ports:
*   VDD VREF VSS         supplies: logic 1.08-1.32 V, bench reference 1.0 V, ground
*   EN RLS WR STB        from the sequencer (VDD level): sensor on, release sense nodes, write the array, strobe
*   SLEEP                from the sequencer: 1 cuts the timer's supply VDDT
*   CMP_LO CMP_HI        to the sequencer: comparator results (held by each comparator's output latch)
*   VREF_OK              to the sequencer: VREF read as a logic level by a kit NAND2 gated with EN (D7)
*   VDDT                 the timer's switched supply, from the header below
*
* temvis_drivers: the kit cells that take the sequencer's controls to the sensor. They are a subcircuit of their own so
* that the margin bench drives the sensor through the very same cells.
.subckt temvis_drivers EN RLS WR VDD VSS EN_I ENB RLSB WR_I
* EN_I drives the VREF check and the down-mirror pull-up's gate; ENB the header, divider switch, clamps and comparator clears
xben EN_I EN VDD VSS sg13g2_buf_1
xien ENB EN_I VDD VSS sg13g2_inv_1
xirl RLSB RLS VDD VSS sg13g2_inv_1
xbwr WR_I WR VDD VSS sg13g2_buf_1
* Estimated wire loads, about 100 um of Metal2 each at 0.2 fF/um
cw_en EN_I VSS 10f
cw_enb ENB VSS 20f
cw_rlsb RLSB VSS 10f
cw_wr WR_I VSS 10f
.ends temvis_drivers

* temvis_compare: the two decisions on the sense nodes, a subcircuit of its own so that the decide bench strobes the
* very same comparators on free sense nodes. INP = sense node, INN = VCMP; each comparator is cleared (OUT = 0) while
* the sensor is off or in reset (CLR = ENB, D8); kit buffers take the results to the sequencer.
.subckt temvis_compare SNS_LO SNS_HI VCMP STB_I ENB VDD VSS CMP_LO CMP_HI
xcmp_lo SNS_LO VCMP STB_I ENB OLO VDD VSS strongarm
xcmp_hi SNS_HI VCMP STB_I ENB OHI VDD VSS strongarm
xolo CMP_LO OLO VDD VSS sg13g2_buf_1
xohi CMP_HI OHI VDD VSS sg13g2_buf_1
* Estimated wire loads: sense nodes 10 fF each (copy, sink, hold switch and comparator input within 30 um),
* comparator outputs 5 fF.
cw_sl SNS_LO VSS 10f
cw_sh SNS_HI VSS 10f
cw_olo OLO VSS 5f
cw_ohi OHI VSS 5f
.ends temvis_compare

.subckt temvis_core VDD VREF VSS EN RLS WR STB SLEEP CMP_LO CMP_HI VREF_OK VDDT
xdrv EN RLS WR VDD VSS EN_I ENB RLSB WR_I temvis_drivers
xsens VREF VDD VSS EN_I ENB RLSB WR_I SNS_LO SNS_HI SNS_LO SNS_HI VCMP temvis_sensor
* Comparators on the sense nodes (temvis_compare), strobed through a kit buffer
xbstb STB_I STB VDD VSS sg13g2_buf_2
xcmp SNS_LO SNS_HI VCMP STB_I ENB VDD VSS CMP_LO CMP_HI temvis_compare
* VREF check (D7): a NAND2 of VREF and EN_I; low only when both are high; gated with EN so that a 1.0 V input on a
* 1.08-1.32 V gate draws its small crowbar current only during calibration.
xnvr VRN VREF EN_I VDD VSS sg13g2_nand2_1
xivr VREF_OK VRN VDD VSS sg13g2_inv_1
* Timer header (D4): sg13_lv PMOS from VDD to VDDT, off while SLEEP = 1. 4/0.13, sized by estimate for the timer's
* clock-edge current (tens of uA peak, tens of mV of drop). The power bench measures what it leaves: the gated timer
* draws 5.6 nA through it at tt, 27 C, and 268 nA at ff, 85 C (its off-leakage; no row is set there). The power bench's
* sequencer decks (benches/power_seq_*.sp) carry a copy of this device and of cw_vddt: change them together.
xmpt VDDT SLEEP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
* Estimated wire loads: strobe net 20 fF, VDDT 50 fF of timer rail.
cw_stb STB_I VSS 20f
cw_vddt VDDT VSS 50f
.ends temvis_core
