* Dividers at the highest band

* 5.6 GHz lies above the highest band at ff, so both dividers are checked beyond any frequency the VCO reaches
.param fin=5.6e9 vcm=1.4 vpk=0.5
.param tstep={1/(50*fin)} tstop={20n+6*32/fin}

* feed each divider from its own supply
vdd2 vdd2 0 {vdd}
vdd16 vdd16 0 {vdd}
vload vddl 0 {vdd}

* source the bias currents
ib2 vddl ib2 20u
ib16 vddl ib16 20u

* drive the tank swing through 50 Ohm and 20 fF a side
vsp srcp 0 sin({vcm} {vpk} {fin} 0 0 0)
vsn srcn 0 sin({vcm} {vpk} {fin} 0 0 180)
rsp srcp inp 50
rsn srcn inn 50
csp inp 0 20f
csn inn 0 20f

* chain the dividers
xdiv2 inp inn d2p d2n ib2 vdd2 0 div2
xdiv16 d2p d2n fb ib16 vdd16 0 div16

* load fb with the pfd input, its wire and the half flip-flop
xpfdin fb 0 0 vddl vddl fbb sky130_fd_sc_hd__inv_2
cfbw fb 0 20f
xhalf fb halfd 0 0 vddl vddl halfq halfd sky130_fd_sc_hd__dfxbp_1

* preset the div2 state
* The balanced state of the symmetric div2 is an equilibrium, so one side is set high to keep the start off numerical noise.
.ic v(d2p)=1.7 v(d2n)=1.25 v(xdiv2.qmp)=1.25 v(xdiv2.qmn)=1.7

.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
run
let vmid = v(vdd2)[0]/2
let vin = v(inp) - v(inn)
let vdiv2 = v(d2p) - v(d2n)

* mark every figure missing until its measure succeeds
let tfb0 = -1
let tfb1 = -1
let tfb2 = -1
let tfb3 = -1
let tfb4 = -1
let tina = -1
let tinb = -1
let t4 = -1
let t3 = -1
let t2 = -1
let t1 = -1
let tck = -1
let td2 = -1
let tin = -1
let idd2 = 1
let idd16 = 1

* time five fb rising edges after start-up
meas tran tfb0 when v(fb)=vmid rise=1 from=20n >> measures.log
meas tran tfb1 when v(fb)=vmid rise=2 from=20n >> measures.log
meas tran tfb2 when v(fb)=vmid rise=3 from=20n >> measures.log
meas tran tfb3 when v(fb)=vmid rise=4 from=20n >> measures.log
meas tran tfb4 when v(fb)=vmid rise=5 from=20n >> measures.log

* time 128 input cycles over the same span
meas tran tina when vin=0 rise=1 from=20n >> measures.log
meas tran tinb when vin=0 rise=129 from=20n >> measures.log

* trace the fb edge at tfb2 back to the input crossing that launched it
let lo = tfb2 - 0.5n
let hi = tfb2
meas tran t4 when v(xdiv16.q4)=vmid fall=last from=$&lo to=$&hi >> measures.log
let lo = t4 - 1n
let hi = t4
meas tran t3 when v(xdiv16.q3)=vmid rise=last from=$&lo to=$&hi >> measures.log
let lo = t3 - 1n
let hi = t3
meas tran t2 when v(xdiv16.q2)=vmid rise=last from=$&lo to=$&hi >> measures.log
let lo = t2 - 0.5n
let hi = t2
meas tran t1 when v(xdiv16.q1)=vmid rise=last from=$&lo to=$&hi >> measures.log
let lo = t1 - 0.3n
let hi = t1
meas tran tck when v(xdiv16.ckp)=vmid rise=last from=$&lo to=$&hi >> measures.log
let lo = tck - 0.3n
let hi = tck
meas tran td2 when vdiv2=0 rise=last from=$&lo to=$&hi >> measures.log

* the slave latch opens as the input difference falls through zero
let lo = td2 - 0.16n
let hi = td2
meas tran tin when vin=0 fall=last from=$&lo to=$&hi >> measures.log

* supply currents over four whole fb periods
meas tran idd2 avg i(vdd2) from=$&tfb0 to=$&tfb4 >> measures.log
meas tran idd16 avg i(vdd16) from=$&tfb0 to=$&tfb4 >> measures.log

let found = (tfb4 gt 0) and (tinb gt 0) and (tin gt 0) and (idd2 lt 0) and (idd16 lt 0)
if ( found )
  let period = (tinb - tina)/128
  let r1 = (tfb1 - tfb0)/period
  let r2 = (tfb2 - tfb1)/period
  let r3 = (tfb3 - tfb2)/period
  let r4 = (tfb4 - tfb3)/period

  * keep the fb period farthest from 32 input cycles
  let worst = r1
  if ( abs(r2 - 32) gt abs(worst - 32) )
    let worst = r2
  end
  if ( abs(r3 - 32) gt abs(worst - 32) )
    let worst = r3
  end
  if ( abs(r4 - 32) gt abs(worst - 32) )
    let worst = r4
  end

  let ratio = floor(worst*100 + 0.5)/100
  let f_in_ghz = 1e-9/period
  let delay_ns = (tfb2 - tin)*1e9
  let idd_div2_ma = -idd2*1e3
  let idd_div16_ma = -idd16*1e3
  echo "ratio = $&ratio"
  echo "f_in_ghz = $&f_in_ghz"
  echo "delay_ns = $&delay_ns"
  echo "idd_div2_ma = $&idd_div2_ma"
  echo "idd_div16_ma = $&idd_div16_ma"
else
  echo "ERROR: a divider measure found no event"
end
.endc

.end
