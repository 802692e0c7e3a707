* lakcap charge pump testbench

vsup vdd 0 {vdd}
iref vdd iref 20u
vctl vctrl 0 0.9 ac 0

* drive up, upb, dn, dnb through kit inverters
* Every cycle starts with UP and DN together for the overlap, as the detector gives them in lock, and
* both end at the same reset time. A second source in series with each driver's source moves the rising
* edge of UP (cycles 3, 7, 11 and 15) or of DN (5, 9, 13 and 17) earlier by 10 ps, 100 ps, 0.5 ns and 1 ns.
.param overlap=0.37n edge=30p period=6.4n
.func start(k) {3.5n + k*period - overlap}
vua ua ual dc 0 pulse({vdd} 0 {start(0)} {edge} {edge} {overlap - edge} {period})
vub ub ubl dc {vdd} pulse(0 {vdd} {start(0)} {edge} {edge} {overlap - edge} {period})
vda da dal dc {vdd} pulse({vdd} 0 {start(0)} {edge} {edge} {overlap - edge} {period})
vdb db dbl dc 0 pulse(0 {vdd} {start(0)} {edge} {edge} {overlap - edge} {period})
vual ual 0 dc 0 pwl(0 0
+ {start(3) - 10p} 0 {start(3)} {-vdd/3} {start(3) + 20p} {-vdd/3} {start(3) + edge} 0
+ {start(7) - 100p} 0 {start(7) - 100p + edge} {-vdd} {start(7)} {-vdd} {start(7) + edge} 0
+ {start(11) - 0.5n} 0 {start(11) - 0.5n + edge} {-vdd} {start(11)} {-vdd} {start(11) + edge} 0
+ {start(15) - 1n} 0 {start(15) - 1n + edge} {-vdd} {start(15)} {-vdd} {start(15) + edge} 0)
vubl ubl 0 dc 0 pwl(0 0
+ {start(3) - 10p} 0 {start(3)} {vdd/3} {start(3) + 20p} {vdd/3} {start(3) + edge} 0
+ {start(7) - 100p} 0 {start(7) - 100p + edge} {vdd} {start(7)} {vdd} {start(7) + edge} 0
+ {start(11) - 0.5n} 0 {start(11) - 0.5n + edge} {vdd} {start(11)} {vdd} {start(11) + edge} 0
+ {start(15) - 1n} 0 {start(15) - 1n + edge} {vdd} {start(15)} {vdd} {start(15) + edge} 0)
vdal dal 0 dc 0 pwl(0 0
+ {start(5) - 10p} 0 {start(5)} {-vdd/3} {start(5) + 20p} {-vdd/3} {start(5) + edge} 0
+ {start(9) - 100p} 0 {start(9) - 100p + edge} {-vdd} {start(9)} {-vdd} {start(9) + edge} 0
+ {start(13) - 0.5n} 0 {start(13) - 0.5n + edge} {-vdd} {start(13)} {-vdd} {start(13) + edge} 0
+ {start(17) - 1n} 0 {start(17) - 1n + edge} {-vdd} {start(17)} {-vdd} {start(17) + edge} 0)
vdbl dbl 0 dc 0 pwl(0 0
+ {start(5) - 10p} 0 {start(5)} {vdd/3} {start(5) + 20p} {vdd/3} {start(5) + edge} 0
+ {start(9) - 100p} 0 {start(9) - 100p + edge} {vdd} {start(9)} {vdd} {start(9) + edge} 0
+ {start(13) - 0.5n} 0 {start(13) - 0.5n + edge} {vdd} {start(13)} {vdd} {start(13) + edge} 0
+ {start(17) - 1n} 0 {start(17) - 1n + edge} {vdd} {start(17)} {vdd} {start(17) + edge} 0)
xiu ua 0 0 vdd vdd up_drive sky130_fd_sc_hd__inv_2
xiub ub 0 0 vdd vdd upb_drive sky130_fd_sc_hd__inv_2
xid da 0 0 vdd vdd dn_drive sky130_fd_sc_hd__inv_2
xidb db 0 0 vdd vdd dnb_drive sky130_fd_sc_hd__inv_2

* pin current sensors, for the input capacitances
* The inverter that drives a pin is a few kOhm against about 200 kOhm of pin at 100 MHz.
vpu up_drive up 0 ac 0
vpub upb_drive upb 0 ac 0
vpd dn_drive dn 0 ac 0
vpdb dnb_drive dnb 0 ac 0

* code and enable
ven en 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vi2 i2 0 0
vi1 i1 0 {vdd}
vi0 i0 0 0

* buffer half off and unbiased
xdut up upb dn dnb vctrl 0 0 en i2 i1 i0 iref 0 0 vdd 0 cpbuf

* charge into vctrl, integrated in the run
* The held node's capacitance rings from step to step under trap, so a sum of the sampled current is not
* used. The leak of the integrator is added back in each cycle's charge.
fcharge 0 charge vctl 1
ccharge charge 0 0.1p
rcharge charge 0 1e8

* solve with KLU and keep each ac run's operating point
* Every operating point of this deck fails the plain Newton attempt and is found by gmin stepping, so
* noopiter drops only the failed attempt.
.option klu noopiter keepopinfo

.control
set num_threads=1

* sweep the window with up on, then dn on, at code 2 and code 1
* The sources are altered in place, because alterparam needs a reset that parses the kit models again.
* The supply for the levels is read from the first sweep.
dc vctl 0.4 1.4 0.1
let supply_now = v(vdd)[0]
set supply = "$&supply_now"
alter vua dc = $supply
alter vub dc = 0
alter vda dc = 0
alter vdb dc = $supply
dc vctl 0.4 1.4 0.1
alter vi1 dc = 0
alter vi0 dc = $supply
alter vua dc = 0
alter vub dc = $supply
alter vda dc = $supply
alter vdb dc = 0
dc vctl 0.4 1.4 0.1
alter vua dc = $supply
alter vub dc = 0
alter vda dc = 0
alter vdb dc = $supply
dc vctl 0.4 1.4 0.1

* report currents at mid window and the worst mismatch
setplot const
let iup2 = dc1.i(vctl)
let idn2 = -dc2.i(vctl)
let iup1 = dc3.i(vctl)
let idn1 = -dc4.i(vctl)
let vmid = dc1.v(vctrl)[5]
let iup_ua_c2 = iup2[5]*1e6
let idn_ua_c2 = idn2[5]*1e6
let iup_ua_c1 = iup1[5]*1e6
let idn_ua_c1 = idn1[5]*1e6
let mis2 = 200*abs(iup2 - idn2)/(iup2 + idn2)
let mis1 = 200*abs(iup1 - idn1)/(iup1 + idn1)
let mismatch_pct_c2 = vecmax(mis2)
let mismatch_pct_c1 = vecmax(mis1)
let mismatch_pct = mismatch_pct_c1
if mismatch_pct_c2 > mismatch_pct_c1
  let mismatch_pct = mismatch_pct_c2
end
echo "vctrl_mid = $&vmid"
echo "iup_ua_c2 = $&iup_ua_c2"
echo "idn_ua_c2 = $&idn_ua_c2"
echo "iup_ua_c1 = $&iup_ua_c1"
echo "idn_ua_c1 = $&idn_ua_c1"
echo "mismatch_pct_c2 = $&mismatch_pct_c2"
echo "mismatch_pct_c1 = $&mismatch_pct_c1"
echo "mismatch_pct = $&mismatch_pct"
let droop2 = 100*(vecmax(iup2) - vecmin(iup2))/iup2[5]
let droop1 = 100*(vecmax(iup1) - vecmin(iup1))/iup1[5]
let icp_spread_pct = droop1
if droop2 > droop1
  let icp_spread_pct = droop2
end
echo "icp_spread_pct = $&icp_spread_pct"

* delivered current of every code at 0.9 V, up alone then dn alone
* Codes 1 and 2 at 0.9 V are points of the sweeps, so they are not solved again.
echo "iup_ua_code1 = $&iup_ua_c1"
echo "idn_ua_code1 = $&idn_ua_c1"
echo "iup_ua_code2 = $&iup_ua_c2"
echo "idn_ua_code2 = $&idn_ua_c2"
foreach code 0 3 4 5 6 7
  let bit2 = floor($code/4)
  let bit1 = floor(($code - 4*bit2)/2)
  let bit0 = $code - 4*bit2 - 2*bit1
  let level2 = bit2*$supply
  let level1 = bit1*$supply
  let level0 = bit0*$supply
  alter vi2 dc = $&level2
  alter vi1 dc = $&level1
  alter vi0 dc = $&level0
  alter vua dc = 0
  alter vub dc = $supply
  alter vda dc = $supply
  alter vdb dc = 0
  op
  let iup_ua = i(vctl)*1e6
  echo "iup_ua_code$code = $&iup_ua"
  alter vua dc = $supply
  alter vub dc = 0
  alter vda dc = 0
  alter vdb dc = $supply
  op
  let idn_ua = -i(vctl)*1e6
  echo "idn_ua_code$code = $&idn_ua"
end
alter vi2 dc = 0

* node capacitances at code 2, both off, one pin at a time
alter vi1 dc = $supply
alter vi0 dc = 0
alter vua dc = $supply
alter vub dc = 0
alter vda dc = $supply
alter vdb dc = 0
alter vctl acmag=1
ac lin 1 100meg 100meg
let cvctrl_ff = abs(imag(i(vctl)))/(2*pi*100e6)*1e15
echo "cvctrl_ff = $&cvctrl_ff"

* quiescent current at the first run's operating point
setplot previous
let idd_ua = -i(vsup)*1e6
echo "idd_ua = $&idd_ua"
alter vctl acmag=0
alter vpu acmag=1
ac lin 1 100meg 100meg
let cin_up_ff = abs(imag(i(vpu)))/(2*pi*100e6)*1e15
echo "cin_up_ff = $&cin_up_ff"
alter vpu acmag=0
alter vpub acmag=1
ac lin 1 100meg 100meg
let cin_upb_ff = abs(imag(i(vpub)))/(2*pi*100e6)*1e15
echo "cin_upb_ff = $&cin_upb_ff"
alter vpub acmag=0
alter vpd acmag=1
ac lin 1 100meg 100meg
let cin_dn_ff = abs(imag(i(vpd)))/(2*pi*100e6)*1e15
echo "cin_dn_ff = $&cin_dn_ff"
alter vpd acmag=0
alter vpdb acmag=1
ac lin 1 100meg 100meg
let cin_dnb_ff = abs(imag(i(vpdb)))/(2*pi*100e6)*1e15
echo "cin_dnb_ff = $&cin_dnb_ff"

* net current into vctrl with the pump disabled and idle, then with up or dn held on
alter ven dc = 0
op
let leak_na = i(vctl)*1e9
echo "leak_na = $&leak_na"
alter vua dc = 0
alter vub dc = $supply
op
let ioff_up_na = i(vctl)*1e9
echo "ioff_up_na = $&ioff_up_na"
alter vua dc = $supply
alter vub dc = 0
alter vda dc = 0
alter vdb dc = $supply
op
let ioff_dn_na = -i(vctl)*1e9
echo "ioff_dn_na = $&ioff_dn_na"
alter ven dc = $supply
alter vda dc = $supply
alter vdb dc = 0

* pulse sequence at 0.4, 0.9 and 1.4 V, code 2
* Cycle k runs from 2 ns + k*6.4 ns. Cycle 2 is the lock cycle, and each lone pulse is taken against
* the lock cycle before it, as a share of the DC current at that voltage times its lead.
alter vua dc = $supply
alter vub dc = 0
alter vda dc = $supply
alter vdb dc = 0
save i(vctl) v(charge) v(xdut.xcp_dump)
foreach volts 0.4 0.9 1.4
  set tag = "14"
  if $volts < 1
    set tag = "09"
  end
  if $volts < 0.5
    set tag = "04"
  end
  alter vctl dc = $volts
  tran 10p 123.6n 0 10p
  let cycle = 6.4e-9
  let index = floor($volts*10 + 0.5) - 4
  let iup_dc = const.iup2[index]
  let idn_dc = const.idn2[index]

  * charge of cycles 2 to 18, with the integrator's leak added back
  let q = 0*vector(19)
  foreach k 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    let t_from = 2e-9 + $k*cycle
    let t_to = t_from + cycle
    meas tran c_from_$k find v(charge) at=$&t_from
    meas tran c_to_$k find v(charge) at=$&t_to
    meas tran c_avg_$k avg v(charge) from=$&t_from to=$&t_to
    let q[$k] = 0.1e-12*(c_to_$k - c_from_$k) + c_avg_$k*cycle/1e8
  end

  * lock cycle and lone pulses, UP in cycles 3, 7, 11 and 15 and DN in 5, 9, 13 and 17
  let qlock_fc = q[2]*1e15
  echo "qlock_{$tag}_fc = $&qlock_fc"
  set qlock_{$tag} = "$&qlock_fc"
  let shares = 0*vector(8)
  compose leads values 1e-11 1e-10 5e-10 1e-9
  foreach n 0 1 2 3
    let k = 3 + 4*$n
    let shares[$n] = 100*(q[k] - q[k - 1])/(iup_dc*leads[$n])
    let shares[$n + 4] = 100*(q[k + 1] - q[k + 2])/(idn_dc*leads[$n])
  end
  let share = shares[0]
  echo "pulse_up_10ps_{$tag}_pct = $&share"
  let share = shares[1]
  echo "pulse_up_100ps_{$tag}_pct = $&share"
  let share = shares[2]
  echo "pulse_up_05ns_{$tag}_pct = $&share"
  set up_05ns_{$tag} = "$&share"
  let share = shares[3]
  echo "pulse_up_1ns_{$tag}_pct = $&share"
  let share = shares[4]
  echo "pulse_dn_10ps_{$tag}_pct = $&share"
  let share = shares[5]
  echo "pulse_dn_100ps_{$tag}_pct = $&share"
  let share = shares[6]
  echo "pulse_dn_05ns_{$tag}_pct = $&share"
  set dn_05ns_{$tag} = "$&share"
  let share = shares[7]
  echo "pulse_dn_1ns_{$tag}_pct = $&share"
  let long = 0*vector(4)
  let long[0] = shares[2]
  let long[1] = shares[3]
  let long[2] = shares[6]
  let long[3] = shares[7]
  let long_low = vecmin(long)
  let long_high = vecmax(long)
  set low_{$tag} = "$&long_low"
  set high_{$tag} = "$&long_high"

  * charge left in the lock cycle after each pulse
  let after = 0*vector(8)
  foreach n 0 1 2 3
    let k = 3 + 4*$n
    let after[$n] = q[k + 1] - q[k - 1]
    let after[$n + 4] = q[k + 3] - q[k + 1]
  end
  let after_fc = vecmax(abs(after))*1e15
  echo "qafter_{$tag}_fc = $&after_fc"

  * dump against vctrl in the lock cycle, over the 1 ns pulses, and left before the next cycle's pulses
  let dump_error = v(xdut.xcp_dump) - $volts
  let dump_size = abs(dump_error)
  meas tran dump_lock avg dump_error from=14.8n to=21.2n
  meas tran dump_peak max dump_size from=98n to=123.6n
  meas tran dump_left_up max dump_size from=104.4n to=105.4n
  meas tran dump_left_dn max dump_size from=117.2n to=118.2n
  let dump_lock_mv = dump_lock*1e3
  let dump_peak_mv = dump_peak*1e3
  let dump_left_mv = 1e3*dump_left_up
  if dump_left_dn > dump_left_up
    let dump_left_mv = 1e3*dump_left_dn
  end
  echo "dump_lock_{$tag}_mv = $&dump_lock_mv"
  echo "dump_peak_{$tag}_mv = $&dump_peak_mv"
  echo "dump_left_{$tag}_mv = $&dump_left_mv"
  destroy all
end

* rows: the lock charge against its bound, and the 0.5 and 1 ns pulses' worst shares
let qlocks = 0*vector(3)
let qlocks[0] = $qlock_04
let qlocks[1] = $qlock_09
let qlocks[2] = $qlock_14
let qlock_worst_fc = vecmax(abs(qlocks))
let qlock_bound_fc = 0.5
if vecmin(qlocks) > 0
  let qlock_bound_fc = 1.5
end
if vecmax(qlocks) < 0
  let qlock_bound_fc = 1.5
end
let qlock_pct = 100*qlock_worst_fc/qlock_bound_fc
echo "qlock_worst_fc = $&qlock_worst_fc"
echo "qlock_bound_fc = $&qlock_bound_fc"
echo "qlock_pct = $&qlock_pct"
let net_ua_lock = $qlock_09*1e-15/6.4e-9*1e6
echo "net_ua_lock = $&net_ua_lock"
let lows = 0*vector(3)
let lows[0] = $low_04
let lows[1] = $low_09
let lows[2] = $low_14
let highs = 0*vector(3)
let highs[0] = $high_04
let highs[1] = $high_09
let highs[2] = $high_14
let pulse_low_pct = vecmin(lows)
let pulse_high_pct = vecmax(highs)
echo "pulse_low_pct = $&pulse_low_pct"
echo "pulse_high_pct = $&pulse_high_pct"
let pulse_up_pct = $up_05ns_09
let pulse_dn_pct = $dn_05ns_09
echo "pulse_up_pct = $&pulse_up_pct"
echo "pulse_dn_pct = $&pulse_dn_pct"

* recovery after enable, with up held on and en low from 5 to 15 ns at 0.9 V
alter vctl dc = 0.9
alter @vua[pulse] = [ 0 0 0 30p 30p 1n 2n ]
alter @vub[pulse] = [ $supply $supply 0 30p 30p 1n 2n ]
alter @ven[pwl] = [ 0 $supply 5n $supply 5.1n 0 15n 0 15.1n $supply ]
tran 10p 21n 0 10p
meas tran ion find i(vctl) at=20.9n
meas tran ioff find i(vctl) at=14n
let ienerr = abs(i(vctl) - ion)
let threshold = 0.03*ion
meas tran tsettle when ienerr=$&threshold fall=last from=15n to=20.9n
let en_off_ua = ioff*1e6
let en_settle_ns = tsettle*1e9 - 15.1
echo "en_off_ua = $&en_off_ua"
echo "en_settle_ns = $&en_settle_ns"
.endc

.end
