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
xmcp pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L a fifth of the folding sources
xmdp ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdn ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L a fifth of the folding sinks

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

* pass the pulses to the switch drivers, or park them on the dump when en is low
* All four paths are the same transmission gate and driver, so they add delay but no width skew.
xmtngu up eb au vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtpgu up enb au vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpullgu au enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtngv upb eb av vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtpgv upb enb av vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpullgv av eb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtngd dnb eb ad vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtpgd dnb enb ad vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpullgd ad eb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtnge dn eb ae vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtpge dn enb ae vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpullge ae enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* switch drivers
* A switch that is on sits at its cascode level (vlowp or vonn) instead of a rail, so it stays
* saturated and holds its unit's drain still whichever way the unit is steered.
xdrvu au gu vlowp vdd vss cp_drvp
xdrvv av gv vlowp vdd vss cp_drvp
xdrvd ad gd vonn vdd vss cp_drvn
xdrve ae ge vonn vdd vss cp_drvn

* cascode levels for the switch gates, 100 uA each
* Every driver edge that turns a switch on moves its gate charge into the level, about 20 uA on
* average, so each level runs at five times that and holds within a few tens of mV.
xmlp vlowp vlowp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmlpn vlowp iref vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
xclp vlowp vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, holds the level through the drivers' edges
xmln vonn vonn vss vss sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlnp vonn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xcln vonn vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF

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

* steering switches
* Each unit has its own switch pair at the replica's size. The switches run saturated, so a unit's
* drain stays put whichever way it is steered.
xmsub vctrl gu spb vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=1 m=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsvb dumpp gv spb vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=1 m=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsdb vctrl gd snb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmseb dumpn ge snb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsu0 vctrl gu sp0 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=1 m=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsv0 dumpp gv sp0 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=1 m=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsd0 vctrl gd sn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmse0 dumpn ge sn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsu1 vctrl gu sp1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=2 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsv1 dumpp gv sp1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=2 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsd1 vctrl gd sn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmse1 dumpn ge sn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsu2 vctrl gu sp2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=4 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsv2 dumpp gv sp2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=4 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsd2 vctrl gd sn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmse2 dumpn ge sn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dumps, each a diode near the middle of the window
* An idle unit's drain then sees about the same switch drain voltage as when it feeds vctrl, which
* keeps the short switches' drain-induced shift of the drain small.
xmdumpp dumpp dumpp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdumpn dumpn dumpn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* replica, two units, switches held on at the cascode levels
xmrp rp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 mult=16 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrsp rep vlowp rp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=2 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmrsn rep vonn rn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn rn iref vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 mult=2 m=2 ad=4.06 as=4.06 pd=28.58 ps=28.58

* replica loop
* The amplifier sets vbp so the replica node sits at vctrl, which makes the up units match the down units there.
* It sees vctrl through a 160 kHz low-pass. Tracking vctrl at the loop's own frequencies made vbp move,
* which moved every idle unit's current into the dump node and pulled it off vctrl.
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

.subckt cp_delay in out vdd vss
xi_in in vss vss vdd vdd in_b sky130_fd_sc_hd__inv_1
xr in_b slow vss sky130_fd_pr__res_high_po_0p35 l=162  $ 150 k, the filter's delay resistor kind
xc slow vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25  $ 0.3 pF, about 30 ns to the inverter threshold
xi_out slow vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends cp_delay

* switch driver for the PMOS switches, vlowp on and about vdd - 0.6 V off
* The off level stops short of the rail so that the switch turns off about as far into the edge as
* its partner turns on. A full-rail swing left both switches of a pair off for some tens of ps, and
* the drain's recovery added some 30 % to the charge of a short pulse.
.subckt cp_drvp in out low vdd vss
xmp out in hp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmh vdd vdd hp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn out in low vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends cp_drvp

* switch driver for the NMOS switches, vonn on and about 0.25 V off
.subckt cp_drvn in out high vdd vss
xmp out in high vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn out in ln vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml vss vss ln ln sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cp_drvn

* filter buffer

.subckt cmbuf inp out en ibias vdd vss

* enable
xmi1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ local inverse of en
xmi2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmen ibias en nb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ passes ibias, off when disabled
xmpd nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds the NMOS bias line low when disabled
xmpu pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds the PMOS bias line high when disabled
xmvbp_off vbp enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks the PMOS cascode gate low so it restarts from below
xmvbn_off vbn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks the NMOS cascode gate high so it restarts from above
xmvref_off vref en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks the steering reference high
xmpo_off o1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ turns the output PMOS off, so the output floats
xmtp_off tp enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks the PMOS tail low, so the pair wakes from off

* bias lines
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 ad=0.87 as=0.87 pd=6.435 ps=6.435  $ 20 uA diode, about 0.75 V at typical, in the 4 um finger of the nb mirrors
xmnr1 pb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA into the PMOS reference, one finger of the diode
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.25 l=4 m=2 ad=0.9244 as=0.9244 pd=6.81 ps=6.81  $ PMOS reference, 10 uA, drawn as the tail and top sources so the ratios hold
xmnr2 vbp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2.5 uA for the PMOS cascode gate, a narrow finger because its ratio hardly matters
xmpcb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak lvt diode, leaves about 0.5 V across the top sources
xmpcn vbn pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.875 l=2 ad=0.2538 as=0.2538 pd=2.33 ps=2.33  $ 2.5 uA for the NMOS cascode gate
xmncb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak diode, leaves about 0.4 V across the bottom mirror
xmprf vref pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.875 l=2 ad=0.2538 as=0.2538 pd=2.33 ps=2.33  $ 2.5 uA for the steering reference
xmnrf vref vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ steering reference near 0.7 V, inside both pairs' range at 1.71 V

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
