*ng_script
* Power-down release to the first clock edge

* Needs a transient that saved v(pd), v(ck_ref) and v(half), the half-supply level. The time
* runs from pd falling through half supply to the first rising edge of ck_ref after it, so a
* clock that never starts fails the measure.
meas tran pd_fall when v(pd)=v(half) fall=1
meas tran first_rise when v(ck_ref)=v(half) rise=1 td=$&pd_fall
let start_ns = 1e9 * (first_rise - pd_fall)
