* The notch's start-up: power-up with every Gm unit on, then turn-on from all-off at the lowest and the highest word
* The command in lib/pumgy/startup.tcl fills the placeholders: the models,
* the cells, the TIA model, the enable net of each pin, the predicted rail
* and set point, and the run folder for the waveforms.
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
* the operating point at the highest word.
ven_low en_low 0 dc {{SUPPLY}} pwl(0 0 1u {{SUPPLY}})
ven_rest en_rest 0 dc {{SUPPLY}} pwl(0 0 1u {{SUPPLY}})

xdut inp inn {{PINS}} vdd vss notch

* One TIA model per pin, as in the application. With the port left open
* instead (1 Gohm to ground), where Cnotch floats, the gyrator oscillated
* near 350 MHz after power-up at tt 27 C.
xtiap inp outp tia_model
xtian inn outn tia_model

* The schematic is symmetric, so a small differential kick of the mixer's
* current (100 uA for 10 ns) just after each event gives a latch something
* to grow from.
ikick inn inp dc 0 pwl(0 0 1.01u 0 1.011u 100u 1.021u 100u 1.022u 0)

* Started from the design file's predicted rail and set point, because the
* regulator has a second operating point in ngspice's search at ff -40 C
.nodeset v(xdut.vddg)={{RAIL}} v(xdut.xreg.vset)={{SETPOINT}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let op_idd = -i(vdd)
let op_vddg = v(xdut.vddg)
print op_idd op_vddg

* The 20 ns step follows the rail and would show a latch, but not ringing
* at the notch. With a 1 ns step the figures agreed at tt 27 C and ff -40 C.
tran 10n 21.1u 0 20n
let idd = -i(vdd)
let vp = v(xdut.xcore.pp) - v(xdut.xcore.pn)
let vg = v(xdut.xcore.gp) - v(xdut.xcore.gn)
wrdata {{DIR}}/powerup v(xdut.vddg) idd vp vg
destroy all

* turn-on from all-off with vdd steady, the lowest word and then the highest
alter @vdd[pwl] = [ 0 {{SUPPLY}} 1u {{SUPPLY}} ]
alter @ven_low[pwl] = [ 0 0 1u 0 1.01u {{SUPPLY}} ]
alter @ven_rest[pwl] = [ 0 0 1u 0 ]
tran 10n 21.1u 0 20n
let idd = -i(vdd)
let vp = v(xdut.xcore.pp) - v(xdut.xcore.pn)
let vg = v(xdut.xcore.gp) - v(xdut.xcore.gn)
wrdata {{DIR}}/lo_turnon v(xdut.vddg) idd vp vg
destroy all

alter @ven_rest[pwl] = [ 0 0 1u 0 1.01u {{SUPPLY}} ]
tran 10n 21.1u 0 20n
let idd = -i(vdd)
let vp = v(xdut.xcore.pp) - v(xdut.xcore.pn)
let vg = v(xdut.xcore.gp) - v(xdut.xcore.gn)
wrdata {{DIR}}/hi_turnon v(xdut.vddg) idd vp vg
.endc
.end
