* Two copies of the notch, I and Q, on one regulator: notches, conversion and Re Z
* The command in lib/pumgy/mismatch.tcl fills the placeholders: the models
* (one sample of the kit's mismatch), the cells, one source per enable pin
* shared by both copies, the strap, the search's starting point and the
* control blocks.
{{MODELS}}
{{CELLS}}

vdd vdd 0 {{SUPPLY}}
vss vss 0 0

* I leads (follow low) and makes the rail, Q follows (follow high) and runs
* from it through the met5 strap between the two vddg pins
xi pi ni {{PINS}} vss vddgi vdd vss notch
xq pq nq {{PINS}} vdd vddgq vdd vss notch
{{STRAP}}
{{SOURCES}}

* a twin of the strap on its own with 1 V of AC across it, whose current
* gives the strap's resistance at the corner's temperature (the model's
* resistance parameter is the one at its nominal temperature)
vtwin twin 0 dc 0 ac 1
{{TWIN}}

* each port driven by 1 V differentially at 0 V common mode, so the
* sources' currents give Z and the common-mode current
vpi pi 0 dc 0 ac 0.5
vni ni 0 dc 0 ac 0.5 180
vpq pq 0 dc 0 ac 0.5
vnq nq 0 dc 0 ac 0.5 180

{{NODESETS}}

.options klu

.control
set num_threads=1
{{BLOCKS}}
.endc
.end
