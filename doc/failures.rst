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
was made 200 um wide.

That was not enough. With the input common mode at 1.55 V, ``capture`` at ss (1.015625 GHz,
extracted core) left only 0.30 V from vcc to the higher output over the record, and a
copy of the source with its drain swept at ss showed the knee there: 0.92 mA at 0.30 V
against 0.98 mA at 0.6 V, with 2 kohm of output resistance. The source's current then
moved with the signal. The followers now run at 0.5 mA from sources of half the width,
and are 400 um wide, so their gate-source voltage falls from 1.06 V to 0.95 V at ss and the source's knee
moves down to about 0.2 V. The same run then leaves 0.47 V, and THD went from -58.3 dBc
to -70.2 dBc. At ff THD went from -54.2 dBc to -60.7 dBc (0.50 V left) and at tt to
-67.6 dBc (0.49 V). The cost is the followers' gate capacitance on the hold nodes, and
track-mode bandwidth at ss fell from 8.99 GHz to 8.25 GHz. All of these are single
``signoff sim`` runs on the extracted core with the other blocks on their schematics. A
200 um follower at 0.5 mA gave 0.40 V and -66.4 dBc in the same ss run, and -59.2 dBc
at ff.

The wider followers and narrower sources then left the outputs with no operating point
in power-down at ss (stress deck, "timestep too small", blamed on the npn reference as
ngspice names the first HBT in its list). With both devices off, only their leakage set
the outputs. An operating-point copy of the deck converged with the old buffer, and with
1 Gohm from each output to vcc or to ground. A 300 kohm rhigh pull-up to vcc converged
too, but drew about 1 uA a side through the followers in power-down and took the
powerdown bench at ff from 2.86 uA to 4.79 uA. A long hv PMOS diode from vcc to each
output now holds it a threshold below vcc with nA, close to where it sits while
enabled. With it the stress deck at ss finds its operating point, and powerdown gives
1.23 uA at tt and 2.86 uA at ff (``signoff sim``, extracted core).

Operating point stalls with HBT self-heating
--------------------------------------------

The whole circuit found no operating point at any corner: the first Newton steps handed
the kit's thermal nodes a NaN power, and gmin and source stepping both failed. The decks
then set ``rshunt=1e10``, which put 10 Gohm from each node to ground. Each of those
shunts draws about 170 pA, more than the power-down keeper carries at -20 C, so the
shunts and not the keeper set the power-down levels (the input cascodes reached 2.26 V at
ss, 1.77 V with ``rshunt=1e13``). The cause of the stall was three precharge capacitors in
the bias block, whose plates float between two off switches once ``en_late`` has risen.
Each of them is now tied to its rail by a weak switch outside the wake window, and no
deck sets ``rshunt``. Without it the operating points of the capture and optable decks
converged at tt, ss and ff.

Self-heating is still off in the four switch-pair HBTs of the schematic core. The
extracted core carries no such setting, so every run on it has self-heating on in the
switches. Without ``selft=0`` the operating point of every sign-off deck converges on the
schematic at tt, ss and ff (``op`` of each deck, the transients were not run), but the
optable deck (static clock in track) still finds none at ff, so the setting stays.
What the switches' own heating moves, on the schematic at tt with no mismatch:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``selft=0`` in the switches
     - Self-heating on
   * - pedestal (pedestal bench)
     - 2.10 mV
     - 1.76 mV
   * - hold feedthrough at 1 GHz
     - -61.78 dB
     - -61.80 dB
   * - THD at 1.015625 GHz (capture)
     - -57.05 dBc
     - -57.14 dBc

The pedestal falls by 0.34 mV, and feedthrough and THD move by 0.1 dB or less.

The stress deck later found no operating point at tt or ff (gmin and source stepping
both failed) while ss converged. The cause was its own ``.nodeset`` of the power-down
levels: the first Newton step from zero hands the thermal nodes a NaN power at every
corner, and dynamic gmin stepping recovers from that only when no node is forced. Without
the ``.nodeset`` the stress deck converges at tt, ss and ff through dynamic gmin stepping.
One node did float between two off devices in power-down: the replica diode's anode in
the input buffer sat between the open replica switch and the diode's reverse leakage
(0.78 V at tt, 1.31 V at ff). A small NMOS now ties it to the emitter midpoint in
power-down. The later power-down changes put two switches in series in the ``pbias``
pull-up and in the base line's discharge (see below). The node between each pair sat
between two off switches while enabled, and the track_ac and hold_feedthrough decks
found no operating point at tt until a small switch tied each of them to its rail.
With those ties, every deck's operating point converges at tt, ss and ff on the
extracted core (``op`` of each deck's circuit, capture, track_ac, hold_feedthrough,
wake, powerdown, stress, startup, noise and pedestal).

At ff the stress transient then stopped at the first tail current of the wake with a
step size of 6e-24 s (ngspice "timestep too small" in an input-pair HBT). The stress
deck now sets ``abstol=1e-13``, and the run completes at every corner.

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
first sample 50 ns after release is 0.004 mV at tt, 0.049 mV at ss and 0.054 mV at ff
(wake bench, extracted core, with the wake changes further down).

Input cascodes over their limit in power-down
---------------------------------------------

In power-down the replica stack joined ``vcasn`` to the midpoint of the degeneration
resistor, so ``vcasn`` fell to the pair's floating emitters and the npn13G2v cascodes saw
2.26 V Vce at ss. The replica now has a switch that opens in power-down, and the keeper
holds ``vcasn``. With the node shunts gone (see above) the keeper sets ``vcasn`` at ss, and
it is now taken from the keeper's upper tap, near its working level.

Input-pair tails over 1.6 V during a wake
-----------------------------------------

With their tails off, the pair's emitters float up to a few hundred mV under the inputs.
A copy of the keeper ladder's current sinks from each emitter and holds the tails at about
1.1 V in power-down. During a wake the tails still touched 1.600 to 1.603 V at tt and ff
(stress bench). Two charges lifted the emitters before the tails conducted. The base line
of the npn tails took about 7 ns to charge from ``XMNF`` alone, while the replica fed the
emitters from ``vcasn`` from the moment ``en_hv`` rose. The node between the replica's
diode and its switch floated up to ``vcasn`` in power-down and dumped its charge into the
emitters when the switch closed. The base line now gets a charge packet from a 0.35 pF
capacitor at ``en_hv``, so the tails conduct within about a nanosecond. The replica
switch is now an hv PMOS at the top of the stack, with its n-well on ``vcasn``, so the
diode sits on the emitters at all times.

Input cascodes over 2.2 V when the tails start early
----------------------------------------------------

Once the tails started within a nanosecond of ``en_hv``, ``vcasn`` sagged from its keeper
level of about vcc - 1.4 V while ``b`` was still at ``vcf``, and the cascodes reached
2.25 V Vce at ff and 2.20 V at ss. ``vcasn`` is now kept at the keeper's upper tap (about
vcc - 0.95 V) in power-down.

Hold switches over 1.6 V when waking in track
---------------------------------------------

The stress bench parks the clock at its power-down limits (vcc - 2.3 V and vcc - 1.5 V).
Parked in track through a wake, ``Qh`` reached 1.63 V Vce at ff as soon as the switch
tails started. Its collector ``hc`` floats a few hundred mV under ``vhc``, and ``vhc`` was
pulled to vcc in power-down, so ``hc`` sat near vcc - 0.3 V and came down only in the
first hold phase. With the clock running, the first tail current of a hold phase took
``Qh`` to 1.80 V at tt and 1.88 V at ff (node voltages of the stress run, extracted core)
before ``hc`` was discharged.

In power-down the ``vhc`` divider now opens at both ends (``XMVHCUP`` at the top) and a
keeper switch (``XMKVHC``) holds ``vhc`` at the keeper's top tap, about vcc - 0.5 V. ``hc`` then rests
at vcc - 0.8 V to vcc - 0.6 V at tt, and the drop of ``vhc`` on waking couples it down by
another 0.3 V before the tails start. The ``vhc`` capacitor is split between vcc and vee,
so a fast vcc ramp leaves ``vhc`` near that level too. The stress bench still wakes once
with the clock running after a power-down parked in track, and once parked in hold.

A clock parked in track through a wake is still not tolerated. In a variant of the
stress bench that kept the clock parked in track until 30 ns after the wake, ``Qh``
reached 1.60 V at tt and 1.61 V at ff, and ``Qhc`` 1.61 V at tt, at the first hold edge
(extracted core). ``hc`` stays at its power-down level through the parked track phase,
about 0.6 V above where it sits in normal tracking, and the first hold edge has to
discharge it. So the clock must run, or be parked in hold, from the rise of ``en`` on.

SOA warnings cut off after five lines
-------------------------------------

ngspice prints at most ``maxwarns`` lines (5 unless set) of each kind of SOA warning in a
run, counted over every instance, and then stays silent. The stress bench therefore saw
only the first few ``Qh`` lines of the first wake. With ``maxwarns`` raised, the design as
it was before the changes in this section showed ``Qt`` at 1.72 V Vce at tt and ff for
about 5 ns after entering power-down, besides the known ``Qh`` overshoot at the first
wake. The stress and startup decks now set ``maxwarns=1000000``, and the measurement
fails when the log holds as many lines of one kind as ``maxwarns`` allows.

Hold nodes above their working level at the first tail current
--------------------------------------------------------------

Until the switch tails start, ``vcf`` carries only the input stage, so ``b`` and the
hold nodes sat about 0.1 V above their working levels. The wake sinks also let go at
``en_late_b``, a few hundred ps before the tails conducted, and the hold nodes floated
up by another 0.1 V. The first tail current then took ``Qt`` to 1.62 V and ``Qhc`` to
1.63 V Vce at tt. A 330 ohm preload now draws about the tails' 7 mA from ``vcf`` over
the wake window, and both the preload and the wake sinks let go on ``release_b``, an
inverter on the rising ``en_late`` that switches after the tails conduct.

Switch tails and hold cascodes on entering power-down
-----------------------------------------------------

On entering power-down the input stage released ``b`` about as fast as ``en_late``
stopped the switch tails, and once they stopped the tail nodes stayed near 0.7 V while
the hold nodes rose with ``b``. ``Qt`` passed 1.6 V for several ns. Three changes went
in. The pull-up of ``pbias`` and the discharge of the npn base line now wait for
``en_late`` to fall (``XMPBUPLATE``, ``XMBASEDNLATE``), so the tails stop first. An NMOS
follower from the keeper's upper tap lifts each tail node near the keeper level within
a nanosecond (``XMTFP``, ``XMTFN``, switched off at ``en_late``). In power-down it stays
below the keeper's mid level only while nothing pushes the upper tap up. When ``vhc``
was held at the upper tap, it pushed the tap up in the slow startup ramp at ff, and the
followers took the parked hold switch 3 mV past its 1.0 V reverse Vbe limit, so ``vhc``
is held at the top tap instead.

``Qhc`` still passes 1.6 V for 2 to 3 ns after entering power-down (1.6003 V at tt and
ss in the ngspice check, about 1.67 V between its terminals), and at ss ``Qhc_p`` reaches
1.624 V at the first hold edge after the wake with the clock running (stress bench,
extracted core; ff is clean). On entering power-down ``b`` rises to vcc within 2 ns,
while ``hc`` sits at its working level (near vcc - 1.8 V) and can rise only through
``Qhc`` as ``vhc`` rises, which the keeper does in tens of ns. ``hc`` can be lowered only
by ``Qh``, so its power-down level must stay above vcc - 1.6 V (for ``Qhc`` with ``b`` at
vcc) and yet wake near its working level (for the first hold edge, about vcc - 1.5 V at
ss). A fast pull-up of ``vhc`` that stops inside that window needs a reference that the
power-down keeper, at nA, cannot give. No change to the bias closed it, and the next
entry closes it with a cascode rated for the voltage.

Hold cascodes over 1.6 V on npn13G2
-----------------------------------

The events left in the previous entry were all on ``Qhc``, an npn13G2 of Nx = 4, whose
model card flags Vce over 1.6 V. A cascode only has to block the drop from ``b`` to ``hc``, so it
can be the high-voltage device. ``Qhc`` is now an npn13G2v, whose card allows 2.2 V
(the SG13G2 Process Specification, section 3, gives its BVceo as 2.2 V minimum), and
the drawn core takes it from the kit's npn13G2V PCell.

The size is a trade. A large device puts more collector-substrate and base-collector
capacitance on ``b`` and costs track bandwidth, and a small one carrying the 4.5 mA of
the hold phase falls into quasi-saturation. A first trial with Nx = 4 and le = 5 um in
the extracted wiring cleared the SOA count at tt and ss, but took the bandwidth at tt from
10.10 GHz to 9.22 GHz and THD from -57.42 dBc to -57.18 dBc. We then swept the size on
the schematic with ``track_ac`` at tt (``signoff sim ... --schematic``) and read each
cascode's hold-mode operating point from an ``.op`` of the same circuit with the clock
held in hold (tt, 0 V input):

.. list-table::
   :header-rows: 1

   * - Cascode
     - Bandwidth at tt, schematic
     - Beta in hold
     - Intrinsic Vbc in hold
   * - npn13G2, Nx = 4 (before)
     - 10.69 GHz
     - 584
     - -0.07 V
   * - npn13G2v, Nx = 4, le = 5 um
     - 9.71 GHz
     - 627
     - 0.22 V
   * - npn13G2v, Nx = 4, le = 3.5 um
     - 10.03 GHz
     - 629
     - 0.38 V
   * - npn13G2v, Nx = 3, le = 5 um
     - 10.00 GHz
     - 609
     - 0.35 V
   * - npn13G2v, Nx = 4, le = 2.5 um (kept)
     - 10.27 GHz
     - 620
     - 0.59 V
   * - npn13G2v, Nx = 2, le = 5 um
     - 10.31 GHz
     - 571
     - 0.64 V
   * - npn13G2v, Nx = 3, le = 2.5 um
     - 10.47 GHz
     - 428
     - 0.76 V
   * - npn13G2v, Nx = 2, le = 2.5 um
     - 10.67 GHz
     - 116
     - 0.84 V

Nx = 2 with le = 2.5 um was drawn and run first, because it costs no bandwidth on the
schematic. On the extracted core it gave no SOA event at tt, ss or ff, 10.00 GHz at tt
and 8.90 GHz at ss, -59.74 dB of feedthrough at ss and -57.27 dBc THD at tt. Its
operating point then showed it deep in quasi-saturation in hold, with a beta of 116 and
0.39 pF of base-collector diffusion capacitance, and its base current pulled ``vhc``
0.14 V down, which took ``Qh`` further into saturation too. We kept Nx = 4 with
le = 2.5 um instead, whose beta in hold is 566 at ss, 620 at tt and 687 at ff, with 4 to
7 fF of base-collector capacitance.

Results with the kept cascode, on the extracted core with the other blocks on their
schematics (``signoff sim signoff/tha.toml BENCH --corner CORNER --samples 0 -j 1``,
``capture`` with ``--at fin=1.015625e9``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Before, from the last sign-off run
   * - SOA events (``stress``)
     - 0
     - 0
     - 0
     - 2, 2, 0
   * - ``Qhc`` largest Vce between its terminals (``stress``)
     - 1.65 V
     - 1.76 V
     - 1.51 V
     - about 1.67 V at tt and ss
   * - ``Qh`` largest Vce between its terminals (``stress``)
     - 1.31 V
     - 1.40 V
     - 1.38 V
     - not read
   * - Largest hv gate voltage (``stress``)
     - 3.3807 V
     - 3.2236 V
     - 3.5459 V
     - 3.3807, 3.22, 3.5461 V
   * - Bandwidth (``track_ac``)
     - 9.53 GHz
     - 8.47 GHz
     - 10.19 GHz
     - 10.10, 8.99, 10.8 GHz
   * - Hold feedthrough (``hold_feedthrough``)
     - -59.75 dB
     - -59.46 dB
     - -59.65 dB
     - -59.79, -59.49, -59.7 dB
   * - THD at 1.015625 GHz (``capture``)
     - -57.26 dBc
     - -58.19 dBc
     - -54.22 dBc
     - -57.42, -58.1, -54.20 dBc

The feedthrough at tt and ff comes from ``signoff run signoff/tha_core.toml``, which
passed on this layout with DRC and LVS clean and its planted fault caught. The Vce
figures are read from the node voltages of the stress runs, so they include the drop
across each device's series resistances, which ngspice's own check leaves out. At tt
and ss ``Qhc`` peaks 4 to 5 ns after the second power-down begins, and ``Qh`` at the
first tail current or the first hold edge after the running-clock wake. The bandwidth
falls by 0.5 to 0.6 GHz, more than on the schematic, because the extracted wiring on
``b`` grows from 8.9 fF to 13.1 fF a side. Most of the growth is between the collector
and base fingers inside the npn13G2V cell (2.8 fF from ``b`` to ``vhc``).

The stress bench was also run at the crossings that ``make crossings`` covers, one at a
time (``signoff sim benches/crossings.toml stress --corner CORNER --samples 0 -j 1``,
extracted core). There were no events at ff with 3.135 V (before 2, with ``Qh`` at
1.619 V), at ff with wcs passives at 1.45 V, 1.5 V and 1.55 V common mode (before 4 at
1.5 V), and at ss with 1.45 V and 1.55 V common mode (before 2 at each). At ss with bcs
passives one event is left at each common mode (before 3 at 1.5 V), on the track switch
``Qt_p``, which reaches 1.614 V Vce for 0.14 ns, 3.4 ns after the second power-down
begins. The same bench at ff with 3.135 V stops at 47.6 ns at 1.45 V and 1.55 V common
mode with ngspice's timestep too small (at ``xqref`` and at the input cascode
``Qcas_p``), like the cases already recorded under Transient stops at the npn reference
at two crossings.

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

hv MOS gates over the process rating
------------------------------------

The stress bench prints the largest gate-source voltage of any hv MOS device. It is
3.53 V at ff (``xshift.xmbufn``) and 3.22 V at ss, against the 3.3 V VGS maximum of the
SG13G2 Process Specification (sections 2.4 HV-NMOS and 2.5 HV-PMOS). Every hv gate that
the level shifter and the bias logic drive from rail to rail sees the whole supply, and
the specification's supply reaches 3.465 V, so the row misses at ff whatever the
overshoot. A gate drive with a reduced swing is needed. After the power-down repairs it
is 3.54 V at ff and 3.38 V at tt, on ``xbias.xmbasednlate``.

One attempt split every enable line into an NMOS gate line from vee to ``vcc_gate`` and a
PMOS gate line from ``vee_gate`` to vcc, each rail a diode drop from its supply (0.32 V
and 0.39 V at ff, about 0.6 V at ss), with a second latch in the level shifter and in the
delay chain for the PMOS lines. On its own it brought the figure to 3.20 V at ff, 2.86 V
at tt and 2.60 V at ss, and the power-down, wake and start-up benches kept their rows
(power-down current 1.37 uA at ff, up from 0.57 uA, through the rails' bleed). It was not
kept: with en high no enabled deck (capture, track_ac, hold_feedthrough) found its
operating point at any corner, with ngspice stalling at the npn reference ``xqref``, both
on its own and merged with the power-down repairs, and ``vcc_gate`` sagged to 1.9 to 2.3 V at ss. The row stays open
with this attempt recorded.

A second attempt kept the two gate domains but took both rails from one divider of rhigh
resistors, ``vgate_n`` at 0.9 vcc and ``vgate_p`` at 0.1 vcc, so both are set at DC in
every state without a latch. A PMOS diode and an NMOS diode caught large sags, and about
8 pF and 4 pF of cmim carried the edges. The NMOS lines kept the existing latch and
drivers, now supplied from ``vgate_n``. The PMOS lines came from a current mirror that
lifts ``en_hv_p`` to vcc while enabled and a switch to ``vgate_p`` that holds it in
power-down, followed by plain inverters between ``vgate_p`` and vcc. ``en_late_p`` was
made the same way in the bias cell. The precharge capacitors and keepers of the NMOS
switches were held at ``vgate_n`` and ``pbias_pre`` at ``vgate_p``, so that no switch
beside them sees a whole rail across its gate.

Three causes of the enabled-state stall turned up on the way, all seen with track_ac at
ss. A second latch for the PMOS lines, as in the first attempt, left the deck with no
operating point, and the mirror in its place cleared it. The latch's default pull-up
``XMDEFP`` drew 1.5 uA from ``vgate_n`` while enabled and pulled it 0.25 V low, which a
200 um long device fixed. ``XMREFON``, whose source sits at 1.6 V, hardly conducted with
its gate at ``vgate_n``, so ``iref`` rose to 2.64 V, the bench's reference source left
saturation and vcc drew 15.5 mA instead of 18.0 mA. A PMOS there with its well on the pin
again gave no operating point, and an NMOS 40 um wide in its own p-well, bulk on source,
brought ``iref`` back to 1.78 V.

With these, the enabled decks ran at ss on the extracted core (``signoff sim``, one
corner each). track_ac gave 8.99 GHz of bandwidth, as before, and 0.17 dB of peaking.
hold_feedthrough gave -59.5 dB, with -53.9 dB for the worst mismatch sample. capture gave
-58.1 dBc THD, 59.7 dB SINAD and 56.6 mW. The power-down state then had no operating
point. powerdown at tt and at ff stopped after dynamic gmin, true gmin and source
stepping failed, with "timestep too small" in the transient operating point and every
node NaN. The kit's HBT model reports a NaN temperature at the first iteration in the
tree's design as well, which gets past it with gmin stepping.

Operating points of the powerdown deck at ff narrow it down. The rails added to the
tree's design converge, as do the new level shifter with the tree's bias cell and the new
``XMREFON`` and wake sinks in the tree's bias cell. The new bias cell does not, nor does
it with the delay chain, the precharge sources, the ``pbias_pre`` rail or the
``en_late_p`` mirror put back one at a time. It converges only with every PMOS gate of
the bias cell back on the NMOS lines. The stall is therefore tied to the bias cell's PMOS
gate lines in power-down, but no single device was found. The stress bench was not run,
so this attempt has no gate-voltage figure. By construction the static gate swing is
0.9 vcc, 3.12 V at ff. The divider would add about 1.7 uA of power-down current at ff,
an operating-point estimate. The attempt was not kept, and the row stays open.

The stress bench now takes each hv device's gate voltage to its drain as well as to its
source, because both stress the oxide. In the committed design the gate-to-drain figure
is the larger at ff, 3.55 V on ``xbias.xmpbuptie``. An off switch with its gate at one
rail and its drain at the other then sees the whole supply, so a reduced gate swing alone
cannot meet the row, and every switch that blocks the supply would need a second device
in series as well.

A third attempt added the second device in series. Both gate rails come from one ladder
in the level shifter. A wide PMOS diode from vcc sets ``vgn``, a wide NMOS diode to vee
sets ``vgp``, and two long devices between them carry about 0.6 uA at ff, which leaves
``vgn`` at 3.12 V and ``vgp`` at 0.36 V in power-down at ff. The NMOS lines (``en_hv``,
``en_hv_b``, ``en_late``, ``en_late_b``, ``release_b``) swing from vee to ``vgn``. The PMOS
lines (``en_hv_p``, ``en_hv_b_p``, ``en_late_p``, ``en_late_b_p``) swing from ``vgp`` to
vcc and come from two latches, one in the level shifter and one after the delay chain,
whose pull-downs reach ``vgp`` through a cascode on ``vgn``. Every switch that blocks the
supply got a cascode on the rail of its own type. The cascode is on ``vgn`` for the
precharge share switches, the ``vcf`` preload and the PMOS reference branch (``XMPFC``),
and on ``vgp`` for the ``pbias`` precharge, the npn base feed (``XMNF``), the switch tail
pull-ups and the drains of the output followers, whose gates reach vcc - 0.15 V in
power-down. ``XMREFON`` moved to a PMOS line, because with its source at 1.6 V it needs
its gate at vcc. Each node between a cascode and an off switch got a tie to its rail.

Three problems turned up in the stress bench on the way. With about 0.5 uA in the
diodes the rails recovered slowly from the enable edges. At tt ``vgn`` stayed 0.3 to
0.6 V low and ``vgp`` 0.2 to 0.3 V high while enabled, and the PMOS-line latch in the
bias cell then took about 17 ns to flip on entering power-down. An NMOS that draws about
20 uA through both diodes while enabled, and latches with weaker PMOS and smaller
pull-downs, brought that to about 1.5 ns at tt. Next, the PMOS lines follow the NMOS lines
through a latch, so at a wake the recharge switches of the precharge capacitors stayed
closed for about 0.5 ns after the share switches had closed, feeding vcc into
``npn_base`` and ``mirror_gate``. The stress run at ff stopped at the npn reference
``xqref`` 47.8 ns into the run. The share switches now close on a line whose rising edge
is delayed by 2 ns, and with this and the rail fix the run at ff went through. The two
were not tried apart. Last, a small node beside a PMOS gate at vcc (``pbias_pre_top``)
was pulled under ``vgp`` by the sag of ``vgn`` through its tie's gate, which put 3.49 V on
``XMPBIASPREA``. A tie gated from vcc and 20 fF to vcc cured that.

The final netlists gave the figures below, from ``signoff sim`` at one corner each with
the extracted core, the logic on kit cells in the stress, powerdown and wake decks, and
the other blocks on their schematics. The committed design's figures are from the
last full sign-off run and, for stress at ff and tt, from runs made alongside these.
"No operating point" means that dynamic gmin, true gmin and source stepping and the
transient operating point all failed.

================  ======  =================================================  ===============
Bench             Corner  This attempt                                       Before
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

At ff the largest gate voltage, 3.256 V, is on ``xbias.xmdpc`` and ``xbias.xmdnc`` gate
to drain, the dummy tail cascodes that this attempt did not touch. The largest on a
switch or gate driver is 3.22 V, on ``xshift.xmpoutbp`` and ``xshift.xmpclrp`` at the
wake. The eight SOA events are all new: the npn tails ``xqtp`` and ``xqtn`` at the first
wake (1.601 V), ``Qt_p`` on entering power-down (1.600 V) and five core units at the first
tail current of the wake in hold (1.600 V).

To see the gate voltages at tt and ss anyway, a copy of the stress deck was run outside
sign-off with vcc and the reference supply ramped from 0 V in 5 ns, the clocks and inputs
scaled with vcc, and all else as in the deck. Its power-down state before the first wake
at 30 ns is therefore not the settled one. It gave ``hv_gate_max`` 2.92 V at tt and
2.94 V at ss, both on ``xbias.xmrefon`` gate to source at the wake. It counted 2 SOA
events at tt (``Qt_p`` and ``Qt_n`` at 1.601 V on entering power-down, where the
committed design has its 2 on ``Qhc``) and 6 at ss (``Qhc_p`` at 1.612 V at the first
wake, both ``Qt`` on entering power-down, both npn tails at the second wake and
``Qhc_n`` at 1.734 V at its first tail current).

The operating point is what failed, as in both earlier attempts. The trials below were
made on earlier states of these netlists, with ngspice on copies of the run decks. In
the track_ac deck at ss, ``vgn`` from an ideal source 0.635 V below vcc gave the
operating point in 1.3 s, while ``vgn`` from the diode failed, also with 10 kohm from
vcc to ``vgn`` and with the ideal source behind 1 kohm. An ideal supply for every
consumer of ``vgn`` inside the level shifter cleared it, while an ideal supply for the
latch and its buffers alone, or for the cascodes of the PMOS-line latch alone, did not.
In the stress deck at tt, an ideal ``vgn`` 0.51 V below vcc gave the operating point in
3 s, while 20 uA drawn through the diodes at all times, or an ideal rail for the cascode
gates alone, did not. Which corners converged also changed with small resizing (the
stress deck at tt found its operating point before the PMOS-line latches were resized,
and not after). The stall therefore follows a rail that is an unknown of the solution,
not one device, and the solution path is marginal. Reaching the operating point from a
supply ramp would mean changing the stress, powerdown and wake decks and moving every
window of the enabled decks, and the AC decks have no such route. That was not done
here.

The attempt cost 3.57 uA of power-down current at ff against 2.50 uA, about 8.6 pF of
rail and node capacitance (some 5800 um2 of cmim), two 200 um cascodes in the output
buffer and wider preload and wake-sink switches, and the stress run at ff took 283 s of
analysis time against 243 s. It was not kept, because the row cannot be shown at tt and
ss and the SOA count rose at ff. The netlists stay as they were, and the row stays open
with three attempts recorded.

Input cascodes over 2.2 V during a fast supply ramp
---------------------------------------------------

The startup bench ramps vcc from 0 V with ``en`` low. With a 10 ns ramp at ff the input
cascodes reached 2.28 to 2.31 V Vce, because ``vcasn`` lagged the ramp on its 0.6 pF
capacitor to vee while ``b`` followed vcc through ``R_L``. The keeper's nA cannot move that
capacitor in a 10 ns ramp, nor in a 10 us ramp when cold. The capacitor is now split,
0.42 pF to ``vcf`` and 0.18 pF to vee, near the keeper's ratio of ``vcasn`` to vcc. The
``vhc`` capacitor is split the same way (1.55 pF to vcc, 0.45 pF to vee). With 1.4 pF
of it on vcc, ``Qhc`` reached 1.63 V at the end of the 10 ns ramp at ss, and with 1.7 pF the
followers on the tail nodes rose with the keeper and took the parked hold switch to
1.08 V reverse Vbe in the 10 us ramp at tt.

Power-down operating point lost cold at high supply
---------------------------------------------------

At ss with vcc raised to 3.465 V (``signoff sim signoff/tha.toml wake --corner ss --at
vdd=3.465``, and the crossing corner ``ss_cold_high``) the wake and stress decks found no
operating point. Dynamic gmin, true gmin and source stepping all failed, and ngspice
stopped at the initial time point with "timestep too small" and "trouble with
xdut.xbias.xqref". The diagnosis used the wake deck's own netlist at ss with ``en``
held low by a source and the operating point alone. That power-down state failed the
same way from about 3.45 V up, and converged at 3.42 V and below.

The npn reference was not the cause. ngspice names the first HBT in its device list
whose current check fails, so once the whole iteration has gone astray the name follows
the netlist order. Moving ``XQREF`` below ``XQTN`` moved the blame to ``XQTP``. The
operating point still failed with ``npn_base`` held at 0 V by a source, and with
self-heating off in every HBT. It converged with the core or the input buffer left out,
and with 100 Gohm from each hold node to vee. In power-down nothing loads the followers'
emitters but junction leakage. At 3.42 V each follower carried 1.65 pA and each ``Qt``
collector 1.74 pA, which is ngspice's gmin of 1e-12 S across ``Qt``'s 1.74 V of reverse
Vcb, so the simulator's own conductance set the hold nodes. A DC sweep of vcc from a
converged point showed a smooth solution, yet Newton fell back to gmin stepping at
several steps and failed between 3.446 V and 3.47 V, depending on where the sweep began.

Each wake sink now has a keeper copy (``XMKHP``, ``XMKHN``, 1:1 with ``XMKN3``) under
its upper switch (``XMHPT``, ``XMHNT``), which conducts only while ``en_late`` is low.
In power-down the hold nodes then sink the keeper's current, 0.12 nA a follower at ss
and 3.465 V, and sit 0.51 V below ``b``. In operation the upper switch is off and the
copy sees no voltage. The power-down operating point at ss and 3.465 V then converges
through dynamic gmin stepping. The change does not touch the npn reference.

The runs below are on the extracted core, with ``signoff sim`` at one corner each. The
crossing corners ``ss_cold_high`` and ``tt_cold_high`` are -20 C with vcc at 3.465 V and
``vdd_logic`` at 1.32 V.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - wake, ss at 3.465 V (``signoff/tha.toml``)
     - no operating point
     - 0.046 mV, ready after 73.55 ns
   * - wake, ``ss_cold_high``
     - no operating point
     - 0.011 mV, ready after 73.33 ns
   * - wake, ``tt_cold_high``
     - 0.0083 mV
     - 0.0084 mV
   * - wake, ``ff_wcs``
     - 0.0310 mV
     - 0.0309 mV
   * - stress, ss at 3.465 V (``signoff/tha.toml``)
     - no operating point (not run, same power-down state as wake)
     - 2 SOA events, hv gate 3.566 V
   * - stress, ``ss_cold_high``, vcm 1.5, 1.45 and 1.55 V
     - no operating point (not run, same power-down state as wake)
     - 2 SOA events each, hv gate 3.566 V
   * - stress, ``tt_cold_high``, vcm 1.5, 1.45 and 1.55 V
     - not run
     - 2 SOA events each, hv gate 3.555 V
   * - stress, ff at vcm 1.45 V
     - 0 SOA events, hv gate 3.546 V
     - 0 SOA events, hv gate 3.546 V
   * - stress, ff at vcm 1.55 V
     - 0 SOA events, hv gate 3.546 V
     - 0 SOA events, hv gate 3.546 V
   * - powerdown, ``ss_cold_high`` and ``tt_cold_high``
     - not run
     - 1.290 uA and 1.323 uA
   * - powerdown, ff (``signoff/tha.toml``)
     - 2.495 uA
     - 2.863 uA

The SOA events at ss and tt with 3.465 V are on the two hold cascodes, as at the locked
corners, but cold at 3.465 V they are longer. At ss and 3.135 V both cascodes pass 1.6 V
for about 3 ns after entering power-down (1.76 V peak, the same before and after this
change). At ss and 3.465 V they stay over it through the whole 37 ns power-down (1.86 V
peak), and ``Qhc_p`` also passes it at every hold edge after the wake, 1.72 V at the
first and 1.64 V through the overdrive. At ``tt_cold_high`` the power-down episode lasts
4 ns (1.77 V). The hv gate figure there is ``XMBASEDNLATE`` gate to source, the whole
supply plus its overshoot. At the locked corners nothing moved: stress at tt gives 2 SOA
events and 3.381 V, and at ss 2 events and 3.224 V, before and after. Power-down current
at ff rises by 0.37 uA through the two keeper copies, and the startup bench at ff still
finds no SOA event, with 0.86 uA at worst against 0.61 uA in the last sign-off run. With ``en`` high the copies are cut
off, and track_ac at ss (8.995 GHz, 0.200 dB peaking) and noise at tt (487.91 uV) give
the figures of the last sign-off run.

The crossings record held three other stops, 45 to 47 ns into stress at ff with 1.45 V
and 1.55 V common mode and into wake at ``ff_wcs``, also reported at ``xqref``. Run again
on this tree before the change, all three ended with figures (the table's "Before"
column), so they were not traced further. The record predates the logic on transistors
in these decks and their 10 ps largest step.

Wake sequencer missed a clear held from power-up
------------------------------------------------

In the first RTL of ``tha_control`` the flops' clear came from a continuous assignment of
``wake & rst_n``. With every input defined from time zero and ``rst_n`` low, Icarus
settled the clear before the flops' process waited on it, so the clear was never seen.
The gated clock is off while asleep, so ``ready`` and the counter stayed unknown through
reset, and the reset test counted 1440 unknown outputs. The gates from Yosys were not
affected. The clear is now computed in ``always_comb``, which the language runs once at
time zero after every process has started, and the reset test counts none on the RTL and
on the gates.

Logic on transistors slows the wake and stress decks
----------------------------------------------------

With ``tha_control`` on the kit's standard cells in the wake deck, ngspice spent most of
its time evaluating their 420 PSP transistors at every step, and the wake run at tt took
876 s against 152 s before. In the powerdown deck a stopped logic clock made no difference
(124 s against 108 s running, 28 s without the logic), so the cost is the device count rather
than its edges. The wake deck now takes its settled sample at 200 ns
instead of 290 ns and steps at most 10 ps, which suits its DC input. The run takes 308 s,
and the wake-up error moved from 2.9 uV to 3.4 uV. The stress deck steps at most 10 ps
too, a hundred points a period of its 1 GHz overdrive. At tt it then took 333 s against
606 s and found the same two SOA events on the same devices at the same instants, with
the same largest hv gate voltage to 0.1 mV (3.3807 V).

Input-pair tails near saturation when cold
------------------------------------------

The operating-point table marks the npn tails ``XQTP`` and ``XQTN`` as saturating at ss,
with 0.504 V of Vce and the base-collector junction 0.41 V forward (``make optable``,
schematic), against 0.56 V and 0.31 V at tt. During the 1 Vppd overdrive of the stress
bench at tt they fall to 0.336 V. Their collectors sit a Vbe of the input pair below the
input, and their bases a Vbe of ``XQREF`` plus the 0.12 V across ``XRREF`` above vee, and
both Vbe grow when cold. More headroom would mean less degeneration in the tails and the
reference, and the tails' noise already dominates the noise stretch row.

The tail bench (``benches/tail.sp``, run with ``signoff sim benches/tail.toml tail`` at
ss and tt, outside sign-off) holds one tail with a copy of its reference at set collector
voltages.
It feeds the reference 300 uA from an ideal source and senses the collector through a
noiseless 1 ohm resistor, and writes ``tail.txt`` in its run folder. Its figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - Vce, V
     - Vbc, V
     - Ic, mA
     - dIc/dVce, mS
     - Collector C at 1 GHz, fF
     - Noise at 1 GHz, pA/rtHz
     - Noise, 1 MHz to 20 GHz, uA
   * - ss
     - 0.25
     - 0.67
     - 3.031
     - 0.260
     - 25.1
     - 28.27
     - 3.502
   * - ss
     - 0.30
     - 0.62
     - 3.041
     - 0.176
     - 24.4
     - 28.40
     - 3.516
   * - ss
     - 0.50
     - 0.42
     - 3.074
     - 0.165
     - 21.9
     - 28.47
     - 3.522
   * - ss
     - 1.00
     - -0.08
     - 3.157
     - 0.173
     - 19.7
     - 28.55
     - 3.528
   * - tt
     - 0.33
     - 0.53
     - 2.978
     - 0.185
     - 25.0
     - 32.13
     - 3.804
   * - tt
     - 0.56
     - 0.31
     - 3.019
     - 0.182
     - 22.0
     - 32.23
     - 3.812
   * - tt
     - 1.00
     - -0.13
     - 3.101
     - 0.191
     - 20.1
     - 32.35
     - 3.823

At the ss working point the tail carries 3.074 mA, 2.5 % above its nominal 3 mA. It is
2.6 % below its value at 1.0 V, but that is the same output conductance of 0.16 to 0.17
mS that the tail shows in forward operation (Early effect and self-heating in the kit's
model), not a loss to saturation. The conductance starts to rise only below about 0.3 V
(0.26 mS at 0.25 V). The collector noise current at 0.50 V is within 0.3 % of the
forward-active value at 1.0 V, and the collector capacitance is 2.2 fF higher. At tt the
0.336 V of the overdrive gives the same picture. The tails are therefore left as drawn.
The optable note is a fixed threshold of 0.4 V forward Vbc and still marks them at ss.

Track switch over 1.6 V on entering power-down at two crossings
---------------------------------------------------------------

In ``make crossings`` the stress bench counts one SOA event at ``ff_low`` (ff devices and
passives, 3.135 V, 105 C) and one at ``ss_bcs`` (ss devices, bcs passives, -20 C), at
each input common mode. Both are the track switch ``Qt_p`` on entering power-down, with
the 200 mV DC input that puts ``h_p`` above ``h_n``: 1.601 V at its first warning at
``ff_low``, and at ``ss_bcs`` a peak of 1.635 V for about 0.3 ns, 73.45 ns into the run.
The waveforms at ``ss_bcs`` show the order of events. ``en_hv`` falls at 72.1 ns and the
input stage lets go at once, so ``b_p`` rises from 2.70 V to 3.06 V and ``h_p`` follows
it. ``en_late`` falls only at 73.3 ns, and until then the switch tails hold ``tail_sp``
near 0.5 V. Tail pull-ups of twice and four times the width (``XMTUPP``, ``XMTFP``)
changed nothing, because they act only after ``en_late`` has fallen. The event needs
``en_late`` to fall before the input stage is released, for example a faster first gate
of the delay chain, or ``vcasn`` and the replica released on ``en_late``. Both move the
wake-up sequence, which was not rerun in time, so the two cases stay listed.

The same record holds one run with no figure. Stress at ``ff_wcs`` (ff devices, wcs
passives, 3.465 V, 105 C) stops with "timestep too small" 130.9 ns into the run, as
``en_late`` rises for the second wake, which the clock spends parked in hold. ``tail_sp``
was falling from 1.75 V to 1.2 V within 0.2 ns as the switch tails started. ngspice names
``xqref``, the first HBT of its list, as it did for the stops that the hold-node sinks
cured.

The stop was traced on the run's own netlist, run directly in ngspice with the currents
of the switch pairs, the cascodes, ``XQREF`` and the npn tails saved. With the clock
parked in hold through power-down, ``Qh`` and ``Qhc`` are both off, so the cascode emitter
``hc_p`` sits at 1.87 V, 0.31 V below ``vhc``, where only leakage holds it. When
``en_late`` rises, the switch tails pull ``tail_sp`` down at 7 V/ns and ``Qh`` turns on
before ``Qhc`` conducts. At the stop ``Qh_p`` carried 1.6 mA, all of it from the
capacitance on ``hc_p`` (``Qhc_p`` carried 0.04 mA), and ``hc_p`` was falling through
1.56 V at 24 V/ns. ``XQREF`` stayed at 0.28 mA. Nothing runs away. In the direct runs that
went on, ``hc_p`` stopped at 1.37 V within 60 ps as ``Qhc`` took the current, the forward
Vbc of ``Qh`` peaked at 0.66 V against 0.60 V in steady hold, and ``b_p`` fell from
2.98 V to 2.29 V and settled near 2.33 V. The stop is therefore the solver failing on a
sharp but well defined edge. With self-heating off in the extracted ``Qt`` and ``Qh``, as the schematic has it, the run
stopped at the same instant.

Every slower start of the tails cleared it in the direct runs: ``XCTAILP`` and
``XCTAILN`` at 0.8 pF, or ``XMLATE4P`` at half or a quarter of its width. The quarter
width raised ``hv_gate_max`` at tt from 3.3807 V to 3.3853 V and at ss from 3.2236 V to
3.2271 V, because the lighter ``en_late_b`` took a larger kick above vcc as ``en_hv``
rises (``XMBASEDNLATE``, gate to source). The trial kept ``XMLATE4P`` at its size and put
a resistor (rppd w=4u l=7u, about 500 ohm) between its drain and ``en_late``. At ``ff_wcs``
``en_late`` rises from 10 to 90 % in 1.37 ns instead of 0.60 ns, and ``tail_sp`` falls at
5.6 V/ns at most. The fall of ``en_late`` goes through ``XMLATE4N`` as before, so the tails
stop on entering power-down as early as they did. At ff the largest hv gate
voltage moved from ``XMPBUPTIE`` (gate to drain, 3.546 V in the sign-off run) to
``XMBASEDNLATE`` (gate to source, 3.5405 V). The runs below are ``signoff sim`` at one
corner each, on the extracted core. The figures before the change are from the
sign-off run of commit 7e851d8 and from the crossings record. The resistor is not in the
netlist yet, because the whole sign-off run and ``make crossings`` could not be run again
with it in time, and the rows that it could move (wake-up at tt and ss, THD, startup,
sleep) were not run. The stop stays listed until they are.

.. list-table::
   :header-rows: 1

   * - Run
     - Present design
     - With the resistor
   * - stress, ``ff_wcs`` (``benches/crossings.toml``)
     - stops at 130.9 ns
     - runs to 200 ns, 0 SOA events, hv gate 3.5459 V (``measure.stress`` on its run folder)
   * - stress, tt
     - 0 SOA events, hv gate 3.3807 V
     - 0 SOA events, hv gate 3.3807 V
   * - stress, ss
     - 0 SOA events, hv gate 3.2236 V
     - 0 SOA events, hv gate 3.2236 V
   * - stress, ff
     - 0 SOA events, hv gate 3.546 V
     - 0 SOA events, hv gate 3.5405 V
   * - wake, ff
     - ready after 73.242 ns (error not recorded at ff)
     - 0.0329 mV, ready after 73.242 ns
   * - powerdown, ff
     - 2.8644 uA
     - 2.8644 uA

The path that lets the input stage go at ``en_hv`` is the gated bias mirror, not
``vcasn`` or the replica. ``en_hv`` opens the reference switch ``XMREFON``, and
``en_hv_b`` pulls ``mirror_gate`` and ``cascode_gate`` down, so ``pbias`` rises, ``XMNF``
stops feeding ``npn_base``, and ``XQREF`` discharges it. The series switches on
``en_late`` (``XMPBUPLATE``, ``XMBASEDNLATE``) do not hold the tails, because nothing then
drives ``pbias`` and ``npn_base``. We tried keeping the mirror running until ``en_late``
has fallen. The pull-downs ``XMCASDN`` and ``XMGATEDN`` got a series switch on
``en_late_b`` with a tie, like ``XMBASEDN``, and the reference switch was closed while
``en_hv`` or ``en_late`` is high. On a wake both added series switches conduct, so the
wake sequence should not move, but the wake bench was not run. In single stress runs on
the extracted core at 1.5 V common mode, ``b_p`` then moved only from 2.70 V to 2.72 V at
``en_hv`` and rose once ``en_late`` fell, although ``XMKCASN`` and the replica switch still
act at ``en_hv``. The SOA count was 0 at ``ss_bcs`` and at ``ff_low``. ``Qt_p`` still peaks
at 1.564 V at ``ss_bcs`` (73.48 ns, first version below) and 1.555 V (73.50 ns, NAND
version), because the pull-ups and the input stage now let go together at ``en_late``.

The mend was not kept, because every version raised ``hv_gate_max``. The figures below
are the stress bench on the extracted core. The present design gives 3.2236 V at ``ss``,
3.5459 V at ``ff`` (1.45 V and 1.55 V common mode), 3.2254 V at ``ss_bcs`` and 3.202 V at
``ff_low`` in ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Reference switch
     - Corner
     - SOA events
     - ``hv_gate_max``
     - Worst device
   * - second switch gated by ``en_late``, pull-ups 1 um in series
     - ``ss_bcs``
     - 0
     - 3.2499 V
     - ``XMREFLATE``, gate to drain
   * - the same
     - ``ff_low``
     - 0
     - 3.2205 V
     - ``XMREFLATE``, gate to drain
   * - the same
     - ``ss``
     - 0
     - 3.2487 V
     - ``XMREFLATE``, gate to drain
   * - the same, pull-ups 4 um in series
     - ``ss_bcs``
     - 0
     - 3.2788 V
     - ``XMREFLATE``, gate to drain
   * - one switch, gate from a NAND of ``en_hv_b`` and ``en_late_b``
     - ``ss_bcs``
     - 0
     - 3.2428 V
     - ``XMREFUP``, gate to source
   * - the same
     - ``ss``
     - 0
     - 3.2403 V
     - ``XMREFUP``, gate to source
   * - the same
     - ``ff_low``
     - 0
     - 3.2571 V
     - ``XMREFUP``, gate to source
   * - the same
     - ``ff``
     - 0
     - 3.5983 V
     - ``XMREFUP``, gate to source
   * - NAND of 1 um devices
     - ``ss_bcs``
     - 0
     - 3.2306 V
     - ``XMGATEDNTIE``, gate to drain
   * - the same
     - ``ss``
     - 0
     - 3.2269 V
     - ``XMGATEDNTIE``, gate to drain

With a switch gated by ``en_late``, the rising ``en_hv`` of a wake kicks ``iref`` to
3.25 V while that gate sits at 0 V, and wider pull-ups only made the kick larger. With
the NAND, the falling ``en_hv_b`` kicks the held-low NAND output to -0.105 V through its
own overlap, 109.34 ns into the ``ss`` run. A NAND of 1 um devices takes ``XMREFUP``
off the top of the list and leaves the new tie under ``XMGATEDN`` 3 to 5 mV above the
present design. That tie is the next step. ``Qt_p`` peaks at 1.550 V at ``ss_bcs`` in that
run. The wake bench, the ``tt`` corner and the other common modes were not run on any
version, and the 1 um NAND was not run at ``ff`` or ``ff_low``.
