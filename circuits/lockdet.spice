* Pump pulse lock detector

.subckt lockdet up dn fb phase_bad ref_miss vdd vss

* delay each pulse by tau
* Three of the detector's reset delay stages and one of its reset drivers give
* about 140 ps at tt. The samplers need next to no setup time, so an offset
* above about 110 to 175 ps, by corner, is flagged.
xdlyu1n upd1 up vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ the reset path's delay stage, light load on up
xdlyu1p upd1 up vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ twice the nfet
xdlyu2n upd2 upd1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xdlyu1n
xdlyu2p upd2 upd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as xdlyu1p
xdlyu3n upd3 upd2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xdlyu1n
xdlyu3p upd3 upd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as xdlyu1p
xdlyu4n upd upd3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the reset path's driver, into two sampler clocks
xdlyu4p upd upd3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet

xdlyd1n dnd1 dn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xdlyu1n
xdlyd1p dnd1 dn vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as xdlyu1p
xdlyd2n dnd2 dnd1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xdlyu2n
xdlyd2p dnd2 dnd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as xdlyu2p
xdlyd3n dnd3 dnd2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xdlyu3n
xdlyd3p dnd3 dnd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as xdlyu3p
xdlyd4n dnd dnd3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xdlyu4n
xdlyd4p dnd dnd3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xdlyu4p

* sample dn on the delayed up edge
* A true single-phase flip-flop: the first stage follows the inverse of dn while
* the clock is low, the second evaluates on the rising clock, and the third
* holds the sample. The race between dn and the clock lies in the first two
* stages alone.
xinap pia dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follows dn while the clock is low
xincap xa upd pia vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the first stage on a low clock
xinan xa dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls x low as dn rises, the data side of the race
xpreap ya upd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges y while the clock is low
xevan ya xa nea vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ evaluates when dn was low, wide for matching
xevcan nea upd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the clock side of the race
xholdap qba ya vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets qb when y discharged
xholdcan qba upd nha vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears qb only while the clock is high
xholdan nha ya vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears qb when y stayed high
xoutan dnseen qba vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sample to the flag gate
xoutap dnseen qba vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ sample to the flag gate
xkeepan qba dnseen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long weak keeper, holds qb through the low clock
xkeepap qba dnseen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long weak keeper, holds qb through the low clock

* sample up on the delayed dn edge
xinbp pib up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xinap
xincbp xb dnd pib vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xincap
xinbn xb up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinan
xprebp yb dnd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpreap
xevbn yb xb neb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xevan
xevcbn neb dnd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xevcan
xholdbp qbb yb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xholdap
xholdcbn qbb dnd nhb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xholdcan
xholdbn nhb yb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xholdan
xoutbn upseen qbb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xoutan
xoutbp upseen qbb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as xoutap
xkeepbn qbb upseen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xkeepan
xkeepbp qbb upseen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xkeepap

* flag the cycle on either low sample
xflag dnseen upseen vss vss vdd vdd phase_bad sky130_fd_sc_hd__nand2_2 $ drives the line to the logic

* flag DN left set from the previous cycle
* fb clocks this flip-flop before its own DN edge, which comes the detector's
* whole fb-to-dn delay later, so it samples the previous cycle's DN.
* DN is still set only when no reference edge cleared it.
xffmiss fb dn vss vss vdd vdd ref_miss sky130_fd_sc_hd__dfxtp_1 $ no reset, the first fb edge sets its state

* wire loads
cw_upd1 upd1 vss 1f
cw_upd2 upd2 vss 1f
cw_upd3 upd3 vss 1f
cw_upd upd vss 2f
cw_dnd1 dnd1 vss 1f
cw_dnd2 dnd2 vss 1f
cw_dnd3 dnd3 vss 1f
cw_dnd dnd vss 2f
cw_xa xa vss 1f
cw_ya ya vss 1f
cw_qba qba vss 1f
cw_xb xb vss 1f
cw_yb yb vss 1f
cw_qbb qbb vss 1f
cw_dnseen dnseen vss 1f
cw_upseen upseen vss 1f
cw_phase_bad phase_bad vss 20f
cw_ref_miss ref_miss vss 20f
.ends
