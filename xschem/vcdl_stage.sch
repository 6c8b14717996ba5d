v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vcdl_stage.sch    Starved delay stage with its own input device} 60 -560 0 0 0.4 0.4 {}
T {0.42/0.25: eight stages reset in about 13 ns at ss_cold
and still hold cmp about 5 ns after cmp_clk falls at ff_hot} 250 -380 0 0 0.2 0.2 {}
T {1/0.3: while x is high its Vth sets foot, which moves the
input current through DIBL. At 0.15 um length that alone
gave 0.9 mV offset sigma; at 1/0.3 it is below 0.2 mV.} 250 -235 0 0 0.2 0.2 {}
T {2/2: about 1.9 mV sigma at the gate, averaged over eight per line;
11 uA at vcm on ss_cold} 250 -110 0 0 0.2 0.2 {}
T {2.55 x 2.55 um, about 15 fF. Top plate (capm) on x;
the metal3 plate and its substrate capacitance sit on vssa} 380 -310 0 0 0.2 0.2 {}
T {Low-Vt 2/0.5 and 1/0.5. Standard-Vt thresholds leave a dead band
at ss_cold (1.05 V + 0.70 V above 1.62 V) that added 0.8 ns a stage.
Sizes keep the trip mismatch inside the offset budget.} 700 -330 0 0 0.2 0.2 {}
C {devices/ipin.sym} 60 -460 0 0 {name=p1 lab=in}
C {devices/ipin.sym} 60 -430 0 0 {name=p2 lab=vin}
C {devices/opin.sym} 160 -460 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 160 -430 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} 160 -400 0 0 {name=p5 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=Mpre
W=0.42
L=0.25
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=Mtrig
W=1
L=0.3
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l7 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=Min
W=2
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
C {devices/lab_pin.sym} 220 -130 0 1 {name=l9 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l10 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=Cload model=cap_mim_m3_1 W=2.55 L=2.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l14 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -250 0 0 {name=Msp
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -280 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l16 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 660 -220 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 660 -250 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -150 0 0 {name=Msn
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -180 0 1 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l20 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 660 -120 0 1 {name=l21 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 660 -150 0 1 {name=l22 sig_type=std_logic lab=vssa}
