v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_switch.sch    Bottom-plate driver for one DAC weight} -40 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -600 30 0 0 {name=p2 lab=tg_n}
C {devices/ipin.sym} -600 60 0 0 {name=p3 lab=tg_p}
C {devices/ipin.sym} -600 90 0 0 {name=p4 lab=ref_en}
C {devices/ipin.sym} -600 120 0 0 {name=p5 lab=ref_off}
C {devices/iopin.sym} -600 150 0 0 {name=p6 lab=vs}
C {devices/iopin.sym} -600 180 0 0 {name=p7 lab=bot}
C {devices/iopin.sym} -600 210 0 0 {name=p8 lab=vrefp}
C {devices/iopin.sym} -600 240 0 0 {name=p9 lab=vrefn}
C {devices/iopin.sym} -600 270 0 0 {name=p10 lab=vdda}
C {devices/iopin.sym} -600 300 0 0 {name=p11 lab=vssa}
T {Switches} -40 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNS W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=tg_n}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vssa}
T {3/0.15 lvt: one cell for every weight, sized for the 512 LSB bank; 4.6 kOhm peak at ss_cold with the pfet} 80 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MPS W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 20 130 0 0 {name=l6 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 sig_type=std_logic lab=tg_p}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {5/0.35 lvt: carries 0.85 to 1.5 V, same pair as the input TG} 80 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MPR W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l10 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} -20 200 0 0 {name=l11 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {3/0.15 hvt: off with its gate 0.12 V above vrefp at 1.62 V; 2.2 kOhm at ss_cold} 80 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNR W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l13 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 20 330 0 0 {name=l14 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l15 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 300 0 0 {name=l16 sig_type=std_logic lab=vssa}
T {1/0.15: 1.6 kOhm to vrefn at ss_cold} 80 290 0 0 0.2 0.2 {}
T {vrefp gate, NAND of ref_en and d} -40 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 430 0 0 {name=l18 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -20 400 0 0 {name=l19 sig_type=std_logic lab=ref_en}
C {devices/lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPP2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l21 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 530 0 0 {name=l22 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -20 500 0 0 {name=l23 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 500 0 0 {name=l24 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l25 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 630 0 0 {name=l26 sig_type=std_logic lab=pg_m}
C {devices/lab_pin.sym} -20 600 0 0 {name=l27 sig_type=std_logic lab=ref_en}
C {devices/lab_pin.sym} 20 600 0 0 {name=l28 sig_type=std_logic lab=vssa}
T {series nfets twice the inverter width} 80 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNP2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l29 sig_type=std_logic lab=pg_m}
C {devices/lab_pin.sym} 20 730 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 700 0 0 {name=l31 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 700 0 0 {name=l32 sig_type=std_logic lab=vssa}
T {vrefn gate, NOR of ref_off and d} -40 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPN1 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 830 0 0 {name=l34 sig_type=std_logic lab=ng_m}
C {devices/lab_pin.sym} -20 800 0 0 {name=l35 sig_type=std_logic lab=ref_off}
C {devices/lab_pin.sym} 20 800 0 0 {name=l36 sig_type=std_logic lab=vdda}
T {series pfets twice the inverter width} 80 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPN2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l37 sig_type=std_logic lab=ng_m}
C {devices/lab_pin.sym} 20 930 0 0 {name=l38 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -20 900 0 0 {name=l39 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 900 0 0 {name=l40 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l41 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l42 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l43 sig_type=std_logic lab=ref_off}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l44 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l45 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l46 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l47 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l48 sig_type=std_logic lab=vssa}
