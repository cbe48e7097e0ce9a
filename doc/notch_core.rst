notch_core and cgyr_bank
========================

notch_core is the notch without its rail regulator: Cnotch from each port pin to the gyrator's port node P, the Gm1 units from P to the gyrator node G, the Gm2 units from G back to P cross-wired, and the Cgyr bank at G. Each unit has its own enable bit, and a small inverter per unit makes the header's gate from it. cgyr_bank holds, per bit, a MiM capacitor from each of G+ and G- to its own node, the series nMOS switch between those nodes with its gate on the bit, and an off nMOS on each node that leaks it to vss while the bit is off. Both netlists, cells/notch_core.spice and cells/cgyr_bank.spice, are written by ``bin/pumgy netlist`` from the design file, with the devices and nets that lib/pumgy/cells.tcl describes once for the netlist writer, the design reader and the layout generators. Every capacitor is the kit's cap_mim_m3_1 in the unit that the layout will tile (``m`` counts the units), with its top plate at P or G and its bottom plate, which carries the substrate capacitance, at the pin or the switch node.

The rail vddg is a port until the regulator's step adds the top cell. The enable inverters and the bank's gates run from vdd, so a disabled unit's header sees its gate at vdd whatever vddg is.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - analog
     - notch port
   * - g1_0 to g1_4
     - digital in
     - Gm1 unit enables, active high
   * - g2_0 to g2_4
     - digital in
     - Gm2 unit enables, active high
   * - cg_0 to cg_3
     - digital in
     - Cgyr bank bits, binary weighted from cg_0
   * - vddg
     - supply
     - the units' regulated rail
   * - vdd
     - supply
     - 1.2 V, for the enable inverters
   * - vss
     - ground
     -

The bus bits are written g1_0 rather than g1[0], because ngspice reads brackets in a control script as a vector index. benches/tia_model.sp is the front-end paper's two-stage TIA of Fig. 6 with the values of its Tables I and II, as the equation module holds them (``bin/pumgy eq tia``), written by ``bin/pumgy netlist -out benches tia_model``. It is a load for the benches, with ideal transconductors, and never part of a cell.

Transistor cross-check
----------------------

tests/transistor.test holds the sizer's model and the paper's equations to ngspice AC on the transistor notch_core at all seven corners, at the lowest and the highest Gm word (1 plus 1 and 5 plus 5) with the bank off and wholly on. vddg is a source at the sizer's predicted rail for the corner. The equations take gm and go from an operating point of one unit at its trip point on that rail, and the capacitance at P and G from the sizer's model. The deck (benches/notch_crosscheck.sp) sweeps each word over a third to three times its eq. (3) notch and takes the first rising zero crossing of Im Z. A crossing within one step of either edge, or an Im Z that is not negative at the lower edge, fails the run.

.. list-table:: Worst error against ngspice AC over the 28 cases
   :header-rows: 1

   * - Predictor
     - Notch frequency
     - Re Z at the notch
   * - sizer (targets 5 % and 15 %)
     - +1.2 %
     - -54 %, a listed miss at the full-Gm words of every corner but ff_85
   * - equations with the operating point's gm and go
     - -2.1 %
     - +422 %, a listed miss

The sizer's notch frequency meets its target everywhere. Its Re Z misses at the full-Gm words, where the model reads it 1.0 to 2.2 ohm low (2.4 against 3.9 ohm at tt_27 with the bank off). The cause was found with the whole notch's benches. The cross-coupled inverters are drawn in fingers 5.2 % wider than the diode loads, the kit gives the wider finger 0.7 % less gm per um, and so the unit's go is about 8 % above the model's, which the gate-drain coupling at full Gm turns into 20 to 40 % of Re Z (Sizing the notch, The notch against the sizer). The rgyr row takes the model's worst Re Z at full Gm times an allowance for this (1.05 + 0.45 (F - 1), 1.45 for this unit; Sizing the notch, The search), and transistor-3.3 holds that product to ngspice's worst at every corner. A design without excess agreed within 4 % at every case (Sizing the notch, The search).

The equations miss Re Z at most words. They leave out the units' gate-drain coupling, whose feedforward in y21 takes a large part of Re Z away at full Gm near 100 MHz: on a design without excess the sizer's model without that coupling gave 20.7 ohm at tt_27 with the bank off, as the equations gave 20.8 ohm, where AC gave 10.1 ohm. They also leave out the conductance of the disabled units, which at ff_85 raised Re Z of the 1 plus 1 words by about a quarter on that design. The sizer's model holds both. Why the equations read the 1 plus 1 words 10 to 25 % high at the other corners is not analysed yet.

Some of the figures of the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Word
     - AC
     - Sizer
   * - ss_85
     - 5 plus 5, bank off
     - 85.8 MHz, 5.6 ohm
     - 85.3 MHz, 3.7 ohm
   * - ff_m40
     - 1 plus 1, bank on
     - 22.9 MHz, 48.8 ohm
     - 23.2 MHz, 43.3 ohm
   * - ff_85
     - 5 plus 5, bank on
     - 96.8 MHz, 16.0 ohm
     - 97.7 MHz, 14.5 ohm
   * - ss_m40
     - 1 plus 1, bank on
     - 14.7 MHz, 52.4 ohm
     - 14.5 MHz, 48.0 ohm

The highest notch of the lowest corner (ss_85) and the lowest notch of the highest corner (ff_m40) bracket the 25 to 80 MHz range with the sizer's margin, and the worst Re Z at full Gm (ff_85 with the bank on) is 16.0 ohm against the 25 ohm row, on the schematic. The same run covers the design review's DR6 case, the 1 plus 1 word with the bank on at ss_m40 swept from 1 MHz to 1 GHz. In this design its least ``|Z|`` lies 1.0 % above its series resonance (14.79 against 14.65 MHz), not at the sweep's edge as in the review's case, and the bench reports the resonance.

tests/bank.test holds bits 0 and 2 of the bank on and off in a bench (benches/bank_switch.sp) that drives G+ and G- in antiphase at 50 MHz, at tt_27, ss_m40 and ff_85. With the bit on, the switch's resistance from the voltage across it and the current through its capacitor agrees with the switch alone at 1 mV (a DC operating point) within 0.12 %, for example 222.8 against 223.0 ohm for bit 0 at tt_27. With the bit off, the capacitance of the switch node agrees within 1e-6 with a hand sum of the devices' operating-point capacitances on both nodes (drain, junction and overlap, and the drain-source coupling), 4.71 fF for bit 0 at tt_27.

Two weaknesses came out of that bench. At zero drain-source voltage the model's charge partition gives the two ends of an off switch very different capacitances, and which end counts as the drain follows the sign of a leftover of about 1e-19 V, so the off capacitance of a bit depends on numerical noise (on the bank as it stood before the junction areas below, 2.40 fF at tt_27 for bit 0, and 8.88 fF with its node forced slightly positive). The kit's transistor subcircuits also default the junction areas and perimeters (ad, as, pd, ps) to zero. The netlist writer and the tables therefore give every transistor the areas and perimeters of its fingers, as the kit's xschem symbols compute them.
