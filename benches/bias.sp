* lakcap bias testbench

.param tramp=1u

vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xdut vdd iref_cp ibias_buf ibias_vco ibias_div2 ibias_div16 ibias_out vdd 0 bias

* consumer diodes, currents read by series sources
vmcp iref_cp dcp 0
vmbuf ibias_buf dbuf 0
vmvco ibias_vco dvco 0
vmd2 ibias_div2 dd2 0
vmd16 ibias_div16 dd16 0
vmout ibias_out dout 0
xlcp dcp dcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbuf dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvco dvco dvco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld2 dd2 dd2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld16 dd16 dd16 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlout dout dout 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* resistor of the loop filter's kind, 40 kOhm class, to show Icp x RX
vrx rxa 0 1
xrx rxa 0 0 sky130_fd_pr__res_high_po_0p35 l=40

.control
set num_threads=1

* operating point at the corner
op
let iref_cp_ua = i(vmcp)*1e6
let ibias_buf_ua = i(vmbuf)*1e6
let ibias_vco_ua = i(vmvco)*1e6
let ibias_div2_ua = i(vmd2)*1e6
let ibias_div16_ua = i(vmd16)*1e6
let ibias_out_ua = i(vmout)*1e6
let idd_bias_ua = -i(vsup)*1e6
let irx_v = i(vmcp)/abs(i(vrx))
echo "iref_cp_ua = $&iref_cp_ua"
echo "ibias_buf_ua = $&ibias_buf_ua"
echo "ibias_vco_ua = $&ibias_vco_ua"
echo "ibias_div2_ua = $&ibias_div2_ua"
echo "ibias_div16_ua = $&ibias_div16_ua"
echo "ibias_out_ua = $&ibias_out_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "iref_rx_v = $&irx_v"

* start-up from a supply ramp, every output within 20 % of its settled value 2 us after the ramp
tran 5n 8u
let startup_ok = 1
foreach probe vmcp vmbuf vmvco vmd2 vmd16 vmout
  meas tran start_$probe find i($probe) at=3u
  meas tran end_$probe find i($probe) at=8u
  let early = start_$probe
  let late = end_$probe
  if abs(early - late) > 0.2*late
    let startup_ok = 0
  end
  if late < 10u
    let startup_ok = 0
  end
end
echo "startup_ok = $&startup_ok"

* pump reference and its product with a filter resistor, cold then hot
option temp=-40
op
option temp=125
op
setplot const
let iref_cp_ua_cold = op2.i(vmcp)*1e6
let iref_cp_ua_hot = op3.i(vmcp)*1e6
let rx_cold = op2.i(vmcp)/abs(op2.i(vrx))
let rx_hot = op3.i(vmcp)/abs(op3.i(vrx))
let iref_rx_drift_pct = 200*abs(rx_hot - rx_cold)/(rx_hot + rx_cold)
echo "iref_cp_ua_cold = $&iref_cp_ua_cold"
echo "iref_cp_ua_hot = $&iref_cp_ua_hot"
echo "iref_rx_drift_pct = $&iref_rx_drift_pct"
.endc

.end
