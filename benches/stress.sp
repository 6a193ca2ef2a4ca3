* stress: power-down, wake in track and in hold, then a 1 Vppd overdrive near 1 GHz
.include ../spice/tha.spice
.include ../build/logic/tha_control.spice

.param vcm=1.5 clock_delay=0

* supplies: power-down until 30 ns (wake in track), again 70 to 107 ns (wake in hold)
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vdd_logic}

* wake sequencer on the kit's cells from vdd_logic, its own 100 MHz clock running
* throughout, reset released, wake_cycles = 5
Vclk_logic ck_logic 0 pulse(0 {vdd_logic} 2.5n 50p 50p 4.95n 10n)
Rclk_logic ck_logic clk 50
Vwake wake_src 0 pwl(0 0 30n 0 30.05n {vdd_logic} 70n {vdd_logic} 70.05n 0 107n 0 107.05n {vdd_logic})
Rwake wake_src wake 50
xctl clk vlogic wake vlogic 0 vlogic 0 0 en ready vlogic 0 tha_control

* reference: kit hv PMOS source from its own supply, so its share is counted
Vrefsup refsup 0 {vdd}
Vrefgate refbias 0 {vdd}
Iref_set refg 0 100u
XMref_diode refg refg refbias refbias sg13_hv_pmos w=10u l=2u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMref iref refg refsup refsup sg13_hv_pmos w=10u l=2u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u

* input: 200 mV differential DC, then from 150 ns a 1 Vppd sine for 16 clock periods
* At 10 3/16 input cycles a clock period the edges meet the input at 16 phases 22.5 degrees
* apart, so some sample is held within 11.25 degrees of each peak. A whole number of cycles,
* as at 1 GHz, meets every edge at the same phase.
.param fover=1.01875e9
Vdc_p dc_p 0 pwl(0 {vcm+0.1} 140n {vcm+0.1} 145n {vcm})
Vdc_n dc_n 0 pwl(0 {vcm-0.1} 140n {vcm-0.1} 145n {vcm})
Vsig_p sig_p dc_p sin(0 0.25 {fover} 150n)
Vsig_n sig_n dc_n sin(0 -0.25 {fover} 150n)
Rsrc_p sig_p inp 50
Rsrc_n sig_n inn 50

* clock: 100 MHz, 30 ps 20-80 % edges (50 ps 0-100 %), clkp high is track
* clock_delay moves the phase in which en_late rises for the first wake
Vrun_p run_p 0 pulse({vdd-2.15} {vdd-1.75} {clock_delay} 50p 50p 4.95n 10n)
Vrun_n run_n 0 pulse({vdd-1.75} {vdd-2.15} {clock_delay} 50p 50p 4.95n 10n)

* clock parked at the power-down limits, vcc - 2.3 V and vcc - 1.5 V: in track through
* the first power-down, running from the wake at 30 ns, in hold from 75 ns through the
* second power-down and 30 ns of its wake. The clock moves between parked and running
* levels over 2 ns, and only while en is low or after the wake has settled.
.param park_low={vdd-2.3} park_high={vdd-1.5}
Vpark park 0 pwl(0 1 27n 1 29n 0 75n 0 77n 1 137n 1 139n 0)
Vlevel_p level_p 0 pwl(0 {park_high} 65n {park_high} 65.05n {park_low})
Vlevel_n level_n 0 pwl(0 {park_low} 65n {park_low} 65.05n {park_high})
Bclk_p ck_p 0 v = v(park) * v(level_p) + (1 - v(park)) * v(run_p)
Bclk_n ck_n 0 v = v(park) * v(level_n) + (1 - v(park)) * v(run_n)
Rclk_p ck_p clkp 50
Rclk_n ck_n clkn 50

xdut vcc 0 vlogic inp inn clkp clkn iref en outp outn tha
Cload_p outp 0 0.5p
Cload_n outn 0 0.5p

* no rshunt: a shunt on every node would outweigh the power-down keeper when cold
* maxwarns: ngspice stops printing SOA lines of a kind after 5 unless told otherwise
* abstol stays at its 1 pA default: at 0.1 pA ngspice stopped on the hold cascode
* emitter's 30 V/ns fall as the switch tails start in the hold phase
.option method=gear reltol=1e-4 warn=1 maxwarns=1000000
.control
set wr_singlescale
set wr_vecnames
* Steps of at most 10 ps. Where the switch tails start, ngspice stopped at one crossing
* or another with 15 ps or 20 ps steps, with abstol at 10 pA and with the trapezoidal
* method, and at none with 10 ps.
tran 5p 312n 0 10p
wrdata stress.txt all
rusage time > cputime.txt
.endc
.end
