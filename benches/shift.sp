Gear shift on the filter from a cold start

.param tedge={20n+16*12.8n}

vsup vdd 0 {vdd}

* pump and buffer references
iref_cp05 vdd iref_cp05 20u
iref_buf05 vdd iref_buf05 20u
iref_cp09 vdd iref_cp09 20u
iref_buf09 vdd iref_buf09 20u
iref_cp13 vdd iref_cp13 20u
iref_buf13 vdd iref_buf13 20u

* control sequence, inverted at the sources because every line passes one kit inverter
vbuf_n buf_n 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vpre_n pre_n 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 {tedge} 0 {tedge+50p} {vdd})
vgear_n gear_n 0 pwl(0 {vdd} {tedge} {vdd} {tedge+50p} 0)
vgear gear 0 pwl(0 0 {tedge} 0 {tedge+50p} {vdd})
vhigh_n high_n 0 0
vlow_n low_n 0 {vdd}

* one pump, filter and buffer for each preset of node P
.subckt shift_lane p x bo buf_n pre_n gear_n gear high_n low_n iref_cp iref_buf vdd vss
xi_buf buf_n vss vss vdd vdd buf_en sky130_fd_sc_hd__inv_1
xi_pre pre_n vss vss vdd vdd cp_pre sky130_fd_sc_hd__inv_1
xi_ry gear_n vss vss vdd vdd ry_en sky130_fd_sc_hd__inv_1
xi_gear gear_n vss vss vdd vdd mult sky130_fd_sc_hd__inv_1
xi_pass gear vss vss vdd vdd pass sky130_fd_sc_hd__inv_1
xi_high high_n vss vss vdd vdd high sky130_fd_sc_hd__inv_1
xi_low low_n vss vss vdd vdd low sky130_fd_sc_hd__inv_1
xi_up low_n vss vss vdd vdd up sky130_fd_sc_hd__inv_1
xi_upb high_n vss vss vdd vdd upb sky130_fd_sc_hd__inv_1
xi_dn low_n vss vss vdd vdd dn sky130_fd_sc_hd__inv_1
xi_dnb high_n vss vss vdd vdd dnb sky130_fd_sc_hd__inv_1
xcpbuf up upb dn dnb p x bo high low pass high iref_cp buf_en iref_buf vdd vss cpbuf
xlf p x bo mult mult pass ry_en mult mult cp_pre low vdd vss lf
cvar p vss 0.25p
.ends shift_lane

xlane05 p05 x05 bo05 buf_n pre_n gear_n gear high_n low_n iref_cp05 iref_buf05 vdd 0 shift_lane
xlane09 p09 x09 bo09 buf_n pre_n gear_n gear high_n low_n iref_cp09 iref_buf09 vdd 0 shift_lane
xlane13 p13 x13 bo13 buf_n pre_n gear_n gear high_n low_n iref_cp13 iref_buf13 vdd 0 shift_lane

* cold start
.ic v(p05)=0.5 v(x05)=0.5 v(bo05)=0 v(xlane05.xlf.s0)=0 v(xlane05.xlf.s1)=0
.ic v(p09)=0.9 v(x09)=0.9 v(bo09)=0 v(xlane09.xlf.s0)=0 v(xlane09.xlf.s1)=0
.ic v(p13)=1.3 v(x13)=1.3 v(bo13)=0 v(xlane13.xlf.s0)=0 v(xlane13.xlf.s1)=0

* The print step also caps the time step. At 0.2 ns the step reads within 0.3 % of a 0.05 ns run
* (3.997 against 4.008 mV at tt), and at 0.5 ns within 0.4 % of a 0.2 ns run (3.169 against 3.180 mV)
* in 40 % less CPU time.
.tran 0.5n {tedge+110n}

* excursion of node P after the edge
.meas tran p05_ref find v(p05) at={tedge-0.2n}
.meas tran p05_hi max v(p05) from={tedge} to={tedge+100n}
.meas tran p05_lo min v(p05) from={tedge} to={tedge+100n}
.meas tran p09_ref find v(p09) at={tedge-0.2n}
.meas tran p09_hi max v(p09) from={tedge} to={tedge+100n}
.meas tran p09_lo min v(p09) from={tedge} to={tedge+100n}
.meas tran p13_ref find v(p13) at={tedge-0.2n}
.meas tran p13_hi max v(p13) from={tedge} to={tedge+100n}
.meas tran p13_lo min v(p13) from={tedge} to={tedge+100n}
.meas tran step_p05_mv param='1000*max(p05_hi-p05_ref, p05_ref-p05_lo)'
.meas tran step_p09_mv param='1000*max(p09_hi-p09_ref, p09_ref-p09_lo)'
.meas tran step_p13_mv param='1000*max(p13_hi-p13_ref, p13_ref-p13_lo)'
.meas tran step_max_mv param='max(step_p05_mv, max(step_p09_mv, step_p13_mv))'

.end
