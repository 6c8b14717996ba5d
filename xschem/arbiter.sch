v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {arbiter.sch    NAND latch arbiter at the delay line ends} 60 -1000 0 0 0.4 0.4 {}
T {Both ends low hold latn = latp = 1 (no decision). The first end to rise
pulls its own side low and locks out the other. Equal 1/0.15 halves settle
a 0.3 mV race (15 to 30 ps between the ends) in about 0.4 ns.} 100 -820 0 0 0.2 0.2 {}
T {dummy balances the load on latp against the cmp inverter on latn} 300 -380 0 0 0.2 0.2 {}
T {output drivers 1/0.15 and 2/0.15 for the logic input and its wire} 700 -400 0 0 0.2 0.2 {}
T {cmp holds until the first line end falls, eight reset delays after cmp_clk falls} 100 -80 0 0 0.2 0.2 {}
C {devices/ipin.sym} 60 -940 0 0 {name=p1 lab=endp}
C {devices/ipin.sym} 60 -910 0 0 {name=p2 lab=endn}
C {devices/opin.sym} 200 -940 0 0 {name=p3 lab=cmp}
C {devices/opin.sym} 200 -910 0 0 {name=p4 lab=rdy}
C {devices/iopin.sym} 300 -940 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} 300 -910 0 0 {name=p6 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 100 -700 0 0 {name=Mlatnpa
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
C {devices/lab_pin.sym} 120 -730 0 1 {name=ll1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 80 -700 0 0 {name=ll2 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 120 -670 0 1 {name=ll3 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 120 -700 0 1 {name=ll4 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 250 -700 0 0 {name=Mlatnpb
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
C {devices/lab_pin.sym} 270 -730 0 1 {name=ll5 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 230 -700 0 0 {name=ll6 sig_type=std_logic lab=endn}
C {devices/lab_pin.sym} 270 -670 0 1 {name=ll7 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 270 -700 0 1 {name=ll8 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 -600 0 0 {name=Mlatnna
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
C {devices/lab_pin.sym} 120 -630 0 1 {name=ll9 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 80 -600 0 0 {name=ll10 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 120 -570 0 1 {name=ll11 sig_type=std_logic lab=latn_mid}
C {devices/lab_pin.sym} 120 -600 0 1 {name=ll12 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 100 -500 0 0 {name=Mlatnnb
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
C {devices/lab_pin.sym} 120 -530 0 1 {name=ll13 sig_type=std_logic lab=latn_mid}
C {devices/lab_pin.sym} 80 -500 0 0 {name=ll14 sig_type=std_logic lab=endn}
C {devices/lab_pin.sym} 120 -470 0 1 {name=ll15 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 120 -500 0 1 {name=ll16 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=Mlatppa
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
C {devices/lab_pin.sym} 420 -730 0 1 {name=ll17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 380 -700 0 0 {name=ll18 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 420 -670 0 1 {name=ll19 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 420 -700 0 1 {name=ll20 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 550 -700 0 0 {name=Mlatppb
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
C {devices/lab_pin.sym} 570 -730 0 1 {name=ll21 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 530 -700 0 0 {name=ll22 sig_type=std_logic lab=endp}
C {devices/lab_pin.sym} 570 -670 0 1 {name=ll23 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 570 -700 0 1 {name=ll24 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=Mlatpna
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
C {devices/lab_pin.sym} 420 -630 0 1 {name=ll25 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 380 -600 0 0 {name=ll26 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 420 -570 0 1 {name=ll27 sig_type=std_logic lab=latp_mid}
C {devices/lab_pin.sym} 420 -600 0 1 {name=ll28 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=Mlatpnb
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
C {devices/lab_pin.sym} 420 -530 0 1 {name=ll29 sig_type=std_logic lab=latp_mid}
C {devices/lab_pin.sym} 380 -500 0 0 {name=ll30 sig_type=std_logic lab=endp}
C {devices/lab_pin.sym} 420 -470 0 1 {name=ll31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 420 -500 0 1 {name=ll32 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=Mcmp0p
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
C {devices/lab_pin.sym} 120 -330 0 1 {name=lo1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 80 -300 0 0 {name=lo2 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 120 -270 0 1 {name=lo3 sig_type=std_logic lab=cmp_b}
C {devices/lab_pin.sym} 120 -300 0 1 {name=lo4 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=Mcmp0n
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
C {devices/lab_pin.sym} 120 -230 0 1 {name=lo5 sig_type=std_logic lab=cmp_b}
C {devices/lab_pin.sym} 80 -200 0 0 {name=lo6 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 120 -170 0 1 {name=lo7 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 120 -200 0 1 {name=lo8 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=Mdummyp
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=lo9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 -300 0 0 {name=lo10 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 320 -270 0 1 {name=lo11 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 320 -300 0 1 {name=lo12 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=Mdummyn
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
C {devices/lab_pin.sym} 320 -230 0 1 {name=lo13 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 280 -200 0 0 {name=lo14 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 320 -170 0 1 {name=lo15 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 -200 0 1 {name=lo16 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=Mcmp1p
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
C {devices/lab_pin.sym} 520 -330 0 1 {name=lo17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 480 -300 0 0 {name=lo18 sig_type=std_logic lab=cmp_b}
C {devices/lab_pin.sym} 520 -270 0 1 {name=lo19 sig_type=std_logic lab=cmp_buf}
C {devices/lab_pin.sym} 520 -300 0 1 {name=lo20 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=Mcmp1n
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
C {devices/lab_pin.sym} 520 -230 0 1 {name=lo21 sig_type=std_logic lab=cmp_buf}
C {devices/lab_pin.sym} 480 -200 0 0 {name=lo22 sig_type=std_logic lab=cmp_b}
C {devices/lab_pin.sym} 520 -170 0 1 {name=lo23 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 -200 0 1 {name=lo24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=Mcmp2p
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
C {devices/lab_pin.sym} 720 -330 0 1 {name=lo25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 680 -300 0 0 {name=lo26 sig_type=std_logic lab=cmp_buf}
C {devices/lab_pin.sym} 720 -270 0 1 {name=lo27 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 720 -300 0 1 {name=lo28 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=Mcmp2n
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
C {devices/lab_pin.sym} 720 -230 0 1 {name=lo29 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 680 -200 0 0 {name=lo30 sig_type=std_logic lab=cmp_buf}
C {devices/lab_pin.sym} 720 -170 0 1 {name=lo31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 720 -200 0 1 {name=lo32 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=Mheldpa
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
C {devices/lab_pin.sym} 120 -30 0 1 {name=lo33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 80 0 0 0 {name=lo34 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 120 30 0 1 {name=lo35 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 120 0 0 1 {name=lo36 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=Mheldpb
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
C {devices/lab_pin.sym} 270 -30 0 1 {name=lo37 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 230 0 0 0 {name=lo38 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 270 30 0 1 {name=lo39 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 270 0 0 1 {name=lo40 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=Mheldna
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
C {devices/lab_pin.sym} 120 70 0 1 {name=lo41 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 80 100 0 0 {name=lo42 sig_type=std_logic lab=latn}
C {devices/lab_pin.sym} 120 130 0 1 {name=lo43 sig_type=std_logic lab=held_mid}
C {devices/lab_pin.sym} 120 100 0 1 {name=lo44 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=Mheldnb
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
C {devices/lab_pin.sym} 120 170 0 1 {name=lo45 sig_type=std_logic lab=held_mid}
C {devices/lab_pin.sym} 80 200 0 0 {name=lo46 sig_type=std_logic lab=latp}
C {devices/lab_pin.sym} 120 230 0 1 {name=lo47 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 120 200 0 1 {name=lo48 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=Mrdy1p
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=lo49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 480 0 0 0 {name=lo50 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 520 30 0 1 {name=lo51 sig_type=std_logic lab=rdy_b}
C {devices/lab_pin.sym} 520 0 0 1 {name=lo52 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=Mrdy1n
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
C {devices/lab_pin.sym} 520 70 0 1 {name=lo53 sig_type=std_logic lab=rdy_b}
C {devices/lab_pin.sym} 480 100 0 0 {name=lo54 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 520 130 0 1 {name=lo55 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 100 0 1 {name=lo56 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mrdy2p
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
C {devices/lab_pin.sym} 720 -30 0 1 {name=lo57 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 680 0 0 0 {name=lo58 sig_type=std_logic lab=rdy_b}
C {devices/lab_pin.sym} 720 30 0 1 {name=lo59 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 720 0 0 1 {name=lo60 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=Mrdy2n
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
C {devices/lab_pin.sym} 720 70 0 1 {name=lo61 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 680 100 0 0 {name=lo62 sig_type=std_logic lab=rdy_b}
C {devices/lab_pin.sym} 720 130 0 1 {name=lo63 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 720 100 0 1 {name=lo64 sig_type=std_logic lab=vssa}
