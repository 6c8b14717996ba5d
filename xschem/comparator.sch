v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch    Time-domain comparator, two delay lines and arbiter} 60 -1060 0 0 0.4 0.4 {}
T {One buffer starts both lines, so the race begins on the same edge.
clk_b also drives the two kickback devices (about 35 fF of gate).} 60 -880 0 0 0.2 0.2 {}
T {Kickback compensation. While its stage runs, an input device loses about a third
of its channel charge, which lifts the floating top plate by a few mV. Each 1.1/2
device forms a channel on clk_b falling and takes that charge back; L = 2 as in the
input devices, so the charge tracks Vov over corners. Line N gets one too.} 460 -880 0 0 0.2 0.2 {}
T {Line P on the top plate (inp), line N on vcm (inn). The layout interleaves the
lines stage by stage and brings its own wire loads.} 60 -560 0 0 0.2 0.2 {}
C {devices/ipin.sym} 60 -980 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 60 -950 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} 60 -920 0 0 {name=p3 lab=inn}
C {devices/opin.sym} 170 -980 0 0 {name=p4 lab=cmp}
C {devices/opin.sym} 170 -950 0 0 {name=p5 lab=rdy}
C {devices/iopin.sym} 170 -920 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} 280 -980 0 0 {name=p7 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 100 -780 0 0 {name=Mclk1p
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -810 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 80 -780 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 -750 0 1 {name=l3 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 120 -780 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 -680 0 0 {name=Mclk1n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -710 0 1 {name=l5 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 80 -680 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 -650 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 120 -680 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 -780 0 0 {name=Mclk2p
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -810 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 -780 0 0 {name=l10 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 320 -750 0 1 {name=l11 sig_type=std_logic lab=go}
C {devices/lab_pin.sym} 320 -780 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 -680 0 0 {name=Mclk2n
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l13 sig_type=std_logic lab=go}
C {devices/lab_pin.sym} 280 -680 0 0 {name=l14 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 550 -780 0 0 {name=Mkickp
W=1.1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -810 0 1 {name=l17 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 530 -780 0 0 {name=l18 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 570 -750 0 1 {name=l19 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 570 -780 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 550 -680 0 0 {name=Mkickn
W=1.1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -710 0 1 {name=l21 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 530 -680 0 0 {name=l22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 570 -650 0 1 {name=l23 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 570 -680 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {vcdl_stage.sym} 150 -480 0 0 {name=xp1}
C {devices/lab_pin.sym} 50 -520 0 0 {name=l25 sig_type=std_logic lab=go}
C {devices/lab_pin.sym} 50 -500 0 0 {name=l26 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 250 -520 0 1 {name=l27 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 250 -460 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 250 -440 0 1 {name=l29 sig_type=std_logic lab=vssa}
C {vcdl_stage.sym} 450 -480 0 0 {name=xp2}
C {devices/lab_pin.sym} 350 -520 0 0 {name=l30 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 350 -500 0 0 {name=l31 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 550 -520 0 1 {name=l32 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 550 -460 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 550 -440 0 1 {name=l34 sig_type=std_logic lab=vssa}
C {vcdl_stage.sym} 750 -480 0 0 {name=xp3}
C {devices/lab_pin.sym} 650 -520 0 0 {name=l35 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 650 -500 0 0 {name=l36 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 850 -520 0 1 {name=l37 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 850 -460 0 1 {name=l38 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 850 -440 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {vcdl_stage.sym} 1050 -480 0 0 {name=xp4}
C {devices/lab_pin.sym} 950 -520 0 0 {name=l40 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 950 -500 0 0 {name=l41 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1150 -520 0 1 {name=l42 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 1150 -460 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1150 -440 0 1 {name=l44 sig_type=std_logic lab=vssa}
C {vcdl_stage.sym} 150 -320 0 0 {name=xp5}
C {devices/lab_pin.sym} 50 -360 0 0 {name=l45 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 50 -340 0 0 {name=l46 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 250 -360 0 1 {name=l47 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} 250 -300 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 250 -280 0 1 {name=l49 sig_type=std_logic lab=vssa}
C {vcdl_stage.sym} 450 -320 0 0 {name=xp6}
C {devices/lab_pin.sym} 350 -360 0 0 {name=l50 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} 350 -340 0 0 {name=l51 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 550 -360 0 1 {name=l52 sig_type=std_logic lab=p6}
C {devices/lab_pin.sym} 550 -300 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 550 -280 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {vcdl_stage.sym} 750 -320 0 0 {name=xp7}
C {devices/lab_pin.sym} 650 -360 0 0 {name=l55 sig_type=std_logic lab=p6}
C {devices/lab_pin.sym} 650 -340 0 0 {name=l56 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 850 -360 0 1 {name=l57 sig_type=std_logic lab=p7}
C {devices/lab_pin.sym} 850 -300 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 850 -280 0 1 {name=l59 sig_type=std_logic lab=vssa}
C {vcdl_stage.sym} 1050 -320 0 0 {name=xp8}
C {devices/lab_pin.sym} 950 -360 0 0 {name=l60 sig_type=std_logic lab=p7}
C {devices/lab_pin.sym} 950 -340 0 0 {name=l61 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1150 -360 0 1 {name=l62 sig_type=std_logic lab=endp}
C {devices/lab_pin.sym} 1150 -300 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1150 -280 0 1 {name=l64 sig_type=std_logic lab=vssa}
C {vcdl_stage.sym} 150 -100 0 0 {name=xn1}
C {devices/lab_pin.sym} 50 -140 0 0 {name=l65 sig_type=std_logic lab=go}
C {devices/lab_pin.sym} 50 -120 0 0 {name=l66 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 250 -140 0 1 {name=l67 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 250 -80 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 250 -60 0 1 {name=l69 sig_type=std_logic lab=vssa}
C {vcdl_stage.sym} 450 -100 0 0 {name=xn2}
C {devices/lab_pin.sym} 350 -140 0 0 {name=l70 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 350 -120 0 0 {name=l71 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 550 -140 0 1 {name=l72 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 550 -80 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 550 -60 0 1 {name=l74 sig_type=std_logic lab=vssa}
C {vcdl_stage.sym} 750 -100 0 0 {name=xn3}
C {devices/lab_pin.sym} 650 -140 0 0 {name=l75 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 650 -120 0 0 {name=l76 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 850 -140 0 1 {name=l77 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 850 -80 0 1 {name=l78 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 850 -60 0 1 {name=l79 sig_type=std_logic lab=vssa}
C {vcdl_stage.sym} 1050 -100 0 0 {name=xn4}
C {devices/lab_pin.sym} 950 -140 0 0 {name=l80 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 950 -120 0 0 {name=l81 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1150 -140 0 1 {name=l82 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1150 -80 0 1 {name=l83 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1150 -60 0 1 {name=l84 sig_type=std_logic lab=vssa}
C {vcdl_stage.sym} 150 60 0 0 {name=xn5}
C {devices/lab_pin.sym} 50 20 0 0 {name=l85 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 50 40 0 0 {name=l86 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 250 20 0 1 {name=l87 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 250 80 0 1 {name=l88 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 250 100 0 1 {name=l89 sig_type=std_logic lab=vssa}
C {vcdl_stage.sym} 450 60 0 0 {name=xn6}
C {devices/lab_pin.sym} 350 20 0 0 {name=l90 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 350 40 0 0 {name=l91 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 550 20 0 1 {name=l92 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 550 80 0 1 {name=l93 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 550 100 0 1 {name=l94 sig_type=std_logic lab=vssa}
C {vcdl_stage.sym} 750 60 0 0 {name=xn7}
C {devices/lab_pin.sym} 650 20 0 0 {name=l95 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 650 40 0 0 {name=l96 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 850 20 0 1 {name=l97 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 850 80 0 1 {name=l98 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 850 100 0 1 {name=l99 sig_type=std_logic lab=vssa}
C {vcdl_stage.sym} 1050 60 0 0 {name=xn8}
C {devices/lab_pin.sym} 950 20 0 0 {name=l100 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 950 40 0 0 {name=l101 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1150 20 0 1 {name=l102 sig_type=std_logic lab=endn}
C {devices/lab_pin.sym} 1150 80 0 1 {name=l103 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1150 100 0 1 {name=l104 sig_type=std_logic lab=vssa}
C {arbiter.sym} 150 300 0 0 {name=xarb}
C {devices/lab_pin.sym} 50 260 0 0 {name=l105 sig_type=std_logic lab=endp}
C {devices/lab_pin.sym} 50 280 0 0 {name=l106 sig_type=std_logic lab=endn}
C {devices/lab_pin.sym} 250 260 0 1 {name=l107 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 250 280 0 1 {name=l108 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 250 320 0 1 {name=l109 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 250 340 0 1 {name=l110 sig_type=std_logic lab=vssa}
