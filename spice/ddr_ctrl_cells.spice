* Controller as kit cells

* The netlist is synthesised by make ctrl-cells with the flow's configuration from rtl/ddr_ctrl.sv.
.include ../build/ctrl/ddr_ctrl_kit.spice

.subckt ddr_ctrl_cells vin vss ck_ref a b pd preset6 preset5 preset4 preset3 preset2 preset1 preset0
+ en_s6 en_s5 en_s4 en_s3 en_s2 en_s1 en_s0
+ en_f14 en_f13 en_f12 en_f11 en_f10 en_f9 en_f8 en_f7 en_f6 en_f5 en_f4 en_f3 en_f2 en_f1 en_f0 en_d drive
xlogic a b ck_ref pd preset6 preset5 preset4 preset3 preset2 preset1 preset0
+ en_s6 en_s5 en_s4 en_s3 en_s2 en_s1 en_s0
+ en_f14 en_f13 en_f12 en_f11 en_f10 en_f9 en_f8 en_f7 en_f6 en_f5 en_f4 en_f3 en_f2 en_f1 en_f0 en_d drive
+ vin vss ddr_ctrl_kit
.ends ddr_ctrl_cells
