Drawn sampling core
===================

.. image:: tha_core.png
   :width: 240

The sampling core ``tha_core`` is the only drawn block. It holds the followers, the
dummies, both switch pairs with the hold switches' cascodes, and the four cmim units of
the hold capacitors. Every device is the kit's own: ``layout/devices.py`` writes each
PCell it needs (npn13G2 with Nx = 4 and Nx = 3, npn13G2V with Nx = 4 and le = 2.5 um,
cmim of 18.2 um by 18.2 um) into its own GDS cell, one PCell per run, and
``layout/tha_core.tcl`` reads those cells into Magic read-only, places them, draws the
wiring and the pins, and writes ``build/layout/tha_core.gds`` once Magic's own rules
pass. ``make layout`` does both, and ``make picture`` redraws the picture above. The
cell is 49.2 um by 117.5 um (5781 um2).

Floorplan
---------

The p half lies left of the centre line and the n half is its exact mirror image. Each
half is one column of eight HBTs, 14 um from the centre line. From the top, the column
holds dummy, follower, dummy, follower, dummy, so the three dummy units and the two
follower units of a side share their centroid on the third row, and every follower has a
dummy above and below it. Below them come the track switch ``Qt`` and the hold switch
``Qh``, seven npn13G2 rows at a 7.5 um pitch. The hold switch's cascode ``Qhc`` is an
npn13G2V, whose cell is 8.7 um tall with its emitters running vertically, so its row sits
8.07 um below ``Qh`` to keep the same 0.39 um between guard rings. The hold capacitors
sit above both columns as a cross quad, with the p units at upper left and lower right.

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
     - 6 to 8, to the pin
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
match and cancel in the same way as the devices do. The extraction gives 1.76 fF from
``b_p`` and 1.99 fF from ``d_n`` onto ``h_p``, and the same on the n half. The difference
comes from the base bars inside the npn13G2 cells (two of Nx = 4 against three of Nx = 3).

The two ``d`` lines are mirror images down to the bottom edge, where they cross once
(``d_n`` on Metal3, ``d_p`` on Metal4, equal runs). Their pins therefore sit on the side
of their own drive follower, ``d_p`` on the p half. The hold nodes reach their capacitors
on TopMetal2: each goes up its own column to its upper unit and across to the opposite
lower unit. The two straps never cross, are equal in length, and each passes over one
unit of the other side. The bottom plates join into one Metal5 sheet on ``vee`` that
shields the plates from the wiring below.

The npn13G2V cell of ``Qhc`` has its collector bar at the top, its emitters on one
Metal2 plate in the middle and its base bar at the bottom. The collector bar runs out
on Metal1 to the ``b`` track, the emitter plate meets the ``hc`` track through a via, and
the base bar runs in on Metal1 to meet its mirror at the centre line, where ``vhc`` is
labelled.

The clocks run on Metal1 between the base bars of the switch rows and leave on Metal2
along the centre line. The hold-node trunks end at ``Qt``'s collector, above the clock
rows, so the extracted coupling from ``clkp`` onto each hold node is 0.07 fF.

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

``signoff run signoff/tha_core.toml -j 1`` passed on this layout, with the npn13G2V
cascodes, on 2026-12-21 (SIGNOFF PASS), in the run made before this commit. The kit's
DRC deck found no error and LVS matched. The row ``core_feedthrough`` simulates the
extracted core with the other blocks on their schematics. The feedthrough is the held
output at 1 GHz against the track-mode output at the same frequency.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold feedthrough, 1 GHz
     - Limit
   * - tt
     - -59.75 dB
     - -50 dB
   * - ss
     - -59.46 dB
     - -50 dB
   * - ff
     - -59.65 dB
     - -50 dB

The whole-circuit benches simulate the extracted core too. With the npn13G2V cascodes
they were run one bench and one corner at a time (``signoff sim signoff/tha.toml BENCH
--corner CORNER --samples 0 -j 1``, ``capture`` with ``--at fin=1.015625e9``), with the
other blocks on their schematics. The feedthrough is from the core's run above.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Limit
   * - ``stress``, SOA events
     - 0
     - 0
     - 0
     - at most 0
   * - ``hold_feedthrough``
     - -59.75 dB
     - -59.46 dB
     - -59.65 dB
     - at most -50 dB
   * - ``track_ac``, bandwidth
     - 9.53 GHz
     - 8.47 GHz
     - 10.19 GHz
     - at least 3 GHz
   * - ``capture``, THD at 1.015625 GHz
     - -57.26 dBc
     - -58.19 dBc
     - -54.22 dBc
     - at most -50 dBc

The extracted netlist carries no ``selft`` parameter, so the switch HBTs ``Qt`` and
``Qh`` run with self-heating in every extracted simulation, unlike the schematic, where
they keep ``selft=0`` (see the design failures document, Operating point stalls with HBT
self-heating). Every extracted run above found its operating point.

Planted fault
-------------

``tests/faults/b_strap_over_hold_node.patch`` widens each half's ``b`` line on Metal3 up
to the hold-node trunk and straps it over the column on Metal4, as if to lower its
resistance. DRC and LVS still pass, but the coupling from ``b`` onto its own hold node
grows to 18.4 fF a side, which the dummies do not cancel. In the run above the fault
lifted the feedthrough to -38.9 to -37.7 dB at the three corners, so the row failed.
