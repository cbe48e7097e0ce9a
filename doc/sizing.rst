Sizing the notch
================

``bin/pumgy size`` turns the specification's rows into design/notch.tcl: the gm_unit sizes, the unit counts of Gm1 and Gm2, Cnotch, the Cgyr bank with its switches, the gm target that the regulator holds and the rail it is predicted to set at each corner, and the regulator's pass device. It reads only the committed tables (doc/tables.rst) and runs no simulation, so a search takes a few seconds. The default target is read from signoff/notch.limits.toml. Options set another one, for example ``bin/pumgy size -low 20 -rgyr 20 -corners "tt_27 ss_m40 ff_85"``, and ``-out`` writes the design file elsewhere. ``make design`` writes build/design/notch.tcl, and signoff compares it with the committed file.

The chosen design
-----------------

These are from ``bin/pumgy size`` on the committed tables (the run that wrote design/notch.tcl).

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - gm_unit inverters
     - L 0.5 um; INV1 and INV2 nMOS 24 fingers of 2.5 um, pMOS 24 of 5 um; INV3 to INV6 half that; no cross-coupled excess
   * - header, footer
     - 67 fingers of 5 um (pfet_01v8_lvt) and 67 of 2.5 um (nfet_01v8_lvt), L 0.35 um
   * - word structure
     - 6 units in Gm1, 12 in Gm2
   * - Cnotch
     - 14 MiM units of 30 by 30 um per pin
   * - Cgyr bank
     - 3 bits of 1, 2 and 4 MiM units of 15.15 by 15.15 um per half, nMOS switches of 2, 4 and 7 fingers of 5 um
   * - gm target
     - 0.976 mS per unit at ss_m40 and ss_85, 1.122 mS at tt, 1.320 mS at ff
   * - pass device
     - 537 fingers of 10 um, L 0.35 um

Predicted figures of the chosen design, worst over the seven corners (word n1+n2/bank code):

.. list-table::
   :header-rows: 1

   * - Row
     - Predicted
     - Corner, word
     - Limit
     - Margin
   * - tune_low
     - 15.2 MHz
     - ff_m40, 1+1/7
     - at most 25 MHz
     - 1.64
   * - tune_high
     - 85.8 MHz
     - ss_85, 6+12/0
     - at least 80 MHz
     - 1.07
   * - rgyr
     - 22.0 ohm
     - ff_85, 6+12/7
     - at most 25 ohm
     - 1.03 (after the model allowance of 1.1)
   * - passive
     - 8.1 ohm
     - ff_m40, 6+12/0
     - at least 1 ohm
     - 8.12
   * - passive, 3-sigma low point
     - 59.5 ohm
     - ss_m40, 1+1/0
     - at least 1 ohm
     - 59.5
   * - supply_current
     - 3.29 mA
     - ff_85
     - at most 15 mA
     - 4.56
   * - area
     - 160,365 um2
     -
     - at most 200,000 um2
     - 1.25
   * - tune_step (stretch)
     - 3.5 %
     - ff_m40, 28.2 to 29.2 MHz
     - at most 5 %
     - 1.44

The rail that holds the target is 1.19 V at ss_m40 (the regulator is saturated there), 0.94 V at tt_27 and 0.74 V at ff_85. The Rgyr margin is thin, and the figures hold for the schematic. The capacitance that extraction adds at P and G will raise Rgyr, and it is not in the model yet.

The gm target
-------------

The regulator holds one unit's gm at a fixed multiple of 1/R of a poly reference. At ss -40 C the supply cannot reach that gm, so the loop saturates and the pass device, header and footer drop at most 10 mV together (the plan's "Rail regulator"). The target u is therefore the unit's gm at ss_m40 on a 1.19 V inverter rail, taken from the trip-point inverter table (0.1627 mS for the table's inverter at L 0.5 um, 0.976 mS for the chosen unit of six of them). At the other corners the target moves with the reference resistor, as R(ss_m40) over R(corner), read from the resistor tables: 1.149 at tt, 1.352 at ff and 1.000 at ss_85. The reference is res_xhigh_po in series with the share of res_high_po that cancels the slope from -40 C to 85 C at tt. In ngspice that share is 2.8 %, because the kit's res_xhigh_po body is a voltage-dependent behavioural resistor there and ngspice drops the model's temperature coefficients, so res_xhigh_po moves by only -0.03 % over temperature (doc/tables.rst). The pair therefore cancels the simulator's coefficients, not those of silicon.

The unit model
--------------

Every inverter of gm_unit has the same L and the table's pMOS-to-nMOS ratio, so all of them sit at the same trip point, and the inverter table gives everything at once. The model finds the inverter rail where the transconductor's gm equals the target (interpolating between table rails with the fraction of log gm, currents and conductances on a log scale), then takes the supply current of all six inverters and the header and footer drop from the switch table. vddg is the inverter rail plus that drop. The two-port of the unit's differential half circuit is assembled from the table's small-signal columns for a transconductor of size a, diode loads b = a/2 and a cross-coupled pair c = b (1 + e):

.. code-block:: text

   y11 = a y11inv      y12 = a y12inv      y21 = a y21inv
   y22 = (a + b + c) y22inv + (b + c) y11inv + (b - c) (y12inv + y21inv)

Its real part gives go = (a + b + c) gds + (b - c) gm. A disabled unit is built the same way from the table's off columns, which are measured on a pair of inverters driven in antiphase with their shared inner rails floating behind off switches. At ff_85 a disabled unit still presents about 9 uS differentially, and it matters at the low words.

The table's inverter is drawn in four fingers of 2.5 um (nMOS) and 5 um (pMOS), and gm_unit is drawn in the same fingers, because the kit bins its models by finger width. With a table of one 10 um finger the model's gm was 4 % high.

The gyrator model
-----------------

With every admittance of the half circuit of the form g + jwC, the port impedance is Z = A(s) / (s Cn D(s)), where D is of second order, and the sign of Im Z is that of -Q(w^2) with Q a quadratic. The notch, the lowest frequency where Im Z rises through zero, is therefore Q's lower root, and a word whose Q has no positive root has no series resonance. Re Z at the notch follows directly. This closed form costs about 10 us per word. The series resistance of a bank switch is folded into G as g + jwC at the frequency found last, and the notch is solved again until it settles to 1e-6. A resistance Rs in series with Cg raises the port's Re Z by 2 Rs Cg / Cn, and each bit's switch is sized so that w (Rs/2) C is 0.03 at 80 MHz.

The mismatch bound of the third review (R3.3) is taken at the 1 plus 1 word with the bank off. The go of each single unit spreads with its loads' gm, and the mismatch table gives the spread of one table inverter's gm. A load of b table inverters spreads by sqrt(b) less, so the unit's differential go has a standard deviation of gm sigma sqrt((b + c) / 2). The model moves go of the Gm1 unit and of the Gm2 unit by that amount in turn, and the 3-sigma low point is Re Z less three times the root sum of the two changes.

The area estimate counts one MiM array for the two Cnotch (interleaved) and one for the bank, each of units at the kit generator's pitch (the capm size plus 1.6 um) with a ring of dummy units, the units as layout/gm_unit.tcl draws them (the estimate gives 4,380 um2 where signoff measured 4,395 um2 for the drawn gm_unit), and an allowance for the regulator of 10,000 um2 plus 10 pF of decoupling MiM without a dummy ring. The regulator's current is an allowance of 150 uA of bias plus a replica of a quarter of one input pair. Both are replaced when the regulator is sized.

The search
----------

The search covers the length of the units (0.35, 0.5 and 0.7 um, one length for both transconductors, because one replica regulates the shared rail), the cross-coupled excess e (0, 0.05, 0.1 and 0.15), the unit counts (2 to 6 in Gm1, up to 14 in Gm2), Cnotch and the bank, and the width of the unit. Two invariants of the plan's "Early budget" make it quick. Widening the unit by k scales every admittance by k, so a design of size k has the notch of size 1 with Cnotch and Cgyr divided by k and 1/k of its impedance. Each length and excess is therefore characterised once at size 1 at every corner. A unit whose go is not positive at some corner latches and is dropped.

For each word structure the largest Cnotch that keeps the full-Gm notch at 80 MHz plus 8 % at every corner follows from Q, which is linear in Cnotch at a fixed frequency. The screening tries five fractions of it (1, 0.6, 0.4, 0.25 and 0.15). A smaller Cnotch costs less MiM and raises Rgyr, so the size that the area allows trades against it. For each, the least bank that brings the 1 plus 1 word to 25 MHz less 8 % follows from Q, which is quadratic in Cgyr. Rgyr at full Gm with the bank off and on, the least Re Z, the 3-sigma low point at -40 C, the current and the area then give a margin per row as a function of the size, and the size with the largest least margin is kept.

The best candidate of each unit type and the next best, five in all, are then drawn: the unit in whole fingers whose count halves for the loads and again for the common-centroid halves, Cnotch in MiM units of at most 30 um, and a bank that reaches far enough to carry each Gm word down to its lower neighbour within the step target wherever their notches lie inside the range, with a least bit that moves the notch by at most four fifths of the step. Every legal word (at least one unit in each of Gm1 and Gm2, any bank code) is then solved at every corner. Where the step-filling bank costs a binding row, the bank for twice the step and then the bank for the range alone are tried. The chosen design meets every binding row and, if it can, the step row, with the largest least margin.

Two allowances sit in the model. The switches are sized for the 5 mV budget at ss_m40 on the full rail, keeping a twentieth in hand, with their schematic drop taken 1.52 times for the wiring. This is the extracted over schematic ratio of the first gm_unit. A unit in 2.5 um fingers showed 1.89 while its bus bands were 6 um high, and 1.40 once layout/gm_unit.tcl widened them to 10 um. The chosen unit dropped 4.13 mV after extraction at ss_m40 (``signoff sim signoff/notch.toml unit --corner ss_m40``, row unit_switch_drop). The rgyr row's margin is taken on the model's figure times 1.1, because a design with a cross-coupled excess of 0.05 read Re Z in ngspice AC up to 15 % above the model at tt_27 and 5.5 % at ff_85, where its go, a difference of the loads' gm, was up to 9 % low. For the chosen design (no excess) the model and ngspice agree within 2 % (below).

The trade-off
-------------

The five realized candidates of the same run:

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
     - 6 + 11
     - 6
     - 22.5
     - 58.6
     - 3.8
     - 154,022
     - Rgyr over its allowance (22.5 times 1.1 is above 25)
   * - 0.5
     - 0.05
     - 4 + 5
     - 11
     - 17.8
     - 0.91
     - 1.8
     - 152,038
     - fails the 3-sigma low point at ss_m40
   * - 0.35
     - 0
     - 3 + 14
     - 3
     - 17.1
     - 34.7
     - 23.6
     - 208,154
     - over the area
   * - 0.35
     - 0.05
     - 2 + 10
     - 4
     - 18.4
     - 3.5
     - 1.9
     - 195,064
     - Rgyr over its allowance with the step bank, area margin 1.03
   * - 0.5
     - 0
     - 6 + 12
     - 6
     - 22.0
     - 59.5
     - 3.5
     - 160,365
     - chosen

The L 0.5 um units win because their inverter's gm/gds is 1.4 to 1.9 times that of L 0.35 um units on a 0.9 V rail (31.1 against 20.0 at tt_27, 27.4 against 14.3 at ff_85, from ``bin/pumgy lookup inverter_CORNER gm/gds -l L -rail 0.9``), while their self-loaded notch still clears 80 MHz with Cnotch to spare. No L 0.7 um structure reaches both ends of the range: its own capacitance keeps the full-Gm notch under the top, or the 1 plus 1 word cannot be brought down, and e of 0.1 and above latches at L 0.7 um (0.15 at L 0.5 um). Q-enhancement lowers Rgyr but amplifies mismatch into the 1 plus 1 word's Re Z. The 4 + 5 candidate with e = 0.05 has the lowest Rgyr, and its 3-sigma low point is 0.91 ohm at ss_m40, so the chosen design has no excess. Filling the steps between Gm words costs Rgyr, because the bank that does it sits at G at full Gm too. The chosen design spends its Rgyr margin on that and meets the tune_step stretch row.

Checks
------

tests/sizer.test holds the sizer to other methods and to its own edges.

- The gyrator model against the equation module's linear AC (ngspice) at the paper's point, with and without 10 pF at P: notch within 0.5 % and Re Z within 1 %. A resistance in series with Cgyr raises Re Z by 2 Rs Cg / Cn within 2 %.
- The unit model against the unit bench (benches/gm_unit.sp with its regulated rail at the predicted vddg) on the committed schematic. At tt_27 the model gives gm 1.122 mS, go 68.8 uS and 124.3 uA where the bench gives 1.117 mS, 68.5 uS and 123.3 uA; at ff_85 1.320 mS, 119.3 uS and 173.0 uA against 1.304 mS, 117.1 uS and 170.1 uA. The limits are 5 % on gm and current and 15 % on go.
- The model's notch against ngspice AC of the transistor units (benches/sizer_check.sp, Cnotch and the bank ideal at the model's values, vddg at the predicted rail) for the full-Gm and 1 plus 1 words with the bank off and on at tt_27, ss_m40 and ff_85. The notch agrees within 1.0 % and Re Z within 2.1 % (for example 22.0 against 22.0 ohm at ff_85, full Gm, bank on). The limits are 3 % and the allowance of 10 %.
- The worst corner of each row picked with unequal values in both orders, a maximum and a minimum one step inside and outside their limits, a word without a notch failing its row, a range of 25 to 800 MHz (no candidate, best figure about 565 MHz, no file written), a garbled or negative target, an unknown option or corner, a missing table and a limits file without a row's bound.

The full transistor cross-check of the notch core, with its MiM units and bank switches at all seven corners, comes with the notch core netlists.
