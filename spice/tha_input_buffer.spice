* tha_input_buffer: degenerated npn13G2 pair, cascode, loads and dummy drive followers
.subckt tha_input_buffer vcf vee inp inn vcasn en_hv b_p b_n d_p d_n tail_p tail_n

* input pair
* inp steers into b_n, so b_p and the held output follow inp
XQin_p col_p inp tail_p vee npn13G2 Nx=4     ; 3 mA, near peak fT, ikf 9 mA
XQin_n col_n inn tail_n vee npn13G2 Nx=4

* degeneration, split for the replica tap
XRe_p tail_p em vee rppd w=2u l=1u           ; 164 ohm, half of R_E: gain near 0.65 with R_L
XRe_n em tail_n vee rppd w=2u l=1u

* cascodes
* npn13G2v takes the 1.7 V of power-down and keeps b light
XQcas_p b_n vcasn col_p vee npn13G2v Nx=2 le=5u     ; beta stays near 600 at 3 mA
XQcas_n b_p vcasn col_n vee npn13G2v Nx=2 le=5u

* replica of the pair's bias
* vcasn sits a Vbe of the cascode plus 0.68 V above the emitter midpoint,
* so the pair keeps about 0.6 V of Vce over corners and common mode
XRshift rep_top rep vee rppd w=1u l=26u       ; 6.8 kohm at the 100 uA fed into vcasn
XQrep rep rep em vee npn13G2v Nx=1 le=1u      ; near the cascode's current density

* replica switch
* The switch opens the replica in power-down, so the keeper can hold vcasn near
* 2 V. Left closed, it would drag vcasn down to the pair's floating emitters and put
* the cascodes over their 2.2 V limit. It sits at the top of the stack because a
* node between the diode and em would float up to vcasn in power-down and dump its
* charge into the pair's emitters at wake-up, lifting the npn tails past 1.6 V.
XMrepinvp rep_off en_hv vcf vcf sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrepinvn rep_off en_hv vee vee sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrep rep_top rep_off vcasn vcasn sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; n-well on vcasn, about 60 mV at 100 uA
* With the switch open, rep would sit between it and the diode's reverse leakage.
XMreptie rep rep_off em vee sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the diode at 0 V in power-down
* In power-down only the keeper's nA holds vcasn, so in a fast vcc ramp the split of
* its capacitor sets it. All to vee, vcasn lagged and the cascodes saw 2.3 V.
XCcas vcf vcasn cap_cmim w=16.7u l=16.7u      ; 0.42 pF, with XCcasdn keeps the cascode bases quiet
XCcasdn vcasn vee cap_cmim w=11u l=11u         ; 0.18 pF, near the keeper's ratio of vcasn to vcc

* loads
XRl_p vcf b_p vee rppd w=6u l=2.3u            ; 111 ohm: 0.33 V at 3 mA, 0.5 V hold step at 4.5 mA
XRl_n vcf b_n vee rppd w=6u l=2.3u

* dummy drive followers
* npn13G2v because Vce reaches 2 V in hold when cold
XQdrv_p vcf b_p d_p vee npn13G2v Nx=1 le=1u   ; 0.4 mA, phase lag under 1 degree at 1 GHz
XQdrv_n vcf b_n d_n vee npn13G2v Nx=1 le=1u
.ends tha_input_buffer
