* lakcap loop filter

.subckt lf p x bo r2 r1 r0 ry_en c1 c0 cp_pre park vdd vss

* control inverses
xi_r0_b r0 vss vss vdd vdd r0_b sky130_fd_sc_hd__inv_1
xi_r0_t r0_b vss vss vdd vdd r0_t sky130_fd_sc_hd__inv_1
xi_r1_b r1 vss vss vdd vdd r1_b sky130_fd_sc_hd__inv_1
xi_r1_t r1_b vss vss vdd vdd r1_t sky130_fd_sc_hd__inv_1
xi_r2_b r2 vss vss vdd vdd r2_b sky130_fd_sc_hd__inv_1
xi_r2_t r2_b vss vss vdd vdd r2_t sky130_fd_sc_hd__inv_1
xi_ry_en_b ry_en vss vss vdd vdd ry_en_b sky130_fd_sc_hd__inv_1
xi_ry_en_t ry_en_b vss vss vdd vdd ry_en_t sky130_fd_sc_hd__inv_1
xi_c0_b c0 vss vss vdd vdd c0_b sky130_fd_sc_hd__inv_1
xi_c0_t c0_b vss vss vdd vdd c0_t sky130_fd_sc_hd__inv_1
xi_c1_b c1 vss vss vdd vdd c1_b sky130_fd_sc_hd__inv_1
xi_c1_t c1_b vss vss vdd vdd c1_t sky130_fd_sc_hd__inv_1
xi_cp_pre_b cp_pre vss vss vdd vdd cp_pre_b sky130_fd_sc_hd__inv_1
xi_cp_pre_t cp_pre_b vss vss vdd vdd cp_pre_t sky130_fd_sc_hd__inv_1
xi_park_b park vss vss vdd vdd park_b sky130_fd_sc_hd__inv_1
xi_park_t park_b vss vss vdd vdd park_t sky130_fd_sc_hd__inv_1

* The P end of RY closes with cp_pre, ahead of the gear edge, so its switch charge
* lands in the passive gear. The bo end closes on the edge and its charge goes to the buffer.
xn_ryp ry_en cp_pre vss vss vdd vdd ryp_b sky130_fd_sc_hd__nor2_1
xi_ryp_t ryp_b vss vss vdd vdd ryp_t sky130_fd_sc_hd__inv_1

* unselected segments follow bo during cp_pre
xn_pre0 cp_pre_t c0_b vss vss vdd vdd pre0_b sky130_fd_sc_hd__nand2_1
xi_pre0_t pre0_b vss vss vdd vdd pre0_t sky130_fd_sc_hd__inv_1
xn_pre1 cp_pre_t c1_b vss vss vdd vdd pre1_b sky130_fd_sc_hd__nand2_1
xi_pre1_t pre1_b vss vss vdd vdd pre1_t sky130_fd_sc_hd__inv_1

* RX, base of four 2.58 k units, bits of 3.25 k units. The base is short by 3.7 k because
* two always-on switches and, in the passive code, two bit switches sit in series.
xrxb_0 p xb_1 vss sky130_fd_pr__res_high_po_0p69 l=4.36
xrxb_1 xb_1 xb_2 vss sky130_fd_pr__res_high_po_0p69 l=4.36
xrxb_2 xb_2 xb_3 vss sky130_fd_pr__res_high_po_0p69 l=4.36
xrxb_3 xb_3 xa vss sky130_fd_pr__res_high_po_0p69 l=4.36
xrx2_0 xa x2_1 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx2_1 x2_1 x2_2 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx2_2 x2_2 x2_3 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx2_3 x2_3 x2_4 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx2_4 x2_4 x2_5 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx2_5 x2_5 x2_6 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx2_6 x2_6 x2_7 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx2_7 x2_7 x2_8 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx2_8 x2_8 x2_9 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx2_9 x2_9 x2_10 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx2_10 x2_10 x2_11 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx2_11 x2_11 x2_12 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx2_12 x2_12 x2_13 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx2_13 x2_13 x2_14 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx2_14 x2_14 x2_15 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx2_15 x2_15 xb vss sky130_fd_pr__res_high_po_0p69 l=5.78
xswx2_0 xa xb r2_b r2_t vdd vss lf_sw
xswx2_1 xa xb r2_b r2_t vdd vss lf_sw
xswx2_2 xa xb r2_b r2_t vdd vss lf_sw
xswx2_3 xa xb r2_b r2_t vdd vss lf_sw
xrx1_0 xb x1_1 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx1_1 x1_1 x1_2 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx1_2 x1_2 x1_3 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx1_3 x1_3 x1_4 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx1_4 x1_4 x1_5 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx1_5 x1_5 x1_6 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx1_6 x1_6 x1_7 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx1_7 x1_7 xc vss sky130_fd_pr__res_high_po_0p69 l=5.78
xswx1_0 xb xc r1_b r1_t vdd vss lf_sw
xswx1_1 xb xc r1_b r1_t vdd vss lf_sw
xswx1_2 xb xc r1_b r1_t vdd vss lf_sw
xswx1_3 xb xc r1_b r1_t vdd vss lf_sw
xrx0_0 xc x0_1 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx0_1 x0_1 x0_2 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx0_2 x0_2 x0_3 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xrx0_3 x0_3 xd vss sky130_fd_pr__res_high_po_0p69 l=5.78
xswx0_0 xc xd r0_b r0_t vdd vss lf_sw
xswx0_1 xc xd r0_b r0_t vdd vss lf_sw
xswx0_2 xc xd r0_b r0_t vdd vss lf_sw
xswx0_3 xc xd r0_b r0_t vdd vss lf_sw
* always on, each matching a quarter of an RY end switch
xswxd_0 xd xe vdd vss vdd vss lf_sw
xswxd_1 xd xe vdd vss vdd vss lf_sw
xswxf_0 xe x vdd vss vdd vss lf_sw
xswxf_1 xe x vdd vss vdd vss lf_sw

* RY, a quarter of RX in every piece, switches four times as wide
xswyp_0 p ya ryp_t ryp_b vdd vss lf_sw4
xswyp_1 p ya ryp_t ryp_b vdd vss lf_sw4
xryb_0 ya yb vss sky130_fd_pr__res_high_po_0p69 l=4.36
xry2_0 yb y2_1 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xry2_1 y2_1 y2_2 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xry2_2 y2_2 y2_3 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xry2_3 y2_3 yc vss sky130_fd_pr__res_high_po_0p69 l=5.78
xswy2_0 yb yc r2_b r2_t vdd vss lf_sw4
xswy2_1 yb yc r2_b r2_t vdd vss lf_sw4
xswy2_2 yb yc r2_b r2_t vdd vss lf_sw4
xswy2_3 yb yc r2_b r2_t vdd vss lf_sw4
xry1_0 yc y1_1 vss sky130_fd_pr__res_high_po_0p69 l=5.78
xry1_1 y1_1 yd vss sky130_fd_pr__res_high_po_0p69 l=5.78
xswy1_0 yc yd r1_b r1_t vdd vss lf_sw4
xswy1_1 yc yd r1_b r1_t vdd vss lf_sw4
xswy1_2 yc yd r1_b r1_t vdd vss lf_sw4
xswy1_3 yc yd r1_b r1_t vdd vss lf_sw4
xry0_0 yd ye vss sky130_fd_pr__res_high_po_0p69 l=5.78
xswy0_0 yd ye r0_b r0_t vdd vss lf_sw4
xswy0_1 yd ye r0_b r0_t vdd vss lf_sw4
xswy0_2 yd ye r0_b r0_t vdd vss lf_sw4
xswy0_3 yd ye r0_b r0_t vdd vss lf_sw4
xswyb_0 ye bo ry_en_t ry_en_b vdd vss lf_sw4
xswyb_1 ye bo ry_en_t ry_en_b vdd vss lf_sw4

* integrating capacitor, 8 pF
xc x vss sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1  $ 8.0 pF

* Cp bank, 0.2 and 0.4 pF
xcp0 s0 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  $ 0.2 pF
xcp1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99  $ 0.4 pF
xswc0p_0 s0 p c0_t c0_b vdd vss lf_sw
xswc0p_1 s0 p c0_t c0_b vdd vss lf_sw
xswc0b_0 s0 bo pre0_t pre0_b vdd vss lf_sw
xswc1p_0 s1 p c1_t c1_b vdd vss lf_sw
xswc1p_1 s1 p c1_t c1_b vdd vss lf_sw
xswc1p_2 s1 p c1_t c1_b vdd vss lf_sw
xswc1p_3 s1 p c1_t c1_b vdd vss lf_sw
xswc1b_0 s1 bo pre1_t pre1_b vdd vss lf_sw
xswc1b_1 s1 bo pre1_t pre1_b vdd vss lf_sw

* park divider, on only while park is high
xmpk_top dt park_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ about 100 Ohm, 1 % of the leg
xrpk_top dt pm vss sky130_fd_pr__res_high_po_0p69 l=20.09  $ 10 k legs, 90 uA while parked
xrpk_bot pm db vss sky130_fd_pr__res_high_po_0p69 l=20.09
xmpk_bot db park_t vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 100 Ohm, 1 % of the leg
xswpk_0 pm p park_t park_b vdd vss lf_sw
xswpk_1 pm p park_t park_b vdd vss lf_sw

* wire loads
cw_p p vss 5f
cw_x x vss 5f
cw_bo bo vss 5f
cw_s0 s0 vss 2f
cw_s1 s1 vss 2f
cw_pm pm vss 2f
.ends lf

* Same W and L for both devices, so their gate charges largely cancel on every edge
.subckt lf_sw a b on onb vdd vss
xmn a on b vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ lvt, so the pair conducts mid window at 1.71 V
xmp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ shortest lvt PMOS
.ends lf_sw

.subckt lf_sw4 a b on onb vdd vss
xs0 a b on onb vdd vss lf_sw
xs1 a b on onb vdd vss lf_sw
xs2 a b on onb vdd vss lf_sw
xs3 a b on onb vdd vss lf_sw
.ends lf_sw4
