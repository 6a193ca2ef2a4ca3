* model_track: DC transfer and small-signal response with the clock parked in track
.include ../spice/tha.spice

.param vcm=1.5 span=1.2 step=5m
.csparam vcm={vcm}
.csparam span={span}
.csparam step={step}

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
* The n side mirrors the p side about vcm, so one sweep moves the differential input.
Vsig_p sig_p 0 dc {vcm} ac 0.5
Vmirror mirror 0 {2*vcm}
Esig_n sig_n mirror sig_p 0 -1
Rsrc_p sig_p inp 50
Rsrc_n sig_n inn 50

* clock held in track
Vclk_p ck_p 0 {vdd-1.75}
Vclk_n ck_n 0 {vdd-2.15}
Rclk_p ck_p clkp 50
Rclk_n ck_n clkn 50

xdut vcc 0 vlogic inp inn clkp clkn iref en outp outn tha
Cload_p outp 0 0.5p
Cload_n outn 0 0.5p

.control
set wr_singlescale
set wr_vecnames

* static transfer, source to outputs
let low = vcm - span / 4
let high = vcm + span / 4
dc vsig_p $&low $&high $&step
wrdata model_dc.txt v(sig_p) v(sig_n) v(outp) v(outn)

* source to hold nodes, 1 V differential
ac dec 20 1e6 25e9
let gain = (v(xdut.h_p) - v(xdut.h_n)) / (v(sig_p) - v(sig_n))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata model_ac.txt gain_re gain_im
rusage time > cputime.txt
.endc
.end
