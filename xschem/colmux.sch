v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {colmux.sch    16:1 low-Vt transmission-gate column mux} -40 -140 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=col0}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=col1}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=col2}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=col3}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=col4}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=col5}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=col6}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=col7}
C {devices/iopin.sym} -400 -60 0 0 {name=p9 lab=col8}
C {devices/iopin.sym} -400 -30 0 0 {name=p10 lab=col9}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=col10}
C {devices/iopin.sym} -400 30 0 0 {name=p12 lab=col11}
C {devices/iopin.sym} -400 60 0 0 {name=p13 lab=col12}
C {devices/iopin.sym} -400 90 0 0 {name=p14 lab=col13}
C {devices/iopin.sym} -400 120 0 0 {name=p15 lab=col14}
C {devices/iopin.sym} -400 150 0 0 {name=p16 lab=col15}
C {devices/ipin.sym} -400 180 0 0 {name=p17 lab=sel0}
C {devices/ipin.sym} -400 210 0 0 {name=p18 lab=sel1}
C {devices/ipin.sym} -400 240 0 0 {name=p19 lab=sel2}
C {devices/ipin.sym} -400 270 0 0 {name=p20 lab=sel3}
C {devices/ipin.sym} -400 300 0 0 {name=p21 lab=sel4}
C {devices/ipin.sym} -400 330 0 0 {name=p22 lab=sel5}
C {devices/ipin.sym} -400 360 0 0 {name=p23 lab=sel6}
C {devices/ipin.sym} -400 390 0 0 {name=p24 lab=sel7}
C {devices/ipin.sym} -400 420 0 0 {name=p25 lab=sel8}
C {devices/ipin.sym} -400 450 0 0 {name=p26 lab=sel9}
C {devices/ipin.sym} -400 480 0 0 {name=p27 lab=sel10}
C {devices/ipin.sym} -400 510 0 0 {name=p28 lab=sel11}
C {devices/ipin.sym} -400 540 0 0 {name=p29 lab=sel12}
C {devices/ipin.sym} -400 570 0 0 {name=p30 lab=sel13}
C {devices/ipin.sym} -400 600 0 0 {name=p31 lab=sel14}
C {devices/ipin.sym} -400 630 0 0 {name=p32 lab=sel15}
C {devices/iopin.sym} -400 660 0 0 {name=p33 lab=bus}
C {devices/iopin.sym} -400 690 0 0 {name=p34 lab=vdda}
C {devices/iopin.sym} -400 720 0 0 {name=p35 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN[15:0] W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 -30 20 -70 {lab=col15,col14,col13,col12,col11,col10,col9,col8,col7,col6,col5,col4,col3,col2,col1,col0}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l36 sig_type=std_logic lab=col15,col14,col13,col12,col11,col10,col9,col8,col7,col6,col5,col4,col3,col2,col1,col0}
N -20 0 -60 0 {lab=sel15,sel14,sel13,sel12,sel11,sel10,sel9,sel8,sel7,sel6,sel5,sel4,sel3,sel2,sel1,sel0}
C {devices/lab_pin.sym} -60 0 0 0 {name=l37 sig_type=std_logic lab=sel15,sel14,sel13,sel12,sel11,sel10,sel9,sel8,sel7,sel6,sel5,sel4,sel3,sel2,sel1,sel0}
N 20 30 20 70 {lab=bus}
C {devices/lab_pin.sym} 20 70 0 0 {name=l38 sig_type=std_logic lab=bus}
N 20 0 60 0 {lab=vssa}
C {devices/lab_pin.sym} 60 0 0 1 {name=l39 sig_type=std_logic lab=vssa}
T {10/0.15 lvt, 2 fingers: carries 0.3 to 0.9 V; with the pfet 5.8 kOhm peak at ss_cold (8 kOhm budget)} 150 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=MP[15:0] W=10 L=0.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 190 20 150 {lab=col15,col14,col13,col12,col11,col10,col9,col8,col7,col6,col5,col4,col3,col2,col1,col0}
C {devices/lab_pin.sym} 20 150 0 0 {name=l40 sig_type=std_logic lab=col15,col14,col13,col12,col11,col10,col9,col8,col7,col6,col5,col4,col3,col2,col1,col0}
N -20 220 -60 220 {lab=selb15,selb14,selb13,selb12,selb11,selb10,selb9,selb8,selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0}
C {devices/lab_pin.sym} -60 220 0 0 {name=l41 sig_type=std_logic lab=selb15,selb14,selb13,selb12,selb11,selb10,selb9,selb8,selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0}
N 20 250 20 290 {lab=bus}
C {devices/lab_pin.sym} 20 290 0 0 {name=l42 sig_type=std_logic lab=bus}
N 20 220 60 220 {lab=vdda}
C {devices/lab_pin.sym} 60 220 0 1 {name=l43 sig_type=std_logic lab=vdda}
T {10/0.8 lvt, 2 fingers: L=0.8 keeps an off path near 0.8 nA at ff, 85 C, 1.62 V, where its gate is only 0.12 V above 1.5 V (3 nA budget)} 150 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPI[15:0] W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 410 20 370 {lab=vdda}
C {devices/lab_pin.sym} 20 370 0 0 {name=l44 sig_type=std_logic lab=vdda}
N -20 440 -60 440 {lab=sel15,sel14,sel13,sel12,sel11,sel10,sel9,sel8,sel7,sel6,sel5,sel4,sel3,sel2,sel1,sel0}
C {devices/lab_pin.sym} -60 440 0 0 {name=l45 sig_type=std_logic lab=sel15,sel14,sel13,sel12,sel11,sel10,sel9,sel8,sel7,sel6,sel5,sel4,sel3,sel2,sel1,sel0}
N 20 470 20 510 {lab=selb15,selb14,selb13,selb12,selb11,selb10,selb9,selb8,selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0}
C {devices/lab_pin.sym} 20 510 0 0 {name=l46 sig_type=std_logic lab=selb15,selb14,selb13,selb12,selb11,selb10,selb9,selb8,selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0}
N 20 440 60 440 {lab=vdda}
C {devices/lab_pin.sym} 60 440 0 1 {name=l47 sig_type=std_logic lab=vdda}
T {1.68/0.15: drives the 10/0.8 pfet gate (about 70 fF) in about 1 ns} 150 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MNI[15:0] W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 630 20 590 {lab=selb15,selb14,selb13,selb12,selb11,selb10,selb9,selb8,selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0}
C {devices/lab_pin.sym} 20 590 0 0 {name=l48 sig_type=std_logic lab=selb15,selb14,selb13,selb12,selb11,selb10,selb9,selb8,selb7,selb6,selb5,selb4,selb3,selb2,selb1,selb0}
N -20 660 -60 660 {lab=sel15,sel14,sel13,sel12,sel11,sel10,sel9,sel8,sel7,sel6,sel5,sel4,sel3,sel2,sel1,sel0}
C {devices/lab_pin.sym} -60 660 0 0 {name=l49 sig_type=std_logic lab=sel15,sel14,sel13,sel12,sel11,sel10,sel9,sel8,sel7,sel6,sel5,sel4,sel3,sel2,sel1,sel0}
N 20 690 20 730 {lab=vssa}
C {devices/lab_pin.sym} 20 730 0 0 {name=l50 sig_type=std_logic lab=vssa}
N 20 660 60 660 {lab=vssa}
C {devices/lab_pin.sym} 60 660 0 1 {name=l51 sig_type=std_logic lab=vssa}
T {0.84/0.15: select inverter pull-down} 150 650 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 880 0 0 {name=CBUS m=1 value=20f}
N 0 850 0 810 {lab=bus}
C {devices/lab_pin.sym} 0 810 0 0 {name=l52 sig_type=std_logic lab=bus}
N 0 910 0 950 {lab=vssa}
C {devices/lab_pin.sym} 0 950 0 0 {name=l53 sig_type=std_logic lab=vssa}
T {wire load: bus route past 16 columns, about 150 um} 150 870 0 0 0.25 0.25 {}
