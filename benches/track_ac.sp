* track_ac: small-signal response in track, input source to hold capacitors and outputs
.include ../spice/tha.spice

.param vcm=1.5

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

* input, 50 ohm per pin, 1 V differential ac
Vsig_p sig_p 0 dc {vcm} ac 0.5
Vsig_n sig_n 0 dc {vcm} ac 0.5 180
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
ac dec 40 1e6 25e9
let mag_h = mag(v(xdut.h_p) - v(xdut.h_n))
let mag_out = mag(v(outp) - v(outn))
wrdata track_ac.txt mag_h mag_out
rusage time > cputime.txt
.endc
.end
