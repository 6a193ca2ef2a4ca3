Design failures
===============

Each entry is a design failure met on the track-and-hold, with its symptom, its cause and
the fix that went in, or the reason none did. A figure comes from a schematic simulation
at the typical corner unless its run is named.

Dummy drive followers left floating
-----------------------------------

The first operating point had ``d_p`` only 0.37 V below ``b_p``, so the dummy drive
followers carried no current. Their emitters were on ``d`` and their sinks on separate
ports that nothing joined. The bias block's sinks now connect straight to ``d_p`` and
``d_n`` at the top level.

Input pair saturated by cascode base current
--------------------------------------------

With ``npn13G2v`` cascodes of Nx = 1 and le = 2.5 um the pair's collectors sat 0.15 V
above their emitters. At 3 mA that device is in high injection with a current gain of
about 90, so the two cascode bases took 60 uA of the replica's 100 uA and ``vcasn`` fell
to 1.67 V. The cascodes are now Nx = 2, le = 5 um (current gain about 600 at 3 mA), and
the pair keeps 0.57 V of Vce.

Output current source squeezed by the follower
----------------------------------------------

A 100 um hv PMOS follower needed 1.1 V of gate-source voltage at 1 mA, so the output sat
at vcc - 0.36 V and its current source was barely saturated. At 200 um, ``capture`` at ss
with the input common mode at 1.55 V still left only 0.30 V from vcc to the higher
output, which is where a drain sweep of a copy of the source at ss puts its knee
(0.92 mA at 0.30 V against 0.98 mA at 0.6 V). The followers now run at 0.5 mA from
sources of half the width and are 400 um wide, which moves the knee to about 0.2 V.
``capture`` at 1.015625 GHz, single ``signoff sim`` runs on the extracted core, ss at
1.55 V common mode (a blank cell was not given):

======================  =============  =========  =============  =========
Follower                Headroom, ss   THD, ss    Headroom, ff   THD, ff
======================  =============  =========  =============  =========
200 um, 1 mA (before)   0.30 V         -58.3 dBc                 -54.2 dBc
200 um, 0.5 mA          0.40 V         -66.4 dBc                 -59.2 dBc
400 um, 0.5 mA (kept)   0.47 V         -70.2 dBc  0.50 V         -60.7 dBc
======================  =============  =========  =============  =========

At tt the kept follower gives -67.6 dBc with 0.49 V left. Its gate capacitance took the
track-mode bandwidth at ss from 8.99 GHz to 8.25 GHz.

With both output devices off, only leakage then set the outputs in power-down, and the
stress deck at ss found no operating point. A 300 kohm rhigh pull-up to vcc converged
but took powerdown at ff from 2.86 uA to 4.79 uA. A long hv PMOS diode from vcc now holds
each output a threshold below vcc with nA, and powerdown gives 1.23 uA at tt and 2.86 uA
at ff (``signoff sim``, extracted core).

Operating point stalls with HBT self-heating
--------------------------------------------

The whole circuit found no operating point at any corner, because the first Newton steps
handed the kit's thermal nodes a NaN power. ``rshunt=1e10`` got past it, but each 10 Gohm
shunt draws about 170 pA, more than the keeper carries at -20 C, and the shunts then set
the power-down levels (input cascodes at 2.26 V at ss, 1.77 V with ``rshunt=1e13``). The
cause was three precharge capacitors in the bias block whose plates float between two
off switches once ``en_late`` has risen. Each is now tied to its rail by a weak switch
outside the wake window, and no deck sets ``rshunt``.

Three more floating nodes got small ties (the replica diode's anode, at 0.78 V at tt
and 1.31 V at ff in power-down, and the midpoints of two switch stacks), and the stress
deck lost its ``.nodeset``, because dynamic gmin stepping recovers from the NaN start
only when no node is forced. Every deck's operating point then converges at tt, ss and
ff on the extracted core. ``abstol=1e-13`` cleared a 6e-24 s step in stress at ff.

Self-heating was then turned off (``selft=0``) in the four switch-pair HBTs of the
schematic core, because with it on the optable deck (static clock in track) found no
operating point at ff. The extracted core never carried such a setting. With no
mismatch, turning the switches' heating on moved the pedestal from 2.10 mV to 1.76 mV,
the hold feedthrough at 1 GHz from -61.78 dB to -61.80 dB and THD at 1.015625 GHz
(capture) from -57.05 dBc to -57.14 dBc. Since the track switches became npn13G2v
(Track switch over 1.6 V in an overdrive near 1 GHz, below), the optable deck finds its
operating points with the heating on, and the schematic sets no ``selft``.

Switch tails kicked by the bias lines on wake-up
------------------------------------------------

With the tail enable switch under the mirror device, the bias line rising at ``en_hv``
coupled through the 450 um device's gate-drain capacitance and lifted ``tail_sp`` to
2.3 V, a reverse Vbe of 1.14 V on the track switch. Above the mirror device, the switch's
own gate edge kicks ``tail_sp`` by 0.4 V. The switch is back above, and a 0.4 pF
cap_cmim on each tail node absorbs the kick.

Switch tails starting before the input stage
--------------------------------------------

With a 5 ns ``en_late`` delay, ``b`` still sat near vcc when the switch tails started, and
``Qt`` reached 2.16 V Vce (stress bench). The input tails and ``vhc`` take 15 to 20 ns to
settle, so ``en_late`` now follows ``en_hv`` by about 20 ns. The wake-up error at the
first sample 50 ns after release is then 0.004 mV at tt, 0.049 mV at ss and 0.054 mV at
ff (wake bench, extracted core, with the later wake changes).

Input cascodes over their limit in power-down
---------------------------------------------

In power-down the replica stack joined ``vcasn`` to the pair's floating emitters, and the
npn13G2v cascodes saw 2.26 V Vce at ss. The replica now has a switch that opens in
power-down, and the keeper holds ``vcasn`` from its upper tap, near its working level.

Input-pair tails over 1.6 V during a wake
-----------------------------------------

A copy of the keeper ladder's sinks holds the pair's tails at about 1.1 V in power-down,
yet during a wake they touched 1.600 to 1.603 V at tt and ff (stress bench). The npn
tails' base line took about 7 ns to charge from ``XMNF``, while the replica node, which
had floated up to ``vcasn``, dumped its charge into the emitters. A 0.35 pF capacitor now
gives the base line a charge packet at ``en_hv``, so the tails conduct within about a
nanosecond, and the replica switch is an hv PMOS at the top of the stack, so the diode
sits on the emitters at all times.

Input cascodes over 2.2 V when the tails start early
----------------------------------------------------

Once the tails started within a nanosecond of ``en_hv``, ``vcasn`` sagged from its keeper
level of about vcc - 1.4 V while ``b`` was still at ``vcf``, and the cascodes reached
2.25 V Vce at ff and 2.20 V at ss. ``vcasn`` is now kept at the keeper's upper tap (about
vcc - 0.95 V) in power-down.

Hold switches over 1.6 V when waking in track
---------------------------------------------

The stress bench parks the clock at its power-down limits (vcc - 2.3 V and vcc - 1.5 V).
Parked in track through a wake, ``Qh`` reached 1.63 V Vce at ff as the switch tails
started, and with the clock running the first tail current of a hold phase took it to
1.80 V at tt and 1.88 V at ff (stress, extracted core), because ``hc`` sat near
vcc - 0.3 V with ``vhc`` pulled to vcc. ``XMKVHC`` now holds ``vhc`` near vcc - 0.5 V, so
``hc`` rests at vcc - 0.8 V to vcc - 0.6 V at tt and is coupled down 0.3 V on waking.

A clock parked in track through a wake is still not tolerated. Kept in track until
30 ns after it, ``Qh`` reached 1.60 V at tt and 1.61 V at ff and ``Qhc`` 1.61 V at tt at
the first hold edge (stress variant, extracted core). The clock must run, or be parked
in hold, from the rise of ``en`` on.

SOA warnings cut off after five lines
-------------------------------------

ngspice prints at most ``maxwarns`` lines (5 unless set) of each kind of SOA warning in a
run and then stays silent, so the stress bench saw only the first few ``Qh`` lines. With
it raised, ``Qt`` also showed 1.72 V Vce at tt and ff for about 5 ns after entering
power-down. The stress and startup decks now set ``maxwarns=1000000``, and the
measurement fails when one kind fills it.

Hold nodes above their working level at the first tail current
--------------------------------------------------------------

Until the switch tails start, ``vcf`` carries only the input stage, so ``b`` and the hold
nodes sat about 0.1 V high, and the wake sinks let go a few hundred ps before the tails
conducted, adding another 0.1 V. The first tail current took ``Qt`` to 1.62 V and ``Qhc``
to 1.63 V Vce. A 330 ohm preload now draws about the tails' 7 mA from ``vcf`` over the
wake, and the preload and the wake sinks let go on ``release_b``, after the tails
conduct.

Switch tails and hold cascodes on entering power-down
-----------------------------------------------------

On entering power-down the input stage released ``b`` about as fast as the switch tails
stopped, and the tail nodes stayed near 0.7 V while the hold nodes rose, so ``Qt`` passed
1.6 V for several ns. The ``pbias`` pull-up and the base line's discharge now wait for
``en_late`` to fall (``XMPBUPLATE``, ``XMBASEDNLATE``), and an NMOS follower from the
keeper's upper tap lifts each tail node within a nanosecond (``XMTFP``, ``XMTFN``).
``vhc`` is held at the keeper's top tap, because at the upper tap it pushed the tap up in
the slow startup ramp at ff and took the parked hold switch 3 mV past its 1.0 V reverse
Vbe limit.

``Qhc``, then an npn13G2, still passed 1.6 V for 2 to 3 ns after entering power-down
(1.6003 V at tt and ss, about 1.67 V between its terminals), and ``Qhc_p`` reached
1.624 V at ss at the first hold edge (stress, extracted core). ``hc`` must rest above
vcc - 1.6 V and yet wake near vcc - 1.5 V, and the nA keeper cannot give a fast ``vhc``
pull-up that stops inside that window, so the next entry changes the device.

Hold cascodes over 1.6 V on npn13G2
-----------------------------------

A cascode only blocks the drop from ``b`` to ``hc``, so ``Qhc`` is now an npn13G2v, whose
card allows 2.2 V (BVceo 2.2 V minimum in the SG13G2 Process Specification, section 3),
drawn from the kit's npn13G2V PCell. A large one costs bandwidth through its
capacitance on ``b``, and a small one falls into quasi-saturation at the 4.5 mA of the
hold phase. A first trial with Nx = 4, le = 5 um in the extracted wiring took the
bandwidth at tt from 10.10 GHz to 9.22 GHz and THD from -57.42 dBc to -57.18 dBc. The size
was then swept on the schematic (``track_ac`` with ``signoff sim ... --schematic``, and an
``.op`` held in hold at 0 V input):

==============================  ===============  ============  =================
Cascode                         Bandwidth, tt    Beta in hold  Intrinsic Vbc
==============================  ===============  ============  =================
npn13G2, Nx = 4 (before)        10.69 GHz        584           -0.07 V
npn13G2v, Nx = 4, le = 5 um     9.71 GHz         627           0.22 V
npn13G2v, Nx = 4, le = 2.5 um   10.27 GHz        620           0.59 V
npn13G2v, Nx = 2, le = 2.5 um   10.67 GHz        116           0.84 V
==============================  ===============  ============  =================

Nx = 2 with le = 2.5 um was drawn first. On the extracted core it gave no SOA event at
tt, ss or ff, 10.00 GHz at tt and 8.90 GHz at ss, -59.74 dB of feedthrough at ss and
-57.27 dBc THD at tt, but its operating point was deep in quasi-saturation in hold (beta 116,
0.39 pF of base-collector diffusion capacitance), and its base current pulled ``vhc``
0.14 V down. We kept Nx = 4, le = 2.5 um, with a beta in hold of 566 at ss, 620 at tt and
687 at ff. On the extracted core (``signoff sim signoff/tha.toml BENCH --corner CORNER
--samples 0 -j 1``, ``capture`` with ``--at fin=1.015625e9``), against the last sign-off
run before it:

=========================================  ==========  ==========  ==========  ========================
Figure                                     tt          ss          ff          Before (tt, ss, ff)
=========================================  ==========  ==========  ==========  ========================
SOA events (``stress``)                    0           0           0           2, 2, 0
``Qhc`` largest Vce (``stress``)           1.65 V      1.76 V      1.51 V      about 1.67 V at tt, ss
Largest hv gate voltage (``stress``)       3.3807 V    3.2236 V    3.5459 V    3.3807, 3.22, 3.5461 V
Bandwidth (``track_ac``)                   9.53 GHz    8.47 GHz    10.19 GHz   10.10, 8.99, 10.8 GHz
Hold feedthrough (``hold_feedthrough``)    -59.75 dB   -59.46 dB   -59.65 dB   -59.79, -59.49, -59.7 dB
THD at 1.015625 GHz (``capture``)          -57.26 dBc  -58.19 dBc  -54.22 dBc  -57.42, -58.1, -54.20 dBc
=========================================  ==========  ==========  ==========  ========================

The feedthrough at tt and ff is from ``signoff run signoff/tha_core.toml``, which passed
with DRC and LVS clean. The Vce figures are node voltages, so they include the series
resistances that ngspice's own check leaves out. The extracted wiring on ``b`` grows
from 8.9 fF to 13.1 fF a side, 2.8 fF of it from ``b`` to ``vhc`` inside the npn13G2V
cell.

At the crossings (``signoff sim benches/crossings.toml stress``, extracted core) it
cleared the events at ff with 3.135 V (2 before), at ff with the wcs passives (4 before
at 1.5 V common mode) and at ss at 1.45 V and 1.55 V common mode (2 before at each). One
is left at each common mode at ss with the bcs passives (3 before at 1.5 V), on ``Qt_p``
at 1.614 V for 0.14 ns.

Pedestal spread in the mismatch samples
---------------------------------------

The worst pedestal over 10 mismatch samples at tt (a stretch row) went from 4.98 mV to
8.58 mV (sample 6) when the tail caps went in and the switches' self-heating went off,
though a rerun of sample 6 showed that neither change explains it. Its 6.7 mV comes from
a common-mode step of about +40 mV at the hold edge that differs by 5 to 15 % between the
sides. Mismatch on one device group at a time (``mm_ok=0`` on the rest, pedestal bench)
gave these offsets at 0 V input:

=====================================================  =====================================
Group with mismatch                                    Offset, mV
=====================================================  =====================================
switch pairs and cascodes (``Qt``, ``Qh``, ``Qhc``)    2.85, -2.22, -1.83, 1.23 (four seeds)
followers and dummies                                  0.72, -0.77, -0.93, -2.20 (four seeds)
bias, output buffer, input buffer, hold capacitors     0.42, 0.06, 0.05, 0.01
=====================================================  =====================================

With no mismatch the figure is 2.10 mV, all of it from the -1.4 % gain change between
track and hold. The spread comes from the switch pairs first and the followers second.
The kit gives each HBT instance its own 10 % area draw whatever its size,
so only more instances average it. Splitting each ``Qt`` and ``Qh`` into four Nx = 1
units took the worst of 10 samples to 7.67 mV and the sigma from 2.2 mV to 1.84 mV
(though the draws differ once the device count changes). It was not kept, because the
row stays missed by more than twice its limit, the gain change alone takes 2.1 mV of the
3 mV, and the drawn core would need eight more devices.

Substrate ties refused by the kit's DRC
---------------------------------------

The first drawn core had its substrate ties as a bare 0.5 um strip of Magic's ``ptapc``
contact. Magic passed it, but the kit's KLayout deck found 688 contacts with too little
Activ (Cnt.c, 0.07 um) and pSD (Cnt.g2, 0.09 um) around them. Each tie now has a 0.9 um
``ptap`` diffusion under the strip, and the deck finds nothing (``signoff run
signoff/tha_core.toml --only drc,lvs``).

Collector pads under the Metal2 area rule
-----------------------------------------

The via pads on the collector bars (track switch onto ``h``, hold switch onto ``hc``) were
0.46 um by 0.26 um of Metal2, under the 0.144 um2 minimum (M2.d), and Magic would not
write the GDS. They are now 0.6 um long at the bar's height, because a taller pad would
come within 0.21 um of the emitter's Metal2.

hv MOS gates over the process rating
------------------------------------

The stress bench prints the largest gate voltage of any hv MOS device, to its source or
its drain, against the 3.3 V VGS maximum of the SG13G2 Process Specification (sections
2.4 HV-NMOS and 2.5 HV-PMOS). Every gate that the level shifter and the bias logic drive
from rail to rail sees the whole supply, up to 3.465 V at ff, and so does an off switch
with its gate at one rail and its drain at the other. A reduced gate swing alone
therefore cannot meet the row, and every switch that blocks the supply also needs a
second device in series.

The present design's best figure is 3.546 V at ff in the last sign-off run
(``xbias.xmpbuptie``, gate to drain), with 3.3807 V at tt and 3.2236 V at ss, extracted
core. Before the drain was counted it was at first 3.53 V at ff (``xshift.xmbufn``). Three
attempts were made:

=======  ===================================================  ======================================  ====================================================
Attempt  Gate drive                                           Best figure                             Why it was not kept
=======  ===================================================  ======================================  ====================================================
1        split lines with rails a diode drop from supply      3.20 V at ff (gate to source)           no enabled deck found its operating point
2        both rails from one rhigh divider                    not measured (3.12 V static at ff)      powerdown found no operating point at tt and ff
3        diode-ladder rails and a series device per switch    3.256 V at ff (met)                     no operating point at tt and ss, 8 SOA events at ff
=======  ===================================================  ======================================  ====================================================

The first attempt ran NMOS lines from vee to ``vcc_gate`` and PMOS lines from
``vee_gate`` to vcc, with a second latch for the PMOS lines. It gave 3.20 V at ff,
2.86 V at tt and 2.60 V at ss, and the power-down, wake and start-up benches kept their
rows (1.37 uA at ff, up from 0.57 uA). With ``en`` high, capture, track_ac and
hold_feedthrough stalled at ``xqref`` at every corner, and ``vcc_gate`` sagged to 1.9 to
2.3 V at ss.

The second attempt took ``vgate_n`` (0.9 vcc) and ``vgate_p`` (0.1 vcc) from one rhigh
divider, with the PMOS lines from a current mirror instead of a latch. With the mirror,
a 200 um long default pull-up ``XMDEFP`` and an NMOS ``XMREFON`` in its own p-well, the
enabled decks ran at ss on the extracted core (8.99 GHz, -59.5 dB feedthrough, -58.1 dBc
THD), but powerdown at tt and ff stopped with every node NaN. The stall was tied to the
bias cell's PMOS gate lines in power-down, without a single device found. Stress was not
run, and the divider would add about 1.7 uA at ff (an operating-point estimate).

The third attempt set ``vgn`` from a wide PMOS diode at vcc and ``vgp`` from a wide NMOS
diode at vee (3.12 V and 0.36 V in power-down at ff, about 0.6 uA through the ladder),
with NMOS lines from vee to ``vgn``, PMOS lines from ``vgp`` to vcc through two latches,
and a cascode on the rail of its own type in every switch that blocks the supply. Runs
are ``signoff sim`` at one corner each on the extracted core with the logic on kit cells.
"Before" is the last sign-off run, with stress at ff and tt from runs made alongside, and
"no operating point" means that dynamic gmin, true gmin and source stepping and the
transient operating point all failed.

================  ======  =================================================  ===============
Bench             Corner  Third attempt                                      Before
================  ======  =================================================  ===============
stress            ff      ``hv_gate_max`` 3.256 V (met), 8 SOA events        3.546 V, 0
stress            tt, ss  no operating point                                 3.381 V, 3.22 V
powerdown         ff      3.57 uA                                            2.50 uA
powerdown         tt      no operating point                                 1.22 uA
wake              ff      0.242 mV, ``ready`` at 73.24 ns                    0.055 mV
wake              ss      no operating point
startup           ff      0 SOA events, 1.68 uA (10 ns and 10 us ramps)      0.61 uA worst
startup           ss      0 SOA events, 0.57 and 0.59 uA
track_ac          ss      no operating point                                 8.99 GHz
hold_feedthrough  ss      no operating point                                 -59.5 dB
capture, 1 GHz    tt      no operating point                                 -57.4 dBc
================  ======  =================================================  ===============

The 3.256 V is on the dummy tail cascodes ``xbias.xmdpc`` and ``xbias.xmdnc`` (gate to
drain), which the attempt did not touch, and the largest on a switch or driver is 3.22 V.
All eight SOA events are new, at 1.600 to 1.601 V. A copy of the stress deck started
from a 5 ns vcc ramp outside sign-off, so not from a settled power-down, gave 2.92 V at
tt and 2.94 V at ss with 2 and 6 SOA events. On copies of the run decks an ideal ``vgn``
gave the operating point where the diode rail did not, and small resizing changed which
corners converged, so the stall follows a rail that is an unknown of the solution, not
one device. Starting every deck from a supply ramp was not done, and the AC decks have
no such route. The attempt also cost about 8.6 pF (some 5800 um2 of cmim) and two 200 um
cascodes in the output buffer. The netlists stay as they were, and the row stays open at
3.546 V at ff with these three attempts recorded.

Input cascodes over 2.2 V during a fast supply ramp
---------------------------------------------------

The startup bench ramps vcc from 0 V with ``en`` low. With a 10 ns ramp at ff the input
cascodes reached 2.28 to 2.31 V Vce, because ``vcasn`` lagged on its 0.6 pF capacitor to
vee while ``b`` followed vcc, and the keeper's nA cannot move it. The capacitor is now
split, 0.42 pF to ``vcf`` and 0.18 pF to vee, near the keeper's ratio. The ``vhc``
capacitor is split 1.55 pF to vcc and 0.45 pF to vee. With 1.4 pF on vcc, ``Qhc`` reached
1.63 V at the end of the 10 ns ramp at ss, and with 1.7 pF the parked hold switch saw
1.08 V reverse Vbe in the 10 us ramp at tt.

Power-down operating point lost cold at high supply
---------------------------------------------------

At ss with vcc at 3.465 V (``signoff sim signoff/tha.toml wake --corner ss --at
vdd=3.465``, and the crossing corner ``ss_cold_high``) the wake and stress decks found no
operating point, and ngspice blamed ``xdut.xbias.xqref``. The wake deck's power-down
state alone failed from about 3.45 V up. ngspice names the first HBT of its list, and
moving ``XQREF`` moved the blame, while 100 Gohm from each hold node to vee cleared it. In power-down nothing loads the followers' emitters but leakage, and
at 3.42 V each ``Qt`` collector carried 1.74 pA, which is ngspice's gmin of 1e-12 S
across its 1.74 V of reverse Vcb, so the simulator's own conductance set the hold nodes.

Each wake sink now has a keeper copy (``XMKHP``, ``XMKHN``, 1:1 with ``XMKN3``) under its
upper switch, which conducts only while ``en_late`` is low. In power-down the hold nodes
sink 0.12 nA a follower at ss and 3.465 V and sit 0.51 V below ``b``, and the operating
point converges.
Runs are ``signoff sim`` on the extracted core. ``ss_cold_high`` and ``tt_cold_high`` are
-20 C with vcc at 3.465 V and ``vdd_logic`` at 1.32 V.

==================================================  ==================  ====================================
Run                                                 Before              After
==================================================  ==================  ====================================
wake, ss at 3.465 V (``signoff/tha.toml``)          no operating point  0.046 mV, ready after 73.55 ns
wake, ``ss_cold_high``                              no operating point  0.011 mV, ready after 73.33 ns
stress, ss at 3.465 V (``signoff/tha.toml``)        not run             2 SOA events, hv gate 3.566 V
stress, ``ss_cold_high``, vcm 1.45, 1.5, 1.55 V     not run             2 SOA events each, hv gate 3.566 V
stress, ``tt_cold_high``, vcm 1.45, 1.5, 1.55 V     not run             2 SOA events each, hv gate 3.555 V
powerdown, ``ss_cold_high`` and ``tt_cold_high``    not run             1.290 uA and 1.323 uA
powerdown, ff (``signoff/tha.toml``)                2.495 uA            2.863 uA
==================================================  ==================  ====================================

Stress at ss was not run before the change, because it shares the power-down state in
which wake found none. At the locked corners stress did not move (2 events and 3.381 V
at tt, 2 and 3.224 V at ss). The events cold at 3.465 V are on the hold cascodes (then
npn13G2), which at ss stay over 1.6 V through the whole 37 ns power-down (1.86 V peak).
The hv gate figure there is ``XMBASEDNLATE``, gate to source. Startup at ff finds no SOA
event, with 0.86 uA at worst against 0.61 uA in the last sign-off run. With ``en`` high
the copies are cut off, and track_ac at ss (8.995 GHz, 0.200 dB peaking) and noise at tt
(487.91 uV) give the figures of the last sign-off run. Three other stops at ``xqref`` in
the crossings record (stress at ff with 1.45 V and 1.55 V common mode, wake at
``ff_wcs``) ended with figures when run again before the change, so they were not traced.

Wake sequencer missed a clear held from power-up
------------------------------------------------

In the first RTL of ``tha_control`` the flops' clear was a continuous assignment of
``wake & rst_n``. With ``rst_n`` low from time zero, Icarus settled it before the flops'
process waited on it, and with the gated clock off the reset test counted 1440 unknown
outputs. The gates were not affected. The clear is now computed in ``always_comb``, which
runs once at time zero, and the reset test counts none on the RTL and on the gates.

Logic on transistors slows the wake and stress decks
----------------------------------------------------

With ``tha_control`` on the kit's standard cells, the wake run at tt took 876 s against
152 s, mostly in their 420 PSP transistors. A stopped logic clock made no difference in
the powerdown deck (124 s against 108 s running, 28 s without the logic), so the cost is
the device count. The wake deck
now takes its settled sample at 200 ns instead of 290 ns and steps at most 10 ps. It
takes 308 s, and the wake-up error moved from 2.9 uV to 3.4 uV. The stress deck also
steps at most 10 ps, and at tt took 333 s against 606 s with the same two SOA events at
the same instants and the same largest hv gate voltage to 0.1 mV (3.3807 V). Both now
step at most 20 ps (Sign-off over its CPU budget, below).

Input-pair tails near saturation when cold
------------------------------------------

The operating-point table marks the npn tails ``XQTP`` and ``XQTN`` as saturating at ss,
with 0.504 V of Vce and the base-collector junction 0.41 V forward (``make optable``),
against 0.56 V and 0.31 V at tt. In the 1 Vppd overdrive of the stress bench at tt they
fall to 0.336 V. Their collectors sit a Vbe below the input and their bases a Vbe of
``XQREF`` plus the 0.12 V across ``XRREF`` above vee, and both Vbe grow when cold. The tail bench
(``signoff sim benches/tail.toml tail``, outside sign-off) holds one tail with a copy of
its reference, fed 300 uA, at set collector voltages:

======  ======  ======  =============  ===============  ======================
Corner  Vce, V  Ic, mA  dIc/dVce, mS   Collector C, fF  Noise, pA/rtHz
======  ======  ======  =============  ===============  ======================
ss      0.25    3.031   0.260          25.1             28.27
ss      0.50    3.074   0.165          21.9             28.47
ss      1.00    3.157   0.173          19.7             28.55
tt      0.33    2.978   0.185          25.0             32.13
tt      1.00    3.101   0.191          20.1             32.35
======  ======  ======  =============  ===============  ======================

Capacitance and noise are at 1 GHz. At ss and 0.50 V the output conductance is that of
forward operation and rises only below about 0.3 V, the noise is within 0.3 % of its
value at 1.0 V, and tt at 0.336 V gives the same picture. The tails are left as drawn,
because more headroom would cost degeneration, and their noise already dominates the
noise stretch row. The optable note still marks them at ss.

Track switch over 1.6 V on entering power-down at two crossings
---------------------------------------------------------------

The crossings record of commit 8e82e50 counted one SOA event at ``ff_low`` (ff, 3.135 V,
105 C) and one at ``ss_bcs`` (ss devices, bcs passives, -20 C). Both were ``Qt_p`` on
entering power-down, 1.601 V at ``ff_low`` and 1.635 V for about 0.3 ns at ``ss_bcs``.
``en_hv`` falls and the gated bias mirror lets the input stage go at once, so ``b_p``
rises from 2.70 V to 3.06 V and ``h_p`` follows it. ``en_late`` fell about 1.2 ns later,
because the NAND at the head of its chain charges ``late_skew`` through the narrow
``XMLATE1PE``, and until then the switch tails held ``tail_sp`` near 0.5 V. Wider tail
pull-ups changed nothing, because they act only once ``en_late`` has fallen.

Holding the mirror until ``en_late`` falls cleared both events in single stress runs, but
every version raised ``hv_gate_max`` at ss (3.227 V to 3.249 V against 3.224 V), mostly
through the kick of the rising ``en_hv`` on the new switches' gates, so none was kept.
The kept mend is smaller. ``XMLATEOFF``, an NMOS from ``en_late`` to vee on ``en_hv_b``,
pulls ``en_late`` down as soon as ``en_hv`` falls. It is off for the whole enabled state,
so the wake does not move. ``XMLATE4P`` still conducts until the chain has switched,
which ``XRLATE4`` below limits to a few mA for about a nanosecond.

The same record has a stop. Stress at ``ff_wcs`` ended in "timestep too small" at
130.9 ns, as ``en_late`` rose for the wake in which the clock is parked in hold, and a
run at ff with vcc at 3.135 V and ``vdd_logic`` at 1.32 V stopped at 47.40 ns, as
``en_late`` rose in the hold phase of the running clock. In hold the tails start into
``Qh``, whose cascode emitter ``hc_p`` has been left far above its working level by the
fall of ``vhc`` at the wake (1.87 V, only 0.31 V below ``vhc``, at ``ff_wcs``), with only
leakage on it. ``Qh`` turns on before ``Qhc`` conducts
and pulls ``hc_p`` down at 24 to 33 V/ns until ``Qhc`` takes the current within 60 ps.
Nothing runs away, and the solver gave up on that edge. ``XRLATE4`` (rppd, about
500 ohm) between ``XMLATE4P`` and ``en_late`` slows the rise from 0.60 ns to 1.37 ns
(10 to 90 %), and cleared the ``ff_wcs`` stop in a single run. With both changes, stress
at ff stopped at 47.37 ns in the same way. The deck's ``abstol`` of 0.1 pA, set for an
older design whose ff run stopped at the first tail current, was the cause: the failing
netlist run directly in ngspice to 55 ns went through with the default 1 pA, with
``method=trap`` and with ``trtol=1``, at about 104 time points per ns in each case. The
stress deck now keeps the default.

The stress bench prints ``late_phase_ns``, the time from the last track edge of the
running clock to the rise of ``en_late``, and fails when a wake does not raise it. The
crossings hold two new cases in which ``en_late`` rises in the hold phase: ff at 3.135 V
with ``vdd_logic`` at 1.32 V, and ss with the clock 4 ns later. The runs below are single
``signoff sim`` runs of the stress bench on the extracted core with both changes in the
netlist.

===================================================  ===========  =============  ====================
Run                                                  SOA events   hv gate, V     ``late_phase_ns``
===================================================  ===========  =============  ====================
tt                                                   0            3.3806         8.60 (hold)
ss                                                   0            3.2236         1.34 (track)
ff                                                   0            3.5405         7.36 (hold)
ff at 3.135 V (``ff_low``)                           0            3.202          7.42 (hold)
``ss_bcs``                                           0            3.2254         5.82 (hold)
``ff_wcs``                                           0            3.5459         3.97 (track)
ff at 3.135 V, ``vdd_logic`` 1.32 V                  0            3.202          7.42 (hold)
ss, clock 4 ns later                                 0            3.2236         7.34 (hold)
===================================================  ===========  =============  ====================

In ``make crossings`` on commit 2bfda47, after the stress deck went to 20 ps steps
(Sign-off over its CPU budget, below), every stress run ended with 0 SOA events except
``ff_wcs``, which stopped again at 130.9 ns in its second wake, the one with the clock
parked in hold. It ran through at 10 ps, which would cost about 670 s of the budget.
The trapezoidal method, run directly from the sign-off netlists, gave gear's figures in
the same CPU time and ran ``ff_wcs`` through:

=========  ==================  ==================  ==================  ===========
Corner     SOA events          hv gate, V          ``late_phase_ns``   CPU, s
=========  ==================  ==================  ==================  ===========
tt         0, gear 0           3.38065, 3.38067    8.6018, 8.6020      322
ss         0, gear 0           3.2236, 3.2235      1.3401, 1.3396      334
ff         0, gear 0           3.54047, 3.54054    7.3604, 7.3609      338
ff_wcs     0, gear stopped     3.5459              3.9738              337
=========  ==================  ==================  ==================  ===========

In ``make crossings`` with trap, though, stress stopped at ``ff_low`` (47.68 ns, on
``XQREF``) and at ff with the input common mode at 1.45 V (124.3 ns, on ``XQTN``), both
as the tails start, where gear had run through. Gear at 15 ps ran those three through,
but stopped at ``ff_low_logic_high`` (47.44 ns), which had run through at 20 ps. Each
run below is the crossing's own netlist run directly in ngspice to 140 ns, past both
wakes:

======================  ==========  ==============  ==========  ==============
Setting                 ``ff_low``  ``ff_low``,     ``ff_wcs``  ff, vcm 1.45 V
                                    logic high
======================  ==========  ==============  ==========  ==============
gear, 20 ps             through     through         stopped     through
trap, 20 ps             stopped     no result       through     stopped
gear, 15 ps             through     stopped         through     through
gear, 15 ps, abstol     through     stopped         no result   through
10 pA
gear, 15 ps, trtol 1    through     through         through     through
gear, 10 ps             through     through         through     through
======================  ==========  ==============  ==========  ==============

Slowing the rise of ``en_late`` fourfold (``XRLATE4`` at about 2 kohm) did not help
either: at 20 ps ``ff_low`` still stopped, and ``ff_wcs`` counted 5 SOA events. The
stress deck therefore steps at most 10 ps, the only setting that ran every stopped case
through. In the CI run below it took 517 s a corner instead of 325 s at 20 ps.

``make crossings`` on commit ce75952, with the stress deck at 10 ps, ran every case
through (``runs/crossings.txt``). Every stress run counts 0 SOA events, ``ff_wcs``
included (3.5459 V, ``en_late`` 3.97 ns after a track edge), and in the two cases built
for it ``en_late`` rises 7.42 ns and 7.34 ns after a track edge, in the hold phase.

Taking ``hc_p`` to its working level before the tails start would remove the edge
itself, but it needs a device on a node inside the drawn core, and the edge does the
device no harm: ``Qhc`` takes the current within 60 ps, and no crossing counts an SOA
event there. The core is left as drawn.

The wake bench gave 0.0022 mV at tt, 0.0432 mV at ss and 0.0331 mV at ff, with ``ready``
after 73.344, 73.553 and 73.242 ns as before. At ff the largest hv gate voltage is now
``XMBASEDNLATE`` gate to source (3.5405 V) instead of ``XMPBUPTIE`` gate to drain
(3.546 V).

Sleep bench clock below its levels
----------------------------------

The sleep bench passed with a block whose sampler never ran. Its clock sources read
``v(park) * {vdd-2.15} + ...``, and ngspice puts a brace expression into a B-source
without brackets, so the term became ``v(park) * 3.3 - 2.15``. While awake ``clkp`` sat
at -1.0 to -0.6 V and ``clkn`` at -0.6 to -0.2 V, both switch transistors were off, the
switch tails fell to 0 V and vcc drew 8.38 mA at tt against 17.65 mA with the clock
running. The bench checked only that ``en`` and ``ready`` rose and fell. Every brace
expression in a B-source is now bracketed (sleep, startup, model_sines), and the sleep
bench fails unless the clock pins sit at their levels while awake, the held output follows
the input with a gain of 0.45 to 0.8, and vcc draws 14 to 22 mA while ready. The old
deck now fails at tt on the clock check. The fixed bench gives 1.29 uA at tt, 1.13 uA at
ss and 2.81 uA at ff, with a held gain of 0.61, 0.62 and 0.60 (``signoff sim``, one
corner each, extracted core). It also counts SOA events, because its return to
power-down with the clock parked in hold is a path that the stress bench does not take,
and finds none at tt, ss or ff.

Hold-mode noise not settled at 20 GHz
-------------------------------------

The output buffer's own noise in hold was swept to 20 GHz, where its density still fell
only as about f^-0.54 and the octave from 10 to 20 GHz added 2.5 %. The gate, junction
and well resistances of the followers and their current sources reach the outputs
through their capacitances up to about 2 THz. At tt the hold total is 158.3 uV at
20 GHz, 166.5 uV at 200 GHz, 168.7 uV at 1 THz and 169.2 uV at 2 THz, and taking the
sweep on to 100 THz adds 0.35 %. The sweep now ends at 2 THz and the bench prints the
total at 1 THz beside it. ``output_noise_uv`` rose from 482.6 uV to 486.3 uV at tt,
453.2 uV to 456.6 uV at ss and 514.2 uV to 518.4 uV at ff (``signoff sim``, one corner
each, extracted core).

Model agreement lost to the even slew terms
-------------------------------------------

The sign-off run of commit d363c3b missed ``model_agreement`` at tt with 3.84 dB (the
model -71.44 dBc, the transistors -67.60 dBc), where the run of commit 7e851d8 had
1.62 dB. The transistor THD moved by 0.04 dB, but the fitted slew terms moved by up to a
factor of four. The new ``tha_bias`` devices moved the hold edge by about 0.2 ps, so the
held samples of the sines run moved by up to 0.2 mV, and the fit of 16 unknowns to 24
held samples followed them. The even terms (``x u`` and ``u^2``) came out with standard
errors as large as their values, and they predicted an HD2 of -78 dBc that the transistor
capture does not show (its three largest harmonics are H3, H5 at -102.9 dBc and H7 at
-123.1 dBc). The sides match at
the corner where the model is fitted, so the fit now takes the odd terms alone. Refitted
on the same run folder the model gives -69.31 dBc, 1.70 dB from the transistors, and on
the planted tail fault's run folder -39.18 dBc against -37.27 dBc, still far over the
-50 dBc that catches it.

Sleep bench stopped at a clock edge at ff
-----------------------------------------

In the same sign-off run the sleep bench at ff stopped with "timestep too small" at
50.015 ns, 15 ps into a track edge of the running clock, long after the wake. Its
largest step is 1 ns, so that the two microseconds asleep stay cheap. The run's own
netlist, run directly in ngspice, stopped at the same instant with ``abstol`` at 0.1 pA,
stopped at 110 ns with a 0.5 ns largest step, and ran through with a 0.1 ns step (874 s
against 442 s) and with the trapezoidal method (373 s). The sleep deck now integrates
with the trapezoidal method. It runs at tt, ss and ff (285 s, 312 s and 373 s), with
1.310, 1.155 and 2.842 uA, 1.5 to 2.4 % above gear's figures at the same corners, the
same held gain and no SOA event.

Sign-off over its CPU budget
----------------------------

The ngspice time that ``make check`` printed for the sign-off run of commit d363c3b was
13022 s for the whole circuit and 254 s for the core, 221 minutes against the 150 that
the run may take. The same decks took 1.3 to 1.8 times as long as in the runs of the
day before. Each deck below was run directly in ngspice from its sign-off netlist at a
longer largest step, and kept it where the figures stayed put:

==================  ============  ============  ==================================================
Deck                Before        Now           What moved (tt unless named)
==================  ============  ============  ==================================================
capture             5 ps          10 ps         THD -67.60 to -67.70 dBc, ff -60.95 to -60.93 dBc,
                                                SINAD at 15.625 MHz 70.21 to 70.33 dB
pedestal            5 ps          10 ps         sample 1, 4.666 to 4.629 mV
wake                10 ps         20 ps         0.0022 to 0.0078 mV, ff 0.0331 to 0.0370 mV
stress              10 ps         20 ps         nothing at tt and ff (hv gate within 0.1 mV)
powerdown           20 ps         50 ps         ff, 2.864 to 2.869 uA
==================  ============  ============  ==================================================

At 20 ps the capture's THD moved by 1.7 dB, so it stays at 10 ps. Each change roughly
halves its deck's time. The CI run of commit 2bfda47 then printed 8224 s and 232 s,
141 minutes, but the CI run of commit 9e526ea, with the same decks on the same machine,
printed 9190 s and 294 s, 158 minutes, every bench about 12 % slower. The budget is
therefore still open. The stress deck's 20 ps brought back the stop at ``ff_wcs`` in the crossings
(above), and going back to 10 ps would cost about 670 s.

A second round took the transients themselves. Each deck was again run directly from a
sign-off netlist of the CI run of commit 9e526ea, or measured from that run's waveforms:

==================  ===============================  =========================================
Deck                Change                           What moved (tt unless named)
==================  ===============================  =========================================
wake                settled sample at 129.5 ns       0.0078 to 0.0073 mV; from 100 ns the held
                    instead of 199.5 ns              samples stay within 20 uV of the last one
                                                     at tt, ss and ff
pedestal            20 ns a level instead of 40 ns,  sample 1, 4.629 to 4.646 mV, sample 5,
                    held 15 ns after the step        3.982 to 3.991 mV; 2 of 10 over 3 mV as
                                                     before (``signoff sim``, tt)
hold_feedthrough    5 ps instead of 2 ps             -60.4933 to -60.4982 dB, sample 1
                                                     -53.1439 to -53.1456 dB
capture             samples from 30 ns instead of    SINAD at 15.625 MHz 70.328 to 70.349 dB
                    50 ns                            (THD at 1 GHz -67.704 to -67.703 dBc
                                                     from 20 ns)
capture             20 ps below 100 MHz input        SINAD at 15.625 MHz 70.328 to 70.310 dB
==================  ===============================  =========================================

The wake deck took 233 s at tt instead of 329 s, the pedestal samples 37 to 49 s
instead of 66 to 85 s, the feedthrough at tt 39 s instead of 54 s, and the capture at
15.625 MHz 173 s at 20 ps against 250 s or more at 10 ps on the same loaded machine.

ngspice's KLU solver took 10 % (ff) and 14 % (tt) off 80 ns of the capture in paired
runs, with the same THD and SINAD within 0.001 dB, and every run of the capture,
pedestal and feedthrough decks of that sign-off run found its operating point with it.
It found none for the stress deck at ``ff_wcs``, which starts in power-down, nor for the
feedthrough deck at ``ff_low`` in the crossings, so no deck uses it. Starting the capture
at 20 ns kept the THD at 1 GHz but moved the SINAD at 15.625 MHz from 70.33 to 70.13 dB,
so it starts at 30 ns. The sleep current still drifts by about 0.1 uA per microsecond at
tt and ff, so its window stays at 1.5 to 2 us after the wake. The stress deck went back
from 20 ps to 10 ps for the stops at the crossings (Track switch over 1.6 V on entering
power-down at two crossings, above), at about 190 s more a corner.

The CI run of commit 933655c, with every change above, printed 7032 s for the whole
circuit and 106 s for the core, 119 minutes, and ``make check`` took 27.6 minutes on
8 cores. Per run, ``capture`` took 193 s on average (243 s before), ``wake`` 205 s
(339 s), ``pedestal`` 35 s (76 s), ``hold_feedthrough`` 36 s (72 s) and ``stress``
517 s (325 s at 20 ps).

Track switch over 1.6 V in an overdrive near 1 GHz
--------------------------------------------------

A capture at 1.015625 GHz with 1 Vppd (0.25 V a pin) put ``Qt_p`` and ``Qt_n`` at 1.660 V
Vce at ff, for 5 to 20 ps at each clock edge met with the hold node near the top of the
range. As the clock crosses, both switch bases sit at the crossing level, so the common
tail falls to about 0.78 V while ``h`` still sits at about 2.44 V. The stress bench
had not seen it, because its overdrive was exactly 1 GHz, ten cycles a clock period, so
every edge met the input at one phase. Its overdrive now runs at 1.01875 GHz for 16 clock
periods, which meets the edges at 16 phases 22.5 degrees apart, and the measurement fails
unless it does. With the core as it was, that bench counted 2 SOA events at tt
(1.605 V) and 2 at ff (1.661 V) and none at ss (``signoff sim``, one corner each,
extracted core).

The first trials edited the extracted netlist of a ff capture deck, driven at
1.015625 GHz for 32 clock periods (0.25 V a pin for the Vce, 0.125 V for THD). The
largest Vce is between the terminals of ``Qt``, or of ``Qt`` and its cascode together.

=======================================  ===========  ==========  ==========
Change                                   Largest Vce  SOA events  THD, ff
=======================================  ===========  ==========  ==========
none                                     1.660 V      2           -60.93 dBc
tail capacitors 0.4 pF to 2 pF           1.629 V      2           -62.02 dBc
npn13G2v cascode over ``Qt`` on ``vhc``  1.667 V      0           -60.21 dBc
``Qt`` npn13G2v, Nx = 4, le = 2.5 um     1.654 V      0           -60.54 dBc
=======================================  ===========  ==========  ==========

Larger tail capacitors only slow the tail's fall. A cascode would add a node that
floats in hold and in power-down, as ``hc`` does, whose first tail current stopped
ngspice at the crossings before (Track switch over 1.6 V on entering power-down at two
crossings, above). ``Qt`` as an npn13G2v, rated 2.2 V, was drawn first at le = 2.5 um,
from the hold cascode's own PCell. Stress then counted no SOA event at tt, ss or ff, and
the worst pedestal of the 10 mismatch samples fell to 1.89 mV, but THD at tt fell from
-67.72 dBc to -63.79 dBc (H3 -63.99 dBc, H5 -78.15 dBc), and the model, which has no
term for it, missed ``model_agreement`` with 4.10 dB. At 4.5 mA that device sits near
quasi-saturation, from its internal collector resistance of 153 ohm at Nx = 4 and
le = 2.5 um. The drawn le = 2.5 um core gives the second row below, and the other rows
edit its extracted netlist (the first row at ff is the unedited capture of the core as
it was):

=====================  ==========  ==========
``Qt``                 THD, tt     THD, ff
=====================  ==========  ==========
npn13G2 (before)       -67.75 dBc  -60.93 dBc
npn13G2v, le = 2.5 um  -63.79 dBc  -60.39 dBc
npn13G2v, le = 3.5 um  -67.62 dBc  -59.88 dBc
npn13G2v, le = 4 um    -67.58 dBc  -59.77 dBc
npn13G2v, le = 5 um    -67.69 dBc  -59.51 dBc
two of le = 2.5 um     -68.27 dBc  -59.49 dBc
=====================  ==========  ==========

We kept le = 4 um, whose H5 is back under -100 dBc at tt, in a PCell cell of its own.
The switch rows of the drawn core are spaced for the taller cell, so the core grows by
3.09 um, and the base and collector fingers inside the cell put 4.07 fF between ``clkp``
and each hold node, where the old cell's wiring gave 0.07 fF. The extraction now lists
the devices in another order, so the mismatch samples are new draws. On the old draws
the le = 2.5 um device alone took the worst pedestal from 4.65 mV to 3.73 mV.

The kept core was run one bench and one corner at a time (``signoff sim``, extracted
core). The figures before are from the last sign-off run, except the first two rows,
which are the new stress deck on the core as it was:

===================================  ==================  ==================
Figure                               Kept core           Before
===================================  ==================  ==================
SOA events (``stress``), tt, ss, ff  0, 0, 0             2, 0, 2
Largest ``Qt`` Vce, ff (its limit)   1.653 V (2.2 V)     1.661 V (1.6 V)
``hv_gate``, ff                      3.5405 V            3.5405 V
THD at 1.015625 GHz, tt and ff       -67.62, -59.76 dBc  -67.72, -60.93 dBc
THD, worst of 5 mismatch samples     -64.59 dBc          -64.43 dBc
``model_agreement``, tt              0.94 dB             1.51 dB
Bandwidth, ss                        7.755 GHz           7.797 GHz
Feedthrough, ss and tt               -60.24, -60.58 dB   -60.15, -60.50 dB
Feedthrough, worst mismatch sample   -52.56 dB           -53.15 dB
Pedestal, worst of 10 samples        2.36 mV             4.65 mV
Noise, ff                            518.3 uV            518.4 uV
===================================  ==================  ==================

With the npn13G2v switches, the schematic's own switch pairs no longer need ``selft=0``
(Operating point stalls with HBT self-heating, above). At tt their heating moves the
pedestal from 0.08 mV to 0.17 mV, THD from -67.09 dBc to -67.31 dBc and the feedthrough
by 0.006 dB (``signoff sim ... --schematic``, and the same decks edited).

``make crossings`` on commit b8b786f ran every case through, with 0 SOA events in every
stress run. Its worst THD is -57.56 dBc (ff, mismatch sample 3) against -58.17 dBc
before, and its lowest bandwidth 6.72 GHz (``ff_wcs``) against 6.77 GHz.

The first CI run of the kept core (commit 354a6d9) failed only on the sleep bench at ff,
which stopped with "timestep too small" at 60 ns, exactly at a track edge of the running
clock, as in Sleep bench stopped at a clock edge at ff (above). Its netlist, run directly
in ngspice, stopped at the same instant with ``trtol=1``, with ``chgtol=1e-16`` and with
gear at a 0.5 ns largest step, and in the wake (27.3 ns) with trap at 0.5 ns. With trap
at 0.2 ns it ran through at tt, ss and ff in 197 s, 201 s and 229 s (159 s and 163 s at
tt and ss at 1 ns), with 1.305, 1.156 and 2.816 uA, a held gain of 0.61, 0.62 and 0.60
and no SOA event. The sleep deck now steps at most 0.2 ns.

The stress deck now runs to 312 ns instead of 200 ns, and took 360 to 400 s a corner
alone on the machine, and 388 s on average in that CI run.

HBTs over their ratings at power-up, asleep and on losing vdd_logic
-------------------------------------------------------------------

The datasheet gave no order for ``en`` or the input while vcc ramps, no input level in
power-down, and said that a lost ``vdd_logic`` took the block to power-down by itself.
Single runs of the start-up deck with one condition changed, on the extracted core of
the CI run of 8c79c6a at tt, ss and ff and not kept as benches, showed:

* ``en`` high through a 10 ns ramp: the input pair's npn tails pass 1.6 V at every
  corner (none at a 10 us ramp).
* The input driven at 1.6 V and 1.4 V from 50 ohm before vcc, ``en`` low: the input
  cascodes and their replica pass the reverse Vbe limit at tt and ff, ``Qin_n`` passes
  1.6 V at ff, and ss found no operating point.
* The input pins at 0 V through the ramp: the input pair passes 1.6 V at ff.
* ``vdd_logic`` and ``en`` falling to 0 V in 20 ns with the block awake and the clock in
  hold: the input pair's npn tails pass 1.6 V at every corner, and the hold cascodes
  2.2 V at tt and ss. ``en_hv`` falls to a tenth of vcc only 130 to 160 ns later,
  through the level shifter's weak pull-up, so the bias cell's power-down runs out of
  order.

The start-up bench's own conditions (``en`` low, the input at common mode from a driver
on vcc) meet every rating. The circuit is unchanged; the datasheet and the pins tables
now state the order and the input level, and narrow the loss of ``vdd_logic`` to ``en``
low.

Held gain read as 0.6 near 1 GHz
--------------------------------

The documents gave the held gain as about 0.6 at every frequency. In the CI run of
8c79c6a at tt, ``capture`` holds a fundamental of 0.153 V at 15.625 MHz and 0.179 V at
1.015625 GHz from a 0.25 V differential source amplitude, a gain of 0.61 and 0.72, while
``track_ac`` puts the hold nodes' track response at most 0.21 dB above its 10 MHz value.
The rise is therefore made after the hold edge. The coupling that can make it is each
output follower's gate capacitance, which joins its hold node to the lagging output as
that settles; no run has isolated it. The documents
now give 0.6 for low input frequencies and say that captures near 1 GHz and above read
high.
