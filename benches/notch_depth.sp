* The notch on the TIA model: the TIA's output at the notch, notch on and off
* The command in lib/pumgy/notch.tcl fills the placeholders: the models, the
* cells, the TIA model, one source per enable pin, the node voltages that each
* operating point starts from, and one block per word.
{{MODELS}}
{{CELLS}}
{{TIA}}

vdd vdd 0 {{SUPPLY}}
vss vss 0 0
* follow low: the copy makes its own rail, vddg
xdut inp inn {{PINS}} vss vddg vdd vss notch
{{SOURCES}}

* the mixer's output current, 1 A differential, into one TIA model per pin
iport inn inp dc 0 ac 1
xtiap inp outp tia_model
xtian inn outn tia_model

{{NODESETS}}

* KLU: with the default solver the operating point started from the
* predicted rail fell into the regulator's second state (vddg 1.19 V, 21 mA)
* at tt 27 C once the pass device was sized for two cores
.options klu

.control
set num_threads=1
{{BLOCKS}}
.endc
.end
