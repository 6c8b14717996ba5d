v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdac_array.sch    MIM capacitor array, one instance per unit} -40 -140 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=b9}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=b8}
C {devices/iopin.sym} -400 90 0 0 {name=p4 lab=b7}
C {devices/iopin.sym} -400 120 0 0 {name=p5 lab=b6}
C {devices/iopin.sym} -400 150 0 0 {name=p6 lab=b5}
C {devices/iopin.sym} -400 180 0 0 {name=p7 lab=b4}
C {devices/iopin.sym} -400 210 0 0 {name=p8 lab=b3}
C {devices/iopin.sym} -400 240 0 0 {name=p9 lab=b2}
C {devices/iopin.sym} -400 270 0 0 {name=p10 lab=b1}
C {devices/iopin.sym} -400 300 0 0 {name=p11 lab=b0}
C {devices/iopin.sym} -400 330 0 0 {name=p12 lab=bt}
C {devices/iopin.sym} -400 360 0 0 {name=p13 lab=brp}
C {devices/iopin.sym} -400 390 0 0 {name=p14 lab=brn}
C {devices/iopin.sym} -400 420 0 0 {name=p15 lab=vssa}
T {vssa: shield and dummy units of the layout} -360 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C512[255:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 0 -30 0 -70 {lab=top}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l15 sig_type=std_logic lab=top}
N 0 30 0 70 {lab=b9}
C {devices/lab_pin.sym} 0 70 0 0 {name=l16 sig_type=std_logic lab=b9}
T {256 units, 512 LSB} 150 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C256[127:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 900 -30 900 -70 {lab=top}
C {devices/lab_pin.sym} 900 -70 0 0 {name=l17 sig_type=std_logic lab=top}
N 900 30 900 70 {lab=b8}
C {devices/lab_pin.sym} 900 70 0 0 {name=l18 sig_type=std_logic lab=b8}
T {128 units, 256 LSB} 1050 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C128[63:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 0 170 0 130 {lab=top}
C {devices/lab_pin.sym} 0 130 0 0 {name=l19 sig_type=std_logic lab=top}
N 0 230 0 270 {lab=b7}
C {devices/lab_pin.sym} 0 270 0 0 {name=l20 sig_type=std_logic lab=b7}
T {64 units, 128 LSB} 150 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=C64[31:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 900 170 900 130 {lab=top}
C {devices/lab_pin.sym} 900 130 0 0 {name=l21 sig_type=std_logic lab=top}
N 900 230 900 270 {lab=b6}
C {devices/lab_pin.sym} 900 270 0 0 {name=l22 sig_type=std_logic lab=b6}
T {32 units, 64 LSB} 1050 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C32[15:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 0 370 0 330 {lab=top}
C {devices/lab_pin.sym} 0 330 0 0 {name=l23 sig_type=std_logic lab=top}
N 0 430 0 470 {lab=b5}
C {devices/lab_pin.sym} 0 470 0 0 {name=l24 sig_type=std_logic lab=b5}
T {16 units, 32 LSB} 150 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=CRP[7:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 900 370 900 330 {lab=top}
C {devices/lab_pin.sym} 900 330 0 0 {name=l25 sig_type=std_logic lab=top}
N 900 430 900 470 {lab=brp}
C {devices/lab_pin.sym} 900 470 0 0 {name=l26 sig_type=std_logic lab=brp}
T {8 units, one half of 32r} 1050 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CRN[7:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 0 570 0 530 {lab=top}
C {devices/lab_pin.sym} 0 530 0 0 {name=l27 sig_type=std_logic lab=top}
N 0 630 0 670 {lab=brn}
C {devices/lab_pin.sym} 0 670 0 0 {name=l28 sig_type=std_logic lab=brn}
T {8 units, one half of 32r} 150 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=C16[7:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 900 570 900 530 {lab=top}
C {devices/lab_pin.sym} 900 530 0 0 {name=l29 sig_type=std_logic lab=top}
N 900 630 900 670 {lab=b4}
C {devices/lab_pin.sym} 900 670 0 0 {name=l30 sig_type=std_logic lab=b4}
T {8 units, 16 LSB} 1050 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C8[3:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 0 770 0 730 {lab=top}
C {devices/lab_pin.sym} 0 730 0 0 {name=l31 sig_type=std_logic lab=top}
N 0 830 0 870 {lab=b3}
C {devices/lab_pin.sym} 0 870 0 0 {name=l32 sig_type=std_logic lab=b3}
T {4 units, 8 LSB} 150 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=C4[1:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 900 770 900 730 {lab=top}
C {devices/lab_pin.sym} 900 730 0 0 {name=l33 sig_type=std_logic lab=top}
N 900 830 900 870 {lab=b2}
C {devices/lab_pin.sym} 900 870 0 0 {name=l34 sig_type=std_logic lab=b2}
T {2 units, 4 LSB} 1050 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C2 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 0 970 0 930 {lab=top}
C {devices/lab_pin.sym} 0 930 0 0 {name=l35 sig_type=std_logic lab=top}
N 0 1030 0 1070 {lab=b1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l36 sig_type=std_logic lab=b1}
T {1 unit, 2 LSB} 150 990 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1000 0 0 {name=C1A model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 900 970 900 930 {lab=top}
C {devices/lab_pin.sym} 900 930 0 0 {name=l37 sig_type=std_logic lab=top}
N 900 1030 900 1070 {lab=mid1}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l38 sig_type=std_logic lab=mid1}
T {1 LSB: two units in series} 1050 990 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C1B model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 0 1170 0 1130 {lab=mid1}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l39 sig_type=std_logic lab=mid1}
N 0 1230 0 1270 {lab=b0}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l40 sig_type=std_logic lab=b0}
T {mid1 has no DC path: benches set .option rshunt} 150 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1200 0 0 {name=CTA model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 900 1170 900 1130 {lab=top}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l41 sig_type=std_logic lab=top}
N 900 1230 900 1270 {lab=midterm}
C {devices/lab_pin.sym} 900 1270 0 0 {name=l42 sig_type=std_logic lab=midterm}
T {termination: two units in series} 1050 1190 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CTB model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
N 0 1370 0 1330 {lab=midterm}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l43 sig_type=std_logic lab=midterm}
N 0 1430 0 1470 {lab=bt}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l44 sig_type=std_logic lab=bt}
T {midterm has no DC path} 150 1390 0 0 0.25 0.25 {}
