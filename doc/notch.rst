The notch and its benches
=========================

The top cell notch joins notch_core and rail_regulator. The ten Gm enables go to both, so the regulator shuts down with the last unit. The receiver has an I and a Q notch, and the two copies share one regulator, because a regulator of its own per copy spreads the two notches by about 22 to 33 % at 3 sigma (fourth review R4.1). vddg is therefore a pin, drawn as a wide top-metal pin at the pass device's output. The I copy ties follow low and leads: its regulator makes vddg as before. The Q copy ties follow high and follows: its regulator is shut down with its pass device off and its rail pull-down released, and its core runs from its vddg pin, which a met5 strap joins to the leader's. The follower's rail divider (about 1.2 Mohm) and its decoupling stay on the shared rail. cells/notch.spice is written by ``bin/pumgy netlist`` from the design file like the other cells.

Both copies of a pair must always take the same word, from one control latch. The leader's regulator shuts down on its own all-off word, so a follower holding a word while the leader is reset to all-off would sit on a dead rail (fourth review R4.5).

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
   * - follow
     - digital in, static
     - low: this copy's regulator makes vddg (leader); high: its regulator is shut down and released, and the core runs from the vddg pin (follower). Both copies of a pair take the same word
   * - vddg
     - analog inout
     - the gyrator rail, joined between the two copies of an I/Q pair by a met5 strap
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
     - w5_5_8 and w1_1_0, an I/Q pair on one regulator
     - iq_spread_pct, dm_to_cm_pct, passive_ohm, strap_mohm, per sample
   * - settling (ring)
     - w5_5_0 and w1_1_15
     - decay_ratio, the rail after a word step
   * - startup
     - w5_5_0 and w1_1_0, one copy and an I/Q pair
     - vdiff_mv, idd_ratio, the rail after turn-on of each

The port is driven by 1 A differentially, with 1 Gohm from each pin to ground for DC, so v(inp) - v(inn) is Z. For each word the bench sweeps a bracket from a third to three times the eq. (3) notch, taken with the design's gm target at the corner and the sizer's capacitance at G and Cnotch, at 50 points a decade. The notch is the first rising zero of Im Z, found by linear interpolation, and Re Z is read there. The run fails if Im Z is not negative at the lower edge, if the crossing lies within one step of either edge, or if no crossing is found. On the 40 rgyr words at tt_27 the interpolated figures differed from a second sweep of 21 points over the step that holds the crossing by at most 4e-5 in frequency and 7e-4 in Re Z, so the second sweep was dropped. The step figure is the largest ratio between neighbouring notches of every legal word inside 25 to 80 MHz, as the sizer takes it. The row's wording ends with "at full Gm", but the full-Gm words alone reach down only to 79 MHz at tt_27 (w5_5_15) and cannot cover the range. The bench therefore takes every legal word, as the sizer does.

All words of a corner run in one ngspice process, and each word's sweep starts with a new operating point, which is most of the cost. The bench first finds the operating point at full Gm, starting from the design's predicted rail and set point as the regulator's bench does, and then starts every word from that point's node voltages (``.nodeset``). Each word, the 1 plus 1 words included, then converges directly, and 40 words at tt_27 took 5.0 s. Started from the predicted rail and set point alone, the same 40 words took 24.6 s, and with a node set on the rail alone every operating point fell back to gmin stepping, about 0.75 s a word. A corner of the tune bench takes about a minute. tests/notch.test (notch-6.4) holds two words at ff_m40, where the regulator has a second operating point in ngspice's search, started both ways to 1e-4.

Every deck of the notch's benches sets ``.options klu``. With ngspice's default solver, the operating point started from the predicted rail fell into the regulator's second state at tt_27 once the pass device was sized for two cores (vddg 1.19 V, 21 mA). A bench started from that state would read every word wrong, so ``::pumgy::notch::regulated`` fails any operating point at full Gm whose rail lies more than 50 mV from the design's predicted rail. It guards the operating point of the port benches and the settling bench, and both of the start-up bench's. The current is left to the rows, because a planted fault can change it in the regulated state (the fault gm2_half_length_supply draws 44 mA at ss_m40 with vddg at 1.17 V).

The depth bench loads each pin with the TIA model of the front-end paper's Fig. 6 (benches/tia_model.sp) and drives the TIA inputs with the same 1 A. For each word it first finds the notch with the port bench, then sets the TIA's first-stage load co1 so that the peak of the TIA model's input impedance lies on the notch (the paper's Section II-B tunes the peak with co1 or co2). The peak is found from the model's node equations in lib/pumgy/notch.tcl, which agree with ngspice AC within 1e-4. Eq. (14) is not used, because with co1 changed its peak is 6 % off the model's at 104 MHz and eq. (17) reads the peak impedance 3.7 times low. The depth is the TIA's output with the notch all-off over that with the word on, in dB.

Results on the schematic
------------------------

From the sign-off run ``signoff run signoff/notch.toml`` on the design of this change (the benches' items ROW/schematic). In that run the lowest notch is at w1_1_15 and the highest at w5_5_0 at every corner, the worst Re Z at full Gm at w5_5_15, the least Re Z at w5_5_0, and the least depth at w5_5_15.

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
     - 11.57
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
     - 122.19
     - 4.06
     - 15.95
     - 10.77
     - 3.83
     - 0.736
     - 22.0
   * - limit
     - at most 25
     - at least 80
     - at most 5 (stretch)
     - at most 25
     - at least 1
     - at most 15
     -
     - at least 20 (stretch)

Every binding row of these benches is met on the schematic at every corner. The tightest are tune_low at ff_m40 (22.9 MHz against 25 MHz) and tune_high at ss_85 (85.1 against 80 MHz), each with the sizer's 8 % frequency margin less about 1 %. With the extracted gm_unit in place of the schematic unit, tune_high and passive fail: the highest notch falls below 80 MHz at ss_85, ss_m40, tt_85 and tt_27, and Re Z at full Gm turns negative at every corner but ff_85, so these margins do not survive the unit's layout. The sizer's predictions beside these figures are in Sizing the notch, The notch against the sizer.

Checks
------

The tests hold the benches' own figures to other methods, at tt_27 unless a corner is named:

- The bench's notch and Re Z of w1_1_15 and w5_5_0 against eqs. (3) and (2) in their full form, with gm and go from an operating point of one unit at the bench's rail (benches/gm_unit_free_trip.sp and gm_unit_op.sp) and the sizer's capacitance at P and G. The notch must agree within 1 % (0.13 % and 0.40 % on this design). The equations leave out the units' gate-drain coupling, which takes Re Z down as the notch rises, to about a quarter of theirs at w5_5_0, so Re Z is held at w1_1_15 only, where the equations must read it 0 to 30 % high (15.5 %).
- The depth of w5_5_0 against a hand figure, 20 log10 \|R + 2 Zif\| / R with R the bench's Re Z and Zif one TIA model's input impedance at the notch, within 3 dB (33.6 dB against 35.1 dB; the hand figure leaves out the current that the all-off notch still draws).
- The supply bench's current and rail at full Gm against the regulator's own bench at its highest word, which holds the same regulator and units with the units' ports at their trip point, within 1 % and 1 mV.
- The guard of the regulated state (tests/notch.test, notch-3.5 to 3.7). The predicted rail at tt_27 is 0.9404 V. A rail just inside 50 mV of it on either side passes, a rail just outside fails, and so do the second state's 1.19 V and a garbled figure.
- The follow pin (tests/netlist.test, netlist-5.7). The regulator alone, with its rail held at 0.9 V through 10 kohm, drives the rail with follow low and a unit on. With follow high and a unit on it neither drives the rail nor pulls it down, and with follow low and every unit off its pull-down holds the rail.
- The start of the mismatch bench (tests/mismatch.test, mismatch-3.2). The nominal operating point of a sample's start gives every net of the pair a ``.nodeset`` line with a number, with the leader's rail within 10 mV of its prediction and the follower's pass device gate above 1.19 V.
- The strap against the kit's met5 model by hand (mismatch-4.1 and 4.2), one square with a sheet resistance of 27.5 mohm at the nominal resistor corner and 32 mohm at the high one, and tc1 3.5e-3 /K and tc2 -7.5e-7 /K2 from 27 C. The bench's figure in a sample at tt_27 must be 27.5 mohm within 1 %. The twin alone at ss_85 must come within 1 % of the hand figure, 38.4 mohm, and under the 50 mohm limit.
- The bracket's verdict one step inside and outside either edge, the worst picks with unequal values in both orders, a word missing from the results, the operating-point reader on a garbled line and a dump without the rail, and the TIA load against ngspice AC.

The step figure is checked in tests/measure.test on lists with unequal steps in both orders, frequencies just inside and outside the range, and garbled input, and the word list in tests/words.test, where results with one word missing fail.

Mismatch
--------

The mismatch bench (``tclsh bin/pumgy notch mismatch``, lib/pumgy/mismatch.tcl, benches/notch_mismatch.sp) holds an I/Q pair wired as in the receiver, under one sample of the kit's mismatch. The I copy ties follow low and makes vddg. The Q copy ties follow high and runs from it through the strap between the two vddg pins, one square of met5 (50 by 50 um) in the kit's sky130_fd_pr__res_generic_m5 (Sizing the notch, The pass device and the strap). signoff runs the bench once per sample, 40 fixed seeds at each of the seven corners, and the rows iq_spread, dm_to_cm, passive_mismatch and regulator_strap share those 280 runs (design review DR10). Outside signoff ``-seed N`` sets the sample.

Each port is driven by 1 V differentially at 0 V common mode, so the sources' currents give both the port's impedance, Z = 2 / (ip - in), and the common-mode current. At full Gm and the middle Cgyr word (w5_5_8) the bench finds each copy's notch in the same bracket as the port benches and reports the I/Q difference, 100 (fI - fQ) / mean, and the I copy's conversion \|ip + in\| / \|ip - in\| there, in percent. The Q copy's conversion is printed as well (stretch row dm_to_cm_q), so that each sample gives the row one copy. The same run then steps to the lowest word with the smallest Cgyr word (w1_1_0) and reports the lesser Re Z of the two copies (project row passive_mismatch, at least 1 ohm in every sample).

The strap's resistance is read on the first sweep from a twin of it, alone in the same deck with 1 V of AC across it. The model's resistance parameter is its value at the nominal temperature, and ngspice ignores the model's tref, so the temperature coefficients act from 27 C. The twin therefore gives the resistance that the simulation uses at the corner.

Each sample runs in one ngspice start. The start first finds the pair's operating point at full Gm without mismatch (MC_MM_SWITCH 0), from the predicted rail on both pins and the set point on the leader, with the follower's regulator shut down. It writes every net of the pair to a file as a ``.nodeset`` line (``echo`` in the control block) and then sources the sample's deck, which includes that file. Every operating point of the sample then starts from the nominal one and converges without gmin stepping. Started from the predictions alone, the sample's search fell back to gmin stepping and overflowed in a poly resistor model in 2 of the 280 samples (ss_m40 sample 4, ff_m40 sample 11). An earlier version of the bench found the nominal point in a start of its own, which made two starts per sample. One sample (seed 1) took 5.2 s at tt_27 and 9.2 s at ss_m40 on a core of its own, held there by taskset while a two-core CI run used two other cores, about what the two starts took before (5.1 and 9.2 s).

In the sign-off run ``signoff run signoff/notch.toml`` (40 samples per corner, on the schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - iq_spread, 3-sigma points (%)
     - one copy's notch, sigma / mean (%)
     - dm_to_cm, mean + 3 sigma (%)
     - dm_to_cm of Q (%)
     - passive_mismatch, least (ohm)
     - strap (mohm)
   * - tt_27
     - -0.77, +0.89
     - 7.85
     - 0.90
     - 0.91
     - 26.9
     - 27.55
   * - tt_m40
     - -0.99, +1.11
     - 9.63
     - 1.09
     - 1.10
     - 16.8
     - 21.00
   * - tt_85
     - -0.64, +0.77
     - 6.88
     - 0.76
     - 0.79
     - 47.1
     - 33.07
   * - ss_m40
     - -1.05, +1.18
     - 8.18
     - 1.15
     - 1.14
     - 16.3
     - 24.52
   * - ss_85
     - -0.68, +0.82
     - 7.27
     - 0.80
     - 0.82
     - 35.3
     - 38.62
   * - ff_m40
     - -0.93, +1.03
     - 8.87
     - 1.04
     - 1.04
     - 17.8
     - 16.74
   * - ff_85
     - -0.59, +0.69
     - 6.60
     - 0.75
     - 0.77
     - 78.6
     - 26.37
   * - limit
     - -3, +3
     - (stretch)
     - at most 1
     - (stretch)
     - at least 1
     - at most 50

iq_spread is met at every corner, with the widest 3-sigma points at ss_m40 (-1.05 and +1.18 %). With a regulator per copy they ran from -22.1 and +24.1 % (ff_85) to -29.9 and +33.1 % (tt_m40), because each copy's regulator set its own unit gm. One copy's notch still spreads by 6.6 to 9.6 % at one sigma. The regulator's own mismatch sets that spread, and on the shared rail it moves both copies together, so the I/Q row does not see it. The planned row regulator_gm_spread (at most 5 % at 3 sigma) will hold it (Rail regulator, Not done yet). Note that ngspice does not apply ``m`` to the kit's mismatch, which divides by the square root of ``mult``, so the netlist writer writes ``mult`` beside ``m`` as the kit's xschem symbols do.

dm_to_cm misses at the three -40 C corners, by up to 15 % (1.15 % at ss_m40). tests/conversion.test holds one sample's conversion (seed 1, tt_27, 0.200 % for the I copy of the pair) against a hand figure from the sample's own inverters. The plan's figure from Gm2's imbalance alone reads 0.089 %, 0.45 times the bench's (0.094 % against 0.276 %, a third, on the bench with a regulator per copy), and stays in as a listed miss. A common-mode current at P reaches the port with a share of 0.66, not the plan's 40 %, and Gm1's imbalance and its loads' at G, which see the larger swing, each add about twice Gm2's share. The hand figure with every inverter's gm and gds imbalance through the two-node common-mode loop reads 0.256 % (1.28 times; 0.245 % and 0.89 times on the bench with a regulator per copy), and the test holds it to 0.6 to 1.5 times. It leaves out the rail (about 7 % on the earlier bench), the devices' capacitance (about 2 %) and the bank, which converts 0.04 % at w5_5_8 even without mismatch and nothing with ideal capacitors in its place. The share at P, the loop's description and the terms left out come from the bench with a regulator per copy; the figures of the pair come from a run of tests/conversion.test on this change.

tests/mismatch.test checks the figures' arithmetic and picks, and one sample at tt_27 (seed 3) against the same netlist and seed with one copy at a time driven by a current, as the rgyr bench drives it. Both copies' notches agree within 1e-4 and the I/Q difference within 0.01 %, which also shows that the seed gives each copy the same mismatch in both decks. Its checks of the start and of the strap are listed under Checks.

``make montecarlo`` runs the bench at 300 seeds at every corner outside CI (``make -j8 montecarlo``; SAMPLES and CORNERS narrow it) into build/montecarlo, and ``bin/pumgy montecarlo`` then draws a histogram of each figure and corner and writes the table Monte Carlo of the mismatch bench. Its run on the netlists of this change, with the I/Q pair on one regulator (``make -j6 montecarlo`` held to six cores, 2100 samples in 42 minutes beside a two-core CI run, no run failed), gives the I/Q difference 3-sigma points from -0.60 and +0.71 % (ff_85) to -1.07 and +1.16 % (ss_m40), within the 3 % row at every corner, and one copy's notch a sigma over its mean of 5.6 to 8.3 %. The conversion's mean plus three sigma is 0.75 to 0.93 % at the 27 and 85 C corners and 1.06 to 1.18 % at the three -40 C corners, over the 1 % row, and the least Re Z at the lowest word is 9.4 ohm (ss_m40). The run before, on the netlists of 45f5295 with a regulator per copy, gave the I/Q difference a sigma of 8.1 to 11.6 %.

Settling
--------

The settling bench (ring, ``tclsh bin/pumgy notch settling``, lib/pumgy/settling.tcl) loads each pin with the TIA model of benches/tia_model.sp at its own values, with co1 at 5 pF and the TIA's peak at 222 MHz. The port is kicked by a differential current pulse of 100 uA for 2 ns with 0.5 ns edges, because a 10 ns pulse has its first spectral null at 100 MHz, on the highest notch. The kick moves v(inp) - v(inn) by 6 to 7.5 mV, and the bench fails if the first window's swing lies outside 1 to 50 mV. The decay ratio is the port's peak-to-peak voltage in the last 200 ns of the 2 us after the pulse over that in the first 200 ns, at w5_5_0 and w1_1_15, and decay_ratio is the larger of the two. The same ngspice run then steps the word from w1_1_15 to w5_5_0 at 1 us and back at 22 us, and vddg is judged over the 20 us after each step in windows of 2 us as in the regulator's bench (rows regulator_word_step_*: decay, late ripple and the settled rail against each word's operating point, second review R2.1). The kicks run with a largest step of 1 ns and the word step with 20 ns. A corner takes about 30 s of one core.

Just after the kick the port rings at about 200 MHz with the TIA's own loop, and the notch's ring reaches the port only through the TIA's low input impedance, so the ratio is 1e-6 or less at every corner. The row as written therefore says little about the notch itself. Its own ring shows at the gyrator node G, which the specification's row does not look at. On the design with one core's pass device (601 fingers at L 0.35 um), vddg dipped from 0.939 to 0.752 V about 15 ns after the word step up switched eight units on at tt_27, and settled within a few microseconds. tests/settling.test holds the decay of the lowest word's ring at tt_27 against (R + 2 Re Zif) / X', with R the rgyr bench's Re Z, Zif the TIA model's input impedance and X' = 4 (Cn + Cp) / (w0 Cn)^2 the slope of the notch's reactance (5.03e6 against 5.07e6 per second, and 17.70 against 17.76 MHz).

Start-up
--------

The start-up bench (``tclsh bin/pumgy notch startup``, lib/pumgy/startup.tcl, benches/notch_startup.sp) runs two ngspice processes per corner, one after the other. The first holds one copy with follow low. The second holds an I/Q pair whose Q copy follows on the I copy's rail through the strap, with the same enables on both copies, and writes its waveforms to the folder pair under the corner's folder. Each run first finds the operating point at full Gm with the bank at code 0, starting from the design's predicted rail and set point as the other benches do, and takes its supply current as the reference. The guard of the regulated state fails the bench if either point lies more than 50 mV from the predicted rail.

Three transients follow in each run. In power-up, vdd ramps from 0 to 1.2 V in 1 us and every enable follows vdd, because logic on the same supply cannot drive a gate above it. Turn-on from all-off, with vdd steady, is run at the lowest word (w1_1_0) and at full Gm (w5_5_0), with the enables rising in 10 ns. Each pin of every copy is loaded by the TIA model, because with the port open (1 Gohm to ground) the gyrator oscillated differentially at about 350 MHz and +-0.4 V after power-up at tt_27, drawing 3.5 times the operating current. The schematic is symmetric, so a differential current of 100 uA for 10 ns goes into each copy's port just after each event to give a latch something to grow from.

The figures are read in the last 2 us of the 20 us after each event. vdiff_mv is the largest mean differential voltage at P or G of any copy after power-up and full-Gm turn-on, and idd_ratio the supply current over its run's reference for the event farthest from 1 (design review DR3). Both are the worst over the single copy and the pair. After each turn-on the bench also reports the decay of the leader's vddg, its late peak-to-peak and its lowest value, as the rows regulator_notch_turnon_* for one copy and regulator_notch_pair_turnon_* for the pair (second review R2.1). The pair's reference current and lowest rails are reported as well (rows regulator_notch_pair_reference_current and regulator_notch_pair_rail_min_*). The bench fails if the follower's vddg lies more than 5 mV from the leader's anywhere in a late window. A corner takes about 60 to 80 s with four runs on the machine at once.

In the sign-off run idd_ratio is 1.0000 to 1.0138, farthest from 1 after the pair's full-Gm turn-on at ss_m40, and vdiff_mv stays under 2e-7 mV at every corner. The follower's vddg stays within 0.094 mV of the leader's in every late window. The worst late ripple of vddg is 0.53 mV after one copy's full-Gm turn-on at ss_m40 and 0.52 mV after the pair's, where the outer loop rings. With the start-up device removed (fault startup_removed) the ratio falls to 0.045 or less at every corner in the same run.

At full-Gm turn-on the headers' gate edges pull vddg to -0.35 to -0.49 V at six corners and to -0.24 V at ff_85 for one copy, and to -0.33 to -0.46 V and -0.20 V for the pair. At the lowest word they pull it to -0.07 to -0.11 V at six corners and -0.002 V at ff_85 for one copy, and to -0.06 to -0.09 V at six corners for the pair, whose lowest rail at ff_85 is +0.03 V. All-off, an off pass device still leaks, most at ff_85. There one copy draws 0.18 mA from vdd all-off with vddg at 23 mV, and the pair draws 0.37 mA with both rails at 45 mV, because both pass devices leak and only the leader's pull-down is on. The bench accepts up to 0.3 V on vddg as all-off. It uses a largest step of 20 ns, which shows a latch but not ringing at the notch. At tt_27 and ff_m40 a 1 ns step gave the same settled current, rail and late differential voltages, on the design with one core's pass device.

Faults
------

The fault gm2_half_length sets the inverters of the five Gm2 units to half length. pfet_01v8_lvt has no model under 0.35 um, so the patch (tests/faults/gm2_half_length.patch) takes their nMOS from 0.5 to 0.25 um and their pMOS to 0.35 um only, a reduced plant. The rgyr bench does not catch it, because it does not give a value at all. Each unit's common-mode gain is about -0.9 on its own loads, so the gyrator's two units make a common-mode loop with a gain of 0.75 to 0.83 that multiplies any offset between the trip points of Gm1 and Gm2 about five times. The shortened Gm2 units trip 49 to 60 mV above Gm1's (562 against 507 mV at tt_27), and the common mode latches with G near 0.23 V and P near 0.72 V at tt_27. No word then has a notch in its bracket, and the bench ends in an ngspice error at every corner. signoff counts that as no catch, so the fault stays open in signoff/pending. The same patch, planted again as gm2_half_length_supply, fails the supply row at five corners in the sign-off run (24 to 44 mA at tt_27, tt_m40, ss_m40 and ff_m40, 17.9 mA at ss_85), and signoff counts that as caught. On the design before the shared regulator, the patched operating point at ff_m40 came out with vddg at 1.52 V and a negative supply current after gmin stepping, which looked like a spurious solution of the patched circuit. In the sign-off run it is regulated there (vddg 1.00 V, 37 mA).

The same loop gain bears on the mismatch rows, where the random offset between the units' trip points is multiplied in the same way. These figures come from the /tmp runs of the patched schematic made for the fault, not from a test.

Not done
--------

- The rows run on the schematic only. The notch is not laid out, so nothing here includes wiring, and the strap is the kit's met5 resistor, not a drawn one.
- The depth is taken with the TIA's peak tuned by co1 only, as one of the paper's two ways. With co2 the TIA's peak impedance, and so the depth, would differ.
- The depth's off state is the notch all-off, which still presents Cnotch in series with the idle nodes to the port.
- One copy's notch spreads by 6.6 to 9.6 % at one sigma with the regulator's mismatch, which no row limits yet (Rail regulator, Not done yet).
- The regulator's second operating point still exists. The benches avoid it by their start point and KLU, and the guard fails a bench that lands in it.
