* gm_unit header and footer alone, fully on as in the bench, 1 mV across each
* tests/unit_bench.test fills the {{...}} placeholders
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd = 1.2
.param rail = 0.9

xhead vtop enb vddg vddg sky130_fd_pr__pfet_01v8_lvt w=840 l=0.35 nf=168 ad=121.8 as=123.25 pd=888.72 ps=899.3
xfoot vbot en vss vss sky130_fd_pr__nfet_01v8_lvt w=425 l=0.35 nf=170 ad=61.625 as=62.35 pd=474.3 ps=479.88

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
