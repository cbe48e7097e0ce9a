* Notch of transistor gm_units against the sizer's model: port impedance of four words
* tests/sizer.test fills the {{...}} placeholders: the corner's models, the cell,
* the rail the sizer predicts, Cnotch per pin, the units and one block per word.
* Cnotch and the bank are ideal here, with the values the model takes at the
* corner: cf is the bank's off capacitance per half, cb in series with rb the
* bits that are on.
{{MODELS}}
.include {{CELL}}

vgyr rail 0 {{RAIL}}
iport inn inp dc 0 ac 1
rdcp inp 0 1g
rdcn inn 0 1g
cnp inp pp {{CN}}
cnn inn pn {{CN}}
cfp gp 0 1e-18
cfn gn 0 1e-18
cbp gp bp 1e-18
cbn gn bn 1e-18
rbp bp 0 1
rbn bn 0 1

* Gm1 senses P and drives G, Gm2 senses G and drives P cross-wired
{{UNITS}}

.control
set num_threads=1
{{WORDS}}
.endc
.end
