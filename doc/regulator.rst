Rail regulator
==============

rail_regulator makes the gyrator rail vddg from vdd for every gm_unit of the notch. Two loops set it. The inner loop is a rail buffer: a two-stage amplifier compares 0.75 vddg (a res_high_po divider) with the set point vset and drives the gate of a pMOS pass device, whose gate node is the loop's dominant pole. The outer loop sets vset from a gm reference: a replica of the unit's input inverter pair on vddg, behind copies of the unit's header and footer, is driven with a small differential step made by a reference current in a res_xhigh_po resistor, and its output current difference is compared with a fixed multiple of the same current. A two-stage Miller integrator moves vset until the two agree. The replica's gm is then 2 k / R, with k the ratio of the injected current to the step current (40) and R the step resistor from end to end, and it does not depend on the reference current. Because the replica runs on vddg, the outer loop also removes the buffer's offset from the units' gm.

The netlist, cells/rail_regulator.spice, is written by ``bin/pumgy netlist`` from the regulation section of design/notch.tcl, which the sizer writes. Only kit devices are used (nfet_01v8_lvt, pfet_01v8_lvt, res_xhigh_po, res_high_po and cap_mim_m3_1).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - g1_0 to g1_4, g2_0 to g2_4
     - digital in
     - the units' enables; the regulator runs while any of them is high
   * - vddg
     - supply out
     - the regulated gyrator rail
   * - vdd
     - supply
     - 1.2 V
   * - vss
     - ground
     -

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Notes
   * - enable
     - NOR and NAND gates of at most four inputs, then an inverter
     - on is the OR of every enable, off its complement. All enables low is the shutdown.
   * - reference current
     - beta multiplier, 8 to 64 unit nMOS, res_xhigh_po of 4.6 um
     - about 6 uA at tt 27 C. Every mirror is made of one unit device (1 um fingers, L 2 um) with m, because the kit's ss and ff corners move a 2-finger device against a 40-finger one by about 2 %.
   * - start-up and shutdown
     - xstart pulls the pMOS gate line low while the reference is dead. A weak pull-up (0.42 by 16 um) and four mirror units of the reference decide when.
     - off pulls the mirror lines to their rails, the buffer's second stage, vset and vddg to vss and the pass device's gate to vdd. Each mirror line has 1 pF of MiM to its rail.
   * - gm reference
     - two copies of INV1, a trip-point inverter, two diode loads of 32 fingers, header and footer copies in the unit's ratio of switch to inverter width
     - step resistor sized by the sizer for the gm target at ss -40 C (res_xhigh_po, 0.69 by 5.65 um per half); the step is about 25 mV at tt
   * - integrator
     - nMOS pair (L 4 um), pMOS mirror, pMOS output stage, 5 pF MiM in series with 126 kohm of res_xhigh_po from vset to the first stage's output
     - its output reaches from about 0.1 V to vdd. The resistor puts a zero near the outer loop's crossover, which damps it at ss -40 C, where the buffer's own crossover falls to 70 to 270 kHz.
   * - rail buffer
     - nMOS pair (L 1 um) with a pMOS mirror, a diode-loaded current mirror into the nMOS second stage (gain 3), pMOS current load
     - the second stage pulls the pass device's gate to vss when the loop saturates (third review R3.1)
   * - pass device and decoupling
     - pfet_01v8_lvt, 601 fingers of 10 um at L 0.35 um; 10 pF MiM on vddg
     - the pass device is sized by the sizer for the dropout budget at ss -40 C

The sizer's area estimate keeps its allowance of 10,000 um2 for the regulator's devices and adds the 10 pF of rail decoupling (six MiM units of 28.72 um). The integrator's 5 pF and the two 1 pF mirror-line capacitors are inside the allowance. The drawn regulator will replace both figures.

The reference is res_xhigh_po alone. The sizer's target ratio between corners takes res_xhigh_po with the 2.8 % share of res_high_po that cancels its slope in ngspice (Sizing the notch, The gm target), but that share is about 95 ohm per half here, less than the head resistance of the smallest res_high_po, so it is not drawn. In ngspice res_xhigh_po moves by 0.07 % from -40 C to 85 C, and the held gm below stays within 1.4 % of the target at every corner.

The bench
---------

benches/regulator.sp drives ten units of gm_unit at their trip point from the regulator: the first Gm1 unit, whose ports are held at the trip point of the first Gm2 unit so that its gm can be measured at 1 kHz, the first Gm2 unit and eight more, each with its enable inverter on vdd as in the notch. The lowest word is the first unit of each of Gm1 and Gm2, the highest word all ten. ``bin/pumgy regulator`` fills the deck, runs it, reads the waveforms and prints the figures. signoff runs it as the command of the bench reg with the regulator's netlist that signoff gives (the schematic until the regulator is laid out). The units are the committed gm_unit schematic, not the extracted unit, because a 2 us transient of ten extracted units had not finished after 10 minutes of one core. The bench copies the regulator's netlist with probes added: a source in series with the buffer's feedback input, a current source into that input, and capacitors that hold vset and the pass device's gate in AC when set to 1 F.

ngspice's operating-point search found a second solution of the loops at ff -40 C, with the rail near vdd and 3.5 times the target gm, so the bench starts the search from the design file's predicted vddg and the set point that the divider asks for there. That set point was at first worked out as a quotient of the design file's whole-number lengths and came out as 0 V. Once corrected, ``signoff sim signoff/notch.toml reg --schematic`` gave the same rail, gm and current at every corner. At each word the bench takes the operating point and the held gm, then the buffer's loop gain with vset held. Middlebrook's double injection at the feedback input gives the loop gain T from the voltage ratio Tv and the current ratio Ti, T = (Tv Ti - 1)/(Tv + Ti + 2). A loop with gain above 1 at 100 Hz is regulated and must cross unity with a phase margin of 60 degrees or more below the rail pole (the -3 dB point of the rail's impedance with vset and the pass device's gate held). A saturated loop has no crossover, and there the pass device's source-gate voltage must be 1.15 V or more and the drop of pass device, header and footer 10 mV or less (third review R3.1 and R3.4). Then a 2 mV offset is planted in the series source at the highest word (R3.2). Two transients follow, the word step from the lowest to the highest word and back, and turn-on from all-off with vdd steady. For each event vddg's peak-to-peak in the last 2 us of the 20 us after it is held to 0.1 of that in the first 2 us (R2.1), and its mean there to 2 mV of the operating point, and its peak-to-peak there to 1 mV, about 1 % of gm. The last row catches a rail that keeps ringing after a large first excursion, which the decay ratio alone can pass. The supply current 20 us after turn-on is held to 0.9 to 1.1 of the operating-point current (DR3).

Results on the schematic
------------------------

These come from ``bin/pumgy regulator -corner CORNER -dir DIR`` at each corner on the design of this commit. It runs the deck that signoff runs for the rows regulator_* of signoff/notch.toml.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27
     - tt_m40
     - tt_85
     - ss_m40
     - ss_85
     - ff_m40
     - ff_85
   * - gm target (mS)
     - 2.244
     - 2.245
     - 2.245
     - 1.952
     - 1.952
     - 2.640
     - 2.640
   * - held gm over target, both words
     - 0.989
     - 0.987
     - 0.990
     - 0.986
     - 0.990
     - 0.987
     - 0.990
   * - vddg (V)
     - 0.939
     - 1.093
     - 0.819
     - 1.190
     - 0.909
     - 0.999
     - 0.736
   * - supply current, highest word (mA)
     - 2.75
     - 2.32
     - 3.14
     - 1.99
     - 2.66
     - 2.79
     - 3.83
   * - pass device VSG, highest word (V)
     - 0.366
     - 0.512
     - 0.255
     - 0.777
     - 0.354
     - 0.402
     - 0.160
   * - phase margin, lowest word (deg)
     - 67.2
     - 72.8
     - 66.8
     - 91.8
     - 66.9
     - 68.6
     - 65.5
   * - crossover, lowest word (MHz)
     - 5.48
     - 4.37
     - 5.53
     - 0.267
     - 4.8
     - 6.12
     - 5.65
   * - rail pole, lowest word (MHz)
     - 40.7
     - 49
     - 40
     - 399
     - 33.9
     - 50.9
     - 49.6
   * - phase margin, highest word (deg)
     - 76.5
     - 79.8
     - 76.8
     - 95.9
     - 76.6
     - 76.7
     - 78.8
   * - crossover, highest word (MHz)
     - 4.02
     - 3.17
     - 3.98
     - 0.0699
     - 3.52
     - 4.63
     - 4.21
   * - gm change with 2 mV buffer offset (%)
     - -0.0013
     - -0.0017
     - -0.0011
     - -0.0021
     - -0.0011
     - -0.0016
     - -0.0012
   * - vset change with the offset (mV)
     - 2.00
     - 2.00
     - 2.00
     - 2.02
     - 2.00
     - 2.00
     - 2.02
   * - decay after the step up
     - 2e-05
     - 1e-05
     - 1e-05
     - 0.0003
     - 6e-06
     - 2e-05
     - 3e-05
   * - decay after the step down
     - 2e-06
     - 3e-06
     - 5e-07
     - 2e-05
     - 8e-07
     - 4e-06
     - 1e-07
   * - decay after turn-on
     - 3e-06
     - 4e-06
     - 3e-06
     - 0.0004
     - 4e-06
     - 4e-06
     - 2e-06
   * - ripple 20 us after the step up (mV)
     - 0.0044
     - 0.0016
     - 0.0027
     - 0.01
     - 0.0014
     - 0.0041
     - 0.0056
   * - ripple 20 us after the step down (mV)
     - 0.00027
     - 0.00027
     - 0.00011
     - 0.00027
     - 0.00016
     - 0.00067
     - 2.2e-05
   * - ripple 20 us after turn-on (mV)
     - 0.0024
     - 0.0037
     - 0.0024
     - 0.14
     - 0.0032
     - 0.0042
     - 0.0011
   * - vddg 20 us after turn-on less its operating point (mV)
     - 0.00
     - 0.00
     - 0.00
     - 0.03
     - 0.00
     - 0.00
     - 0.00
   * - supply current 20 us after turn-on over its operating point
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000

The loop regulates at every corner on the schematic, ss -40 C included. The sizer's target there is the unit's gm on a 1.19 V inner rail, which the pass device, header and footer can reach on the schematic. The replica measures a large-signal gm about 1.4 % above the small-signal one, so the loop settles a little lower, with the inner rail 12.0 mV under vdd. The pass device then sits in triode at 9.7 mV with a source-gate voltage of 0.78 V, and the loop gain at 100 Hz is 19 to 26 dB with a crossover at 70 to 270 kHz. The saturated branch is tested by tests/regulator.test, which shortens the step resistor by 8 %, so that the target is out of reach at ss -40 C. The loop is then reported as saturated, with the pass device's source-gate voltage at 1.15 V or more and the drop at 10 mV or less.

Every row is met at every corner on the schematic. The closest are the phase margin of 65.5 degrees at ff 85 C, lowest word, and the held gm, 1.0 to 1.4 % under the target, which is the replica's large-signal gm against the unit's small-signal one.

Three faults were found by these transients on the way to this design, and none of them showed in the buffer's loop-gain sweep, which holds vset. With sense loads of 8 fingers and 10 pF in the integrator, the outer loop oscillated at about 300 kHz, ±90 mV. It is now slower by a factor of two (32 fingers, which quarter the sense gain, and 5 pF). With the start-up sense mirror at one unit and a pull-up of 0.42 by 8 um, the start-up device stayed on at ff -40 C (1.4 uA beside 7.9 uA in the reference). After a word step the reference then settled into an 18 MHz limit cycle, 5 to 17 mV on vddg, that the decay ratio passed at 0.0996. Four sense units, the longer pull-up and the mirror-line capacitors remove it, and the start-up device now carries under 1e-10 A at every corner. Last, at ss -40 C, where the pass device is in triode and the buffer is slow, the outer loop rang with a period of about 10 us, and the rail still moved by 1.08 mV peak to peak 20 us after turn-on. A resistor in series with the integrator's capacitor damps it. 95 kohm and 190 kohm bring the ripple to 0.08 and 0.03 mV, 126 kohm (the one used) to 0.14 mV, and 378 kohm makes the loop ring by 30 to 70 mV at tt 27 C and ff -40 C. The outer loop's own margin is not measured by a sweep; these transients are its check.

Checks of the bench
-------------------

tests/measure.test holds the loop-gain, crossover, pole, ringing and verdict code to analytic cases. These include a damped sine just over and just under the decay limit, and each verdict limit just past both sides. tests/regulator.test checks the probe copy and the waveform readers, and then runs the bench at tt 27 C. At the lowest word the phase margin from Middlebrook's voltage injection alone, read up to 100 MHz, agrees with the double injection to within 3 degrees. The held gm at the highest word agrees with benches/gm_unit.sp, run alone with its rail at the regulator's vddg, to within 0.5 %. The planted fault startup_removed takes the start-up device out of the netlist. With it, the supply current 20 us after turn-on fell to 8e-8 of its operating point at ss -40 C, 0.0013 at tt 27 C and 0.15 at ff 85 C on the design before the start-up sense was changed. The fault is now bound to the notch's start-up row startup_current, which catches it at every corner (The notch and its benches, Start-up).

Not done yet
------------

- The regulator is not laid out, so its rows stand on the open list (notch:spec:regulator_*).
- Its mismatch is not simulated. The replica pair's trip-point mismatch adds to its 25 mV input step. With the mismatch table's 1.77 mV for a four-finger inverter at tt 27 C, scaled to 48 fingers, this is an estimated 0.7 mV, or about 3 % of gm at one sigma. That is far over the 0.46 % left to the regulator in the plan's I/Q budget. The statistical issue must size the replica and the step for it. A larger step (which makes the measured gm a large-signal one) or a larger replica are the plain levers.
- The power-up event (vdd ramping with every unit on) belongs to the notch's start-up bench.
- At turn-on the units' header gates fall together and pull vddg below vss through the headers' gate capacitance, to between -0.29 and -0.43 V at six corners and -0.07 V at ff 85 C in this bench, where the enables switch in 10 ns. The wells' junctions limit it. The pull-down on vddg in shutdown halved it, but it releases before the headers' gates have fallen. The notch's start-up bench must judge it with the real enable inverters.
