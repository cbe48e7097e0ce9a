* gm_unit enable switch drops at the trip point
xdut inp inn outp outn en enb vddg vss gm_unit

vsupply vddg 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
venb enb 0 0

* The inputs follow the output common mode, so the op lands on the trip point.
bcm inp 0 v=(v(outp)+v(outn))/2
vtie inn inp 0

.control
set num_threads=1
op
let idd_ua = -i(vsupply)*1e6
let drop_head_mv = (v(vddg)-v(xdut.vtop))*1e3
let drop_foot_mv = (v(xdut.vbot)-v(vss))*1e3
let drop_mv = drop_head_mv+drop_foot_mv
let r_head_ohm = drop_head_mv/idd_ua*1e3
let r_foot_ohm = drop_foot_mv/idd_ua*1e3
let vtrip_mv = v(inp)*1e3
print idd_ua drop_head_mv drop_foot_mv drop_mv r_head_ohm r_foot_ohm vtrip_mv
.endc
