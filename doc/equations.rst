Equations of the notch and the TIA
==================================

The notch is a series resonator. Each port pin reaches the port node P of a gyrator through Cnotch, and the gyrator's two transconductors make P look like an inductor, so the branch drops to a small resistance Rgyr at the notch frequency. lib/pumgy/equations.tcl holds the equations for this branch and for the two-stage TIA it works against, taken from Sections II-A and II-B of the front-end paper ("A CMOS receiver front-end with a tunable base-band notch filter for close-in blockers"). Beside the paper's eq. (2) it gives the full series loss, which the sizer needs wherever Cgyr differs from Cnotch or P carries capacitance. The module also checks the equations against ngspice AC on linear models of the gyrator and the TIA.

Every equation is a procedure in the namespace pumgy::equations with named options in SI units. A missing option, a value that is not a plain number (``10p`` is refused), a negative value and a zero that the equation divides by all fail with a message that names the procedure and the option. Frequencies come back in Hz and the roots of eqs. (7) to (10) in rad/s.

.. code-block:: tcl

   pumgy::equations::series_loss -gm1 8e-3 -gm2 24e-3 -go1 0.184e-3 -go2 0.552e-3
   # 7.6667 (ohm)
   pumgy::equations::full_loss -gm1 8e-3 -gm2 24e-3 -go1 0.184e-3 -go2 0.552e-3 -cg 10e-12 -cn 40e-12
   # 3.3542 (ohm)

The gyrator
-----------

We work on one half of the differential circuit, with Gm and Go per half (the unit's gm and go as its bench measures them). Gm1 senses P and drives the gyrator node G, where Cgyr sits, and Gm2 senses G and drives P with the inverting sign. The output conductance of each stage sits at the node it drives, Go1 at G and Go2 at P. The admittance at P is then

.. code-block:: text

   Y_P = Go2 + s Cp + Gm1 Gm2 / (Go1 + s Cg)

so P sees the inductance Lgyr = Cg/(Gm1 Gm2) with the loss Go1/(Gm1 Gm2) in series, and Go2 and Cp across it. The port impedance is Z = 2 (1/(s Cn) + 1/Y_P), and this doubling is the factor 2 of eq. (2). The linear AC model below solves this expression exactly.

.. list-table::
   :header-rows: 1

   * - Procedure
     - Equation
     - Form
     - Holds when
   * - inductance
     - (1)
     - Lgyr = Cg / (Gm1 Gm2)
     - always, per half circuit
   * - notch_frequency
     - (3)
     - sqrt(Gm1 Gm2 / (Cg Cn)) / 2 pi
     - no capacitance at P and a high notch Q
   * - series_loss
     - (2)
     - Rgyr = 2 (Go1 + Go2) / (Gm1 Gm2)
     - Cg = Cn and no capacitance at P
   * - full_loss
     - none
     - 2 (Go1 (1 + Cp/Cn)^2 + Go2 (Cg/Cn) (1 + Cp/Cn)) / (Gm1 Gm2)
     - Go much smaller than Gm (first order)
   * - full_notch_frequency
     - none
     - sqrt(Gm1 Gm2 / (Cg (Cn + Cp))) / 2 pi
     - a high notch Q
   * - depth
     - (4), (18)
     - ZIFmax / Rgyr
     - the notch on the TIA's peak and ZIFmax much larger than Rgyr
   * - gyrator
     - all
     - a dict of the five gyrator values
     - as above

The full loss follows from Y_P to first order in the output conductances. Near the notch Y_P is jB + G, with B = omega Cp - Gm1 Gm2/(omega Cg) and G = Go2 + Gm1 Gm2 Go1/(omega Cg)^2, so the impedance at P is about -j/B + G/B^2. Im Z is zero where B = -omega Cn, which puts the notch at omega^2 = Gm1 Gm2/(Cg (Cn + Cp)), and Re Z is 2 G/(omega Cn)^2 there. With that omega the Go1 term grows as (1 + Cp/Cn) squared and the Go2 term as (1 + Cp/Cn), so the "roughly (1 + Cp/Cn) squared" of the plan ("PUMGY architecture", section "Early budget") is the bound, reached only when Go1 dominates. Where Cp is zero the full loss is the plan's 2 (Go1 + Go2 Cg/Cn)/(Gm1 Gm2). At the paper's Cgyr of 10 pF it is 3.35 ohm against 7.67 ohm from eq. (2), because Go2, the larger of the two, is scaled down by Cg/Cn = 0.25.

The depth procedure takes Rgyr as an input. Eqs. (4) and (18) both write it out as eq. (2). Pass the full loss instead wherever Cg differs from Cn.

The TIA model
-------------

The TIA of Fig. 6 is an inverting stage gm1 into ro1 parallel co1, a second stage gm2 into ro2 parallel co2 at the output, Rf parallel Cf from the output back to the input, and CIF from the input to ground. Its input impedance is eq. (5). The procedures give the paper's approximations of it.

.. list-table::
   :header-rows: 1

   * - Procedure
     - Equation
     - Form
     - Holds when
   * - dc_impedance
     - (6)
     - (Rf + ro2) / (gm1 gm2 ro1 ro2)
     - gm1 gm2 ro1 ro2 much larger than 1
   * - open_loop_gain
     - (11)
     - Av = gm1 gm2 ro1 ro2
     - always
   * - first_zero, second_zero, first_pole
     - (7), (8), (9)
     - -1/(ro1 co1), -1/((Rf parallel ro2)(Cf + co2)), -1/(Rf Cf)
     - CIF large
   * - pole_pair
     - (10)
     - -(1/(2 Rf Cf) + 1/(2 ro2 Cf) + 1/(2 ro2 CIF) + 1/(2 ro1 co1)) and sqrt(Av)/sqrt(ro1 ro2 co1 CIF)
     - CIF large and co2 small (co2 is not in the form)
   * - peak_frequency
     - (14)
     - the magnitude of the pole pair, over 2 pi
     - as (10)
   * - simple_peak_frequency
     - (15)
     - sqrt(gm1 gm2 / (co1 CIF)) / 2 pi
     - as (10), and gm much larger than 1/ro
   * - peak_impedance
     - (17)
     - Rf (Cf + co2) / (CIF co1 ro1 (1/(Rf Cf) + 1/(Cf ro2) + 1/(CIF ro2) + 1/(co1 ro1)))
     - the pole of (9) close to the zero of (7)
   * - tia
     - all
     - a dict of the values above
     - as above

Eq. (17) is eq. (16) with the usual Q of the pole pair of (10), its imaginary part over twice its real part. The paper's text calls Q "the ratio of the imaginary and real part", which is twice as large, but the printed (17) follows from (16) only with the usual Q, so we keep (17) as printed.

Reading the plain-text copy
---------------------------

The plain-text copy of the paper loses some typesetting. These forms were rebuilt from the derivation around them.

.. list-table::
   :header-rows: 1

   * - Equation
     - In the copy
     - Taken as
   * - (2)
     - "Rgyr ≈ 2 Go1 + Go2 / Gm1Gm2", brackets lost
     - 2 (Go1 + Go2)/(Gm1 Gm2), as eq. (4) writes it
   * - (17)
     - split over several lines after Section III has begun
     - the form in the table above, which follows from (16)
   * - (18)
     - Gm1 Gm2/(Go1 + Go2), square roots lost from its condition
     - ZIFmax/Rgyr with the factor 2 of eq. (4) and the text ("the ratio of BB peak impedance ZIFmax (17) and Rgyr (2)"); the condition compares two frequencies, so the lost roots do not matter

Linear models
-------------

crosscheck_gyrator writes a deck of the differential gyrator with voltage-controlled current sources, runs it in ngspice and returns the notch frequency and Re Z there. Each half has Cnotch from the port to P, Go2 and Cp from P to ground, and Go1 and Cgyr from G to ground. The sources are controlled by the differential voltage at half weight, so each half sees Gm1 and Gm2 and the common mode sees no loop. The port is driven with 1 V differential, and Z is that voltage over the port current.

The notch is the lowest frequency at which Im Z crosses zero from negative to positive, as in the specification. The minimum of abs(Z) is not used, because abs(Z) keeps falling at high frequency through Cnotch in series with the capacitance at P (design review, DR6). The search sweeps a bracket, by default a third to three times the eq. (3) value at 200 points a decade, and fails if Im Z is not negative at the lower edge, if it never crosses, or if the crossing lies in the first or last step, because the notch may then lie outside. A linear sweep of 101 points over the step that holds the crossing follows, and the crossing and Re Z are interpolated between its two points. Brackets set with -low and -high are checked the same way. ngspice stops a decade sweep at the last point of its grid below the stop frequency, so the sweep is extended to the first grid point at or above -high.

crosscheck_tia writes the model of Fig. 6 with the values of Table I, drives its input with 1 A, and returns the DC input impedance from an operating point and the peak of abs(Z) with its frequency. The peak is searched from a tenth to ten times the eq. (14) value, fails on the bracket's edge, and is refined by a linear sweep over the two steps around the largest point. Every run has its own folder with the deck, the logs and the data, under the folder that the caller gives.

Cross-check results
-------------------

The figures below are printed by ``tclsh tests/all.tcl -file equations.test -verbose p`` (tests/equations.test). The gyrator is the paper's Table II with Gm1 of 2 units and Gm2 of 6 (Gm-unit 4 mS, Go-unit 0.092 mS), Cnotch 40 pF and Cp zero unless stated. The TIA is Table I with CIF 40 pF and co2 0.1 pF unless stated.

.. list-table::
   :header-rows: 1

   * - Test
     - Figure
     - Equation
     - Reference
     - Difference
     - Allowed
   * - worked-1.1
     - notch, eq. (3), Cgyr 10 pF
     - 110.27 MHz
     - 110 MHz (paper)
     - +0.24 %
     - 1 %
   * - worked-1.2
     - Rgyr, eq. (2)
     - 7.6667 ohm
     - 7.7 ohm (paper)
     - -0.43 %
     - 1 %
   * - worked-1.3
     - DC input impedance, eq. (6)
     - 6.4453 ohm
     - 6.5 ohm (paper)
     - -0.84 %
     - 1 %
   * - crosscheck-1.1
     - notch, eq. (3), Cgyr 10 pF
     - 110.27 MHz
     - 110.35 MHz (AC)
     - -0.07 %
     - 1 %
   * - crosscheck-1.2
     - Rgyr, eq. (2), Cgyr = Cnotch = 40 pF
     - 7.6667 ohm
     - 7.6626 ohm (AC)
     - +0.05 %
     - 1 %
   * - crosscheck-1.3
     - full loss, Cg/Cn 0.25
     - 3.3542 ohm
     - 3.3524 ohm (AC)
     - +0.05 %
     - 1 %
   * - crosscheck-1.4
     - full loss, Cg/Cn 2.25
     - 14.854 ohm
     - 14.846 ohm (AC)
     - +0.05 %
     - 1 %
   * - crosscheck-1.5
     - notch with Cp 10 pF, Cg/Cn 0.25
     - 98.625 MHz
     - 98.720 MHz (AC)
     - -0.10 %
     - 1 %
   * - crosscheck-1.5
     - full loss with Cp 10 pF, Cg/Cn 0.25
     - 4.7917 ohm
     - 4.7908 ohm (AC)
     - +0.02 %
     - 1 %
   * - crosscheck-1.6
     - full loss, Gm-unit 5 mS, Go-unit 0.375 mS, Cg 90 pF, Cp 10 pF (notch Q about 3)
     - 50.000 ohm
     - 50.341 ohm (AC)
     - -0.68 %
     - 1 %
   * - crosscheck-2.1
     - DC input impedance, eq. (6)
     - 6.4453 ohm
     - 6.4390 ohm (operating point)
     - +0.10 %
     - 1 %
   * - crosscheck-2.2
     - peak frequency, eq. (14), CIF 10, 40, 100 pF
     - 451.66, 227.50, 145.98 MHz
     - 441.26, 221.79, 140.62 MHz (AC)
     - +2.36, +2.57, +3.81 %
     - 5 %
   * - crosscheck-2.3
     - peak impedance, eq. (17), co1 9.375 pF, CIF 10, 40, 100 pF
     - 255.67, 72.303, 29.701 ohm
     - 308.20, 91.843, 39.777 ohm (AC)
     - -17.0, -21.3, -25.3 %
     - 30 %

Eq. (2) is exact only where Cg = Cn. At the paper's point AC gives 3.35 ohm, which eq. (2) misses by a factor of 2.3, and eq. (2) without its factor 2 (3.83 ohm) would come closer than eq. (2) itself. This is why eq. (2) is checked where Cg = Cn and the full loss at the paper's point (design review, DR2). The first-order full loss is within 0.1 % of AC at the paper's notch Q, and still within 0.7 % at a Q of about 3.

Where the TIA equations hold
----------------------------

Eqs. (10) to (17) leave co2 out of the pole pair, and the paper moves the TIA's peak down to 110 MHz with co2 = 10 pF (the linear model puts it at 105 MHz). The table compares them with AC at CIF 40 pF for three values of co2, from ``bin/pumgy eq tia -co2 VALUE -ac DIR`` and ``bin/pumgy eq tia -co1 9.375e-12 -ac DIR``.

.. list-table::
   :header-rows: 1

   * - co1 (pF)
     - co2 (pF)
     - Peak, AC (MHz)
     - Eq. (14) (MHz)
     - ZIFmax, AC (ohm)
     - Eq. (17) (ohm)
   * - 5
     - 0.1
     - 221.79
     - 227.50
     - 75.0
     - 116.5
   * - 5
     - 1
     - 193.67
     - 227.50
     - 91.2
     - 150.4
   * - 5
     - 10
     - 105.14
     - 227.50
     - 191.8
     - 488.7
   * - 9.375
     - 0.1
     - 161.39
     - 166.82
     - 91.8
     - 72.3

Eq. (14) is therefore a guide to the peak only with a small co2, and we use the AC model wherever co2 tunes the peak. Eq. (17) is 55 % or more above AC with Table I's co1, where the zero of (7) (19.9 MHz) and the pole of (9) (10.6 MHz) are a factor 1.9 apart. Once co1 = Rf Cf/ro1 puts them together it is 17 to 25 % below AC (crosscheck-2.3), close to the 20 % that the paper gives for that case. The DC input impedance of eq. (6) holds to 0.1 % in every case, because the model's exact DC value is (Rf + ro2)/(1 + Av).

Command line
------------

``bin/pumgy eq gyrator`` and ``bin/pumgy eq tia`` print the equations of one model as a table, with the paper's values as defaults. Every input can be set with an option named as in the procedures (SI units), and ``-ac DIR`` adds the linear AC rows from runs in DIR. The TIA table also prints the depth of eq. (18) against an Rgyr that defaults to eq. (2) at Table II and is set with ``-rgyr``. The TIA defaults take co2 as 0.1 pF, the value of Fig. 8a, because the equations leave co2 out.

.. code-block:: text

   $ bin/pumgy eq gyrator -ac build/eq
   quantity                     source            value  unit
   Gm1                          input                 8  mS
   ...
   Lgyr                         (1)              52.083  nH
   notch frequency              (3)              110.27  MHz
   Rgyr                         (2)              7.6667  ohm
   Rgyr, Go2 and Cp at P        full             3.3542  ohm
   notch frequency, Cp at P     full             110.27  MHz
   notch frequency              linear AC        110.35  MHz
   Re Z at the notch            linear AC        3.3524  ohm

Planted fault
-------------

The sign-off fault rgyr_factor_two (tests/faults/rgyr_factor_two.patch) drops the factor 2 from eq. (2) in a copy of the project and runs the cross-checks alone, ``tclsh tests/all.tcl -file equations.test -match crosscheck-*``. crosscheck-1.2 then finds eq. (2) at 3.8333 ohm against 7.6626 ohm from AC and fails with "Rgyr of eq. (2) where Cg = Cn is off linear AC by more than 1 %".
