* Dividers at the highest band, restart and search tap

* 6.0 GHz lies above the highest band that the vco bench shows at any corner
.param fin=6.0e9 vcm=1.4 vpk=0.5
* 30 steps an input cycle read every restart delay within 3.3 ps of 50 steps, in 40 % less time (tt)
.param tstep={1/(30*fin)} tstop=112.8n
.param tref=6.4n tfirst=1n edge=40p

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

* drive ref as the pfd sees it, through a kit driver into the pfd's input inverter and half
* The source idles high because the driver inverts, so ref rises at tfirst
* plus the driver delay and every 6.4 ns after.
vrefs refs 0 pulse({vdd} 0 {tfirst} {edge} {edge} {tref/2-edge} {tref})
xdrvref refs 0 0 vddl vddl ref sky130_fd_sc_hd__inv_2
cw_ref ref 0 20f
xpfdinn refb ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfdinp refb ref vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhalfref ref halfrd 0 0 vddl vddl halfrq halfrd sky130_fd_sc_hd__dfxbp_1

* drive restart from a logic output, inverted by its driver
* restart is high from the start and is released at the ref edges near 20.2,
* 58.6, 71.4, 97.0 and 109.8 ns, which meet the divided clock at five phases
* a fifth of its cycle apart. The first release runs free for five fb periods.
vrsts rsts 0 pwl(0 0 16.9n 0 16.95n {vdd} 51.0n {vdd} 51.05n 0 55.3n 0 55.35n {vdd}
+ 62.1n {vdd} 62.15n 0 68.1n 0 68.15n {vdd} 74.9n {vdd} 74.95n 0 93.7n 0 93.75n {vdd}
+ 100.5n {vdd} 100.55n 0 106.9n 0 106.95n {vdd})
xdrvrst rsts 0 0 vddl vddl restart sky130_fd_sc_hd__inv_1
cw_restart restart 0 20f

* chain the dividers
xdiv2 inp inn d2p d2n ib2 vdd2 0 div2
xdiv16 d2p d2n fb tap restart ref ib16 vdd16 0 div16

* load fb with the pfd input, its wire, the half flip-flop and the lock detector's flip-flop
xfbinn fbb fb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbinp fbb fb vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmissclk fb 0 0 0 vddl vddl missq sky130_fd_sc_hd__dfxtp_1
cfbw fb 0 20f
xhalf fb halfd 0 0 vddl vddl halfq halfd sky130_fd_sc_hd__dfxbp_1

* load tap with the search counter's first flip-flop and its wire
xcount tap countd 0 0 vddl vddl countq sky130_fd_sc_hd__dfxtp_1
xcountinv countq 0 0 vddl vddl countd sky130_fd_sc_hd__inv_1
ctapw tap 0 20f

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
set failed = 0

* time each release
* The hold window of each release starts once the previous hold has forced
* fb low, so any fb edge while held shows as a negative delay.
set holdfrom = ( 11.9e-9 52.0e-9 63.1e-9 75.9e-9 101.5e-9 )
set refnear = ( 19.7e-9 58.1e-9 70.9e-9 96.5e-9 109.3e-9 )
let release = 1
let delay_min = 1
let delay_max = -1
while release le 5
  let tedge = -1
  let tfirst_fb = -1
  meas tran tedge when v(ref)=vmid rise=1 from=$refnear[$&release] >> measures.log
  meas tran tfirst_fb when v(fb)=vmid rise=1 from=$holdfrom[$&release] >> measures.log
  if (tedge gt 0) and (tfirst_fb gt 0)
    let delay_ps = (tfirst_fb - tedge)*1e12
    echo "restart_delay_ps = $&delay_ps"
    if ( release eq 1 ) or ( delay_ps lt delay_min )
      let delay_min = delay_ps
    end
    if ( release eq 1 ) or ( delay_ps gt delay_max )
      let delay_max = delay_ps
    end
    if release eq 1
      let trelease = tedge
    end
  else
    echo "ERROR: release $&release found no ref or fb edge"
    set failed = 1
  end
  let release = release + 1
end
if $failed eq 1
  let trelease = 20e-9
end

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

* time five fb rising edges after the first release
* The first edge after a release can come from the clock gate opening rather
* than from an input edge, so counting starts at the second.
meas tran tfb0 when v(fb)=vmid rise=2 from=$&trelease >> measures.log
meas tran tfb1 when v(fb)=vmid rise=3 from=$&trelease >> measures.log
meas tran tfb2 when v(fb)=vmid rise=4 from=$&trelease >> measures.log
meas tran tfb3 when v(fb)=vmid rise=5 from=$&trelease >> measures.log
meas tran tfb4 when v(fb)=vmid rise=6 from=$&trelease >> measures.log

* time eight tap rising edges over the same span, again from the second
let tap_edges = vector(8)
let edge_index = 0
while edge_index lt 8
  let tap_edge = -1
  let rise_count = edge_index + 2
  meas tran tap_edge when v(tap)=vmid rise=$&rise_count from=$&trelease >> measures.log
  let tap_edges[edge_index] = tap_edge
  let edge_index = edge_index + 1
end

* time 128 input cycles over the same span
meas tran tina when vin=0 rise=1 from=$&tfb0 >> measures.log
meas tran tinb when vin=0 rise=129 from=$&tfb0 >> measures.log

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

let found = (tfb4 gt 0) and (tinb gt 0) and (tin gt 0) and (idd2 lt 0) and (idd16 lt 0) and (tap_edges[7] gt 0)
if ( found ) and ( $failed eq 0 )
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

  * keep the tap period farthest from 16 input cycles
  * Spans of two tap periods are timed, because the load that the fourth
  * stage puts on q3 differs between its two states and moves alternate tap
  * edges by a few ps. A skipped edge still shows as 24 cycles a period.
  let tap_worst = 16
  let edge_index = 2
  while edge_index lt 8
    let tap_cycles = (tap_edges[edge_index] - tap_edges[edge_index - 2])/(2*period)
    if ( abs(tap_cycles - 16) gt abs(tap_worst - 16) )
      let tap_worst = tap_cycles
    end
    let edge_index = edge_index + 1
  end

  let ratio = floor(worst*100 + 0.5)/100
  let tap_ratio = floor(tap_worst*100 + 0.5)/100
  let f_in_ghz = 1e-9/period
  let delay_ns = (tfb2 - tin)*1e9
  let idd_div2_ma = -idd2*1e3
  let idd_div16_ma = -idd16*1e3
  echo "ratio = $&ratio"
  echo "tap_ratio = $&tap_ratio"
  echo "f_in_ghz = $&f_in_ghz"
  echo "delay_ns = $&delay_ns"
  echo "restart_delay_min_ps = $&delay_min"
  echo "restart_delay_max_ps = $&delay_max"
  echo "idd_div2_ma = $&idd_div2_ma"
  echo "idd_div16_ma = $&idd_div16_ma"
else
  echo "ERROR: a divider measure found no event"
end
.endc

.end
