v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_switch.sch    Bottom-plate driver for one DAC weight} -40 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -600 30 0 0 {name=p2 lab=trk}
C {devices/iopin.sym} -600 60 0 0 {name=p3 lab=vs}
C {devices/iopin.sym} -600 90 0 0 {name=p4 lab=bot}
C {devices/iopin.sym} -600 120 0 0 {name=p5 lab=vrefp}
C {devices/iopin.sym} -600 150 0 0 {name=p6 lab=vrefn}
C {devices/iopin.sym} -600 180 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} -600 210 0 0 {name=p8 lab=vssa}
T {Switches} -40 -120 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPR W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l10 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} -20 200 0 0 {name=l11 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {2.5/0.15: 2.3 kOhm to vrefp at ss_cold, the 512 LSB bank settles with 2.2 ns} 80 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNR W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l13 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 20 330 0 0 {name=l14 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l15 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 300 0 0 {name=l16 sig_type=std_logic lab=vssa}
T {1/0.15: 1.6 kOhm to vrefn at ss_cold} 80 290 0 0 0.2 0.2 {}
T {Track delay} -40 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPD1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 430 0 0 {name=l18 sig_type=std_logic lab=trk_b}
C {devices/lab_pin.sym} -20 400 0 0 {name=l19 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {L=1 pair: about 1 ns, so the bottom plates leave vs well after the top-plate switch has opened} 80 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MND1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l21 sig_type=std_logic lab=trk_b}
C {devices/lab_pin.sym} 20 530 0 0 {name=l22 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 500 0 0 {name=l23 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 500 0 0 {name=l24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPD2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 630 0 0 {name=l26 sig_type=std_logic lab=trk_d}
C {devices/lab_pin.sym} -20 600 0 0 {name=l27 sig_type=std_logic lab=trk_b}
C {devices/lab_pin.sym} 20 600 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {L=1 pair: second half of the delay} 80 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MND2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l29 sig_type=std_logic lab=trk_d}
C {devices/lab_pin.sym} 20 730 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 700 0 0 {name=l31 sig_type=std_logic lab=trk_b}
C {devices/lab_pin.sym} 20 700 0 0 {name=l32 sig_type=std_logic lab=vssa}
T {Track switch gates} -40 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPGP W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 830 0 0 {name=l34 sig_type=std_logic lab=tg_p}
C {devices/lab_pin.sym} -20 800 0 0 {name=l35 sig_type=std_logic lab=trk_d}
C {devices/lab_pin.sym} 20 800 0 0 {name=l36 sig_type=std_logic lab=vdda}
T {1.68/0.84: drives the 5/0.35 pfet gate, about 15 fF} 80 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNGP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l37 sig_type=std_logic lab=tg_p}
C {devices/lab_pin.sym} 20 930 0 0 {name=l38 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 900 0 0 {name=l39 sig_type=std_logic lab=trk_d}
C {devices/lab_pin.sym} 20 900 0 0 {name=l40 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPGN W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l41 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l42 sig_type=std_logic lab=tg_n}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l43 sig_type=std_logic lab=tg_p}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l44 sig_type=std_logic lab=vdda}
T {tg_n follows tg_p, so the nfet opens last and closes last} 80 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNGN W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l45 sig_type=std_logic lab=tg_n}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l46 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l47 sig_type=std_logic lab=tg_p}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l48 sig_type=std_logic lab=vssa}
T {Reference enable, NOR of trk and tg_n} -40 1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPE1 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l50 sig_type=std_logic lab=en_m}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l51 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l52 sig_type=std_logic lab=vdda}
T {series pfets twice the inverter width} 80 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPE2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l53 sig_type=std_logic lab=en_m}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l54 sig_type=std_logic lab=ref_en}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l55 sig_type=std_logic lab=tg_n}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l56 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNE1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l57 sig_type=std_logic lab=ref_en}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l58 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l59 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l60 sig_type=std_logic lab=vssa}
T {trk turns the references off at once when tracking starts} 80 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNE2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l61 sig_type=std_logic lab=ref_en}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l62 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l63 sig_type=std_logic lab=tg_n}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l64 sig_type=std_logic lab=vssa}
T {vrefp gate, NAND of ref_en and d} -40 1540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l65 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l66 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l67 sig_type=std_logic lab=ref_en}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l68 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MPP2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l69 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l70 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l71 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l72 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l73 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l74 sig_type=std_logic lab=pg_m}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l75 sig_type=std_logic lab=ref_en}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l76 sig_type=std_logic lab=vssa}
T {series nfets twice the inverter width} 80 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MNP2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l77 sig_type=std_logic lab=pg_m}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l78 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l79 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l80 sig_type=std_logic lab=vssa}
T {vrefn gate, NOR of trk, tg_n and d} -40 1940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPN1 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l81 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l82 sig_type=std_logic lab=ng_m1}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l83 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l84 sig_type=std_logic lab=vdda}
T {three series pfets, 2.5 um each} 80 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MPN2 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l85 sig_type=std_logic lab=ng_m1}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l86 sig_type=std_logic lab=ng_m2}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l87 sig_type=std_logic lab=tg_n}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l88 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MPN3 W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l89 sig_type=std_logic lab=ng_m2}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l90 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l91 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l92 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=MNN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l93 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 2330 0 0 {name=l94 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l95 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 2300 0 0 {name=l96 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l97 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l98 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l99 sig_type=std_logic lab=tg_n}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l100 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=MNN3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l101 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l102 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l103 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 2500 0 0 {name=l104 sig_type=std_logic lab=vssa}
