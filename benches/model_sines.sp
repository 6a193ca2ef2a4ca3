* model_sines: four sines at once, held with the capture clock, then one long hold
.include ../spice/tha.spice

* The three fast tones of 0.1 V differential each reach past the 0.5 Vppd input and past
* the slope of a full-scale 1 GHz sine, and their sum lands at new points in value and
* slope on every sample. The slow one, at half their size, pins the gain at low
* frequency. None is at the capture's 1.015625 GHz, which the model only predicts.
.param vcm=1.5 a1=0.025 f1=114e6 a2=0.05 f2=440.8e6 a3=0.05 f3=907.1e6 a4=0.05 f4=1440.5e6
.param fs=100e6 nsamples=24 tstart=25n
.param tpark={tstart + (nsamples + 0.1) / fs} tlong={tpark + 1n} tstop={tlong + 12n}
.csparam a1={a1}
.csparam a2={a2}
.csparam a3={a3}
.csparam a4={a4}
.csparam f1={f1}
.csparam f2={f2}
.csparam f3={f3}
.csparam f4={f4}
.csparam fs={fs}
.csparam nsamples={nsamples}
.csparam tstart={tstart}
.csparam tpark={tpark}
.csparam tlong={tlong}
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

* input, four tones in series, 50 ohm per pin
Vsig_p1 sig_p tone_p1 sin({vcm} {a1} {f1})
Vsig_p2 tone_p1 tone_p2 sin(0 {a2} {f2})
Vsig_p3 tone_p2 tone_p3 sin(0 {a3} {f3})
Vsig_p4 tone_p3 0 sin(0 {a4} {f4})
Vsig_n1 sig_n tone_n1 sin({vcm} {-a1} {f1})
Vsig_n2 tone_n1 tone_n2 sin(0 {-a2} {f2})
Vsig_n3 tone_n2 tone_n3 sin(0 {-a3} {f3})
Vsig_n4 tone_n3 0 sin(0 {-a4} {f4})
Rsrc_p sig_p inp 50
Rsrc_n sig_n inn 50

* clock: the capture clock until tpark, inside a hold phase, then parked in hold
Vtick_p tick_p 0 pulse({vdd-2.15} {vdd-1.75} 0 50p 50p 4.95n 10n)
Vtick_n tick_n 0 pulse({vdd-1.75} {vdd-2.15} 0 50p 50p 4.95n 10n)
Bclk_p ck_p 0 v = time < ({tpark}) ? v(tick_p) : ({vdd-2.15})
Bclk_n ck_n 0 v = time < ({tpark}) ? v(tick_n) : ({vdd-1.75})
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
save v(outp) v(outn) v(clkp) v(clkn) v(sig_p) v(sig_n)
tran 5p $&tstop 0 5p
wrdata model_sines.txt v(outp) v(outn) v(clkp) v(clkn) v(sig_p) v(sig_n)
set numdgt=12
print a1 a2 a3 a4 f1 f2 f3 f4 fs nsamples > model_sines.params
echo "t_start $&tstart" >> model_sines.params
echo "t_park $&tpark" >> model_sines.params
echo "t_long $&tlong" >> model_sines.params
echo "t_stop $&tstop" >> model_sines.params
rusage time > cputime.txt
.endc
.end
