gm_unit: the switched Nauta unit
================================

gm_unit is one switched Nauta transconductor, the unit from which Gm1 and Gm2 of the gyrator are built. INV1 and INV2 are the transconductors (inp to outn, inn to outp). INV3 and INV6 are diode connected on outp and outn, and INV4 and INV5 are cross coupled between them, so a differential signal sees only the output conductance while the common mode sees a low impedance that holds the outputs at the trip point. All six inverters sit between the unit's rail vddg and vss through a pMOS header and an nMOS footer. These are plain switches, fully on or fully off, and nothing is switched in the signal path.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - analog in
     - differential input, biased at the trip point by the driving unit's loads
   * - outp, outn
     - analog out
     - differential output current; outn is driven by inp
   * - en
     - digital in
     - footer gate, active high, driven from vdd
   * - enb
     - digital in
     - header gate, active low, driven from vdd so that the header is fully off when vddg is below vdd
   * - vddg
     - supply
     - the regulated gyrator rail, also the pMOS body
   * - vss
     - ground
     - also the nMOS body

The inner rails vtop (header drain, pMOS sources) and vbot (footer drain, nMOS sources) are named in the netlist and labelled in the layout for the benches' probes.

Sizes
-----

The sizes come from the sizer (``bin/pumgy size``; Sizing the notch) and live in design/notch.tcl, from which bin/pumgy writes cells/gm_unit.spice and layout/gm_unit.tcl draws the layout. Every device is drawn in the fingers of the sizer's inverter table, 2.5 um for the nMOS and 5 um for the pMOS, because the kit bins its models by finger width.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - Finger width (um)
     - L (um)
     - Fingers
     - Reason
   * - INV1, INV2 nMOS
     - nfet_01v8_lvt
     - 2.5
     - 0.5
     - 48
     - The sizer's unit of twelve table inverters, the size at which the area and rgyr rows share their margins. L 0.5 um gives about 1.5 times the gm/gds of L 0.35 um at the regulated rails, and no L 0.7 um unit reaches both ends of the tuning range.
   * - INV1, INV2 pMOS
     - pfet_01v8_lvt
     - 5
     - 0.5
     - 48
     - Twice the nMOS width, as in the table's inverter, which at L 0.5 um on a 1.2 V rail trips at 575 mV at ss -40 C and 660 mV at ff 85 C (``bin/pumgy lookup inverter_ss_m40 vtrip -l 0.5 -rail 1.2``, and the same for inverter_ff_85).
   * - INV3, INV6 nMOS
     - nfet_01v8_lvt
     - 2.5
     - 0.5
     - 24
     - Half the transconductor, the diode loads.
   * - INV4, INV5 nMOS
     - nfet_01v8_lvt
     - 2.63
     - 0.5
     - 24
     - The cross-coupled pair, 5 % wider than the loads. Its negative conductance roughly halves go and so Rgyr, and the sizer holds the 1 plus 1 word's Re Z at its 3-sigma low point under the kit's mismatch to 3.5 ohm at ss -40 C (third review, R3.3). go stays positive at every corner.
   * - INV3 to INV6 pMOS
     - pfet_01v8_lvt
     - 5 (5.26 for INV4 and INV5)
     - 0.5
     - 24
     - As above.
   * - header
     - pfet_01v8_lvt
     - 5
     - 0.35
     - 168
     - Header and footer together drop at most 5 mV at ss -40 C on the full rail, where the unit current falls by about 10 % for every 10 mV lost (design review, DR4). The sizer sizes their schematic drop with an allowance of 1.9 for the wiring, and splits the width between them as the root of their resistances.
   * - footer
     - nfet_01v8_lvt
     - 2.5
     - 0.35
     - 170
     - As above. Each switch is split into two halves at the two ends of its row.

The switch drop is measured by the unit's testbench, benches/gm_unit.sp, which holds all four signal ports at the trip point and also gives the unit's gm, output conductance and supply current at the full rail and at a lower, regulated rail. The drop that matters is at ss -40 C and the full 1.2 V rail. On the schematic (``signoff sim signoff/notch.toml unit --corner ss_m40 --schematic``) the unit draws 197.6 uA, and the header drops 1.70 mV and the footer 0.86 mV, 2.56 mV together. On the netlist extracted with wire resistance (``signoff sim signoff/notch.toml unit --corner ss_m40``, row unit_switch_drop) the drop from the vddg port to the middle of the inner rails is 4.76 mV at 184.4 uA. The wiring thus adds about 100 % to the switches' resistance in these long rows. In 2.5 um fingers with bus bands of 6 um it added 89 % on a smaller unit, so layout/gm_unit.tcl keeps every row's bus band at least 10 um high, and the sizer sizes the switches with an allowance of 1.9.

The first gm_unit, hand-set from the plan's early budget at L 0.7 um with 16 fingers of 10 um in INV1 and INV2, was replaced because it cannot meet the specification. The plan's corrected gyrator study holds its gm at the ss -40 C value at every corner and finds that 2 plus 6 such units cover only 6 to 32 MHz and give 38 to 52 ohm at Cg = Cn (third review, R3.0).

Characterisation after extraction
---------------------------------

benches/gm_unit.sp holds the four signal ports of one unit at its trip point and measures, at the full rail and at a lower rail standing for the regulated one (vreg, 0.9 V in the deck), the differential transconductance gm, the differential output conductance go, the supply current, the header and footer drops and the output common mode. gm is the short-circuit differential output current over the differential input voltage at 1 kHz, which for a Nauta unit is the gm of one input inverter, and go is signed so that a cross-coupled pair stronger than the diode loads shows as negative. The figures below are from `make check` (its `signoff run signoff/notch.toml`, rows unit_*), run by .ci/run on a clean clone of this design, on the netlist extracted with wire resistance. The rail load rows were taken with SPARSE, before benches/rail_load.sp chose KLU, which moved the tt_27 figures by at most 1e-4 of their value (the only corner compared). They are stretch rows, printed and not judged, except unit_switch_drop, a gating row of the project's configuration that holds the drop at ss -40 C to 5 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rail
     - Unit
     - tt_27
     - tt_m40
     - tt_85
     - ss_m40
     - ss_85
     - ff_m40
     - ff_85

   * - gm
     - 1.2 V
     - mS
     - 8.61
     - 4.99
     - 10.4
     - 1.98
     - 7.64
     - 9.22
     - 12.9

   * - gm
     - 0.9 V
     - mS
     - 1.58
     - 0.277
     - 3.48
     - 0.0625
     - 1.72
     - 1.01
     - 5.77

   * - go
     - 1.2 V
     - uS
     - 188
     - 118
     - 280
     - 57.1
     - 173
     - 192
     - 492

   * - go
     - 0.9 V
     - uS
     - 67.9
     - 12.7
     - 140
     - 2.44
     - 71.9
     - 47.1
     - 277

   * - supply current
     - 1.2 V
     - uA
     - 1.38e+03
     - 544
     - 2.17e+03
     - 184
     - 1.35e+03
     - 1.24e+03
     - 3.16e+03

   * - supply current
     - 0.9 V
     - uA
     - 170
     - 21.7
     - 485
     - 4.28
     - 211
     - 87.8
     - 943

   * - header plus footer drop
     - 1.2 V
     - mV
     - 36.6
     - 13.1
     - 61.7
     - 4.76
     - 40.7
     - 28.4
     - 85.6

   * - header plus footer drop
     - 0.9 V
     - mV
     - 5.48
     - 0.676
     - 16.3
     - 0.156
     - 7.78
     - 2.46
     - 29.6

   * - header drop
     - 1.2 V
     - mV
     - 22
     - 8.11
     - 36
     - 2.98
     - 23.9
     - 17.4
     - 49.8

   * - header drop
     - 0.9 V
     - mV
     - 3.7
     - 0.476
     - 10.6
     - 0.115
     - 5.18
     - 1.68
     - 19

   * - footer drop
     - 1.2 V
     - mV
     - 14.7
     - 5.03
     - 25.7
     - 1.78
     - 16.8
     - 11
     - 35.8

   * - footer drop
     - 0.9 V
     - mV
     - 1.79
     - 0.201
     - 5.68
     - 0.0412
     - 2.59
     - 0.78
     - 10.6

   * - output common mode
     - 1.2 V
     - mV
     - 623
     - 597
     - 646
     - 575
     - 627
     - 616
     - 662

   * - output common mode
     - 0.9 V
     - mV
     - 500
     - 471
     - 523
     - 446
     - 501
     - 494
     - 542

   * - rail load, enabled
     - 0.9 V
     - mS
     - 1.54
     - 0.281
     - 3.18
     - 0.0644
     - 1.66
     - 0.999
     - 4.96

   * - rail load, enabled
     - 1.0 V
     - mS
     - 3.02
     - 0.852
     - 4.78
     - 0.233
     - 2.96
     - 2.49
     - 6.6

   * - rail load, enabled
     - 1.2 V
     - mS
     - 6.99
     - 4.47
     - 7.98
     - 1.9
     - 6.22
     - 7.56
     - 9.34

   * - rail load, disabled
     - 0.9 V
     - uS
     - 0.00271
     - 0.000262
     - 0.223
     - 0.000253
     - 0.0199
     - 0.000308
     - 2.5

   * - rail load, disabled
     - 1.0 V
     - uS
     - 0.0385
     - 0.000283
     - 2.17
     - 0.000259
     - 0.196
     - 0.00138
     - 22.4

   * - rail load, disabled
     - 1.2 V
     - uS
     - 7.65
     - 0.0277
     - 136
     - 0.000847
     - 16
     - 1.17
     - 790


At the full rail gm spreads by 6.5 times from ss -40 C to ff 85 C, the spread the rail regulator must take out. The 0.9 V column at ss -40 C is no operating point, because the regulator saturates there and the units see the full rail. go stays positive at every corner and rail, so the unit shows no negative conductance. Wire resistance costs gm: at tt 27 C on the full rail the extracted unit gives 8.61 mS where the schematic gives 9.39 mS (``signoff sim signoff/notch.toml unit --corner tt_27 --schematic``), and the drop grows from 20.9 mV to 36.6 mV. The drops at the regulated rail (up to 30 mV at ff 85 C) matter for the regulator, whose replica must see the same switches to regulate the gm that the units really have. The rail load rows come from benches/rail_load.sp, which the second review's cases R2.1 and R2.2 use (Design review findings).

tests/unit_bench.test holds the bench to separate simulations and hand sums on the schematic at tt 27 C, at the full rail and at the bench's regulated rail (its ``.param vreg``). Its gm agrees with the slope of a DC sweep of the differential input (9.3883 against 9.3884 mS at 1.2 V, 1.6195 against 1.6199 mS at 0.9 V, from the test's own simulations, run once on this design outside the suite to read the figures) and with the gm of INV1 from an operating point, each to 1 %. Its go agrees within 1 % with the hand sum gds2 + gds3 + gds5 + gm3 - gm5 of the inverters' operating-point values, the conductance that outp sees with the inputs at AC ground. Its header and footer drops agree within 3 % with each switch's on-resistance, from a simulation of that switch alone at the same rail, times the bench's supply current. Its trip points equal those of the unit with its outputs free and its inputs following them, to 0.1 %. The same file holds benches/rail_load.sp, on the schematic at tt 27 C, to the small-signal AC conductance of its three units (benches/rail_load_ac.sp) at each of its rails: g and gheld agree within 2 %, and so does goff at 1.0 and 1.2 V. At 0.9 V goff, 2.5 nS, reads 7 % under AC, a listed miss: a step of 1 mV in place of 10 mV brings the other rails onto AC but leaves this one 8 % under it, so there the slope of the model's DC currents and its AC conductances disagree. A bench that divides by one step instead of two misses at every rail.

Layout
------

layout/gm_unit.tcl draws the cell with the kit's Magic device generators. The nMOS devices form one row inside a p-tap guard ring and the pMOS devices one row inside an n-tap guard ring in the n-well. From left to right each row holds a dummy, half of the switch, a dummy, the three pairs, a dummy, the other half of the switch and a dummy, so every row end has a dummy and every pair has a dummy of its own length beside it. Each pair is drawn as four segments in the order A B B A (INV1/INV2, INV3/INV6, INV4/INV5), so the two devices of a pair share their centroid.

Source and drain strips drop onto horizontal metal 2 buses over each row, where the rails (vss, vbot, vtop, vddg) are three times as wide as the outputs. Each row's band of buses is at least 10 um high, even where the fingers are narrower, so that the rails stay wide enough for the switch drop. The gates are tied by metal 1 bars over the poly contacts and reach metal 1 buses in the channel between the rings through metal 2 jumpers. Metal 3 straps join the outputs of the two rows through the channel. Every port is labelled on metal 1 in the top cell, inp, inn, outp, outn, en and enb on the channel buses, vddg on the n-tap ring and vss on the p-tap ring. The generator also writes build/gds/gm_unit.layout.json beside the GDS, the rows, pairs and rings that it meant to draw.

Results
-------

From `signoff run signoff/notch.toml` on this design file, run by `make check`:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (KLayout deck and Magic's full rules)
     - no violation of the rules that were run. Antenna rules are not run, and density rules run only on cells marked as finished tiles (density = true), which gm_unit is not.
   * - LVS (Magic and netgen, with device sizes)
     - 14 devices and 8 ports match
   * - Extraction
     - with wire resistance (parasitics = "rc")
   * - Area
     - 8720 um2
   * - Switch drop at ss -40 C, extracted
     - 4.76 mV (at most 5 mV, row unit_switch_drop)
   * - Mismatch
     - not simulated; no row of gm_unit has samples
   * - Layout check (`make layout-check`)
     - clean
   * - Planted layout faults (guard_ring_missing, dummy_missing, centroid_asymmetric)
     - each caught by the layout check
