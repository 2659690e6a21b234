v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bf_clk: clock receiver and tree of binflash (kit sky130_fd_sc_hd cells on VDDD).} -400 -420 0 0 0.3 0.3 {}
T {CLK (50 ohm driven pin) -> x1 clkbuf_2 (receiver: ~2 fF at the pin, restores the 100 ps edge)} -400 -380 0 0 0.2 0.2 {}
T {-> x2 clkbuf_4 -> CLK_E: the 5 encoder flops (~2 fF each) and x3's input; CLK_E leads CLK_S by x3's delay,} -400 -355 0 0 0.2 0.2 {}
T {   so the flops capture the previous sample with hold margin (the SR outputs move >= 0.3 ns after CLK_S).} -400 -330 0 0 0.2 0.2 {}
T {-> x3, x4 clkbuf_16 in parallel -> CLK_S: 31 latch clock inputs (8-15 fF each) plus the spine, about 0.6 pF;} -400 -305 0 0 0.2 0.2 {}
T {   one clkbuf_16 gives a 0.55 ns 10-90% edge there (tt), two give about 0.3 ns for a crisp latch start.} -400 -280 0 0 0.2 0.2 {}
T {Budget <= 0.6 mA at tt: 0.6 pF * 1.8 V * 100 MHz = 0.11 mA on CLK_S, plus the buffers' own charge.} -400 -255 0 0 0.2 0.2 {}
T {clk_timing bench (31 latches and the spine on CLK_S): CLK_E leads CLK_S by 0.24 / 0.34 / 0.21 ns (tt / ss_cold / ff_hot).} -400 -230 0 0 0.2 0.2 {}
C {iopin.sym} -360 -220 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -360 -190 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -140 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 -140 0 0 {name=p4 lab=CLK_S}
C {opin.sym} -300 -110 0 0 {name=p5 lab=CLK_E}
C {sky130_stdcells/clkbuf_2.sym} -200 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -240 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -160 0 0 1 {name=l2 lab=clk_r}
C {sky130_stdcells/clkbuf_4.sym} 0 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 0 0 0 {name=l3 lab=clk_r}
C {lab_pin.sym} 40 0 0 1 {name=l4 lab=CLK_E}
C {sky130_stdcells/clkbuf_16.sym} 200 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 0 0 0 {name=l5 lab=CLK_E}
C {lab_pin.sym} 240 0 0 1 {name=l6 lab=CLK_S}
C {sky130_stdcells/clkbuf_16.sym} 200 100 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 100 0 0 {name=l13 lab=CLK_E}
C {lab_pin.sym} 240 100 0 1 {name=l14 lab=CLK_S}
T {Cw_*: estimated wire load. Cw_in: pad to receiver. Cw_r: receiver to x2, short. Cw_e: the spine to the encoder.} -400 160 0 0 0.2 0.2 {}
T {The CLK_S spine along 31 slices is on the top level (Cw_clks in binflash), with the latch loads.} -400 185 0 0 0.2 0.2 {}
C {capa.sym} -140 220 0 0 {name=Cw_r m=1 value=2f}
C {lab_pin.sym} -140 190 0 1 {name=l7 lab=clk_r}
C {lab_pin.sym} -140 250 0 1 {name=l8 lab=VSS}
C {capa.sym} 60 220 0 0 {name=Cw_e m=1 value=10f}
C {lab_pin.sym} 60 190 0 1 {name=l9 lab=CLK_E}
C {lab_pin.sym} 60 250 0 1 {name=l10 lab=VSS}
C {capa.sym} -260 220 0 0 {name=Cw_in m=1 value=3f}
C {lab_pin.sym} -260 190 0 1 {name=l11 lab=CLK}
C {lab_pin.sym} -260 250 0 1 {name=l12 lab=VSS}
