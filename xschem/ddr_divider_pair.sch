v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vout}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pdb}
C {opin.sym} -400 120 0 0 {name=p4 lab=div_ref}
C {opin.sym} -400 160 0 0 {name=p5 lab=div_out}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {Divider, ref side: 7 x 80 kohm, tap at 4/7} 0 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=Rref0 W=0.35 L=81.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l1 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 430 0 0 {name=l2 sig_type=std_logic lab=ref_6}
C {lab_pin.sym} -20 400 0 0 {name=l3 sig_type=std_logic lab=vss}
T {80 kohm, 2.5 uA at 1.40 V} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 400 0 0 {name=Rref1 W=0.35 L=81.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 340 370 0 0 {name=l4 sig_type=std_logic lab=ref_6}
C {lab_pin.sym} 340 430 0 0 {name=l5 sig_type=std_logic lab=ref_5}
C {lab_pin.sym} 320 400 0 0 {name=l6 sig_type=std_logic lab=vss}
T {80 kohm, 2.5 uA at 1.40 V} 380 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 680 400 0 0 {name=Rref2 W=0.35 L=81.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 370 0 0 {name=l7 sig_type=std_logic lab=ref_5}
C {lab_pin.sym} 680 430 0 0 {name=l8 sig_type=std_logic lab=div_ref}
C {lab_pin.sym} 660 400 0 0 {name=l9 sig_type=std_logic lab=vss}
T {80 kohm, 2.5 uA at 1.40 V} 720 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 400 0 0 {name=Rref3 W=0.35 L=81.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 370 0 0 {name=l10 sig_type=std_logic lab=div_ref}
C {lab_pin.sym} 1020 430 0 0 {name=l11 sig_type=std_logic lab=ref_3}
C {lab_pin.sym} 1000 400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {80 kohm, 2.5 uA at 1.40 V} 1060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 400 0 0 {name=Rref4 W=0.35 L=81.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 370 0 0 {name=l13 sig_type=std_logic lab=ref_3}
C {lab_pin.sym} 1360 430 0 0 {name=l14 sig_type=std_logic lab=ref_2}
C {lab_pin.sym} 1340 400 0 0 {name=l15 sig_type=std_logic lab=vss}
T {80 kohm, 2.5 uA at 1.40 V} 1400 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 400 0 0 {name=Rref5 W=0.35 L=81.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 370 0 0 {name=l16 sig_type=std_logic lab=ref_2}
C {lab_pin.sym} 1700 430 0 0 {name=l17 sig_type=std_logic lab=ref_1}
C {lab_pin.sym} 1680 400 0 0 {name=l18 sig_type=std_logic lab=vss}
T {80 kohm, 2.5 uA at 1.40 V} 1740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2040 400 0 0 {name=Rref6 W=0.35 L=81.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 370 0 0 {name=l19 sig_type=std_logic lab=ref_1}
C {lab_pin.sym} 2040 430 0 0 {name=l20 sig_type=std_logic lab=foot_ref}
C {lab_pin.sym} 2020 400 0 0 {name=l21 sig_type=std_logic lab=vss}
T {80 kohm, 2.5 uA at 1.40 V} 2080 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 400 0 0 {name=Mfoot_ref L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l22 sig_type=std_logic lab=foot_ref}
C {lab_pin.sym} 2400 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 400 0 0 {name=l24 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2400 400 0 0 {name=l25 sig_type=std_logic lab=vss}
T {1/0.5: 2 kohm on, low leakage off} 2420 440 0 0 0.2 0.2 {}
T {Divider compensation, ref side} 0 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=Ctop_ref model=cap_mim_m3_1 W=3.15 L=3.15 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l26 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 830 0 0 {name=l27 sig_type=std_logic lab=div_ref}
T {4 units, 87 fF: 4/3 of the 65 fF of converter gate and ladder on the tap} 40 840 0 0 0.2 0.2 {}
T {Divider, out side: 7 x 80 kohm, tap at 4/7} 0 1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=Rout0 W=0.35 L=81.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l28 sig_type=std_logic lab=vout}
C {lab_pin.sym} 0 1230 0 0 {name=l29 sig_type=std_logic lab=out_6}
C {lab_pin.sym} -20 1200 0 0 {name=l30 sig_type=std_logic lab=vss}
T {80 kohm, 2.5 uA at 1.40 V} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 1200 0 0 {name=Rout1 W=0.35 L=81.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 340 1170 0 0 {name=l31 sig_type=std_logic lab=out_6}
C {lab_pin.sym} 340 1230 0 0 {name=l32 sig_type=std_logic lab=out_5}
C {lab_pin.sym} 320 1200 0 0 {name=l33 sig_type=std_logic lab=vss}
T {80 kohm, 2.5 uA at 1.40 V} 380 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 680 1200 0 0 {name=Rout2 W=0.35 L=81.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 1170 0 0 {name=l34 sig_type=std_logic lab=out_5}
C {lab_pin.sym} 680 1230 0 0 {name=l35 sig_type=std_logic lab=div_out}
C {lab_pin.sym} 660 1200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {80 kohm, 2.5 uA at 1.40 V} 720 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 1200 0 0 {name=Rout3 W=0.35 L=81.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 1170 0 0 {name=l37 sig_type=std_logic lab=div_out}
C {lab_pin.sym} 1020 1230 0 0 {name=l38 sig_type=std_logic lab=out_3}
C {lab_pin.sym} 1000 1200 0 0 {name=l39 sig_type=std_logic lab=vss}
T {80 kohm, 2.5 uA at 1.40 V} 1060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 1200 0 0 {name=Rout4 W=0.35 L=81.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 1170 0 0 {name=l40 sig_type=std_logic lab=out_3}
C {lab_pin.sym} 1360 1230 0 0 {name=l41 sig_type=std_logic lab=out_2}
C {lab_pin.sym} 1340 1200 0 0 {name=l42 sig_type=std_logic lab=vss}
T {80 kohm, 2.5 uA at 1.40 V} 1400 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 1200 0 0 {name=Rout5 W=0.35 L=81.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1170 0 0 {name=l43 sig_type=std_logic lab=out_2}
C {lab_pin.sym} 1700 1230 0 0 {name=l44 sig_type=std_logic lab=out_1}
C {lab_pin.sym} 1680 1200 0 0 {name=l45 sig_type=std_logic lab=vss}
T {80 kohm, 2.5 uA at 1.40 V} 1740 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2040 1200 0 0 {name=Rout6 W=0.35 L=81.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 1170 0 0 {name=l46 sig_type=std_logic lab=out_1}
C {lab_pin.sym} 2040 1230 0 0 {name=l47 sig_type=std_logic lab=foot_out}
C {lab_pin.sym} 2020 1200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {80 kohm, 2.5 uA at 1.40 V} 2080 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1200 0 0 {name=Mfoot_out L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l49 sig_type=std_logic lab=foot_out}
C {lab_pin.sym} 2400 1230 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 1200 0 0 {name=l51 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2400 1200 0 0 {name=l52 sig_type=std_logic lab=vss}
T {1/0.5: 2 kohm on, low leakage off} 2420 1240 0 0 0.2 0.2 {}
T {Divider compensation, out side} 0 1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=Ctop_out model=cap_mim_m3_1 W=3.15 L=3.15 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l53 sig_type=std_logic lab=vout}
C {lab_pin.sym} 0 1630 0 0 {name=l54 sig_type=std_logic lab=div_out}
T {4 units, 87 fF: 4/3 of the 65 fF of converter gate and ladder on the tap} 40 1640 0 0 0.2 0.2 {}
