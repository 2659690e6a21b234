* bf_ladder: reference ladder, 32 drawn units bf_tap in series, taps T1 (near VREFN) .. T31
* R_u and the tap decoupling are inside bf_tap; unit 32's capacitor decouples VREFP.
.subckt bf_ladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS
xu1 VREFN T1 VSS bf_tap
xu2 T1 T2 VSS bf_tap
xu3 T2 T3 VSS bf_tap
xu4 T3 T4 VSS bf_tap
xu5 T4 T5 VSS bf_tap
xu6 T5 T6 VSS bf_tap
xu7 T6 T7 VSS bf_tap
xu8 T7 T8 VSS bf_tap
xu9 T8 T9 VSS bf_tap
xu10 T9 T10 VSS bf_tap
xu11 T10 T11 VSS bf_tap
xu12 T11 T12 VSS bf_tap
xu13 T12 T13 VSS bf_tap
xu14 T13 T14 VSS bf_tap
xu15 T14 T15 VSS bf_tap
xu16 T15 T16 VSS bf_tap
xu17 T16 T17 VSS bf_tap
xu18 T17 T18 VSS bf_tap
xu19 T18 T19 VSS bf_tap
xu20 T19 T20 VSS bf_tap
xu21 T20 T21 VSS bf_tap
xu22 T21 T22 VSS bf_tap
xu23 T22 T23 VSS bf_tap
xu24 T23 T24 VSS bf_tap
xu25 T24 T25 VSS bf_tap
xu26 T25 T26 VSS bf_tap
xu27 T26 T27 VSS bf_tap
xu28 T27 T28 VSS bf_tap
xu29 T28 T29 VSS bf_tap
xu30 T29 T30 VSS bf_tap
xu31 T30 T31 VSS bf_tap
xu32 T31 VREFP VSS bf_tap
.ends bf_ladder
