* CML-to-CMOS and TSPC divide-by-16

.subckt div16 inp inn fb tap restart ref ibias vdd vss

* sink the bias current
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ terminates the unused bias line

* couple the CML swing in
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, 50 MHz high-pass with the feedback resistor
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* amplify around the inverter threshold
xrfp gp ap vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kOhm, biases the inverter at its threshold
xrfn gn an vss sky130_fd_pr__res_high_po_0p35 l=50
xm1pn ap gp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 ad=0.49 as=0.49 pd=3.98 ps=3.98 $ lvt keeps overdrive at ss, -40 C, 1.71 V
xm1pp ap gp vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.48 as=1.48 pd=10.78 ps=10.78 $ 3x to lift the threshold off the lvt side
xm1nn an gn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 ad=0.49 as=0.49 pd=3.98 ps=3.98
xm1np an gn vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.48 as=1.48 pd=10.78 ps=10.78

* square up the clock
* ckn drives nothing. It matches the load on the inn side, so div2 stays balanced.
xm2pn ckp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ same threshold as the first inverter
xm2pp ckp ap vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18 $ full swing into the first TSPC clock at ss, -40 C, low cap, 6 GHz
xm2nn ckn an vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78
xm2np ckn an vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.83 as=1.83 pd=13.18 ps=13.18

* divide by 16
xt1 ckp q1 run vdd vss div16_tspc_held
xt2 q1 q2 vdd vss div16_tspc
xt3 q2 q3 vdd vss div16_tspc
xt4 q3 q4 vdd vss div16_tspc

* preset the stages while held
* While run is low the first stage cannot evaluate, so q1 stays low and
* every later clock stops. A TSPC output floats while its clock is low, so
* each later stage needs its own preset device. q1 to q3 low and q4 high is
* the count one input edge before fb rises, so the first clock edge after
* release ripples straight through to a rising fb. No preset fights a
* driver once the clocks have stopped.
xmr1 q1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest device, light load on q1
xmr2 q2 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr3 q3 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms4 q4 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* release on a reference edge
* restart clears the flip-flop at once. Once restart is low, the next rising
* ref edge clocks the tied-high D through and releases the divider. run rises
* at any phase of the divided clock, so a release late in a clock high phase
* can lose that edge and wait for the next one.
xrsb restart vss vss vdd vdd restartb sky130_fd_sc_hd__inv_1 $ light load on the logic's line
xrun ref vdd restartb vss vss vdd vdd run sky130_fd_sc_hd__dfrtp_1 $ smallest kit flip-flop with reset
xhold run vss vss vdd vdd hold sky130_fd_sc_hd__inv_1 $ three preset gates

* buffer fb with a kit inverter
xout q4 vss vss vdd vdd fb sky130_fd_sc_hd__inv_2

* buffer the third stage for the band search
xtap q3 vss vss vdd vdd tap sky130_fd_sc_hd__buf_2 $ 1.7 fF on q3, the smallest kit clock load

cw_gp gp vss 2f
cw_gn gn vss 2f
cw_ap ap vss 2f
cw_an an vss 2f
cw_ckp ckp vss 4f
cw_ckn ckn vss 4f
cw_q1 q1 vss 3f
cw_q2 q2 vss 3f
cw_q3 q3 vss 4f
cw_q4 q4 vss 2f
cw_fb fb vss 5f
cw_tap tap vss 2f
cw_restartb restartb vss 1f
cw_run run vss 3f
cw_hold hold vss 3f
.ends div16

* TSPC toggle stage
.subckt div16_tspc ck q vdd vss

* sample while ck is low
xmp1 n1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pull-up, wide
xmp2 a ck n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pull-up, wide
xmn1 a q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single device, small

* precharge, then evaluate on ck high
xmp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ precharge within half a 2.8 GHz cycle
xmn2 b a n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ evaluate stack
xmn3 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ evaluate stack

* drive the output while ck is high
xmp4 q b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the next clock
xmn4 q ck n3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the next clock
xmn5 n3 b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives the next clock

cw_a a vss 1f
cw_b b vss 1f
cw_q q vss 2f
.ends div16_tspc

* TSPC toggle stage that holds q low while run is low
.subckt div16_tspc_held ck q run vdd vss

* sample while ck is low
xmp1 n1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as div16_tspc
xmp2 a ck n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 a q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* precharge, then evaluate on ck high while run is high
* The gate is the evaluate stack's foot, off the clock and data inputs, so
* the CMOS clock keeps its full swing at ss, -40 C with low capacitance.
xmp3 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmn2 b a n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmn3 n2 ck n4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmn6 n4 run vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide foot, a static gate

* drive the output while ck is high
xmp4 q b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4 q ck n3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmn5 n3 b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

cw_a a vss 1f
cw_b b vss 1f
cw_q q vss 2f
.ends div16_tspc_held
