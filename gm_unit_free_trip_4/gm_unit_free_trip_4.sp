* gm_unit with its inputs following its outputs, settling at the trip point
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
.param rail = 1.2
.include /work/main/cells/gm_unit.spice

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
