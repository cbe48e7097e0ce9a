The notch and its benches
=========================

The top cell notch joins notch_core and rail_regulator. The ten Gm enables go to both, so the regulator shuts down with the last unit, and vddg becomes an inner net. cells/notch.spice is written by ``bin/pumgy netlist`` from the design file like the other cells.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - analog
     - notch port, to the mixer output and the TIA input
   * - g1_0 to g1_4
     - digital in
     - Gm1 unit enables, active high
   * - g2_0 to g2_4
     - digital in
     - Gm2 unit enables, active high
   * - cg_0 to cg_3
     - digital in
     - Cgyr bank bits, binary weighted from cg_0
   * - vdd
     - supply
     - 1.2 V
   * - vss
     - ground
     -

Words
-----

A word is written n1 + n2 / code, or w1_1_15 in the benches' output: the first n1 units of Gm1 and the first n2 of Gm2 on, and the bank at code. A legal word has at least one unit in each of Gm1 and Gm2 (third review R3.5), so this design has 5 x 5 x 16 = 400 of them, and all enables low is all-off. The list comes from lib/pumgy/words.tcl, which the sizer's evaluation and the benches use and the control step will use for the decoder.

Benches
-------

Each bench is run by signoff as a command, ``tclsh bin/pumgy notch BENCH``, on the notch's netlist with every cell under it, at all seven corners. Outside signoff, ``bin/pumgy notch BENCH -corner CORNER -dir DIR`` runs it on the committed netlists.

.. list-table::
   :header-rows: 1

   * - Bench
     - Words
     - Figures
   * - tune
     - every legal word
     - f_low_mhz, f_high_mhz, step_max_pct
   * - rgyr
     - the 16 Cgyr words at full Gm and the 24 other Gm words at code 0
     - rgyr_max_ohm (full Gm only), rgyr_min_ohm
   * - supply
     - full Gm
     - idd_full_ma, vddg_full_v
   * - depth
     - the 16 Cgyr words at full Gm
     - depth_db, the least over the words

The port is driven by 1 A differentially, with 1 Gohm from each pin to ground for DC, so v(inp) - v(inn) is Z. For each word the bench sweeps a bracket from a third to three times the eq. (3) notch, taken with the design's gm target at the corner and the sizer's capacitance at G and Cnotch, at 50 points a decade. The notch is the first rising zero of Im Z, found by linear interpolation, and Re Z is read there. The run fails if Im Z is not negative at the lower edge, if the crossing lies within one step of either edge, or if no crossing is found. On the 40 rgyr words at tt_27 the interpolated figures differed from a second sweep of 21 points over the step that holds the crossing by at most 4e-5 in frequency and 7e-4 in Re Z, so the second sweep was dropped. The step figure is the largest ratio between neighbouring notches of every legal word inside 25 to 80 MHz, as the sizer takes it. The row's wording ends with "at full Gm", but the full-Gm words alone reach down only to 79 MHz at tt_27 (w5_5_15) and cannot cover the range. The bench therefore takes every legal word, as the sizer does.

All words of a corner run in one ngspice process, and each word's sweep starts with a new operating point, which is most of the cost. The bench first finds the operating point at full Gm, starting from the design's predicted rail and set point as the regulator's bench does, and then starts every word from that point's node voltages (``.nodeset``). Each word, the 1 plus 1 words included, then converges directly, and 40 words at tt_27 took 5.0 s. Started from the predicted rail and set point alone, the same 40 words took 24.6 s, and with a node set on the rail alone every operating point fell back to gmin stepping, about 0.75 s a word. A corner of the tune bench takes about a minute. tests/notch.test (notch-6.4) holds two words at ff_m40, where the regulator has a second operating point in ngspice's search, started both ways to 1e-4.

The depth bench loads each pin with the TIA model of the front-end paper's Fig. 6 (benches/tia_model.sp) and drives the TIA inputs with the same 1 A. For each word it first finds the notch with the port bench, then sets the TIA's first-stage load co1 so that the peak of the TIA model's input impedance lies on the notch (the paper's Section II-B tunes the peak with co1 or co2). The peak is found from the model's node equations in lib/pumgy/notch.tcl, which agree with ngspice AC within 1e-4. Eq. (14) is not used, because with co1 changed its peak is 6 % off the model's at 104 MHz and eq. (17) reads the peak impedance 3.7 times low. The depth is the TIA's output with the notch all-off over that with the word on, in dB.

Results on the schematic
------------------------

From the sign-off run of ``make check`` on a clean clone of 1ff2773 (the benches' items ROW/schematic). Earlier runs of ``signoff sim signoff/notch.toml BENCH --schematic`` gave the same figures for tune, rgyr and supply. The lowest notch is at w1_1_15 and the highest at w5_5_0 at every corner, the worst Re Z at full Gm at w5_5_15, the least Re Z at w5_5_0, and the least depth at w5_5_15.

.. list-table::
   :header-rows: 1

   * - Corner
     - f_low (MHz)
     - f_high (MHz)
     - step (%)
     - rgyr_max (ohm)
     - rgyr_min (ohm)
     - idd (mA)
     - vddg (V)
     - depth (dB)
   * - tt_27
     - 17.76
     - 103.98
     - 2.26
     - 8.09
     - 3.99
     - 2.75
     - 0.939
     - 28.7
   * - tt_m40
     - 17.93
     - 107.19
     - 2.32
     - 6.34
     - 3.04
     - 2.32
     - 1.093
     - 30.7
   * - tt_85
     - 17.41
     - 100.95
     - 2.03
     - 11.58
     - 6.55
     - 3.14
     - 0.819
     - 25.6
   * - ss_m40
     - 14.37
     - 89.71
     - 2.16
     - 7.13
     - 3.49
     - 1.99
     - 1.190
     - 30.5
   * - ss_85
     - 14.11
     - 85.09
     - 2.13
     - 11.02
     - 5.69
     - 2.66
     - 0.909
     - 26.8
   * - ff_m40
     - 22.94
     - 130.75
     - 3.02
     - 5.24
     - 2.27
     - 2.79
     - 0.999
     - 31.5
   * - ff_85
     - 21.93
     - 122.14
     - 4.06
     - 15.96
     - 10.78
     - 3.83
     - 0.736
     - 22.1
   * - limit
     - at most 25
     - at least 80
     - at most 5 (stretch)
     - at most 25
     - at least 1
     - at most 15
     -
     - at least 20 (stretch)

Every binding row of these benches is met on the schematic at every corner. The tightest are tune_low at ff_m40 (22.9 MHz against 25 MHz) and tune_high at ss_85 (85.1 against 80 MHz), each with the sizer's 8 % frequency margin less about 1 %. The rows stay open in signoff/pending until the notch is laid out and extracted. The sizer's predictions beside these figures are in Sizing the notch, The notch against the sizer.

Checks
------

tests/notch.test and tests/regulator.test hold the benches' own figures to other methods at tt_27:

- The bench's notch and Re Z of w1_1_15 and w5_5_0 against eqs. (3) and (2) in their full form, with gm and go from an operating point of one unit at the bench's rail (benches/gm_unit_free_trip.sp and gm_unit_op.sp) and the sizer's capacitance at P and G. The notch must agree within 1 % (0.13 % and 0.40 % on this design). The equations leave out the units' gate-drain coupling, which takes Re Z down as the notch rises, to about a quarter of theirs at w5_5_0, so Re Z is held at w1_1_15 only, where the equations must read it 0 to 30 % high (15.5 %).
- The depth of w5_5_0 against a hand figure, 20 log10 \|R + 2 Zif\| / R with R the bench's Re Z and Zif one TIA model's input impedance at the notch, within 3 dB (33.6 dB against 35.1 dB; the hand figure leaves out the current that the all-off notch still draws).
- The supply bench's current and rail at full Gm against the regulator's own bench at its highest word, which holds the same regulator and units with the units' ports at their trip point, within 1 % and 1 mV.
- The bracket's verdict one step inside and outside either edge, the worst picks with unequal values in both orders, a word missing from the results, the operating-point reader on a garbled line and a dump without the rail, and the TIA load against ngspice AC.

The step figure is checked in tests/measure.test on lists with unequal steps in both orders, frequencies just inside and outside the range, and garbled input, and the word list in tests/words.test, where results with one word missing fail.

Faults
------

The fault gm2_half_length sets the inverters of the five Gm2 units to half length. pfet_01v8_lvt has no model under 0.35 um, so the patch (tests/faults/gm2_half_length.patch) takes their nMOS from 0.5 to 0.25 um and their pMOS to 0.35 um only, a reduced plant. The rgyr bench does not catch it, because it does not give a value at all. Each unit's common-mode gain is about -0.9 on its own loads, so the gyrator's two units make a common-mode loop with a gain of 0.75 to 0.83 that multiplies any offset between the trip points of Gm1 and Gm2 about five times. The shortened Gm2 units trip 49 to 60 mV above Gm1's (562 against 507 mV at tt_27), and the common mode latches with G near 0.23 V and P near 0.72 V at tt_27. No word then has a notch in its bracket, and the bench ends in an ngspice error at every corner. signoff counts that as no catch, so the fault stays open in signoff/pending. The same patch, planted again as gm2_half_length_supply, fails the supply row at four corners (24 to 42 mA at tt_27, tt_m40 and ss_m40, 17.9 mA at ss_85), and signoff counts that as caught. At ff_m40 the patched operating point came out with vddg at 1.52 V and a negative supply current after gmin stepping, which looks like a spurious solution of the patched circuit.

The same loop gain bears on the mismatch rows, where the random offset between the units' trip points is multiplied in the same way. These figures come from the /tmp runs of the patched schematic made for the fault, not from a test.

Not done
--------

- The rows run on the schematic only. The notch is not laid out, so nothing here includes wiring.
- The depth is taken with the TIA's peak tuned by co1 only, as one of the paper's two ways. With co2 the TIA's peak impedance, and so the depth, would differ.
- The depth's off state is the notch all-off, which still presents Cnotch in series with the idle nodes to the port.
