* The notch at its port: operating point and the notch of a list of words
* The command in lib/pumgy/notch.tcl fills the placeholders: the models, the
* cells, one source per enable pin, the node voltages that each operating
* point starts from, and the control blocks.
{{MODELS}}
{{CELLS}}

vdd vdd 0 {{SUPPLY}}
vss vss 0 0
* follow low: the copy makes its own rail, vddg
xdut inp inn {{PINS}} vss vddg vdd vss notch
{{SOURCES}}

* 1 A differential into the port, so v(inp) - v(inn) is Z; 1 Gohm gives the
* pins a DC path
iport inn inp dc 0 ac 1
rdcp inp 0 1g
rdcn inn 0 1g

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
