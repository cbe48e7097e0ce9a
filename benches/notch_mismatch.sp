* Two copies of the notch, I and Q, each with its own regulator: notches, conversion and Re Z
* The command in lib/pumgy/mismatch.tcl fills the placeholders: the models
* (one sample of the kit's mismatch), the cells, one source per enable pin
* shared by both copies, the search's starting point and the control blocks.
{{MODELS}}
{{CELLS}}

vdd vdd 0 {{SUPPLY}}
vss vss 0 0
xi pi ni {{PINS}} vdd vss notch
xq pq nq {{PINS}} vdd vss notch
{{SOURCES}}

* each port driven by 1 V differentially at 0 V common mode, so the
* sources' currents give Z and the common-mode current
vpi pi 0 dc 0 ac 0.5
vni ni 0 dc 0 ac 0.5 180
vpq pq 0 dc 0 ac 0.5
vnq nq 0 dc 0 ac 0.5 180

{{NODESETS}}

.control
set num_threads=1
{{BLOCKS}}
.endc
.end
