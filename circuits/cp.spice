* lakcap charge pump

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

* pass the pulses to the switches, or park them on the dump when en is low
* All four paths are the same transmission gate, so they add delay but no width skew.
xmtngu upb eb gu vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtpgu upb enb gu vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpullgu gu eb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtngv up eb gv vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtpgv up enb gv vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpullgv gv enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtngd dn eb gd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtpgd dn enb gd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpullgd gd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtnge dnb eb ge vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtpge dnb enb ge vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpullge ge eb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
* Each unit has its own switch pair at the replica's size, so every code sees the replica's drop.
xmsub vctrl gu spb vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=1 m=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsvb dump gv spb vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=1 m=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsdb vctrl gd snb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmseb dump ge snb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsu0 vctrl gu sp0 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=1 m=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsv0 dump gv sp0 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=1 m=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsd0 vctrl gd sn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmse0 dump ge sn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsu1 vctrl gu sp1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=2 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsv1 dump gv sp1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=2 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsd1 vctrl gd sn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmse1 dump ge sn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsu2 vctrl gu sp2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=4 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsv2 dump gv sp2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=4 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmsd2 vctrl gd sn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmse2 dump ge sn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica, two units, switches held on
xmrp rp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 mult=16 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrsp rep vss rp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 mult=2 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmrsn rep vdd rn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrn rn iref vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 mult=2 m=2 ad=4.06 as=4.06 pd=28.58 ps=28.58

* replica loop
* The amplifier sets vbp so the replica node sits at vctrl, which makes the up units match the down units there.
* It sees vctrl through a 160 kHz low-pass. Tracking vctrl at the loop's own frequencies made vbp move,
* which moved every idle unit's current into the dump node and pulled it off vctrl.
xamprep rep vslow vbp pbias pcas ncas iref vdd vss cp_ota
xrslow vctrl vslow vss sky130_fd_pr__res_xhigh_po_0p35 l=136  $ about 1 MOhm
xcslow vslow vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF
xcc vbp rep sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Miller, about 1.8 pF across the replica source

* dump follower
* No capacitor on the dump node, and the amplifier runs at 1.5 times the replica's current,
* so the follower tracks vctrl to well above the loop bandwidth.
* The idle units' drains (about 230 fF at code 2) land on vctrl at every pulse, and any lag
* of the dump behind vctrl becomes a charge error in each cycle.
xampdump vctrl dump dump pbias pcas ncas iref vdd vss cp_ota_dump

* wire loads
cw_vctrl vctrl vss 10f
cw_gu gu vss 2f
cw_gv gv vss 2f
cw_gd gd vss 2f
cw_ge ge vss 2f
cw_dump dump vss 5f
cw_vslow vslow vss 2f
cw_spb spb vss 3f
cw_sp0 sp0 vss 3f
cw_sp1 sp1 vss 3f
cw_sp2 sp2 vss 3f
cw_snb snb vss 3f
cw_sn0 sn0 vss 3f
cw_sn1 sn1 vss 3f
cw_sn2 sn2 vss 3f
cw_vbp vbp vss 5f
cw_rep rep vss 2f
cw_iref iref vss 5f
cw_pbias pbias vss 2f
cw_pcas pcas vss 2f
cw_ncas ncas vss 2f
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

cw_mid mid vss 2f
cw_out out vss 2f
.ends cp_ota

.subckt cp_delay in out vdd vss
xi_in in vss vss vdd vdd in_b sky130_fd_sc_hd__inv_1
xr in_b slow vss sky130_fd_pr__res_high_po_0p35 l=162  $ 150 k, the filter's delay resistor kind
xc slow vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25  $ 0.3 pF, about 30 ns to the inverter threshold
xi_out slow vss vss vdd vdd out sky130_fd_sc_hd__inv_1
cw_slow slow vss 2f
.ends cp_delay

* the same amplifier at 1.5 times the current, for the dump follower
.subckt cp_ota_dump inp inn out pbias pcas ncas nbias vdd vss

* input pairs
xmn1 fa inp tn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ low threshold, on from about 0.6 V
xmn2 fb inn tn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmp1 ga inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ low threshold, on up to about 1.1 V at 1.71 V
xmp2 gb inn tp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmtn tn nbias vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=2 ad=1.218 as=1.218 pd=9.27 ps=9.27 $ 10 uA
xmtp tp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.87 ps=30.87 $ 10 uA

* folded cascode
xmta fa pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=1 ad=6.525 as=6.525 pd=45.87 ps=45.87 $ 15 uA
xmtb fb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=1 ad=6.525 as=6.525 pd=45.87 ps=45.87
xmca mid pcas fa vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.87 ps=30.87
xmcb out pcas fb vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.87 ps=30.87
xmna mid ncas ga vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmnb out ncas gb vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmsa ga mid vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.87 ps=15.87
xmsb gb mid vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.87 ps=15.87

cw_mid mid vss 2f
cw_out out vss 2f
.ends cp_ota_dump
