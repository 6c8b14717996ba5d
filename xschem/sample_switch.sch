v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sample_switch.sch    Input and top-plate switches with sampling order} -40 -140 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=bus}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=vs}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=top}
C {devices/iopin.sym} -400 90 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=trk}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=top_reset}
C {devices/iopin.sym} -400 180 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} -400 210 0 0 {name=p8 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNI W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 -30 20 -70 {lab=bus}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l9 sig_type=std_logic lab=bus}
N -20 0 -60 0 {lab=in_n}
C {devices/lab_pin.sym} -60 0 0 0 {name=l10 sig_type=std_logic lab=in_n}
N 20 30 20 70 {lab=vs}
C {devices/lab_pin.sym} 20 70 0 0 {name=l11 sig_type=std_logic lab=vs}
N 20 0 60 0 {lab=vssa}
C {devices/lab_pin.sym} 60 0 0 1 {name=l12 sig_type=std_logic lab=vssa}
T {3/0.15 lvt: with the 5/0.35 pfet, 4.6 kOhm peak over 0.3 to 1.5 V at ss_cold (6 kOhm budget)} 150 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=MPI W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 190 20 150 {lab=bus}
C {devices/lab_pin.sym} 20 150 0 0 {name=l13 sig_type=std_logic lab=bus}
N -20 220 -60 220 {lab=in_p}
C {devices/lab_pin.sym} -60 220 0 0 {name=l14 sig_type=std_logic lab=in_p}
N 20 250 20 290 {lab=vs}
C {devices/lab_pin.sym} 20 290 0 0 {name=l15 sig_type=std_logic lab=vs}
N 20 220 60 220 {lab=vdda}
C {devices/lab_pin.sym} 60 220 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {5/0.35 lvt: carries 0.85 to 1.5 V of the input span} 150 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=MNT W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 410 20 370 {lab=top}
C {devices/lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=top}
N -20 440 -60 440 {lab=top_n}
C {devices/lab_pin.sym} -60 440 0 0 {name=l18 sig_type=std_logic lab=top_n}
N 20 470 20 510 {lab=vcm}
C {devices/lab_pin.sym} 20 510 0 0 {name=l19 sig_type=std_logic lab=vcm}
N 20 440 60 440 {lab=vssa}
C {devices/lab_pin.sym} 60 440 0 1 {name=l20 sig_type=std_logic lab=vssa}
T {4/0.15 lvt: adds conductance at 0.9 V and cancels part of the pfet charge at the sampling instant} 150 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 660 0 0 {name=MPT W=7 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 630 20 590 {lab=top}
C {devices/lab_pin.sym} 20 590 0 0 {name=l21 sig_type=std_logic lab=top}
N -20 660 -60 660 {lab=top_p}
C {devices/lab_pin.sym} -60 660 0 0 {name=l22 sig_type=std_logic lab=top_p}
N 20 690 20 730 {lab=vcm}
C {devices/lab_pin.sym} 20 730 0 0 {name=l23 sig_type=std_logic lab=vcm}
N 20 660 60 660 {lab=vdda}
C {devices/lab_pin.sym} 60 660 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {7/0.35 lvt: 3.0 kOhm at 0.9 V at ss_cold with the nfet (4 kOhm budget), so no bootstrap} 150 650 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 880 0 0 {name=CVS m=1 value=30f}
N 0 850 0 810 {lab=vs}
C {devices/lab_pin.sym} 0 810 0 0 {name=l25 sig_type=std_logic lab=vs}
N 0 910 0 950 {lab=vssa}
C {devices/lab_pin.sym} 0 950 0 0 {name=l26 sig_type=std_logic lab=vssa}
T {wire load: vs rail along 11 bottom-plate drivers, about 200 um} 150 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPTOPA W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 -30 1520 -70 {lab=vdda}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l27 sig_type=std_logic lab=vdda}
N 1480 0 1440 0 {lab=trk}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l28 sig_type=std_logic lab=trk}
N 1520 30 1520 70 {lab=top_m}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l29 sig_type=std_logic lab=top_m}
N 1520 0 1560 0 {lab=vdda}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l30 sig_type=std_logic lab=vdda}
T {4/0.15 series pull-up: the top pfet opens first, fast, when trk falls} 1650 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPTOPB W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2820 -30 2820 -70 {lab=top_m}
C {devices/lab_pin.sym} 2820 -70 0 0 {name=l31 sig_type=std_logic lab=top_m}
N 2780 0 2740 0 {lab=top_reset}
C {devices/lab_pin.sym} 2740 0 0 0 {name=l32 sig_type=std_logic lab=top_reset}
N 2820 30 2820 70 {lab=top_p}
C {devices/lab_pin.sym} 2820 70 0 0 {name=l33 sig_type=std_logic lab=top_p}
N 2820 0 2860 0 {lab=vdda}
C {devices/lab_pin.sym} 2860 0 0 1 {name=l34 sig_type=std_logic lab=vdda}
T {4/0.15 series pull-up: the top pfet opens first, fast, when trk falls} 2950 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNTOPA W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 170 1520 130 {lab=top_p}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l35 sig_type=std_logic lab=top_p}
N 1480 200 1440 200 {lab=trk}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l36 sig_type=std_logic lab=trk}
N 1520 230 1520 270 {lab=vssa}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l37 sig_type=std_logic lab=vssa}
N 1520 200 1560 200 {lab=vssa}
C {devices/lab_pin.sym} 1560 200 0 1 {name=l38 sig_type=std_logic lab=vssa}
T {4/0.15 series pull-up: the top pfet opens first, fast, when trk falls} 1650 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MNTOPB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2820 170 2820 130 {lab=top_p}
C {devices/lab_pin.sym} 2820 130 0 0 {name=l39 sig_type=std_logic lab=top_p}
N 2780 200 2740 200 {lab=top_reset}
C {devices/lab_pin.sym} 2740 200 0 0 {name=l40 sig_type=std_logic lab=top_reset}
N 2820 230 2820 270 {lab=vssa}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l41 sig_type=std_logic lab=vssa}
N 2820 200 2860 200 {lab=vssa}
C {devices/lab_pin.sym} 2860 200 0 1 {name=l42 sig_type=std_logic lab=vssa}
T {4/0.15 series pull-up: the top pfet opens first, fast, when trk falls} 2950 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MPTOPN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 370 1520 330 {lab=vdda}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l43 sig_type=std_logic lab=vdda}
N 1480 400 1440 400 {lab=top_p}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l44 sig_type=std_logic lab=top_p}
N 1520 430 1520 470 {lab=top_n}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l45 sig_type=std_logic lab=top_n}
N 1520 400 1560 400 {lab=vdda}
C {devices/lab_pin.sym} 1560 400 0 1 {name=l46 sig_type=std_logic lab=vdda}
T {1/2: drives the 4 um top nfet} 1650 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MNTOPN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2820 370 2820 330 {lab=top_n}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l47 sig_type=std_logic lab=top_n}
N 2780 400 2740 400 {lab=top_p}
C {devices/lab_pin.sym} 2740 400 0 0 {name=l48 sig_type=std_logic lab=top_p}
N 2820 430 2820 470 {lab=vssa}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l49 sig_type=std_logic lab=vssa}
N 2820 400 2860 400 {lab=vssa}
C {devices/lab_pin.sym} 2860 400 0 1 {name=l50 sig_type=std_logic lab=vssa}
T {1/2: drives the 4 um top nfet} 2950 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPD1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 570 1520 530 {lab=vdda}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l51 sig_type=std_logic lab=vdda}
N 1480 600 1440 600 {lab=top_n}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l52 sig_type=std_logic lab=top_n}
N 1520 630 1520 670 {lab=top_d1}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l53 sig_type=std_logic lab=top_d1}
N 1520 600 1560 600 {lab=vdda}
C {devices/lab_pin.sym} 1560 600 0 1 {name=l54 sig_type=std_logic lab=vdda}
T {L=1 delay stage: holds the order at ff_hot} 1650 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MND1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2820 570 2820 530 {lab=top_d1}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l55 sig_type=std_logic lab=top_d1}
N 2780 600 2740 600 {lab=top_n}
C {devices/lab_pin.sym} 2740 600 0 0 {name=l56 sig_type=std_logic lab=top_n}
N 2820 630 2820 670 {lab=vssa}
C {devices/lab_pin.sym} 2820 670 0 0 {name=l57 sig_type=std_logic lab=vssa}
N 2820 600 2860 600 {lab=vssa}
C {devices/lab_pin.sym} 2860 600 0 1 {name=l58 sig_type=std_logic lab=vssa}
T {L=1 delay stage: holds the order at ff_hot} 2950 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MPD2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 770 1520 730 {lab=vdda}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l59 sig_type=std_logic lab=vdda}
N 1480 800 1440 800 {lab=top_d1}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l60 sig_type=std_logic lab=top_d1}
N 1520 830 1520 870 {lab=top_d2}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l61 sig_type=std_logic lab=top_d2}
N 1520 800 1560 800 {lab=vdda}
C {devices/lab_pin.sym} 1560 800 0 1 {name=l62 sig_type=std_logic lab=vdda}
T {L=1 delay stage: holds the order at ff_hot} 1650 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MND2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2820 770 2820 730 {lab=top_d2}
C {devices/lab_pin.sym} 2820 730 0 0 {name=l63 sig_type=std_logic lab=top_d2}
N 2780 800 2740 800 {lab=top_d1}
C {devices/lab_pin.sym} 2740 800 0 0 {name=l64 sig_type=std_logic lab=top_d1}
N 2820 830 2820 870 {lab=vssa}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l65 sig_type=std_logic lab=vssa}
N 2820 800 2860 800 {lab=vssa}
C {devices/lab_pin.sym} 2860 800 0 1 {name=l66 sig_type=std_logic lab=vssa}
T {L=1 delay stage: holds the order at ff_hot} 2950 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MPT1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 970 1520 930 {lab=vdda}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l67 sig_type=std_logic lab=vdda}
N 1480 1000 1440 1000 {lab=trk}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l68 sig_type=std_logic lab=trk}
N 1520 1030 1520 1070 {lab=trk_1}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l69 sig_type=std_logic lab=trk_1}
N 1520 1000 1560 1000 {lab=vdda}
C {devices/lab_pin.sym} 1560 1000 0 1 {name=l70 sig_type=std_logic lab=vdda}
T {L=1 delay stage: holds the order at ff_hot} 1650 990 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1000 0 0 {name=MNT1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2820 970 2820 930 {lab=trk_1}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l71 sig_type=std_logic lab=trk_1}
N 2780 1000 2740 1000 {lab=trk}
C {devices/lab_pin.sym} 2740 1000 0 0 {name=l72 sig_type=std_logic lab=trk}
N 2820 1030 2820 1070 {lab=vssa}
C {devices/lab_pin.sym} 2820 1070 0 0 {name=l73 sig_type=std_logic lab=vssa}
N 2820 1000 2860 1000 {lab=vssa}
C {devices/lab_pin.sym} 2860 1000 0 1 {name=l74 sig_type=std_logic lab=vssa}
T {L=1 delay stage: holds the order at ff_hot} 2950 990 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MPT2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 1170 1520 1130 {lab=vdda}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l75 sig_type=std_logic lab=vdda}
N 1480 1200 1440 1200 {lab=trk_1}
C {devices/lab_pin.sym} 1440 1200 0 0 {name=l76 sig_type=std_logic lab=trk_1}
N 1520 1230 1520 1270 {lab=trk_2}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l77 sig_type=std_logic lab=trk_2}
N 1520 1200 1560 1200 {lab=vdda}
C {devices/lab_pin.sym} 1560 1200 0 1 {name=l78 sig_type=std_logic lab=vdda}
T {L=1 delay stage: holds the order at ff_hot} 1650 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MNT2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2820 1170 2820 1130 {lab=trk_2}
C {devices/lab_pin.sym} 2820 1130 0 0 {name=l79 sig_type=std_logic lab=trk_2}
N 2780 1200 2740 1200 {lab=trk_1}
C {devices/lab_pin.sym} 2740 1200 0 0 {name=l80 sig_type=std_logic lab=trk_1}
N 2820 1230 2820 1270 {lab=vssa}
C {devices/lab_pin.sym} 2820 1270 0 0 {name=l81 sig_type=std_logic lab=vssa}
N 2820 1200 2860 1200 {lab=vssa}
C {devices/lab_pin.sym} 2860 1200 0 1 {name=l82 sig_type=std_logic lab=vssa}
T {L=1 delay stage: holds the order at ff_hot} 2950 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=MPINA W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 1370 1520 1330 {lab=vdda}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l83 sig_type=std_logic lab=vdda}
N 1480 1400 1440 1400 {lab=top_d2}
C {devices/lab_pin.sym} 1440 1400 0 0 {name=l84 sig_type=std_logic lab=top_d2}
N 1520 1430 1520 1470 {lab=in_p}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l85 sig_type=std_logic lab=in_p}
N 1520 1400 1560 1400 {lab=vdda}
C {devices/lab_pin.sym} 1560 1400 0 1 {name=l86 sig_type=std_logic lab=vdda}
T {input TG enable: trk and the top switch, both through two slow stages} 1650 1390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1400 0 0 {name=MPINB W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2820 1370 2820 1330 {lab=vdda}
C {devices/lab_pin.sym} 2820 1330 0 0 {name=l87 sig_type=std_logic lab=vdda}
N 2780 1400 2740 1400 {lab=trk_2}
C {devices/lab_pin.sym} 2740 1400 0 0 {name=l88 sig_type=std_logic lab=trk_2}
N 2820 1430 2820 1470 {lab=in_p}
C {devices/lab_pin.sym} 2820 1470 0 0 {name=l89 sig_type=std_logic lab=in_p}
N 2820 1400 2860 1400 {lab=vdda}
C {devices/lab_pin.sym} 2860 1400 0 1 {name=l90 sig_type=std_logic lab=vdda}
T {input TG enable: trk and the top switch, both through two slow stages} 2950 1390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MNINA W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1520 1570 1520 1530 {lab=in_p}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l91 sig_type=std_logic lab=in_p}
N 1480 1600 1440 1600 {lab=top_d2}
C {devices/lab_pin.sym} 1440 1600 0 0 {name=l92 sig_type=std_logic lab=top_d2}
N 1520 1630 1520 1670 {lab=in_m}
C {devices/lab_pin.sym} 1520 1670 0 0 {name=l93 sig_type=std_logic lab=in_m}
N 1520 1600 1560 1600 {lab=vssa}
C {devices/lab_pin.sym} 1560 1600 0 1 {name=l94 sig_type=std_logic lab=vssa}
T {input TG enable: trk and the top switch, both through two slow stages} 1650 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=MNINB W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2820 1570 2820 1530 {lab=in_m}
C {devices/lab_pin.sym} 2820 1530 0 0 {name=l95 sig_type=std_logic lab=in_m}
N 2780 1600 2740 1600 {lab=trk_2}
C {devices/lab_pin.sym} 2740 1600 0 0 {name=l96 sig_type=std_logic lab=trk_2}
N 2820 1630 2820 1670 {lab=vssa}
C {devices/lab_pin.sym} 2820 1670 0 0 {name=l97 sig_type=std_logic lab=vssa}
N 2820 1600 2860 1600 {lab=vssa}
C {devices/lab_pin.sym} 2860 1600 0 1 {name=l98 sig_type=std_logic lab=vssa}
T {input TG enable: trk and the top switch, both through two slow stages} 2950 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 0 {name=MPINN W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 1770 1520 1730 {lab=vdda}
C {devices/lab_pin.sym} 1520 1730 0 0 {name=l99 sig_type=std_logic lab=vdda}
N 1480 1800 1440 1800 {lab=in_p}
C {devices/lab_pin.sym} 1440 1800 0 0 {name=l100 sig_type=std_logic lab=in_p}
N 1520 1830 1520 1870 {lab=in_n}
C {devices/lab_pin.sym} 1520 1870 0 0 {name=l101 sig_type=std_logic lab=in_n}
N 1520 1800 1560 1800 {lab=vdda}
C {devices/lab_pin.sym} 1560 1800 0 1 {name=l102 sig_type=std_logic lab=vdda}
T {0.84/1.68: drives the 3 um input nfet} 1650 1790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1800 0 0 {name=MNINN W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2820 1770 2820 1730 {lab=in_n}
C {devices/lab_pin.sym} 2820 1730 0 0 {name=l103 sig_type=std_logic lab=in_n}
N 2780 1800 2740 1800 {lab=in_p}
C {devices/lab_pin.sym} 2740 1800 0 0 {name=l104 sig_type=std_logic lab=in_p}
N 2820 1830 2820 1870 {lab=vssa}
C {devices/lab_pin.sym} 2820 1870 0 0 {name=l105 sig_type=std_logic lab=vssa}
N 2820 1800 2860 1800 {lab=vssa}
C {devices/lab_pin.sym} 2860 1800 0 1 {name=l106 sig_type=std_logic lab=vssa}
T {0.84/1.68: drives the 3 um input nfet} 2950 1790 0 0 0.25 0.25 {}
