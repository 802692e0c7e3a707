* Pump pulse lock detector

.subckt lockdet up dn fb phase_bad ref_miss vdd vss

* delay each pulse by tau
* Two buf_1, the reset path's cell, give about 150 ps at tt. One setup time
* comes off it, so an offset above 80 to 150 ps, by corner, is flagged.
xupd1 up vss vss vdd vdd upd1 sky130_fd_sc_hd__buf_1 $ light load on up
xupd2 upd1 vss vss vdd vdd upd sky130_fd_sc_hd__buf_1 $ second stage sets tau
xdnd1 dn vss vss vdd vdd dnd1 sky130_fd_sc_hd__buf_1 $ as xupd1
xdnd2 dnd1 vss vss vdd vdd dnd sky130_fd_sc_hd__buf_1 $ as xupd2

* sample each pulse on the other's delayed edge
xffdn upd dn vdd vss vss vdd vdd dnseen sky130_fd_sc_hd__dfrtp_1 $ smallest kit flip-flop
xffup dnd up vdd vss vss vdd vdd upseen sky130_fd_sc_hd__dfrtp_1 $ as xffdn

* flag the cycle on either low sample
xflag dnseen upseen vss vss vdd vdd phase_bad sky130_fd_sc_hd__nand2_2 $ drives the line to the logic

* flag DN left set from the previous cycle
* fb clocks this flip-flop before its own DN edge, which comes three gates
* and the detector's clock-to-Q later, so it samples the previous cycle's DN.
* DN is still set only when no reference edge cleared it.
xffmiss fb dn vss vss vdd vdd ref_miss sky130_fd_sc_hd__dfxtp_1 $ no reset, the first fb edge sets its state

* wire loads
cw_upd1 upd1 vss 1f
cw_upd upd vss 2f
cw_dnd1 dnd1 vss 1f
cw_dnd dnd vss 2f
cw_dnseen dnseen vss 1f
cw_upseen upseen vss 1f
cw_phase_bad phase_bad vss 20f
cw_ref_miss ref_miss vss 20f
.ends
