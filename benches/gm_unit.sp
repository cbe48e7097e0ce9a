* gm_unit at its trip point: gm, output conductance, supply current and switch drops at two rails
xdut inp inn outp outn en enb vddg vss gm_unit

* The plan's regulated rail. Any value below vdd can be set here.
.param vreg = 0.9
.csparam rail_full = {vdd}
.csparam rail_reg = {vreg}

* supplies and enables, the enables from the vdd domain
vsupply vddg 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
venb enb 0 0

* every signal port held at one common mode through its own zero-volt source
vcm cm 0 {vdd/2}
vip inp cm 0 ac 0
vin inn cm 0 ac 0 180
vop outp cm 0 ac 0
von outn cm 0 ac 0 180

* Output currents are counted into the unit (i_outp = -i(vop)). With the
* outputs held at the trip point,
*   gm = -(i_outp - i_outn)/(v_inp - v_inn),
* positive for this inverting unit and equal to one input inverter's gm. With
* the inputs held there,
*   go = (i_outp - i_outn)/(v_outp - v_outn),
* negative when the cross-coupled pair beats the diode loads.
.control
set num_threads=1

foreach index 1 2
  if $index = 1
    set suffix = ""
    let rail = rail_full
  else
    set suffix = "_reg"
    let rail = rail_reg
  end
  alter vsupply dc = rail

  * trip point, coarse then fine
  alter vip acmag = 0
  alter vin acmag = 0
  alter vop acmag = 0
  alter von acmag = 0
  dc vcm 0 $&rail 20m
  meas dc vtrip_coarse when i(vop)=0
  let low = vtrip_coarse-5m
  let high = vtrip_coarse+5m
  dc vcm $&low $&high 0.25m
  meas dc vtrip when i(vop)=0
  let vcm{$suffix}_mv = vtrip*1e3
  print vcm{$suffix}_mv
  alter vcm dc = vtrip

  * supply current and drops
  op
  let idd{$suffix}_ua = -i(vsupply)*1e6
  let drop_head{$suffix}_mv = (v(vddg)-v(xdut.vtop))*1e3
  let drop_foot{$suffix}_mv = (v(xdut.vbot)-v(vss))*1e3
  let drop{$suffix}_mv = drop_head{$suffix}_mv+drop_foot{$suffix}_mv
  print idd{$suffix}_ua drop_head{$suffix}_mv drop_foot{$suffix}_mv drop{$suffix}_mv

  * transconductance
  alter vip acmag = 0.5
  alter vin acmag = 0.5
  ac lin 1 1k 1k
  let gm{$suffix}_ms = -real(i(von)-i(vop))*1e3
  print gm{$suffix}_ms

  * output conductance
  alter vip acmag = 0
  alter vin acmag = 0
  alter vop acmag = 0.5
  alter von acmag = 0.5
  ac lin 1 1k 1k
  let go{$suffix}_us = real(i(von)-i(vop))*1e6
  print go{$suffix}_us
end
.endc
