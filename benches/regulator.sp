* rail_regulator driving the lowest and the highest word of gm_unit loads at their trip point
* The command in lib/pumgy/regulator.tcl fills the placeholders: the models,
* a copy of the regulator with its loop probes, the units of the design file,
* its word structure, the follower copy of a pair (empty for one copy) and
* the run folder for the waveforms.
{{MODELS}}
{{CELLS}}

vdd vdd 0 {{SUPPLY}}
vss vss 0 0

* Enables: low drives the units of the 1 plus 1 word, rest all others. For
* the operating points and sweeps their DC values set the word; the word
* step goes from the lowest to the highest word at 1 us and back at 21 us.
vlow low 0 dc {{SUPPLY}} pwl(0 {{SUPPLY}} 1 {{SUPPLY}})
vrest rest 0 dc 0 pwl(0 0 1u 0 1.01u {{SUPPLY}} 21u {{SUPPLY}} 21.01u 0)

* the leader: follow low, its regulator makes vddg
xreg {{ENABLES}} vss vddg vdd vss rail_regulator

* The units, each with its enable inverter on vdd as in the notch. The
* first unit's ports are held at the trip point of the second, with a
* differential AC step at its inputs for its gm.
{{UNITS}}
ecm mc 0 c1 0 1
vmp mp mc dc 0 ac 0
vmn mn mc dc 0 ac 0
vop op mc 0
von on mc 0

{{FOLLOWER}}

* AC current into the rail, for its pole with the pass device's gate held
irail 0 vddg dc 0 ac 0

* The loops have more than one operating point in ngspice's search (one
* with the rail near vdd at ff -40 C), so it starts from the design file's
* predicted rail and the set point that the divider asks for there.
.nodeset v(vddg)={{RAIL}} v(xreg.vset)={{SETPOINT}}

* KLU: with the default solver the turn-on's operating point from all-off
* overflowed in a poly resistor's model during gmin stepping at ff -40 C
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach word 1 2
  if $word = 1
    set name = lo
    alter vrest dc = 0
  else
    set name = hi
    alter vrest dc = {{SUPPLY}}
  end

  op
  let {$name}_vddg = v(vddg)
  let {$name}_vsg = v(vdd) - v(xreg.pg)
  let {$name}_drop = v(vdd) - v(x0.vtop) + v(x0.vbot)
  let {$name}_idd = -i(vdd)
  let {$name}_vset = v(xreg.vset)
  print {$name}_vddg {$name}_vsg {$name}_drop {$name}_idd {$name}_vset
  {{FOLLOWER_PRINT}}

  alter @vmp[acmag] = 0.5
  alter @vmn[acmag] = -0.5
  ac lin 1 1k 1k
  let {$name}_gm = real(i(vop) - i(von))
  print {$name}_gm
  alter @vmp[acmag] = 0
  alter @vmn[acmag] = 0

  * buffer loop gain with vset held, by voltage and then current injection
  alter c.xreg.cprobe_vset = 1
  alter @v.xreg.vprobe[acmag] = 1
  ac dec 20 100 1g
  let tv = -v(xreg.fb)/v(xreg.fbg)
  wrdata {{DIR}}/{$name}_tv tv
  alter @v.xreg.vprobe[acmag] = 0
  alter @i.xreg.iprobe[acmag] = 1
  ac dec 20 100 1g
  let ix = v.xreg.vprobe#branch
  let ti = ix/(1 - ix)
  wrdata {{DIR}}/{$name}_ti ti
  alter @i.xreg.iprobe[acmag] = 0

  * rail impedance with the pass device's gate held as well
  alter c.xreg.cprobe_pg = 1
  alter @irail[acmag] = 1
  ac dec 20 1k 10g
  let z = v(vddg)
  wrdata {{DIR}}/{$name}_z z
  alter @irail[acmag] = 0
  alter c.xreg.cprobe_pg = 1e-18
  alter c.xreg.cprobe_vset = 1e-18
end

* a 2 mV offset in series with the buffer's feedback input, highest word
alter v.xreg.vprobe dc = 2m
op
let offset_vddg = v(vddg)
let offset_vset = v(xreg.vset)
print offset_vddg offset_vset
alter @vmp[acmag] = 0.5
alter @vmn[acmag] = -0.5
ac lin 1 1k 1k
let offset_gm = real(i(vop) - i(von))
print offset_gm
alter @vmp[acmag] = 0
alter @vmn[acmag] = 0
alter v.xreg.vprobe dc = 0

* word step, then turn-on from all-off with vdd steady
tran 10n 41u 0 20n
wrdata {{DIR}}/step v(vddg)
alter @vlow[pwl] = [ 0 0 1u 0 1.01u {{SUPPLY}} ]
alter @vrest[pwl] = [ 0 0 1u 0 1.01u {{SUPPLY}} ]
tran 10n 21u 0 20n
let idd = -i(vdd)
wrdata {{DIR}}/turnon v(vddg) idd
.endc
.end
