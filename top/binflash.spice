* binflash: 5-bit 100 MS/s flash ADC on SKY130 (top level, SPICE).
* Cw_*: estimated wire loads on the long nets. The slices are drawn at a 30 um pitch with
* the VIN, CLK and bias buses as met3 straps inside each leaf, which its extraction
* carries; these estimates stand for the feeds from the pins and from bf_bias and bf_clk
* to the row, and are kept at the first cut's values (about 0.12 fF/um):
*   VIN and CLK_S: 80 fF each; bias lines VBN, VBP, VBS: 60 fF each;
*   each SR output q_k from its slice to the encoder: 5 fF.
* (SPICE is case-blind: the SR outputs are q1..q31, never t1..t31, which are the taps T1..T31.)

.subckt binflash VDD VDDD VSS VIN VREFP VREFN CLK RST_N D4 D3 D2 D1 D0

* reference ladder
xlad VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS bf_ladder

* bias lines for the 31 preamplifiers
xbias VDD VSS VBN VBP VBS bf_bias

* clock receiver, gate and tree (PD low: no power-down here)
xclk VDDD VSS CLK CLK_S CLK_E VSS pd_bias bf_clk

* 31 slices: slice k compares VIN with tap T_k and holds q_k in its SR latch
*        VDD VDDD VSS VIN TAP CLK   VBN VBP VBS Q
xs1  VDD VDDD VSS VIN T1  CLK_S VBN VBP VBS q1 bf_slice
xs2  VDD VDDD VSS VIN T2  CLK_S VBN VBP VBS q2 bf_slice
xs3  VDD VDDD VSS VIN T3  CLK_S VBN VBP VBS q3 bf_slice
xs4  VDD VDDD VSS VIN T4  CLK_S VBN VBP VBS q4 bf_slice
xs5  VDD VDDD VSS VIN T5  CLK_S VBN VBP VBS q5 bf_slice
xs6  VDD VDDD VSS VIN T6  CLK_S VBN VBP VBS q6 bf_slice
xs7  VDD VDDD VSS VIN T7  CLK_S VBN VBP VBS q7 bf_slice
xs8  VDD VDDD VSS VIN T8  CLK_S VBN VBP VBS q8 bf_slice
xs9  VDD VDDD VSS VIN T9  CLK_S VBN VBP VBS q9 bf_slice
xs10 VDD VDDD VSS VIN T10 CLK_S VBN VBP VBS q10 bf_slice
xs11 VDD VDDD VSS VIN T11 CLK_S VBN VBP VBS q11 bf_slice
xs12 VDD VDDD VSS VIN T12 CLK_S VBN VBP VBS q12 bf_slice
xs13 VDD VDDD VSS VIN T13 CLK_S VBN VBP VBS q13 bf_slice
xs14 VDD VDDD VSS VIN T14 CLK_S VBN VBP VBS q14 bf_slice
xs15 VDD VDDD VSS VIN T15 CLK_S VBN VBP VBS q15 bf_slice
xs16 VDD VDDD VSS VIN T16 CLK_S VBN VBP VBS q16 bf_slice
xs17 VDD VDDD VSS VIN T17 CLK_S VBN VBP VBS q17 bf_slice
xs18 VDD VDDD VSS VIN T18 CLK_S VBN VBP VBS q18 bf_slice
xs19 VDD VDDD VSS VIN T19 CLK_S VBN VBP VBS q19 bf_slice
xs20 VDD VDDD VSS VIN T20 CLK_S VBN VBP VBS q20 bf_slice
xs21 VDD VDDD VSS VIN T21 CLK_S VBN VBP VBS q21 bf_slice
xs22 VDD VDDD VSS VIN T22 CLK_S VBN VBP VBS q22 bf_slice
xs23 VDD VDDD VSS VIN T23 CLK_S VBN VBP VBS q23 bf_slice
xs24 VDD VDDD VSS VIN T24 CLK_S VBN VBP VBS q24 bf_slice
xs25 VDD VDDD VSS VIN T25 CLK_S VBN VBP VBS q25 bf_slice
xs26 VDD VDDD VSS VIN T26 CLK_S VBN VBP VBS q26 bf_slice
xs27 VDD VDDD VSS VIN T27 CLK_S VBN VBP VBS q27 bf_slice
xs28 VDD VDDD VSS VIN T28 CLK_S VBN VBP VBS q28 bf_slice
xs29 VDD VDDD VSS VIN T29 CLK_S VBN VBP VBS q29 bf_slice
xs30 VDD VDDD VSS VIN T30 CLK_S VBN VBP VBS q30 bf_slice
xs31 VDD VDDD VSS VIN T31 CLK_S VBN VBP VBS q31 bf_slice

* encoder: majority bubble fix, one-hot to binary, 5-bit register on CLK_E
*    VPWR VGND clk   rst_n therm_0 .. therm_30 (= q1 .. q31)                  d_0 .. d_4
xenc VDDD VSS CLK_E RST_N q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ D0 D1 D2 D3 D4 bf_encoder

* estimated wire loads (see the header)
Cw_vin  VIN   VSS 80f
Cw_clks CLK_S VSS 80f
Cw_vbn  VBN   VSS 60f
Cw_vbp  VBP   VSS 60f
Cw_vbs  VBS   VSS 60f
Cw_q1  q1   VSS 5f
Cw_q2  q2   VSS 5f
Cw_q3  q3   VSS 5f
Cw_q4  q4   VSS 5f
Cw_q5  q5   VSS 5f
Cw_q6  q6   VSS 5f
Cw_q7  q7   VSS 5f
Cw_q8  q8   VSS 5f
Cw_q9  q9   VSS 5f
Cw_q10 q10  VSS 5f
Cw_q11 q11  VSS 5f
Cw_q12 q12  VSS 5f
Cw_q13 q13  VSS 5f
Cw_q14 q14  VSS 5f
Cw_q15 q15  VSS 5f
Cw_q16 q16  VSS 5f
Cw_q17 q17  VSS 5f
Cw_q18 q18  VSS 5f
Cw_q19 q19  VSS 5f
Cw_q20 q20  VSS 5f
Cw_q21 q21  VSS 5f
Cw_q22 q22  VSS 5f
Cw_q23 q23  VSS 5f
Cw_q24 q24  VSS 5f
Cw_q25 q25  VSS 5f
Cw_q26 q26  VSS 5f
Cw_q27 q27  VSS 5f
Cw_q28 q28  VSS 5f
Cw_q29 q29  VSS 5f
Cw_q30 q30  VSS 5f
Cw_q31 q31  VSS 5f

.ends binflash
