* tha_output_buffer: hv PMOS source followers, n-well on source
.subckt tha_output_buffer vcc vee h_p h_n pbias outp outn

* followers
* Wide and at 0.5 mA, so |Vgs| is 0.95 V at ss and the output stays low enough for its
* source. At 1 mA and half the width the source was left with 0.30 V at the signal
* peak, in its knee, and its current moved with the signal.
XMsf_p vee h_p outp outp sg13_hv_pmos w=400u l=0.45u ng=40 as=79p ad=79p ps=435.8u pd=435.8u
XMsf_n vee h_n outn outn sg13_hv_pmos w=400u l=0.45u ng=40 as=79p ad=79p ps=435.8u pd=435.8u

* current sources, 5x the bias unit for 0.5 mA
XMcs_p outp pbias vcc vcc sg13_hv_pmos w=100u l=0.5u ng=20 as=19.4p ad=19.4p ps=110.3u pd=110.3u ; knee near 0.2 V
XMcs_n outn pbias vcc vcc sg13_hv_pmos w=100u l=0.5u ng=20 as=19.4p ad=19.4p ps=110.3u pd=110.3u

* power-down keepers
* With the sources and followers both off, only their leakage set the outputs, and the
* power-down operating point failed at ss. A long PMOS diode from vcc holds each output
* a threshold below vcc, so it conducts nA, where the output sits while enabled too.
XMkeep_p outp outp vcc vcc sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMkeep_n outn outn vcc vcc sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends tha_output_buffer
