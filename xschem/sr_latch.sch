v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=SN}
C {ipin.sym} -600 120 0 0 {name=p4 lab=RN}
C {opin.sym} -600 160 0 0 {name=p5 lab=Q}
C {opin.sym} -600 200 0 0 {name=p6 lab=Q_N}
C {opin.sym} -600 240 0 0 {name=p7 lab=DEC}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=Q_N}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {nand pull-up} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=SN_BUF}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {nand pull-up} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=Q}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=Q_N}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=X1}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
T {nand stack} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=X1}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=SN_BUF}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=VSS}
T {nand stack} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=Q_N}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
T {nand pull-up} 840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l21 lab=Q_N}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=RN_BUF}
C {lab_pin.sym} 1120 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1120 0 0 0 {name=l24 lab=VDD}
T {nand pull-up} 1140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l25 lab=Q_N}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 820 230 0 0 {name=l27 lab=X5}
C {lab_pin.sym} 820 200 0 0 {name=l28 lab=VSS}
T {nand stack} 840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l29 lab=X5}
C {lab_pin.sym} 780 400 0 0 {name=l30 lab=RN_BUF}
C {lab_pin.sym} 820 430 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l32 lab=VSS}
T {nand stack} 840 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l33 lab=DEC}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=SN_BUF}
C {lab_pin.sym} 1620 -30 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=VDD}
T {nand pull-up} 1640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 30 0 0 {name=l37 lab=DEC}
C {lab_pin.sym} 1880 0 0 0 {name=l38 lab=RN_BUF}
C {lab_pin.sym} 1920 -30 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1920 0 0 0 {name=l40 lab=VDD}
T {nand pull-up} 1940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l41 lab=DEC}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=SN_BUF}
C {lab_pin.sym} 1620 230 0 0 {name=l43 lab=X9}
C {lab_pin.sym} 1620 200 0 0 {name=l44 lab=VSS}
T {nand stack} 1640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l45 lab=X9}
C {lab_pin.sym} 1580 400 0 0 {name=l46 lab=RN_BUF}
C {lab_pin.sym} 1620 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l48 lab=VSS}
T {nand stack} 1640 390 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 670 0 0 {name=l49 lab=Q}
C {lab_pin.sym} 0 730 0 0 {name=l50 lab=VSS}
T {wire load estimate} 20 690 0 0 0.2 0.2 {}
C {capa.sym} 400 700 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 670 0 0 {name=l51 lab=Q_N}
C {lab_pin.sym} 400 730 0 0 {name=l52 lab=VSS}
T {wire load estimate} 420 690 0 0 0.2 0.2 {}
C {capa.sym} 800 700 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 670 0 0 {name=l53 lab=DEC}
C {lab_pin.sym} 800 730 0 0 {name=l54 lab=VSS}
T {wire load estimate} 820 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1000 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1030 0 0 {name=l101 lab=SN_INV}
C {lab_pin.sym} -420 1000 0 0 {name=l102 lab=SN}
C {lab_pin.sym} -380 970 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} -380 1000 0 0 {name=l104 lab=VDD}
T {first inverter, the only load on the comparator output} -360 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1170 0 0 {name=l105 lab=SN_INV}
C {lab_pin.sym} -420 1200 0 0 {name=l106 lab=SN}
C {lab_pin.sym} -380 1230 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} -380 1200 0 0 {name=l108 lab=VSS}
T {first inverter, the only load on the comparator output} -360 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l109 lab=SN_BUF}
C {lab_pin.sym} -20 1000 0 0 {name=l110 lab=SN_INV}
C {lab_pin.sym} 20 970 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l112 lab=VDD}
T {second inverter, drives the latch} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l113 lab=SN_BUF}
C {lab_pin.sym} -20 1200 0 0 {name=l114 lab=SN_INV}
C {lab_pin.sym} 20 1230 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l116 lab=VSS}
T {second inverter, drives the latch} 40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 1500 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1530 0 0 {name=l117 lab=RN_INV}
C {lab_pin.sym} -420 1500 0 0 {name=l118 lab=RN}
C {lab_pin.sym} -380 1470 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} -380 1500 0 0 {name=l120 lab=VDD}
T {first inverter, the only load on the comparator output} -360 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1700 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 1670 0 0 {name=l121 lab=RN_INV}
C {lab_pin.sym} -420 1700 0 0 {name=l122 lab=RN}
C {lab_pin.sym} -380 1730 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} -380 1700 0 0 {name=l124 lab=VSS}
T {first inverter, the only load on the comparator output} -360 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l125 lab=RN_BUF}
C {lab_pin.sym} -20 1500 0 0 {name=l126 lab=RN_INV}
C {lab_pin.sym} 20 1470 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l128 lab=VDD}
T {second inverter, drives the latch} 40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l129 lab=RN_BUF}
C {lab_pin.sym} -20 1700 0 0 {name=l130 lab=RN_INV}
C {lab_pin.sym} 20 1730 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 20 1700 0 0 {name=l132 lab=VSS}
T {second inverter, drives the latch} 40 1690 0 0 0.2 0.2 {}
