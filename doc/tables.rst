Device, inverter and kit tables
===============================

The sizer reads device behaviour from tables instead of running ngspice for every candidate. The device tables give gm/ID, gm/gds, fT, current density and threshold of nfet_01v8_lvt and pfet_01v8_lvt over the gate and drain voltage, per length and corner. The inverter tables give the supply current, gm, gds and the small-signal two-port of one lvt inverter, enabled and as part of a disabled unit, held at its trip point while its rail is swept from 0.6 to 1.2 V. The regulated units run below the full supply at every corner but ss -40 C, so at ff 85 C each device sees a VDS of only 0.3 to 0.43 V (design review, DR5). That is why the device tables have a drain-voltage axis and the inverter table a rail axis. For example, an nMOS of L 0.7 um at tt 27 C and VGS 0.6 V has a gm/gds of 84 at VDS 0.6 V but only 52 at VDS 0.3 V.

Four more kinds hold what the rest of the notch takes from the kit: the enable and bank switches, the MiM capacitor, the poly resistors of the regulator's reference and the mismatch of the unit inverter.

.. list-table::
   :header-rows: 1

   * - Kind
     - File
     - Content
   * - device
     - nfet_01v8_lvt_CORNER.tsv, pfet_01v8_lvt_CORNER.tsv
     - one transistor over L, VDS and VGS
   * - inverter
     - inverter_CORNER.tsv
     - the inverter at its trip point over L and rail, on and disabled
   * - switch
     - switch_CORNER.tsv
     - on-resistance over L and gate drive, off capacitance over L
   * - capacitor
     - capacitor_CORNER.tsv
     - cap_mim_m3_1 of five sizes, fitted to the kit's area model
   * - resistor
     - resistor_CORNER.tsv
     - res_high_po and res_xhigh_po at W 0.69 um and two lengths
   * - mismatch
     - mismatch_CORNER.tsv
     - spread of the inverter's gm and trip point over L and rail

Every kind is generated from the kit's models by ``bin/pumgy tables`` for the specification's seven corners, each with the process, temperature and resistor and capacitor corner that ``pumgy::spice::models`` applies. The tables are committed in tests/cases/tables, 49 files of about 940 kB in all, none above 60 kB.

Device tables
-------------

Each file holds one device at one corner, named DEVICE_CORNER.tsv (nfet_01v8_lvt_tt_27.tsv, pfet_01v8_lvt_ss_m40.tsv). The device is a single transistor of W 10 um in one finger with its body tied to its source. The gate is swept at every drain voltage, and all six lengths sit in one ngspice run.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - L
     - 0.35, 0.5, 0.7, 1.0, 1.5 and 2.0 um
   * - VDS
     - 0.1, 0.2, 0.3, 0.45, 0.6, 0.9 and 1.2 V
   * - VGS
     - 0 to 1.2 V in steps of 50 mV
   * - corner
     - the specification's seven: tt_27, tt_m40, tt_85, ss_m40, ss_85, ff_m40, ff_85

A file starts with a line that names its generator, a line that describes the device and corner, and a line of column names with their units. Then come 1050 rows, sorted by L, VDS and VGS, with the figures written as %.6g. The pMOS file holds magnitudes and names its columns VSD, VSG and \|Vth\|.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - L(um)
     - um
     - drawn length
   * - VDS(V), VSD(V)
     - V
     - drain voltage
   * - VGS(V), VSG(V)
     - V
     - gate voltage
   * - ID/W(uA/um)
     - uA/um (equal to A/m)
     - drain current over the width of 10 um
   * - gm/ID(1/V)
     - 1/V
     - transconductance efficiency
   * - gm/gds
     -
     - intrinsic gain
   * - fT(GHz)
     - GHz
     - gm/(2 pi Cgg)
   * - Vth(V), \|Vth\|(V)
     - V
     - threshold voltage at that bias

ID, gm, gds, Cgg and Vth are the model's operating-point values (``@m.x1.msky130_fd_pr__nfet_01v8_lvt[gm]`` and so on), saved during the DC sweep. Note that they belong to the intrinsic device. The kit adds a drain and a source resistance outside it, about 6.3 ohm each for the nMOS and 21 ohm for the pMOS at W 10 um, so the gm seen at the terminals is lower by roughly gm Rs. At the units' trip points this is about 1 % at most (L 0.35 um at ff 85 C on the full rail), and at the table's highest currents (L 0.35 um, VGS 1.2 V) it reaches about 3 % for the nMOS and 4 % for the pMOS. The VGS and VDS columns are the applied terminal voltages.

Inverter tables
---------------

Each file holds the inverter of the early budget, nfet_01v8_lvt of W 10 um and pfet_01v8_lvt of W 20 um, each in 4 fingers (2.5 and 5 um) and of equal L, at one corner (inverter_tt_27.tsv and so on). This is also the finger ratio of the gm_unit inverters. Every transistor of the small-signal and switch decks carries the drain and source areas and perimeters of its fingers, as the kit's xschem symbols compute them and as the netlist writer gives them to the cells, because the kit's subcircuits default them to zero and would leave the junction capacitance out. For every length of the device tables, the rail is swept from 0.6 to 1.2 V in steps of 50 mV. At each rail value the input is tied to the output and held where the output current is zero, which is the trip point.

In the deck every inverter has its input and output on one node, driven from a common node through its own zero-volt source. A 1 mV sweep of the common node finds each inverter's zero crossing, every inverter is then held at its own trip voltage through its source, and one operating point gives the figures. The generator fails if more than 0.1 % of the supply current is left at the output.

The small-signal columns are the two-port of the same inverter, with the input as port 1 and the output as port 2. Each is taken from an AC analysis at 1 MHz, where y = g + j omega C, with both ports held at the trip point of their length and rail. Cij is Im(yij)/omega, where yij is the current into port i per volt at port j with the other port at AC ground. The coupling from gate to drain makes C12 and C21 negative. gmac is Re(y21) and gdsac is Re(y22). Note that y21 of an inverter is positive when currents are counted into the port, because a higher input makes the nMOS sink more and the pMOS source less, so more current flows in at the output. gmac therefore needs no change of sign. gmac and gdsac differ from gm and gds by up to 1.2 % and 1.5 % because of the kit's source and drain resistances.

The off columns describe one inverter of a disabled unit. With its header and footer off, all six inverters of gm_unit share the floating inner rails vtop and vbot, and in differential operation these rails stay at AC ground. The deck builds the same situation from a pair of identical inverters, A and B. Their nMOS sources share one node (vbot), which reaches ground through an off nfet_01v8_lvt footer with its gate at 0 V. Their pMOS sources share another (vtop), which reaches the rail through an off pfet_01v8_lvt header with its gate on the corner's 1.2 V supply, because enb is driven from vdd in gm_unit. Both switches are L 0.35 um and drawn in the inverter's finger widths. The pair shares a footer of W 15 um and a header of W 30 um, so each inverter has 7.5 and 15 um. The hand-set gm_unit has 282.5 and 560 um for about 40 table inverters, which is 7 and 14 um each. The bodies stay at ground and at the rail, as in gm_unit. The inputs and outputs of A and B are held at the trip point of the enabled inverter at the same length and rail.

For the AC point, A is driven with +0.5 V and B with -0.5 V, once at the inputs and once at the outputs. The pair's symmetry then keeps vtop and vbot at AC ground, as in the unit's differential half circuit, and A's port currents divided by 0.5 V give its y parameters. Gij is Re(yij) in uS and Cij is Im(yij)/omega in fF, with the same ports and signs as the enabled columns.

Leakage alone sets the DC levels of the floating rails. On the committed tables vbot settles 62 to 209 mV below the trip point, and vtop between 0.2 uV and 0.33 V above it. At ff_85, L 0.5 um and a rail of 0.75 V, for example, the trip point is 0.484 V, vtop is 0.484 V and vbot 0.403 V. The devices of a disabled inverter therefore work at a small VDS, where a weak channel still conducts, and G22off is the off figure that matters most. At L 0.35 um and a rail of 0.9 V it is 3.0 uS at ff_85, 0.0064 uS at tt_27 and 5.3e-6 uS at ss_m40. G11off and G12off grow with the square of the frequency (100 times from 1 to 10 MHz at ff_85), so they come from series resistance in the kit's models and not from a DC path. They stay below 1e-5 uS at 1 MHz.

The small-signal copies sit in a second circuit, which the deck loads after the sweeps with ``source``. This keeps them out of the 1 mV sweeps, which would otherwise carry 108 devices instead of 12. The copies take their bias from the first circuit's operating points (``opN.vtrip_...``), so a wrong plot name is an ngspice error and fails the run. For every rail an operating point prints the DC levels of the pairs' rails to the log (top_I_S and bottom_I_S), and one AC point writes the source currents and the AC voltages of the pairs' rails to a data file. The generator fails if the rails do not settle in the order 0 < vbot < vtop < rail, if they swing by more than 1e-6 of the drive, if C11, C22, C11off, C22off, G11off or G22off is not positive, if C12, C21, C12off or C21off is not negative, or if gmac or gdsac is more than 5 % from gm or gds. The largest swing on the committed tables is 9e-15.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - L(um)
     - um
     - length of both devices
   * - VDD(V)
     - V
     - rail
   * - Vtrip(V)
     - V
     - trip voltage, input equal to output
   * - IDD(uA)
     - uA
     - supply current
   * - gm(mS)
     - mS
     - gm of the nMOS plus gm of the pMOS
   * - gds(uS)
     - uS
     - gds of the nMOS plus gds of the pMOS
   * - gm/gds
     -
     - their ratio
   * - C11(fF), C12(fF), C21(fF), C22(fF)
     - fF
     - Im(yij)/omega at 1 MHz
   * - gmac(mS)
     - mS
     - Re(y21)
   * - gdsac(uS)
     - uS
     - Re(y22)
   * - G11off(uS), G12off(uS), G21off(uS), G22off(uS)
     - uS
     - Re(yij) of inverter A of the disabled pair at 1 MHz
   * - C11off(fF), C12off(fF), C21off(fF), C22off(fF)
     - fF
     - Im(yij)/omega of inverter A of the disabled pair

Switch tables
-------------

The enable switches of the units and the switches of the Cgyr bank are single lvt devices at the shortest lengths, so their table holds on-resistance and off capacitance per um of width. Each file (switch_CORNER.tsv) has one row per length of the device tables and per gate drive VG from 0.6 to 1.2 V in steps of 50 mV. The devices are W 10 um in one finger, and every figure is scaled to 1 um of width.

The nMOS has its gate at VG and its source and body at 0 V, and its drain is 1 mV above the source. The pMOS has its source and body at VG and its gate at 0 V, so VSG is VG, and its drain is 1 mV below the source. One DC sweep of VG gives every drain current, and R is 1 mV over that current. The off nMOS has its gate, source and body at 0 V and is driven at 1 MHz at its drain (for CnOff) or, in a second copy, at its source (for CnDS). At exactly 0 V the model takes either end as its drain, and BSIM4's charge partition goes with it, so the two ends give different capacitances and L 1.5 um took the other end. The drain is therefore held 1 uV above the source, which keeps the driven end as the model's drain at every length. This is also the larger of the two ends. The off columns do not depend on VG and repeat on every row of a length.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - L(um)
     - um
     - length
   * - VG(V)
     - V
     - VGS of the nMOS, VSG of the pMOS
   * - RnW(ohm*um)
     - ohm um
     - nMOS on-resistance times width, VDS 1 mV
   * - RpW(ohm*um)
     - ohm um
     - pMOS on-resistance times width, VSD 1 mV
   * - CnOff(fF/um)
     - fF/um
     - Im(ydd)/omega of the off nMOS per um of width
   * - CnDS(fF/um)
     - fF/um
     - -Im(yds)/omega of the off nMOS per um of width, drain to source

MiM capacitor tables
--------------------

The kit models cap_mim_m3_1 as C = ca (W + dw) (L + dw), with ca and dw set by the capacitor corner (nominal, high or low) and no temperature term. Each file (capacitor_CORNER.tsv) holds C of the sizes 5 by 5, 10 by 10, 20 by 20, 30 by 30 and 10 by 30 um, each driven at 1 MHz at its c0 end, with C = Im(y)/omega. The columns are W(um), L(um) and C(fF).

When a table is read, ca and dw are fitted on the four squares, where the root of C is linear in W, and every row, the rectangle among them, must lie within 0.1 % of the fit. On the committed tables the fit gives every row to 3e-6, and ca and dw come within 3e-6 of the kit's values and 2e-5 um of them (see Figures). The three corners of one capacitor corner hold the same rows (tt_27, tt_m40 and tt_85, for example), which confirms that the model has no temperature term.

Poly resistor tables
--------------------

The reference of the regulator is a series pair of res_xhigh_po and res_high_po, chosen so that their temperature coefficients cancel. Each file (resistor_CORNER.tsv) holds both at W 0.69 um, one of the widths in which res_xhigh_po comes (0.35, 0.69, 1.41, 2.85 and 5.73 um in the kit's sky130A.tcl), and at L 10 and 20 um, so that the heads and the body per um can be told apart. Each resistor has 1 mV across it, its r1 end and substrate at 0 V, and R is 1 mV over the current of an operating point.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - type
     -
     - 1 for res_high_po, 2 for res_xhigh_po
   * - W(um)
     - um
     - drawn width, 0.69 um
   * - L(um)
     - um
     - drawn length
   * - R(ohm)
     - ohm
     - resistance

Note that ngspice drops the temperature coefficient of res_xhigh_po's body. The kit writes that body as a resistor whose value depends on its own voltage, ngspice turns such a resistor into a behavioural source, and the tc1 and tc2 of its model card are then not applied (skywater-pdk issue 169). Only the heads' coefficient is left, so in these tables res_xhigh_po changes by less than 0.03 % from -40 to 85 C while res_high_po rises by about 6 %. A pair sized on these tables cancels the simulator's coefficients, not the silicon's.

Mismatch tables
---------------

Each file (mismatch_CORNER.tsv) holds the spread of the unit inverter of the inverter table (nfet_01v8_lvt W 10 um, pfet_01v8_lvt W 20 um) under the kit's mismatch. The deck takes the corner's model lines with MC_MM_SWITCH set to 1, which switches on the AGAUSS term in the threshold of every lvt instance. ngspice draws that term once per subcircuit instance while it reads the netlist, so every inverter gets its own sample, and the thresholds of the samples spread as the kit's Pelgrom coefficients predict (see Checks). Because the draws happen before the control block runs, the seed is set by ``.option seed=1`` in the netlist, and not by ``set rndseed`` in the control block, which comes too late. With the seed fixed, the table regenerates byte for byte.

For every length of the device tables the deck holds 50 inverters, each with its input tied to its output, all on one rail. At rails of 0.6 to 1.2 V in steps of 0.1 V one operating point settles every inverter on its own trip point. The trip voltages are written to an ASCII raw file and the gm of every device is listed with ``show m : gm``. The table gives the relative standard deviation of gm (gm of the nMOS plus that of the pMOS) and the standard deviation of the trip voltage, both as sample deviations with N - 1. With 50 samples a deviation is known to about 10 % (one sigma). We kept 50 to hold the generation time, since the deck of 300 inverters is the longest run of a corner, and about half of it goes into reading the netlist.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - L(um)
     - um
     - length of both devices
   * - VDD(V)
     - V
     - rail
   * - samples
     -
     - number of inverters, 50
   * - sigma_gm(%)
     - %
     - standard deviation of gm over its mean
   * - sigma_vtrip(mV)
     - mV
     - standard deviation of the trip voltage

Regenerating
------------

``make tables`` writes every table, with one ngspice job per core. The generator itself takes options for a part of the set::

    bin/pumgy tables -corner tt_27 ss_m40 -kind nfet_01v8_lvt switch -length 0.7 -jobs 2 -out build/some_tables

``-kind`` (or ``-device``) takes nfet_01v8_lvt, pfet_01v8_lvt, inverter, switch, capacitor, resistor or mismatch. The lengths apply to every kind but the capacitor and resistor tables. The switch, capacitor and resistor tables of a corner are small and share one run, named kit_CORNER. The decks, logs and ngspice data files are kept in build/tables, one folder per run. Every run is checked before any table is written, and a missing, short or garbled data file fails the whole command. The full set took 10.4 s with -jobs 8 on an eight-core machine shared with other jobs, 18.7 s with -jobs 4 and 61.8 s with one job (``time bin/pumgy tables -jobs N -out DIR``). The mismatch runs take longest and start first. A rerun gives exactly the same text, and so does a run with fewer lengths or corners for the rows it holds. The tests regenerate the whole set with four jobs into a temporary folder and compare every file byte for byte with tests/cases/tables.

Lookup
------

``pumgy::tables::lookup TABLE FIGURE -l L -vds VDS (-vgs V | -gmid X)`` returns one figure of a device table. TABLE is a table name such as nfet_01v8_lvt_tt_27, which is read from tests/cases/tables, or the path of a .tsv file. FIGURE is one of vgs, id/w, gm/id, gm/gds, ft and vth, and for the pMOS the voltages are magnitudes. A table is read once and kept for the rest of the process. The rows may come in any order.

Every curve of a device table, one length at one drain voltage, must hold the same gate voltages, just as every length must hold the same drain voltages. A table in which one curve lacks a row that the others have is refused when it is read, with a message that names the length, the drain voltage and the missing gate voltages. Without this rule a deleted row would go unnoticed, and the lookup would interpolate across the gap.

The value is linear between the two table lengths and the two drain voltages that bracket the point, and along each of these four curves between the two bracketing table points. Given -vgs, the curve is followed in VGS. Given -gmid, it is followed in gm/ID, which falls as VGS rises. Only the falling branch is used, from the curve's highest gm/ID up to the last point that still falls, so each gm/ID has exactly one VGS. In every table of the kit this branch is the whole sweep. In weak inversion gm/ID hardly changes over many decades of current, so a gm/ID near the plateau pins the current poorly, and a sizer working there should look up by VGS. A gm/ID above the plateau is refused.

``pumgy::tables::lookup_inverter TABLE FIGURE -l L -rail V`` does the same for an inverter table, linear in length and rail, with the figures vtrip, idd, gm, gds, gm/gds, c11, c12, c21, c22, gmac, gdsac, g11off, c11off, g12off, c12off, g21off, c21off, g22off and c22off, in the units of their columns.

``pumgy::tables::lookup_switch TABLE FIGURE -l L -vg V`` reads a switch table in the same way, linear in length and gate drive, with the figures rnw, rpw, cnoff and cnds. ``pumgy::tables::lookup_mismatch TABLE FIGURE -l L -rail V`` reads a mismatch table, with the figures sigma_gm and sigma_vtrip.

``pumgy::tables::capacitor CORNER`` returns a dict of the fitted ca (F/um2) and dw (um), and ``pumgy::tables::mim_capacitance CORNER W L`` the capacitance in F of one capacitor of W by L um, for any positive sides. ``pumgy::tables::resistance CORNER TYPE W L`` returns the resistance in ohm of res_high_po (TYPE high or res_high_po) or res_xhigh_po (xhigh or res_xhigh_po). Only the table's width is accepted, and R is linear in L through the two table lengths, below and above them too, as it is in the kit's model. CORNER is a corner name such as tt_27, a table name such as capacitor_tt_27 or the path of a .tsv file.

A point outside the table in any axis fails with a message that names the axis and the table's range, for example an L of 0.3499 um, a VDS of 1.2001 V, or a gm/ID higher than the curve reaches. The same lookups are available from the command line::

    bin/pumgy lookup nfet_01v8_lvt_tt_27 gm/gds -l 0.35 -vds 0.3 -gmid 15
    bin/pumgy lookup inverter_ss_m40 gm -l 0.7 -rail 0.9
    bin/pumgy lookup switch_tt_27 rnw -l 0.35 -vg 1.2
    bin/pumgy lookup mismatch_ff_85 sigma_gm -l 0.7 -rail 0.9
    bin/pumgy lookup capacitor_ss_m40 ca
    bin/pumgy lookup capacitor_ss_m40 c -w 10 -l 30
    bin/pumgy lookup resistor_tt_85 xhigh -w 0.69 -l 10

Plots
-----

``make plots`` draws gm/ID against ID/W and gm/gds against gm/ID, one curve per length at VDS 0.6 V, for every device table into build/plots/DEVICE_CORNER.png. It runs ``bin/pumgy plots``, which takes -vds for another table drain voltage and needs gnuplot (Debian package gnuplot-nox).

Figures
-------

The table below gives a few figures at L 0.35 and 0.7 um. The device columns are at VDS 0.3 V and gm/ID 15 /V, made with ``bin/pumgy lookup DEVICE_CORNER FIGURE -l L -vds 0.3 -gmid 15``. The inverter columns are at a rail of 0.9 V, made with ``bin/pumgy lookup inverter_CORNER FIGURE -l L -rail 0.9``.

.. list-table::
   :header-rows: 1

   * - Corner
     - L (um)
     - nMOS ID/W (uA/um)
     - nMOS gm/gds
     - nMOS fT (GHz)
     - pMOS ID/W (uA/um)
     - pMOS gm/gds
     - Inverter Vtrip (V)
     - Inverter IDD (uA)
     - Inverter gm (mS)
     - Inverter gm/gds
   * - tt_27
     - 0.35
     - 4.99
     - 35.0
     - 6.62
     - 0.315
     - 8.49
     - 0.545
     - 9.73
     - 0.335
     - 20.0
   * - tt_27
     - 0.7
     - 2.41
     - 54.4
     - 1.60
     - 0.221
     - 22.8
     - 0.475
     - 2.30
     - 0.0888
     - 40.9
   * - ss_m40
     - 0.35
     - 7.28
     - 35.1
     - 9.33
     - 0.887
     - 9.23
     - 0.492
     - 0.309
     - 0.0172
     - 24.2
   * - ss_m40
     - 0.7
     - 3.85
     - 53.6
     - 2.35
     - 0.605
     - 24.7
     - 0.425
     - 0.0572
     - 0.00341
     - 41.0
   * - ff_85
     - 0.35
     - 3.30
     - 35.4
     - 4.75
     - 0.162
     - 8.21
     - 0.584
     - 49.1
     - 1.03
     - 14.3
   * - ff_85
     - 0.7
     - 1.72
     - 54.3
     - 1.18
     - 0.103
     - 21.8
     - 0.517
     - 15.1
     - 0.373
     - 39.6

At L 0.35 um the pMOS reaches a gm/gds of only about 8 to 9 at this drain voltage, so the inverter's gain at short length is set by the pMOS.

The small-signal figures of the inverter at a rail of 0.9 V come from ``bin/pumgy lookup inverter_CORNER FIGURE -l L -rail 0.9``, and its mismatch from ``bin/pumgy lookup mismatch_CORNER FIGURE -l L -rail 0.9``.

.. list-table::
   :header-rows: 1

   * - Corner
     - L (um)
     - C11 (fF)
     - C12 (fF)
     - C21 (fF)
     - C22 (fF)
     - gmac (mS)
     - sigma_gm (%)
     - sigma_vtrip (mV)
   * - tt_27
     - 0.35
     - 40.5
     - -2.96
     - -10.8
     - 11.5
     - 0.335
     - 3.88
     - 1.83
   * - tt_27
     - 0.7
     - 70.3
     - -2.98
     - -16.9
     - 11.4
     - 0.0888
     - 2.49
     - 1.72
   * - ss_m40
     - 0.35
     - 32.5
     - -2.84
     - -6.47
     - 11.9
     - 0.0172
     - 7.19
     - 1.9
   * - ss_m40
     - 0.7
     - 56.5
     - -2.85
     - -9.39
     - 11.8
     - 0.00341
     - 4.1
     - 1.76
   * - ff_85
     - 0.35
     - 54.4
     - -3.17
     - -17.6
     - 11.1
     - 1.03
     - 1.61
     - 1.78
   * - ff_85
     - 0.7
     - 94.6
     - -3.17
     - -28.6
     - 11
     - 0.372
     - 1.19
     - 1.69

The disabled inverter at the same rail comes from the off figures of the same lookup.

.. list-table::
   :header-rows: 1

   * - Corner
     - L (um)
     - G11off (uS)
     - C11off (fF)
     - G12off (uS)
     - C12off (fF)
     - G21off (uS)
     - C21off (fF)
     - G22off (uS)
     - C22off (fF)
   * - tt_27
     - 0.35
     - 1.9e-07
     - 24.4
     - 4.02e-08
     - -3.19
     - 0.000207
     - -3.4
     - 0.00637
     - 11.8
   * - tt_27
     - 0.7
     - 7.1e-07
     - 42
     - 7.89e-08
     - -3.07
     - 0.000212
     - -3.88
     - 0.000111
     - 11.5
   * - ss_m40
     - 0.35
     - 2.16e-07
     - 24.9
     - 4.36e-08
     - -2.84
     - 3.46e-05
     - -3.07
     - 5.31e-06
     - 11.9
   * - ss_m40
     - 0.7
     - 8.03e-07
     - 43.1
     - 8.71e-08
     - -2.85
     - 3.04e-05
     - -3.38
     - 3.01e-06
     - 11.8
   * - ff_85
     - 0.35
     - 1.61e-07
     - 26.6
     - 4.53e-08
     - -7.06
     - 0.0378
     - -5.21
     - 3.02
     - 15.3
   * - ff_85
     - 0.7
     - 6.29e-07
     - 43.8
     - 7.72e-08
     - -4.02
     - 0.0467
     - -5.65
     - 0.0871
     - 11.9

Disabled, the devices of the inverter have at most about 0.3 V from gate to source, well under their threshold, so the gate sees little channel charge and C11off is 0.46 to 0.77 of C11 in this table. G22off follows the devices' leakage and is 470 to 790 times larger at ff_85 than at tt_27.

The switches at L 0.35 um come from ``bin/pumgy lookup switch_CORNER FIGURE -l 0.35 -vg V``.

.. list-table::
   :header-rows: 1

   * - Corner
     - RnW at 1.2 V (ohm um)
     - RnW at 0.9 V (ohm um)
     - RpW at 1.2 V (ohm um)
     - RpW at 0.9 V (ohm um)
     - CnOff (fF/um)
     - CnDS (fF/um)
   * - tt_27
     - 2230
     - 3920
     - 6867
     - 11876
     - 0.868
     - 0.173
   * - ss_m40
     - 1850
     - 3618
     - 7232
     - 16126
     - 0.697
     - 0.0351
   * - ff_85
     - 2490
     - 4093
     - 6688
     - 10397
     - 1.1
     - 0.346

The fit of the MiM capacitor comes from ``bin/pumgy lookup capacitor_CORNER ca`` and ``bin/pumgy lookup capacitor_CORNER dw``, and the resistors from ``bin/pumgy lookup resistor_CORNER TYPE -w 0.69 -l L``. The kit's values for comparison are ca 2.00, 2.23 and 1.78 fF/um2 and dw 0.150, 0.245 and 0.055 um at the nominal, high and low capacitor corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - ca (fF/um2)
     - dw (um)
     - res_high_po L 10 um (ohm)
     - res_high_po L 20 um (ohm)
     - res_xhigh_po L 10 um (ohm)
     - res_xhigh_po L 20 um (ohm)
   * - tt_27
     - 2.00001
     - 0.149985
     - 5235
     - 9945
     - 31543
     - 63089
   * - tt_m40
     - 2.00001
     - 0.149985
     - 5098
     - 9673
     - 31538
     - 63084
   * - tt_85
     - 2.00001
     - 0.149985
     - 5397
     - 10265
     - 31530
     - 63076
   * - ss_m40
     - 2.22999
     - 0.245016
     - 5708
     - 10836
     - 36264
     - 72542
   * - ss_85
     - 2.22999
     - 0.245016
     - 6044
     - 11499
     - 36255
     - 72533
   * - ff_m40
     - 1.78000
     - 0.0549925
     - 4424
     - 8387
     - 26812
     - 53626
   * - ff_85
     - 1.78000
     - 0.0549925
     - 4683
     - 8899
     - 26805
     - 53619

Checks
------

tests/tables.test checks one entry of each device table at tt_27, L 0.5 um, VDS 0.3 V and VGS 0.6 V against a separate ngspice operating point of the same device, biased by its own sources (the pMOS from a 1.2 V rail). ID/W, gm/ID, gm/gds, fT and Vth must agree to 1 %. They agree to within 4e-6, the rounding of the printed values.

The inverter table is checked the same way at one entry, tt_27, L 0.7 um and a rail of 0.9 V. The separate deck holds the same inverter (nfet_01v8_lvt W 10 um and pfet_01v8_lvt W 20 um, 4 fingers each) with its input tied to its output and left free, so the operating point settles on the trip point by itself, without the table's sweep and held source. Vtrip, IDD, gm and gds (the last two summed over both devices) must agree to 0.01 %. We tried doubling gm in the generator. On tables regenerated with that change this check failed, and on the committed tables the byte-for-byte regeneration failed. The limit of 0.1 % on the output current left at the trip point is tested just inside and just outside, with either sign, on made-up run values.

Each of the other kinds is checked at one entry against a separate ngspice run that measures the figure another way.

.. list-table::
   :header-rows: 1

   * - Kind
     - Entry
     - Separate run
     - Limit
     - Largest difference
   * - inverter, small-signal columns
     - ss_m40, L 0.5 um, 0.8 V
     - AC at 10 MHz, each port driven by a current and biased through a 1 kH inductor, y11 = I1/V1 and y21 = I2/V1
     - 0.1 %
     - 9.8e-5 (gdsac), 3.0e-5 (C22)
   * - inverter, off columns
     - ff_85, L 0.5 um, 0.75 V
     - AC at 1 MHz on a disabled pair with the switch sizes written out, one current source from B's port into A's port, both ports biased through 1 MH inductors, y11 = I/V(A) and y21 = I2/V(A)
     - 0.1 %
     - 2.0e-5 (G12off), 6.3e-7 or less for the others
   * - switch
     - tt_27, L 0.35 um, VG 0.9 V
     - R from operating points, the pMOS drain on its own source, and the off nMOS at 10 MHz driven by currents
     - 0.1 %
     - 3.7e-5 (CnOff)
   * - capacitor
     - ss_m40, 10 by 30 um
     - 1 uA charging the capacitor from 0 V for 1 us in a transient, C = 1 uA 1 us / V
     - 0.01 %
     - 1.0e-6
   * - resistor
     - tt_m40, L 20 um, both types
     - an operating point with 10 nA driven in, R = V / 10 nA
     - 0.01 %
     - 3.1e-7
   * - mismatch
     - tt_27, L 0.35 um, 0.9 V
     - the same 50 samples from a deck of L 0.35 um alone, gm and trip voltage printed from the operating point, the deviation computed in the test
     - 0.1 %
     - 9.8e-6

The capacitances of a quasi-static model do not depend on frequency, and the inductors and the kit's series resistances move them by well under 1e-4 at 10 MHz. The six printed digits add 1e-6. A limit of 0.1 % is therefore loose enough to hold and tight enough to catch a factor of 2, a swapped sign or a swapped port. The disabled pair is checked at the table's own frequency, because G11off and G12off grow with the square of the frequency. The same test requires the DC levels to lie in the order 0 < vbot < trip point < vtop < rail (0.4028, 0.4838 and 0.4839 V) and the AC voltage on the pair's rails to stay under 1e-6 of A's port voltage (it is 1.9e-10). The mismatch check works because ngspice draws the samples in the order of the instances, so a deck that holds only the first length of the table's deck, with the same seed, gets the same 50 samples. The same test finds that the first five instances have five different thresholds and that the thresholds of the 50 samples spread within 30 % of the kit's Pelgrom coefficients (sw_mm_vth0 over the root of W L, 2.9 mV for the nMOS and 4.1 mV for the pMOS). They spread by 3.0 and 4.2 mV. A last test checks the table's deviation on given numbers, where the sample deviation (2.138) and the population deviation (2) differ.

We tried three faults on a copy of the project. With omega doubled in the reading of the small-signal data, the regenerated inverter tables failed the AC check by a factor of 2. With the population deviation in place of the sample deviation, the mismatch check and the deviation test failed. With the sign of CnDS swapped in the deck, the generator refused the run. For the off columns we tried three more. With B driven in phase with A, the generator refused the run, because the pair's rails then swing by 1.0 V per volt of drive. With A's currents not divided by the 0.5 V drive, the regenerated ff_85 table failed the disabled-pair check by a factor of 2 in every column, and with y12 and y21 of the pair swapped it failed in G12off, C12off, G21off and C21off.

The capacitor fit is tested on every committed table, against its own rows (0.1 %) and against ca and dw taken from the kit's parameter file of the corner's capacitor corner. A rectangle changed by 0.09 % passes the fit and one changed by 0.11 % fails. The generator fails if the samples of a mismatch row do not spread, which is what a model without MC_MM_SWITCH set would give.

The other tests cover exact table points, interpolation in both row orders and along both gm/ID and VGS, a hand-made linear table on which interpolation must be exact, the refusals just outside every axis of every kind (a gate drive of 0.5999 or 1.2001 V, a resistor width of 0.6899 or 0.6901 um, a capacitor side of 0), gmac and gdsac just inside and just outside 5 % of gm and gds, the disabled pair's rails just inside and just outside their order, a rail swing just under and just over 1e-6 of the drive, off columns of the wrong sign, a copy of a committed inverter table with the old off columns, a short or garbled off field or a missing row, a missing or garbled table, data file, raw file, device listing or run value, a grid without one of its rows, a curve without one or two of its gate voltages in a hand-made table and in a copy of a committed one, the kind nokit, a part of the set regenerated alone, and the regeneration described above.
