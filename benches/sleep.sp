* sleep: wake, run, back to power-down; supply current a few microseconds later
.include ../spice/tha.spice
.include ../build/logic/tha_control.spice

.param vcm=1.5 amp=0.125 fin=15.625e6 twake=10n tsleep=160n tmeasure=1.66u tstop=2.16u
.csparam tsleep={tsleep}
.csparam tstop={tstop}
.csparam tmeasure={tmeasure}
.csparam vdd={vdd}

* supplies
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vdd_logic}

* wake sequencer on the kit's cells from vdd_logic, its own 100 MHz clock running
* throughout, reset released, wake_cycles = 5; awake from twake to tsleep
Vclk_logic ck_logic 0 pulse(0 {vdd_logic} 2.5n 50p 50p 4.95n 10n)
Rclk_logic ck_logic clk 50
Vwake wake_src 0 pwl(0 0 {twake} 0 {twake+50p} {vdd_logic} {tsleep} {vdd_logic} {tsleep+50p} 0)
Rwake wake_src wake 50
xctl clk vlogic wake vlogic 0 vlogic 0 0 en ready vlogic 0 tha_control

* reference: kit hv PMOS source from its own supply, so its share is counted
Vrefsup refsup 0 {vdd}
Vrefgate refbias 0 {vdd}
Iref_set refg 0 100u
XMref_diode refg refg refbias refbias sg13_hv_pmos w=10u l=2u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMref iref refg refsup refsup sg13_hv_pmos w=10u l=2u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u

* input, 50 ohm per pin
Vsig_p sig_p 0 sin({vcm} {amp} {fin})
Vsig_n sig_n 0 sin({vcm} {-amp} {fin})
Rsrc_p sig_p inp 50
Rsrc_n sig_n inn 50

* sample clock: 100 MHz, 30 ps 20-80 % edges, clkp high is track; parked in hold
* over 2 ns from 10 ns after the sleep, which the pins allow in power-down
* The running clock stops after the period that holds the park, because its edges
* would otherwise set the steps through the whole sleep at no change of the pins.
.param tpark={tsleep+10n} nclock={ceil((tpark+2n)/10n)}
Vrun_p run_p 0 pulse({vdd-2.15} {vdd-1.75} 0 50p 50p 4.95n 10n {nclock})
Vrun_n run_n 0 pulse({vdd-1.75} {vdd-2.15} 0 50p 50p 4.95n 10n {nclock})
Vpark park 0 pwl(0 0 {tpark} 0 {tpark+2n} 1)
Bclk_p ck_p 0 v = v(park) * ({vdd-2.15}) + (1 - v(park)) * v(run_p)
Bclk_n ck_n 0 v = v(park) * ({vdd-1.75}) + (1 - v(park)) * v(run_n)
Rclk_p ck_p clkp 50
Rclk_n ck_n clkn 50

xdut vcc 0 vlogic inp inn clkp clkn iref en outp outn tha
Cload_p outp 0 0.5p
Cload_n outn 0 0.5p

* no rshunt: a shunt on every node would outweigh the power-down keeper when cold
* maxwarns: ngspice stops printing SOA lines of a kind after 5 unless told otherwise
* Trapezoidal integration with steps of at most 0.2 ns: at ff ngspice stopped at a
* track edge of the running clock with gear at 0.5 ns and 1 ns and with trap at 1 ns,
* and in the wake with trap at 0.5 ns. Trap's currents came out 1.5 to 2.4 % higher
* than gear's at the same corners.
.option method=trap reltol=1e-4 warn=1 maxwarns=1000000
.control
set wr_singlescale
set wr_vecnames
save i(vcc) i(vlogic) i(vrefsup) v(en) v(ready)
save v(clkp) v(clkn) v(inp) v(inn) v(outp) v(outn)
* every HBT terminal, for the reverse Vbe and Vcb check
save xdut.b_p xdut.b_n xdut.d_p xdut.d_n xdut.h_p xdut.h_n xdut.vcf xdut.vhc xdut.vcasn
save xdut.tail_p xdut.tail_n xdut.tail_sp xdut.tail_sn xdut.xcore.hc_p xdut.xcore.hc_n
save xdut.xbuf.col_p xdut.xbuf.col_n xdut.xbuf.rep xdut.xbuf.em
save xdut.xbias.npn_base xdut.xbias.ref_emitter xdut.xbias.tail_p_emitter xdut.xbias.tail_n_emitter
tran 20p $&tstop 0 0.2n
wrdata sleep.txt all
echo "t_sleep $&tsleep" > sleep.params
echo "t_measure $&tmeasure" >> sleep.params
echo "t_stop $&tstop" >> sleep.params
echo "vdd $&vdd" >> sleep.params
rusage time > cputime.txt
.endc
.end
