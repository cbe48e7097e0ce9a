# PUMGY

PUMGY sizes and builds a tunable gyrator notch for a current-mode receiver base-band. The notch hangs on the mixer output beside the TIA input and sinks close-in blocker current before it reaches the TIA. It is made of switched Nauta inverter transconductors on SKY130 at 1.2 V (nfet_01v8_lvt and pfet_01v8_lvt at L of 0.35 um or more, cap_mim_m3_1 for every capacitor). PUMGY is a Tcl package with a command front end, bin/pumgy; it writes the netlists and the Magic layouts from one design file, design/notch.tcl.

## Commands

| Command | What it does |
|---|---|
| `make` | writes the netlists to build/cells and the layouts to build/gds from design/notch.tcl |
| `make check` | the test command: rebuilds every netlist and layout from source, prints signoff/pending, runs `signoff run signoff/notch.toml` whole with the tcltest suites beside it, and prints the suites' log at the end |
| `make views` | copies the sized design file and the netlists just built over the committed ones after a change of the sizer or the tables |
| `make layout-check` | runs the project's layout check (guard rings, end dummies, common centroids) on the built gm_unit |
| `make tables` | writes the device, inverter, switch, capacitor, resistor and mismatch tables to tests/cases/tables from the kit's models, one ngspice job per core |
| `make plots` | draws gm/ID against ID/W and gm/gds against gm/ID per length from the device tables into build/plots (needs gnuplot) |
| `bin/pumgy size` | sizes the notch for the specification's rows from the committed tables, prints the trade-off it explored and writes design/notch.tcl (options set another target; see `bin/pumgy help`) |
| `make design` | runs the sizer into build/design/notch.tcl, which signoff compares with the committed design file |
| `bin/pumgy netlist` | writes cells/gm_unit.spice, cgyr_bank.spice, notch_core.spice, rail_regulator.spice and notch.spice from design/notch.tcl (and with `-out benches tia_model` the benches' TIA load, benches/tia_model.sp) |
| `bin/pumgy regulator -corner C -dir D` | runs the regulator's own bench at one corner, for one copy or with `-copies 2` for an I/Q pair; signoff runs them as the benches reg and reg_pair |
| `bin/pumgy notch BENCH -corner C -dir D` | runs one of the notch's benches (tune, rgyr, supply, depth, mismatch with `-seed N`, settling or startup) at one corner; signoff runs each as a bench of signoff/notch.toml |
| `make -j8 montecarlo` | runs the mismatch bench at 300 seeds at every corner outside CI and writes histograms to build/montecarlo and the table doc/montecarlo.rst (SAMPLES and CORNERS narrow it) |
| `bin/pumgy predict` | prints the sizer's figures of the notch's benches at every corner, to set beside signoff's |
| `bin/pumgy eq gyrator`, `bin/pumgy eq tia` | print the paper's equations for the gyrator and the TIA model as a table |

`make check` fails when a test fails or when signoff gives SIGNOFF FAIL. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, the list of open items, which `make check` prints.

## Tools

| Tool | Used for |
|---|---|
| tclsh 8.6 and tcllib | the package, bin/pumgy and the tests |
| Magic | the layout generators, run on the kit's sky130A.magicrc |
| ngspice | the benches and the device tables |
| gnuplot | the plots of the device tables |
| netgen, KLayout | LVS and DRC, run by signoff |
| KLayout's Python module (klayout) | the project's layout check, run with $PYTHON_EXE or python3 |
| signoff | the project's sign-off: DRC, LVS, extraction and the specification's benches over corners and mismatch |
| sky130A under $PDK_ROOT | devices, models and rules |

.ci/run checks each tool, installs the Debian packages of any that is missing, and runs `make check`.

## Layout of the repository

| Path | Contents |
|---|---|
| bin/pumgy | command front end |
| lib/pumgy/ | Tcl package: design file reader, netlist writer, ngspice runner, corners, kit tables, equations, the gyrator model and the sizer |
| design/notch.tcl | the design file, the one source of sizes, written by `bin/pumgy size` |
| cells/ | generated SPICE netlists of gm_unit, cgyr_bank, notch_core, rail_regulator and the top cell notch, the schematics for LVS |
| layout/ | Magic Tcl layout generators and the KLayout layout check |
| benches/ | ngspice decks and templates, and the generated TIA model |
| signoff/ | notch.toml, notch.limits.toml (copy of the specification) and pending |
| doc/ | notes on the sizer, the cells, the regulator, the notch's benches and the layout check, and the design review table |
| tests/ | tcltest suites (tests/all.tcl), cases and planted faults |

## Status

The sizer (Sizing the notch, in doc/) writes design/notch.tcl from the specification's rows and the committed tables. The unit cell gm_unit at the sized dimensions is drawn, passes DRC, LVS and extraction in signoff and the project's layout check, and is characterised after extraction at every corner (gm_unit: the switched Nauta unit). signoff's DRC does not run the antenna rules and runs the density rules only on cells marked as finished tiles, which gm_unit is not, and no row of gm_unit is simulated with mismatch. The device, inverter, switch, MiM, resistor and mismatch tables are generated for every corner (Device, inverter and kit tables), and the equations of the front-end paper are checked against ngspice AC on linear models (Equations of the notch and the TIA). The notch core and the Cgyr bank have their netlists, and the sizer's model agrees with ngspice AC on the transistor core within 1.2 % in frequency at every corner, with its Re Z at full Gm 1.0 to 2.2 ohm low, which the sizer's allowance covers (notch_core and cgyr_bank). The rail regulator has its netlist, sized by the sizer, and its own bench, whose rows regulator_* are met on the schematic at every corner for one copy and for an I/Q pair (Rail regulator). Its loads in that bench are the gm_unit schematic, and it is not laid out. The top cell notch joins the core and the regulator, and its pins follow and vddg let an I and a Q copy share one regulator: the copy with follow low leads and makes the rail, the one with follow high runs from it through a met5 strap, and both must take the same word. Its tune, rgyr, supply, depth, settling and start-up benches run on the schematic at every corner, the start-up bench for one copy and for the pair, and its mismatch bench runs the pair at 40 samples per corner, one ngspice start each (The notch and its benches). On the schematic every binding row is met except dm_to_cm, which misses at the three -40 C corners. With the extracted gm_unit in the core, tune_high and the project's passive row fail as well. One copy's notch still spreads by 6.6 to 9.6 % at one sigma with the regulator's own mismatch, which moves both copies together. The rest of the plan (the blocker module, the control step, and the bank's, the regulator's and the notch's layout) is not built yet, and every specification row is open in signoff/pending, the rows met on the schematic because the notch has no layout, and tune_high and passive because they fail with the extracted gm_unit.
