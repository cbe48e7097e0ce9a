* cgyr_bank bits 0 and 2 held off, then on, with gp and gn driven in antiphase
* tests/bank.test fills the {{...}} placeholders, the gates from the bank's bits
{{MODELS}}
.param vdd = {{VDD}}
.csparam vdd = {vdd}
.csparam frequency = {{FREQUENCY}}
.include {{CELL}}

xbank gp gn {{GATES}} vss cgyr_bank

* ground and gate drives, every bit off to start
vground vss 0 0
{{GATE_SOURCES}}

* gp and gn in antiphase about mid-rail
vplus gp 0 {vdd/2} ac 0.5
vminus gn 0 {vdd/2} ac 0.5 180

* The current into a<bit> is that of its gp capacitor, j*omega*C*(v(gp) - v(a<bit>)),
* with C read from the capacitor itself (its m included). With the bit off,
* that current over j*omega*v(a<bit>) is the capacitance a<bit> presents to
* AC ground; with it on, (v(a<bit>) - v(b<bit>)) over that current is the
* switch's impedance.
.control
set num_threads=1
let omega = 2*pi*frequency

* bits off, operating point of the switch, the pull-downs and the capacitors
op
foreach bit 0 2
  let switch{$bit}_vds = @m.xbank.xs{$bit}.msky130_fd_pr__nfet_01v8_lvt[vds]
  print switch{$bit}_vds
  foreach name cdd css cds csd capbd capbs cgdo cgso
    let switch{$bit}_{$name}_ff = @m.xbank.xs{$bit}.msky130_fd_pr__nfet_01v8_lvt[$name]*1e15
    print switch{$bit}_{$name}_ff
  end
  foreach side a b
    let pulldown_{$side}{$bit}_vds = @m.xbank.xd{$side}{$bit}.msky130_fd_pr__nfet_01v8_lvt[vds]
    print pulldown_{$side}{$bit}_vds
    foreach name cdd css capbd cgdo
      let pulldown_{$side}{$bit}_{$name}_ff = @m.xbank.xd{$side}{$bit}.msky130_fd_pr__nfet_01v8_lvt[$name]*1e15
      print pulldown_{$side}{$bit}_{$name}_ff
    end
  end
  let capacitor_gp{$bit}_ff = @c.xbank.xcp{$bit}.c1[capacitance]*1e15
  let capacitor_gn{$bit}_ff = @c.xbank.xcn{$bit}.c1[capacitance]*1e15
  print capacitor_gp{$bit}_ff capacitor_gn{$bit}_ff
end

* bits off, capacitance of a<bit>
ac lin 1 $&frequency $&frequency
foreach bit 0 2
  let current = j(omega*@c.xbank.xcp{$bit}.c1[capacitance]*(v(gp)-v(xbank.a{$bit})))
  let a{$bit}_ff = real(current/j(omega*v(xbank.a{$bit})))*1e15
  print a{$bit}_ff
end

* bits on, switch resistance
foreach bit 0 2
  alter vgate{$bit} dc = vdd
end
ac lin 1 $&frequency $&frequency
foreach bit 0 2
  let current = j(omega*@c.xbank.xcp{$bit}.c1[capacitance]*(v(gp)-v(xbank.a{$bit})))
  let switch{$bit}_ohm = real((v(xbank.a{$bit})-v(xbank.b{$bit}))/current)
  print switch{$bit}_ohm
end
.endc
.end
