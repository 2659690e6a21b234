v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bf_clk: clock receiver, power-down synchroniser, clock gate and tree of binflash (kit sky130_fd_sc_hd cells on VDDD).} -400 -520 0 0 0.3 0.3 {}
T {CLK (50 ohm driven pin) -> x1 clkbuf_2 (receiver: ~2 fF at the pin, restores the 100 ps edge) -> clk_r} -400 -480 0 0 0.2 0.2 {}
T {-> xg dlclkp_1 (the gate's latch is open while clk_r is low, so GCLK only ever passes whole high phases) -> clk_g} -400 -455 0 0 0.2 0.2 {}
T {-> x2 clkbuf_4 -> CLK_E: the 5 encoder flops (~2 fF each) and x3/x4's inputs; CLK_E leads CLK_S by x3's delay,} -400 -430 0 0 0.2 0.2 {}
T {   so the flops capture the previous sample with hold margin. The gate sits before x2, so CLK_E and CLK_S stop together.} -400 -405 0 0 0.2 0.2 {}
T {-> x3, x4 clkbuf_16 in parallel -> CLK_S: 31 latch clock inputs (8-15 fF each) plus the spine, about 0.6 pF;} -400 -380 0 0 0.2 0.2 {}
T {   one clkbuf_16 gives a 0.55 ns 10-90% edge there (tt), two give about 0.3 ns for a crisp latch start.} -400 -355 0 0 0.2 0.2 {}
T {Budget <= 0.6 mA at tt: 0.6 pF * 1.8 V * 100 MHz = 0.11 mA on CLK_S, plus the buffers' own charge.} -400 -330 0 0 0.2 0.2 {}
T {Power-down: PD is asynchronous. xs1, xs2 (falling edge of clk_r) synchronise it, so the gate's enable moves just after a} -400 -300 0 0 0.2 0.2 {}
T {falling edge, half a period from the next rising one. Entry: the clocks stop low after xs2, PD_BIAS rises a cycle later} -400 -275 0 0 0.2 0.2 {}
T {(xs3). Exit: PD_BIAS falls with PD at once, and the clocks return at the rising edge after xs2 clears (about two cycles).} -400 -250 0 0 0.2 0.2 {}
T {The flops' resets are tied off: an asynchronous clear on PD would open the gate at any instant on exit.} -400 -225 0 0 0.2 0.2 {}
C {iopin.sym} -360 -160 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -360 -130 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -90 0 0 {name=p3 lab=CLK}
C {ipin.sym} -360 -60 0 0 {name=p6 lab=PD}
C {opin.sym} -300 -90 0 0 {name=p4 lab=CLK_S}
C {opin.sym} -300 -60 0 0 {name=p5 lab=CLK_E}
C {opin.sym} -300 -30 0 0 {name=p7 lab=PD_BIAS}
C {sky130_stdcells/clkbuf_2.sym} -200 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -240 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -160 0 0 1 {name=l2 lab=clk_r}
T {gate: drive 1 is enough for x2's ~2.4 fF} -50 -60 0 0 0.15 0.15 {}
C {sky130_stdcells/dlclkp_1.sym} 0 0 0 0 {name=xg VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -10 0 0 {name=l15 lab=clk_r}
C {lab_pin.sym} -90 10 0 0 {name=l16 lab=en}
C {lab_pin.sym} 90 -10 0 1 {name=l17 lab=clk_g}
C {sky130_stdcells/clkbuf_4.sym} 200 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 0 0 0 {name=l3 lab=clk_g}
C {lab_pin.sym} 240 0 0 1 {name=l4 lab=CLK_E}
C {sky130_stdcells/clkbuf_16.sym} 400 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 0 0 0 {name=l5 lab=CLK_E}
C {lab_pin.sym} 440 0 0 1 {name=l6 lab=CLK_S}
C {sky130_stdcells/clkbuf_16.sym} 400 100 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 100 0 0 {name=l13 lab=CLK_E}
C {lab_pin.sym} 440 100 0 1 {name=l14 lab=CLK_S}
T {synchroniser and bias delay: the kit's only falling-edge flop with a reset (tied off), on sclk (below). Their state} -400 160 0 0 0.15 0.15 {}
T {after power-up is open, so the first two rising edges may be gated: a bench clears them with two short pulses.} -400 175 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtn_1.sym} -200 260 0 0 {name=xs1 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -290 240 0 0 {name=l20 lab=sclk}
C {lab_pin.sym} -290 260 0 0 {name=l21 lab=PD}
C {lab_pin.sym} -290 280 0 0 {name=l22 lab=VDDD}
C {lab_pin.sym} -110 240 0 1 {name=l23 lab=pd_s1}
C {sky130_stdcells/dfrtn_1.sym} 0 260 0 0 {name=xs2 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 240 0 0 {name=l24 lab=sclk}
C {lab_pin.sym} -90 260 0 0 {name=l25 lab=pd_s1}
C {lab_pin.sym} -90 280 0 0 {name=l26 lab=VDDD}
C {lab_pin.sym} 90 240 0 1 {name=l27 lab=pd_s2}
C {sky130_stdcells/dfrtn_1.sym} 200 260 0 0 {name=xs3 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 110 240 0 0 {name=l28 lab=sclk}
C {lab_pin.sym} 110 260 0 0 {name=l29 lab=pd_s2}
C {lab_pin.sym} 110 280 0 0 {name=l30 lab=VDDD}
C {lab_pin.sym} 290 240 0 1 {name=l31 lab=pd_s3}
T {synchroniser clock: stops once PD_BIAS and pd_s1 are high (PD and all three flops high), when every flop has D = Q,} -400 620 0 0 0.15 0.15 {}
T {so neither its stop nor its restart by PD (an AND, not a latch) can move a flop but xs1, which xs2 resamples a cycle} -400 635 0 0 0.15 0.15 {}
T {later. Running, the three flops would draw about 8 uA at 100 MHz in power-down (Liberty, tt), three times the rest.} -400 650 0 0 0.15 0.15 {}
T {and2_1: an AND, with the smallest pin load on clk_r while it is held off; drive 1 for three 1.8 fF clock pins} -400 665 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} -180 760 0 0 {name=xn VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -240 740 0 0 {name=l40 lab=PD_BIAS}
C {lab_pin.sym} -240 780 0 0 {name=l41 lab=pd_s1}
C {lab_pin.sym} -120 760 0 1 {name=l44 lab=sync_en}
C {sky130_stdcells/and2_1.sym} 40 760 0 0 {name=xc VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -20 740 0 0 {name=l45 lab=clk_r}
C {lab_pin.sym} -20 780 0 0 {name=l46 lab=sync_en}
C {lab_pin.sym} 100 760 0 1 {name=l47 lab=sclk}
T {enable = not synchronised PD} -40 330 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 0 380 0 0 {name=xi VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 380 0 0 {name=l32 lab=pd_s2}
C {lab_pin.sym} 40 380 0 1 {name=l33 lab=en}
T {PD_BIAS = PD and (clocks stopped for a cycle): it falls with PD at once, and a PD that returns} 120 320 0 0 0.15 0.15 {}
T {while the clocks restart waits for them to stop again (pd_s2). Drive 1: the bias switches' gates, not timed} 120 335 0 0 0.15 0.15 {}
C {sky130_stdcells/and3_1.sym} 220 420 0 0 {name=xa VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 380 0 0 {name=l34 lab=pd_s3}
C {lab_pin.sym} 160 420 0 0 {name=l35 lab=pd_s2}
C {lab_pin.sym} 160 460 0 0 {name=l36 lab=PD}
C {lab_pin.sym} 280 420 0 1 {name=l37 lab=PD_BIAS}
T {Drawn (layout/bf_clk.tcl): benches simulate the extracted netlist, with its wiring, in place of wire-load estimates.} -400 520 0 0 0.2 0.2 {}
T {The CLK_S spine along 31 slices is on the top level (Cw_clks in binflash), with the latch loads.} -400 545 0 0 0.2 0.2 {}
