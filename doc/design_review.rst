Design review
=============

The plan was reviewed twice before any circuit was designed, by reading and hand
calculation only. This table keeps every fault that held for the plan, with the change
it caused and the test that now covers it. The statuses come from the sign-off run made
by CI on commit 7e851d8, with the core extracted, except where a status names the first
schematic run (the sign-off run of the first cut) or ``make optable`` (schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - R1
     - At 105 C, 3.135 V and 1.55 V common mode, in hold at the signal peak, two
       stacked npn13G2 do not fit under ``b``, and a plain hv NMOS cascode wide enough
       to fit loads ``b`` with up to 0.23 pF, so the bandwidth falls to 3 GHz.
     - serious
     - The cascode is an npn13G2v (Nx = 2, le = 5 um). Its base ``vcasn`` comes from a
       replica diode and a resistor stacked on the midpoint of the degeneration
       resistor, so the pair's Vce follows the common mode and temperature. The lower
       buffer gain (0.6) and hold step (0.5 V) also give more room.
     - ``track_ac`` at every corner on the extracted core: 7.80 GHz worst (ss), met. ``make optable``
       prints the pair's and the cascode's Vce and Vbc at tt, ss, ff and 105 C at
       3.135 V: the pair keeps 0.57 to 0.67 V at common mode.
   * - R2
     - A resistor level shift into the dummy's base lags 20 to 25 degrees at 1 GHz,
       and the dummy sits deeper than the follower in hold, so feedthrough reaches
       -47 dB.
     - serious
     - Each dummy base is driven by an npn13G2v follower from the opposite ``b``. The
       dummy has 9 units against the follower's 8, for its lower junction capacitance
       in hold, and both are split into matched instances.
     - ``hold_feedthrough`` at every corner, referred to the track-mode output, on
       the extracted core: -60.1 dB worst (ss), met; ``feedthrough_mismatch``: -53.9 dB
       worst of 5 samples, met.
   * - R3
     - An npn-driven ``vcf`` at vcc - 0.35 V forward-biases the follower's
       base-collector junction at the positive peak, and its load switches between
       phases.
     - serious
     - ``R_L`` and the followers' collectors both hang from ``vcf``, a 13 ohm rppd
       from vcc that carries a constant 15.8 mA.
     - ``make optable``: follower Vce 1.06 to 1.25 V and Vbc -0.29 to -0.36 V in
       track over the corners. ``stress`` at every corner shows no follower warning.
   * - R4
     - On wake-up the hold nodes sit near vcc - 0.3 V, so ``Qt`` would conduct with
       over 2 V across it, and floating switch emitters exceed 1.6 V even in
       power-down.
     - serious
     - In power-down a weak keeper holds the switch emitters and ``vcasn`` near
       vcc - 1.45 V. On wake the rails and input stage start first, gated 0.85 mA sinks
       pull each hold node to b - Vbe, and the switch tails start about 20 ns later.
     - ``stress`` wakes once with the clock running and once parked in hold, at every
       corner, with the clock at its power-down limits before. With the hold-switch
       cascodes on npn13G2v it counts 0 events at tt, ss and ff (``signoff sim``, one
       corner each, extracted core). On npn13G2 they had passed 1.6 V at tt and ss
       (design failures, Hold cascodes over 1.6 V on npn13G2). ``startup`` ramps vcc
       in 10 ns and 10 us: no event.
   * - R5
     - A clock running in sleep toggles nine flops and draws about 21 uA at ff.
     - serious
     - ``en`` follows ``wake`` without the clock, and the clock is gated off while
       ``wake`` is low.
     - ``powerdown`` at every corner runs ``tha_control`` on the kit's standard cells
       from ``vdd_logic`` with ``clk`` at 100 MHz and ``wake`` low: 2.86 uA at ff, of
       which 1.97 uA is the logic supply (the clock gate's own clock input), met.
   * - R6
     - ngspice's own SOA check stops at 1.6 V reverse Vbe and 5.1 V Vbc, so a 1.2 V
       reverse Vbe at 105 C passes unseen.
     - serious
     - ``stress`` also counts every HBT whose reverse Vbe exceeds 1.0 V or whose Vcb
       exceeds 3.8 V at any saved instant.
     - ``stress`` at every corner counts none over these limits; the unit test with a
       1.2 V reverse Vbe passes. The decks now raise ngspice's ``maxwarns``, which
       had hidden every SOA line of a kind after the fifth, and the count fails if
       the cap is reached.
   * - R7
     - At ff the hold edge on falling inputs and the cascode node leave about 1 dB of
       THD margin.
     - minor
     - 4.5 mA switch current, a light ``b`` node, THD kept per corner.
     - ``capture`` at every corner on the extracted core: -59.76 dBc worst (ff), met
       (CI run of commit 354a6d9).
   * - R8
     - The split tails put their noise straight across the pair (0.7 to 0.9 mV), and
       the 10 % HBT area mismatch gives a 2 to 3 mV pedestal.
     - minor
     - Budgets corrected. ``noise`` lists the largest contributors, and ``pedestal``
       runs its mismatch samples.
     - ``noise``, taken at the hold nodes and integrated until it settles: 518 uV worst
       (ff), missed. ``pedestal``: 2.36 mV worst of 10 mismatch samples, met (stretch
       rows, CI run of commit 354a6d9).
   * - R9
     - The main batch is 80 to 110 CPU minutes, and control logic on transistors in
       every deck would multiply it.
     - minor
     - Only ``wake``, ``powerdown`` and ``stress`` include the control logic.
     - CI prints each bench's CPU time and each configuration's wall time. The logic's
       420 transistors make ``stress`` about four times and ``wake`` about twice as
       dear as before. The core's configuration runs beside the whole circuit's. In the
       CI run of commit 933655c, ``make check`` held 7032 s and 106 s of ngspice analysis
       (119 minutes, ``capture`` 35 of them, ``stress`` 26 and ``sleep`` 19) and took
       27.6 minutes on 8 cores.
   * - R10
     - Rail-driven hv gates hold 3.465 V against a 3.3 V rating.
     - minor
     - Every rail-driven hv device is drawn at L = 0.6 um (NMOS) or 0.5 um (PMOS).
     - ``stress`` prints the largest hv gate-source or gate-drain voltage (``hv_gate_max``), and the row ``hv_gate``
       holds it to the 3.3 V maximum of the SG13G2 Process Specification (sections 2.4
       and 2.5): 3.55 V at ff and 3.38 V at tt, missed and pending. Three attempts at
       reduced gate rails, the third with a second device in series in every switch
       that blocks the supply, are recorded in the design failures and were not kept.
   * - S1
     - After a first wake the gated clock stops with the synchroniser at 1 and the
       counter at 0, so on the next wake ``ready`` rises at once.
     - serious
     - The synchroniser, counter and ``ready`` must clear asynchronously whenever
       ``wake`` or ``rst_n`` is low, and the logic bench must check a second wake
       without a reset between.
     - The ``logic`` bench (Icarus, on the RTL and on its gates) checks the full
       delay on a second wake without a reset between, among its other cases: 0
       failures. The planted fault ``sync_not_cleared_by_wake`` (the synchroniser
       cleared by reset alone) is caught by it.
   * - S2
     - The dummy drive followers sit at about 2 V Vce in every hold phase, over the
       npn13G2 limit.
     - serious
     - The drive followers are npn13G2v (limit 2.2 V), fed from ``vcf``.
     - ``stress``: no warning on the drive followers at any corner. In the first
       schematic run they reached 1.90 V Vce at ss against their 2.2 V limit. ``make optable`` shows 1.74 V in a static hold at ss.
   * - S3
     - With a buffer gain of 1 and a 0.6 V hold step, a 1 Vppd overdrive puts the
       follower at 1.67 V Vce when cold and the dummy at 1.1 V reverse Vbe.
     - serious
     - Gain about 0.6 (111 ohm ``R_L``, 2 x 164 ohm ``R_E``) and a 0.5 V hold step.
     - ``stress`` with its 1 Vppd 1 GHz overdrive, first schematic run: followers reach 1.41 V Vce and the
       dummies 0.71 V reverse Vbe at worst (ss).

Review of the built design
--------------------------

A later review read every netlist, the layout script and its extraction, and the decks
and measurements of the whole-circuit benches, and reran ``stress``, ``wake`` and
``powerdown`` at a few points. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - D1
     - Cold at high supply (-20 C, 3.465 V) the ``wake`` and ``stress`` decks find no
       operating point, and ngspice names the npn reference ``xqref``.
     - serious
     - The cause was the hold nodes, which only junction leakage loaded in power-down.
       A keeper copy under each wake sink now sinks nA from them. The npn reference is
       unchanged and keeps its self-heating.
     - ``make crossings`` runs ss and tt at -20 C and 3.465 V (both domains high): every
       run ends with figures and meets its rows there (``runs/crossings.txt``).
   * - D2
     - ``powerdown`` holds ``wake`` low from the start, so it measures a block that has
       never run. After a wake, vcc still drew 30 uA some 10 ns after ``en`` fell.
     - serious
     - None needed in the circuit. The ``sleep`` bench wakes the block, runs it, puts
       it back to sleep and measures every supply and the reference pin 1.5 to 2 us
       later, with the time the current takes to fall within 5 uA.
     - Row ``sleep_current`` at every corner (at most 5 uA): 1.31 uA at tt (within
       5 uA after 50 ns), 1.16 uA at ss (40 ns), 2.84 uA at ff (80 ns), met, in the CI
       run of commit 933655c. The figures of commit 7e851d8 came from a block whose
       sampler did not run (E1).
   * - D3
     - At ss with a 1.55 V input common mode the output comes within 0.24 to 0.30 V of
       vcc, in the knee of its current source, and the source's current moves with
       the signal.
     - serious
     - Output followers at 0.5 mA and 400 um wide, sources at half their width, and a
       long PMOS diode on each output for the power-down operating point.
     - Row ``output_headroom`` (at least 0.4 V) with the 1 GHz capture at every corner,
       and at ss and ff with a 1.55 V common mode in ``make crossings``: 0.47 V worst
       (ss) in both, met. ``capture`` at ss with 1.55 V gave THD -70.2 dBc, against
       0.30 V and -58.3 dBc before.
   * - D4
     - The noise estimate adds kT/C to track-mode noise that already holds the
       follower's own noise, and its 20 GHz limit lies below the follower's emitter
       pole near 27 GHz.
     - minor
     - The track-mode noise at the hold nodes is integrated to 200 GHz and printed at
       100 GHz too, and kT/C is not added, because the settled sum holds it. The
       specification's estimate (20 GHz plus kT/C) is printed beside it.
     - ``noise`` at every corner. At tt 454.4 uV to 100 GHz and 455.9 uV to 200 GHz of
       track-mode noise at the output, 486.3 uV in all with the hold-mode part swept to
       2 THz (E6), against 471.2 uV by the specification's estimate; 518.4 uV worst (ff).
       The stretch row is missed either way.
   * - D5
     - At ss the input-pair tails ``XQTP`` and ``XQTN`` sit at 0.50 V Vce with the
       base-collector junction 0.41 V forward, and fall to 0.34 V in the overdrive.
     - minor
     - No change. The ``tail`` deck (``benches/tail.toml``, outside sign-off) shows the
       tail's current, output conductance and collector noise at ss within 2.6 %,
       5 % and 0.3 % of their values at 1 V, and the conductance rises only below
       0.3 V.
     - Design failures, Input-pair tails near saturation when cold.
   * - D6
     - Comments claim what was not checked: the dummy's 11 % less junction
       capacitance, and an off-follower current of 0.4 uA at a 0.6 V hold step where
       the drawn step is 0.5 V.
     - minor
     - The dummy's figure was read from the kit model's base-emitter capacitance at
       the hold operating point: 10 to 12 % less per emitter at tt, ss and ff, which
       the netlist comment now says. No file of the project carries the off-follower
       figure, which stood in the plan only.
     - ``spice/tha_core.spice``.

Second review of the built design
---------------------------------

A second review of the built design reproduced the 1 GHz THD with its own harmonic fit,
reran ``sleep`` and ``stress`` at a few points, and tried the set-up on a stock Python.
Its findings and what became of them are below. The statuses come from the CI run of
commit 933655c (``.ci/run`` from a clean clone), and those of the crossings from
``make crossings`` on commit b8b786f, which has the same circuits and the same decks of the crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - E1
     - In the ``sleep`` deck a brace expression inside a B-source read as
       ``v(park) * 3.3 - 2.15``, so while awake both clock pins sat 1.75 to 2.15 V low,
       the switch tails were off, vcc drew 8.38 mA against 17.7 mA, and
       ``sleep_current`` came from a block whose sampler never ran.
     - serious
     - Every brace expression inside a B-source is bracketed. ``measure.sleep`` fails
       unless the clock pins sit at their levels while awake, the held output follows
       the input (gain 0.45 to 0.8) and vcc draws 14 to 22 mA while ready.
     - ``sleep`` at every corner, and unit tests with a record whose clock never ran,
       a swapped sign, wrong gains and half the current, each of which must fail.
       Status: 1.31 uA at tt, 1.16 uA at ss and 2.84 uA at ff, met, with a held gain of 0.61, 0.62 and 0.60, both clock pins within 1 mV of their levels and 17.0 to 18.0 mA while ready. The deck as it was now fails the clock check.
   * - E2
     - The return to power-down with the sample clock parked in hold is a path that
       ``stress`` does not take, and no bench counted its SOA events.
     - minor
     - ``sleep`` counts them with the same check as ``stress``.
     - Row ``sleep_soa`` (at most 0) at every corner: 0 at tt, ss and ff, met.
   * - E3
     - ``Qt_p`` passes 1.6 V for under 0.5 ns on entering power-down at ``ff_low`` and
       ``ss_bcs``, because ``en_late`` falls 1.2 ns after ``en_hv`` releases the input
       stage.
     - serious
     - ``XMLATEOFF`` pulls ``en_late`` down from ``en_hv_b``, so the switch tails stop
       with ``en_hv``. It is off while enabled, so the wake does not move.
     - ``make crossings``, stress at every crossing: 0 SOA events at ``ff_low`` and ``ss_bcs`` and at every other crossing, ``ff_wcs`` included, met (``make crossings`` on commit b8b786f).
   * - E4
     - ``stress`` at ff with vcc at 3.135 V and ``vdd_logic`` at 1.32 V stops at 47.40 ns
       with "timestep too small", as ``en_late`` rises in the hold phase of the running
       clock and ``tail_sp`` falls 1.2 V in 0.16 ns. The stop follows the clock phase,
       not the parked clock.
     - serious
     - ``en_late`` rises through about 500 ohm (``XRLATE4``), and the stress deck keeps
       ngspice's default ``abstol``, whose 0.1 pA setting stopped the run on the hold
       cascode emitter's edge. The bench prints the clock phase at which ``en_late``
       rises.
     - Crossing rows ``hbt_breakdown_late_hold`` and ``late_phase_hold`` (ff, 3.135 V,
       ``vdd_logic`` 1.32 V) and ``hbt_breakdown_late_hold_delayed`` and
       ``late_phase_hold_delayed`` (ss, clock 4 ns later), with ``en_late`` between 5.5
       and 9.5 ns after a track edge: 0 SOA events, with ``en_late`` 7.42 ns and 7.33 ns after a track edge, met. The stop at ``ff_wcs`` with the clock parked in hold came back once the stress deck stepped 20 ps, and ``ff_low_logic_high`` stopped at 15 ps; at 10 ps every crossing runs through (``make crossings`` on commit b8b786f).
   * - E5
     - Three attempts at the ``hv_gate`` row are recorded, and a rail-to-rail stage puts
       the whole supply across the gate of its on device or from gate to drain of its
       off device.
     - minor
     - The row keeps its 3.3 V limit and is marked out of reach with the three
       attempts' records. The kit's own IO cells, on the same hv devices with gates
       driven rail to rail, are characterised with their 3.3 V supply at up to 3.6 V
       (the fast corner of the kit's IO Liberty).
     - Row ``hv_gate`` at every corner, printed unmet: 3.54 V at ff, 3.38 V at tt, 3.22 V at ss.
   * - E6
     - The hold-mode noise sweep stops at 20 GHz, where the output density still falls
       only as about f^-0.54.
     - minor
     - The hold sweep runs to 2 THz, where it has settled, and the bench prints its
       total at 1 THz beside it (168.7 and 169.2 uV at tt).
     - ``noise`` at every corner (stretch row): 486.3 uV at tt and 518.4 uV at ff, missed, against 482.6 uV and 514.2 uV with the hold sweep to 20 GHz.
   * - E7
     - On a machine whose ``python3`` is the distribution's own, ``.ci/run`` and
       ``make capture`` stop at ``pip install`` with "externally-managed-environment".
     - serious
     - The Python packages go into a virtual environment under ``build/``, made from
       the ``python3`` on PATH, and its ``bin`` comes first on the PATH of everything
       make starts. ``.ci/run`` installs ``python3-venv`` where it is missing.
     - ``.ci/run``, ``make test`` and ``make capture`` from a fresh clone with an empty
       HOME and the system's own directories on PATH, with the system's Python 3.13: ``.ci/run`` passed (the run that made the statuses above), and so did ``make test`` and ``make capture``.
   * - E8
     - The design failures had grown to 999 lines, with entries that logged every
       trial.
     - minor
     - Each entry is a short note of symptom, cause and fix, with the figures that
       decided it.
     - Design failures.
   * - E9
     - An overdrive walking past the clock edges puts ``Qt`` at 1.66 V at ff. At
       1 GHz ``stress`` met one phase.
     - serious
     - ``Qt`` on npn13G2v (2.2 V), overdrive over 16 phases.
     - ``hbt_breakdown``: 0 at every corner, met (CI, 8c79c6a).
   * - E10
     - The datasheet gave no power-up order or asleep input level, a safe loss of
       ``vdd_logic``, and a held gain of 0.6 at every frequency.
     - serious
     - The order and input level stated; the other two narrowed.
     - None: conditions of use.

Plan review of the clock receiver
---------------------------------

The clock receiver (``tha_clock_receiver`` and the macro ``tha_rx``) is not built yet.
Its plan was reviewed in the same way, and these are the faults that held. Their tests
come with the receiver.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - C1
     - Output noise over output slope overstates a limiting chain's jitter by its gain
       times the input slope over the output slope (210 fs against 35 fs for a gain of
       20 with 300 ps input edges).
     - serious
     - Sum stage by stage, sigma^2 = sum of v_n,k^2 / S_k^2, each stage's noise referred
       to its input and its slope from the transient, with 30 ps and 300 ps input edges.
     - Planned: a jitter bench at every corner with both edge rates, and a unit test of
       the sum on two stages with known noise and slopes. Not built.
   * - C2
     - 50 mVpp ripple on ``vdd_logic`` moves the bench's own drivers by 5 to 12 ps, so a
       comparison with a run without ripple fails a perfect receiver.
     - serious
     - The row is the change of the receiver's own delay, ckin crossing to hold edge.
       No 1.2 V gate sits in the edge path, and park and track steer a CML current.
     - Planned: the ripple bench on vcc and on ``vdd_logic`` at every corner. Not built.
   * - C3
     - A clock parked in power-down costs about 2.5 mA at ff, and an unparked one sits
       1 V above the power-down window of ``tha``.
     - serious
     - A header on the receiver's load rail opened by ``en_hv``, an nA ladder that holds
       ``clkp`` and ``clkn`` in the window, and no logic clocked by ckin in power-down.
     - Planned: ``powerdown`` on ``tha_rx`` at every corner with ckin at 250 MHz, and
       ``stress`` checking the clock levels in power-down. Not built.
   * - C4
     - Output followers with collectors on vcc see 2.15 to 2.20 V Vce against the
       npn13G2v limit of 2.2 V, and the CML pair 2.27 V at 3.465 V and -20 C.
     - serious
     - The CML loads and the followers' collectors hang from a rail about 0.5 V below
       vcc, so the followers see at most 1.7 V.
     - Planned: ``stress`` on ``tha_rx`` at every corner and at the crossings. Not built.
   * - C5
     - ``track`` held high across a sleep lets track in before the switch tails start,
       which repeats the waking-in-track overstress of the hold switches.
     - serious
     - The park lasts until the tails conduct (``en_late``) and one hold phase has
       run, and outranks ``track``.
     - Planned: ``stress`` on ``tha_rx`` with ``track`` held high through a wake, at
       every corner. Not built.
