* gm_unit header and footer alone, fully on as in the bench, 1 mV across each
* tests/unit_bench.test fills the {{...}} placeholders
{{MODELS}}
.param vdd = {{VDD}}
.param rail = {{RAIL}}

xhead vtop enb vddg vddg {{HEAD}}
xfoot vbot en vss vss {{FOOT}}

* supplies and enables as in the bench
vsupply vddg 0 {rail}
vground vss 0 0
ven en 0 {vdd}
venb enb 0 0

* inner rails 1 mV off the supplies
vtop vtop 0 {rail-1m}
vbot vbot 0 1m

.control
set num_threads=1
op
let head_ohm = 1m/i(vtop)
let foot_ohm = -1m/i(vbot)
print head_ohm foot_ohm
.endc
.end
