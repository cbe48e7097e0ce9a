* gm_unit differential DC slope at the trip point, outputs held there
* tests/unit_bench.test fills the {{...}} placeholders
{{MODELS}}
.param vdd = {{VDD}}
.param rail = {{RAIL}}
.param trip = {{TRIP}}
.include {{CELL}}

xdut inp inn outp outn en enb vddg vss gm_unit

* supplies and enables as in the bench
vsupply vddg 0 {rail}
vground vss 0 0
ven en 0 {vdd}
venb enb 0 0

* inputs split about the trip point, outputs held at it
vcm cm 0 {trip}
vdiff diff 0 0
eplus inp cm diff 0 0.5
eminus inn cm diff 0 -0.5
vop outp cm 0
von outn cm 0

* central difference over 5 mV either side
.control
set num_threads=1
dc vdiff -5m 5m 5m
let current = i(vop)-i(von)
let slope_ms = (current[2]-current[0])/(v(diff)[2]-v(diff)[0])*1e3
print slope_ms
.endc
.end
