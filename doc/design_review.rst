Design review
=============

The plan was reviewed twice before any circuit was designed, by reading and hand
calculation only. This table keeps every fault that held for the plan, with the change
it caused and the test that now covers it. The statuses come from the sign-off run made
before this commit, with the core extracted, except where a status names the first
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
     - ``track_ac`` at every corner on the extracted core: 8.99 GHz worst (ss), met. ``make optable``
       prints the pair's and the cascode's Vce and Vbc at tt, ss, ff and 105 C at
       3.135 V: the pair keeps 0.61 to 0.67 V at common mode.
   * - R2
     - A resistor level shift into the dummy's base lags 20 to 25 degrees at 1 GHz,
       and the dummy sits deeper than the follower in hold, so feedthrough reaches
       -47 dB.
     - serious
     - Each dummy base is driven by an npn13G2v follower from the opposite ``b``. The
       dummy has 9 units against the follower's 8, for its lower junction capacitance
       in hold, and both are split into matched instances.
     - ``hold_feedthrough`` at every corner, referred to the track-mode output, on
       the extracted core: -59.5 dB worst (ss), met; ``feedthrough_mismatch``: -54.9 dB
       worst of 5 samples, met.
   * - R3
     - An npn-driven ``vcf`` at vcc - 0.35 V forward-biases the follower's
       base-collector junction at the positive peak, and its load switches between
       phases.
     - serious
     - ``R_L`` and the followers' collectors both hang from ``vcf``, a 13 ohm rppd
       from vcc that carries a constant 15.8 mA.
     - ``make optable``: follower Vce 1.07 to 1.25 V and Vbc -0.29 to -0.36 V in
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
       from ``vdd_logic`` with ``clk`` at 100 MHz and ``wake`` low: 2.49 uA at ff, of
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
     - ``capture`` at every corner on the extracted core: -54.20 dBc worst (ff), met.
   * - R8
     - The split tails put their noise straight across the pair (0.7 to 0.9 mV), and
       the 10 % HBT area mismatch gives a 2 to 3 mV pedestal.
     - minor
     - Budgets corrected. ``noise`` lists the largest contributors, and ``pedestal``
       runs its mismatch samples.
     - ``noise``, now taken at the hold nodes: 518 uV worst (ff), missed. ``pedestal``:
       5.93 mV worst of 10 mismatch samples, missed (stretch rows).
   * - R9
     - The main batch is 80 to 110 CPU minutes, and control logic on transistors in
       every deck would multiply it.
     - minor
     - Only ``wake``, ``powerdown`` and ``stress`` include the control logic.
     - CI prints each bench's CPU time and each configuration's wall time. The logic's
       420 transistors make ``stress`` about four times and ``wake`` about twice as
       dear as before. The wake and stress decks now step at most 10 ps (wake settles at
       200 ns), and the core's configuration runs beside the whole circuit's. The last
       ``make signoff`` held 103 CPU minutes of ngspice analysis and took 23.5 minutes,
       the whole circuit on 7 cores and the core on one.
   * - R10
     - Rail-driven hv gates hold 3.465 V against a 3.3 V rating.
     - minor
     - Every rail-driven hv device is drawn at L = 0.6 um (NMOS) or 0.5 um (PMOS).
     - ``stress`` prints the largest hv |Vgs| or |Vgd| (``hv_gate_max``), and the row ``hv_gate``
       holds it to the 3.3 V maximum of the SG13G2 Process Specification (sections 2.4
       and 2.5): 3.54 V at ff and 3.38 V at tt, missed and pending. A reduced-swing
       enable drive was tried and not kept.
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
