* gm_unit as a load on its rail: conductance of an enabled and a disabled unit at three rails
* The enabled unit xon has its four ports on one node, which it holds at its
* own trip point; the disabled unit xoff shares that node, as in the notch.
* xheld is a copy of xon whose ports a source holds at the rail's trip point.
xon cm cm cm cm en_on enb_on vddg_on vss gm_unit
xoff cm cm cm cm en_off enb_off vddg_off vss gm_unit
xheld hold hold hold hold en_on enb_on vddg_held vss gm_unit

* every unit has its own supply, so each one's current is read alone
vsupply_on vddg_on 0 {vdd}
vsupply_off vddg_off 0 {vdd}
vsupply_held vddg_held 0 {vdd}
vground vss 0 0
ven_on en_on 0 {vdd}
venb_on enb_on 0 0
ven_off en_off 0 0
venb_off enb_off 0 {vdd}
vhold hold 0 {vdd/2}

* KLU takes the three extracted units' operating points about a quarter
* faster than SPARSE (tt_27: 156 against 205 s, figures equal to 1e-4)
.option klu

* For each rail the operating point is taken at the rail and 10 mV either
* side of it. The slope of xon's supply current over those 20 mV is the
* conductance that one unit presents to the rail while its common mode
* follows the rail (g, the rail load of the gyrator); xheld's, with the
* common mode held at the rail's own trip point, is gheld; xoff's is goff.
.control
set num_threads=1

* Values kept across analyses live in the const plot, which is the current
* plot before the first analysis, and are written there as const.NAME.
let step = 10m
let rail = 0
let trip = 0
let ion_1 = 0
let ion_2 = 0
let ion_3 = 0
let ioff_1 = 0
let ioff_2 = 0
let iheld_1 = 0
let iheld_2 = 0

foreach index 1 2 3
  if $index = 1
    set suffix = "_090"
    let const.rail = 0.9
  end
  if $index = 2
    set suffix = "_100"
    let const.rail = 1.0
  end
  if $index = 3
    set suffix = "_120"
    let const.rail = 1.2
  end

  * at the rail, where the trip point is read and xheld's ports are set
  alter vsupply_on dc = rail
  alter vsupply_off dc = rail
  alter vsupply_held dc = rail
  op
  let const.trip = v(cm)
  let const.ion_3 = -i(vsupply_on)
  alter vhold dc = trip

  foreach side 1 2
    if $side = 1
      let supply = rail-step
    else
      let supply = rail+step
    end
    alter vsupply_on dc = supply
    alter vsupply_off dc = supply
    alter vsupply_held dc = supply
    op
    let const.ion_{$side} = -i(vsupply_on)
    let const.ioff_{$side} = -i(vsupply_off)
    let const.iheld_{$side} = -i(vsupply_held)
  end

  let g{$suffix}_ms = (ion_2-ion_1)/(2*step)*1e3
  let gheld{$suffix}_ms = (iheld_2-iheld_1)/(2*step)*1e3
  let goff{$suffix}_us = (ioff_2-ioff_1)/(2*step)*1e6
  let trip{$suffix}_mv = trip*1e3
  let idd{$suffix}_ua = ion_3*1e6
  print g{$suffix}_ms gheld{$suffix}_ms goff{$suffix}_us trip{$suffix}_mv idd{$suffix}_ua
end
.endc
