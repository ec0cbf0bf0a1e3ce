v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {opin.sym} -400 120 0 0 {name=p4 lab=pdb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=div_ref}
C {ipin.sym} -400 200 0 0 {name=p6 lab=div_out}
C {opin.sym} -400 240 0 0 {name=p7 lab=i_ref}
C {opin.sym} -400 280 0 0 {name=p8 lab=i_out}
T {Power-down inverter} 0 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mpd_p L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 370 0 0 {name=l2 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 400 0 0 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=vin}
T {1/0.15: drives the four foot switches} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 400 0 0 {name=Mpd_n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 370 0 0 {name=l5 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 360 430 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l7 sig_type=std_logic lab=pd}
C {lab_pin.sym} 360 400 0 0 {name=l8 sig_type=std_logic lab=vss}
T {0.5/0.15} 380 440 0 0 0.2 0.2 {}
T {Ceiling bias: 0.1 I0ref into three NMOS diode units} 0 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mcopy_bias L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l9 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 20 770 0 0 {name=l10 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 800 0 0 {name=l11 sig_type=std_logic lab=head_ref}
C {lab_pin.sym} 20 800 0 0 {name=l12 sig_type=std_logic lab=vin}
T {one 1/0.5 unit: 0.1 I0ref} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 800 0 0 {name=Mbias[2:0] L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 770 0 0 {name=l13 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 360 830 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l15 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 360 800 0 0 {name=l16 sig_type=std_logic lab=vss}
T {3 units of 1/2} 380 840 0 0 0.2 0.2 {}
T {Catch bias: keeps each excess diode just below conduction} 0 1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mfeed_catch L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l17 sig_type=std_logic lab=catch}
C {lab_pin.sym} 20 1170 0 0 {name=l18 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 1200 0 0 {name=l19 sig_type=std_logic lab=head_ref}
C {lab_pin.sym} 20 1200 0 0 {name=l20 sig_type=std_logic lab=vin}
T {one unit: 0.1 I0ref} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1200 0 0 {name=Mlevel_catch[9:0] L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1170 0 0 {name=l21 sig_type=std_logic lab=catch}
C {lab_pin.sym} 360 1230 0 0 {name=l22 sig_type=std_logic lab=catch_mid}
C {lab_pin.sym} 320 1200 0 0 {name=l23 sig_type=std_logic lab=catch}
C {lab_pin.sym} 360 1200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {10 catch units} 380 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1200 0 0 {name=Mlevel_excess[9:0] L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l25 sig_type=std_logic lab=catch_mid}
C {lab_pin.sym} 700 1230 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1200 0 0 {name=l27 sig_type=std_logic lab=catch_mid}
C {lab_pin.sym} 700 1200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {10 excess units: each excess diode idles about 0.1 V below its level at the ceiling} 720 1240 0 0 0.2 0.2 {}
T {Converter, ref side: the head carries what exceeds the floor} 0 1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=Mconv_ref[3:0] L=4 W=0.9 nf=1 mult=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 nrd=0.3222 nrs=0.3222 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l29 sig_type=std_logic lab=head_ref}
C {lab_pin.sym} 20 1630 0 0 {name=l30 sig_type=std_logic lab=source_ref}
C {lab_pin.sym} -20 1600 0 0 {name=l31 sig_type=std_logic lab=div_ref}
C {lab_pin.sym} 20 1600 0 0 {name=l32 sig_type=std_logic lab=vss}
T {four 0.9/4 lvt segments, as drawn in the common-centroid quad: strong inversion, I0 9 uA at 0.80 V with a flat corner spread} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 1600 0 0 {name=Rdeg_ref W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 340 1570 0 0 {name=l33 sig_type=std_logic lab=source_ref}
C {lab_pin.sym} 340 1630 0 0 {name=l34 sig_type=std_logic lab=degen_ref}
C {lab_pin.sym} 320 1600 0 0 {name=l35 sig_type=std_logic lab=vss}
T {3.7 kohm: light, so Gm/I stays near 4.8 /V} 380 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1600 0 0 {name=Mfoot_ref L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1570 0 0 {name=l36 sig_type=std_logic lab=degen_ref}
C {lab_pin.sym} 700 1630 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1600 0 0 {name=l38 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 700 1600 0 0 {name=l39 sig_type=std_logic lab=vss}
T {2/0.15: 0.3 kohm on} 720 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1600 0 0 {name=Mrise_ref[2:0] L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1630 0 0 {name=l40 sig_type=std_logic lab=head_ref}
C {lab_pin.sym} 1040 1570 0 0 {name=l41 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1000 1600 0 0 {name=l42 sig_type=std_logic lab=head_ref}
C {lab_pin.sym} 1040 1600 0 0 {name=l43 sig_type=std_logic lab=vin}
T {3 units: rise diode, 0.3 I0, short for a fast head} 1060 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1600 0 0 {name=Mfloor_ref[6:0] L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1630 0 0 {name=l44 sig_type=std_logic lab=head_ref}
C {lab_pin.sym} 1380 1570 0 0 {name=l45 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1340 1600 0 0 {name=l46 sig_type=std_logic lab=head_ref}
C {lab_pin.sym} 1380 1600 0 0 {name=l47 sig_type=std_logic lab=vin}
T {7 units: floor, 0.7 I0ref, the clamp floor} 1400 1640 0 0 0.2 0.2 {}
T {Ceiling, ref side: excess of the rise over 0.5 I0ref} 0 1880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=Mcopy_ceil_ref L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l48 sig_type=std_logic lab=ceil_ref}
C {lab_pin.sym} 20 1970 0 0 {name=l49 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 2000 0 0 {name=l50 sig_type=std_logic lab=head_ref}
C {lab_pin.sym} 20 2000 0 0 {name=l51 sig_type=std_logic lab=vin}
T {1 unit: a third of the rise} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 2000 0 0 {name=Mceil_ref[4:0] L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1970 0 0 {name=l52 sig_type=std_logic lab=ceil_ref}
C {lab_pin.sym} 360 2030 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2000 0 0 {name=l54 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 360 2000 0 0 {name=l55 sig_type=std_logic lab=vss}
T {5 units: 5/3 of the bias diode, 0.167 I0ref against a third of the rise} 380 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 2000 0 0 {name=Mexcess_ref L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1970 0 0 {name=l56 sig_type=std_logic lab=ceil_ref}
C {lab_pin.sym} 700 2030 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2000 0 0 {name=l58 sig_type=std_logic lab=ceil_ref}
C {lab_pin.sym} 700 2000 0 0 {name=l59 sig_type=std_logic lab=vss}
T {1 unit: excess diode, idle below the ceiling} 720 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2000 0 0 {name=Mcatch_ref L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1970 0 0 {name=l60 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1040 2030 0 0 {name=l61 sig_type=std_logic lab=ceil_ref}
C {lab_pin.sym} 1000 2000 0 0 {name=l62 sig_type=std_logic lab=catch}
C {lab_pin.sym} 1040 2000 0 0 {name=l63 sig_type=std_logic lab=vss}
T {one catch unit: feeds the ceiling sink below the ceiling} 1060 2040 0 0 0.2 0.2 {}
T {Output, ref side: floor plus rise less excess} 0 2280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=Mfloor_out_ref[6:0] L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l64 sig_type=std_logic lab=i_ref}
C {lab_pin.sym} 20 2370 0 0 {name=l65 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 2400 0 0 {name=l66 sig_type=std_logic lab=head_ref}
C {lab_pin.sym} 20 2400 0 0 {name=l67 sig_type=std_logic lab=vin}
T {7 units: floor copy} 40 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 2400 0 0 {name=Mrise_out_ref[2:0] L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 2430 0 0 {name=l68 sig_type=std_logic lab=i_ref}
C {lab_pin.sym} 360 2370 0 0 {name=l69 sig_type=std_logic lab=vin}
C {lab_pin.sym} 320 2400 0 0 {name=l70 sig_type=std_logic lab=head_ref}
C {lab_pin.sym} 360 2400 0 0 {name=l71 sig_type=std_logic lab=vin}
T {3 units: rise copy} 380 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 2400 0 0 {name=Mexcess_out_ref[2:0] L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 2370 0 0 {name=l72 sig_type=std_logic lab=i_ref}
C {lab_pin.sym} 700 2430 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2400 0 0 {name=l74 sig_type=std_logic lab=ceil_ref}
C {lab_pin.sym} 700 2400 0 0 {name=l75 sig_type=std_logic lab=vss}
T {3 units: three times the excess, so the ceiling is 1.2 I0ref} 720 2440 0 0 0.2 0.2 {}
T {Converter, out side: the head carries what exceeds the floor} 0 2680 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2800 0 0 {name=Mconv_out[3:0] L=4 W=0.9 nf=1 mult=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 nrd=0.3222 nrs=0.3222 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l76 sig_type=std_logic lab=head_out}
C {lab_pin.sym} 20 2830 0 0 {name=l77 sig_type=std_logic lab=source_out}
C {lab_pin.sym} -20 2800 0 0 {name=l78 sig_type=std_logic lab=div_out}
C {lab_pin.sym} 20 2800 0 0 {name=l79 sig_type=std_logic lab=vss}
T {four 0.9/4 lvt segments, as drawn in the common-centroid quad: strong inversion, I0 9 uA at 0.80 V with a flat corner spread} 40 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 340 2800 0 0 {name=Rdeg_out W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 340 2770 0 0 {name=l80 sig_type=std_logic lab=source_out}
C {lab_pin.sym} 340 2830 0 0 {name=l81 sig_type=std_logic lab=degen_out}
C {lab_pin.sym} 320 2800 0 0 {name=l82 sig_type=std_logic lab=vss}
T {3.7 kohm: light, so Gm/I stays near 4.8 /V} 380 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 2800 0 0 {name=Mfoot_out L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 2770 0 0 {name=l83 sig_type=std_logic lab=degen_out}
C {lab_pin.sym} 700 2830 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2800 0 0 {name=l85 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 700 2800 0 0 {name=l86 sig_type=std_logic lab=vss}
T {2/0.15: 0.3 kohm on} 720 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2800 0 0 {name=Mrise_out[2:0] L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 2830 0 0 {name=l87 sig_type=std_logic lab=head_out}
C {lab_pin.sym} 1040 2770 0 0 {name=l88 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1000 2800 0 0 {name=l89 sig_type=std_logic lab=head_out}
C {lab_pin.sym} 1040 2800 0 0 {name=l90 sig_type=std_logic lab=vin}
T {3 units: rise diode, 0.3 I0, short for a fast head} 1060 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2800 0 0 {name=Mfloor_out[6:0] L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2830 0 0 {name=l91 sig_type=std_logic lab=floor_out}
C {lab_pin.sym} 1380 2770 0 0 {name=l92 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1340 2800 0 0 {name=l93 sig_type=std_logic lab=head_ref}
C {lab_pin.sym} 1380 2800 0 0 {name=l94 sig_type=std_logic lab=vin}
T {7 units: floor, 0.7 I0ref, the clamp floor} 1400 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2800 0 0 {name=Mthrottle_out[4:0] L=0.25 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 2770 0 0 {name=l95 sig_type=std_logic lab=floor_out}
C {lab_pin.sym} 1720 2830 0 0 {name=l96 sig_type=std_logic lab=head_out}
C {lab_pin.sym} 1680 2800 0 0 {name=l97 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1720 2800 0 0 {name=l98 sig_type=std_logic lab=vss}
T {5 units: follower from VIN, weak so the head stops close above rest and recovers fast from the floor} 1740 2840 0 0 0.2 0.2 {}
T {Ceiling, out side: excess of the rise over 0.5 I0ref} 0 3080 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=Mcopy_ceil_out L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3230 0 0 {name=l99 sig_type=std_logic lab=ceil_out}
C {lab_pin.sym} 20 3170 0 0 {name=l100 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 3200 0 0 {name=l101 sig_type=std_logic lab=head_out}
C {lab_pin.sym} 20 3200 0 0 {name=l102 sig_type=std_logic lab=vin}
T {1 unit: a third of the rise} 40 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 3200 0 0 {name=Mceil_out[4:0] L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 3170 0 0 {name=l103 sig_type=std_logic lab=ceil_out}
C {lab_pin.sym} 360 3230 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 3200 0 0 {name=l105 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 360 3200 0 0 {name=l106 sig_type=std_logic lab=vss}
T {5 units: 5/3 of the bias diode, 0.167 I0ref against a third of the rise} 380 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 3200 0 0 {name=Mexcess_out L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 3170 0 0 {name=l107 sig_type=std_logic lab=ceil_out}
C {lab_pin.sym} 700 3230 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 3200 0 0 {name=l109 sig_type=std_logic lab=ceil_out}
C {lab_pin.sym} 700 3200 0 0 {name=l110 sig_type=std_logic lab=vss}
T {1 unit: excess diode, idle below the ceiling} 720 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 3200 0 0 {name=Mcatch_out L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 3170 0 0 {name=l111 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1040 3230 0 0 {name=l112 sig_type=std_logic lab=ceil_out}
C {lab_pin.sym} 1000 3200 0 0 {name=l113 sig_type=std_logic lab=catch}
C {lab_pin.sym} 1040 3200 0 0 {name=l114 sig_type=std_logic lab=vss}
T {one catch unit: feeds the ceiling sink below the ceiling} 1060 3240 0 0 0.2 0.2 {}
T {Output, out side: floor plus rise less excess} 0 3480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=Mfloor_out_out[6:0] L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3630 0 0 {name=l115 sig_type=std_logic lab=i_out}
C {lab_pin.sym} 20 3570 0 0 {name=l116 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 3600 0 0 {name=l117 sig_type=std_logic lab=head_ref}
C {lab_pin.sym} 20 3600 0 0 {name=l118 sig_type=std_logic lab=vin}
T {7 units: floor copy} 40 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 3600 0 0 {name=Mrise_out_out[2:0] L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 3630 0 0 {name=l119 sig_type=std_logic lab=i_out}
C {lab_pin.sym} 360 3570 0 0 {name=l120 sig_type=std_logic lab=vin}
C {lab_pin.sym} 320 3600 0 0 {name=l121 sig_type=std_logic lab=head_out}
C {lab_pin.sym} 360 3600 0 0 {name=l122 sig_type=std_logic lab=vin}
T {3 units: rise copy} 380 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 3600 0 0 {name=Mexcess_out_out[2:0] L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 3570 0 0 {name=l123 sig_type=std_logic lab=i_out}
C {lab_pin.sym} 700 3630 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 3600 0 0 {name=l125 sig_type=std_logic lab=ceil_out}
C {lab_pin.sym} 700 3600 0 0 {name=l126 sig_type=std_logic lab=vss}
T {3 units: three times the excess, so the ceiling is 1.2 I0ref} 720 3640 0 0 0.2 0.2 {}
