* Enable level shifter

.subckt tha_level_shifter vdd_logic vcc vee en en_hv en_hv_b

* core-side inverters
* The pull-downs are turned off slowly on purpose. A fast gate edge on a wide hv
* NMOS dumps its channel charge into the drain and pulls it 0.45 V below vee.
XMINP en_b en vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; turns XMCLRN on fast
XMINN en_b en vee vee sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; turns XMCLRN off slowly
XMMIDP en_mid en vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only drives XMBUFIN
XMMIDN en_mid en vee vee sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; only drives XMBUFIN
XMBUFINP en_buf en_mid vdd_logic vdd_logic sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; turns XMSETN on fast
XMBUFINN en_buf en_mid vee vee sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; turns XMSETN off slowly

* latch
XMSETN shift_b en_buf vee vee sg13_hv_nmos w=24u l=0.6u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; must beat XMSETP with 1.08 V on its gate at -20 C
XMCLRN shift en_b vee vee sg13_hv_nmos w=24u l=0.6u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; mirror of XMSETN
XMSETP shift_b shift vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak, so the 1.2 V pull-downs win
XMCLRP shift shift_b vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak, so the 1.2 V pull-downs win

* The latch would hold its last state when vdd_logic is lost. A weak pull-up on
* shift_b then lets XMDEFN reset it, so an unpowered core always means power-down.
XMDEFP shift_b vee vcc vcc sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 1.5 uA, drawn only while enabled
XMDEFN shift shift_b vee vee sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; on only when shift_b is high

* Without these the latch can come up enabled while vcc ramps with the core off.
XCUPB vcc shift_b cap_cmim w=4.5u l=4.5u ; 30 fF, about the node's own load
XCUP shift vee cap_cmim w=4.5u l=4.5u ; 30 fF, about the node's own load

* output buffers
XMBUFP drive_b shift vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; taper from the latch
XMBUFN drive_b shift vee vee sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; taper from the latch
XMOUTP en_hv drive_b vcc vcc sg13_hv_pmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u ; 2 pF in about 1 ns
XMOUTN en_hv drive_b vee vee sg13_hv_nmos w=24u l=0.6u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; 2 pF in about 1 ns
XMBUFBP drive shift_b vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; taper from the latch
XMBUFBN drive shift_b vee vee sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; taper from the latch
XMOUTBP en_hv_b drive vcc vcc sg13_hv_pmos w=48u l=0.5u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u ; 2 pF in about 1 ns
XMOUTBN en_hv_b drive vee vee sg13_hv_nmos w=24u l=0.6u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; 2 pF in about 1 ns

.ends tha_level_shifter
