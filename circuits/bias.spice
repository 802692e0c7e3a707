* lakcap bias

.subckt bias en iref_cp ibias_buf ibias_vco ibias_div2 ibias_div16 ibias_out vdd vss

* enable
xinven en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1

* beta multiplier, 10 uA a branch
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4
xrs ns vss vss sky130_fd_pr__res_high_po_0p35 l=11.5 $ sets 10 uA at tt
xmp1 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for the output match
xmp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* st is high until nb rises, and xmsk pushes current from pb into nb meanwhile.
xmsu st enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
xmsd st nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsk pb st nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shut down when en is low
xmoffp pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffn nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffs st enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, 20 uA each
xmob ibias_buf pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmov ibias_vco pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2 ibias_div2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo16 ibias_div16 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoo ibias_out pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half-supply divider, 4.5 uA
xrda vdd vh vss sky130_fd_pr__res_high_po_0p35 l=100
xrdb vh dbot vss sky130_fd_pr__res_high_po_0p35 l=100
xmdiv dbot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplifier holding vr at vh
xma1 oa vr ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma2 pv vh ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma3 oa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4 pv oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmat ta nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc pv vr sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ Miller compensation across the V/R source
xmpvoff pv en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pump reference, vdd/2 across res_high_po
* The current follows the supply and the resistor sheet, so the pump current times RX follows the supply alone.
xmvr vr pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrvr vr vss vss sky130_fd_pr__res_high_po_0p35 l=90 $ about 90 kOhm, 10 uA at 0.9 V
xmocp iref_cp pv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the V/R current

* wire loads
cw_pb pb vss 5f
cw_nb nb vss 2f
cw_pv pv vss 5f
cw_vh vh vss 2f
cw_vr vr vss 2f
cw_iref_cp iref_cp vss 20f
cw_ibias_buf ibias_buf vss 20f
cw_ibias_vco ibias_vco vss 30f
cw_ibias_div2 ibias_div2 vss 30f
cw_ibias_div16 ibias_div16 vss 30f
cw_ibias_out ibias_out vss 30f
.ends bias
