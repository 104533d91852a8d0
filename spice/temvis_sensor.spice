* temvis_sensor: the analog sensor of TEMVIS (everything on VREF): power-gate header, PMOS mirror, replica array,
* reference (npn13G2 at a fixed V_BE, down-mirror) and tracking load. Hand-written level above the xschem leaf cells.
* The copies (CPY_*) and sinks (SNK_*) are separate ports so that the margin bench can hold each at VCMP and read
* its current; temvis_core joins each pair into its sense node SNS_LO / SNS_HI.
* Wire loads: the mirror and the tracking load are drawn (layout/mirror.tcl, layout/trackload.tcl), and their extracted
* netlists carry their own wiring (VDDC, the copies, the sinks and NG inside the load). Estimated here (Metal1-2 at
* about 0.2 fF/um) are only the routes between blocks that are not drawn yet: VS 20 fF (header to mirror), NG 3 fF
* (reference to load), VCMP 20 fF (divider to the comparators); the sense-node routes are in temvis_compare.
* Ports: VREF (1.0 V, bench reference), VDD (logic supply: word-line driver), VSS, EN/ENB/RLSB/WR (VDD-level controls),
* CPY_LO CPY_HI (mirror copies), SNK_LO SNK_HI (load sinks), VCMP (comparator threshold from the divider).
* I_A is read from the 0 V ammeter vam_ia in series with the array's supply (VDDC, the mirror's diode, to VDDA, the
* array), and I_L from vam_il in series with the reference's output (NGR, the down-mirror's drain, to NG, the tracking
* load): every bench reads i(v.<path>.xsens.vam_ia) and i(v.<path>.xsens.vam_il), the same in the schematic and in any
* extracted view, and never a device of a block by its name.
.subckt temvis_sensor VREF VDD VSS EN ENB RLSB WR CPY_LO CPY_HI SNK_LO SNK_HI VCMP
xhdr VREF VS ENB RLSB CPY_LO CPY_HI VSS header
xmir VS VDDC CPY_LO CPY_HI VSS mirror
vam_ia VDDC VDDA 0
xarr VDDA WR VDD VSS replica_array
xref VREF EN ENB NGR VCMP VSS VSS iref
vam_il NGR NG 0
xld NG SNK_LO SNK_HI VSS trackload
cw_vs VS VSS 20f
cw_ng NG VSS 3f
cw_vcmp VCMP VSS 20f
.ends temvis_sensor
