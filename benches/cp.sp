* lakcap charge pump testbench

vsup vdd 0 {vdd}
iref vdd iref 20u
vctl vctrl 0 0.9

* drive up, upb, dn, dnb through kit inverters
vua ua 0 dc 0 pulse({vdd} 0 2n 30p 30p 0.4n 6.4n)
vub ub 0 dc {vdd} pulse(0 {vdd} 2n 30p 30p 0.4n 6.4n)
vda da 0 dc {vdd} pulse({vdd} 0 2n 30p 30p 0.4n 6.4n)
vdb db 0 dc 0 pulse(0 {vdd} 2n 30p 30p 0.4n 6.4n)
xiu ua 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xiub ub 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xid da 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xidb db 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2

* code and enable
ven en 0 {vdd}
vi2 i2 0 0
vi1 i1 0 {vdd}
vi0 i0 0 0

* buffer half off and unbiased
xdut up upb dn dnb vctrl 0 0 en i2 i1 i0 iref 0 0 vdd 0 cpbuf

* second copy for input capacitance, pins held by sources
vsup2 vdd2 0 {vdd}
iref2 vdd2 iref2 20u
vpu pup 0 0 ac 0
vpub pupb 0 {vdd} ac 0
ven2 en2 0 dc {vdd} pwl(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd})
vpd pdn 0 0 ac 0
vpdb pdnb 0 {vdd} ac 0
vpc vctrl2 0 0.9 ac 0
xprobe pup pupb pdn pdnb vctrl2 0 0 en2 i2 i1 i0 iref2 0 0 vdd2 0 cpbuf

.control
set num_threads=1

* The sources are altered in place, because alterparam needs a reset that parses the kit models again.
op
let supply_now = v(vdd)
set supply = "$&supply_now"

* sweep the window with up on, then dn on, at code 2 and code 1
dc vctl 0.4 1.4 0.1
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
foreach code 0 1 2 3 4 5 6 7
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

* quiescent current and node capacitances at code 2, both off
alter vi1 dc = $supply
alter vi0 dc = 0
alter vua dc = $supply
alter vub dc = 0
alter vda dc = $supply
alter vdb dc = 0
op
let idd_ua = -i(vsup)*1e6
echo "idd_ua = $&idd_ua"

* node capacitances, one pin at a time
alter vpc acmag=1
ac lin 1 100meg 100meg
let cvctrl_ff = abs(imag(i(vpc)))/(2*pi*100e6)*1e15
echo "cvctrl_ff = $&cvctrl_ff"
alter vpc acmag=0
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

* up and dn pulse together as in lock, code 2 then code 1
* The probe copy holds up on and has en low from 5 to 15 ns, for the recovery after enable.
alter vpu dc = $supply
alter vpub dc = 0
tran 10p 41n 0 10p
meas tran ion find i(vpc) at=40n
meas tran ioff find i(vpc) at=14n
let ienerr = abs(i(vpc) - ion)
let threshold = 0.03*ion
meas tran tsettle when ienerr=$&threshold fall=last
let en_off_ua = ioff*1e6
let en_settle_ns = tsettle*1e9 - 15.1
echo "en_off_ua = $&en_off_ua"
echo "en_settle_ns = $&en_settle_ns"
meas tran inet2 avg i(vctl) from=21.2n to=40.4n
meas tran qlock integ i(vctl) from=21.2n to=40.4n
set qlock_c = "$&qlock"
let net_ua_lock = inet2*1e6
echo "net_ua_lock = $&net_ua_lock"
alter vi1 dc = 0
alter vi0 dc = $supply
tran 10p 41n 0 10p
meas tran inet1 avg i(vctl) from=21.2n to=40.4n
let net_ua_lock_c1 = inet1*1e6
echo "net_ua_lock_c1 = $&net_ua_lock_c1"

* UP leading DN by 0.5 ns, then DN leading UP, as the detector gives them after a phase step
* Each is the charge over three cycles beyond the lock run's, as a share of the DC current for 0.5 ns.
alter vi1 dc = $supply
alter vi0 dc = 0
alter @vua[pulse] = [ $supply 0 2n 30p 30p 0.9n 6.4n ]
alter @vub[pulse] = [ 0 $supply 2n 30p 30p 0.9n 6.4n ]
alter @vda[pulse] = [ $supply 0 2.5n 30p 30p 0.4n 6.4n ]
alter @vdb[pulse] = [ 0 $supply 2.5n 30p 30p 0.4n 6.4n ]
tran 10p 41n 0 10p
meas tran qup integ i(vctl) from=21.2n to=40.4n
set qup_c = "$&qup"
alter @vua[pulse] = [ $supply 0 2.5n 30p 30p 0.4n 6.4n ]
alter @vub[pulse] = [ 0 $supply 2.5n 30p 30p 0.4n 6.4n ]
alter @vda[pulse] = [ $supply 0 2n 30p 30p 0.9n 6.4n ]
alter @vdb[pulse] = [ 0 $supply 2n 30p 30p 0.9n 6.4n ]
tran 10p 41n 0 10p
meas tran qdn integ i(vctl) from=21.2n to=40.4n
set qdn_c = "$&qdn"
let pulse_up_pct = 100*($qup_c - $qlock_c)/(3*0.5e-9*iup_ua_c2*1e-6)
let pulse_dn_pct = 100*($qlock_c - $qdn_c)/(3*0.5e-9*idn_ua_c2*1e-6)
echo "pulse_up_pct = $&pulse_up_pct"
echo "pulse_dn_pct = $&pulse_dn_pct"
.endc

.end
