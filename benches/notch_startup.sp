* The notch's start-up: power-up with every Gm unit on, then turn-on from all-off at the lowest and the highest word
* The command in lib/pumgy/startup.tcl fills the placeholders: the models,
* the cells, the TIA model, the notch with its loads and kicks (one copy, or
* an I/Q pair on one regulator), the search's starting point, the signals
* written after each event and the run folder for the waveforms.
{{MODELS}}
{{CELLS}}
{{TIA}}

* Power-up comes first, with vdd ramping from 0 at t = 0 to full at 1 us.
* Every enable follows vdd, as the output of logic on the same supply
* does, so no gate is driven above the supply that it switches.
vdd vdd 0 dc {{SUPPLY}} pwl(0 0 1u {{SUPPLY}})
vss vss 0 0

* Enables: en_low drives the units of the lowest word, en_rest every other
* unit of the highest word; the bank bits stay low. Their DC values give
* the operating point at the highest word. A pair takes the same enables
* on both copies.
ven_low en_low 0 dc {{SUPPLY}} pwl(0 0 1u {{SUPPLY}})
ven_rest en_rest 0 dc {{SUPPLY}} pwl(0 0 1u {{SUPPLY}})

* One TIA model per pin, as in the application. With the port left open
* instead (1 Gohm to ground), where Cnotch floats, the gyrator oscillated
* near 350 MHz after power-up at tt 27 C.
* The schematic is symmetric, so a small differential kick of the mixer's
* current (100 uA for 10 ns) just after each event gives a latch something
* to grow from.
{{NOTCH}}

* Started from the design file's predicted rail and set point, because the
* regulator has a second operating point in ngspice's search at ff -40 C
{{NODESETS}}

* KLU: with the default solver the operating point started from the
* predicted rail fell into the regulator's second state (vddg 1.19 V, 21 mA)
* at tt 27 C once the pass device was sized for two cores
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let op_idd = -i(vdd)
let op_rail = {{OP_RAIL}}
print op_idd op_rail {{RAILS}}

* The 20 ns step follows the rail and would show a latch, but not ringing
* at the notch. With a 1 ns step the figures agreed at tt 27 C and ff -40 C.
tran 10n 21.1u 0 20n
let idd = -i(vdd)
{{SIGNALS}}
wrdata {{DIR}}/powerup {{COLUMNS}}
destroy all

* turn-on from all-off with vdd steady, the lowest word and then the highest
alter @vdd[pwl] = [ 0 {{SUPPLY}} 1u {{SUPPLY}} ]
alter @ven_low[pwl] = [ 0 0 1u 0 1.01u {{SUPPLY}} ]
alter @ven_rest[pwl] = [ 0 0 1u 0 ]
tran 10n 21.1u 0 20n
let idd = -i(vdd)
{{SIGNALS}}
wrdata {{DIR}}/lo_turnon {{COLUMNS}}
destroy all

alter @ven_rest[pwl] = [ 0 0 1u 0 1.01u {{SUPPLY}} ]
tran 10n 21.1u 0 20n
let idd = -i(vdd)
{{SIGNALS}}
wrdata {{DIR}}/hi_turnon {{COLUMNS}}
.endc
.end
