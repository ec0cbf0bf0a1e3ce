* Controller, d_cosim view

.subckt ddr_ctrl vin vss ck_ref a b pd preset6 preset5 preset4 preset3 preset2 preset1 preset0
+ en_s6 en_s5 en_s4 en_s3 en_s2 en_s1 en_s0 en_b3 en_b2 en_b1 en_b0 en_d

* Pin and wire estimate, 3 fF an input
cck_ref ck_ref vss 3f
ca a vss 3f
cb b vss 3f
cpd pd vss 3f
cpreset6 preset6 vss 3f
cpreset5 preset5 vss 3f
cpreset4 preset4 vss 3f
cpreset3 preset3 vss 3f
cpreset2 preset2 vss 3f
cpreset1 preset1 vss 3f
cpreset0 preset0 vss 3f

* Sense inputs
* The band between in_low and in_high reads as unknown, which the Verilator model ignores,
* so the inputs switch with 0.2 V of hysteresis about vdd/2.
asense [%vd(pd vss) %vd(ck_ref vss) %vd(a vss) %vd(b vss) %vd(preset6 vss) %vd(preset5 vss)
+ %vd(preset4 vss) %vd(preset3 vss) %vd(preset2 vss) %vd(preset1 vss) %vd(preset0 vss)]
+ [dpd dck da db dpreset6 dpreset5 dpreset4 dpreset3 dpreset2 dpreset1 dpreset0] ddr_ctrl_sense
.model ddr_ctrl_sense adc_bridge in_low={vdd/2-0.1} in_high={vdd/2+0.1} rise_delay=50p fall_delay=50p

* Controller logic
* The first node of each bracket is the vector's MSB: din[10:0], dout[11:0].
* Clock to output is 0.3 ns: 50 ps sense, 200 ps logic, half of the 100 ps output edge.
alogic [dpd dck da db dpreset6 dpreset5 dpreset4 dpreset3 dpreset2 dpreset1 dpreset0]
+ [ds6 ds5 ds4 ds3 ds2 ds1 ds0 db3 db2 db1 db0 dd] ddr_ctrl_logic
.model ddr_ctrl_logic d_cosim simulation="$ROOT/build/cosim/ddr_ctrl_cosim.so" delay=200p

* Drive enables
adrive [ds6 ds5 ds4 ds3 ds2 ds1 ds0 db3 db2 db1 db0 dd]
+ [%vd(en_s6 vss) %vd(en_s5 vss) %vd(en_s4 vss) %vd(en_s3 vss) %vd(en_s2 vss) %vd(en_s1 vss)
+ %vd(en_s0 vss) %vd(en_b3 vss) %vd(en_b2 vss) %vd(en_b1 vss) %vd(en_b0 vss) %vd(en_d vss)]
+ ddr_ctrl_drive
.model ddr_ctrl_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends ddr_ctrl
