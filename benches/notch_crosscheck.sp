* Transistor notch_core at one corner: the notch and Re Z of its corner words
* tests/transistor.test fills the {{...}} placeholders: the corner's models, the
* cells, the rail the sizer predicts, the enable sources and one block per word.
* Each block sweeps a bracket around the eq. (3) notch, finds where Im Z rises
* through zero, and sweeps that step finely.
{{MODELS}}
.include {{GM_UNIT}}
.include {{BANK}}
.include {{CORE}}

xdut inp inn {{PINS}} vddg vdd vss notch_core
vrail vddg 0 {{RAIL}}
vsupply vdd 0 {{VDD}}
vground vss 0 0
{{ENABLES}}

* 1 A differential into the port, so v(inp) - v(inn) is Z; the pins have no
* other DC path, as at the mixer output
iport inn inp dc 0 ac 1
rdcp inp 0 1g
rdcn inn 0 1g

.control
set num_threads=1
{{WORDS}}
.endc
.end
