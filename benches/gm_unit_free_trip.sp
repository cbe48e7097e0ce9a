* gm_unit with its inputs following its outputs, settling at the trip point
* tests/unit_bench.test fills the {{...}} placeholders
{{MODELS}}
.param vdd = {{VDD}}
.param rail = {{RAIL}}
.include {{CELL}}

xdut inp inn outp outn en enb vddg vss gm_unit

* supplies and enables as in the bench
vsupply vddg 0 {rail}
vground vss 0 0
ven en 0 {vdd}
venb enb 0 0

* both inputs at the mean of the free outputs
bcm inp 0 v=(v(outp)+v(outn))/2
vtie inn inp 0

.control
set num_threads=1
op
let trip_mv = v(inp)*1e3
print trip_mv
.endc
.end
