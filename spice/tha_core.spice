* tha_core: switched emitter followers, cross-coupled dummies, switch pairs and hold capacitors
.subckt tha_core vcf vhc vee b_p b_n d_p d_n clkp clkn tail_sp tail_sn h_p h_n

* followers, two matched halves each
XQf_p1 vcf b_p h_p vee npn13G2 Nx=4           ; 2.25 mA each in track
XQf_p2 vcf b_p h_p vee npn13G2 Nx=4
XQf_n1 vcf b_n h_n vee npn13G2 Nx=4
XQf_n2 vcf b_n h_n vee npn13G2 Nx=4

* dummies, driven from the opposite side
* 9 units against the follower's 8: the dummy sits reverse biased in hold, with
* 10 to 12 % less base-emitter capacitance per emitter than the off follower (the kit
* model's cbe at the hold operating point, 0 V input, tt, ss and ff)
XQd_p1 vcf d_n h_p vee npn13G2 Nx=3
XQd_p2 vcf d_n h_p vee npn13G2 Nx=3
XQd_p3 vcf d_n h_p vee npn13G2 Nx=3
XQd_n1 vcf d_p h_n vee npn13G2 Nx=3
XQd_n2 vcf d_p h_n vee npn13G2 Nx=3
XQd_n3 vcf d_p h_n vee npn13G2 Nx=3

* switch pairs: clkp high is track
* The track switches and the cascodes are npn13G2v, rated 2.2 V Vce. A held sample
* near the top of a 1 Vppd overdrive leaves h 1.66 V above the tail as the clock
* crosses, and on entering power-down b reaches vcc within 2 ns while hc lags.
* The track switch needs le = 4 um to stay out of quasi-saturation at 4.5 mA, and
* at 2.5 um the THD at tt fell by 4 dB. At le = 2.5 um the cascodes cost 0.6 GHz of
* track bandwidth, against 0.9 GHz at 5 um. Nx = 4 keeps them out of quasi-saturation
* in hold (beta near 600), where Nx = 2 fell to a beta of 116.
XQt_p h_p clkp tail_sp vee npn13G2v Nx=4 le=4u ; 4.5 mA
XQh_p hc_p clkn tail_sp vee npn13G2 Nx=4
XQhc_p b_p vhc hc_p vee npn13G2v Nx=4 le=2.5u ; keeps Qh under 1.6 V when cold
XQt_n h_n clkp tail_sn vee npn13G2v Nx=4 le=4u
XQh_n hc_n clkn tail_sn vee npn13G2 Nx=4
XQhc_n b_n vhc hc_n vee npn13G2v Nx=4 le=2.5u

* hold capacitors, 1 pF a side in two units
XCh_p1 h_p vee cap_cmim w=18.2u l=18.2u
XCh_p2 h_p vee cap_cmim w=18.2u l=18.2u
XCh_n1 h_n vee cap_cmim w=18.2u l=18.2u
XCh_n2 h_n vee cap_cmim w=18.2u l=18.2u
.ends tha_core
