* The notch on the TIA model: the TIA's output at the notch, notch on and off
* The command in lib/pumgy/notch.tcl fills the placeholders: the models, the
* cells, the TIA model, one source per enable pin, the node voltages that each
* operating point starts from, and one block per word.
{{MODELS}}
{{CELLS}}
{{TIA}}

vdd vdd 0 {{SUPPLY}}
vss vss 0 0
xdut inp inn {{PINS}} vdd vss notch
{{SOURCES}}

* the mixer's output current, 1 A differential, into one TIA model per pin
iport inn inp dc 0 ac 1
xtiap inp outp tia_model
xtian inn outn tia_model

{{NODESETS}}

.control
set num_threads=1
{{BLOCKS}}
.endc
.end
