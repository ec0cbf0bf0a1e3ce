v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vout}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
T {200 pF output capacitor, 110 MIM units of 30 x 30 um} -400 -200 0 0 0.3 0.3 {}
T {The model takes W and L in um and adds 0.15 um to each, 2 fF/um2 at nominal,} -400 -170 0 0 0.25 0.25 {}
T {so one unit is 1.818 pF. MF sets the unit count.} -400 -145 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=110 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vout}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {30 um squares, 1.818 pF each} 60 -60 0 0 0.2 0.2 {}
