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

All figures below come from `signoff run signoff/tha.toml` on 2026-12-20 (the run made before this commit: SIGNOFF OPEN, 97 CPU minutes in 12.7 minutes on 8 cores), on the schematic of every block (no layout is drawn yet), at the corners of the specification: tt (3.3 V, 27 C), ss (3.135 V, -20 C, slow models) and ff (3.465 V, 105 C, fast models). Mismatch rows use fixed-seed samples at tt.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| THD at 1.015625 GHz, 0.5 Vppd, 32 samples at 100 MS/s | at most -50 dBc | -53.99 dBc | ff | met, schematic |
| THD, 5 mismatch samples | at most -50 dBc | -53.08 dBc | tt, sample 4 | met, schematic |
| Track-mode bandwidth, input pins to hold capacitors | at least 3 GHz | 9.45 GHz | ss | met, schematic |
| Hold-mode feedthrough at 1 GHz | at most -50 dB | -68.7 dB | ss | met, schematic |
| Feedthrough, 5 mismatch samples | at most -50 dB | -61.7 dB | tt, sample 3 | met, schematic |
| Wake-up error, first sample 50 ns after release | at most 2.5 mV | 0.016 mV | ff | met, schematic |
| Power-down current | at most 5 uA | 0.67 uA | ff | met, schematic |
| Active power | at most 80 mW | 61.6 mW | tt | met, schematic |
| SINAD at 15.625 MHz (function, tt) | at least 44 dB | 59.0 dB | tt | met, schematic |
| SINAD at 15.625 MHz (function, every corner) | at least 44 dB | 57.1 dB | ff | met, schematic |
| Track-mode peaking to 20 GHz | at most 1 dB | 0.21 dB | tt | met, schematic |
| HBT safe-operating-area warnings | 0 | 2 | every corner | missed, schematic (pending) |
| Model against transistors, THD | at most 3 dB | not built | | pending |
| Control logic bench, reset test, route, slack | | not built | | pending |
| Output noise (stretch, an estimate) | at most 400 uV | 281 uV | ff | met, schematic |
| Pedestal, 10 mismatch samples (stretch) | at most 3 mV | 8.58 mV | tt, sample 6 | missed, schematic |

The THD, bandwidth and feedthrough rows are set by the specification on the extracted core. The core was drawn after this run, so the table shows them on the schematic only. Since then every whole-circuit bench simulates the extracted core, and its first figures are in the layout document (Drawn sampling core, Results). The noise figure is an estimate from track-mode `.noise` integrated to 20 GHz plus kT/C, because ngspice has no periodic noise analysis.

## Using it

Two commands do everything, including the set-up of the Python packages that the project imports (`requirements.txt`, installed by a make prerequisite):

| Command | What it does |
|---|---|
| `make capture` | runs the whole circuit at tt on the capture bench and prints THD, SINAD and power, at 15.625 MHz and at 1.015625 GHz (with the mismatch samples of the 1 GHz row) |
| `make check` | runs the unit tests (pytest), then `signoff run` on every configuration in `signoff/`, and prints the ngspice CPU time of each bench |
| `make layout` | draws the sampling core from the kit's PCells in Magic and writes `build/layout/tha_core.gds`; `make check` runs it first |
| `make picture` | redraws the picture of the drawn core in `doc/` |
| `make optable` | operating-point table of every HBT at tt, ss, ff and at 105 C with 3.135 V, recorded in `runs/optable.txt` (outside CI) |

The project needs the sign-off tool `signoff`, ngspice 45, Magic, KLayout (with its Python module under `$PYTHON_EXE`) and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row not met yet and every part not built yet.

## Pins

| Pin | Level | Function |
|---|---|---|
| vcc, vee | 3.135 V to 3.465 V, 0 V | analog supply, ground and substrate |
| vdd_logic | 1.08 V to 1.32 V | supply of the level shifter's input side |
| inp, inn | 1.5 V common mode, 0.5 Vppd differential full scale | input, DC-coupled |
| clkp, clkn | high vcc - 1.75 V, low vcc - 2.15 V | sample clock, 100 MHz, `clkp` high is track |
| iref | 100 uA into the pin | bias reference, pulled to vcc in power-down |
| en | 1.2 V CMOS, high is active | enable |
| outp, outn | about vcc - 0.4 V common mode | held output, 0.5 pF load per pin |

The gain from the input pins to the held output is about 0.6. The held differential output is valid 0.5 ns before the next track edge.

## Blocks

| Cell | File | Contents |
|---|---|---|
| `tha_input_buffer` | `spice/tha_input_buffer.spice` | npn13G2 pair (Nx = 4, 3 mA a side), 2 x 164 ohm degeneration, npn13G2v cascodes biased from a replica on the degeneration midpoint, 111 ohm loads from `vcf`, npn13G2v followers that drive the dummies |
| `tha_core` | `spice/tha_core.spice` | per side: follower (2 x Nx = 4), dummy (3 x Nx = 3), track and hold switches with the hold switch's cascode, 1 pF cap_cmim in two units |
| `tha_output_buffer` | `spice/tha_output_buffer.spice` | hv PMOS source followers with their n-wells on their sources, 1 mA hv PMOS current sources |
| `tha_bias` | `spice/tha_bias.spice` | cascoded NMOS mirror from `iref`, npn tails for the input pair, hv NMOS tails elsewhere, `vcf`, `vhc` and `vcasn`, power-down switches, the power-down keeper, and the delayed enable that starts the switch tails about 20 ns after the rest |
| `tha_level_shifter` | `spice/tha_level_shifter.spice` | 1.2 V to 3.3 V level shifter that falls to power-down when `vdd_logic` is lost |
| `tha` | `spice/tha.spice` | top cell with estimated wire loads |

The control logic (`tha_control`) and the error-and-noise model are not built yet. Until then the benches drive `en` through the level shifter from a 1.2 V source.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf cell a file, and the top cell |
| `layout/` | the scripts that draw the sampling core |
| `benches/` | ngspice decks, one per bench, plus the operating-point bench outside sign-off |
| `measure/` | the measurement code that turns each bench's waveforms into its figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, with their small inputs in `tests/cases/` |
| `doc/` | the design review table, the design failures met so far, and the drawn core with its picture |
| `runs/` | recorded results of runs outside CI |
