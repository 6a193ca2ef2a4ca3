* hold_feedthrough: 1 GHz, 0.5 Vppd input, fitted in a long track phase and in the hold that follows
.include ../spice/tha.spice

.param vcm=1.5 amp=0.125 ftest=1e9 ttrack=4n tedge=10n thold=13n tstop=29n
.csparam ftest={ftest}
.csparam ttrack={ttrack}
.csparam ttrackend={tedge-1n}
.csparam thold={thold}
.csparam tstop={tstop}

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
Vsig_p sig_p 0 sin({vcm} {amp} {ftest})
Vsig_n sig_n 0 sin({vcm} {-amp} {ftest})
Rsrc_p sig_p inp 50
Rsrc_n sig_n inn 50

* clock: track until tedge, then hold to the end
Vclk_p ck_p 0 pwl(0 {vdd-1.75} {tedge} {vdd-1.75} {tedge+50p} {vdd-2.15})
Vclk_n ck_n 0 pwl(0 {vdd-2.15} {tedge} {vdd-2.15} {tedge+50p} {vdd-1.75})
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
save v(outp) v(outn) v(inp) v(inn)
* steps of at most 5 ps: at tt and at tt sample 1 the feedthrough moved by 0.005 dB from 2 ps
tran 2p 29.5n 0 5p
wrdata feedthrough.txt v(outp) v(outn) v(inp) v(inn)
set numdgt=12
print ftest > feedthrough.params
echo "t_track_start $&ttrack" >> feedthrough.params
echo "t_track_stop $&ttrackend" >> feedthrough.params
echo "t_hold_start $&thold" >> feedthrough.params
echo "t_hold_stop $&tstop" >> feedthrough.params
rusage time > cputime.txt
.endc
.end
