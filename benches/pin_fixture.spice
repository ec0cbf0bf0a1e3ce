* demi-droop pin fixture

.include ../spice/ddr_trim.spice

* supply and reference through their source impedance
vsupply vin_source 0 dc {vdd} sin({vdd} {supply_ripple/2} 1meg)
rsupply vin_source vin 1
vreference vref_source 0 1.40
rreference vref_source vref 1k

* power-down pulse, so both rings start from a defined state
vpd pd_source 0 pwl(0 {vdd} {pd_release} {vdd} {pd_release+100p} 0)
rpd pd_source pd 1k

* trim pins, held at the code found at tt
vtrim_ref3 trim_ref3_source 0 {vdd*floor(trim_ref_code/8)}
vtrim_ref2 trim_ref2_source 0 {vdd*(floor(trim_ref_code/4)-2*floor(trim_ref_code/8))}
vtrim_ref1 trim_ref1_source 0 {vdd*(floor(trim_ref_code/2)-2*floor(trim_ref_code/4))}
vtrim_ref0 trim_ref0_source 0 {vdd*(trim_ref_code-2*floor(trim_ref_code/2))}
vtrim_out3 trim_out3_source 0 {vdd*floor(trim_out_code/8)}
vtrim_out2 trim_out2_source 0 {vdd*(floor(trim_out_code/4)-2*floor(trim_out_code/8))}
vtrim_out1 trim_out1_source 0 {vdd*(floor(trim_out_code/2)-2*floor(trim_out_code/4))}
vtrim_out0 trim_out0_source 0 {vdd*(trim_out_code-2*floor(trim_out_code/2))}
rtrim_ref3 trim_ref3_source trim_ref3 1k
rtrim_ref2 trim_ref2_source trim_ref2 1k
rtrim_ref1 trim_ref1_source trim_ref1 1k
rtrim_ref0 trim_ref0_source trim_ref0 1k
rtrim_out3 trim_out3_source trim_out3 1k
rtrim_out2 trim_out2_source trim_out2 1k
rtrim_out1 trim_out1_source trim_out1 1k
rtrim_out0 trim_out0_source trim_out0 1k

* preset pins
vpreset6 preset6_source 0 {vdd*floor(preset_code/64)}
vpreset5 preset5_source 0 {vdd*(floor(preset_code/32)-2*floor(preset_code/64))}
vpreset4 preset4_source 0 {vdd*(floor(preset_code/16)-2*floor(preset_code/32))}
vpreset3 preset3_source 0 {vdd*(floor(preset_code/8)-2*floor(preset_code/16))}
vpreset2 preset2_source 0 {vdd*(floor(preset_code/4)-2*floor(preset_code/8))}
vpreset1 preset1_source 0 {vdd*(floor(preset_code/2)-2*floor(preset_code/4))}
vpreset0 preset0_source 0 {vdd*(preset_code-2*floor(preset_code/2))}
rpreset6 preset6_source preset6 1k
rpreset5 preset5_source preset5 1k
rpreset4 preset4_source preset4 1k
rpreset3 preset3_source preset3 1k
rpreset2 preset2_source preset2 1k
rpreset1 preset1_source preset1 1k
rpreset0 preset0_source preset0 1k
