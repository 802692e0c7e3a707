* Clock output buffer

.subckt outbuf inp inn clk_p clk_n ibias vdd vss

* Tail mirror, 1:200 from 20 uA
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, low overdrive
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=200 $ 4 mA

* Input pair
* Use low-threshold devices to leave the tail some headroom, because the tank common mode is only 1.3 to 1.5 V.
xm1 clk_n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3 $ switches at 0.5 V peak, gate under 15 fF
xm2 clk_p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=3

* Loads, about 130 Ohm a side
xrp1 vdd clk_p vss sky130_fd_pr__res_high_po_5p73 l=3.2 $ two wide strips share the 2 mA
xrp2 vdd clk_p vss sky130_fd_pr__res_high_po_5p73 l=3.2
xrn1 vdd clk_n vss sky130_fd_pr__res_high_po_5p73 l=3.2
xrn2 vdd clk_n vss sky130_fd_pr__res_high_po_5p73 l=3.2

* Wire loads
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_tail tail vss 5f
cw_ibias ibias vss 20f
cw_clk_p clk_p vss 20f
cw_clk_n clk_n vss 20f

.ends outbuf
