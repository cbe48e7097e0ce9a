Sizing the notch
================

``bin/pumgy size`` turns the specification's rows into design/notch.tcl: the gm_unit sizes, the unit counts of Gm1 and Gm2, Cnotch, the Cgyr bank with its switches, the gm target that the regulator holds and the rail it is predicted to set at each corner, and the regulator's pass device with the rest of its devices (the step resistor for the gm target, header and footer copies in the unit's proportion, the integrator's and the rail's MiM, and the fixed amplifier and mirror sizes listed in the sizer; Rail regulator). It reads only the committed tables (Device, inverter and kit tables) and runs no simulation, so a search takes about 12 s on this machine. The default target is read from signoff/notch.limits.toml. Options set another one, for example ``bin/pumgy size -low 20 -rgyr 20 -corners "tt_27 ss_m40 ff_85"``, and ``-out`` writes the design file elsewhere. ``make design`` writes build/design/notch.tcl, and signoff compares it with the committed file.

The chosen design
-----------------

These are from ``bin/pumgy size`` on the committed tables (the run that wrote design/notch.tcl).

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - gm_unit inverters
     - L 0.5 um; INV1 and INV2 nMOS 48 fingers of 2.5 um, pMOS 48 of 5 um; INV3 and INV6 half that; INV4 and INV5 with fingers 5 % wider (a cross-coupled excess of 0.05)
   * - header, footer
     - 168 fingers of 5 um (pfet_01v8_lvt) and 170 of 2.5 um (nfet_01v8_lvt), L 0.35 um
   * - word structure
     - 5 units in Gm1, 5 in Gm2
   * - Cnotch
     - 16 MiM units of 29.34 by 29.34 um per pin
   * - Cgyr bank
     - 4 bits of 1, 2, 4 and 8 MiM units of 14.02 by 14.02 um per half, nMOS switches of 4, 7, 13 and 25 fingers of 2.5 um
   * - gm target
     - 1.952 mS per unit at ss_m40 and ss_85, 2.244 mS at tt, 2.640 mS at ff
   * - pass device
     - 1826 fingers of 10 um, L 0.5 um, for the two cores of an I/Q pair
   * - strap between the pair's vddg pins
     - one square of met5, 50 by 50 um

Predicted figures of the chosen design, worst over the seven corners (word n1+n2/bank code):

.. list-table::
   :header-rows: 1

   * - Row
     - Predicted
     - Corner, word
     - Limit
     - Margin
   * - tune_low
     - 23.2 MHz
     - ff_m40, 1+1/15
     - at most 25 MHz
     - 1.08
   * - tune_high
     - 85.4 MHz
     - ss_85, 5+5/0
     - at least 80 MHz
     - 1.07
   * - rgyr
     - 14.9 ohm
     - ff_85, 5+5/15
     - at most 25 ohm
     - 1.18 (after the model allowance of 1.42)
   * - passive
     - 1.37 ohm
     - ff_m40, 5+5/0
     - at least 1 ohm
     - 1.37
   * - passive, 3-sigma low point
     - 3.49 ohm
     - ss_m40, 1+1/0
     - at least 1 ohm
     - 3.49
   * - supply_current
     - 3.70 mA
     - ff_85
     - at most 15 mA
     - 4.06
   * - area
     - 177,334 um2
     -
     - at most 200,000 um2
     - 1.13
   * - tune_step (stretch)
     - 4.9 %
     - ff_85, 29.3 to 30.7 MHz
     - at most 5 %
     - 1.01

The rail that holds the target is 1.19 V at ss_m40 (the regulator is saturated there), 0.94 V at tt_27 and 0.74 V at ff_85. These figures hold for the schematic with the kit's junction areas. The wiring that extraction adds at P and G is not in the model yet.

The notch against the sizer
---------------------------

The sizer's figures of the committed design at each corner (``bin/pumgy predict``, which solves every legal word with the sizer's model and takes each figure as the benches do) beside the notch's benches on the schematic (``signoff sim signoff/notch.toml BENCH --schematic``; The notch and its benches). Each cell gives the sizer's figure, the bench's and the sizer's error. The cross-check's targets are 5 % in frequency and 15 % in Rgyr.

.. list-table::
   :header-rows: 1

   * - Corner
     - f_low (MHz)
     - f_high (MHz)
     - rgyr_max (ohm)
     - rgyr_min (ohm)
     - idd (mA)
     - step (%)
   * - tt_27
     - 17.95 / 17.76, +1.1 %
     - 104.6 / 104.0, +0.6 %
     - 6.30 / 8.09, -22 %
     - 2.36 / 3.99, -41 %
     - 2.70 / 2.75, -2.0 %
     - 2.22 / 2.26
   * - tt_m40
     - 18.13 / 17.93, +1.1 %
     - 108.4 / 107.2, +1.1 %
     - 5.02 / 6.34, -21 %
     - 1.81 / 3.04, -40 %
     - 2.30 / 2.32, -1.0 %
     - 2.30 / 2.32
   * - tt_85
     - 17.57 / 17.41, +0.9 %
     - 101.1 / 101.0, +0.1 %
     - 9.57 / 11.58, -17 %
     - 4.76 / 6.55, -27 %
     - 3.05 / 3.14, -2.6 %
     - 2.09 / 2.03
   * - ss_m40
     - 14.53 / 14.37, +1.1 %
     - 90.8 / 89.7, +1.2 %
     - 5.87 / 7.13, -18 %
     - 2.33 / 3.49, -33 %
     - 1.99 / 1.99, 0.0 %
     - 2.15 / 2.16
   * - ss_85
     - 14.23 / 14.11, +0.9 %
     - 85.3 / 85.1, +0.2 %
     - 8.72 / 11.02, -21 %
     - 3.66 / 5.69, -36 %
     - 2.61 / 2.66, -2.0 %
     - 2.12 / 2.13
   * - ff_m40
     - 23.18 / 22.94, +1.0 %
     - 132.1 / 130.8, +1.0 %
     - 3.94 / 5.24, -25 %
     - 1.06 / 2.27, -53 %
     - 2.73 / 2.79, -2.1 %
     - 2.98 / 3.02
   * - ff_85
     - 22.11 / 21.93, +0.8 %
     - 122.3 / 122.1, +0.1 %
     - 14.54 / 15.96, -8.9 %
     - 9.54 / 10.78, -11.5 %
     - 3.70 / 3.83, -3.4 %
     - 4.97 / 4.06

The notch frequency meets its target at every corner. The sizer's worst Rgyr at full Gm is within 15 % only at ff_85, and its least Re Z only there, so both are listed misses at the other six corners. The rgyr row's own margin is taken on the model's figure times its allowance (1.42), which covers the bench at every corner (8.09 against 6.30 x 1.42 = 8.94 ohm at tt_27). The passive row has no allowance, and there the model reads low, which is the safe side. The step figure differs most at ff_85 (4.97 against 4.06 %), which was not looked into.

The cause was found. The cross-coupled inverters INV4 and INV5 are drawn with fingers 5.2 % wider than the diode loads (2.63 against 2.5 um for the nMOS), and the kit's models give the wider finger 0.7 % less gm per um. In an operating point of the unit at tt_27 on the bench's rail, gm5 / gm3 is 1.0448 where the widths give 1.052, so the unit's go is 88.4 uS where the model, which takes both from the table's 2.5 um fingers, gives 81.1 uS. At full Gm the units' gate-drain coupling cancels about three quarters of the go term of Re Z (14.6 against 3.99 ohm at w5_5_0, tt_27), so that 8 % of go becomes 22 to 41 % of Re Z. With the model's excess set to the 0.0448 that the operating point shows, its worst Rgyr at full Gm came to 7.71 ohm at tt_27 (-4.6 %), 15.85 ohm at ff_85 (-0.7 %) and 5.21 ohm at ff_m40 (-0.7 %), and its least Re Z to 3.61, 10.71 and 2.19 ohm (-9.4, -0.7 and -3.9 %). That was a run of ``pumgy::notch::predictions`` with the excess overridden, not a change of the sizer. Fixing the model needs the gm of a finger of the realized width from the kit at every corner and length, and a rerun of the sizer, which may choose another design; neither is done here.

The gm target
-------------

The regulator holds one unit's gm at a fixed multiple of 1/R of a poly reference. At ss -40 C the supply cannot reach that gm, so the loop saturates and the pass device, header and footer drop at most 10 mV together (the plan's "Rail regulator"). The target u is therefore the unit's gm at ss_m40 on a 1.19 V inverter rail, taken from the trip-point inverter table (0.1627 mS for the table's inverter at L 0.5 um, 1.952 mS for the chosen unit of twelve of them). At the other corners the target moves with the reference resistor, as R(ss_m40) over R(corner), read from the resistor tables: 1.149 at tt, 1.352 at ff and 1.000 at ss_85. The reference is res_xhigh_po in series with the share of res_high_po that cancels the slope from -40 C to 85 C at tt. In ngspice that share is 2.8 %, because the kit's res_xhigh_po body is a voltage-dependent behavioural resistor there and ngspice drops the model's temperature coefficients, so res_xhigh_po moves by only -0.03 % over temperature (Device, inverter and kit tables, Poly resistor tables). The pair therefore cancels the simulator's coefficients, not those of silicon.

The pass device and the strap
-----------------------------

An I and a Q notch share the leader's regulator (The notch and its benches), so the sizer sizes the pass device for two cores at full Gm: twice the supply current that it predicts at ss_m40, where the pass device, header and footer may drop 10 mV together and the switches take 5 mV of it. The width follows from the switch table's RpW at a source-gate voltage of 1.15 V with the wiring allowance of 1.9. The supply current it doubles includes the regulator's own current, which only the leader draws, so the device comes out a little wide.

The pass device's length is a trade between that width and its leakage. With the gate at vdd the pass device still leaks into vddg, most at ff_85, and at the lightest word (one unit in each of Gm1 and Gm2) the rail can then sit on the leakage. At L 0.35 um the pass device of two cores (1202 fingers) leaks about 0.75 mA at ff_85, about as much as the 1 plus 1 word draws. After turn-on at that word the rail then stayed at 0.704 V for 16 us while the integrator brought vset up from 0 V, and it still moved by 3.3 mV peak to peak 20 us after the event, against the 1 mV row (the notch's start-up bench, at ff_85). All-off, the two copies' pass devices held the shared rail at 0.41 V against the leader's pull-down. The sizer therefore takes the shortest of 0.35, 0.5 and 0.7 um whose leakage at every corner, from the device table's current at a source-gate voltage of 0 and the drop from vdd to the predicted rail, stays under a quarter of two units' current. That gives L 0.5 um and 1826 fingers, whose leakage at ff_85 is about 0.11 mA, a sixth of the 1 plus 1 word's units. After turn-on the rail then settles within a few microseconds at every corner, and the regulator's and the start-up bench's rows hold for one copy and for the pair.

The sizer's area estimate keeps its allowance of 10,000 um2 for the regulator's devices, which does not cover this pass device. At the unit's finger pitch its 1826 fingers span about 14,400 um2 of gate and diffusion, and about 43,000 um2 with a 10 um bus band on each side as the unit's rows have. The 601 fingers of one core at L 0.35 um spanned about 3,800 and 11,500 um2, so the allowance was short before as well. Every copy carries the leader's pass device, since the two copies of a pair are one cell. When the pass device of 1202 fingers at L 0.35 um alone was added to the estimate, the search chose another design (6 plus 9 units of size 7) and every figure of this one would change. The allowance is therefore left as it is until the regulator is drawn and resized, and the gap stands here and in the reason of the open area row.

The strap between the two copies' vddg pins is one square of met5, 50 by 50 um (the sizer's ``strap``), written into the design file. The kit's sky130_fd_pr__res_generic_m5 gives it 27.5 mohm at tt and 38.6 mohm at ss_85, under the 50 mohm that keeps the two cores' rails within 0.3 mV. The mismatch bench puts it between the two pins, and the regulator's pair bench reports its drop.

The unit model
--------------

Every inverter of gm_unit has the same L and the table's pMOS-to-nMOS ratio, so all of them sit at the same trip point, and the inverter table gives everything at once. The model finds the inverter rail where the transconductor's gm equals the target (interpolating between table rails with the fraction of log gm, currents and conductances on a log scale), then takes the supply current of all six inverters and the header and footer drop from the switch table. vddg is the inverter rail plus that drop. The two-port of the unit's differential half circuit is assembled from the table's small-signal columns for a transconductor of size a, diode loads b = a/2 and a cross-coupled pair c = b (1 + e):

.. code-block:: text

   y11 = a y11inv      y12 = a y12inv      y21 = a y21inv
   y22 = (a + b + c) y22inv + (b + c) y11inv + (b - c) (y12inv + y21inv)

Its real part gives go = (a + b + c) gds + (b - c) gm. A disabled unit is built the same way from the table's off columns, which are measured on a pair of inverters driven in antiphase with their shared inner rails floating behind off switches. At ff_85 a disabled unit still presents about 9 uS differentially, and it matters at the low words.

The table's inverter is drawn in four fingers of 2.5 um (nMOS) and 5 um (pMOS), and gm_unit is drawn in the same fingers, because the kit bins its models by finger width. With a table of one 10 um finger the model's gm was 4 % high. Every transistor of the netlists and of the small-signal and switch tables carries the drain and source areas and perimeters of its fingers (lib/pumgy/netlist.tcl, as the kit's xschem symbols compute them), because the kit's subcircuits default them to zero and would leave the junction capacitance out. The DC decks of the device, trip-point inverter and mismatch tables leave them out.

The gyrator model
-----------------

With every admittance of the half circuit of the form g + jwC, the port impedance is Z = A(s) / (s Cn D(s)), where D is of second order, and the sign of Im Z is that of -Q(w^2) with Q a quadratic. The notch, the lowest frequency where Im Z rises through zero, is therefore Q's lower root, and a word whose Q has no positive root has no series resonance. Re Z at the notch follows directly. This closed form costs about 10 us per word. The series resistance of a bank switch is folded into G as g + jwC at the frequency found last, and the notch is solved again until it settles to 1e-6. A resistance Rs in series with Cg raises the port's Re Z by 2 Rs Cg / Cn, and each bit's switch is sized so that w (Rs/2) C is 0.03 at 80 MHz.

The mismatch bound of the third review (R3.3) is taken at the 1 plus 1 word with the bank off. The go of each single unit spreads with its loads' gm, and the mismatch table gives the spread of one table inverter's gm. A load of b table inverters spreads by sqrt(b) less, so the unit's differential go has a standard deviation of gm sigma sqrt((b + c) / 2). The model moves go of the Gm1 unit and of the Gm2 unit by that amount in turn, and the 3-sigma low point is Re Z less three times the root sum of the two changes.

The area estimate counts one MiM array for the two Cnotch (interleaved) and one for the bank, each of units at the kit generator's pitch (the capm size plus 1.6 um) with a ring of dummy units, the units as layout/gm_unit.tcl draws them (the estimate gives 8,689 um2 where signoff measured 8,720 um2 for the drawn gm_unit), and an allowance for the regulator's devices of 10,000 um2 plus the 10 pF of rail decoupling MiM that the design file's regulator carries (six units of 28.72 um), without a dummy ring. The regulator's current is an allowance of 150 uA of bias plus a replica of a quarter of one input pair. The drawn regulator has two whole copies of INV1 in its replica. Its bench prints the supply current of the regulator with ten units at the highest word (stretch row regulator_supply_hi). On the schematic it is 1.99 mA at ss_m40, as the sizer predicts, and 3.83 mA at ff_85 against the sizer's 3.70 mA (``bin/pumgy regulator -corner CORNER``, Rail regulator), so the allowance is about 0.13 mA short at the fast corner, where the supply row keeps a margin of 3.9. Both allowances stay until the regulator is laid out.

The search
----------

The search covers the length of the units (0.35, 0.5 and 0.7 um, one length for both transconductors, because one replica regulates the shared rail), the cross-coupled excess e (0, 0.05, 0.1 and 0.15), the unit counts (2 to 6 in Gm1, up to 14 in Gm2), Cnotch and the bank, and the width of the unit. Two invariants of the plan's "Early budget" make it quick. Widening the unit by k scales every admittance by k, so a design of size k has the notch of size 1 with Cnotch and Cgyr divided by k and 1/k of its impedance. Each length and excess is therefore characterised once at size 1 at every corner. A unit whose go is not positive at some corner latches and is dropped.

For each word structure the largest Cnotch that keeps the full-Gm notch at 80 MHz plus 8 % at every corner follows from Q, which is linear in Cnotch at a fixed frequency. The screening tries five fractions of it (1, 0.6, 0.4, 0.25 and 0.15). A smaller Cnotch costs less MiM and raises Rgyr, so the size that the area allows trades against it. For each, the least bank that brings the 1 plus 1 word to 25 MHz less 8 % follows from Q, which is quadratic in Cgyr. Rgyr at full Gm with the bank off and on, the least Re Z, the 3-sigma low point at -40 C, the current and the area then give a margin per row as a function of the size, and the size with the largest least margin is kept.

The best candidate of each unit type and the next best, five in all, are then drawn: the unit in whole fingers whose count halves for the loads and again for the common-centroid halves, Cnotch in MiM units of at most 30 um, and a bank that reaches far enough to carry each Gm word down to its lower neighbour within the step target wherever their notches lie inside the range, with a least bit that moves the notch by at most four fifths of the step. Every legal word (at least one unit in each of Gm1 and Gm2, any bank code) is then solved at every corner. Where the step-filling bank costs a binding row, the bank for twice the step and then the bank for the range alone are tried. The chosen design meets every binding row and, if it can, the step row, with the largest least margin.

Two allowances sit in the model. The switches are sized for the 5 mV budget at ss_m40 on the full rail, keeping a twentieth in hand, with their schematic drop taken 1.9 times for the wiring, the largest extracted over schematic ratio of the units drawn so far: 1.52 for the first gm_unit, 1.89 for a unit in 2.5 um fingers with 6 um bus bands, and with the 10 um bands of layout/gm_unit.tcl 1.40 for a unit of 67 switch fingers and 1.79 for one of 136, whose rails are longer. The chosen unit, with 170, dropped 4.76 mV after extraction at ss_m40 (``signoff sim signoff/notch.toml unit --corner ss_m40``, row unit_switch_drop), 2.56 mV on the schematic. The rgyr row's margin is taken on the model's figure times 1.05 + 0.45 (F - 1), where F is the unit's cancellation at its worst corner, its go without the cross-coupled pair over its go with it. Without excess (F of 1) the model's Re Z agreed with ngspice AC of the notch core within 4 %. With an excess of 0.05 (F of 1.4 to 1.9) go is a difference of the loads' gm, and ngspice read the worst Re Z at full Gm up to 1.33 times the model's. For the chosen unit F is 1.92 and the allowance 1.45 (1.42 in the sizer's own report, which takes F at size 1).

The trade-off
-------------

The realized candidates of the same run (the others were passed over, because their screening margin lay under the chosen one's realized margin):

.. list-table::
   :header-rows: 1

   * - L (um)
     - e
     - Gm1 + Gm2
     - Size
     - Worst Rgyr (ohm)
     - 3-sigma low (ohm)
     - Step (%)
     - Area (um2)
     - Outcome
   * - 0.5
     - 0
     - 6 + 9
     - 7
     - 23.5
     - 58.8
     - 2.9
     - 161,048
     - meets every row with a least margin of 1.01 (Rgyr)
   * - 0.35
     - 0
     - 6 + 14
     - 3
     - 18.9
     - 37.8
     - 5.8
     - 188,491
     - misses the step row (5.8 % at ff_m40); least binding margin 1.06 (area)
   * - 0.5
     - 0.05
     - 5 + 5
     - 12
     - 14.9
     - 3.49
     - 4.9
     - 177,334
     - chosen, least margin 1.13 (area)
   * - 0.5
     - 0
     - 5 + 11
     - 7
     - 17.6
     - 61.5
     - 19.3
     - 153,703
     - range-only bank, misses the step row

The L 0.5 um units win because their inverter's gm/gds is 1.4 to 1.9 times that of L 0.35 um units on a 0.9 V rail (31.1 against 20.0 at tt_27, 27.4 against 14.3 at ff_85, from ``bin/pumgy lookup inverter_CORNER gm/gds -l L -rail 0.9``), while their self-loaded notch still clears 80 MHz with Cnotch to spare. No L 0.7 um structure reaches both ends of the range: its own capacitance keeps the full-Gm notch under the top, or the 1 plus 1 word cannot be brought down, and an excess of 0.1 and above latches at L 0.7 um (0.15 at L 0.5 um). A cross-coupled excess of 0.05 roughly halves go and so lowers Rgyr, which leaves room for a 4-bit bank that fills the steps between Gm words, but it amplifies mismatch into the 1 plus 1 word's Re Z (3.49 ohm at the 3-sigma low point, against 59 ohm without excess) and costs the larger model allowance. Filling the steps costs Rgyr, because the bank that does it sits at G at full Gm too.

Checks
------

tests/sizer.test holds the sizer to other methods and to its own edges.

- The gyrator model against the equation module's linear AC (ngspice) at the paper's point, with and without 10 pF at P: notch within 0.5 % and Re Z within 1 %. A resistance in series with Cgyr raises Re Z by 2 Rs Cg / Cn within 2 %.
- The unit model against the unit bench (benches/gm_unit.sp with its regulated rail at the predicted vddg) on the committed schematic. At tt_27 the model gives gm 2.244 mS, go 81.1 uS and 251.7 uA where the bench gives 2.234 mS, 88.7 uS and 249.4 uA; at ff_85 2.640 mS, 173.0 uS and 350.5 uA against 2.609 mS, 178.0 uS and 344.0 uA. The limits are 5 % on gm and current and 15 % on go.
- The model's notch against ngspice AC of the transistor units (benches/sizer_check.sp, Cnotch and the bank ideal at the model's values, vddg at the predicted rail) for the full-Gm and 1 plus 1 words with the bank off and on at tt_27, ss_m40 and ff_85. The notch must agree within 3 %, the model's worst Re Z at full Gm times its allowance must cover ngspice's, and the model must not read Re Z more than 3 % above ngspice at any of the words.
- The worst corner of each row picked with unequal values in both orders, a maximum and a minimum one step inside and outside their limits, a word without a notch failing its row, a range of 25 to 800 MHz (no candidate, best figure about 565 MHz, no file written), a garbled or negative target, an unknown option or corner, a missing table and a limits file without a row's bound.

The transistor cross-check of the whole notch core, with its MiM units and bank switches at all seven corners, is in notch_core and cgyr_bank, Transistor cross-check.
