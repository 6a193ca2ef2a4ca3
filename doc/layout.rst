Drawn sampling core
===================

.. image:: tha_core.png
   :width: 240

The sampling core ``tha_core`` is the only drawn block. It holds the followers, the
dummies, both switch pairs with the hold switches' cascodes, and the four cmim units of
the hold capacitors. Every device is the kit's own: ``layout/devices.py`` writes each
PCell it needs (npn13G2 with Nx = 4 and Nx = 3, npn13G2V with Nx = 4 and le = 4 um or
2.5 um, cmim of 18.2 um by 18.2 um) into its own GDS cell, one PCell per run, and
``layout/tha_core.tcl`` reads those cells into Magic read-only, places them, draws the
wiring and the pins, and writes ``build/layout/tha_core.gds`` once Magic's own rules
pass. ``make layout`` does both, and ``make picture`` redraws the picture above. The
cell is 49.2 um by 120.6 um (5933 um2).

Floorplan
---------

The p half lies left of the centre line and the n half is its exact mirror image. Each
half is one column of eight HBTs, 14 um from the centre line. From the top, the column
holds dummy, follower, dummy, follower, dummy, five npn13G2 rows at a 7.5 um pitch, so
the three dummy units and the two follower units of a side share their centroid on the
third row, and every follower has a dummy above and below it. Below them come the track
switch ``Qt``, the hold switch ``Qh`` and the hold switch's cascode ``Qhc``. ``Qt`` and
``Qhc`` are npn13G2V cells, 10.2 um and 8.7 um tall with their emitters running
vertically, so these three rows are spaced to keep the same 0.39 um between guard rings.
The hold capacitors sit above both columns as a cross quad, with the p units at upper
left and lower right.

Wiring
------

Each column carries vertical Metal3 tracks over its devices. Positions are measured
from the column centre, positive towards the centre line, and the n half mirrors them.

.. list-table::
   :header-rows: 1

   * - Track
     - Net (p half)
     - Position
     - Rows
   * - vee
     - ``vee``, over the substrate ties
     - -10.4 to -9.1 um
     - all, and up to the capacitor sheet
   * - vcf
     - ``vcf``, collectors of followers and dummies
     - -8.0 to -6.5 um
     - 1 to 5
   * - b
     - ``b_p``, follower bases and the cascode's collector
     - -5.4 to -4.6 um
     - all, to the pin
   * - tail
     - ``tail_sp``, switch emitters
     - -2.5 to -1.7 um
     - 6 and 7, to the pin
   * - h
     - ``h_p``, emitters and the track switch's collector
     - -1.0 to 1.0 um
     - 1 to 6, and up to the capacitors
   * - hc
     - ``hc_p``, between hold switch and cascode
     - 1.9 to 2.7 um
     - 7 and 8
   * - d
     - ``d_n``, dummy bases
     - 4.6 to 5.4 um
     - all, to the crossing

The follower's base line and the dummy's base line run on either side of the hold-node
trunk at the same distance and over the same rows, so their couplings onto ``h`` nearly
match and cancel in the same way as the devices do. The extraction gives 1.79 fF from
``b_p`` and 2.04 fF from ``d_n`` onto ``h_p``, and the same on the n half. The difference
comes from the base bars inside the npn13G2 cells (two of Nx = 4 against three of Nx = 3).

The two ``d`` lines are mirror images down to the bottom edge, where they cross once
(``d_n`` on Metal3, ``d_p`` on Metal4, equal runs). Their pins therefore sit on the side
of their own drive follower, ``d_p`` on the p half. The hold nodes reach their capacitors
on TopMetal2: each goes up its own column to its upper unit and across to the opposite
lower unit. The two straps never cross, are equal in length, and each passes over one
unit of the other side. The bottom plates join into one Metal5 sheet on ``vee`` that
shields the plates from the wiring below.

An npn13G2V cell has its collector bar at the top, its emitters on one Metal2 plate in
the middle and its base bar at the bottom. In ``Qhc`` the collector bar runs out on
Metal1 to the ``b`` track, the emitter plate meets the ``hc`` track through a via, and
the base bar runs in on Metal1 to meet its mirror at the centre line, where ``vhc`` is
labelled. In ``Qt`` the hold-node trunk ends on the collector bar and the emitter plate
meets the ``tail`` track.

The clocks run on Metal1 from the base bars of the switches and leave on Metal2 along
the centre line. The extracted coupling from ``clkp`` onto each hold node is 4.09 fF,
4.07 fF of it between the interleaved base and collector fingers inside the cell of
``Qt`` (Magic's extraction of the cell alone). It is equal on both sides, so it moves
the common mode of the held output at each clock edge.

Pins
----

Every pin is a label on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place
   * - ``b_p``, ``b_n``, ``tail_sp``, ``tail_sn``, ``vee``
     - Metal3
     - bottom edge, at the ends of their tracks
   * - ``d_n`` / ``d_p``
     - Metal3 / Metal4
     - bottom edge, 3 um right / left of the centre line
   * - ``clkp`` / ``clkn``
     - Metal2
     - bottom edge, 1 um left / right of the centre line
   * - ``h_p``, ``h_n``
     - Metal3
     - on the hold-node trunks, above the track switch
   * - ``vcf``
     - Metal2
     - on the line that joins both ``vcf`` tracks, below the capacitors
   * - ``vhc``
     - Metal1
     - on the cascode base line, at the centre line

Results
-------

``signoff run signoff/tha_core.toml`` passed on this layout (SIGNOFF PASS) in the CI run
named in the results table of the datasheet. The kit's DRC deck found no error and LVS
matched. The row ``core_feedthrough`` simulates the extracted core with the other blocks
on their schematics. The feedthrough is the held output at 1 GHz against the track-mode
output at the same frequency.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold feedthrough, 1 GHz
     - Limit
   * - tt
     - -60.58 dB
     - -50 dB
   * - ss
     - -60.24 dB
     - -50 dB
   * - ff
     - -60.53 dB
     - -50 dB

Every whole-circuit bench simulates the extracted core too, and its figures are in the
datasheet's results table. The extracted netlist carries no ``selft`` parameter, and
neither does the schematic, so every HBT runs with self-heating.

Planted fault
-------------

``tests/faults/b_strap_over_hold_node.patch`` widens each half's ``b`` line on Metal3 up
to the hold-node trunk and straps it over the column on Metal4, as if to lower its
resistance. DRC and LVS still pass, but the coupling from ``b`` onto its own hold node
grows from 1.8 fF to 18.3 fF a side, which the dummies do not cancel. In the run above
the fault lifted the feedthrough to -39.8 to -38.7 dB at the three corners, so the row
failed.
