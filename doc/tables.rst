Device and inverter tables
==========================

The sizer reads device behaviour from tables instead of running ngspice for every candidate. There are two kinds. The device tables give gm/ID, gm/gds, fT, current density and threshold of nfet_01v8_lvt and pfet_01v8_lvt over the gate and drain voltage, per length and corner. The inverter tables give the supply current, gm and gds of one lvt inverter held at its trip point while its rail is swept from 0.6 to 1.2 V. The regulated units run below the full supply at every corner but ss -40 C, so at ff 85 C each device sees a VDS of only 0.3 to 0.43 V (design review, DR5). That is why the device tables have a drain-voltage axis and the inverter table a rail axis. For example, an nMOS of L 0.7 um at tt 27 C and VGS 0.6 V has a gm/gds of 84 at VDS 0.6 V but only 52 at VDS 0.3 V.

Both kinds are generated from the kit's models by ``bin/pumgy tables`` and committed in tests/cases/tables, 21 files of about 850 kB in all.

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

Each file holds the inverter of the early budget, nfet_01v8_lvt of W 10 um and pfet_01v8_lvt of W 20 um, one finger each and of equal L, at one corner (inverter_tt_27.tsv and so on). This is also the finger ratio of the gm_unit inverters. For every length of the device tables, the rail is swept from 0.6 to 1.2 V in steps of 50 mV. At each rail value the input is tied to the output and held where the output current is zero, which is the trip point.

In the deck every inverter has its input and output on one node, driven from a common node through its own zero-volt source. A 1 mV sweep of the common node finds each inverter's zero crossing, every inverter is then held at its own trip voltage through its source, and one operating point gives the figures. The generator fails if more than 0.1 % of the supply current is left at the output.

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

Regenerating
------------

``make tables`` writes every table, with one ngspice job per core. The generator itself takes options for a part of the set::

    bin/pumgy tables -corner tt_27 ss_m40 -device nfet_01v8_lvt -length 0.7 -jobs 2 -out build/some_tables

``-device`` takes nfet_01v8_lvt, pfet_01v8_lvt or inverter. The decks, logs and ngspice data files are kept in build/tables, one folder per run. Every run is checked before any table is written, and a missing, short or garbled data file fails the whole command. The full set took 3.2 s with -jobs 8 on an eight-core machine, 8.3 s with -jobs 2 and 15.6 s with one job (`time bin/pumgy tables -jobs N -out DIR`). A rerun gives exactly the same text, and so does a run with fewer lengths or corners for the rows it holds. The tests regenerate the whole set with four jobs into a temporary folder and compare every file byte for byte with tests/cases/tables.

Lookup
------

``pumgy::tables::lookup TABLE FIGURE -l L -vds VDS (-vgs V | -gmid X)`` returns one figure of a device table. TABLE is a table name such as nfet_01v8_lvt_tt_27, which is read from tests/cases/tables, or the path of a .tsv file. FIGURE is one of vgs, id/w, gm/id, gm/gds, ft and vth, and for the pMOS the voltages are magnitudes. A table is read once and kept for the rest of the process. The rows may come in any order.

Every curve of a device table, one length at one drain voltage, must hold the same gate voltages, just as every length must hold the same drain voltages. A table in which one curve lacks a row that the others have is refused when it is read, with a message that names the length, the drain voltage and the missing gate voltages. Without this rule a deleted row would go unnoticed, and the lookup would interpolate across the gap.

The value is linear between the two table lengths and the two drain voltages that bracket the point, and along each of these four curves between the two bracketing table points. Given -vgs, the curve is followed in VGS. Given -gmid, it is followed in gm/ID, which falls as VGS rises. Only the falling branch is used, from the curve's highest gm/ID up to the last point that still falls, so each gm/ID has exactly one VGS. In every table of the kit this branch is the whole sweep. In weak inversion gm/ID hardly changes over many decades of current, so a gm/ID near the plateau pins the current poorly, and a sizer working there should look up by VGS. A gm/ID above the plateau is refused.

``pumgy::tables::lookup_inverter TABLE FIGURE -l L -rail V`` does the same for an inverter table, linear in length and rail, with the figures vtrip, idd, gm, gds and gm/gds.

A point outside the table in any axis fails with a message that names the axis and the table's range, for example an L of 0.3499 um, a VDS of 1.2001 V, or a gm/ID higher than the curve reaches. The same lookups are available from the command line::

    bin/pumgy lookup nfet_01v8_lvt_tt_27 gm/gds -l 0.35 -vds 0.3 -gmid 15
    bin/pumgy lookup inverter_ss_m40 gm -l 0.7 -rail 0.9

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
     - 0.536
     - 10.4
     - 0.360
     - 19.2
   * - tt_27
     - 0.7
     - 2.41
     - 54.4
     - 1.60
     - 0.221
     - 22.8
     - 0.465
     - 2.24
     - 0.0873
     - 42.0
   * - ss_m40
     - 0.35
     - 7.28
     - 35.1
     - 9.33
     - 0.887
     - 9.23
     - 0.484
     - 0.325
     - 0.0184
     - 24.1
   * - ss_m40
     - 0.7
     - 3.85
     - 53.6
     - 2.35
     - 0.605
     - 24.7
     - 0.418
     - 0.0578
     - 0.00345
     - 42.7
   * - ff_85
     - 0.35
     - 3.30
     - 35.4
     - 4.75
     - 0.162
     - 8.21
     - 0.575
     - 52.1
     - 1.09
     - 14.8
   * - ff_85
     - 0.7
     - 1.72
     - 54.3
     - 1.18
     - 0.103
     - 21.8
     - 0.507
     - 14.9
     - 0.379
     - 43.1

At L 0.35 um the pMOS reaches a gm/gds of only about 8 to 9 at this drain voltage, so the inverter's gain at short length is set by the pMOS.

Checks
------

tests/tables.test checks one entry of each device table at tt_27, L 0.5 um, VDS 0.3 V and VGS 0.6 V against a separate ngspice operating point of the same device, biased by its own sources (the pMOS from a 1.2 V rail). ID/W, gm/ID, gm/gds, fT and Vth must agree to 1 %. They agree to within 4e-6, the rounding of the printed values.

The inverter table is checked the same way at one entry, tt_27, L 0.7 um and a rail of 0.9 V. The separate deck holds the same inverter (nfet_01v8_lvt W 10 um and pfet_01v8_lvt W 20 um, one finger each) with its input tied to its output and left free, so the operating point settles on the trip point by itself, without the table's sweep and held source. Vtrip, IDD, gm and gds (the last two summed over both devices) must agree to 0.01 %. We tried doubling gm in the generator. On tables regenerated with that change this check failed, and on the committed tables the byte-for-byte regeneration failed. The limit of 0.1 % on the output current left at the trip point is tested just inside and just outside, with either sign, on made-up run values.

The other tests cover exact table points, interpolation in both row orders and along both gm/ID and VGS, a hand-made linear table on which interpolation must be exact, the refusals at the table's edges, a missing or garbled table, data file or run value, a curve without one or two of its gate voltages in a hand-made table and in a copy of a committed one, the device name nokit, and the regeneration described above.
