* Flip-flop divide-by-2

.subckt half in out vdd vss

* toggle on each rising edge
xff in qn vss vss vdd vdd q qn sky130_fd_sc_hd__dfxbp_1 $ smallest kit flip-flop with both outputs

* drive the clock root
xdrv q vss vss vdd vdd out sky130_fd_sc_hd__buf_2 $ into a clock tree root or a synchroniser

* wire loads
cw_q q vss 1f
cw_qn qn vss 1f
cw_out out vss 20f
.ends
