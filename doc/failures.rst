Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in.
The runs named are schematic simulations at the typical corner unless stated.

Dummy drive followers left floating
-----------------------------------

The first operating point had ``d_p`` only 0.37 V below ``b_p``, so the dummy drive
followers carried no current. The input buffer had the followers' emitters on ``d`` and
separate ports for their sinks, and nothing joined the two. The sinks of the bias block
now connect straight to ``d_p`` and ``d_n`` at the top level, and the input buffer has no
separate sink ports.

Input pair saturated by cascode base current
--------------------------------------------

With ``npn13G2v`` cascodes of Nx = 1 and le = 2.5 um, the pair's collectors sat 0.15 V
above their emitters. At 3 mA that device is in high injection and its current gain falls
to about 90, so the two cascode bases took 60 uA of the 100 uA meant for the replica, and
``vcasn`` fell to 1.67 V. The cascodes are now Nx = 2, le = 5 um (current gain about 600
at 3 mA), and the pair keeps 0.57 V of Vce at the typical corner.

Output current source squeezed by the follower
----------------------------------------------

With a 100 um source follower the hv PMOS needed 1.1 V of gate-source voltage at 1 mA, so
the output sat at vcc - 0.36 V and left its current source barely saturated. The follower
is now 200 um wide.

Operating point stalls with HBT self-heating
-------------------------------------------

The whole circuit found no operating point at any corner: the first Newton steps handed
the kit's thermal nodes a NaN power, and gmin and source stepping both failed. Every deck
now sets ``rshunt=1e10``, which puts 10 Gohm from each node to ground (under 50 nA in all
at 3.465 V). After the bias block grew its keepers, the fast corner stalled again, and
only turning off self-heating in the four switch-pair HBTs cleared it. Those devices are
current switches, so their own heating does not reach the held value. The followers,
dummies, input pair and every other HBT keep self-heating.

Switch tails kicked by the bias lines on wake-up
------------------------------------------------

With the tail enable switch moved under the mirror device, the bias line that rises at
``en_hv`` coupled through the 450 um device's gate-drain capacitance into ``tail_sp`` and
lifted it to 2.3 V, so the track switch saw 1.14 V of reverse Vbe. With the switch above
the mirror device, its own gate edge at ``en_late`` kicked ``tail_sp`` by 0.4 V instead.
The switch is back above the mirror device, and a 0.4 pF cap_cmim on each tail node
absorbs its gate kick.

Switch tails starting before the input stage
--------------------------------------------

With a 5 ns ``en_late`` delay the input stage was still off when the switch tails
started: ``b`` sat near vcc, the wake sinks could only pull the hold nodes to 2.5 V, and
``Qt`` reached 2.16 V Vce (stress bench, tt). The input tails and ``vhc`` take 15 to 20 ns
to settle, so ``en_late`` now follows ``en_hv`` by about 20 ns. The wake-up error at the
first sample 50 ns after release stays under 0.02 mV at every corner.

Input cascodes over their limit in power-down
---------------------------------------------

In power-down the replica stack joined ``vcasn`` to the midpoint of the degeneration
resistor, so ``vcasn`` fell to the pair's floating emitters and the npn13G2v cascodes saw
2.26 V Vce at ss. The replica now has an hv NMOS switch that opens in power-down, and the
keeper holds ``vcasn``. At ss the keeper still carries only tens of pA, so the cascodes
still reach 2.26 V there. This is open, and the stress row lists it.

Input-pair tails over 1.6 V in power-down
-----------------------------------------

With their tails off, the pair's emitters float up to a few hundred mV under the inputs,
which put 1.67 V across the npn13G2 tails at ff. A copy of the keeper ladder's current
now sinks from each emitter, which holds the tails at about 1.25 V in power-down at ff.
During the first 2 ns of a wake at ff the tails still touch 1.603 V.

Pedestal spread in the mismatch samples
---------------------------------------

The pedestal over 10 mismatch samples at tt (a stretch row) was 4.98 mV worst before the
0.4 pF tail caps went in and self-heating was turned off in the switches, and 8.58 mV
after, in sample 6. A rerun of sample 6 showed that neither the tail caps nor the
switches' self-heating explains its 6.7 mV at 0 V input. That pedestal comes from a
common-mode step of about +40 mV at the hold edge, and the step differs by 5 to 15 %
between the two sides.

To find which devices set the difference, mismatch was switched on for one device group at a time (``mm_ok=0`` on every
other device, pedestal bench at tt, schematic). The kit draws in netlist order, so each
such run is a fresh draw for its group. The offsets at 0 V input were:

.. list-table::
   :header-rows: 1

   * - Group with mismatch
     - Offset at 0 V, mV
   * - switch pairs and cascodes (``Qt``, ``Qh``, ``Qhc``)
     - 2.85, -2.22, -1.83, 1.23 (four seeds)
   * - followers and dummies
     - 0.72, -0.77, -0.93, -2.20 (four seeds)
   * - bias
     - 0.42
   * - output buffer
     - 0.06
   * - input buffer
     - 0.05
   * - hold capacitors
     - 0.01

With no mismatch at all the figure is 2.10 mV, and all of it is the gain change of
-1.4 % between track and hold (2.09 mV at 0.25 V). The spread therefore comes from the
switch pairs first and the followers second. Each HBT instance gets its own 10 % area
draw in the kit's models whatever its size, so only more instances average it.

One attempt split each ``Qt`` and ``Qh`` into four Nx = 1 units at the same current
density. Over 10 samples at tt the worst figure went from 8.58 mV to 7.67 mV and the
spread from 2.2 mV to 1.84 mV (sigma), though the draws differ once the device count
changes. It was not kept: the row stays missed by more than twice its limit, the gain
change alone takes 2.1 mV of the 3 mV, and the drawn core would need eight more
devices. The pedestal stays an unmet stretch row.

Substrate ties refused by the kit's DRC
---------------------------------------

The first drawn core had its substrate ties painted as a bare 0.5 um strip of Magic's
``ptapc`` contact. Magic's own rules passed it, but the kit's KLayout deck found 688
contacts with too little Activ (Cnt.c, 0.07 um) and too little pSD (Cnt.g2, 0.09 um)
around them. Each tie now has a 0.9 um ``ptap`` diffusion under the 0.5 um contact
strip, and the deck finds nothing (``signoff run signoff/tha_core.toml --only drc,lvs``).

Collector pads under the Metal2 area rule
-----------------------------------------

The via pads that land on a collector bar (the track switch onto ``h``, the hold switch
onto ``hc``) were 0.46 um by 0.26 um of Metal2, under the 0.144 um2 minimum area (M2.d),
and Magic's check stopped the GDS from being written. They are now 0.6 um long. They
keep the bar's height, because a taller pad would come within 0.21 um of the emitter's
Metal2.
