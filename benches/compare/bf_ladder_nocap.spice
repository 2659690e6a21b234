* bf_ladder_nocap: bf_ladder with the tap capacitor left out, for comparison runs only
* Each unit is bf_tap's six res_high_po_5p73 in parallel as in its schematic, with no MIM
* and no wiring: the tap sees the preamplifier's own kick.
.subckt bf_tap_nocap LO HI VSS
XRA LO HI VSS sky130_fd_pr__res_high_po_5p73 L=5.6
XRB LO HI VSS sky130_fd_pr__res_high_po_5p73 L=5.6
XRC LO HI VSS sky130_fd_pr__res_high_po_5p73 L=5.6
XRD LO HI VSS sky130_fd_pr__res_high_po_5p73 L=5.6
XRE LO HI VSS sky130_fd_pr__res_high_po_5p73 L=5.6
XRF LO HI VSS sky130_fd_pr__res_high_po_5p73 L=5.6
.ends bf_tap_nocap

.subckt bf_ladder_nocap VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS
xu1 VREFN T1 VSS bf_tap_nocap
xu2 T1 T2 VSS bf_tap_nocap
xu3 T2 T3 VSS bf_tap_nocap
xu4 T3 T4 VSS bf_tap_nocap
xu5 T4 T5 VSS bf_tap_nocap
xu6 T5 T6 VSS bf_tap_nocap
xu7 T6 T7 VSS bf_tap_nocap
xu8 T7 T8 VSS bf_tap_nocap
xu9 T8 T9 VSS bf_tap_nocap
xu10 T9 T10 VSS bf_tap_nocap
xu11 T10 T11 VSS bf_tap_nocap
xu12 T11 T12 VSS bf_tap_nocap
xu13 T12 T13 VSS bf_tap_nocap
xu14 T13 T14 VSS bf_tap_nocap
xu15 T14 T15 VSS bf_tap_nocap
xu16 T15 T16 VSS bf_tap_nocap
xu17 T16 T17 VSS bf_tap_nocap
xu18 T17 T18 VSS bf_tap_nocap
xu19 T18 T19 VSS bf_tap_nocap
xu20 T19 T20 VSS bf_tap_nocap
xu21 T20 T21 VSS bf_tap_nocap
xu22 T21 T22 VSS bf_tap_nocap
xu23 T22 T23 VSS bf_tap_nocap
xu24 T23 T24 VSS bf_tap_nocap
xu25 T24 T25 VSS bf_tap_nocap
xu26 T25 T26 VSS bf_tap_nocap
xu27 T26 T27 VSS bf_tap_nocap
xu28 T27 T28 VSS bf_tap_nocap
xu29 T28 T29 VSS bf_tap_nocap
xu30 T29 T30 VSS bf_tap_nocap
xu31 T30 T31 VSS bf_tap_nocap
xu32 T31 VREFP VSS bf_tap_nocap
.ends bf_ladder_nocap
