Rail regulator
==============

rail_regulator makes the gyrator rail vddg from vdd for every gm_unit of the notch. In an I/Q pair the I copy's regulator (follow low, the leader) makes the rail for both cores, and the Q copy's (follow high, the follower) is shut down with its pass device off and its rail pull-down released (The notch and its benches). Two loops set the rail. The inner loop is a rail buffer: a two-stage amplifier compares 0.75 vddg (a res_high_po divider) with the set point vset and drives the gate of a pMOS pass device, whose gate node is the loop's dominant pole. The outer loop sets vset from a gm reference: a replica of the unit's input inverter pair on vddg, behind copies of the unit's header and footer, is driven with a small differential step made by a reference current in a res_xhigh_po resistor, and its output current difference is compared with a fixed multiple of the same current. A two-stage Miller integrator moves vset until the two agree. The replica's gm is then 2 k / R, with k the ratio of the injected current to the step current (40) and R the step resistor from end to end, and it does not depend on the reference current. Because the replica runs on vddg, the outer loop also removes the buffer's offset from the units' gm.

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
     - the units' enables. With follow low the regulator runs while any of them is high
   * - follow
     - digital in, static
     - low: the regulator leads and makes vddg. High: it is shut down whatever the word, with its pass device off and its pull-down on vddg released
   * - vddg
     - supply out
     - the regulated gyrator rail. A follower's pin takes the leader's rail through the strap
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
     - any is the OR of every enable.
   * - leader
     - an inverter of follow (lead), a NAND of any and lead (off), an inverter of off (on), a NOR of any and follow (drain), all of logic devices at L 0.35 um
     - on is high while any is high and follow is low, and off is its complement. drain is high only while every unit is off and follow is low. With follow high the regulator is shut down whatever the word.
   * - reference current
     - beta multiplier, 8 to 64 unit nMOS, res_xhigh_po of 4.6 um
     - about 6 uA at tt 27 C. Every mirror is made of one unit device (1 um fingers, L 2 um) with m, because the kit's ss and ff corners move a 2-finger device against a 40-finger one by about 2 %.
   * - start-up and shutdown
     - xstart pulls the pMOS gate line low while the reference is dead. A weak pull-up (0.42 by 16 um) and four mirror units of the reference decide when. The rail switch xrail (nMOS, 4 fingers of 5 um) has drain as its gate.
     - off pulls the mirror lines to their rails, the buffer's second stage and vset to vss and the pass device's gate to vdd. Each mirror line has 1 pF of MiM to its rail. xrail pulls vddg to vss only in a leader with every unit off, so a follower leaves the shared rail alone.
   * - gm reference
     - two copies of INV1, a trip-point inverter, two diode loads of 32 fingers, header and footer copies in the unit's ratio of switch to inverter width
     - step resistor sized by the sizer for the gm target at ss -40 C (res_xhigh_po, 0.69 by 5.65 um per half); the step is about 25 mV at tt
   * - integrator
     - nMOS pair (L 4 um), pMOS mirror, pMOS output stage, 5 pF MiM in series with 126 kohm of res_xhigh_po from vset to the first stage's output
     - its output reaches from about 0.1 V to vdd. The resistor puts a zero near the outer loop's crossover, which damps it at ss -40 C, where the buffer's own crossover falls to 43 to 101 kHz (21 to 78 kHz with the pair).
   * - rail buffer
     - nMOS pair (L 1 um) with a pMOS mirror, a diode-loaded current mirror into the nMOS second stage (gain 3), pMOS current load
     - the second stage pulls the pass device's gate to vss when the loop saturates (third review R3.1)
   * - pass device and decoupling
     - pfet_01v8_lvt, 1826 fingers of 10 um at L 0.5 um; 10 pF MiM on vddg
     - sized by the sizer for the two cores of a pair at full Gm, for the dropout budget at ss -40 C

The pass device's length is set by its leakage. At L 0.35 um the pass device of two cores (1202 fingers) leaked about 0.75 mA at ff 85 C with its gate at vdd, about as much as the lowest word draws. After turn-on at that word the rail sat on the leakage for 16 us and still moved by 3.3 mV peak to peak 20 us after the event. At L 0.5 um it takes 1826 fingers and leaks about 0.11 mA at ff 85 C (Sizing the notch, The pass device and the strap). The buffer's output stage was kept at 3 nMOS and 3 pMOS mirror units. Doubled to 6 and 6 with the 1202-finger pass device, it took the phase margin at the lowest word under 60 degrees for one copy (49 to 59 degrees at ff 85 C, ff -40 C and tt 27 C), in runs in /tmp that are not a test.

The sizer's area estimate keeps its allowance of 10,000 um2 for the regulator's devices and adds the 10 pF of rail decoupling (six MiM units of 28.72 um). The integrator's 5 pF and the two 1 pF mirror-line capacitors are inside the allowance. The allowance does not cover the pass device of two cores, whose fingers alone span about 14,400 um2 (Sizing the notch, The pass device and the strap). The drawn regulator will replace both figures.

The reference is res_xhigh_po alone. The sizer's target ratio between corners takes res_xhigh_po with the 2.8 % share of res_high_po that cancels its slope in ngspice (Sizing the notch, The gm target), but that share is about 95 ohm per half here, less than the head resistance of the smallest res_high_po, so it is not drawn. In ngspice res_xhigh_po moves by 0.07 % from -40 C to 85 C, and the held gm below stays within 1.4 % of the target at every corner.

The bench
---------

benches/regulator.sp drives ten units of gm_unit at their trip point from the regulator: the first Gm1 unit, whose ports are held at the trip point of the first Gm2 unit so that its gm can be measured at 1 kHz, the first Gm2 unit and eight more, each with its enable inverter on vdd as in the notch. The lowest word is the first unit of each of Gm1 and Gm2, the highest word all ten. ``bin/pumgy regulator`` fills the deck, runs it, reads the waveforms and prints the figures. signoff runs it as the command of the bench reg, with the regulator's netlist that signoff gives (the schematic until the regulator is laid out). The units are the committed gm_unit schematic, not the extracted unit, because a 2 us transient of ten extracted units had not finished after 10 minutes of one core. The bench copies the regulator's netlist with probes added: a source in series with the buffer's feedback input, a current source into that input, and capacitors that hold vset and the pass device's gate in AC when set to 1 F.

The pair variant (``bin/pumgy regulator -copies 2``, the bench reg_pair) adds a second rail_regulator with follow on vdd, so shut down, with ten more units on its rail vddgq. They take the leader's enables, and each has its ports at its own trip point. vddgq is joined to the leader's vddg by the strap, one square of met5 (50 by 50 um) in the kit's sky130_fd_pr__res_generic_m5. The measured unit and every probe stay on the leader. The pair prints the same figures as one copy, most of which signoff keeps as the rows regulator_pair_*, and two more, strap_lo_mv and strap_hi_mv, the leader's vddg less the follower's at each word's operating point (row regulator_pair_strap_hi, at most 0.3 mV).

ngspice's operating-point search found a second solution of the loops at ff -40 C, with the rail near vdd and 3.5 times the target gm, so the bench starts the search from the design file's predicted vddg and the set point that the divider asks for there. That set point was at first worked out as a quotient of the design file's whole-number lengths and came out as 0 V. Once corrected, ``signoff sim signoff/notch.toml reg --schematic`` gave the same rail, gm and current at every corner. At each word the bench takes the operating point and the held gm, then the buffer's loop gain with vset held. Middlebrook's double injection at the feedback input gives the loop gain T from the voltage ratio Tv and the current ratio Ti, T = (Tv Ti - 1)/(Tv + Ti + 2). A loop with gain above 1 at 100 Hz is regulated and must cross unity with a phase margin of 60 degrees or more below the rail pole (the -3 dB point of the rail's impedance with vset and the pass device's gate held). A saturated loop has no crossover, and there the pass device's source-gate voltage must be 1.15 V or more and the drop of pass device, header and footer 10 mV or less (third review R3.1 and R3.4). Then a 2 mV offset is planted in the series source at the highest word (R3.2). Two transients follow, the word step from the lowest to the highest word and back, and turn-on from all-off with vdd steady. For each event vddg's peak-to-peak in the last 2 us of the 20 us after it is held to 0.1 of that in the first 2 us (R2.1), and its mean there to 2 mV of the operating point, and its peak-to-peak there to 1 mV, about 1 % of gm. The last row catches a rail that keeps ringing after a large first excursion, which the decay ratio alone can pass. The supply current 20 us after turn-on is held to 0.9 to 1.1 of the operating-point current (DR3).

The deck sets ``.options klu``. With ngspice's default solver the operating point for turn-on from all-off overflowed in a poly resistor model during gmin stepping at ff -40 C.

Results on the schematic
------------------------

These come from the sign-off run ``signoff run signoff/notch.toml`` on the design of this change, benches reg (one copy) and reg_pair (the pair), on the regulator's schematic. One copy:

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
   * - supply current, lowest word (mA)
     - 0.773
     - 0.655
     - 0.879
     - 0.561
     - 0.747
     - 0.786
     - 1.069
   * - supply current, highest word (mA)
     - 2.75
     - 2.32
     - 3.14
     - 1.99
     - 2.66
     - 2.79
     - 3.83
   * - pass device VSG, lowest word (V)
     - 0.330
     - 0.485
     - 0.210
     - 0.654
     - 0.299
     - 0.390
     - 0.123
   * - pass device VSG, highest word (V)
     - 0.405
     - 0.551
     - 0.293
     - 0.747
     - 0.380
     - 0.457
     - 0.210
   * - phase margin, lowest word (deg)
     - 82.7
     - 84.6
     - 83.0
     - 91.8
     - 82.7
     - 83.4
     - 84.4
   * - crossover, lowest word (MHz)
     - 1.66
     - 1.32
     - 1.67
     - 0.101
     - 1.44
     - 1.83
     - 1.83
   * - rail pole, lowest word (MHz)
     - 33.1
     - 38.1
     - 33.0
     - 277
     - 27.6
     - 41.3
     - 41.2
   * - phase margin, highest word (deg)
     - 85.6
     - 86.6
     - 85.8
     - 93.4
     - 85.7
     - 85.7
     - 86.8
   * - crossover, highest word (MHz)
     - 1.32
     - 1.09
     - 1.29
     - 0.0434
     - 1.14
     - 1.54
     - 1.39
   * - rail pole, highest word (MHz)
     - 134
     - 152
     - 140
     - 900
     - 116
     - 159
     - 177
   * - gm change with 2 mV buffer offset (%)
     - -0.0013
     - -0.0017
     - -0.0010
     - -0.0020
     - -0.0010
     - -0.0016
     - -0.0012
   * - vset change with the offset (mV)
     - 2.00
     - 2.00
     - 2.00
     - 2.01
     - 2.00
     - 2.00
     - 2.02
   * - decay after the step up
     - 6e-6
     - 2e-5
     - 4e-5
     - 0.003
     - 3e-5
     - 1e-5
     - 2e-5
   * - decay after the step down
     - 2e-7
     - 2e-6
     - 1e-7
     - 7e-5
     - 9e-7
     - 2e-6
     - 4e-7
   * - decay after turn-on
     - 1e-6
     - 1e-5
     - 3e-6
     - 0.001
     - 3e-6
     - 2e-5
     - 3e-6
   * - ripple 20 us after the step up (mV)
     - 0.00098
     - 0.0036
     - 0.0084
     - 0.12
     - 0.0053
     - 0.0022
     - 0.004
   * - ripple 20 us after the step down (mV)
     - 4.3e-5
     - 0.00023
     - 2.7e-5
     - 0.00073
     - 0.00019
     - 0.00027
     - 0.00011
   * - ripple 20 us after turn-on (mV)
     - 0.0012
     - 0.0071
     - 0.0026
     - 0.54
     - 0.0028
     - 0.013
     - 0.0022
   * - vddg 20 us after the step up less its operating point (mV)
     - -4.9e-5
     - -8.6e-6
     - 1.6e-5
     - 0.027
     - 1.9e-5
     - -2.7e-5
     - 4.5e-5
   * - vddg 20 us after the step down less its operating point (mV)
     - 3.3e-5
     - 0.00025
     - -4.5e-5
     - 0.00011
     - 2.5e-5
     - 2.2e-5
     - -1.4e-5
   * - vddg 20 us after turn-on less its operating point (mV)
     - -5.3e-5
     - -0.0022
     - 6.4e-5
     - 0.15
     - -0.00075
     - 0.0036
     - 4.8e-5
   * - supply current 20 us after turn-on over its operating point
     - 1.000
     - 1.000
     - 1.000
     - 1.001
     - 1.000
     - 1.000
     - 1.000

The pair, with the leader's figures and the strap's drop. The source-gate voltages come from ``bin/pumgy regulator -copies 2`` at each corner on the same design, because signoff keeps no row for them. Its other figures equal the sign-off run's.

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
   * - held gm over target, both words
     - 0.989
     - 0.987
     - 0.990
     - 0.986
     - 0.990
     - 0.987
     - 0.990
   * - leader's vddg (V)
     - 0.939
     - 1.093
     - 0.819
     - 1.190
     - 0.909
     - 0.999
     - 0.736
   * - supply current, lowest word (mA)
     - 1.280
     - 1.086
     - 1.454
     - 0.932
     - 1.236
     - 1.302
     - 1.772
   * - supply current, highest word (mA)
     - 5.24
     - 4.42
     - 5.97
     - 3.78
     - 5.06
     - 5.31
     - 7.29
   * - pass device VSG, lowest word (V)
     - 0.359
     - 0.511
     - 0.241
     - 0.688
     - 0.331
     - 0.417
     - 0.152
   * - pass device VSG, highest word (V)
     - 0.447
     - 0.586
     - 0.339
     - 0.817
     - 0.425
     - 0.493
     - 0.258
   * - phase margin, lowest word (deg)
     - 82.9
     - 84.7
     - 83.2
     - 92.2
     - 82.8
     - 83.4
     - 85.0
   * - crossover, lowest word (MHz)
     - 1.54
     - 1.26
     - 1.52
     - 0.0784
     - 1.34
     - 1.75
     - 1.59
   * - rail pole, lowest word (MHz)
     - 28.0
     - 32.5
     - 27.7
     - 245
     - 23.2
     - 35.0
     - 34.2
   * - phase margin, highest word (deg)
     - 86.4
     - 87.2
     - 86.6
     - 95.4
     - 86.4
     - 86.4
     - 87.4
   * - crossover, highest word (MHz)
     - 1.11
     - 0.902
     - 1.07
     - 0.0213
     - 0.958
     - 1.30
     - 1.11
   * - rail pole, highest word (MHz)
     - 127
     - 147
     - 132
     - 941
     - 109
     - 149
     - 166
   * - gm change with 2 mV buffer offset (%)
     - -0.0013
     - -0.0017
     - -0.0011
     - -0.0025
     - -0.0011
     - -0.0016
     - -0.0012
   * - decay after the step up
     - 7e-6
     - 2e-5
     - 3e-5
     - 0.02
     - 2e-5
     - 7e-6
     - 4e-5
   * - decay after the step down
     - 1e-6
     - 2e-6
     - 7e-7
     - 6e-4
     - 4e-7
     - 6e-7
     - 4e-7
   * - decay after turn-on
     - 2e-7
     - 1e-5
     - 9e-7
     - 0.001
     - 3e-6
     - 2e-5
     - 2e-6
   * - ripple 20 us after the step up (mV)
     - 0.0013
     - 0.004
     - 0.0069
     - 0.64
     - 0.0046
     - 0.0014
     - 0.008
   * - ripple 20 us after the step down (mV)
     - 0.00023
     - 0.00026
     - 0.0002
     - 0.0031
     - 8.6e-5
     - 0.00011
     - 0.00013
   * - ripple 20 us after turn-on (mV)
     - 0.00011
     - 0.0041
     - 0.00075
     - 0.50
     - 0.0024
     - 0.0093
     - 0.0012
   * - vddg 20 us after the step up less its operating point (mV)
     - 9.2e-6
     - -0.00015
     - -4.6e-5
     - 0.021
     - -3.2e-5
     - 4.2e-5
     - 2.9e-5
   * - vddg 20 us after the step down less its operating point (mV)
     - 1.7e-5
     - 0.00014
     - 4.6e-5
     - 0.0044
     - -2.8e-5
     - 2.2e-5
     - -7e-6
   * - vddg 20 us after turn-on less its operating point (mV)
     - -0.00018
     - -0.0022
     - -5.3e-5
     - 1.35
     - -0.00079
     - 0.0044
     - 2.3e-5
   * - supply current 20 us after turn-on over its operating point
     - 1.000
     - 1.000
     - 1.000
     - 1.014
     - 1.000
     - 1.000
     - 1.000
   * - strap drop, lowest word (mV)
     - 0.0139
     - 0.0090
     - 0.0185
     - 0.0090
     - 0.0188
     - 0.0086
     - 0.0157
   * - strap drop, highest word (mV)
     - 0.0684
     - 0.0440
     - 0.0932
     - 0.0440
     - 0.0927
     - 0.0421
     - 0.0883

The loop regulates at every corner on the schematic, ss -40 C included, for one copy and for the pair. The sizer's target there is the unit's gm on a 1.19 V inner rail, which the pass device, header and footer can reach on the schematic. The replica measures a large-signal gm about 1.4 % above the small-signal one, so the loop settles a little lower, with the inner rail 12.0 mV under vdd. The pass device then sits in triode with a source-gate voltage of 0.65 V at the lowest word and 0.75 V at the highest (0.69 and 0.82 V for the pair). The loop gain at 100 Hz is 24 to 28 dB with a crossover at 43 to 101 kHz, and 20 to 27 dB with 21 to 78 kHz for the pair. The saturated branch is tested by tests/regulator.test, which shortens the step resistor by 8 %, so that the target is out of reach at ss -40 C. The loop is then reported as saturated, with the pass device's source-gate voltage at 1.15 V or more and the drop at 10 mV or less.

Every row is met at every corner on the schematic, for one copy and for the pair. The closest are at ss -40 C, where the outer loop rings. After the pair's word step up the leader's vddg still moves by 0.64 mV peak to peak 20 us later, and after the pair's turn-on it moves by 0.50 mV and lies 1.35 mV from its operating point (limits 1 mV and 2 mV). After one copy's turn-on it moves by 0.54 mV. The held gm stays 1.0 to 1.4 % under the target, which is the replica's large-signal gm against the unit's small-signal one. The phase margin is 82.7 degrees or more, and the strap drops at most 0.093 mV (tt 85 C) against its 0.3 mV row.

Three faults were found by these transients on the way to this design, and none of them showed in the buffer's loop-gain sweep, which holds vset. With sense loads of 8 fingers and 10 pF in the integrator, the outer loop oscillated at about 300 kHz, ±90 mV. It is now slower by a factor of two (32 fingers, which quarter the sense gain, and 5 pF). With the start-up sense mirror at one unit and a pull-up of 0.42 by 8 um, the start-up device stayed on at ff -40 C (1.4 uA beside 7.9 uA in the reference). After a word step the reference then settled into an 18 MHz limit cycle, 5 to 17 mV on vddg, that the decay ratio passed at 0.0996. Four sense units, the longer pull-up and the mirror-line capacitors remove it, and the start-up device now carries under 1e-10 A at every corner. Last, at ss -40 C, where the pass device is in triode and the buffer is slow, the outer loop rang with a period of about 10 us, and the rail still moved by 1.08 mV peak to peak 20 us after turn-on. A resistor in series with the integrator's capacitor damps it. On the design with one core's pass device (601 fingers at L 0.35 um), 95 kohm and 190 kohm brought the ripple to 0.08 and 0.03 mV, 126 kohm (the one used) to 0.14 mV, and 378 kohm made the loop ring by 30 to 70 mV at tt 27 C and ff -40 C. The 126 kohm resistor was kept for the pass device of two cores, with which the ripple 20 us after turn-on at ss -40 C is 0.54 mV for one copy and 0.50 mV for the pair. The outer loop's own margin is not measured by a sweep. These transients are its check.

Checks of the bench
-------------------

tests/measure.test holds the loop-gain, crossover, pole, ringing and verdict code to analytic cases. These include a damped sine just over and just under the decay limit, and each verdict limit just past both sides.

tests/regulator.test checks the probe copy and the waveform readers, which refuse a row with a column missing or one too many (regulator-2.2 and 2.7). The bench and the command both refuse three copies (regulator-1.8 and 1.9). regulator-2.8 takes the ripple figures from synthetic waveforms in which each rail has its own late peak-to-peak, so that a lost or doubled factor of 1e3 or two swapped figures show. The rows' limit is 1 mV, which a figure 1000 times too small would always meet. The planted fault turnon_ripple_scale (tests/faults/turnon_ripple_scale.patch) drops the factor from the turn-on ripple, and signoff runs regulator-2.8 with the patch applied. The test caught it in the sign-off run. regulator-1.7 checks that the patch still applies to the committed source and changes that line alone.

The test then runs the bench at tt 27 C. At the lowest word the phase margin from Middlebrook's voltage injection alone, read up to 100 MHz, agrees with the double injection to within 3 degrees. The held gm at the highest word agrees with benches/gm_unit.sp, run alone with its rail at the regulator's vddg, to within 0.5 %. The planted fault startup_removed takes the start-up device out of the netlist. With it, the supply current 20 us after turn-on fell to 8e-8 of its operating point at ss -40 C, 0.0013 at tt 27 C and 0.15 at ff 85 C on the design before the start-up sense was changed. The fault is now bound to the notch's start-up row startup_current, which catches it at every corner (The notch and its benches, Start-up).

The pair is run at tt 27 C as well. The leader's held gm at the highest word equals one copy's within 0.2 % (regulator-5.1). The pair's supply current at the highest word must be twice one copy's less one regulator's own current, within 0.01 of one copy's (1.903 against 1.899 times one copy's, regulator-5.2), because the follower's regulator is shut down. The pair's deck must hold one follower with follow on vdd, ten units on vddgq and one strap from vddg to vddgq (regulator-5.3). The strap's drop at the highest word must equal the follower's current, the pair's supply less one copy's, times 27.5 mohm within 3 % (0.0684 against 0.0683 mV, regulator-5.4).

Not done yet
------------

- The regulator is not laid out, so its rows stand on the open list (notch:spec:regulator_*).
- Its mismatch is now simulated inside the mismatch bench, where one copy's notch spreads by 6.6 to 9.6 % at one sigma (The notch and its benches, Mismatch). On the shared rail it moves both copies of a pair together, so the I/Q row is met, but it sets where each word's notch lies on a given die. The replica pair's trip-point mismatch adds to its 25 mV input step, and a larger step (which makes the measured gm a large-signal one) or a larger replica are the plain levers. A device budget on the design with a regulator per copy gave 7.5 % per copy at tt 27 C, with no group of devices dominant, and resizing was estimated to reach about 1.4 %. That budget came from runs in /tmp, not from a test. The planned row regulator_gm_spread (at most 5 % at 3 sigma) will hold the spread.
- The second operating point, with the rail near vdd, still exists. With ngspice's default solver the notch's benches fell into it at tt 27 C (vddg 1.19 V, 21 mA) once the pass device was sized for two cores. The benches avoid it by their start point and KLU, and the notch's benches fail on it by their guard. Removing it from the circuit is the next step.
- The power-up event (vdd ramping with every unit on) belongs to the notch's start-up bench.
- At turn-on the units' header gates fall together and pull vddg below vss through the headers' gate capacitance. In runs of this bench on the design of this change, with the enables switching in 10 ns, vddg fell to between -0.43 and -0.55 V at six corners and to -0.31 V at ff 85 C for one copy, and to -0.41 to -0.53 V and -0.27 V for the pair. The wells' junctions limit it. The pull-down on vddg in shutdown halved it, but it releases before the headers' gates have fallen. The notch's start-up bench reports it with the notch's own enable inverters (-0.35 to -0.49 V at six corners and -0.24 V at ff 85 C for one copy at full Gm) with no limit.
