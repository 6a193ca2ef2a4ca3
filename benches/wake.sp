* wake: 200 mV differential DC input, clock running, wake released 50 ns before a sample
.include ../spice/tha.spice
.include ../build/logic/tha_control.spice

* The track edge at 70.025 ns puts a sample at 69.525 ns, exactly 50 ns after wake rises.
.param vcm=1.5 vdiff=0.2 trelease=19.525n tsettled=125n
.csparam trelease={trelease}
.csparam vdd_logic={vdd_logic}
.csparam tsettled={tsettled}

* supplies
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vdd_logic}

* wake sequencer on the kit's cells from vdd_logic, its own 100 MHz clock running
* throughout, reset released, wake_cycles = 5
Vclk_logic ck_logic 0 pulse(0 {vdd_logic} 2.5n 50p 50p 4.95n 10n)
Rclk_logic ck_logic clk 50
Vwake wake_src 0 pwl(0 0 {trelease-25p} 0 {trelease+25p} {vdd_logic})
Rwake wake_src wake 50
xctl clk vlogic wake vlogic 0 vlogic 0 0 en ready vlogic 0 tha_control

* reference: kit hv PMOS source from its own supply, so its share is counted
Vrefsup refsup 0 {vdd}
Vrefgate refbias 0 {vdd}
Iref_set refg 0 100u
XMref_diode refg refg refbias refbias sg13_hv_pmos w=10u l=2u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMref iref refg refsup refsup sg13_hv_pmos w=10u l=2u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u

* input, 50 ohm per pin
Vsig_p sig_p 0 {vcm+vdiff/2}
Vsig_n sig_n 0 {vcm-vdiff/2}
Rsrc_p sig_p inp 50
Rsrc_n sig_n inn 50

* clock: 100 MHz, 30 ps 20-80 % edges (50 ps 0-100 %), clkp high is track
Vclk_p ck_p 0 pulse({vdd-2.15} {vdd-1.75} 0 50p 50p 4.95n 10n)
Vclk_n ck_n 0 pulse({vdd-1.75} {vdd-2.15} 0 50p 50p 4.95n 10n)
Rclk_p ck_p clkp 50
Rclk_n ck_n clkn 50

xdut vcc 0 vlogic inp inn clkp clkn iref en outp outn tha
Cload_p outp 0 0.5p
Cload_n outn 0 0.5p

* no rshunt: a shunt on every node would outweigh the power-down keeper when cold
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clkp) v(clkn) v(wake) v(ready)
* Steps of at most 20 ps suit the DC input: the wake-up error moved by 5.6 uV at tt and
* 3.9 uV at ff from 10 ps, and ready not at all.
* The held samples from 100 ns on stay within 20 uV of the one at 199.5 ns at tt, ss and
* ff, so the settled sample is taken at 129.5 ns.
tran 5p 135n 0 20p
wrdata wake.txt v(outp) v(outn) v(clkp) v(clkn) v(wake) v(ready)
echo "t_release $&trelease" > wake.params
echo "t_settled $&tsettled" >> wake.params
echo "vdd_logic $&vdd_logic" >> wake.params
rusage time > cputime.txt
.endc
.end
