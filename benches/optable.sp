* optable: operating points in track and in hold, input at common mode
.include ../spice/tha.spice

.param vcm=1.5
.csparam vdd={vdd}

* supplies
Vcc vcc 0 {vdd}
Vlogic vlogic 0 {vdd_logic}
Ven en 0 {vdd_logic}

* reference: kit hv PMOS source from its own supply
Vrefsup refsup 0 {vdd}
Vrefgate refbias 0 {vdd}
Iref_set refg 0 100u
XMref_diode refg refg refbias refbias sg13_hv_pmos w=10u l=2u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMref iref refg refsup refsup sg13_hv_pmos w=10u l=2u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u

* input, 50 ohm per pin
Vsig_p sig_p 0 {vcm}
Vsig_n sig_n 0 {vcm}
Rsrc_p sig_p inp 50
Rsrc_n sig_n inn 50

* static clock, track first
Vclk_p clkp 0 {vdd-1.75}
Vclk_n clkn 0 {vdd-2.15}

xdut vcc 0 vlogic inp inn clkp clkn iref en outp outn tha
Cload_p outp 0 0.5p
Cload_n outn 0 0.5p

.control
set numdgt=6
op
print all > optable_track.txt
let supply_track_ma = -i(vcc) * 1000
print supply_track_ma
let clock_low = vdd - 2.15
let clock_high = vdd - 1.75
alter vclk_p dc = $&clock_low
alter vclk_n dc = $&clock_high
op
print all > optable_hold.txt
rusage time > cputime.txt
.endc
.end
