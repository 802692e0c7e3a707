Output buffer into the clock trunk

* Tank common mode follows the supply, 1.4 V at 1.8 V
.param amp=0.8 vcm={vdd - 0.4} freq=5e9

* Supply and bias
vsup vdd 0 {vdd}
ibias vdd ibias 20u

* Tank drive through 50 Ohm a side
vp srcp 0 dc {vcm} ac 1 sin({vcm} {amp} {freq})
vn srcn 0 dc {vcm} ac 1 180 sin({vcm} {-amp} {freq})
rsp srcp inp 50
rsn srcn inn 50

xdut inp inn clk_p clk_n ibias vdd 0 outbuf

* Clock trunk, 100 Ohm and 250 fF a side
rtp clk_p farp 100
ctp farp 0 250f
rtn clk_n farn 100
ctn farn 0 250f

.control
set num_threads=1

* Measure the small-signal input capacitance at the bias point
ac lin 1 5e9 5e9
let cin_ac_ff = 1e15 * imag((v(srcp) - v(inp)) / 50 / v(inp)) / (2 * pi * 5e9)
print cin_ac_ff

* Run the nominal drive, 200 steps a cycle
tran 1p 4n
let vin = v(inp) - v(inn)
let diff = v(farp) - v(farn)
meas tran dmax max diff from=2n to=4n
meas tran dmin min diff from=2n to=4n
meas tran isup avg i(vsup) from=2n to=4n
meas tran tail_v avg v(xdut.tail) from=2n to=4n
let swing_mv = 1000 * (dmax - dmin)
let idd_ma = -1000 * isup

* Time the edges at 20 and 80 percent of the far-end swing
let low = dmin + 0.2 * (dmax - dmin)
let high = dmin + 0.8 * (dmax - dmin)
meas tran rise trig diff val=$&low rise=1 td=3n targ diff val=$&high rise=1 td=3n
meas tran fall trig diff val=$&high fall=1 td=3n targ diff val=$&low fall=1 td=3n
let rise_ps = 1e12 * rise
let fall_ps = 1e12 * fall

* Check the polarity, a swapped output shows as half a cycle more delay
meas tran delay trig vin val=0 rise=1 td=3n targ diff val=0 rise=1 td=3n
let delay_ps = 1e12 * delay

* Take the input capacitance from the fundamental of the pin current, because the pair switches hard
let phase = 2 * pi * 5e9 * time
let iin = (v(srcp) - v(inp)) / 50
let vcos = v(inp) * cos(phase)
let vsin = v(inp) * sin(phase)
let icos = iin * cos(phase)
let isin = iin * sin(phase)
meas tran vc integ vcos from=2n to=4n
meas tran vs integ vsin from=2n to=4n
meas tran ic integ icos from=2n to=4n
meas tran is integ isin from=2n to=4n
let cin_ff = 1e15 * (ic * vs - is * vc) / (vc^2 + vs^2) / (2 * pi * 5e9)
print swing_mv rise_ps fall_ps delay_ps idd_ma cin_ff

* Repeat at the weakest tank swing
alterparam amp=0.5
reset
tran 1p 4n
let weak = v(farp) - v(farn)
meas tran wmax max weak from=2n to=4n
meas tran wmin min weak from=2n to=4n
let swing_weak_mv = 1000 * (wmax - wmin)
let wlow = wmin + 0.2 * (wmax - wmin)
let whigh = wmin + 0.8 * (wmax - wmin)
meas tran wrise trig weak val=$&wlow rise=1 td=3n targ weak val=$&whigh rise=1 td=3n
let rise_weak_ps = 1e12 * wrise
print swing_weak_mv rise_weak_ps
.endc

.end
