* Track-and-hold bias cell

.subckt tha_bias vcc vee iref en_hv en_hv_b vcf vcasn vhc pbias tail_p tail_n
+ tail_dp tail_dn tail_sp tail_sn tail_hp tail_hn

* collector rail
XRVCF vcc vcf vee rppd w=80u l=3.75u ; 13 ohm, wide for 16 mA

* reference input
XMREFON iref en_hv cascode_gate vee sg13_hv_nmos w=20u l=0.6u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; source at 1.6 V, so wide
XMREFUP iref en_hv vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only holds the pin
XMCASDN cascode_gate en_hv_b vee vee sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small line
XMGATEDN mirror_gate en_hv_b vee vee sg13_hv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; empties the tail_s gates in about 1 ns

* NMOS master
* The cascode gate sits one XRCAS drop above the gate line, so XM0 and every
* cascoded bottom device run at about 0.55 V drain voltage.
XRCAS cascode_gate mirror_gate vee rppd w=1u l=26.5u ; 6.9 kohm, 0.69 V at 100 uA
XMC0 mirror_gate cascode_gate mirror_drain vee sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; unit cell, 100 uA
XM0 mirror_drain mirror_gate vee vee sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; unit cell, 100 uA

* wake precharge
* 100 uA alone needs some 20 ns to charge the tail_s gates. Each line therefore takes
* a charge packet from a capacitor held at a rail in power-down. The capacitors are
* connected only from en_hv to en_late, so they do not slow the lines later.
* Outside that window every capacitor is tied to its rail, because a plate left
* floating between two off switches has no operating point without a shunt.
XCGATEPRE gate_pre vee cap_cmim w=17.3u l=17.3u ; 0.45 pF, shares to about 0.9 V
XMGATEPREUP gate_pre en_hv vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; recharges in power-down
XMGATEPREA gate_pre_mid en_hv gate_pre vee sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; shares within 0.5 ns
XMGATEPREB mirror_gate en_late_b gate_pre_mid vee sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; shares within 0.5 ns
XMGATEPREKEEP gate_pre en_late_b vcc vcc sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds it at vcc once the window closes
XCCASPRE cascode_pre vee cap_cmim w=8.2u l=8.2u ; 0.1 pF, shares to about 1.6 V
XMCASPREUP cascode_pre en_hv vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; recharges in power-down
XMCASPREA cascode_pre_mid en_hv cascode_pre vee sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; shares within 0.5 ns
XMCASPREB cascode_gate en_late_b cascode_pre_mid vee sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; shares within 0.5 ns
XMCASPREKEEP cascode_pre en_late_b vcc vcc sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds it at vcc once the window closes
XCPBIASPRE pbias_pre vee cap_cmim w=14.1u l=14.1u ; 0.3 pF, pulls pbias to about vcc - 1 V
XMPBIASPREDN pbias_pre en_hv_b vee vee sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; empties it in power-down
XMPBIASPREA pbias_pre_mid en_hv_b pbias_pre vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; shares within 0.5 ns
XMPBIASPREB pbias en_late pbias_pre_mid vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; shares within 0.5 ns
XMPBIASPREKEEP pbias_pre en_late vee vee sg13_hv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds it at vee once the window closes

* PMOS reference
XMPFC pbias cascode_gate pbias_mid vee sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 1 unit, 100 uA into XMPB
XMPF pbias_mid mirror_gate vee vee sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 1 unit, 100 uA into XMPB
XMPB pbias pbias vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; same cell as the output buffer sources
* On entering power-down pbias is released only once en_late has fallen, so the switch
* tails stop before the input stage lets b and the hold nodes rise to vcc.
XMPBUP pbias en_hv pbias_up vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds a 1 pF line
XMPBUPLATE pbias_up en_late vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; in series with XMPBUP
XMPBUPTIE pbias_up en_hv_b vcc vcc sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; ties the node between the two off switches while enabled

* vcasn source
XMCASN vcasn pbias vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 1:1 with XMPB

* npn base line
XMNF npn_feed pbias vcc vcc sg13_hv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u ; 3:1 with XMPB
XRNF npn_feed npn_base vee rppd w=1u l=15u ; 4 kohm brings the drain near the pbias level
XQREF npn_base npn_base ref_emitter vee npn13G2 Nx=1 ; 300 uA, smallest emitter
XRREF ref_emitter vee vee rppd w=2u l=2.8u ; 400 ohm, XRTP drop plus the density step
XCBASE npn_base vee cap_cmim w=26u l=26u ; 1 pF, else the tail looks like 40 fF
* XMBASEDNLATE holds off the discharge until en_late has fallen, like XMPBUPLATE.
XMBASEDN npn_base en_hv_b base_down vee sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small line
XMBASEDNLATE base_down en_late_b vee vee sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; waits for the switch tails to stop
XMBASEDNTIE base_down en_hv vee vee sg13_hv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; ties the node between the two off switches while enabled
* XMNF alone takes some 7 ns to charge XCBASE. Until the npn tails conduct, the
* replica feeds the pair's emitters from vcasn and lifts them past 1.6 V above vee,
* so a charge packet from XCBASEPRE starts the tails at en_hv.
XCBASEPRE base_pre vee cap_cmim w=15.2u l=15.2u ; 0.35 pF, shares to about 0.8 V
XMBASEPREUP base_pre en_hv vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; recharges in power-down
XMBASEPRE npn_base en_hv base_pre vee sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; shares within 0.5 ns

* input pair tails
* XQREF runs at 0.3 mA per emitter unit against 0.75 mA here, so the ratio drifts by
* a few percent with temperature. Equal density would cost another 0.45 mA.
XQTP tail_p npn_base tail_p_emitter vee npn13G2 Nx=4 ; 17 fF at the collector
XRTP tail_p_emitter vee vee rppd w=20u l=1.7u ; 26 ohm, 77 mV at 3 mA
XQTN tail_n npn_base tail_n_emitter vee npn13G2 Nx=4 ; 17 fF at the collector
XRTN tail_n_emitter vee vee rppd w=20u l=1.7u ; 26 ohm, 77 mV at 3 mA

* hold node sinks in power-down
* With the tails off, only junction leakage loaded the followers' emitters, so the
* hold nodes sat where the followers met ngspice's gmin across Qt, some 2 pA, and the
* power-down operating point failed cold at 3.465 V. A keeper copy under each wake
* sink's upper switch, which conducts only while en_late is low, now sinks nA.
XMKHP tail_hp_mid keep_low2 vee vee sg13_hv_nmos w=0.9u l=2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; 1:1 with XMKN3
XMKHN tail_hn_mid keep_low2 vee vee sg13_hv_nmos w=0.9u l=2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; 1:1 with XMKN3

* dummy follower tails
XMDPC tail_dp cascode_gate tail_dp_mid vee sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 4 units, 400 uA
XMDP tail_dp_mid mirror_gate vee vee sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 4 units, 400 uA
XMDNC tail_dn cascode_gate tail_dn_mid vee sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 4 units, 400 uA
XMDN tail_dn_mid mirror_gate vee vee sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 4 units, 400 uA

* switch tails
* The enable switch sits above the mirror device, so the gate line that rises at
* en_hv never kicks tail_s. XCTAIL soaks up the switch's own gate kick at en_late,
* which the keeper is far too weak to hold.
* When the switches close, the tail_s drains rise and kick the gate line up through
* Cgd. XCKICK couples the falling en_late_b back to cancel most of it.
XCKICK en_late_b mirror_gate cap_cmim w=7.3u l=7.3u ; 80 fF, a fixed value chosen at tt
XMSPON tail_sp en_late tail_sp_drain vee sg13_hv_nmos w=160u l=0.6u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; about 40 mV at 4.5 mA
XMSP tail_sp_drain mirror_gate vee vee sg13_hv_nmos w=450u l=0.5u ng=45 as=87p ad=87p ps=477.4u pd=477.4u ; 45 units, no room for a cascode
XCTAILP tail_sp vee cap_cmim w=16.3u l=16.3u ; 0.4 pF
XMSNON tail_sn en_late tail_sn_drain vee sg13_hv_nmos w=160u l=0.6u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; about 40 mV at 4.5 mA
XMSN tail_sn_drain mirror_gate vee vee sg13_hv_nmos w=450u l=0.5u ng=45 as=87p ad=87p ps=477.4u pd=477.4u ; 45 units, no room for a cascode
XCTAILN tail_sn vee cap_cmim w=16.3u l=16.3u ; 0.4 pF

* wake sinks
XMHPT tail_hp release_b tail_hp_mid vee sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; sets about 0.85 mA, small drain
XMHPB tail_hp_mid en_hv vee vee sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wider than XMHPT
XMHNT tail_hn release_b tail_hn_mid vee sg13_hv_nmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; sets about 0.85 mA, small drain
XMHNB tail_hn_mid en_hv vee vee sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wider than XMHNT

* vcf preload
* Until the switch tails start, vcf carries only the input stage, so b and the hold
* nodes sit about 0.1 V above their working levels, and the first tail current took
* Qt and Qhc over 1.6 V. Over the wake window a resistor draws about the tails' share.
XRPRE vcf preload_top vee rppd w=10u l=11.5u ; about 330 ohm, 7 mA with the switches
XMPRET preload_top release_b preload_bottom vee sg13_hv_nmos w=40u l=0.6u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; off with the wake sinks
XMPREB preload_bottom en_hv vee vee sg13_hv_nmos w=40u l=0.6u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; opens in power-down

* wake release
* The wake sinks and the preload let go on the rising en_late, after the tails
* conduct. Released at en_late_b, a few hundred ps earlier, they let b and the hold
* nodes float back up by 0.1 V.
XMRELP release_b en_late vcc vcc sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; strong side, so it lets go late
XMRELN release_b en_late vee vee sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; empties about 100 fF of gates

* vhc rail
* A mirrored current alone would move the drop with the rppd corners by 0.11 V.
* Part of it therefore comes from the XRVHCT/XRVHCB divider, whose ratio holds.
* In power-down the divider opens at both ends and XMKVHC holds vhc at the keeper's
* top tap. Pulled up to vcc, vhc let the hold switches' collectors creep up to
* vcc - 0.3 V, and the first tail current of a wake put Qh over 1.6 V. At the upper
* tap it pushed the tap up in a slow vcc ramp, and the tail followers with it.
XMVHCUP vhc_top en_hv_b vcc vcc sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; about 20 mV at 0.45 mA
XRVHCT vhc_top vhc vee rppd w=2u l=20.9u ; 2.7 kohm, 1.2 V drop with the sink and XRVHCB
XRVHCB vhc vhc_bottom vee rppd w=2u l=69u ; 9 kohm, a fifth of vcc across XRVHCT
XMVHCON vhc_bottom en_hv vee vee sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 250 uA switch
XMVHCC vhc cascode_gate vhc_mid vee sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 2 units, 200 uA
XMVHC vhc_mid mirror_gate vee vee sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 2 units, 200 uA
* Split, so that in a fast vcc ramp vhc rises at 0.78 of its rate. Much lower, the
* hold cascodes pass 1.6 V as b rises with vcc. All on vcc, vhc would ride near vcc
* until leakage brought it down, and a wake soon after the ramp would stress Qh.
XCVHC vcc vhc cap_cmim w=32.1u l=32.1u ; 1.55 pF, with XCVHCDN rides out the 15 uA base current pulses
XCVHCDN vhc vee cap_cmim w=17.3u l=17.3u ; 0.45 pF

* en_late delay
XRLATE en_hv late_rc vee rppd w=1u l=54u ; 14 kohm, about 20 ns with XCLATE
XCLATE late_rc vee cap_cmim w=25.8u l=25.8u ; 1 pF: the input stage and vhc settle before the switch tails start
XMLATEDN late_rc en_hv_b vee vee sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; resets the delay for the next wake

* The first gate is a NAND with en_hv, so en_late falls without waiting for the RC.
* Its strong PMOS puts the threshold near vcc - |Vtp|, which moves against the RC
* spread over corners.
XMLATE1P late_skew late_rc vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; strong side
XMLATE1PE late_skew en_hv vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; narrow to limit the kick on late_skew
XMLATE1N late_skew late_rc late_stack vee sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak side
XMLATE1NE late_stack en_hv vee vee sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; in series with the weak side
XMLATE2P late_sharp late_skew vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; light load on late_skew
XMLATE2N late_sharp late_skew vee vee sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on late_skew
XMLATE3P en_late_b late_sharp vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; drives XMLATE4 and the precharge switches
XMLATE3N en_late_b late_sharp vee vee sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives XMLATE4 and the precharge switches
XMLATE4P late_up en_late_b vcc vcc sg13_hv_pmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; 1 pF of switch gates
XMLATE4N en_late en_late_b vee vee sg13_hv_nmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 1 pF of switch gates

* en_late rises through a resistor. Rising in 0.6 ns, it started the switch tails
* so sharply after a parked hold that ngspice stopped on the cascode emitter's edge.
XRLATE4 late_up en_late vee rppd w=4u l=7u ; about 500 ohm, 10 to 90 % in about 1.4 ns

* en_late falls with en_hv, not 1.2 ns later at the end of the chain, so the switch
* tails stop before the input stage lets b and the hold nodes rise. XMLATE4P still
* conducts for that time, through XRLATE4.
XMLATEOFF en_late en_hv_b vee vee sg13_hv_nmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; off through the whole enabled state

* keeper ladder, mid node near vcc - 1.45 V
XMKP1 keep_top keep_top vcc vcc sg13_hv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; weak inversion, 0.17 uA at ff
XMKP2 keep_upper keep_upper keep_top keep_top sg13_hv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; weak inversion, 0.17 uA at ff
XMKP3 keep_mid keep_mid keep_upper keep_upper sg13_hv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; weak inversion, 0.17 uA at ff
XMKN1 keep_mid keep_mid keep_low1 vee sg13_hv_nmos w=0.9u l=2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; sets the split with the PMOS half
XMKN2 keep_low1 keep_low1 keep_low2 vee sg13_hv_nmos w=0.9u l=2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; sets the split with the PMOS half
XMKN3 keep_low2 keep_low2 vee vee sg13_hv_nmos w=0.9u l=2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; sets the split with the PMOS half

* pair emitter keepers
* With the tails off, the pair's emitters would float up to the input level and
* put the npn tails over 1.6 V. Copies of the ladder's current hold them a Vbe of
* a few hundred nA below the inputs.
XMKTP tail_p keep_low2 vee vee sg13_hv_nmos w=0.9u l=2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; 1:1 with XMKN3
XMKTN tail_n keep_low2 vee vee sg13_hv_nmos w=0.9u l=2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; 1:1 with XMKN3

* switch tail pull-ups
* When the tails stop, tail_s is left near 0.7 V while the hold nodes rise with b to
* vcc - 0.3 V, so Qt passed 1.6 V for several ns before the keeper caught up. An NMOS
* follower from keep_upper lifts each tail node near the keeper level at once. Each
* side has its own, because a shared drain would join tail_sp and tail_sn in operation.
XMTUPP tail_up_p en_late vcc vcc sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; off in operation
XMTFP tail_up_p keep_upper tail_sp vee sg13_hv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; mA while far below, nA near the keeper level
XMTUPN tail_up_n en_late vcc vcc sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; off in operation
XMTFN tail_up_n keep_upper tail_sn vee sg13_hv_nmos w=10u l=0.6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; mA while far below, nA near the keeper level

* keeper switches
* vcasn is released at en_hv, not at en_late, because XMCASN drives it from then on
* and the ladder could not hold it anyway. It is kept one step higher than the
* switch emitters, near its working level, because the pair's tails start within
* a nanosecond of en_hv. From the mid node it would sag under the replica's first
* current, and the cascodes would see more than 2.2 V while b is still at vcf.
XMKSP tail_sp en_late keep_mid vcc sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries leakage only
XMKSN tail_sn en_late keep_mid vcc sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries leakage only
XMKCASN vcasn en_hv keep_upper vcc sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries leakage only
XMKVHC vhc en_hv keep_top vcc sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries leakage only

.ends tha_bias
