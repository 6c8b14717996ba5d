* ============================================================================
* comparator.spice    Time-domain comparator: two delay lines, arbiter
* ============================================================================

.subckt comparator clk inp inn cmp rdy vdda vssa

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
* One buffer starts both lines, so the race begins on the same edge.
* clk_b also drives the kickback devices (about 35 fF of gate).
xclk1p clk_b clk vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xclk1n clk_b clk vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
* 2/0.15 and 1/0.15: two first stages and their wire, about 8 fF
xclk2p go clk_b vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xclk2n go clk_b vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* ----------------------------------------------------------------------------
* Kickback compensation
* ----------------------------------------------------------------------------
* While its stage runs, an input device loses about a third of its channel
* charge, and with one or two stages running at a time this lifts the
* floating top plate by a few mV. Each device here forms a channel on clk_b
* falling and takes that charge back. L = 2 as in the input devices, so the
* charge tracks Vov over corners. 1.1/2 leaves under 0.5 mV at every corner
* on 1.4 pF. Line N gets one too, to stay symmetric.
xkickp clk_b inp clk_b vssa sky130_fd_pr__nfet_01v8 W=1.1 L=2 nf=1
+ ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0.264 nrs=0.264 sa=0 sb=0 sd=0
xkickn clk_b inn clk_b vssa sky130_fd_pr__nfet_01v8 W=1.1 L=2 nf=1
+ ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0.264 nrs=0.264 sa=0 sb=0 sd=0

* ----------------------------------------------------------------------------
* Line P (top plate)
* ----------------------------------------------------------------------------
xp1 go inp p1   vdda vssa vcdl_stage
xp2 p1 inp p2   vdda vssa vcdl_stage
xp3 p2 inp p3   vdda vssa vcdl_stage
xp4 p3 inp p4   vdda vssa vcdl_stage
xp5 p4 inp p5   vdda vssa vcdl_stage
xp6 p5 inp p6   vdda vssa vcdl_stage
xp7 p6 inp p7   vdda vssa vcdl_stage
xp8 p7 inp endp vdda vssa vcdl_stage

* ----------------------------------------------------------------------------
* Line N (vcm)
* ----------------------------------------------------------------------------
xn1 go inn n1   vdda vssa vcdl_stage
xn2 n1 inn n2   vdda vssa vcdl_stage
xn3 n2 inn n3   vdda vssa vcdl_stage
xn4 n3 inn n4   vdda vssa vcdl_stage
xn5 n4 inn n5   vdda vssa vcdl_stage
xn6 n5 inn n6   vdda vssa vcdl_stage
xn7 n6 inn n7   vdda vssa vcdl_stage
xn8 n7 inn endn vdda vssa vcdl_stage

* ----------------------------------------------------------------------------
* Arbiter
* ----------------------------------------------------------------------------
xarb endp endn cmp rdy vdda vssa arbiter

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Lines interleaved stage by stage, so P and N see the same wires:
* 8 fF along each input, 1.5 fF between stages, 3 fF to the arbiter.
cw_go   go   vssa 4f
cw_inp  inp  vssa 8f
cw_inn  inn  vssa 8f
cw_p1   p1   vssa 1.5f
cw_p2   p2   vssa 1.5f
cw_p3   p3   vssa 1.5f
cw_p4   p4   vssa 1.5f
cw_p5   p5   vssa 1.5f
cw_p6   p6   vssa 1.5f
cw_p7   p7   vssa 1.5f
cw_n1   n1   vssa 1.5f
cw_n2   n2   vssa 1.5f
cw_n3   n3   vssa 1.5f
cw_n4   n4   vssa 1.5f
cw_n5   n5   vssa 1.5f
cw_n6   n6   vssa 1.5f
cw_n7   n7   vssa 1.5f
cw_endp endp vssa 3f
cw_endn endn vssa 3f

.ends
