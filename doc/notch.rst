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

Each bench is run by signoff as a command, ``tclsh bin/pumgy notch BENCH``, on the notch's netlist with every cell under it, at all seven corners, and the mismatch bench once per sample. Outside signoff, ``bin/pumgy notch BENCH -corner CORNER -dir DIR`` runs it on the committed netlists.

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
   * - mismatch
     - w5_5_8 and w1_1_0, two copies
     - iq_spread_pct, dm_to_cm_pct, passive_ohm, per sample
   * - settling (ring)
     - w5_5_0 and w1_1_15
     - decay_ratio, the rail after a word step
   * - startup
     - w5_5_0 and w1_1_0
     - vdiff_mv, idd_ratio, the rail after turn-on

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

Mismatch
--------

The mismatch bench (``tclsh bin/pumgy notch mismatch``, lib/pumgy/mismatch.tcl) holds two copies of the notch, I and Q, each with its own regulator (third review R3.2), under one sample of the kit's mismatch. signoff runs it once per sample, 40 fixed seeds at each of the seven corners, and the rows iq_spread, dm_to_cm and passive_mismatch share those 280 runs (design review DR10). Outside signoff ``-seed N`` sets the sample.

Each port is driven by 1 V differentially at 0 V common mode, so the sources' currents give both the port's impedance, Z = 2 / (ip - in), and the common-mode current. At full Gm and the middle Cgyr word (w5_5_8) the bench finds each copy's notch in the same bracket as the port benches and reports the I/Q difference, 100 (fI - fQ) / mean, and the I copy's conversion |ip + in| / |ip - in| there, in percent. The Q copy's conversion is printed as well (stretch row dm_to_cm_q), so that each sample gives the row one copy. The same run then steps to the lowest word with the smallest Cgyr word (w1_1_0) and reports the lesser Re Z of the two copies (project row passive_mismatch, at least 1 ohm in every sample). Both copies start from the node voltages of one notch without mismatch, found from the predicted rail. Started from the rail alone, one copy's regulator fell into its second operating point with the rail near vdd (one sample of 40 at ss_85), and in four more samples the search overflowed in the kit's resistor model and needed true gmin stepping. A sample takes 5 to 9 s of one core on an idle machine (5.1 s at tt_27, 9.2 s at ss_m40).

In the sign-off run of ``make check`` on a clean clone of d92fb50 (40 samples per corner, on the schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - iq_spread, 3-sigma points (%)
     - one copy's notch, sigma / mean (%)
     - dm_to_cm, mean + 3 sigma (%)
     - dm_to_cm of Q (%)
     - passive_mismatch, least (ohm)
   * - tt_27
     - -25.2, +27.7
     - 5.7
     - 0.87
     - 0.75
     - 26.6
   * - tt_m40
     - -29.9, +33.1
     - 6.8
     - 1.07
     - 0.92
     - 16.2
   * - tt_85
     - -22.5, +24.7
     - 5.0
     - 0.74
     - 0.63
     - 46.7
   * - ss_m40
     - -25.3, +29.8
     - 6.1
     - 1.14
     - 1.01
     - 14.4
   * - ss_85
     - -23.3, +25.7
     - 5.2
     - 0.78
     - 0.69
     - 35.2
   * - ff_m40
     - -28.2, +31.0
     - 6.3
     - 1.02
     - 0.87
     - 16.9
   * - ff_85
     - -22.1, +24.1
     - 4.9
     - 0.74
     - 0.63
     - 85.7
   * - limit
     - -3, +3
     -
     - at most 1
     - (stretch)
     - at least 1

iq_spread misses by about ten times at every corner. The same two notch cores on one ideal rail without regulators gave an I/Q sigma of 0.36 % over 10 samples at tt_27, so the regulators' gm reference sets the spread. A device budget of that reference (planted offsets of 1 mV at each device's gate, or 1 % on each resistor, times the kit's sigma for its area, at tt_27 and ss_m40) gives 7.5 % per copy at tt_27, and 60 samples of the regulator's own bench gave 8.0 %. No group dominates: the step mirrors xia and xib, the injection mirrors, the replica pair, the integrator's loads and pair and the sense loads each give 2.3 to 3.3 %. The replica's 25 mV step leaves an offset budget of about 0.1 mV at its input for 0.4 % of gm, and resizing (a 50 mV step, four replica and sense copies a side, larger integrator, trip diode and step devices) is estimated to reach about 1.4 % per copy. A regulator shared by the I and Q cores, which the plan's one regulator per copy rules out (third review R3.2), or a trim would be needed to meet the row. These budget figures come from runs in /tmp, not from a test. The same analysis found that ngspice does not apply ``m`` to the kit's mismatch, which divides by the square root of ``mult``. The netlist writer now writes ``mult`` beside ``m``, as the kit's xschem symbols do, and the injection mirrors' share fell from 2.2 % to about 0.4 %.

dm_to_cm misses at the three -40 C corners, by up to 14 %. tests/conversion.test holds one sample's conversion (seed 1, tt_27, 0.276 %) against a hand figure from the sample's own inverters. The plan's figure from Gm2's imbalance alone reads 0.094 %, a third of the bench's, and stays in as a listed miss. A common-mode current at P reaches the port with a share of 0.66, not the plan's 40 %, and Gm1's imbalance and its loads' at G, which see the larger swing, each add about twice Gm2's share. The hand figure with every inverter's gm and gds imbalance through the two-node common-mode loop reads 0.245 % (0.89 times), and the test holds it to 0.6 to 1.5 times. It leaves out the rail (about 7 %), the devices' capacitance (about 2 %) and the bank, which converts 0.04 % at w5_5_8 even without mismatch and nothing with ideal capacitors in its place.

tests/mismatch.test checks the figures' arithmetic and picks, and one sample at tt_27 (seed 3) against the same netlist and seed with one copy at a time driven by a current, as the rgyr bench drives it. Both copies' notches agree within 1e-4 and the I/Q difference within 0.01 %, which also shows that the seed gives each copy the same mismatch in both decks.

``make montecarlo`` runs the bench at 300 seeds at every corner outside CI (``make -j8 montecarlo``; SAMPLES and CORNERS narrow it) into build/montecarlo, and ``bin/pumgy montecarlo`` then draws a histogram of each figure and corner and writes the table doc/montecarlo.rst. Its run on the netlists of 45f5295 (``make -j6 montecarlo``, 2100 samples on six cores in about 28 minutes, no run failed) gives the I/Q difference a sigma of 8.1 to 11.6 % and the conversion's mean plus three sigma 0.76 to 1.18 %, over 1 % at the three -40 C corners, with the least Re Z at the lowest word 11.7 ohm (ss_m40).

Settling
--------

The settling bench (ring, ``tclsh bin/pumgy notch settling``, lib/pumgy/settling.tcl) loads each pin with the TIA model of benches/tia_model.sp at its own values, with co1 at 5 pF and the TIA's peak at 222 MHz. The port is kicked by a differential current pulse of 100 uA for 2 ns with 0.5 ns edges, because a 10 ns pulse has its first spectral null at 100 MHz, on the highest notch. The kick moves v(inp) - v(inn) by 6 to 7.5 mV, and the bench fails if the first window's swing lies outside 1 to 50 mV. The decay ratio is the port's peak-to-peak voltage in the last 200 ns of the 2 us after the pulse over that in the first 200 ns, at w5_5_0 and w1_1_15, and decay_ratio is the larger of the two. The same ngspice run then steps the word from w1_1_15 to w5_5_0 at 1 us and back at 22 us, and vddg is judged over the 20 us after each step in windows of 2 us as in the regulator's bench (rows regulator_word_step_*: decay, late ripple and the settled rail against each word's operating point, second review R2.1). The kicks run with a largest step of 1 ns and the word step with 20 ns. A corner takes about 30 s of one core.

Just after the kick the port rings at about 200 MHz with the TIA's own loop, and the notch's ring reaches the port only through the TIA's low input impedance, so the ratio is 1e-6 or less at every corner. The row as written therefore says little about the notch itself. Its own ring shows at the gyrator node G, which the specification's row does not look at. After the word step up, vddg dips from 0.939 to 0.752 V about 15 ns after eight units switch on at tt_27 and settles within a few microseconds. tests/settling.test holds the decay of the lowest word's ring at tt_27 against (R + 2 Re Zif) / X', with R the rgyr bench's Re Z, Zif the TIA model's input impedance and X' = 4 (Cn + Cp) / (w0 Cn)^2 the slope of the notch's reactance (5.03e6 against 5.07e6 per second, and 17.70 against 17.76 MHz).

Start-up
--------

The start-up bench (``tclsh bin/pumgy notch startup``, lib/pumgy/startup.tcl, benches/notch_startup.sp) runs in one ngspice process per corner. It first finds the operating point at full Gm with the bank at code 0, starting from the design's predicted rail and set point as the other benches do, and takes its supply current as the reference. Three transients follow. In power-up, vdd ramps from 0 to 1.2 V in 1 us and every enable follows vdd, because logic on the same supply cannot drive a gate above it. Turn-on from all-off, with vdd steady, is run at the lowest word (w1_1_0) and at full Gm (w5_5_0), with the enables rising in 10 ns. Each pin of the port is loaded by the TIA model, because with the port open (1 Gohm to ground) the gyrator oscillated differentially at about 350 MHz and +-0.4 V after power-up at tt_27, drawing 3.5 times the operating current. The schematic is symmetric, so a differential current of 100 uA for 10 ns goes into the port just after each event to give a latch something to grow from. The figures are read in the last 2 us of the 20 us after each event. vdiff_mv is the largest mean differential voltage at P or G after power-up and full-Gm turn-on, and idd_ratio the supply current over the reference for the event farthest from 1 (design review DR3). After each turn-on the bench also reports the decay of vddg, its late peak-to-peak and its lowest value (rows regulator_notch_turnon_*, second review R2.1). A corner takes 21 to 26 s of one core.

On the schematic idd_ratio is 1.0000 to 1.0002 and vdiff_mv stays under 1e-6 mV at every corner, and the worst late ripple of vddg is 0.13 mV at ss_m40, where the outer loop rings. With the start-up device removed (fault startup_removed) the ratio falls to between 6e-8 and 0.16 at every corner. At full-Gm turn-on the headers' gate edges pull vddg to -0.25 to -0.38 V at six corners and to -0.06 V at ff_85, and to -0.03 to -0.07 V at the lowest word. All-off, the off pass device still leaks 0.73 mA at ff_85 (19 % of the full-Gm current) and holds vddg at 96 mV, so the bench accepts up to 0.3 V on vddg as all-off. The bench uses a largest step of 20 ns, which shows a latch but not ringing at the notch. At tt_27 and ff_m40 a 1 ns step gave the same settled current, rail and late differential voltages.

Faults
------

The fault gm2_half_length sets the inverters of the five Gm2 units to half length. pfet_01v8_lvt has no model under 0.35 um, so the patch (tests/faults/gm2_half_length.patch) takes their nMOS from 0.5 to 0.25 um and their pMOS to 0.35 um only, a reduced plant. The rgyr bench does not catch it, because it does not give a value at all. Each unit's common-mode gain is about -0.9 on its own loads, so the gyrator's two units make a common-mode loop with a gain of 0.75 to 0.83 that multiplies any offset between the trip points of Gm1 and Gm2 about five times. The shortened Gm2 units trip 49 to 60 mV above Gm1's (562 against 507 mV at tt_27), and the common mode latches with G near 0.23 V and P near 0.72 V at tt_27. No word then has a notch in its bracket, and the bench ends in an ngspice error at every corner. signoff counts that as no catch, so the fault stays open in signoff/pending. The same patch, planted again as gm2_half_length_supply, fails the supply row at four corners (24 to 42 mA at tt_27, tt_m40 and ss_m40, 17.9 mA at ss_85), and signoff counts that as caught. At ff_m40 the patched operating point came out with vddg at 1.52 V and a negative supply current after gmin stepping, which looks like a spurious solution of the patched circuit.

The same loop gain bears on the mismatch rows, where the random offset between the units' trip points is multiplied in the same way. These figures come from the /tmp runs of the patched schematic made for the fault, not from a test.

Not done
--------

- The rows run on the schematic only. The notch is not laid out, so nothing here includes wiring.
- The depth is taken with the TIA's peak tuned by co1 only, as one of the paper's two ways. With co2 the TIA's peak impedance, and so the depth, would differ.
- The depth's off state is the notch all-off, which still presents Cnotch in series with the idle nodes to the port.
