Design review findings
======================

This is the project's own table of the findings of "Design review of the PUMGY plan", kept with the review's IDs DR1 to DR10. Each row gives the failing case with the review's numbers, the fix taken into "PUMGY architecture", and what covers the finding, either a check that runs now or the step of that plan's "Order of work" that will build it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - Eq. (2) is exact only where Cgyr equals Cnotch. At 90 pF per half against 40 pF (ss -40 C, u = 5 mS) the loss is about 38 ohm (linear AC 36.8 to 38.3 ohm) where eq. (2) gives 20 ohm, and 10 pF at P raises it to about 46 ohm against the 25 ohm row.
     - The sizer uses the full expression 2 (Go1 + Go2 Cg/Cn) / (Gm1 Gm2) with the capacitance at P, keeps the largest per-half Cgyr at or below Cnotch and favours a long L for Gm2.
     - tests/equations.test checks the full expression against ngspice AC on the linear gyrator at Cg/Cn of 0.25 (3.354 against 3.352 ohm), 1 (eq. (2), 7.667 against 7.663 ohm) and 2.25 (14.854 against 14.846 ohm), and with 10 pF at P (4.792 against 4.791 ohm), each to 1 % (Equations of the notch and the TIA, Cross-check results). At a point like the review's (Rgyr 20 ohm by eq. (2), 90 pF against 40 pF, 10 pF at P) the module gives 50.0 ohm and AC 50.3 ohm, above the review's estimate of about 46 ohm. The rgyr bench of the whole notch (The notch and its benches) takes Re Z at every Cgyr word at full Gm on the schematic at every corner. The worst is 15.96 ohm at the largest Cgyr word at ff_85, where the largest per-half Cgyr is below Cnotch. The row after extraction comes with step 8.
   * - DR2
     - high
     - The planned 1 % linear cross-check at the paper's worked point (Cg 10 pF, Cn 40 pF) could not pass. AC gives 3.35 ohm and eq. (2) 7.67 ohm, while eq. (2) without its factor 2 gives 3.83 ohm and comes closer.
     - Eq. (2) is checked against AC where Cg = Cn (7.6667 ohm against 7.6626 ohm in AC, crosscheck-1.2 of tests/equations.test) and the full expression at the paper's point, both to 1 %. The 7.7 ohm worked value remains a test of eq. (2) alone.
     - tests/equations.test checks eq. (2) against AC where Cg = Cn and the full expression at the paper's point, both to 1 %. The sign-off fault rgyr_factor_two drops the factor 2 from eq. (2), and the cross-check catches it.
   * - DR3
     - high
     - A regulator stuck at zero current leaves every unit off. vdiff then reads about 0 mV and the supply current about 0 mA, so both start-up checks pass. Turn-on from all-off restarts the regulator with vdd already up, which a ramp-only bench never tries.
     - A second start-up event (every Gm unit switched on from all-off with vdd steady) and a new binding row, startup_current, held to 0.9 to 1.1 of the operating-point current.
     - The regulator's own bench (Rail regulator, The bench) switches the highest word on from all-off with vdd steady, and the row regulator_turnon_current holds the supply current 20 us later to 0.9 to 1.1 of the operating point at every corner (1.000 to 1.01 on the schematic). The notch's start-up bench (The notch and its benches, Start-up) runs both events at all seven corners, power-up with every Gm unit on and turn-on from all-off at the lowest and the highest word, with each pin loaded by the TIA model, and holds the supply current 20 us after each to 0.9 to 1.1 of the operating point (row startup_current; 1.0000 to 1.0002 on the schematic). The fault startup_removed takes the start-up device out and is caught by startup_current, where the ratio falls to between 6e-8 and 0.16 at every corner.
   * - DR4
     - high
     - At ss -40 C the unit current falls about 10 % per 10 mV of header drop, so the header must stay within about 10 mV, which needs a limit of about 1.1 to 1.3 mA per unit there. A poly-resistor reference rises 1.9 to 2.5 times to ff 85 C, giving 16 to 21 mA at full Gm against the 15 mA row, and a 1.2 mA cap leaves Rgyr at about 26 to 28 ohm at ss -40 C.
     - Regulate gm instead of current. A replica loop sets the shared rail so that the unit gm follows 1/R, and at ss -40 C it saturates with the pass device fully on. Header and footer are plain enable switches that drop at most 5 mV together at ss -40 C.
     - The header and footer of gm_unit are sized as switches in the design file (design/notch.tcl). The unit bench, benches/gm_unit.sp, reports their drop after extraction with wire resistance at every corner and at two rails (signoff rows unit_drop and unit_switch_drop). At ss -40 C and 1.2 V the sized unit drops 4.76 mV, and unit_switch_drop, a gating row of the project's configuration, holds it to the 5 mV budget. On the schematic of the whole notch, with its regulator, the supply current at full Gm is 1.99 to 3.83 mA and the worst Rgyr at full Gm 5.2 to 16.0 ohm over the seven corners (The notch and its benches). Both rows after extraction come with step 8.
   * - DR5
     - medium
     - At ff 85 C the regulated rail sits 0.35 to 0.6 V below vdd and each device sees a VDS of 0.3 to 0.43 V, so gm/gds from a table at VDD/2 is wrong where Rgyr is sized.
     - Device tables with a VDS axis, the trip-point table swept over its rail from 0.6 to 1.2 V, and gm and go for the transistor cross-check taken from an ngspice operating point of the unit at each corner.
     - The device tables (tests/cases/tables; Device, inverter and kit tables) have a VDS axis from 0.1 to 1.2 V, and the trip-point inverter table sweeps its rail from 0.6 to 1.2 V at every corner. tests/tables.test checks one entry at VDS 0.3 V (nfet_01v8_lvt and pfet_01v8_lvt, L 0.5 um, tt 27 C) against a separate ngspice operating point; the worst difference was 3.6e-6 against the 1 % allowed. Step 5 builds the transistor cross-check.
   * - DR6
     - medium
     - For the 1 by 1 word with 90 pF per half and 5 pF at P at ss -40 C the notch is at 13.0 MHz with ``|Z|`` of 112 ohm, while ``|Z|`` at 1 GHz is 72 ohm. The minimum over a 1 MHz to 1 GHz sweep is the sweep's edge, and tune_high reads 1000 MHz.
     - The notch frequency is the lowest frequency at which Im Z crosses zero from negative to positive, now the specification's wording. The bench searches a bracket around the eq. (3) value, and a crossing on the bracket's edge fails the run.
     - The transistor cross-check of the notch core (tests/transistor.test, transistor-2.1) runs that word on the sized notch core: swept from 1 MHz to 1 GHz, its least ``|Z|`` (79 ohm) lies at the 1 GHz edge, and the bench reports the series resonance at 9.7 MHz. The tune bench of the whole notch (The notch and its benches) takes every legal word on the same definition, each in a bracket of a third to three times its eq. (3) notch, and fails the run where Im Z is not negative at the lower edge or the crossing lies within a step of either edge. tests/notch.test holds that verdict one step inside and outside each edge.
   * - DR7
     - high
     - cap_mim_m3_1 moves the notch by 1.25 to 1.29 between the ss and ff corners, not 1.1, so the bank range must be about 4 to 1. A floating Cf drawn as cap, switch, cap takes 4Cf of MiM, so the 45 pF floating bank was 180 pF of MiM, and the total came to 168,000 to 179,000 um2 with pitch and dummies against 200,000 um2.
     - The plan's range and area were redone with the kit's corner values and the regulated gm spread, giving two Cnotch of about 54 pF and about 92 pF of bank MiM (about 130,000 um2 with pitch). The sizer reports area and explores a smaller unit gm at a longer L, and the MiM rules are checked for what may sit under capm.
     - The sizer (Sizing the notch) takes the MiM corner from the kit at every corner and estimates the area with the kit generator's MiM pitch and a ring of dummy units. For the chosen design it gives 177,334 um2, and for gm_unit 8,689 um2 against 8,720 um2 from signoff. Step 8 draws the whole notch for the area row and compares the estimate with signoff's area figure (see `Open points`_).
   * - DR8
     - high
     - The conversion is the magnitude of a near zero-mean ratio, and its logarithm has a long tail toward very good samples. Mean plus three sigma of the dB values sits about 23 dB above the per-component sigma and would demand a sigma of 0.068 %.
     - The specification holds the magnitude in percent, with its 3-sigma point at most 1 % (-40 dB). The budget is then about 0.7 % at ss -40 C.
     - The mismatch bench of the whole notch (The notch and its benches, Mismatch) reports the conversion as |icm / idm| in percent, and signoff holds its mean plus three sigma over 40 samples to 1 % at all seven corners. On the schematic it comes to 0.60 to 1.14 %, over the row at the three -40 C corners. Step 8 runs it after extraction.
   * - DR9
     - high
     - Three planted faults were bound to rows that cannot catch them. A placement asymmetry sits in both copies of one extracted cell and cancels in fI - fQ. A Gm2 inverter at half of 0.35 um has no pfet_01v8_lvt model, and a crash is no catch. At 0.7 um one inverter of twelve moves Rgyr by -5 to +8 %, and one finger of a 31-unit bank moves the lowest notch by 1.6 %.
     - Each fault is bound to a row that can catch it. The half-length fault covers all Gm2 units. Where the sizer puts Gm2 under 0.7 um, the patch halves the nMOS, takes the pMOS to 0.35 um (pfet_01v8_lvt has no model below it) and the fault stays listed as a reduced plant (amended in the third round). The spread and range catches stay listed misses, the spread fault is release-only, and no length, pair or margin is chosen to make a fault visible.
     - The [[fault]] entries centroid_asymmetric, guard_ring_missing and dummy_missing are planted on the gm_unit generator and caught by the layout check (layout/check_layout.py). gm2_half_length is planted on the notch core as a reduced plant (nMOS 0.25 um, pMOS 0.35 um). rgyr does not catch it, because the shortened Gm2 latches the gyrator's common mode and the rgyr bench then ends in an error, which is no catch, so it stays open in signoff/pending (The notch and its benches, Faults). The same patch fails supply_current at four corners as gm2_half_length_supply. gm2_half_length_one_side (dm_to_cm) comes with the mismatch bench, and cgyr_finger_open_lvs (lvs) with the bank layout in step 8. centroid_spread (iq_spread) and cgyr_finger_open_range (tune_low) stay on the pending list as expected misses.
   * - DR10
     - high
     - One ngspice start with the kit's models takes 5.6 to 7 s before any solve, and signoff starts one per corner and sample. The mismatch bench (280 starts) and a spread fault rerunning it (280 more) cost 33 to 65 core-minutes of model loading, over 60 minutes on two cores with DRC, LVS and extraction.
     - Both statistical rows share one bench, transients are short, word sweeps loop inside one ngspice run, and the spread fault is release-only.
     - CI (.ci/run, then make check) runs the whole build, the tests and signoff. With gm_unit alone, .ci/run on a clean clone took 18 s on an 8-core machine, of which `signoff run signoff/notch.toml` took about 15 s. With the unit bench at seven corners, the layout check and its faults, the tables and the equations it took 78 s on 8 cores and 137 s held to two cores (`taskset -c 0,1 bash .ci/run`), 80 s of which was the unit bench. One ngspice run of the extracted gm_unit at ss -40 C (the switch bench, wire resistance included) took 2.9 s, and one ngspice start on the kit's combined library (sky130.lib.spice, one device, tt) took 5.4 to 8.7 s. Each later landing records its own times. With the sizer, the new tables and the sized gm_unit, .ci/run on a clean clone held to two cores took 485 s, of which the tests took 96 s and signoff's benches 373 s, most of it the unit and rail-load benches on the extracted unit at seven corners. The resized unit (junction capacitance in the tables, 170 footer fingers) extracts to 37,616 resistors against 19,500 before, and .ci/run held to two cores took 1294 s, of which signoff's benches took 1170 s; one rail-load run of the three extracted units at tt_27 took 205 s with SPARSE and 156 s with KLU, so that bench now uses KLU. One extracted mismatch sample cannot be timed until the mismatch bench exists (step 5, after extraction in step 8).

Second review: the rail regulator
---------------------------------

A second review of the plan, made by reading it, found two problems with the rail regulator. They are kept here as R2.1 and R2.2. The numbers below come from the rail-load bench, benches/rail_load.sp, on the schematic of the first gm_unit (L 0.7 um, the design file as it stood at commit 63ec38c, before the sizer), run with ``signoff sim signoff/notch.toml rail --corner CORNER --schematic`` at tt_27, ss_m40 and ff_85. In the bench an enabled gm_unit holds its four ports, tied together, at its own trip point, and a disabled gm_unit shares that node. Operating points at a rail of 0.9, 1.0 and 1.2 V and 10 mV either side of it give the slope of each unit's supply current over those 20 mV. That slope (g) is the conductance that one unit presents to vddg while its common mode follows the rail. With the common mode held at the rail's trip point (gheld, a third unit whose ports a source holds) it is 1.57 to 1.76 times higher. A disabled unit's slope (goff) is its leakage, and the load of n1 + n2 enabled units out of N is (n1 + n2) g + (N - n1 - n2) goff. The same bench runs after extraction in `signoff run signoff/notch.toml` as the stretch rows unit_rail_load_* and unit_rail_leak_*.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2.1
     - high
     - No row can see the regulator oscillate. Every unit loads vddg alike, so the rail load at the lowest word (one unit in Gm1 and one in Gm2) is a quarter of that at full Gm, and the rail pole moves by four times. For 8 and 2 enabled units out of 8 the bench gives a load ratio of 3.99 to 4.00 at every rail at tt 27 C and ss -40 C. At ff 85 C the six disabled units leak, and the ratio is 4.00 at 0.9 V, 3.98 at 1.0 V and 3.56 at 1.2 V, a rail that corner does not regulate to. The trip point moves by 0.38 to 0.42 V per volt of rail, so ripple on vddg reaches every gyrator node as common mode. The settling row kicks the port differentially and sees only the differential ringing, the startup row reads differential DC, startup and startup_current run only with every unit on, and the AC rows linearise at an operating point.
     - The settling and start-up benches also record vddg at the lowest and the highest word, after a load step and after turn-on, and fail if its ringing does not decay.
     - The regulator's bench steps from the lowest to the highest word and back and turns the highest word on from all-off, and its rows regulator_step_up_decay, regulator_step_down_decay and regulator_turnon_decay hold vddg's ringing to 0.1 and the rows regulator_*_ripple hold its peak-to-peak 20 us after each event to 1 mV (the worst on the schematic is 0.14 mV, at ss -40 C after turn-on). The notch's own benches do the same on the whole notch: the settling bench steps between the lowest and the highest notch's words (rows regulator_word_step_*) and the start-up bench turns the lowest and the highest word on from all-off (rows regulator_notch_turnon_*), each holding the decay to 0.1 and the late ripple to 1 mV (The notch and its benches).
   * - R2.2
     - high
     - The rail decoupling cannot be the regulator's dominant pole within the area row. Every capacitor is MiM at about 2 fF/um2, and the area budget holds no decoupling. At tt 27 C one unit presents 2.71 mS to a 1.0 V rail (4.47 mS with the common mode held), so 8 units load the rail with 21.7 mS. Even 140 pF (70,000 um2) puts the rail pole at 24.6 MHz at full Gm, and a loop gain of 20 crosses unity near 490 MHz. A 1 MHz rail pole at full Gm needs about 3.4 nF, or 1.7 mm2. At ff 85 C and 0.9 V one unit presents 4.65 mS, which puts the pole at 42 MHz with 140 pF.
     - The pass device's gate is the dominant pole, with unity gain well below the rail pole at the lowest word, and the decoupling MiM is counted in the area budget. The rail pole is lowest at the lowest word. At tt 27 C and 0.9 V, for example, two units load the rail with 2.58 mS, which puts it at 2.9 MHz with 140 pF.
     - The buffer is compensated at the pass device's gate. Its crossover lies at 3.2 to 6.1 MHz at every corner but ss -40 C, below the rail pole of 34 to 51 MHz at the lowest word (at ss -40 C, where the pass device is in triode, the crossover is 70 to 270 kHz) (regulator_loop_lo and regulator_loop_hi, Rail regulator). The sizer writes the 10 pF of rail decoupling into the design file and counts it in its area estimate. The rule also stands in the reason of notch:spec:area.

Third review: the regulated unit and the regulator
--------------------------------------------------

A third review held the first gm_unit at its ss -40 C gm at every corner and then read the changed plan for faults at limits, errors and mode changes. Its rows are kept here as R3.0 to R3.5. The failing cases give the review's numbers, from its own studies and small ngspice checks of stand-in parts. The last column gives what this repository has run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3.0
     - high
     - The early gyrator study drove 0.5 A differentially and read the pin voltage difference as Z, so its Rgyr column was half the port value (the 157 um, L 0.7 um case at ss -40 C is 37.3 ohm, not 18.7 ohm). With its gm held at the ss -40 C value, the first gm_unit covers 6 to 32 MHz instead of 25 to 80 MHz and gives 38 to 52 ohm at Cg = Cn against the 25 ohm row. Its own capacitance caps the notch near 100 MHz at any Cnotch.
     - The study is corrected. The plan now states two invariants (Rgyr times capacitor area is fixed by gm/go and the word structure, and the self-loaded notch is fixed by u over the unit capacitance), and a feasibility study finds designs at L 0.35 to 0.5 um with about 4 plus 11 units that meet every modelled row with a margin of about two on Rgyr and area. No L 0.7 um design keeps Re Z positive at every word. The sizer resizes the unit.
     - The sizer (Sizing the notch) chose L 0.5 um units with 5 plus 5 words and a cross-coupled excess of 0.05. tests/sizer.test holds its unit model to the unit bench on the schematic at tt 27 C and ff 85 C, its gyrator model to the equation module's linear AC, and its notch and Re Z of four words to ngspice AC of the transistor units at three corners. The transistor cross-check of the notch core with its MiM and bank at all seven corners (tests/transistor.test; notch_core and cgyr_bank, Transistor cross-check) agrees with the sizer within 1.2 % in frequency; its Re Z at full Gm reads 1.0 to 2.2 ohm under ngspice's, which the rgyr row's model allowance covers. On the schematic of the whole notch the sizer's notch frequency agrees with the benches within 1.2 % at every corner, and its Re Z reads 9 to 53 % low, a listed miss whose cause is the wider fingers of the cross-coupled pair (Sizing the notch, The notch against the sizer).
   * - R3.1
     - high
     - At ss -40 C the error amplifier's inputs sit at 1.19 to 1.2 V. A one-stage amplifier with an nMOS pair stops at 0.449 V, so the pass device gets a source-gate voltage of 0.75 V instead of 1.2 V. On a 1720 um pass device sized for 5.5 mV fully on, the rail drops to 1.176 V and Rgyr rises from 40.8 to 51.0 ohm.
     - The buffer's output stage reaches vss, and the bench holds the pass device's source-gate voltage to at least 1.15 V and the total drop (pass device, header and footer) to at most 10 mV at ss -40 C and full Gm.
     - The buffer's second stage is an nMOS common source that reaches vss. On the schematic the loop still regulates at ss -40 C, with the pass device's gate at 0.42 V, because the drops are under the budget there. tests/regulator.test (regulator-4.1) puts the target out of reach at ss -40 C and finds the loop saturated with a source-gate voltage of at least 1.15 V and a drop of at most 10 mV. The rows regulator_loop_lo and regulator_loop_hi hold the same at every corner where the loop saturates.
   * - R3.2
     - high
     - Unit gm moves by 0.6 to 0.9 % per mV of rail. The per-copy budget of the I/Q row is 0.71 % and the units take 0.54 %, so the rail buffer alone would need an offset under 0.5 mV at one sigma, and 1 mV gives a 3-sigma spread of 4.4 % against 3 %.
     - The replica runs on vddg, so the slow outer loop integrates the buffer's offset away, and each copy of the notch has its whole regulator inside the mismatch bench.
     - The regulator's bench plants 2 mV in series with the buffer's feedback input at the highest word. vset moves by 2.0 mV and the held gm by under 0.003 % at every corner (row regulator_offset_gm, at most 0.1 %), for one copy and for an I/Q pair (regulator_pair_offset_gm). The mismatch bench first held two copies, each with its own regulator, and found the regulators' own mismatch far larger than the rail buffer's offset: the I/Q difference had a sigma of 8.7 to 11.8 % over 40 samples per corner. The fourth review's R4.1 replaced the regulator per copy with one regulator for the pair (below).
   * - R3.3
     - high
     - A 2.7 % gm mismatch of a half-size load moves one unit's go by about 31 % at ss -40 C. A design that cancels 70 % of go reads about 24 ohm at the 1 plus 1 word and a small Cgyr word, yet Re Z is negative in about 12 % of dies, and no bench runs the passive row with mismatch.
     - The sizer bounds the cancellation by the 3-sigma low point of Re Z at the lowest word and the smallest Cgyr word, and the mismatch bench steps to that word in the same ngspice runs and fails any sample below 1 ohm.
     - The sizer bounds the low point with the mismatch table (Sizing the notch, The gyrator model). The chosen design has an excess of 0.05 and a predicted low point of 3.5 ohm at ss -40 C, where a design without excess had 59 ohm; an earlier candidate with an excess of 0.05 in fewer, larger units was ruled out at 0.91 ohm. The mismatch bench steps to the 1 plus 1 word with the bank off in every sample, and the project row passive_mismatch holds the lesser Re Z of the two copies to 1 ohm or more. Over 40 samples per corner the least was 13.7 ohm (ss_m40).
   * - R3.4
     - medium
     - At ss -40 C the loop is saturated and the pass device is in triode, so the loop gain is about -41 dB and never crosses unity. A bench that demands a phase margin there either always fails or skips.
     - The loop-gain bench classifies the operating point first. Where the loop is saturated it says so and holds the source-gate voltage and the drop instead, and a missing crossover at any other corner fails.
     - The regulator's bench takes the loop gain by Middlebrook's double injection at both words and every corner, and classifies a loop with gain under 1 at 100 Hz as saturated (rows regulator_loop_lo and regulator_loop_hi). The phase margin is 65 to 96 degrees on the schematic. tests/regulator.test checks one margin against the voltage probe alone and the saturated branch at ss -40 C.
   * - R3.5
     - medium
     - The independent enables allow 66 words with Gm1 or Gm2 empty, which leave G or P without a DC path. A one-unit word halves the lowest rail load again, which takes a buffer set for 60 degrees at two units to about 41 degrees, and the passive row's sweep finds no series resonance there.
     - The decoder emits only words with at least one unit in each of Gm1 and Gm2 and all-off, applies a word at one edge through an update latch, and resets to all-off. The benches take their words from the decoder.
     - The word list is written once, in lib/pumgy/words.tcl. The sizer's evaluation and the notch's benches take their words from it, and tests/words.test fails a word with Gm1 or Gm2 empty and results with one word missing. Still to come: the decoder built on the same list, and the control tests and co-simulation in step 7 (pumgy:control).

The review makes two smaller points. In a stand-in bias loop without its start-up device, leakage restarted the loop within 20 us at 27 C and 85 C, so the startup_removed fault may be caught only at the -40 C corners. On this design's schematic the start-up bench catches it at every corner, with the ratio at 0.16 at ff 85 C the highest. The plan's rail-load figures are corrected to the study's 3.5 mS at a 1 plus 1 word and 14 mS at 2 plus 6 (ss -40 C, first gm_unit). The rail-load bench above gives 1.76 mS per enabled unit on the schematic at ss -40 C and 1.2 V, which agrees.

Fourth review: the I/Q pair, layout parasitics, the common-mode loop, the blocker module and the control
--------------------------------------------------------------------------------------------------------

A fourth review took the sign-off run of the step 3 benches, three studies and an independent deck on the top cell, and then read the changed plan. Its rows R4.1 and R4.5, the I/Q pair on one regulator, are built and kept here. R4.2 to R4.4 and R4.6 to R4.10 come with the next steps (the regulator's accuracy and single operating point, the sizer's wiring model and load ratios, the blocker module and the control), and the open list holds what they cover.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R4.1
     - high
     - Each copy's regulator holds its unit gm only to about 7 % at one sigma, so two copies at w5_5_8 differ by 25 to 33 % at 3 sigma on the schematic, against the 3 % of iq_spread. Two cores on one regulator gave 0.51 to 0.97 % over 40 samples at three corners.
     - An I/Q pair shares one regulator through the pins follow and vddg. The leader (follow low) makes the rail, the follower (follow high) shuts its regulator down, turns its pass device off and releases its rail pull-down. The leader's pass device is sized by the sizer for two cores. The regulator's own spread, which now moves both copies together, is the next step's row regulator_gm_spread.
     - cells/notch.spice has the pins follow and vddg (``bin/pumgy netlist``), and tests/netlist.test (netlist-5.7) runs the regulator alone in three states at tt_27: follow high leaves the pass device off and the rail neither driven nor pulled down with every unit on, and follow low leads and pulls the rail down all-off. The mismatch bench runs the I copy as leader and the Q copy as follower with the strap, each under its own mismatch, in one ngspice start per sample. In the sign-off run of this change (40 samples per corner, schematic) iq_spread is met at every corner, with 3-sigma points from -0.59 and +0.69 % (ff_85) to -1.05 and +1.18 % (ss_m40) (The notch and its benches, Mismatch). One copy's notch spreads by 6.6 to 9.6 % at one sigma (stretch row mismatch_notch_spread), which the next step must bring to the 5 % at 3 sigma of regulator_gm_spread.
   * - R4.5
     - high
     - If the I copy is reset to all-off while the Q copy holds a word, the leader's regulator shuts down and Q's units sit on a dead rail. The follower's decoupling stays on the shared rail, so the rail pole at the lightest load halves and the heaviest load doubles. A 0.3 mV rail difference at 5.3 mA leaves the strap 57 mohm, which a "c" extraction cannot see.
     - Both copies take the same word from one control latch. The regulator's rows run on one copy and on the pair at the lowest and the highest word. The strap is a few squares of top metal whose resistance is computed and put into the mismatch bench.
     - The word rule stands in the port table and the introduction of The notch and its benches. The regulator's bench runs one copy (reg) and the pair (reg_pair, a second regulator with follow high and its ten units at the far end of the strap), and every gating row of the single copy is repeated for the pair (regulator_pair_*), met at every corner on the schematic. The pair's rail pole at the lowest word is 23 to 245 MHz against one copy's 28 to 277 MHz, and its phase margin 83 to 95 degrees at the two words. The notch's start-up bench runs the pair as well, with the follower's core turning on with the leader (rows startup, startup_current and regulator_notch_pair_turnon_*). The strap is one square of met5, 50 by 50 um in the kit's sky130_fd_pr__res_generic_m5. The mismatch bench puts it between the two vddg pins and reads 16.7 to 38.6 mohm over the corners from a twin of it (row regulator_strap, at most 50 mohm), and tests/mismatch.test holds it to the kit's sheet resistance by hand at tt_27 and ss_85 within 1 %. The pair's bench reads the strap's drop under the follower's units at full Gm as 0.042 to 0.093 mV (row regulator_pair_strap_hi, at most 0.3 mV), which tests/regulator.test holds to the follower's current times 27.5 mohm within 3 % at tt_27. The word rule itself is enforced by the control step, which is not built yet (pumgy:control).

Open points
-----------

The review asks for this check, which the "Verification" section of "PUMGY architecture" does not list and no step schedules yet:

- The sizer's area estimate against signoff's area figure of the drawn notch (DR7).
