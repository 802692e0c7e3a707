lakcap vco tuning curves and control node capacitance

* supply and bias current
vsupply vdd 0 {vdd}
ibias vdd ibias 20u

* control voltage and band code
vctrl vctrl 0 pwl(0 0.9 1 0.9)
vbit0 b0 0 0
vbit1 b1 0 0
vbit2 b2 0 0
vbit3 b3 0 0

xdut outp outn vctrl b3 b2 b1 b0 ibias vdd 0 vco

* div2 and outbuf inputs, and the wire to them
cload_p outp 0 40f
cload_n outn 0 40f
cwire_p outp 0 15f
cwire_n outn 0 15f

* kick the tank from its true operating point, about 0.1 V differential
ikick outp outn pulse(0 1m 50p 20p 20p 100p 1)

.control
set num_threads=1
echo "band vctrl_v freq_hz" > vco_table.txt
save v(outp) v(outn) v(vdd) i(vctrl) i(vsupply)
op
let supply_now = v(vdd)
set supply = "$&supply_now"
setplot const
let vsup = $supply
set best_band = -1
set best_error = 1e12
let band = 0

* sweep every band over the window
while band < 16
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8)
  let level0 = bit0*vsup
  let level1 = bit1*vsup
  let level2 = bit2*vsup
  let level3 = bit3*vsup
  alter vbit0 dc = $&level0
  alter vbit1 dc = $&level1
  alter vbit2 dc = $&level2
  alter vbit3 dc = $&level3
  foreach vc 0.4 0.6 0.8 0.9 1.0 1.2 1.4
    alter @vctrl[pwl] = [ 0 $vc 1 $vc ]
    tran 4p 11.5n 0 4p
    meas tran tstart when v(outp)=v(outn) rise=1 td=4n
    meas tran tstop when v(outp)=v(outn) rise=31 td=4n
    if tstop > tstart
      let freq = 30/(tstop - tstart)
      echo "$&band $vc $&freq" >> vco_table.txt
      let miss = abs(freq - 5e9)
      if $vc = 0.9 and miss < $best_error
        set best_error = "$&miss"
        set best_band = "$&band"
      end
    else
      echo "$&band $vc nan" >> vco_table.txt
    end
    setplot const
  end
  let band = band + 1
end

* run the band nearest 5.0 GHz at 0.9 V for swing, current and early drift
let center = $best_band
let bit0 = center - 2*floor(center/2)
let bit1 = floor(center/2) - 2*floor(center/4)
let bit2 = floor(center/4) - 2*floor(center/8)
let bit3 = floor(center/8)
let level0 = bit0*vsup
let level1 = bit1*vsup
let level2 = bit2*vsup
let level3 = bit3*vsup
alter vbit0 dc = $&level0
alter vbit1 dc = $&level1
alter vbit2 dc = $&level2
alter vbit3 dc = $&level3
alter @vctrl[pwl] = [ 0 0.9 1 0.9 ]
echo "name value" > vco_wave.txt
tran 4p 20n 0 4p
meas tran early_start when v(outp)=v(outn) rise=1 td=3n
meas tran early_stop when v(outp)=v(outn) rise=9 td=3n
meas tran late_start when v(outp)=v(outn) rise=1 td=18n
meas tran late_stop when v(outp)=v(outn) rise=9 td=18n
meas tran swing_high max v(outp) from=18n to=20n
meas tran swing_low min v(outp) from=18n to=20n
meas tran supply_avg avg i(vsupply) from=18n to=20n
if early_stop > early_start and late_stop > late_start and late_start > early_stop
  let drift = (8/(late_stop - late_start) - 8/(early_stop - early_start))/1e6
  let amp = (swing_high - swing_low)/2
  let idd = -supply_avg*1e3
  echo "amp_v $&amp" >> vco_wave.txt
  echo "peak_v $&swing_high" >> vco_wave.txt
  echo "idd_ma $&idd" >> vco_wave.txt
  echo "drift_mhz $&drift" >> vco_wave.txt
else
  echo "amp_v nan" >> vco_wave.txt
end
setplot const

* ramp the control in the band nearest 5.0 GHz and average its current over whole cycles
echo "band vctrl_v cnode_f" > vco_cnode.txt
foreach vc 0.4 0.9 1.4
  let low = $vc - 0.05
  let high = $vc + 0.05
  alter @vctrl[pwl] = [ 0 $&low 6n $&low 10n $&high 12n $&high ]
  tran 4p 10n 0 4p
  meas tran base_start when v(outp)=v(outn) rise=1 td=3.5n
  meas tran base_stop when v(outp)=v(outn) rise=11 td=3.5n
  meas tran ramp_start when v(outp)=v(outn) rise=1 td=6.5n
  meas tran ramp_stop when v(outp)=v(outn) rise=11 td=6.5n
  let charge = integ(i(vctrl))
  meas tran q_base_start find charge at=$&base_start
  meas tran q_base_stop find charge at=$&base_stop
  meas tran q_ramp_start find charge at=$&ramp_start
  meas tran q_ramp_stop find charge at=$&ramp_stop
  if ramp_start > base_stop
    let i_base = (q_base_stop - q_base_start)/(base_stop - base_start)
    let i_ramp = (q_ramp_stop - q_ramp_start)/(ramp_stop - ramp_start)
    let cnode = -(i_ramp - i_base)/(0.1/4e-9)
    echo "$&center $vc $&cnode" >> vco_cnode.txt
  else
    echo "$&center $vc nan" >> vco_cnode.txt
  end
  setplot const
end
.endc
