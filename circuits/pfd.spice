* Tri-state phase detector

.subckt pfd ref fb up upb dn dnb vdd vss

* square up the inputs
xref1 ref vss vss vdd vdd refn sky130_fd_sc_hd__inv_1 $ light load on the reference line
xref2 refn vss vss vdd vdd refc sky130_fd_sc_hd__inv_2 $ sharp clock edge into the flip-flop
xfb1 fb vss vss vdd vdd fbn sky130_fd_sc_hd__inv_1 $ same path as ref
xfb2 fbn vss vss vdd vdd fbc sky130_fd_sc_hd__inv_2

* state flip-flops, D held high
xffup refc vdd rstn vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_2 $ x2 output drives the pass gate and inv_4
xffdn fbc vdd rstn vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_2

* reset path
* The buf_1 adds only about 30 ps of overlap at ff. It gives the reset net a
* full-swing edge into four reset pins and keeps the reset pulse wide.
xrst qup qdn vss vss vdd vdd rstd sky130_fd_sc_hd__nand2_1 $ smallest load on qup and qdn
xrdly rstd vss vss vdd vdd rstn sky130_fd_sc_hd__buf_1 $ shortest kit delay with drive

* up and its complement
* Each complement goes through an always-on pass gate in place of an
* inverter, so both outputs see two stages and cross within about 10 ps.
xupa qup vss vss vdd vdd upn sky130_fd_sc_hd__inv_2 $ fan-out of 2 into inv_4
xupo upn vss vss vdd vdd up sky130_fd_sc_hd__inv_4 $ about 30 fF of switch gates and wire
xuptn qup vdd upt vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ delay matched to xupa
xuptp qup vss upt vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ delay matched to xupa
xupbo upt vss vss vdd vdd upb sky130_fd_sc_hd__inv_4 $ same load as up

* dn and its complement
xdna qdn vss vss vdd vdd dnn sky130_fd_sc_hd__inv_2 $ as xupa
xdno dnn vss vss vdd vdd dn sky130_fd_sc_hd__inv_4 $ as xupo
xdntn qdn vdd dnt vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xuptn
xdntp qdn vss dnt vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xuptp
xdnbo dnt vss vss vdd vdd dnb sky130_fd_sc_hd__inv_4 $ as xupbo

* wire loads
cw_refn refn vss 1f
cw_refc refc vss 2f
cw_fbn fbn vss 1f
cw_fbc fbc vss 2f
cw_qup qup vss 2f
cw_qdn qdn vss 2f
cw_rstd rstd vss 1f
cw_rstn rstn vss 3f
cw_upn upn vss 1f
cw_upt upt vss 1f
cw_dnn dnn vss 1f
cw_dnt dnt vss 1f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
.ends
