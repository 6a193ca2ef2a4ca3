* startup: vcc ramps from 0 with en low, with or without vdd_logic
.include ../spice/tha.spice

.param vcm=1.5 tramp=10n logic=1 tsettle=2u
.param tstop={tramp+tsettle}
.csparam tstart={tramp+tsettle/2}
.csparam tstop={tstop}

* supplies: vcc ramps from 0, vdd_logic is either present throughout or absent
Vcc vcc 0 pwl(0 0 {tramp} {vdd})
Vlogic vlogic 0 {logic*vdd_logic}
Ven en 0 0

* reference: kit hv PMOS source, its supply ramping with vcc
Vrefsup refsup 0 pwl(0 0 {tramp} {vdd})
Vrefgate refbias 0 pwl(0 0 {tramp} {vdd})
Iref_set refg 0 100u
XMref_diode refg refg refbias refbias sg13_hv_pmos w=10u l=2u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMref iref refg refsup refsup sg13_hv_pmos w=10u l=2u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u

* input at common mode, scaled to vcc as its own driver would come up with it
Bin_p sig_p 0 v = v(vcc) * ({vcm/vdd})
Bin_n sig_n 0 v = v(vcc) * ({vcm/vdd})
Rsrc_p sig_p inp 50
Rsrc_n sig_n inn 50

* clock parked at the power-down limits below vcc, vcc - 1.5 V and vcc - 2.3 V
Bclk_p ck_p 0 v = max(v(vcc) - 1.5, 0)
Bclk_n ck_n 0 v = max(v(vcc) - 2.3, 0)
Rclk_p ck_p clkp 50
Rclk_n ck_n clkn 50

xdut vcc 0 vlogic inp inn clkp clkn iref en outp outn tha
Cload_p outp 0 0.5p
Cload_n outn 0 0.5p

* no rshunt: a shunt on every node would outweigh the power-down keeper when cold
* maxwarns: ngspice stops printing SOA lines of a kind after 5 unless told otherwise
.option method=gear reltol=1e-4 warn=1 maxwarns=1000000
.control
set wr_singlescale
set wr_vecnames
tran 1n $&tstop 0 10n
wrdata startup.txt all
wrdata startup_supply.txt i(vcc) i(vlogic) i(vrefsup)
echo "t_start $&tstart" > startup.params
echo "t_stop $&tstop" >> startup.params
rusage time > cputime.txt
.endc
.end
