# Track-and-hold on IHP SG13G2

A differential track-and-hold, delivered as hard IP on IHP SG13G2, for the sampling front end of an on-die sub-sampling scope that captures supply noise and link waveforms. It is a switched emitter follower on npn13G2 HBTs. A resistively degenerated HBT pair with resistor loads drives one follower per side, whose emitter is the hold node. A current-switched pair, clocked from the sample clock, steers 4.5 mA either through the follower (track) or into the load resistor (hold), which pulls the follower's base 0.5 V down and turns it off. A cross-coupled dummy HBT on each hold node, driven from the opposite side, cancels the hold-mode feedthrough of the off follower. An hv PMOS source follower buffers each hold node, so the hold capacitor sees no base current. Every tail current is mirrored from a reference current, and hv MOS switches cut all of them in power-down, with a wake-up sequence that keeps every HBT inside its breakdown limits.

```
            vcc ──┬──────────────┬──────────────────┬────────────────
                  │ R_L 111 ohm  │ vcf (13 ohm)     │
 inp ──┐    ┌─────┴──────┐ b,d ┌┴─────────────┐ h  ┌───────────────┐
 inn ──┴───►│ input      ├────►│ core          ├───►│ output buffer ├──► outp, outn
            │ buffer     │     │ Qf Qd Qt Qh   │    │ hv PMOS SF    │
            └─────┬──────┘     │ Qhc, C_H 1 pF │    └───────┬───────┘
 clkp, clkn ──────┼───────────►└──────┬────────┘            │
 iref ──────►┌────┴─────────────────────┴─────────────────────┴────┐
 en ────────►│ level shifter ─► bias: mirrors, rails, power-down,  │
             │                  keeper, wake sequencing            │
             └─────────────────────────────────────────────────────┘
```

## Results

The table below is written by `make datasheet` from the last `signoff run signoff/tha.toml` and `signoff run signoff/tha_core.toml`, and names the runs that made it. Every whole-circuit bench simulates the drawn core from its extracted netlist and the other blocks on their schematics, at the corners of the specification: tt (3.3 V, 27 C), ss (3.135 V, -20 C, slow models) and ff (3.465 V, 105 C, fast models). Mismatch rows use fixed-seed samples at tt. signoff's own table calls every row of a configuration of kind `models` "on the schematic", but the cells of each run hold `tha_core` as extracted by Magic, which is what the Source and Status columns say.

<!-- results table: written by doc/results.py, not by hand -->

`signoff run signoff/tha.toml` of 2026-12-22 06:07 UTC (run folder `build/signoff/tha`) ended with SIGNOFF OPEN. When this table was written, the tree that holds the run was at commit aef5ff3a46bf (clean), and every input of the run was unchanged there.

`signoff run signoff/tha_core.toml` of 2026-12-22 05:55 UTC (run folder `build/signoff/tha_core`) ended with SIGNOFF PASS. When this table was written, the tree that holds the run was at commit aef5ff3a46bf (clean), and every input of the run was unchanged there.

| Row | Limit | Typical (tt) | Worst | Corner | Source | Status |
|---|---|---|---|---|---|---|
| THD, 32 coherent samples at 100 MS/s, 1.015625 GHz, 0.5 Vppd, extracted core (`thd`) | at most -50 dBc | -67.621 | -59.763 | ff | extracted core | met on the extracted core |
| THD as above, fixed-seed mismatch samples (`thd_mismatch`) | at most -50 dBc | -68.753 to -64.587 | -64.587 | tt, sample 3 | extracted core | met on the extracted core |
| Track-mode -3 dB bandwidth, input pins to hold capacitors, extracted core (`bandwidth`) | at least 3 GHz | 8.6618 | 7.7552 | ss | extracted core | met on the extracted core |
| Hold-mode feedthrough at 1 GHz, extracted core (`feedthrough`) | at most -50 dB | -60.578 | -60.241 | ss | extracted core | met on the extracted core |
| Hold-mode feedthrough as above, fixed-seed mismatch samples (`feedthrough_mismatch`) | at most -50 dB | -62.535 to -52.563 | -52.563 | tt, sample 1 | extracted core | met on the extracted core |
| First sample 50 ns or later after power-down release, 200 mV differential DC input, error from settled value (`wakeup`) | at most 2.5 mV | 0.0010791 | 0.033695 | ff | extracted core, logic on kit cells | met on the extracted core |
| Power-down current from every supply and the reference pin (the fast corner is 3.465 V and 105 C) (`powerdown_current`) | at most 5 uA | 1.222 | 2.864 | ff | extracted core, logic on kit cells | met on the extracted core |
| Active power, clock running at 100 MS/s (`active_power`) | at most 80 mW | 58.734 | 58.734 | tt | extracted core | met on the extracted core |
| Whole circuit samples a 15.625 MHz, 0.5 Vppd sine: SINAD of 32 held output samples, typical corner (`function_tt`) | at least 44 dB | 70.962 | 70.962 | tt | extracted core | met on the extracted core |
| Whole circuit samples a 15.625 MHz, 0.5 Vppd sine: SINAD of 32 held output samples (`function`) | at least 44 dB | 70.962 | 66.706 | ff | extracted core | met on the extracted core |
| Track-mode response peaking, input pins to hold capacitors and to outputs, to 20 GHz (`stability`) | at most 1 dB | 0.21424 | 0.21424 | tt | extracted core | met on the extracted core |
| HBT safe-operating-area warnings (Vce, Vbe, Vbc over the kit's limits) through power-down, wake-up and a 1 Vppd 1 GHz overdrive (`hbt_breakdown`) | at most 0 | 0 | 0 | tt | extracted core, logic on kit cells | met on the extracted core |
| Error-and-noise model against the transistors: THD at 1.015625 GHz (`model_agreement`) | at most 3 dB | 0.94376 | 0.94376 | tt | model against transistors | met against the transistors |
| Control logic: failures of the self-checking bench (`logic_bench`) | at most 0 | 0 | 0 | tt | RTL and gates, Icarus | met |
| Control logic: outputs that are unknown after reset, in Icarus (`logic_reset`) | at most 0 | 0 | 0 | tt | RTL and gates, Icarus | met |
| Control logic: violations after routing in the stock OpenROAD flow (`logic_route`) | at most 0 | 0 | 0 | tt | OpenROAD flow | met |
| Control logic: worst setup or hold slack at the slow Liberty corner, 5% derate (`logic_slack_slow`) | at least 0 ns | 0.4171 | 0.4171 | tt | OpenROAD flow | met |
| Control logic: worst setup or hold slack at the fast Liberty corner, 5% derate (`logic_slack_fast`) | at least 0 ns | 0.1439 | 0.1439 | tt | OpenROAD flow | met |
| Held-sample output noise, an estimate: track-mode .noise at the hold nodes integrated until it has settled, which holds kT/C, plus the output buffer in hold; the recipe of track-mode noise to 20 GHz plus kT/C is printed beside it (`noise`) | at most 400 uV | 483.1 | 518.27 | ff | extracted core | missed on the extracted core (stretch) |
| Untrimmed differential pedestal (`pedestal`) | at most 3 mV | 0.32419 to 2.3584 | 2.3584 | tt, sample 4 | extracted core | met on the extracted core (stretch) |
| HBT safe-operating-area warnings while vcc ramps from 0 V in 10 ns or 10 us with en low and the input at its common mode from a driver on vcc, with and without vdd_logic (`startup_soa`) | at most 0 | 0 | 0 | tt, logic=0, tramp=10n | extracted core | met on the extracted core |
| Power-down current from every supply and the reference pin, 1 to 2 us after the vcc ramp, en low (`startup_current`) | at most 5 uA | 0.2349 to 0.50031 | 1.097 | ff, logic=1, tramp=10n | extracted core | met on the extracted core |
| Smallest voltage from vcc to the higher output over the 1.015625 GHz capture, left to the output current sources (knee near 0.2 V) (`output_headroom`) | at least 0.4 V | 0.49312 | 0.47966 | ss | extracted core | met on the extracted core |
| Power-down current from every supply and the reference pin, 1.5 to 2 us after a wake, a run and a return to power-down (`sleep_current`) | at most 5 uA | 1.3047 | 2.8159 | ff | extracted core, logic on kit cells | met on the extracted core |
| HBT safe-operating-area warnings through a wake, a run and a return to power-down with the sample clock parked in hold (`sleep_soa`) | at most 0 | 0 | 0 | tt | extracted core, logic on kit cells | met on the extracted core |
| Largest gate-source or gate-drain voltage of any hv MOS device through power-down, wake-up and overdrive, against the 3.3 V maximum of the SG13G2 Process Specification (sections 2.4 and 2.5) (`hv_gate`) | at most 3.3 V | 3.3806 | 3.5405 | ff | extracted core, logic on kit cells | missed on the extracted core, out of reach after three attempts, pending |
| Error-and-noise model's THD at 1.015625 GHz, 0.5 Vppd, 32 coherent samples at 100 MS/s, fitted at the corner (`model_thd`) | at most -50 dBc | -68.565 | -68.565 | tt | model against transistors | met against the transistors |
| Time from the rise of wake to the rise of ready, wake_cycles = 5, logic clock at 100 MHz: ready must not come before the wake-up row's 50 ns (`wake_ready`) | at least 50 ns | 73.344 | 73.242 | ff | extracted core, logic on kit cells | met on the extracted core |
| Hold-mode feedthrough at 1 GHz, 0.5 Vppd input, with the core drawn and extracted and the other blocks on their schematics (`core_feedthrough`) | at most -50 dB | -60.578 | -60.241 | ss | extracted core | met |

Sources: _extracted core_ is the whole circuit with `tha_core` simulated from its extracted layout and every other block from its schematic, _logic on kit cells_ adds `tha_control` as the kit's standard cells on transistors, and _RTL and gates, Icarus_ is the wake sequencer's testbench and reset test.

<!-- end of the results table -->

The core configuration also passed the kit's DRC with no error and LVS with a match, and its planted layout fault was caught. The drawn core is described in the layout document (Drawn sampling core). The rows `startup_soa`, `startup_current`, `sleep_current`, `sleep_soa`, `output_headroom`, `hv_gate`, `model_thd` and `wake_ready` are the project's own, beyond the specification.

No HBT passes its limits at tt, ss or ff. The hold-switch cascodes `Qhc` are npn13G2v, rated 2.2 V, because on entering power-down their collectors follow `b` to vcc within 2 ns while their emitters lag, which took the npn13G2 that stood there before past 1.6 V (design failures, Hold cascodes over 1.6 V on npn13G2). The track switches `Qt` are npn13G2v too, because at a clock edge met with a hold node near the top of a 1 Vppd overdrive the hold node sits up to 1.66 V above the switch tail (design failures, Track switch over 1.6 V in an overdrive near 1 GHz). The stress bench therefore runs its overdrive at 1.01875 GHz for 16 clock periods, so that the clock edges meet the input at 16 phases 22.5 degrees apart, and fails unless they do. The gate-voltage row misses because every hv gate that the level shifter and the bias logic drive from rail to rail sees the whole supply, and the stress bench takes the gate voltage to the drain as well as to the source. Three attempts at reduced gate rails are recorded, the third with a second hv device in series in every switch that blocks the supply, and none kept an operating point in every deck (design failures, hv MOS gates over the process rating). The row is therefore marked out of reach with those three records and stays printed as unmet, against its 3.3 V limit, with its best figure of 3.54 V at ff. For comparison, the kit's own IO cells use the same hv devices with their gates driven rail to rail, and the kit characterises them with their 3.3 V supply at 3.0, 3.3 and 3.6 V (the slow, typical and fast corners of its IO Liberty).

The wake sequencer `tha_control` runs on the kit's standard cells from `vdd_logic` in the wake, powerdown and stress decks, with its own 100 MHz clock running throughout, so the power-down current includes what the gated logic still draws (most of it is the clock gate's own clock input). Its testbench and reset test run in Icarus on the RTL and on the gates from Yosys. It also goes through the stock OpenROAD flow at 100 MHz on `clk`. The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, and after routing each corner is timed on its own from the routed layout with its extracted parasitics and a 5 % derate, early and late. `wake` and `rst_n` are asynchronous and `wake_cycles` is quasi-static, so they are held to a one-period maximum delay without a hold check, and `en` gets 2 ns from them. The constraints file gives the reasons.

The error-and-noise model (`model/`) is fitted at tt from whole-circuit runs that the model bench makes itself, and its THD at 1.015625 GHz is held against the transistor capture made in the same run folder. `make spectra` runs it for long records and writes `runs/spectra.txt`, which the datasheet plots.

Four faults are planted, each a patch applied to a copy: the base line strapped over the hold node in the layout (core configuration, feedthrough), dummy drive followers that are not crossed (feedthrough), switch tails drawn with 25 mirror units instead of 45 (the model's THD), and a synchroniser cleared by reset alone (the logic bench). signoff caught each one in the run above.

The noise figure is an estimate, because ngspice has no periodic noise analysis. It is the track-mode `.noise` at the hold nodes, integrated to 200 GHz and scaled to the output, plus the output buffer's own noise in hold, integrated to 2 THz. The held sample keeps the track-mode noise of the instant it was taken, so the integral must reach past the follower's emitter pole near 27 GHz, and the bench prints it at 100 GHz as well to show that it has settled. That sum already holds the follower's kT/C on the hold capacitance, so kT/C is not added again. The buffer's noise in hold falls much more slowly, because the gate, junction and well resistances of its hv PMOS devices reach the outputs through their own capacitances, so its sweep goes on to 2 THz and the bench prints it at 1 THz as well. The specification's recipe, track-mode noise to 20 GHz plus kT/C, with the buffer's noise in hold also taken to 20 GHz, is printed beside it as `noise_20ghz_ktc_uv`. Feedthrough is referred to the track-mode output at the same frequency, so the buffer's roll-off at 1 GHz does not flatter it.

The corner crossings (slow and cold, fast and hot at low supply, cold at high supply with both domains high, passives against transistors, input common mode at 1.45 V and 1.55 V, the worst THD mismatch seed at ff, and `en_late` rising in the hold phase of the running clock at ff with 3.135 V and at ss with the clock 4 ns later) are run by `make crossings` outside CI and recorded in `runs/crossings.txt`. The record was last made on commit b8b786f, which holds the present circuits and the decks that it runs. Every run in it has figures and meets its rows. The SOA count is 0 in every stress run, with the overdrive at 16 phases of the clock edges, also at the two crossings where the track switch `Qt_p` used to pass 1.6 V on entering power-down and at ff with the wcs passives, whose second wake, with the clock parked in hold, had stopped ngspice at larger steps. In both cases built for it, `en_late` rose 7.3 to 7.4 ns after a track edge, in the hold phase, with no SOA event (design failures, Track switch over 1.6 V on entering power-down at two crossings). The worst THD there is -57.56 dBc, the third mismatch sample at ff.

The `sleep` bench wakes the block, runs it, returns it to power-down with the sample clock parked in hold and the logic clock running, and measures every supply 1.5 to 2 us later. It also prints how long the current takes to fall within 5 uA after `en` falls, and counts the SOA events of the whole cycle (row `sleep_soa`). The bench fails unless the block really ran while awake: both clock pins must sit within 50 mV of their levels, the held output must follow the input with a gain of 0.45 to 0.8, and vcc must draw 14 to 22 mA while `ready` is high. The stress bench likewise fails unless every wake raises `en_late`, and prints the clock phase in which it rose.

## Using it

Two commands do everything, including the set-up of the Python packages that the project imports (`requirements.txt`). A make prerequisite installs them into a virtual environment in `build/venv`, made from the `python3` found on the PATH, and every command that make starts finds that environment's `python3` first on its PATH:

| Command | What it does |
|---|---|
| `make capture` | runs the whole circuit at tt on the capture bench and prints THD, SINAD and power, at 15.625 MHz and at 1.015625 GHz (with the mismatch samples of the 1 GHz row) |
| `make check` | runs the unit tests (pytest), then `signoff run` on every configuration in `signoff/`, and prints the ngspice CPU time of each bench |
| `make layout` | draws the sampling core from the kit's PCells in Magic and writes `build/layout/tha_core.gds`; `make check` runs it first |
| `make picture` | redraws the picture of the drawn core in `doc/` |
| `make crossings` | runs the short benches at the crossings of the specification's ranges, on the extracted core, and records them in `runs/crossings.txt` (outside CI) |
| `make optable` | operating-point table of every HBT at tt, ss, ff and at 105 C with 3.135 V, recorded in `runs/optable.txt` (outside CI) |
| `make logic` | runs the wake sequencer's testbench and reset test in Icarus, on the RTL and on its gates |
| `make spectra` | runs the model bench at tt, then the fitted model for records of 4096 samples from 0.1 to 4 GHz with clock jitter from 0 to 1 ps, recorded in `runs/spectra.txt` and `runs/model_parameters.json` (outside CI) |
| `make flow` | runs `tha_control` through the stock OpenROAD flow under `build/flow` and prints the route violations and the worst slack at each Liberty corner |
| `make logic-netlist` | maps `tha_control` onto the kit's standard cells with Yosys and writes the SPICE netlist that the wake, powerdown and stress decks include; `make check` runs it first |
| `make datasheet` | redraws the datasheet's plots and rewrites its results table and the one above from the last `signoff run` in `build/signoff/` (run `make check` first) |

The project needs the sign-off tool `signoff`, ngspice 45, Magic, KLayout (with its Python module under `$PYTHON_EXE`), Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row not met yet and every part not built yet.

## Pins

| Pin | Level | Function |
|---|---|---|
| vcc, vee | 3.135 V to 3.465 V, 0 V | analog supply, ground and substrate |
| vdd_logic | 1.08 V to 1.32 V | supply of the level shifter's input side and of `tha_control` |
| inp, inn | 1.5 V common mode, 0.5 Vppd differential full scale | input, DC-coupled; stays at its 1.5 V common mode, within full scale, whenever vcc is up, in power-down too |
| clkp, clkn | high vcc - 1.75 V, low vcc - 2.15 V; in power-down each anywhere from vcc - 2.3 V to vcc - 1.5 V | sample clock, 100 MHz, `clkp` high is track; from the rise of `en` it must run or be parked in hold (`clkn` high) |
| iref | 100 uA into the pin | bias reference, pulled to vcc in power-down |
| en | 1.2 V CMOS, high is active | enable, from `tha_control` |
| outp, outn | about vcc - 0.4 V common mode | held output, 0.5 pF load per pin |

Hold en low while vcc ramps, and drive the input from a source on vcc, so that it comes up with vcc. With en high during the ramp, or with the input driven before vcc, HBTs pass their ratings. Lower en before `vdd_logic` is removed. If `vdd_logic` is absent while en is low, the level shifter holds the block in power-down. Losing it while en is high takes the input pair's npn tails past their Vce rating.

The gain from the input pins to the held output is about 0.6 at low input frequencies. It rises with frequency, because the output buffer pulls each hold node after the hold edge, so captures near 1 GHz and above read high. The held differential output is valid 0.5 ns before the next track edge.

## Blocks

| Cell | File | Contents |
|---|---|---|
| `tha_input_buffer` | `spice/tha_input_buffer.spice` | npn13G2 pair (Nx = 4, 3 mA a side), 2 x 164 ohm degeneration, npn13G2v cascodes biased from a replica on the degeneration midpoint, 111 ohm loads from `vcf`, npn13G2v followers that drive the dummies |
| `tha_core` | `spice/tha_core.spice` | per side: follower (2 x Nx = 4), dummy (3 x Nx = 3), npn13G2v track switch (Nx = 4, le = 4 um), hold switch with its npn13G2v cascode, 1 pF cap_cmim in two units; drawn in Magic by `layout/tha_core.tcl` and simulated from its extraction |
| `tha_output_buffer` | `spice/tha_output_buffer.spice` | hv PMOS source followers (400 um) with their n-wells on their sources, 0.5 mA hv PMOS current sources, and a long PMOS diode on each output that holds it in power-down |
| `tha_bias` | `spice/tha_bias.spice` | cascoded NMOS mirror from `iref`, npn tails for the input pair, hv NMOS tails elsewhere, `vcf`, `vhc` and `vcasn`, power-down switches, the power-down keeper that holds `vcasn`, `vhc`, the tail nodes and the hold nodes, the `vcf` preload over a wake, and the delayed enable that starts the switch tails about 20 ns after the rest and stops them with the rest |
| `tha_level_shifter` | `spice/tha_level_shifter.spice` | 1.2 V to 3.3 V level shifter that holds the block in power-down while `vdd_logic` is absent with `en` low |
| `tha` | `spice/tha.spice` | top cell with estimated wire loads |
| `tha_control` | `rtl/tha_control.sv` | wake sequencer in the 1.2 V domain: `en` from `wake` and `rst_n`, the kit's clock gate, a two-flop synchroniser and a counter loaded from `wake_cycles` that raises `ready`; synthesised onto the kit's standard cells, it runs as transistors in the wake, powerdown and stress decks |

The datasheet (`doc/datasheet.rst`) gives the wake sequence and its timing. The capture, track_ac, hold_feedthrough, noise and pedestal decks drive `en` at its pin from a 1.2 V source, because the logic on transistors would multiply their run time.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf cell a file, and the top cell |
| `rtl/` | the wake sequencer in SystemVerilog, its synthesis script and the writer of its SPICE netlist |
| `flow/` | the script and settings that run `tha_control` through the stock OpenROAD flow |
| `layout/` | the scripts that draw the sampling core |
| `benches/` | ngspice decks, one per bench, the operating-point and tail benches outside sign-off, and the Icarus testbenches of the wake sequencer under `benches/logic/` |
| `measure/` | the measurement code that turns each bench's waveforms into its figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, with their small inputs in `tests/cases/` |
| `doc/` | the datasheet with its plots and results table, the design review table, the design failures met so far, and the drawn core with its picture |
| `runs/` | recorded results of runs outside CI |
