* tha_output_buffer: hv PMOS source followers, n-well on source
.subckt tha_output_buffer vcc vee h_p h_n pbias outp outn

* followers
* wide, so the small overdrive leaves the current source about 0.45 V
XMsf_p vee h_p outp outp sg13_hv_pmos w=200u l=0.45u ng=20 as=39.5p ad=39.5p ps=217.9u pd=217.9u
XMsf_n vee h_n outn outn sg13_hv_pmos w=200u l=0.45u ng=20 as=39.5p ad=39.5p ps=217.9u pd=217.9u

* current sources, 10x the bias unit for 1 mA
XMcs_p outp pbias vcc vcc sg13_hv_pmos w=200u l=0.5u ng=40 as=38.75p ad=38.75p ps=220.5u pd=220.5u
XMcs_n outn pbias vcc vcc sg13_hv_pmos w=200u l=0.5u ng=40 as=38.75p ad=38.75p ps=220.5u pd=220.5u
.ends tha_output_buffer
