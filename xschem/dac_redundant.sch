v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_redundant.sch    Bottom-plate drivers for the two 32r halves} -40 -140 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=trk}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=botp}
C {devices/iopin.sym} -400 90 0 0 {name=p4 lab=botn}
C {devices/iopin.sym} -400 120 0 0 {name=p5 lab=vrefp}
C {devices/iopin.sym} -400 150 0 0 {name=p6 lab=vrefn}
C {devices/iopin.sym} -400 180 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} -400 210 0 0 {name=p8 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -30 20 -70 {lab=vrefp}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l9 sig_type=std_logic lab=vrefp}
N -20 0 -60 0 {lab=xp}
C {devices/lab_pin.sym} -60 0 0 0 {name=l10 sig_type=std_logic lab=xp}
N 20 30 20 70 {lab=botp}
C {devices/lab_pin.sym} 20 70 0 0 {name=l11 sig_type=std_logic lab=botp}
N 20 0 60 0 {lab=vdda}
C {devices/lab_pin.sym} 60 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {1/0.15: 8 units (about 28 fF at cap high)} 150 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 190 20 150 {lab=botp}
C {devices/lab_pin.sym} 20 150 0 0 {name=l13 sig_type=std_logic lab=botp}
N -20 220 -60 220 {lab=xp}
C {devices/lab_pin.sym} -60 220 0 0 {name=l14 sig_type=std_logic lab=xp}
N 20 250 20 290 {lab=vrefn}
C {devices/lab_pin.sym} 20 290 0 0 {name=l15 sig_type=std_logic lab=vrefn}
N 20 220 60 220 {lab=vssa}
C {devices/lab_pin.sym} 60 220 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {0.42/0.15: 8 units} 150 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 410 20 370 {lab=vrefp}
C {devices/lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=vrefp}
N -20 440 -60 440 {lab=xn}
C {devices/lab_pin.sym} -60 440 0 0 {name=l18 sig_type=std_logic lab=xn}
N 20 470 20 510 {lab=botn}
C {devices/lab_pin.sym} 20 510 0 0 {name=l19 sig_type=std_logic lab=botn}
N 20 440 60 440 {lab=vdda}
C {devices/lab_pin.sym} 60 440 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {1/0.15: 8 units} 150 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MNN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 630 20 590 {lab=botn}
C {devices/lab_pin.sym} 20 590 0 0 {name=l21 sig_type=std_logic lab=botn}
N -20 660 -60 660 {lab=xn}
C {devices/lab_pin.sym} -60 660 0 0 {name=l22 sig_type=std_logic lab=xn}
N 20 690 20 730 {lab=vrefn}
C {devices/lab_pin.sym} 20 730 0 0 {name=l23 sig_type=std_logic lab=vrefn}
N 20 660 60 660 {lab=vssa}
C {devices/lab_pin.sym} 60 660 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {0.42/0.15: 8 units} 150 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPXPA W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 -30 1520 -70 {lab=vdda}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l25 sig_type=std_logic lab=vdda}
N 1480 0 1440 0 {lab=trk}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l26 sig_type=std_logic lab=trk}
N 1520 30 1520 70 {lab=xp_m}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l27 sig_type=std_logic lab=xp_m}
N 1520 0 1560 0 {lab=vdda}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {botp on vrefp when trk or d} 1650 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPXPB W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2820 -30 2820 -70 {lab=xp_m}
C {devices/lab_pin.sym} 2820 -70 0 0 {name=l29 sig_type=std_logic lab=xp_m}
N 2780 0 2740 0 {lab=d}
C {devices/lab_pin.sym} 2740 0 0 0 {name=l30 sig_type=std_logic lab=d}
N 2820 30 2820 70 {lab=xp}
C {devices/lab_pin.sym} 2820 70 0 0 {name=l31 sig_type=std_logic lab=xp}
N 2820 0 2860 0 {lab=vdda}
C {devices/lab_pin.sym} 2860 0 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {botp on vrefp when trk or d} 2950 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNXPA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 170 1520 130 {lab=xp}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l33 sig_type=std_logic lab=xp}
N 1480 200 1440 200 {lab=trk}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l34 sig_type=std_logic lab=trk}
N 1520 230 1520 270 {lab=vssa}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l35 sig_type=std_logic lab=vssa}
N 1520 200 1560 200 {lab=vssa}
C {devices/lab_pin.sym} 1560 200 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {botp on vrefp when trk or d} 1650 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MNXPB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2820 170 2820 130 {lab=xp}
C {devices/lab_pin.sym} 2820 130 0 0 {name=l37 sig_type=std_logic lab=xp}
N 2780 200 2740 200 {lab=d}
C {devices/lab_pin.sym} 2740 200 0 0 {name=l38 sig_type=std_logic lab=d}
N 2820 230 2820 270 {lab=vssa}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l39 sig_type=std_logic lab=vssa}
N 2820 200 2860 200 {lab=vssa}
C {devices/lab_pin.sym} 2860 200 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {botp on vrefp when trk or d} 2950 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MPTB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 370 1520 330 {lab=vdda}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l41 sig_type=std_logic lab=vdda}
N 1480 400 1440 400 {lab=trk}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l42 sig_type=std_logic lab=trk}
N 1520 430 1520 470 {lab=trk_b}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l43 sig_type=std_logic lab=trk_b}
N 1520 400 1560 400 {lab=vdda}
C {devices/lab_pin.sym} 1560 400 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {minimum logic inverter} 1650 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MNTB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2820 370 2820 330 {lab=trk_b}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l45 sig_type=std_logic lab=trk_b}
N 2780 400 2740 400 {lab=trk}
C {devices/lab_pin.sym} 2740 400 0 0 {name=l46 sig_type=std_logic lab=trk}
N 2820 430 2820 470 {lab=vssa}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l47 sig_type=std_logic lab=vssa}
N 2820 400 2860 400 {lab=vssa}
C {devices/lab_pin.sym} 2860 400 0 1 {name=l48 sig_type=std_logic lab=vssa}
T {minimum logic inverter} 2950 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPXNA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 570 1520 530 {lab=vdda}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l49 sig_type=std_logic lab=vdda}
N 1480 600 1440 600 {lab=trk_b}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l50 sig_type=std_logic lab=trk_b}
N 1520 630 1520 670 {lab=xn}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l51 sig_type=std_logic lab=xn}
N 1520 600 1560 600 {lab=vdda}
C {devices/lab_pin.sym} 1560 600 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {botn on vrefp only in conversion with d=1} 1650 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MPXNB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2820 570 2820 530 {lab=vdda}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l53 sig_type=std_logic lab=vdda}
N 2780 600 2740 600 {lab=d}
C {devices/lab_pin.sym} 2740 600 0 0 {name=l54 sig_type=std_logic lab=d}
N 2820 630 2820 670 {lab=xn}
C {devices/lab_pin.sym} 2820 670 0 0 {name=l55 sig_type=std_logic lab=xn}
N 2820 600 2860 600 {lab=vdda}
C {devices/lab_pin.sym} 2860 600 0 1 {name=l56 sig_type=std_logic lab=vdda}
T {botn on vrefp only in conversion with d=1} 2950 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MNXNA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 770 1520 730 {lab=xn}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l57 sig_type=std_logic lab=xn}
N 1480 800 1440 800 {lab=trk_b}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l58 sig_type=std_logic lab=trk_b}
N 1520 830 1520 870 {lab=xn_m}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l59 sig_type=std_logic lab=xn_m}
N 1520 800 1560 800 {lab=vssa}
C {devices/lab_pin.sym} 1560 800 0 1 {name=l60 sig_type=std_logic lab=vssa}
T {botn on vrefp only in conversion with d=1} 1650 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MNXNB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2820 770 2820 730 {lab=xn_m}
C {devices/lab_pin.sym} 2820 730 0 0 {name=l61 sig_type=std_logic lab=xn_m}
N 2780 800 2740 800 {lab=d}
C {devices/lab_pin.sym} 2740 800 0 0 {name=l62 sig_type=std_logic lab=d}
N 2820 830 2820 870 {lab=vssa}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l63 sig_type=std_logic lab=vssa}
N 2820 800 2860 800 {lab=vssa}
C {devices/lab_pin.sym} 2860 800 0 1 {name=l64 sig_type=std_logic lab=vssa}
T {botn on vrefp only in conversion with d=1} 2950 790 0 0 0.25 0.25 {}
