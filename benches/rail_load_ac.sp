* gm_unit rail load by small-signal AC, beside the central differences of benches/rail_load.sp
* tests/unit_bench.test fills the {{...}} placeholders
{{MODELS}}
.param vdd = {{VDD}}
.param rail = {{RAIL}}
.param trip = {{TRIP}}
.include {{CELL}}

* the three units of the bench, wired as there
xon cm cm cm cm en_on enb_on vddg_on vss gm_unit
xoff cm cm cm cm en_off enb_off vddg_off vss gm_unit
xheld hold hold hold hold en_on enb_on vddg_held vss gm_unit

* the bench moves all three supplies together, so all three carry the AC
vsupply_on vddg_on 0 dc {rail} ac 1
vsupply_off vddg_off 0 dc {rail} ac 1
vsupply_held vddg_held 0 dc {rail} ac 1
vground vss 0 0
ven_on en_on 0 {vdd}
venb_on enb_on 0 0
ven_off en_off 0 0
venb_off enb_off 0 {vdd}
vhold hold 0 {trip}

* supply current is -i(source), so each conductance is -Re i at 1 V AC
.control
set num_threads=1
ac lin 1 1k 1k
let g_ms = -real(i(vsupply_on))*1e3
let gheld_ms = -real(i(vsupply_held))*1e3
let goff_us = -real(i(vsupply_off))*1e6
print g_ms gheld_ms goff_us
.endc
.end
