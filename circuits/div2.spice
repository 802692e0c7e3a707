* CML divide-by-2

.subckt div2 inp inn outp outn ibias vdd vss

* mirror the bias
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 uA, long L for mirror accuracy

* track the inverted output while inp is high
xmaster inp inn outn outp qmp qmn ibias vdd vss div2_latch

* pass it on while inn is high
xslave inn inp qmp qmn outp outn ibias vdd vss div2_latch

cw_qmp qmp vss 4f
cw_qmn qmn vss 4f
cw_outp outp vss 6f
cw_outn outn vss 6f
cw_ibias ibias vss 5f
.ends div2

* CML latch
.subckt div2_latch ck ckb d db q qb nbias vdd vss

* load each side
xrp vdd q vss sky130_fd_pr__res_high_po_0p69 l=1.4 $ about 1.2 kOhm with heads
xrn vdd qb vss sky130_fd_pr__res_high_po_0p69 l=1.4

* sense the input
xmdp qb d track vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steers the whole tail on the CML swing
xmdn q db track vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold the state
xmhp qb q hold vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps its state down to 1 GHz at ff, 125 C, 1.71 V
xmhn q qb hold vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switch between sense and hold
xmct track ck tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a switch in triode on the tank swing
xmch hold ckb tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* set the tail current
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 mult=4 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.48 mA a latch

cw_q q vss 3f
cw_qb qb vss 3f
cw_track track vss 2f
cw_hold hold vss 2f
cw_tail tail vss 3f
.ends div2_latch
