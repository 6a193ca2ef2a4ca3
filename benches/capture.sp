* capture: 32 coherent samples at 100 MS/s, 0.5 Vppd differential sine at fin
.include ../spice/tha.spice

.param fin=1.015625e9 fs=100e6 nsamples=32 tstart=30n
.param tstop={tstart+nsamples/fs+2n}
* Steps of at most 10 ps, a hundred a period at 1 GHz: at tt the THD moved by 0.1 dB
* from 5 ps, and 20 ps moved it by 1.7 dB. Below 100 MHz, 20 ps moved the SINAD at
* 15.625 MHz by 0.02 dB.
.param maxstep={fin > 100e6 ? 10p : 20p}
.param vcm=1.5 amp=0.125
.csparam fin={fin}
.csparam fs={fs}
.csparam nsamples={nsamples}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam maxstep={maxstep}
.csparam vdd={vdd}
.csparam vdd_logic={vdd_logic}

* supplies
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vdd_logic}
Ven en 0 {vdd_logic}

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
save v(outp) v(outn) v(clkp) v(clkn) i(vcc) i(vlogic) i(vrefsup)
* The samples start 30 ns after the operating point: at tt, 20 ns moved the THD at
* 1 GHz by 0.001 dB, and 30 ns the SINAD at 15.625 MHz by 0.02 dB, against 50 ns.
tran 5p $&tstop 0 $&maxstep
wrdata capture.txt v(outp) v(outn) v(clkp) v(clkn) i(vcc) i(vlogic) i(vrefsup)
set numdgt=12
print fin fs nsamples > capture.params
echo "t_start $&tstart" >> capture.params
echo "vdd $&vdd" >> capture.params
echo "vdd_logic $&vdd_logic" >> capture.params
echo "v_vcc $&vdd" >> capture.params
echo "v_vlogic $&vdd_logic" >> capture.params
echo "v_vrefsup $&vdd" >> capture.params
rusage time > cputime.txt
.endc
.end
