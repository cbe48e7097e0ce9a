* gm_unit as a load on its rail: conductance of an enabled and a disabled unit at three rails
xon inp inn outp outn en_on enb_on vddg_on vss gm_unit
xoff cm cm cm cm en_off enb_off vddg_off vss gm_unit

* The two units have their own supplies, so each one's current is read alone.
vsupply_on vddg_on 0 {vdd}
vsupply_off vddg_off 0 {vdd}
vground vss 0 0
ven_on en_on 0 {vdd}
venb_on enb_on 0 0
ven_off en_off 0 0
venb_off enb_off 0 {vdd}

* every port at one common mode, the enabled unit's through zero-volt sources
vcm cm 0 {vdd/2}
vip inp cm 0
vin inn cm 0
vop outp cm 0
von outn cm 0

* For each rail the trip point is found again 10 mV either side of it, and
* the slope of the supply current over those 20 mV is the conductance that a
* unit presents to the rail while its common mode follows the rail (g, the
* rail load of the gyrator). The same slope with the common mode held at the
* rail's own trip point is gheld. goff is the slope of the disabled unit,
* whose ports sit at the enabled unit's trip point, as in the notch.
.control
set num_threads=1

* Values kept across analyses live in the const plot, which is the current
* plot before the first analysis, and are written there as const.NAME.
let step = 10m
let rail = 0
let trip_1 = 0
let trip_2 = 0
let trip_3 = 0
let ion_1 = 0
let ion_2 = 0
let ion_3 = 0
let ioff_1 = 0
let ioff_2 = 0
let ioff_3 = 0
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

  foreach side 1 2 3
    if $side = 1
      let supply = rail-step
    end
    if $side = 2
      let supply = rail+step
    end
    if $side = 3
      let supply = rail
    end
    alter vsupply_on dc = supply
    alter vsupply_off dc = supply

    * trip point, coarse then fine
    dc vcm 0 $&supply 20m
    meas dc vtrip_coarse when i(vop)=0
    let low = vtrip_coarse-5m
    let high = vtrip_coarse+5m
    dc vcm $&low $&high 0.25m
    meas dc vtrip when i(vop)=0
    alter vcm dc = vtrip
    let const.trip_{$side} = vtrip
    op
    let const.ion_{$side} = -i(vsupply_on)
    let const.ioff_{$side} = -i(vsupply_off)
  end

  * held common mode, at the rail's own trip point
  alter vcm dc = trip_3
  foreach side 1 2
    if $side = 1
      let supply = rail-step
    end
    if $side = 2
      let supply = rail+step
    end
    alter vsupply_on dc = supply
    alter vsupply_off dc = supply
    op
    let const.iheld_{$side} = -i(vsupply_on)
  end

  let g{$suffix}_ms = (ion_2-ion_1)/(2*step)*1e3
  let gheld{$suffix}_ms = (iheld_2-iheld_1)/(2*step)*1e3
  let goff{$suffix}_us = (ioff_2-ioff_1)/(2*step)*1e6
  let trip{$suffix}_mv = trip_3*1e3
  let idd{$suffix}_ua = ion_3*1e6
  print g{$suffix}_ms gheld{$suffix}_ms goff{$suffix}_us trip{$suffix}_mv idd{$suffix}_ua
end
.endc
