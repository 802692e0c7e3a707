* lakcap pump and buffer

.subckt cpbuf up upb dn dnb p x bo cp_en i2 i1 i0 iref_cp buf_en ibias_buf vdd vss
xcp up upb dn dnb p cp_en i2 i1 i0 iref_cp vdd vss cp
xbuf x bo buf_en ibias_buf vdd vss cmbuf
.ends cpbuf

* charge pump

.subckt cp up upb dn dnb vctrl en i2 i1 i0 iref vdd vss

* reference diode
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=2 ad=1.668 as=1.668 pd=12.08 ps=12.08 $ 20 uA in, 2.5x to each 50 uA sink

* amplifier bias, 10 uA branches
xmbn pbias iref vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcn pcas iref vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmcp pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low, for the follower's long folding sources
xmdp ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdn ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1.1 V, so the follower's long folding sinks stay saturated
xmfn pfol iref vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 10 uA for the follower's folding sources
xmfp pfol pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ long, as the follower's folding sources

* decode code and enable
xinven en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xinvb enb vss vss vdd vdd eb sky130_fd_sc_hd__inv_1

* Delay every code change by about 30 ns. On a gear edge the filter has its Cp segments on
* node P, held by the buffer, from about 20 to 50 ns after the edge, and the unit gates'
* switching kick lands then instead of on the bare node.
xdl0 i0 e0 vdd vss cp_delay
xinv0 e0 vss vss vdd vdd e0b sky130_fd_sc_hd__inv_1
xdl1 i1 e1 vdd vss cp_delay
xinv1 e1 vss vss vdd vdd e1b sky130_fd_sc_hd__inv_1
xdl2 i2 e2 vdd vss cp_delay
xinv2 e2 vss vss vdd vdd e2b sky130_fd_sc_hd__inv_1

* select each code group, static
* A group that is not selected, and every group while en is low, keeps its units steered to the dump
* with their switch gates still, so only the selected units' drains ever move.
xnsel0 eb e0 vss vss vdd vdd s0b sky130_fd_sc_hd__nand2_1 $ en and the delayed code bit
xisel0 s0b vss vss vdd vdd s0 sky130_fd_sc_hd__inv_1
xnsel1 eb e1 vss vss vdd vdd s1b sky130_fd_sc_hd__nand2_1
xisel1 s1b vss vss vdd vdd s1 sky130_fd_sc_hd__inv_1
xnsel2 eb e2 vss vss vdd vdd s2b sky130_fd_sc_hd__nand2_1
xisel2 s2b vss vss vdd vdd s2 sky130_fd_sc_hd__inv_1

* delay the pulse complements for make-before-break
* Each switch turns on from the pulse edge itself and off from the opposite input delayed by one
* inverter, so both switches of a pair conduct together for 30 to 50 ps at every edge. The DN
* inverters are stronger because the DN gates are NOR gates with slower rising edges.
xdlu up upd vdd vss cp_inv $ delayed upb, so the UP vctrl switch turns off late
xdlv upb upbd vdd vss cp_inv $ delayed up, so the UP dump switch turns off late
xdld dnb dnd vdd vss cp_invd $ delayed dn, so the DN vctrl switch turns off late
xdle dn dnbd vdd vss cp_invd $ delayed dnb, so the DN dump switch turns off late

* load up and upb as dn and dnb
* Each UP pin carries a copy of the DN delay inverter, output open, so the detector's outputs are
* loaded more evenly. With 6 fF on up and upb against 17 fF on dn the detector's UP edges ran early,
* and the lock detector's lead threshold at ff moved into a region where its flags were not monotonic.
xldu up upl vdd vss cp_invd $ dummy, about 5 fF
xldv upb upbl vdd vss cp_invd $ dummy, about 5 fF
* first gate stage, shared by the groups
xgu upb upd nu vdd vss cp_nand $ UP vctrl switch, on at upb's fall
xgv up upbd nv vdd vss cp_nand $ UP dump switch, on at up's fall
xgd dn dnd nd vdd vss cp_nor $ DN vctrl switch, on at dn's rise
xge dnb dnbd ne vdd vss cp_nor $ DN dump switch, on at dnb's rise
* final gate stage, one per unit beside its switch pair
* A group has one stage for each of its units, so every group's delay is the same. The static select
* sits at the rail end of each stack.
xfub eb nu gub vdd vss cp_fnand $ base unit, selected whenever en is high
xfvb enb nv gvb vdd vss cp_fnor
xfdb enb nd gdb vdd vss cp_fnor
xfeb eb ne geb vdd vss cp_fnand
xfu0 s0 nu gu0 vdd vss cp_fnand
xfv0 s0b nv gv0 vdd vss cp_fnor
xfd0 s0b nd gd0 vdd vss cp_fnor
xfe0 s0 ne ge0 vdd vss cp_fnand
xfu1a s1 nu gu1 vdd vss cp_fnand
xfu1b s1 nu gu1 vdd vss cp_fnand
xfv1a s1b nv gv1 vdd vss cp_fnor
xfv1b s1b nv gv1 vdd vss cp_fnor
xfd1a s1b nd gd1 vdd vss cp_fnor
xfd1b s1b nd gd1 vdd vss cp_fnor
xfe1a s1 ne ge1 vdd vss cp_fnand
xfe1b s1 ne ge1 vdd vss cp_fnand
xfu2a s2 nu gu2 vdd vss cp_fnand
xfu2b s2 nu gu2 vdd vss cp_fnand
xfu2c s2 nu gu2 vdd vss cp_fnand
xfu2d s2 nu gu2 vdd vss cp_fnand
xfv2a s2b nv gv2 vdd vss cp_fnor
xfv2b s2b nv gv2 vdd vss cp_fnor
xfv2c s2b nv gv2 vdd vss cp_fnor
xfv2d s2b nv gv2 vdd vss cp_fnor
xfd2a s2b nd gd2 vdd vss cp_fnor
xfd2b s2b nd gd2 vdd vss cp_fnor
xfd2c s2b nd gd2 vdd vss cp_fnor
xfd2d s2b nd gd2 vdd vss cp_fnor
xfe2a s2 ne ge2 vdd vss cp_fnand
xfe2b s2 ne ge2 vdd vss cp_fnand
xfe2c s2 ne ge2 vdd vss cp_fnand
xfe2d s2 ne ge2 vdd vss cp_fnand

* switch code units to the bias or off
xmgn0 gn0 e0 iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgo0 gn0 e0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgp0 gp0 e0 vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgq0 gp0 e0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgn1 gn1 e1 iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgo1 gn1 e1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgp1 gp1 e1 vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgq1 gp1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgn2 gn2 e2 iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgo2 gn2 e2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgp2 gp2 e2 vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgq2 gp2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* up sources, 50 uA a unit
* Standard-threshold PMOS keeps the leakage of unselected units low when hot.
xmub spb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 mult=8 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.15 V overdrive for headroom at 1.4 V, area for 1 % sigma
xmu0 sp0 gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 mult=8 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmu1 sp1 gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 mult=16 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmu2 sp2 gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 mult=32 m=32 ad=2.9 as=2.9 pd=20.58 ps=20.58

* down sinks, 50 uA a unit
xmdb snb iref vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 mult=1 m=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmd0 sn0 gn0 vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 mult=1 m=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmd1 sn1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 mult=2 m=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmd2 sn2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 mult=4 m=4 ad=4.06 as=4.06 pd=28.58 ps=28.58

* steering switches, gates rail to rail
* Each unit has its own switch pair at the replica's size. Every pair steers between vctrl and the
* one dump, which the follower holds at vctrl, so a unit's drain sits at the same voltage either way.
* The switches are narrow because their channel charge, which changes with vctrl, sets most of
* what is left of a lock cycle's charge, and wide enough to leave the sources their headroom at 1.4 V.
xmsub vctrl gub spb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 um starved the sources at 1.4 V at ss, 2.5 um added channel charge
xmsvb dump gvb spb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump side, the same as its partner
xmsdb vctrl gdb snb vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 mult=1 m=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ about 60 mV across it at 0.4 V
xmseb dump geb snb vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 mult=1 m=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsu0 vctrl gu0 sp0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsv0 dump gv0 sp0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsd0 vctrl gd0 sn0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 mult=1 m=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmse0 dump ge0 sn0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 mult=1 m=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsu1 vctrl gu1 sp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsv1 dump gv1 sp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsd1 vctrl gd1 sn1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 mult=2 m=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmse1 dump ge1 sn1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 mult=2 m=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsu2 vctrl gu2 sp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsv2 dump gv2 sp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsd2 vctrl gd2 sn2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 mult=4 m=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmse2 dump ge2 sn2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 mult=4 m=4 ad=0.174 as=0.174 pd=1.78 ps=1.78

* dump follower and its bypass
* While UP or DN runs alone the dump carries the idle side's whole current, which the follower
* sources or sinks. The bypass takes the switch edges and the start of a lone pulse.
xfol vctrl dump pbias pfol pcas ncas iref vdd vss cp_fol
xcdumpa dump vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pF
xcdumpb dump vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pF, 3 pF in all keeps the dump within about 40 mV through a lone 1 ns pulse

* replica, two units, its switches held fully on like a steering switch that is on
xmrp rp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 mult=16 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrsp rep vss rp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrsn rep vdd rn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 mult=2 m=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmrn rn iref vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 mult=2 m=2 ad=4.06 as=4.06 pd=28.58 ps=28.58

* replica loop
* The amplifier sets vbp so the replica node sits at vctrl, which makes the up units match the down units there.
* It sees vctrl through a 160 kHz low-pass. Tracking vctrl at the loop's own frequencies made vbp move,
* which moved every idle unit's current into the dump and pulled it off vctrl.
xamprep rep vslow vbp pbias pcas ncas iref vdd vss cp_ota
xrslow vctrl vslow vss sky130_fd_pr__res_xhigh_po_0p35 l=136  $ about 1 MOhm
xcslow vslow vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF
xcc vbp rep sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Miller, about 1.8 pF across the replica source
.ends cp

* rail-to-rail folded-cascode amplifier
.subckt cp_ota inp inn out pbias pcas ncas nbias vdd vss

* input pairs
xmn1 fa inp tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, on from about 0.6 V
xmn2 fb inn tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 ga inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, on up to about 1.1 V at 1.71 V
xmp2 gb inn tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtn tn nbias vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 10 uA
xmtp tp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA

* folded cascode
xmta fa pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 15 uA
xmtb fb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmca mid pcas fa vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcb out pcas fb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna mid ncas ga vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb out ncas gb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa ga mid vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsb gb mid vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends cp_ota

* class-AB dump follower
* A rail-to-rail folded cascode drives a push-pull output whose gates are held apart by a floating
* class-AB control, so the output sources or sinks far more than its idle current.
.subckt cp_fol inp out pbias pfol pcas ncas nbias vdd vss

* input pairs, out on the mirror side
* The pairs stay small, because their gate capacitance to the body in weak inversion counts on node P.
* Pairs of 16/2 took the follower's offset from 2.9 to 1.6 mV (sigma) at 0.9 V but put 220 fF on P.
xmn1 fa out tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold, on from about 0.6 V
xmn2 fb inp tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1 ga out tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold, on up to about 1.1 V at 1.71 V
xmp2 gb inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtn tn nbias vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 10 uA
xmtp tp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA, the PMOS pair works alone at 0.4 V

* folded cascode
* Both branches carry the class-AB control, so the two halves see the same voltages. With the
* control in the output branch alone the output-side cascode left saturation at 0.4 V and the
* follower's offset was 3 to 7 mV there.
xmta fa pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 15 uA, long and large because the folding devices set most of the offset
xmtb fb pfol vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmca mp pcas fa vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascodes on pcas and ncas
xmcb hp pcas fb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna mn ncas ga vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb hn ncas gb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa ga mn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long; more gate area put a mirror pole near 20 MHz
xmsb gb mn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* floating class-AB control, in both branches
xmap hp abp hn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floating control, sets the output gates' spacing
xman hp abn hn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmapm mp abp mn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the same control in the mirror branch
xmanm mp abn mn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control bias, two diodes from each rail, 10 uA
* Each stack copies an output device and a control device, which sets the output's idle current.
* Every device of the stacks and the output is low-threshold. Two standard PMOS diodes need about
* 2 V and left the control off.
xmbp1 bp1 bp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.67 l=0.35 ad=0.484 as=0.484 pd=3.92 ps=3.92 $ a seventh of the output PMOS
xmbp2 abp abp bp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the control PMOS
xmbpi abp nbias vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 10 uA
xmbn1 bn1 bn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.67 l=0.35 ad=0.774 as=0.774 pd=6.92 ps=6.92 $ a seventh of the output NMOS
xmbn2 abn abn bn1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the control NMOS
xmbni abn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA
* push-pull output, about 100 uA idle
* The outputs are 0.35 um long, because at 0.15 um their current followed the dump voltage.
xmop out hp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sources 0.5 mA with the dump at 1.4 V
xmon out hn vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ sinks 0.5 mA with the dump at 0.4 V, and matches the PMOS's gm

* Miller compensation with nulling resistors
xccp out zp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, about 60 deg of margin with the 3 pF bypass
xccn out zn sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF
xrzp zp hp vss sky130_fd_pr__res_high_po_0p35 l=2 $ about 2 kOhm, moves the zero into the left half plane
xrzn zn hn vss sky130_fd_pr__res_high_po_0p35 l=2
.ends cp_fol

.subckt cp_delay in out vdd vss
xi_in in vss vss vdd vdd in_b sky130_fd_sc_hd__inv_1
xr in_b slow vss sky130_fd_pr__res_high_po_0p35 l=162  $ 150 k, the filter's delay resistor kind
xc slow vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25  $ 0.3 pF, about 30 ns to the inverter threshold
xi_out slow vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends cp_delay

* make-before-break delay
.subckt cp_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ weak pull-up, sets UP's width against DN's
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends cp_inv

.subckt cp_invd a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, because the DN gates' rising edges are slower
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends cp_invd

* first gate stage, drives eight final stages
.subckt cp_nand a b y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight final stages at about 50 ps edges
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna y a x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb x b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cp_nand

.subckt cp_nor a b y vdd vss
xmpa y a x vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so the dump switch's turn-off follows within 50 ps
xmpb x b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cp_nor

* final gate stage of one unit, static select s and pulse p
.subckt cp_fnand s p y vdd vss
xmps y s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit's switch gate and its wire
xmpp y p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnp y p x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns x s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cp_fnand

.subckt cp_fnor s p y vdd vss
xmpp y p x vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series PMOS, half again the NAND's pull-up
xmps x s vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnp y p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmns y s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends cp_fnor

* filter buffer

.subckt cmbuf inp out en ibias vdd vss

* enable
xmi1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ local inverse of en
xmi2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmen ibias en nb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ passes ibias, off when disabled
xmpd nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds the NMOS bias line low when disabled
xmpu pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds the PMOS bias line high when disabled
xmvbp_off vbp enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks the PMOS cascode gate low so it restarts from below
xmvbn_off vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks the NMOS cascode gate low, which opens every path from the parked o1 through the summing stage
xmvref_off vref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks the steering reference high
xmpo_off o1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ turns the output PMOS off, so the output floats
xmtp_off tp enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks the PMOS tail low, so the pair wakes from off

* bias lines
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=0.87 as=0.87 pd=6.435 ps=6.435  $ 20 uA diode, about 0.75 V at typical, in the 4 um finger of the nb mirrors
xmnr1 pb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA into the PMOS reference, one finger of the diode
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.25 l=4 m=2 ad=0.9244 as=0.9244 pd=6.81 ps=6.81  $ PMOS reference, 10 uA, drawn as the tail and top sources so the ratios hold
xmnr2 vbp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2.5 uA for the PMOS cascode gate, a narrow finger because its ratio hardly matters
xmpcb vbp vbp pcs vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak lvt diode, leaves about 0.5 V across the top sources
xmpcb_on pcs enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ opens the diode when disabled, so xmvbp_off parks vbp without current
xmpcn vbn pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.875 l=2 ad=0.2538 as=0.2538 pd=2.33 ps=2.33  $ 2.5 uA for the NMOS cascode gate
xmncb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak diode, leaves about 0.4 V across the bottom mirror
xmprf vref pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.875 l=2 ad=0.2538 as=0.2538 pd=2.33 ps=2.33  $ 2.5 uA for the steering reference
xmnrf vref vref rfs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ steering reference near 0.7 V, inside both pairs' range at 1.71 V
xmnrf_on rfs en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ opens the diode when disabled, so xmvref_off parks vref without current

* Pull the PMOS bias line down hard while it is still near vdd after enable. The 10 uA
* reference alone takes over 100 ns to slew that line, longer than the precharge window.
xmks1 pbl pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long and narrow, so the sense trips near 0.6 V
xmks2 pbl pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkn1 kick pbl kx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ kick = en and pb high
xmkn2 kx enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn3 kick pbl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkn4 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkick pb kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 100 uA, stops once pb is below the trip point

* tail and current steering
xmpt tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.25 l=4 m=5 ad=0.7395 as=0.7395 pd=5.448 ps=5.448  $ 25 uA tail, five fingers of the reference
xmps sw vref tp tp sky130_fd_pr__pfet_01v8_lvt w=8 l=1.2 m=5 ad=1.392 as=1.392 pd=9.948 ps=9.948  $ takes the tail from the PMOS pair above about 0.7 V
xmns sw sw vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 m=2 ad=1.044 as=1.044 pd=7.635 ps=7.635  $ steered current into the NMOS tail
xmnt tn sw vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 m=2 ad=1.044 as=1.044 pd=7.635 ps=7.635

* Input pairs, out on the mirror side. The PMOS wells sit on vdd, not on the tail, because
* a well that follows the tail at enable drags the pair's gate charge into node X.
xmp1 fn1 out tp vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=1.2 m=8 ad=2.2656 as=2.2656 pd=15.9875 ps=15.9875  $ 120 um2 for offset
xmp2 fn2 inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=1.2 m=8 ad=2.2656 as=2.2656 pd=15.9875 ps=15.9875
xmn1 fp1 out tn vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=2 m=4 ad=1.1419 as=1.1419 pd=8.31 ps=8.31  $ 42 um2 for offset, W/L up for the crossover above 1 V
xmn2 fp2 inp tn vss sky130_fd_pr__nfet_01v8_lvt w=5.25 l=2 m=4 ad=1.1419 as=1.1419 pd=8.31 ps=8.31

* folded cascode summing stage
xmp3 fp1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.25 l=4 m=6 ad=0.8217 as=0.8217 pd=6.0533 ps=6.0533  $ 30 uA, six fingers of the reference, long and large to keep its share of offset low
xmp4 fp2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.25 l=4 m=6 ad=0.8217 as=0.8217 pd=6.0533 ps=6.0533
xmp5 a1 vbp fp1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=2 ad=1.0875 as=1.0875 pd=7.935 ps=7.935  $ lvt cascode, keeps headroom at 1.71 V
xmp6 o1 vbp fp2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=2 ad=1.0875 as=1.0875 pd=7.935 ps=7.935
xmn7 a1 vbn fn1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn8 o1 vbn fn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn5 fn1 a1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ mirror in the feedback path, area against phase margin
xmn6 fn2 a1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* output stage
xmpo out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ short for a small gate on o1, and 0.18 rather than 0.15 to hold the off leakage
xmno out nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=7 ad=0.6629 as=0.6629 pd=4.9029 ps=4.9029  $ 70 uA sink, seven fingers of the bias diode

* compensation
xcc out cz sky130_fd_pr__cap_mim_m3_1 w=19 l=19  $ about 0.72 pF
xrz cz o1 vss sky130_fd_pr__res_high_po_0p69 l=15.5  $ about 7.3 kOhm, zero well below the crossover for phase lead
.ends cmbuf
