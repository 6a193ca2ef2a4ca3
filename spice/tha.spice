* tha: top cell of the track-and-hold with estimated wire loads

* leaves, for a configuration that lists only some of them; signoff drops the copies it supplies
.include tha_input_buffer.spice
.include tha_core.spice
.include tha_output_buffer.spice
.include tha_bias.spice
.include tha_level_shifter.spice

.subckt tha vcc vee vdd_logic inp inn clkp clkn iref en outp outn

xshift vdd_logic vcc vee en en_hv en_hv_b tha_level_shifter
xbias vcc vee iref en_hv en_hv_b vcf vcasn vhc pbias tail_p tail_n d_p d_n tail_sp tail_sn h_p h_n tha_bias
xbuf vcf vee inp inn vcasn en_hv b_p b_n d_p d_n tail_p tail_n tha_input_buffer
xcore vcf vhc vee b_p b_n d_p d_n clkp clkn tail_sp tail_sn h_p h_n tha_core
xout vcc vee h_p h_n pbias outp outn tha_output_buffer

* wire loads
* estimates for the runs between blocks: core in the middle, buffers on either side
* The drawn core is simulated with its extracted wiring, so the tails carry no estimate
* here, and h and the clocks keep only their runs between the core and the next block.
Cw_inp inp vee 25f
Cw_inn inn vee 25f
Cw_bp b_p vee 15f
Cw_bn b_n vee 15f
Cw_dp d_p vee 10f
Cw_dn d_n vee 10f
Cw_hp h_p vee 10f
Cw_hn h_n vee 10f
Cw_clkp clkp vee 24f
Cw_clkn clkn vee 24f
Cw_outp outp vee 40f
Cw_outn outn vee 40f
Cw_vcf vcf vee 50f
.ends tha
