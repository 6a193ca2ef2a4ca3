* pedestal: held against tracked output at DC inputs of 0, +0.25 and -0.25 V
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

* input: 20 ns at each level, 50 ohm per pin
* Each level is held 15 ns after its step. At tt, samples 1 and 5, the pedestal came
* out 0.017 and 0.009 mV higher than 35 ns after the step.
Vsig_p sig_p 0 pwl(0 {vcm} 20n {vcm} 20.1n {vcm+0.125} 40n {vcm+0.125} 40.1n {vcm-0.125})
Vsig_n sig_n 0 pwl(0 {vcm} 20n {vcm} 20.1n {vcm-0.125} 40n {vcm-0.125} 40.1n {vcm+0.125})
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
save v(outp) v(outn) v(clkp) v(clkn)
* steps of at most 10 ps: at tt, sample 1, the pedestal moved by 0.04 mV from 5 ps
tran 5p 61n 0 10p
wrdata pedestal.txt v(outp) v(outn) v(clkp) v(clkn)
echo "levels 0,0.25,-0.25" > pedestal.params
echo "t_level_0_start 10n" >> pedestal.params
echo "t_level_0_stop 20.2n" >> pedestal.params
echo "t_level_1_start 30n" >> pedestal.params
echo "t_level_1_stop 40.2n" >> pedestal.params
echo "t_level_2_start 50n" >> pedestal.params
echo "t_level_2_stop 60.2n" >> pedestal.params
rusage time > cputime.txt
.endc
.end
