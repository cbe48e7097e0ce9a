* The notch at its port: operating point and the notch of a list of words
* The command in lib/pumgy/notch.tcl fills the placeholders: the models, the
* cells, one source per enable pin, the node voltages that each operating
* point starts from, and the control blocks.
{{MODELS}}
{{CELLS}}

vdd vdd 0 {{SUPPLY}}
vss vss 0 0
xdut inp inn {{PINS}} vdd vss notch
{{SOURCES}}

* 1 A differential into the port, so v(inp) - v(inn) is Z; 1 Gohm gives the
* pins a DC path
iport inn inp dc 0 ac 1
rdcp inp 0 1g
rdcn inn 0 1g

{{NODESETS}}

.control
set num_threads=1
{{BLOCKS}}
.endc
.end
