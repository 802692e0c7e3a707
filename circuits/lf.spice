* lakcap loop filter

.subckt lf p x bo r2 r1 r0 ry_en c1 c0 cp_pre park vdd vss

* control inverses
xi_park_b park vss vss vdd vdd park_b sky130_fd_sc_hd__inv_1
xi_park_t park_b vss vss vdd vdd park_t sky130_fd_sc_hd__inv_1
xi_c0_b c0 vss vss vdd vdd c0_b sky130_fd_sc_hd__inv_1
xi_c1_b c1 vss vss vdd vdd c1_b sky130_fd_sc_hd__inv_1

* RY bo end, closed through the precharge so the ladder sits at bo before it meets P
xn_ryb ry_en cp_pre vss vss vdd vdd ryb_b sky130_fd_sc_hd__nor2_1
xi_ryb_t ryb_b vss vss vdd vdd ryb_t sky130_fd_sc_hd__inv_1

* unselected segments follow bo during cp_pre
xn_pre0 cp_pre c0_b vss vss vdd vdd pre0_b sky130_fd_sc_hd__nand2_1
xi_pre0 pre0_b vss vss vdd vdd pre0 sky130_fd_sc_hd__inv_1
xn_pre1 cp_pre c1_b vss vss vdd vdd pre1_b sky130_fd_sc_hd__nand2_1
xi_pre1 pre1_b vss vss vdd vdd pre1 sky130_fd_sc_hd__inv_1

* Order the gear change inside the cell. The RY bits move first, while RY hangs on bo
* alone. About 10 ns after the edge the Cp segments start closing onto P while their
* precharge switches still hold them at bo, so bo holds P through them. RY meets P and
* RX takes its new code about 20 ns after the edge, and the precharge switches open near
* 50 ns. Every gate ramps over several ns, so channel charge drains to the held side.
xd_c0 c0 c0_d vdd vss lf_delay
xd_c1 c1 c1_d vdd vss lf_delay
xd_ry ry_en ry_d1 vdd vss lf_delay
xd_ry2 ry_d1 ry_d vdd vss lf_delay
xd_r0 r0 r0_d1 vdd vss lf_delay
xd_r0_2 r0_d1 r0_d vdd vss lf_delay
xd_r1 r1 r1_d1 vdd vss lf_delay
xd_r1_2 r1_d1 r1_d vdd vss lf_delay
xd_r2 r2 r2_d1 vdd vss lf_delay
xd_r2_2 r2_d1 r2_d vdd vss lf_delay
xd_pre0 pre0 pre0_d vdd vss lf_delay_long
xd_pre1 pre1 pre1_d vdd vss lf_delay_long

* ramped gate drives
xg_ryp ry_d ryp_on ryp_onb vdd vss lf_ramp
xg_ry0 r0 ry0_onb ry0_on vdd vss lf_ramp
xg_ry1 r1 ry1_onb ry1_on vdd vss lf_ramp
xg_ry2 r2 ry2_onb ry2_on vdd vss lf_ramp
xg_rx0 r0_d rx0_onb rx0_on vdd vss lf_ramp_slow
xg_rx1 r1_d rx1_onb rx1_on vdd vss lf_ramp_slow
xg_rx2 r2_d rx2_onb rx2_on vdd vss lf_ramp_slow
xg_cp0 c0_d cp0_on cp0_onb vdd vss lf_ramp
xg_cp1 c1_d cp1_on cp1_onb vdd vss lf_ramp
xg_pre0 pre0_d pre0_on pre0_onb vdd vss lf_ramp_slow
xg_pre1 pre1_d pre1_on pre1_onb vdd vss lf_ramp_slow

* RX from P: base, bit 0, bit 1, bit 2, two always-on switches. The shorted bits sit
* nearest X, so in the passive code their switches and resistors hang on X, not on P.
* Bits are 5.25 k units (21 k a code step) and the base four 4.38 k units, short by the
* switch resistance in series (two always-on pairs and, in the passive code, two shorted bits).
xrxb_0 p xb_1 vss sky130_fd_pr__res_high_po_0p69 l=8.16
xrxb_1 xb_1 xb_2 vss sky130_fd_pr__res_high_po_0p69 l=8.16
xrxb_2 xb_2 xb_3 vss sky130_fd_pr__res_high_po_0p69 l=8.16
xrxb_3 xb_3 xa vss sky130_fd_pr__res_high_po_0p69 l=8.16
xrx0_0 xa x0_1 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx0_1 x0_1 x0_2 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx0_2 x0_2 x0_3 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx0_3 x0_3 xb vss sky130_fd_pr__res_high_po_0p69 l=10.0
xswx0 xa xb rx0_on rx0_onb vdd vss lf_sw units=4
xrx1_0 xb x1_1 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx1_1 x1_1 x1_2 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx1_2 x1_2 x1_3 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx1_3 x1_3 x1_4 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx1_4 x1_4 x1_5 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx1_5 x1_5 x1_6 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx1_6 x1_6 x1_7 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx1_7 x1_7 xc vss sky130_fd_pr__res_high_po_0p69 l=10.0
xswx1 xb xc rx1_on rx1_onb vdd vss lf_sw units=4
xrx2_0 xc x2_1 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx2_1 x2_1 x2_2 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx2_2 x2_2 x2_3 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx2_3 x2_3 x2_4 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx2_4 x2_4 x2_5 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx2_5 x2_5 x2_6 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx2_6 x2_6 x2_7 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx2_7 x2_7 x2_8 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx2_8 x2_8 x2_9 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx2_9 x2_9 x2_10 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx2_10 x2_10 x2_11 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx2_11 x2_11 x2_12 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx2_12 x2_12 x2_13 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx2_13 x2_13 x2_14 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx2_14 x2_14 x2_15 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xrx2_15 x2_15 xd vss sky130_fd_pr__res_high_po_0p69 l=10.0
xswx2 xc xd rx2_on rx2_onb vdd vss lf_sw units=4
* always on, each matching an RY end switch
xswxd xd xe vdd vss vdd vss lf_sw units=2
xswxf xe x vdd vss vdd vss lf_sw units=2

* RY from P, a quarter of RX in every piece, switches four times as wide. The largest
* segment comes first, so the wide bit switches sit away from P in the multiplier gear.
xswyp p ya ryp_on ryp_onb vdd vss lf_sw units=8
xryb_0 ya yb vss sky130_fd_pr__res_high_po_0p69 l=8.16
xry2_0 yb y2_1 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xry2_1 y2_1 y2_2 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xry2_2 y2_2 y2_3 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xry2_3 y2_3 yc vss sky130_fd_pr__res_high_po_0p69 l=10.0
xswy2 yb yc ry2_on ry2_onb vdd vss lf_sw units=16
xry1_0 yc y1_1 vss sky130_fd_pr__res_high_po_0p69 l=10.0
xry1_1 y1_1 yd vss sky130_fd_pr__res_high_po_0p69 l=10.0
xswy1 yc yd ry1_on ry1_onb vdd vss lf_sw units=16
xry0_0 yd ye vss sky130_fd_pr__res_high_po_0p69 l=10.0
xswy0 yd ye ry0_on ry0_onb vdd vss lf_sw units=16
xswyb ye bo ryb_t ryb_b vdd vss lf_sw units=8

* integrating capacitor, 10 pF
xc x vss sky130_fd_pr__cap_mim_m3_1 w=70.71 l=70.71  $ 10.0 pF

* Cp bank, 0.2 and 0.4 pF
* One switch unit per 0.2 pF. Their gates couple into P before P is held, and the
* resulting pole above 400 MHz is well clear of the reference.
xcp0 s0 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  $ 0.2 pF
xcp1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99  $ 0.4 pF
xswc0p_0 s0 p cp0_on cp0_onb vdd vss lf_sw
xswc0b_0 s0 bo pre0_on pre0_onb vdd vss lf_sw
xswc1p s1 p cp1_on cp1_onb vdd vss lf_sw units=2
xswc1b s1 bo pre1_on pre1_onb vdd vss lf_sw units=2
* NMOS dummies on P, gates in antiphase, take back the channel charge that the segment
* switches draw from P near their threshold at the low end of the window. The PMOS side
* needs none, because its charge goes to the held segment.
xdmc0 p cp0_onb vss lf_dummy
xdmc1 p cp1_onb vss lf_dummy

* park divider, on only while park is high
xmpk_top dt park_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ about 100 Ohm, 1 % of the leg
xrpk_top dt pm vss sky130_fd_pr__res_high_po_0p69 l=20.09  $ 10 k legs, 90 uA while parked
xrpk_bot pm db vss sky130_fd_pr__res_high_po_0p69 l=20.09
xmpk_bot db park_t vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 100 Ohm, 1 % of the leg
xswpk pm p park_t park_b vdd vss lf_sw  $ one unit, light on P

* wire loads
cw_p p vss 5f
cw_x x vss 5f
cw_bo bo vss 5f
cw_s0 s0 vss 2f
cw_s1 s1 vss 2f
cw_pm pm vss 2f
.ends lf

* Same W and L for both devices, so their gate charges largely cancel on every edge.
* A switch of several units is one instance with the units as its multiplier.
.subckt lf_sw a b on onb vdd vss units=1
xmn a on b vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult={units} m={units}  $ lvt, so the pair conducts mid window at 1.71 V
xmp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult={units} m={units}  $ shortest lvt PMOS
.ends lf_sw

* Drain and source both on a, so all of its channel charge lands there
.subckt lf_dummy a on vss
xmn a on a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lf_dummy


.subckt lf_delay in out vdd vss
xi_in in vss vss vdd vdd in_b sky130_fd_sc_hd__inv_1
xr in_b slow vss sky130_fd_pr__res_high_po_0p35 l=54  $ 50 k
xc slow vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25  $ 0.3 pF, about 10 ns to the inverter threshold
xi_out slow vss vss vdd vdd out sky130_fd_sc_hd__inv_1
cw_slow slow vss 2f
.ends lf_delay

.subckt lf_delay_long in out vdd vss
xi_in in vss vss vdd vdd in_b sky130_fd_sc_hd__inv_1
xr in_b slow vss sky130_fd_pr__res_high_po_0p35 l=108  $ 100 k
xc slow vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, about 55 ns to the inverter threshold
xi_out slow vss vss vdd vdd out sky130_fd_sc_hd__inv_1
cw_slow slow vss 2f
.ends lf_delay_long

* on follows en and onb its inverse, each an RC ramp of about 5 ns
.subckt lf_ramp en on onb vdd vss
xi_en en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
xi_on en_b vss vss vdd vdd on_fast sky130_fd_sc_hd__inv_1
xr_on on_fast on vss sky130_fd_pr__res_high_po_0p35 l=54  $ 50 k
xc_on on vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07  $ 100 fF, so light and heavy switch groups ramp alike
xr_onb en_b onb vss sky130_fd_pr__res_high_po_0p35 l=54
xc_onb onb vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
.ends lf_ramp

* RX bits and precharge switches, about 15 ns
.subckt lf_ramp_slow en on onb vdd vss
xi_en en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
xi_on en_b vss vss vdd vdd on_fast sky130_fd_sc_hd__inv_1
xr_on on_fast on vss sky130_fd_pr__res_high_po_0p35 l=162  $ 150 k
xc_on on vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07  $ 100 fF
xr_onb en_b onb vss sky130_fd_pr__res_high_po_0p35 l=162
xc_onb onb vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
.ends lf_ramp_slow
