v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 30 0 0 {name=p2 lab=ck}
C {opin.sym} -400 60 0 0 {name=p3 lab=q}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vin}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vss}
T {Master-slave D flip-flop, rising edge, q follows d} -400 -200 0 0 0.3 0.3 {}
T {At ss, -40 C and 1.62 V the standard devices have 0.85 V thresholds, so a standard} -400 -170 0 0 0.25 0.25 {}
T {latch sits in weak inversion at its trip point. The master loop uses low-threshold devices.} -400 -145 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=clock_in_p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=clock_bar}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=ck}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vin}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vin}
T {min, one gate of clock load} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=clock_in_n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=clock_bar}
C {lab_pin.sym} -20 100 0 1 {name=l6 lab=ck}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {min, one gate of clock load} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=clock_out_p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l9 lab=clock}
C {lab_pin.sym} 280 0 0 1 {name=l10 lab=clock_bar}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=vin}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vin}
T {min, lvt n for a fast rise at ss} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=clock_out_n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=clock}
C {lab_pin.sym} 280 100 0 1 {name=l14 lab=clock_bar}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=vss}
T {min, lvt n for a fast rise at ss} 360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=master_pass_p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=master}
C {lab_pin.sym} -20 400 0 1 {name=l18 lab=clock}
C {lab_pin.sym} 20 370 0 0 {name=l19 lab=d}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vin}
T {min, light master node} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=master_pass_n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l21 lab=master}
C {lab_pin.sym} -20 500 0 1 {name=l22 lab=clock_bar}
C {lab_pin.sym} 20 530 0 0 {name=l23 lab=d}
C {lab_pin.sym} 20 500 0 0 {name=l24 lab=vss}
T {min, light master node} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=master_forward_p W=1.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l25 lab=master_bar}
C {lab_pin.sym} 280 400 0 1 {name=l26 lab=master}
C {lab_pin.sym} 320 370 0 0 {name=l27 lab=vin}
C {lab_pin.sym} 320 400 0 0 {name=l28 lab=vin}
T {3x, drives the slave and sets tau} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=master_forward_n W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l29 lab=master_bar}
C {lab_pin.sym} 280 500 0 1 {name=l30 lab=master}
C {lab_pin.sym} 320 530 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 500 0 0 {name=l32 lab=vss}
T {3x, drives the slave and sets tau} 360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=master_hold_p1 W=1.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l33 lab=master_hold_p}
C {lab_pin.sym} 580 400 0 1 {name=l34 lab=master_bar}
C {lab_pin.sym} 620 370 0 0 {name=l35 lab=vin}
C {lab_pin.sym} 620 400 0 0 {name=l36 lab=vin}
T {2x, closes the loop} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 480 0 0 {name=master_hold_p2 W=1.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l37 lab=master}
C {lab_pin.sym} 580 480 0 1 {name=l38 lab=clock_bar}
C {lab_pin.sym} 620 450 0 0 {name=l39 lab=master_hold_p}
C {lab_pin.sym} 620 480 0 0 {name=l40 lab=vin}
T {2x, closes the loop} 660 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 580 0 0 {name=master_hold_n2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 550 0 0 {name=l41 lab=master}
C {lab_pin.sym} 580 580 0 1 {name=l42 lab=clock}
C {lab_pin.sym} 620 610 0 0 {name=l43 lab=master_hold_n}
C {lab_pin.sym} 620 580 0 0 {name=l44 lab=vss}
T {2x, closes the loop} 660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 660 0 0 {name=master_hold_n1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l45 lab=master_hold_n}
C {lab_pin.sym} 580 660 0 1 {name=l46 lab=master_bar}
C {lab_pin.sym} 620 690 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 660 0 0 {name=l48 lab=vss}
T {2x, closes the loop} 660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=slave_pass_p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l49 lab=slave}
C {lab_pin.sym} -20 900 0 1 {name=l50 lab=clock_bar}
C {lab_pin.sym} 20 870 0 0 {name=l51 lab=master_bar}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=vin}
T {min, light load on master_bar} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=slave_pass_n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l53 lab=slave}
C {lab_pin.sym} -20 1000 0 1 {name=l54 lab=clock}
C {lab_pin.sym} 20 1030 0 0 {name=l55 lab=master_bar}
C {lab_pin.sym} 20 1000 0 0 {name=l56 lab=vss}
T {min, light load on master_bar} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=slave_forward_p W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l57 lab=q}
C {lab_pin.sym} 280 900 0 1 {name=l58 lab=slave}
C {lab_pin.sym} 320 870 0 0 {name=l59 lab=vin}
C {lab_pin.sym} 320 900 0 0 {name=l60 lab=vin}
T {2x, drives the pin} 360 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=slave_forward_n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l61 lab=q}
C {lab_pin.sym} 280 1000 0 1 {name=l62 lab=slave}
C {lab_pin.sym} 320 1030 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=l64 lab=vss}
T {2x, drives the pin} 360 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=slave_hold_p1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l65 lab=slave_hold_p}
C {lab_pin.sym} 580 900 0 1 {name=l66 lab=q}
C {lab_pin.sym} 620 870 0 0 {name=l67 lab=vin}
C {lab_pin.sym} 620 900 0 0 {name=l68 lab=vin}
T {min, keeper only} 660 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 980 0 0 {name=slave_hold_p2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l69 lab=slave}
C {lab_pin.sym} 580 980 0 1 {name=l70 lab=clock}
C {lab_pin.sym} 620 950 0 0 {name=l71 lab=slave_hold_p}
C {lab_pin.sym} 620 980 0 0 {name=l72 lab=vin}
T {min, keeper only} 660 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1080 0 0 {name=slave_hold_n2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1050 0 0 {name=l73 lab=slave}
C {lab_pin.sym} 580 1080 0 1 {name=l74 lab=clock_bar}
C {lab_pin.sym} 620 1110 0 0 {name=l75 lab=slave_hold_n}
C {lab_pin.sym} 620 1080 0 0 {name=l76 lab=vss}
T {min, keeper only} 660 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1160 0 0 {name=slave_hold_n1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1130 0 0 {name=l77 lab=slave_hold_n}
C {lab_pin.sym} 580 1160 0 1 {name=l78 lab=q}
C {lab_pin.sym} 620 1190 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 1160 0 0 {name=l80 lab=vss}
T {min, keeper only} 660 1140 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=Cwire_clock_bar m=1 value=1f}
C {lab_pin.sym} 900 -30 0 0 {name=l81 lab=clock_bar}
C {lab_pin.sym} 900 30 0 0 {name=l82 lab=vss}
T {wire-load estimate} 920 40 0 0 0.2 0.2 {}
C {capa.sym} 1000 0 0 0 {name=Cwire_clock m=1 value=1f}
C {lab_pin.sym} 1000 -30 0 0 {name=l83 lab=clock}
C {lab_pin.sym} 1000 30 0 0 {name=l84 lab=vss}
T {wire-load estimate} 1020 40 0 0 0.2 0.2 {}
C {capa.sym} 900 400 0 0 {name=Cwire_master m=1 value=0.5f}
C {lab_pin.sym} 900 370 0 0 {name=l85 lab=master}
C {lab_pin.sym} 900 430 0 0 {name=l86 lab=vss}
T {wire-load estimate} 920 440 0 0 0.2 0.2 {}
C {capa.sym} 1000 400 0 0 {name=Cwire_master_bar m=1 value=0.5f}
C {lab_pin.sym} 1000 370 0 0 {name=l87 lab=master_bar}
C {lab_pin.sym} 1000 430 0 0 {name=l88 lab=vss}
T {wire-load estimate} 1020 440 0 0 0.2 0.2 {}
C {capa.sym} 1000 900 0 0 {name=Cwire_slave m=1 value=0.5f}
C {lab_pin.sym} 1000 870 0 0 {name=l89 lab=slave}
C {lab_pin.sym} 1000 930 0 0 {name=l90 lab=vss}
T {wire-load estimate} 1020 940 0 0 0.2 0.2 {}
