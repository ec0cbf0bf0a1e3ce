v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vin}
C {iopin.sym} -600 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 60 0 0 {name=p3 lab=vout}
C {ipin.sym} -600 90 0 0 {name=p4 lab=pd}
C {ipin.sym} -600 120 0 0 {name=p5 lab=en_s6}
C {ipin.sym} -600 150 0 0 {name=p6 lab=en_s5}
C {ipin.sym} -600 180 0 0 {name=p7 lab=en_s4}
C {ipin.sym} -600 210 0 0 {name=p8 lab=en_s3}
C {ipin.sym} -600 240 0 0 {name=p9 lab=en_s2}
C {ipin.sym} -600 270 0 0 {name=p10 lab=en_s1}
C {ipin.sym} -600 300 0 0 {name=p11 lab=en_s0}
C {ipin.sym} -600 330 0 0 {name=p12 lab=en_b3}
C {ipin.sym} -600 360 0 0 {name=p13 lab=en_b2}
C {ipin.sym} -600 390 0 0 {name=p14 lab=en_b1}
C {ipin.sym} -600 420 0 0 {name=p15 lab=en_b0}
C {ipin.sym} -600 450 0 0 {name=p16 lab=en_d}
T {128 PMOS switch units from vin to vout, one NAND2 driver per group} -600 -200 0 0 0.3 0.3 {}
T {The units use L = 0.18 um. At ff, 85 C and 1.98 V, L = 0.15 um leaks 13 uA over 128 units} -600 -170 0 0 0.25 0.25 {}
T {with vout at 0 V. With L = 0.18 um the array and its drivers leak 0.6 uA.} -600 -145 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=power_down_p W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=pd_bar}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=pd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vin}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vin}
T {2x, drives twelve NAND inputs} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=power_down_n W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=pd_bar}
C {lab_pin.sym} -20 100 0 1 {name=l6 lab=pd}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {2x, drives twelve NAND inputs} 60 80 0 0 0.2 0.2 {}
T {Output discharge in power-down} 400 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=discharge W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l_discharge_d lab=vout}
C {lab_pin.sym} 380 100 0 1 {name=l_discharge_g lab=pd}
C {lab_pin.sym} 420 130 0 0 {name=l_discharge_s lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l_discharge_b lab=vss}
T {0.42/1: holds VOUT near 0 V against the units' leakage, so a wake never starts with VOUT near VIN, where the clamp ceiling is least certain} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=driver_s6_pa W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l9 lab=gate_s6}
C {lab_pin.sym} -20 400 0 1 {name=l10 lab=en_s6}
C {lab_pin.sym} 20 370 0 0 {name=l11 lab=vin}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vin}
T {edge < 0.5 ns at ss for 16 units} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=driver_s6_pb W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l13 lab=gate_s6}
C {lab_pin.sym} 180 400 0 1 {name=l14 lab=pd_bar}
C {lab_pin.sym} 220 370 0 0 {name=l15 lab=vin}
C {lab_pin.sym} 220 400 0 0 {name=l16 lab=vin}
T {edge < 0.5 ns at ss for 16 units} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=driver_s6_na W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l17 lab=gate_s6}
C {lab_pin.sym} -20 500 0 1 {name=l18 lab=en_s6}
C {lab_pin.sym} 20 530 0 0 {name=l19 lab=driver_s6_stack}
C {lab_pin.sym} 20 500 0 0 {name=l20 lab=vss}
T {edge < 0.5 ns at ss for 16 units} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=driver_s6_nb W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l21 lab=driver_s6_stack}
C {lab_pin.sym} -20 580 0 1 {name=l22 lab=pd_bar}
C {lab_pin.sym} 20 610 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 580 0 0 {name=l24 lab=vss}
T {edge < 0.5 ns at ss for 16 units} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=unit_s6 W=2.5 L=0.18 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l25 lab=vout}
C {lab_pin.sym} 180 800 0 1 {name=l26 lab=gate_s6}
C {lab_pin.sym} 220 770 0 0 {name=l27 lab=vin}
C {lab_pin.sym} 220 800 0 0 {name=l28 lab=vin}
T {2.78 kohm at ss, -40 C; L 0.18 for leakage} 260 780 0 0 0.2 0.2 {}
C {capa.sym} 100 1000 0 0 {name=Cwire_s6 m=1 value=10f}
C {lab_pin.sym} 100 970 0 0 {name=l29 lab=gate_s6}
C {lab_pin.sym} 100 1030 0 0 {name=l30 lab=vss}
T {wire-load estimate} 120 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=driver_s5_pa W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 430 0 0 {name=l31 lab=gate_s5}
C {lab_pin.sym} 480 400 0 1 {name=l32 lab=en_s5}
C {lab_pin.sym} 520 370 0 0 {name=l33 lab=vin}
C {lab_pin.sym} 520 400 0 0 {name=l34 lab=vin}
T {edge < 0.5 ns at ss for 16 units} 560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=driver_s5_pb W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 430 0 0 {name=l35 lab=gate_s5}
C {lab_pin.sym} 680 400 0 1 {name=l36 lab=pd_bar}
C {lab_pin.sym} 720 370 0 0 {name=l37 lab=vin}
C {lab_pin.sym} 720 400 0 0 {name=l38 lab=vin}
T {edge < 0.5 ns at ss for 16 units} 760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=driver_s5_na W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l39 lab=gate_s5}
C {lab_pin.sym} 480 500 0 1 {name=l40 lab=en_s5}
C {lab_pin.sym} 520 530 0 0 {name=l41 lab=driver_s5_stack}
C {lab_pin.sym} 520 500 0 0 {name=l42 lab=vss}
T {edge < 0.5 ns at ss for 16 units} 560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 580 0 0 {name=driver_s5_nb W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 550 0 0 {name=l43 lab=driver_s5_stack}
C {lab_pin.sym} 480 580 0 1 {name=l44 lab=pd_bar}
C {lab_pin.sym} 520 610 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 520 580 0 0 {name=l46 lab=vss}
T {edge < 0.5 ns at ss for 16 units} 560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=unit_s5 W=2.5 L=0.18 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 830 0 0 {name=l47 lab=vout}
C {lab_pin.sym} 680 800 0 1 {name=l48 lab=gate_s5}
C {lab_pin.sym} 720 770 0 0 {name=l49 lab=vin}
C {lab_pin.sym} 720 800 0 0 {name=l50 lab=vin}
T {2.78 kohm at ss, -40 C; L 0.18 for leakage} 760 780 0 0 0.2 0.2 {}
C {capa.sym} 600 1000 0 0 {name=Cwire_s5 m=1 value=10f}
C {lab_pin.sym} 600 970 0 0 {name=l51 lab=gate_s5}
C {lab_pin.sym} 600 1030 0 0 {name=l52 lab=vss}
T {wire-load estimate} 620 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=driver_s4_pa W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l53 lab=gate_s4}
C {lab_pin.sym} 980 400 0 1 {name=l54 lab=en_s4}
C {lab_pin.sym} 1020 370 0 0 {name=l55 lab=vin}
C {lab_pin.sym} 1020 400 0 0 {name=l56 lab=vin}
T {edge < 0.5 ns at ss for 16 units} 1060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=driver_s4_pb W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l57 lab=gate_s4}
C {lab_pin.sym} 1180 400 0 1 {name=l58 lab=pd_bar}
C {lab_pin.sym} 1220 370 0 0 {name=l59 lab=vin}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=vin}
T {edge < 0.5 ns at ss for 16 units} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=driver_s4_na W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l61 lab=gate_s4}
C {lab_pin.sym} 980 500 0 1 {name=l62 lab=en_s4}
C {lab_pin.sym} 1020 530 0 0 {name=l63 lab=driver_s4_stack}
C {lab_pin.sym} 1020 500 0 0 {name=l64 lab=vss}
T {edge < 0.5 ns at ss for 16 units} 1060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 580 0 0 {name=driver_s4_nb W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 550 0 0 {name=l65 lab=driver_s4_stack}
C {lab_pin.sym} 980 580 0 1 {name=l66 lab=pd_bar}
C {lab_pin.sym} 1020 610 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 580 0 0 {name=l68 lab=vss}
T {edge < 0.5 ns at ss for 16 units} 1060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=unit_s4 W=2.5 L=0.18 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l69 lab=vout}
C {lab_pin.sym} 1180 800 0 1 {name=l70 lab=gate_s4}
C {lab_pin.sym} 1220 770 0 0 {name=l71 lab=vin}
C {lab_pin.sym} 1220 800 0 0 {name=l72 lab=vin}
T {2.78 kohm at ss, -40 C; L 0.18 for leakage} 1260 780 0 0 0.2 0.2 {}
C {capa.sym} 1100 1000 0 0 {name=Cwire_s4 m=1 value=10f}
C {lab_pin.sym} 1100 970 0 0 {name=l73 lab=gate_s4}
C {lab_pin.sym} 1100 1030 0 0 {name=l74 lab=vss}
T {wire-load estimate} 1120 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=driver_s3_pa W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l75 lab=gate_s3}
C {lab_pin.sym} 1480 400 0 1 {name=l76 lab=en_s3}
C {lab_pin.sym} 1520 370 0 0 {name=l77 lab=vin}
C {lab_pin.sym} 1520 400 0 0 {name=l78 lab=vin}
T {edge < 0.5 ns at ss for 16 units} 1560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 400 0 0 {name=driver_s3_pb W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 430 0 0 {name=l79 lab=gate_s3}
C {lab_pin.sym} 1680 400 0 1 {name=l80 lab=pd_bar}
C {lab_pin.sym} 1720 370 0 0 {name=l81 lab=vin}
C {lab_pin.sym} 1720 400 0 0 {name=l82 lab=vin}
T {edge < 0.5 ns at ss for 16 units} 1760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=driver_s3_na W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l83 lab=gate_s3}
C {lab_pin.sym} 1480 500 0 1 {name=l84 lab=en_s3}
C {lab_pin.sym} 1520 530 0 0 {name=l85 lab=driver_s3_stack}
C {lab_pin.sym} 1520 500 0 0 {name=l86 lab=vss}
T {edge < 0.5 ns at ss for 16 units} 1560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 580 0 0 {name=driver_s3_nb W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 550 0 0 {name=l87 lab=driver_s3_stack}
C {lab_pin.sym} 1480 580 0 1 {name=l88 lab=pd_bar}
C {lab_pin.sym} 1520 610 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1520 580 0 0 {name=l90 lab=vss}
T {edge < 0.5 ns at ss for 16 units} 1560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=unit_s3 W=2.5 L=0.18 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 830 0 0 {name=l91 lab=vout}
C {lab_pin.sym} 1680 800 0 1 {name=l92 lab=gate_s3}
C {lab_pin.sym} 1720 770 0 0 {name=l93 lab=vin}
C {lab_pin.sym} 1720 800 0 0 {name=l94 lab=vin}
T {2.78 kohm at ss, -40 C; L 0.18 for leakage} 1760 780 0 0 0.2 0.2 {}
C {capa.sym} 1600 1000 0 0 {name=Cwire_s3 m=1 value=10f}
C {lab_pin.sym} 1600 970 0 0 {name=l95 lab=gate_s3}
C {lab_pin.sym} 1600 1030 0 0 {name=l96 lab=vss}
T {wire-load estimate} 1620 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=driver_s2_pa W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 430 0 0 {name=l97 lab=gate_s2}
C {lab_pin.sym} 1980 400 0 1 {name=l98 lab=en_s2}
C {lab_pin.sym} 2020 370 0 0 {name=l99 lab=vin}
C {lab_pin.sym} 2020 400 0 0 {name=l100 lab=vin}
T {edge < 0.5 ns at ss for 16 units} 2060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=driver_s2_pb W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 430 0 0 {name=l101 lab=gate_s2}
C {lab_pin.sym} 2180 400 0 1 {name=l102 lab=pd_bar}
C {lab_pin.sym} 2220 370 0 0 {name=l103 lab=vin}
C {lab_pin.sym} 2220 400 0 0 {name=l104 lab=vin}
T {edge < 0.5 ns at ss for 16 units} 2260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=driver_s2_na W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l105 lab=gate_s2}
C {lab_pin.sym} 1980 500 0 1 {name=l106 lab=en_s2}
C {lab_pin.sym} 2020 530 0 0 {name=l107 lab=driver_s2_stack}
C {lab_pin.sym} 2020 500 0 0 {name=l108 lab=vss}
T {edge < 0.5 ns at ss for 16 units} 2060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 580 0 0 {name=driver_s2_nb W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 550 0 0 {name=l109 lab=driver_s2_stack}
C {lab_pin.sym} 1980 580 0 1 {name=l110 lab=pd_bar}
C {lab_pin.sym} 2020 610 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2020 580 0 0 {name=l112 lab=vss}
T {edge < 0.5 ns at ss for 16 units} 2060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=unit_s2 W=2.5 L=0.18 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 830 0 0 {name=l113 lab=vout}
C {lab_pin.sym} 2180 800 0 1 {name=l114 lab=gate_s2}
C {lab_pin.sym} 2220 770 0 0 {name=l115 lab=vin}
C {lab_pin.sym} 2220 800 0 0 {name=l116 lab=vin}
T {2.78 kohm at ss, -40 C; L 0.18 for leakage} 2260 780 0 0 0.2 0.2 {}
C {capa.sym} 2100 1000 0 0 {name=Cwire_s2 m=1 value=10f}
C {lab_pin.sym} 2100 970 0 0 {name=l117 lab=gate_s2}
C {lab_pin.sym} 2100 1030 0 0 {name=l118 lab=vss}
T {wire-load estimate} 2120 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=driver_s1_pa W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 430 0 0 {name=l119 lab=gate_s1}
C {lab_pin.sym} 2480 400 0 1 {name=l120 lab=en_s1}
C {lab_pin.sym} 2520 370 0 0 {name=l121 lab=vin}
C {lab_pin.sym} 2520 400 0 0 {name=l122 lab=vin}
T {edge < 0.5 ns at ss for 16 units} 2560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 400 0 0 {name=driver_s1_pb W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 430 0 0 {name=l123 lab=gate_s1}
C {lab_pin.sym} 2680 400 0 1 {name=l124 lab=pd_bar}
C {lab_pin.sym} 2720 370 0 0 {name=l125 lab=vin}
C {lab_pin.sym} 2720 400 0 0 {name=l126 lab=vin}
T {edge < 0.5 ns at ss for 16 units} 2760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 500 0 0 {name=driver_s1_na W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 470 0 0 {name=l127 lab=gate_s1}
C {lab_pin.sym} 2480 500 0 1 {name=l128 lab=en_s1}
C {lab_pin.sym} 2520 530 0 0 {name=l129 lab=driver_s1_stack}
C {lab_pin.sym} 2520 500 0 0 {name=l130 lab=vss}
T {edge < 0.5 ns at ss for 16 units} 2560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 580 0 0 {name=driver_s1_nb W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 550 0 0 {name=l131 lab=driver_s1_stack}
C {lab_pin.sym} 2480 580 0 1 {name=l132 lab=pd_bar}
C {lab_pin.sym} 2520 610 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 2520 580 0 0 {name=l134 lab=vss}
T {edge < 0.5 ns at ss for 16 units} 2560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 800 0 0 {name=unit_s1 W=2.5 L=0.18 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 830 0 0 {name=l135 lab=vout}
C {lab_pin.sym} 2680 800 0 1 {name=l136 lab=gate_s1}
C {lab_pin.sym} 2720 770 0 0 {name=l137 lab=vin}
C {lab_pin.sym} 2720 800 0 0 {name=l138 lab=vin}
T {2.78 kohm at ss, -40 C; L 0.18 for leakage} 2760 780 0 0 0.2 0.2 {}
C {capa.sym} 2600 1000 0 0 {name=Cwire_s1 m=1 value=10f}
C {lab_pin.sym} 2600 970 0 0 {name=l139 lab=gate_s1}
C {lab_pin.sym} 2600 1030 0 0 {name=l140 lab=vss}
T {wire-load estimate} 2620 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=driver_s0_pa W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 430 0 0 {name=l141 lab=gate_s0}
C {lab_pin.sym} 2980 400 0 1 {name=l142 lab=en_s0}
C {lab_pin.sym} 3020 370 0 0 {name=l143 lab=vin}
C {lab_pin.sym} 3020 400 0 0 {name=l144 lab=vin}
T {edge < 0.5 ns at ss for 16 units} 3060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 400 0 0 {name=driver_s0_pb W=4.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 430 0 0 {name=l145 lab=gate_s0}
C {lab_pin.sym} 3180 400 0 1 {name=l146 lab=pd_bar}
C {lab_pin.sym} 3220 370 0 0 {name=l147 lab=vin}
C {lab_pin.sym} 3220 400 0 0 {name=l148 lab=vin}
T {edge < 0.5 ns at ss for 16 units} 3260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=driver_s0_na W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 470 0 0 {name=l149 lab=gate_s0}
C {lab_pin.sym} 2980 500 0 1 {name=l150 lab=en_s0}
C {lab_pin.sym} 3020 530 0 0 {name=l151 lab=driver_s0_stack}
C {lab_pin.sym} 3020 500 0 0 {name=l152 lab=vss}
T {edge < 0.5 ns at ss for 16 units} 3060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 580 0 0 {name=driver_s0_nb W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 550 0 0 {name=l153 lab=driver_s0_stack}
C {lab_pin.sym} 2980 580 0 1 {name=l154 lab=pd_bar}
C {lab_pin.sym} 3020 610 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 3020 580 0 0 {name=l156 lab=vss}
T {edge < 0.5 ns at ss for 16 units} 3060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 800 0 0 {name=unit_s0 W=2.5 L=0.18 nf=2 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 830 0 0 {name=l157 lab=vout}
C {lab_pin.sym} 3180 800 0 1 {name=l158 lab=gate_s0}
C {lab_pin.sym} 3220 770 0 0 {name=l159 lab=vin}
C {lab_pin.sym} 3220 800 0 0 {name=l160 lab=vin}
T {2.78 kohm at ss, -40 C; L 0.18 for leakage} 3260 780 0 0 0.2 0.2 {}
C {capa.sym} 3100 1000 0 0 {name=Cwire_s0 m=1 value=10f}
C {lab_pin.sym} 3100 970 0 0 {name=l161 lab=gate_s0}
C {lab_pin.sym} 3100 1030 0 0 {name=l162 lab=vss}
T {wire-load estimate} 3120 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 400 0 0 {name=driver_b3_pa W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 430 0 0 {name=l163 lab=gate_b3}
C {lab_pin.sym} 3480 400 0 1 {name=l164 lab=en_b3}
C {lab_pin.sym} 3520 370 0 0 {name=l165 lab=vin}
C {lab_pin.sym} 3520 400 0 0 {name=l166 lab=vin}
T {edge < 0.5 ns at ss for 8 units} 3560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 400 0 0 {name=driver_b3_pb W=2.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 430 0 0 {name=l167 lab=gate_b3}
C {lab_pin.sym} 3680 400 0 1 {name=l168 lab=pd_bar}
C {lab_pin.sym} 3720 370 0 0 {name=l169 lab=vin}
C {lab_pin.sym} 3720 400 0 0 {name=l170 lab=vin}
T {edge < 0.5 ns at ss for 8 units} 3760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 500 0 0 {name=driver_b3_na W=1.25 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 470 0 0 {name=l171 lab=gate_b3}
C {lab_pin.sym} 3480 500 0 1 {name=l172 lab=en_b3}
C {lab_pin.sym} 3520 530 0 0 {name=l173 lab=driver_b3_stack}
C {lab_pin.sym} 3520 500 0 0 {name=l174 lab=vss}
T {edge < 0.5 ns at ss for 8 units} 3560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 580 0 0 {name=driver_b3_nb W=1.25 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 550 0 0 {name=l175 lab=driver_b3_stack}
C {lab_pin.sym} 3480 580 0 1 {name=l176 lab=pd_bar}
C {lab_pin.sym} 3520 610 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 3520 580 0 0 {name=l178 lab=vss}
T {edge < 0.5 ns at ss for 8 units} 3560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 800 0 0 {name=unit_b3 W=2.5 L=0.18 nf=2 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 830 0 0 {name=l179 lab=vout}
C {lab_pin.sym} 3680 800 0 1 {name=l180 lab=gate_b3}
C {lab_pin.sym} 3720 770 0 0 {name=l181 lab=vin}
C {lab_pin.sym} 3720 800 0 0 {name=l182 lab=vin}
T {2.78 kohm at ss, -40 C; L 0.18 for leakage} 3760 780 0 0 0.2 0.2 {}
C {capa.sym} 3600 1000 0 0 {name=Cwire_b3 m=1 value=6f}
C {lab_pin.sym} 3600 970 0 0 {name=l183 lab=gate_b3}
C {lab_pin.sym} 3600 1030 0 0 {name=l184 lab=vss}
T {wire-load estimate} 3620 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 400 0 0 {name=driver_b2_pa W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 430 0 0 {name=l185 lab=gate_b2}
C {lab_pin.sym} 3980 400 0 1 {name=l186 lab=en_b2}
C {lab_pin.sym} 4020 370 0 0 {name=l187 lab=vin}
C {lab_pin.sym} 4020 400 0 0 {name=l188 lab=vin}
T {edge < 0.5 ns at ss for 4 units} 4060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 400 0 0 {name=driver_b2_pb W=1.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 430 0 0 {name=l189 lab=gate_b2}
C {lab_pin.sym} 4180 400 0 1 {name=l190 lab=pd_bar}
C {lab_pin.sym} 4220 370 0 0 {name=l191 lab=vin}
C {lab_pin.sym} 4220 400 0 0 {name=l192 lab=vin}
T {edge < 0.5 ns at ss for 4 units} 4260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 500 0 0 {name=driver_b2_na W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 470 0 0 {name=l193 lab=gate_b2}
C {lab_pin.sym} 3980 500 0 1 {name=l194 lab=en_b2}
C {lab_pin.sym} 4020 530 0 0 {name=l195 lab=driver_b2_stack}
C {lab_pin.sym} 4020 500 0 0 {name=l196 lab=vss}
T {edge < 0.5 ns at ss for 4 units} 4060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 580 0 0 {name=driver_b2_nb W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 550 0 0 {name=l197 lab=driver_b2_stack}
C {lab_pin.sym} 3980 580 0 1 {name=l198 lab=pd_bar}
C {lab_pin.sym} 4020 610 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 4020 580 0 0 {name=l200 lab=vss}
T {edge < 0.5 ns at ss for 4 units} 4060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 800 0 0 {name=unit_b2 W=2.5 L=0.18 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 830 0 0 {name=l201 lab=vout}
C {lab_pin.sym} 4180 800 0 1 {name=l202 lab=gate_b2}
C {lab_pin.sym} 4220 770 0 0 {name=l203 lab=vin}
C {lab_pin.sym} 4220 800 0 0 {name=l204 lab=vin}
T {2.78 kohm at ss, -40 C; L 0.18 for leakage} 4260 780 0 0 0.2 0.2 {}
C {capa.sym} 4100 1000 0 0 {name=Cwire_b2 m=1 value=4f}
C {lab_pin.sym} 4100 970 0 0 {name=l205 lab=gate_b2}
C {lab_pin.sym} 4100 1030 0 0 {name=l206 lab=vss}
T {wire-load estimate} 4120 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 400 0 0 {name=driver_b1_pa W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 430 0 0 {name=l207 lab=gate_b1}
C {lab_pin.sym} 4480 400 0 1 {name=l208 lab=en_b1}
C {lab_pin.sym} 4520 370 0 0 {name=l209 lab=vin}
C {lab_pin.sym} 4520 400 0 0 {name=l210 lab=vin}
T {edge < 0.5 ns at ss for 2 units} 4560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 400 0 0 {name=driver_b1_pb W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 430 0 0 {name=l211 lab=gate_b1}
C {lab_pin.sym} 4680 400 0 1 {name=l212 lab=pd_bar}
C {lab_pin.sym} 4720 370 0 0 {name=l213 lab=vin}
C {lab_pin.sym} 4720 400 0 0 {name=l214 lab=vin}
T {edge < 0.5 ns at ss for 2 units} 4760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 500 0 0 {name=driver_b1_na W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 470 0 0 {name=l215 lab=gate_b1}
C {lab_pin.sym} 4480 500 0 1 {name=l216 lab=en_b1}
C {lab_pin.sym} 4520 530 0 0 {name=l217 lab=driver_b1_stack}
C {lab_pin.sym} 4520 500 0 0 {name=l218 lab=vss}
T {edge < 0.5 ns at ss for 2 units} 4560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 580 0 0 {name=driver_b1_nb W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 550 0 0 {name=l219 lab=driver_b1_stack}
C {lab_pin.sym} 4480 580 0 1 {name=l220 lab=pd_bar}
C {lab_pin.sym} 4520 610 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 4520 580 0 0 {name=l222 lab=vss}
T {edge < 0.5 ns at ss for 2 units} 4560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 800 0 0 {name=unit_b1 W=2.5 L=0.18 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 830 0 0 {name=l223 lab=vout}
C {lab_pin.sym} 4680 800 0 1 {name=l224 lab=gate_b1}
C {lab_pin.sym} 4720 770 0 0 {name=l225 lab=vin}
C {lab_pin.sym} 4720 800 0 0 {name=l226 lab=vin}
T {2.78 kohm at ss, -40 C; L 0.18 for leakage} 4760 780 0 0 0.2 0.2 {}
C {capa.sym} 4600 1000 0 0 {name=Cwire_b1 m=1 value=3f}
C {lab_pin.sym} 4600 970 0 0 {name=l227 lab=gate_b1}
C {lab_pin.sym} 4600 1030 0 0 {name=l228 lab=vss}
T {wire-load estimate} 4620 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 400 0 0 {name=driver_b0_pa W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 430 0 0 {name=l229 lab=gate_b0}
C {lab_pin.sym} 4980 400 0 1 {name=l230 lab=en_b0}
C {lab_pin.sym} 5020 370 0 0 {name=l231 lab=vin}
C {lab_pin.sym} 5020 400 0 0 {name=l232 lab=vin}
T {edge < 0.5 ns at ss for 1 units} 5060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 400 0 0 {name=driver_b0_pb W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 430 0 0 {name=l233 lab=gate_b0}
C {lab_pin.sym} 5180 400 0 1 {name=l234 lab=pd_bar}
C {lab_pin.sym} 5220 370 0 0 {name=l235 lab=vin}
C {lab_pin.sym} 5220 400 0 0 {name=l236 lab=vin}
T {edge < 0.5 ns at ss for 1 units} 5260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 500 0 0 {name=driver_b0_na W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 470 0 0 {name=l237 lab=gate_b0}
C {lab_pin.sym} 4980 500 0 1 {name=l238 lab=en_b0}
C {lab_pin.sym} 5020 530 0 0 {name=l239 lab=driver_b0_stack}
C {lab_pin.sym} 5020 500 0 0 {name=l240 lab=vss}
T {edge < 0.5 ns at ss for 1 units} 5060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 580 0 0 {name=driver_b0_nb W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 550 0 0 {name=l241 lab=driver_b0_stack}
C {lab_pin.sym} 4980 580 0 1 {name=l242 lab=pd_bar}
C {lab_pin.sym} 5020 610 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 5020 580 0 0 {name=l244 lab=vss}
T {edge < 0.5 ns at ss for 1 units} 5060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 800 0 0 {name=unit_b0 W=2.5 L=0.18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 830 0 0 {name=l245 lab=vout}
C {lab_pin.sym} 5180 800 0 1 {name=l246 lab=gate_b0}
C {lab_pin.sym} 5220 770 0 0 {name=l247 lab=vin}
C {lab_pin.sym} 5220 800 0 0 {name=l248 lab=vin}
T {2.78 kohm at ss, -40 C; L 0.18 for leakage} 5260 780 0 0 0.2 0.2 {}
C {capa.sym} 5100 1000 0 0 {name=Cwire_b0 m=1 value=2f}
C {lab_pin.sym} 5100 970 0 0 {name=l249 lab=gate_b0}
C {lab_pin.sym} 5100 1030 0 0 {name=l250 lab=vss}
T {wire-load estimate} 5120 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 400 0 0 {name=driver_d_pa W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 430 0 0 {name=l251 lab=gate_d}
C {lab_pin.sym} 5480 400 0 1 {name=l252 lab=en_d}
C {lab_pin.sym} 5520 370 0 0 {name=l253 lab=vin}
C {lab_pin.sym} 5520 400 0 0 {name=l254 lab=vin}
T {edge < 0.5 ns at ss for 1 units} 5560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 400 0 0 {name=driver_d_pb W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 430 0 0 {name=l255 lab=gate_d}
C {lab_pin.sym} 5680 400 0 1 {name=l256 lab=pd_bar}
C {lab_pin.sym} 5720 370 0 0 {name=l257 lab=vin}
C {lab_pin.sym} 5720 400 0 0 {name=l258 lab=vin}
T {edge < 0.5 ns at ss for 1 units} 5760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 500 0 0 {name=driver_d_na W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 470 0 0 {name=l259 lab=gate_d}
C {lab_pin.sym} 5480 500 0 1 {name=l260 lab=en_d}
C {lab_pin.sym} 5520 530 0 0 {name=l261 lab=driver_d_stack}
C {lab_pin.sym} 5520 500 0 0 {name=l262 lab=vss}
T {edge < 0.5 ns at ss for 1 units} 5560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 580 0 0 {name=driver_d_nb W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 550 0 0 {name=l263 lab=driver_d_stack}
C {lab_pin.sym} 5480 580 0 1 {name=l264 lab=pd_bar}
C {lab_pin.sym} 5520 610 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 5520 580 0 0 {name=l266 lab=vss}
T {edge < 0.5 ns at ss for 1 units} 5560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 800 0 0 {name=unit_d W=2.5 L=0.18 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 830 0 0 {name=l267 lab=vout}
C {lab_pin.sym} 5680 800 0 1 {name=l268 lab=gate_d}
C {lab_pin.sym} 5720 770 0 0 {name=l269 lab=vin}
C {lab_pin.sym} 5720 800 0 0 {name=l270 lab=vin}
T {2.78 kohm at ss, -40 C; L 0.18 for leakage} 5760 780 0 0 0.2 0.2 {}
T {dither unit kept at one whole unit: a fraction of a unit leaves currents between two codes} 5760 860 0 0 0.2 0.2 {}
T {that no code reaches, and the light load limit-cycles across that gap} 5760 885 0 0 0.2 0.2 {}
C {capa.sym} 5600 1000 0 0 {name=Cwire_d m=1 value=2f}
C {lab_pin.sym} 5600 970 0 0 {name=l271 lab=gate_d}
C {lab_pin.sym} 5600 1030 0 0 {name=l272 lab=vss}
T {wire-load estimate} 5620 1040 0 0 0.2 0.2 {}
