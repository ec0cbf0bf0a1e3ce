* Controller as kit cells

* The netlist is synthesised by make ctrl-cells with the flow's configuration from rtl/ddr_ctrl.sv.
.include ../build/ctrl/ddr_ctrl_kit.spice

.subckt ddr_ctrl_cells vin vss ck_ref a b pd preset6 preset5 preset4 preset3 preset2 preset1 preset0
+ en_s6 en_s5 en_s4 en_s3 en_s2 en_s1 en_s0 en_b3 en_b2 en_b1 en_b0 en_d
xlogic a b ck_ref pd preset6 preset5 preset4 preset3 preset2 preset1 preset0
+ en_s6 en_s5 en_s4 en_s3 en_s2 en_s1 en_s0 en_b3 en_b2 en_b1 en_b0 en_d vin vss ddr_ctrl_kit
.ends ddr_ctrl_cells
