* lakcap buffer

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
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 uA diode, about 0.75 V at typical
xmnr1 pb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA into the PMOS reference
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ PMOS reference, 10 uA
xmnr2 vbp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2.5 uA for the PMOS cascode gate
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
xmpt tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=2 ad=2.436 as=2.436 pd=17.38 ps=17.38  $ 24 uA tail
xmps sw vref tp tp sky130_fd_pr__pfet_01v8_lvt w=40 l=1.2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ takes the tail from the PMOS pair above about 0.7 V
xmns sw sw vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78  $ steered current into the NMOS tail
xmnt tn sw vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78

* Input pairs, out on the mirror side. The PMOS wells sit on vdd, not on the tail, because
* a well that follows the tail at enable drags the pair's gate charge into node X.
xmp1 fn1 out tp vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1.2 ad=29 as=29 pd=200.58 ps=200.58  $ 120 um2 for offset
xmp2 fn2 inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1.2 ad=29 as=29 pd=200.58 ps=200.58
xmn1 fp1 out tn vss sky130_fd_pr__nfet_01v8_lvt w=21 l=2 ad=6.09 as=6.09 pd=42.58 ps=42.58  $ 42 um2 for offset, W/L up for the crossover above 1 V
xmn2 fp2 inp tn vss sky130_fd_pr__nfet_01v8_lvt w=21 l=2 ad=6.09 as=6.09 pd=42.58 ps=42.58

* folded cascode summing stage
xmp3 fp1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=25.5 l=4 ad=7.395 as=7.395 pd=51.58 ps=51.58  $ 28 uA, long and large to keep its share of offset low
xmp4 fp2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=25.5 l=4 ad=7.395 as=7.395 pd=51.58 ps=51.58
xmp5 a1 vbp fp1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ lvt cascode, keeps headroom at 1.71 V
xmp6 o1 vbp fp2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn7 a1 vbn fn1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn8 o1 vbn fn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn5 fn1 a1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ mirror in the feedback path, area against phase margin
xmn6 fn2 a1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output stage
xmpo out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ gm near 1 mS for the RY and Cp load
xmno out nb vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 75 uA sink, 3.75 times the bias diode

* compensation
xcc out cz sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ about 0.5 pF
xrz cz o1 vss sky130_fd_pr__res_high_po_0p69 l=14  $ about 6.6 kOhm, zero below the crossover for phase lead

* wire loads
cw_o1 o1 vss 5f
cw_out out vss 10f
cw_tp tp vss 5f
cw_tn tn vss 5f
cw_fp1 fp1 vss 3f
cw_fp2 fp2 vss 3f
cw_fn1 fn1 vss 3f
cw_fn2 fn2 vss 3f
cw_a1 a1 vss 3f
.ends cmbuf
