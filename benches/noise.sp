* noise: track-mode noise at the hold nodes, hold capacitance, and hold-mode noise at the outputs
.include ../spice/tha.spice

.param vcm=1.5 fprobe=10e6 iprobe=1
.csparam vdd={vdd}
.csparam fprobe={fprobe}
.csparam iprobe={iprobe}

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
Vsig_p sig_p 0 dc {vcm} ac 1
Vsig_n sig_n 0 dc {vcm}
Rsrc_p sig_p inp 50
Rsrc_n sig_n inn 50

* clock in track at first, the control block moves it to hold
Vclk_p ck_p 0 {vdd-1.75}
Vclk_n ck_n 0 {vdd-2.15}
Rclk_p ck_p clkp 50
Rclk_n ck_n clkn 50

xdut vcc 0 vlogic inp inn clkp clkn iref en outp outn tha
Cload_p outp 0 0.5p
Cload_n outn 0 0.5p

* hold-node probes
* In hold nothing but leakage sets the hold nodes, so a noiseless 1 Mohm pin holds each
* at its tracked voltage for the hold-mode operating point. Its conductance is real and
* leaves Im(I/V) alone.
Vpin_p pin_p 0 {vcm}
Vpin_n pin_n 0 {vcm}
Rpin_p pin_p xdut.h_p 1meg noisy=0
Rpin_n pin_n xdut.h_n 1meg noisy=0
Iprobe_p 0 xdut.h_p dc 0 ac 0
Iprobe_n 0 xdut.h_n dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
set numdgt=9

* tracked hold-node voltages
op
let tracked_p = v(xdut.h_p)
let tracked_n = v(xdut.h_n)
alter vpin_p dc = tracked_p
alter vpin_n dc = tracked_n

* track-mode noise at the hold nodes
* Swept to 200 GHz, well past the follower's emitter pole, so that the sum has settled.
noise v(xdut.h_p,xdut.h_n) vsig_p dec 20 1e6 200e9 1
setplot noise1
wrdata noise_track.txt onoise_spectrum
setplot noise2
print all > noise_track_contrib.txt

* hold: one hold node driven at a time
let clock_high = vdd - 1.75
let clock_low = vdd - 2.15
alter vclk_p dc = clock_low
alter vclk_n dc = clock_high
alter @iprobe_p[acmag] = iprobe
ac lin 1 $&fprobe $&fprobe
let p_h_p_re = real(v(xdut.h_p))
let p_h_p_im = imag(v(xdut.h_p))
let p_h_n_re = real(v(xdut.h_n))
let p_h_n_im = imag(v(xdut.h_n))
let p_outp_re = real(v(outp))
let p_outp_im = imag(v(outp))
let p_outn_re = real(v(outn))
let p_outn_im = imag(v(outn))
print p_h_p_re p_h_p_im p_h_n_re p_h_n_im p_outp_re p_outp_im p_outn_re p_outn_im > noise.params
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = iprobe
ac lin 1 $&fprobe $&fprobe
let n_h_p_re = real(v(xdut.h_p))
let n_h_p_im = imag(v(xdut.h_p))
let n_h_n_re = real(v(xdut.h_n))
let n_h_n_im = imag(v(xdut.h_n))
let n_outp_re = real(v(outp))
let n_outp_im = imag(v(outp))
let n_outn_re = real(v(outn))
let n_outn_im = imag(v(outn))
print n_h_p_re n_h_p_im n_h_n_re n_h_n_im n_outp_re n_outp_im n_outn_re n_outn_im >> noise.params
alter @iprobe_n[acmag] = 0
echo "f_probe $&fprobe" >> noise.params
echo "i_probe $&iprobe" >> noise.params
echo "temp_c $temp" >> noise.params

* output buffer's own noise in hold
* This is the second noise analysis of the run, so its plots are noise3 and noise4.
* Swept to 2 THz, because the hv PMOS devices' gate, junction and well resistances reach
* the outputs through their capacitances and the sum settles only there.
noise v(outp,outn) vsig_p dec 20 1e6 2e12 1
setplot noise3
wrdata noise_hold.txt onoise_spectrum
setplot noise4
print all > noise_hold_contrib.txt
rusage time > cputime.txt
.endc
.end
