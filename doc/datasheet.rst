Track-and-hold ``tha`` on IHP SG13G2
====================================

``tha`` is a differential track-and-hold for the sampling front end of an on-die
sub-sampling scope. It samples inputs up to a few GHz at 100 MS/s from one 3.3 V supply,
sleeps between captures with its tail currents cut, and gives a settled sample 50 ns after
it is woken. A small wake sequencer, ``tha_control``, runs in the 1.2 V logic domain
beside it.

Design
------

The sampler is a switched emitter follower on npn13G2 HBTs. A resistively degenerated
npn13G2 pair (3 mA a side, 2 x 164 ohm) with npn13G2v cascodes and 111 ohm loads drives
the base ``b`` of one emitter follower per side. The follower's emitter is the hold node
``h``, which carries a 1 pF cap_cmim hold capacitor. A current-switched pair below each
follower takes the sample clock. While ``clkp`` is high its 4.5 mA runs through the
follower and the hold capacitor tracks the input. While ``clkn`` is high the same current
is steered into the load resistor, which pulls ``b`` down by about 0.5 V and turns the
follower off, so the sample is taken on the falling edge of ``clkp``.

The off follower still couples the input onto the hold node through its base-emitter
capacitance. A dummy HBT on each hold node, driven from the opposite side and never
conducting, couples the opposite signal through a matched capacitance and cancels that
feedthrough. An hv PMOS source follower (0.5 mA) buffers each hold node, so the hold
capacitor sees no base current.

Every tail current is mirrored from a 100 uA reference at ``iref``. In power-down hv MOS
switches cut all of them, and a weak keeper holds the internal rails at levels chosen to
keep every HBT inside its breakdown limits. The track switch and the hold switch's
cascode are npn13G2v, rated 2.2 V. At a clock edge met with the hold node near the top
of a 1 Vppd overdrive, the hold node sits up to 1.66 V above the switch tail, and on
entering power-down the cascode's collector follows ``b`` to vcc within 2 ns while its
emitter lags.
On waking, the rails and the input stage start first, gated sinks pull each hold node
down to its working level, and the switch tails start about 20 ns later. The gain from
the input pins to the held output is about 0.6 at low input frequencies. It rises with
frequency, because the output buffer pulls each hold node after the hold edge, so
captures near 1 GHz and above read high.

The sampling core (followers, dummies, switch pairs and hold capacitors) is drawn from
the kit's own cells and is described in the layout document (Drawn sampling core). Every
whole-circuit result below simulates it from its extracted layout, with the other blocks
on their schematics.

.. image:: tha_core.png
   :width: 200

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Pin
     - Level
     - Function
   * - ``vcc``, ``vee``
     - 3.135 V to 3.465 V, 0 V
     - analog supply, ground and substrate
   * - ``vdd_logic``
     - 1.08 V to 1.32 V
     - supply of the level shifter's input side and of ``tha_control``
   * - ``inp``, ``inn``
     - 1.5 V common mode, 0.5 Vppd differential full scale
     - input, DC-coupled; stays at its 1.5 V common mode, within full scale, whenever
       vcc is up, in power-down too
   * - ``clkp``, ``clkn``
     - high vcc - 1.75 V, low vcc - 2.15 V
     - sample clock, 100 MHz, ``clkp`` high is track
   * - ``iref``
     - 100 uA into the pin
     - bias reference, pulled to vcc in power-down
   * - ``en``
     - 1.2 V CMOS, high is active
     - enable, normally driven by ``tha_control``
   * - ``outp``, ``outn``
     - about vcc - 0.4 V common mode
     - held output, for a load of 0.5 pF per pin

Operating conditions
--------------------

Every figure in this datasheet holds under these conditions, which are also those of the
testbenches.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - ``vcc``
     - 3.135 V to 3.465 V
   * - ``vdd_logic``
     - 1.08 V to 1.32 V
   * - Temperature
     - -20 C to 105 C
   * - Sample rate
     - 100 MS/s
   * - Clock edges
     - 30 ps 20-80 %, from 50 ohm
   * - Input source
     - 50 ohm per pin
   * - Output load
     - 0.5 pF per pin

Sign-off runs every row at three corners: tt (3.3 V, 27 C), ss (3.135 V, -20 C, slow
devices and passives) and ff (3.465 V, 105 C, fast devices and passives). The corner
crossings (slow and cold, fast and hot at low supply, cold at high supply, passives
against devices, input common mode at 1.45 V and 1.55 V, and a wake whose switch tails
start in the hold phase of the running clock) run outside sign-off with
``make crossings`` and are recorded in ``runs/crossings.txt``.

Sampling
--------

The sample is held from the fall of ``clkp`` until its next rise. Every testbench reads
the held differential output 0.5 ns before that rise, and the figures below hold there.
There is no trim, so the pedestal stays in the output.

Power-down and wake-up
----------------------

``en`` low is power-down. Every tail current is off, the supply current stays within its
5 uA limit, and ``outp`` and ``outn`` are not valid. After a wake and a run the current
falls within 5 uA some 40 to 80 ns after ``en`` falls, and the ``sleep`` bench holds it to
its limit 1.5 to 2 us later. The clock pins may then sit anywhere from
vcc - 2.3 V to vcc - 1.5 V. From the rise of ``en`` on, the clock must run, or be parked
in hold (``clkn`` high). A clock parked in track through a wake overstresses the hold
switches (design failures document, Hold switches over 1.6 V when waking in track).

Hold ``en`` low while vcc ramps, and drive the input from a source on vcc, so that it
comes up with vcc. With ``en`` high during the ramp, or with the input driven before vcc,
HBTs pass their ratings. The input stays at its 1.5 V common mode, within full scale,
whenever vcc is up, in power-down too. Lower ``en`` before ``vdd_logic`` is removed. If
``vdd_logic`` is absent while ``en`` is low, the level shifter holds the block in
power-down. Losing it while ``en`` is high takes the input pair's npn tails past their
Vce rating (design failures document, HBTs over their ratings at power-up, asleep and
on losing vdd_logic).

The first sample taken 50 ns or later after ``en`` rises is within 2.5 mV of its settled
value. ``tha_control`` turns this into a ``ready`` flag.

.. list-table:: ``tha_control`` ports
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - 1.2 V clock, 100 MHz in every testbench. It may stop while asleep
   * - ``rst_n``
     - in
     - asynchronous reset, low puts the block to sleep
   * - ``wake``
     - in
     - asynchronous request, high wakes the track-and-hold
   * - ``wake_cycles[4:0]``
     - in
     - rises of ``clk`` counted after synchronisation, 0 to 31
   * - ``en``
     - out
     - ``wake`` and ``rst_n``, to the ``en`` pin of ``tha``
   * - ``ready``
     - out
     - high once the samples are valid

``en`` is the AND of ``wake`` and ``rst_n``, so the analog blocks start without a
clock. While ``en`` is low the kit's clock gate stops ``clk`` inside the block, so no flop
toggles in sleep. When ``wake`` rises, the gated clock starts, two flops synchronise the
request and a counter loads ``wake_cycles`` and counts down. ``ready`` rises with the
rise of ``clk`` numbered ``wake_cycles`` + 3 after ``wake``. Two rises fill the
synchroniser, ``wake_cycles`` rises count down and one more registers ``ready``.
``wake_cycles`` is read on the first two of these rises and must be stable there.

With ``wake_cycles`` = 5 at 100 MHz, ``ready`` rises on the eighth rise, 70 to 80 ns after
``wake`` depending on where ``wake`` falls in the clock period, plus the gates' own delay.
That is well after the 50 ns the analog blocks need. The wake testbench raises ``wake``
3 ns before a rise of ``clk``, which gives about 73 ns.

When ``wake`` or ``rst_n`` falls, ``en`` and ``ready`` fall at once and every flop clears
asynchronously. A second wake therefore waits the full count again, even after a sleep
shorter than a clock period.

Performance
-----------

The curves below are drawn by ``doc/datasheet_plots.py`` from the run folder of
|tha_run|. Every one comes from the whole circuit with the extracted core and the other
blocks on their schematics, at the typical corner unless a curve says otherwise.

.. figure:: track_response.png

   Track-mode response from the input pins to the hold capacitors at the three corners,
   and to the outputs at tt (``track_ac`` bench of |tha_run|, extracted core). The
   output buffer with its 0.5 pF load rolls off near 1 GHz. The sampler's bandwidth is
   set at the hold nodes, and the buffer only has to settle to each held value.

.. figure:: held_spectrum.png

   Spectrum of the 32 held samples of a 1.015625 GHz, 0.5 Vppd input at 100 MS/s, at tt
   (``capture`` bench of |tha_run|, extracted core). The input folds onto 15.625 MHz,
   and every harmonic onto its own bin. ngspice adds no device noise in a transient, so
   the bins between the harmonics show only numerical residue.

.. figure:: wake_transient.png

   Wake-up with a 200 mV differential DC input at tt (``wake`` bench of |tha_run|,
   extracted core). The lower panel is each held sample's distance from the settled
   value against the 2.5 mV limit, and the dotted line marks 50 ns after the release,
   the rise of ``wake`` at ``tha_control``, which runs on the kit's standard cells. The
   third panel shows ``wake`` and ``ready``.

.. figure:: thd_frequency.png

   THD and SFDR against input frequency from the error-and-noise model fitted at tt
   (``make spectra``, records of 4096 samples at 100 MS/s, no jitter), with the
   transistor captures of |tha_run| as points (extracted core). Past 1.25 GHz the input
   slope leaves the range that the slew term was fitted over, so the dotted part is an
   extrapolation.

Error-and-noise model
---------------------

The model in ``model/`` predicts each held sample from the input. The input passes the
track-mode response and the hold edge's own response at its frequency, is read at the
aperture instant (58 ps after the clock's hold edge at tt), and then goes through the
static transfer of the buffer and follower and a slew term, odd in the held value and
the input's slope together, as the matched sides leave no even order. Pedestal (a polynomial in the held value), droop over the 4.5 ns hold,
hold-mode feedthrough of the input's change since the hold edge, aperture jitter (the
slope times a normal timing error) and noise are added on top. The noise is the
estimate of the ``noise`` bench (track-mode ``.noise`` at the hold nodes, integrated until
it has settled and so holding kT/C, and the output buffer in hold, also integrated until it
has settled), because ngspice has no periodic noise analysis.

The model bench fits every parameter from whole-circuit runs at the corner (a DC sweep
and an AC run in track, one transient with four tones between 0.11 and 1.44 GHz that
ends in a long hold, and the noise deck), then runs the transistor capture at
1.015625 GHz and compares the two THD figures. The fitted parameters of the last
``make spectra`` are in ``runs/model_parameters.json`` and its records in
``runs/spectra.txt``. With clock jitter the records follow the jitter-limited SNR,
-20 log10(2 pi f sigma), within 0.5 dB wherever jitter dominates.

Results
-------

The table is written by ``doc/results.py`` from signoff's own tables of the runs named
below. Typical is the value at tt, or the range over the samples or conditions run at tt.
Worst and Corner are signoff's. The status is copied from signoff's table, except that
its words "on the schematic" are replaced with what the run simulated.

.. include:: results.rst

What is not met
---------------

These items are open and stand in the pending list of the sign-off configuration. Their
figures are in the results table and in the crossings record (``runs/crossings.txt``).

- hv MOS gate voltage (``hv_gate``, a row of the project's own). Every hv gate that is
  driven from rail to rail sees the whole supply, which exceeds the 3.3 V maximum of the
  SG13G2 Process Specification (sections 2.4 and 2.5) at tt and ff, and the stress bench
  takes the gate voltage to the drain as well as to the source. Three attempts at reduced
  gate rails were made, the third with a second hv device in series in every switch that
  blocks the supply. It met the row at ff, but no deck found its operating point at tt
  and ss, so none was kept (design failures document, hv MOS gates over the process
  rating). The row is marked out of reach on those three records, keeps its 3.3 V limit
  and is printed unmet with its best figure. The kit characterises its own IO cells, which
  drive the same hv devices from rail to rail, with their 3.3 V supply at up to 3.6 V.

One stretch row is missed. It is printed and gates nothing:

- Output noise misses 400 uV at every corner. ngspice has no periodic noise analysis, so
  the figure is an estimate: the track-mode ``.noise`` at the hold nodes integrated to
  200 GHz, where it has settled and already holds kT/C, plus the output buffer's own noise
  in hold integrated to 2 THz, where that has settled. The specification's recipe (20 GHz
  plus kT/C) misses too. The split input tails dominate it.
