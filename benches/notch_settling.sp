* The notch on the TIA model: ring after a port kick, and vddg after a word step
* The command in lib/pumgy/settling.tcl fills the placeholders: the models, the
* cells, the TIA model, one source per enable pin, the node voltages that each
* operating point starts from, the enable waveforms and the run folder.
{{MODELS}}
{{CELLS}}
{{TIA}}

vdd vdd 0 {{SUPPLY}}
vss vss 0 0
* follow low: the copy makes its own rail, vddg
xdut inp inn {{PINS}} vss vddg vdd vss notch
{{SOURCES}}

* the mixer's output current into one TIA model per pin, kicked by a short
* differential pulse
iport inn inp pwl({{KICK}})
xtiap inp outp tia_model
xtian inn outn tia_model

{{NODESETS}}

* KLU: with the default solver the operating point started from the
* predicted rail fell into the regulator's second state (vddg 1.19 V, 21 mA)
* at tt 27 C once the pass device was sized for two cores
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* kick at the highest word
{{HIGHEST}}
tran {{KICK_STEP}} {{KICK_STOP}} 0 {{KICK_STEP}}
let vddg_hi = v(vddg)[0]
let idd_hi = -i(vdd)[0]
print vddg_hi idd_hi
let port = v(inp) - v(inn)
wrdata {{DIR}}/kick_hi port
destroy all

* kick at the lowest word
{{LOWEST}}
tran {{KICK_STEP}} {{KICK_STOP}} 0 {{KICK_STEP}}
let vddg_lo = v(vddg)[0]
let idd_lo = -i(vdd)[0]
print vddg_lo idd_lo
let port = v(inp) - v(inn)
wrdata {{DIR}}/kick_lo port
destroy all

* word step from the lowest word to the highest and back, port at rest
alter @iport[pwl] = [ 0 0 1 0 ]
{{STEP}}
tran {{STEP_STEP}} {{STEP_STOP}} 0 {{STEP_STEP}}
wrdata {{DIR}}/step v(vddg)
.endc
.end
