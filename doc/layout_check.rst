Layout check
============

The layout check holds a drawn cell to the structure its generator meant to draw. Each Magic generator writes, beside its GDS, a description of that structure (for gm_unit, build/gds/gm_unit.layout.json): the rows with their segments from left to right, which segments are dummies, the pairs that must share a centroid, and the device groups that each guard ring must enclose. layout/check_layout.py reads both files and judges the GDS geometry against the description. The description says which pairs and rings to look for, so a pair that it leaves out is not checked. A description with no pair, no ring, or a row device outside every ring is refused, but one that lists only some of the drawn pairs reads clean.

.. code-block:: sh

   make layout-check
   $PYTHON_EXE layout/check_layout.py build/gds/gm_unit.gds build/gds/gm_unit.layout.json
   klayout -b -r layout/check_layout.py -rd gds=build/gds/gm_unit.gds -rd description=build/gds/gm_unit.layout.json

Gates are poly over diffusion, and each gate belongs to the segment whose box holds its centre.

.. list-table::
   :header-rows: 1

   * - Finding
     - Fails when
   * - guard ring
     - the devices of a group are not all inside the hole of one closed ring of the right tap, p-tap (tap with p+ implant, outside the n-well) for nMOS and n-tap (tap with n+ implant, in the n-well) for pMOS
   * - dummy
     - a row does not start and end with a dummy segment, a dummy holds no gate, or a gate of the row lies beyond its end dummy
   * - device, stray gate
     - a segment holds no gate, or a gate lies in no segment
   * - centroid
     - the area-weighted gate centroids of the two devices of a pair lie more than the description's tolerance apart (0.05 um for gm_unit)

The check prints one line per finding and a last line, `layout check: clean` or `layout check: N findings`. It exits 0 when clean, 1 on findings, 2 when an input is missing or unusable (no GDS, no description, a description that is not JSON or lacks a key, a GDS with no gates) and 3 when it crashes, so a check that did not run never reads as a pass.

A description must also give the check something to judge. It is refused with exit 2 when its pairs or its rings are an empty list, or when a device of a row (dummies included) is in no ring's device list. Without this, a description with no rings would let a layout without its p-tap ring read as clean.

Because the rows align their devices at the gate side, the two devices of a pair share a centroid only when their finger widths are equal. tests/layout_generator.test draws a design file with unequal pair members and expects the check to report all six pairs.

Tests and planted faults
------------------------

tests/layout_check.test runs the check on the built gm_unit and on copies changed by tests/mutate_layout.py: a ring opened, the n-tap implant swapped, the tap of the p-tap ring removed, every tap removed, a dummy's gates removed, and one half of inv2.n moved by 0.110 um (the centroid moves by 0.055 um and fails) and by 0.090 um (0.045 um, which passes), with each pair given in both orders, and missing and garbled inputs. The description is changed as well: no rings, no pairs, only the first pair (which passes), a dummy and a device left out of every ring, and the layout without that p-tap given a description with no rings and no pairs, which must be refused. The sign-off faults guard_ring_missing, dummy_missing and centroid_asymmetric (tests/faults) patch the gm_unit generator, rebuild the GDS in a copy of the project and run `make layout-check`, which must print the finding.
