* noise: track-mode output noise to 20 GHz, then kT/C added by the post script
.include ../spice/tha.spice

.param vcm=1.5 chold=1.1p
.csparam chold={chold}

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
set numdgt=8
ac lin 1 10e6 10e6
let gain_hold_to_out = mag(v(outp) - v(outn)) / mag(v(xdut.h_p) - v(xdut.h_n))
print gain_hold_to_out > noise.params
echo "c_hold $&chold" >> noise.params
noise v(outp,outn) vsig_p dec 20 1e6 20e9 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print all > noise_contrib.txt
rusage time > cputime.txt
.endc
.end
