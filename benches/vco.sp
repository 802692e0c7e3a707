lakcap vco tuning curves, control node load, drift and device stress

* supply, bias cell and the unused bias lines
vsupply vdd 0 {vdd}
xbias vdd iref_cp ibias_buf ibias_vco ibias_div2 ibias_div16 ibias_out vdd 0 bias
xmref iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbuf ibias_buf ibias_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control voltage and band code
vctrl vctrl 0 pwl(0 0.9 1 0.9)
vbit0 b0 0 0
vbit1 b1 0 0
vbit2 b2 0 0
vbit3 b3 0 0

xdut outp outn vctrl b3 b2 b1 b0 ibias_vco vdd 0 vco

* next stages as in the loop: dividers, output buffer and trunk
xdiv2 outp outn div_p div_n ibias_div2 vdd 0 div2
xdiv16 div_p div_n fb tap 0 0 ibias_div16 vdd 0 div16
xtap_load tap 0 0 0 vdd vdd tap_q sky130_fd_sc_hd__dfxtp_1
cw_tap tap 0 20f
xoutbuf outp outn clk_p clk_n ibias_out vdd 0 outbuf
rtrunk_p clk_p trunk_p 100
rtrunk_n clk_n trunk_n 100
ctrunk_p trunk_p 0 250f
ctrunk_n trunk_n 0 250f
cwire_p outp 0 15f
cwire_n outn 0 15f
cw_fb fb 0 20f
xfb_load fb 0 0 vdd vdd fb_b sky130_fd_sc_hd__inv_2

* kick the tank from its true operating point, about 0.1 V differential
ikick outp outn pulse(0 1m 50p 20p 20p 100p 1)

* hold the slow bias nodes at their operating point through start-up
* The start-up pulls charge through the varactors and the tail mirror's gate, and the level ladders and the
* mirror gate then take 50 to 100 ns to return. None of them carries a DC current in steady oscillation, so
* their settled values are the operating point's. Switches hold them there until 3 ns and then let go.
vheld0 held0 0 0
vheld1 held1 0 0
vheld2 held2 0 0
vheld3 held3 0 0
vheld4 held4 0 0
vheld5 held5 0 0
vheld6 held6 0 0
vheld7 held7 0 0
sheld0 held0 xdut.vlev1 hold 0 holdswitch
sheld1 held1 xdut.vlev2 hold 0 holdswitch
sheld2 held2 xdut.vlev3 hold 0 holdswitch
sheld3 held3 xdut.vtemp hold 0 holdswitch
sheld4 held4 xdut.vtref1 hold 0 holdswitch
sheld5 held5 xdut.vtref2 hold 0 holdswitch
sheld6 held6 xdut.vtref3 hold 0 holdswitch
sheld7 held7 ibias_vco hold 0 holdswitch
vhold hold 0 pwl(0 0 1 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e13

.control
set num_threads=1
* take the held values from the operating point, switches open
* The ladders and the mirror gate carry no current that depends on the band or the control, so one operating
* point serves every run at this temperature.
save v(vdd) v(xdut.vlev1) v(xdut.vlev2) v(xdut.vlev3) v(xdut.vtemp) v(xdut.vtref1) v(xdut.vtref2) v(xdut.vtref3) v(ibias_vco)
op
let supply_now = v(vdd)
set supply = "$&supply_now"
let held0 = v(xdut.vlev1)
let held1 = v(xdut.vlev2)
let held2 = v(xdut.vlev3)
let held3 = v(xdut.vtemp)
let held4 = v(xdut.vtref1)
let held5 = v(xdut.vtref2)
let held6 = v(xdut.vtref3)
let held7 = v(ibias_vco)
alter vheld0 dc = $&held0
alter vheld1 dc = $&held1
alter vheld2 dc = $&held2
alter vheld3 dc = $&held3
alter vheld4 dc = $&held4
alter vheld5 dc = $&held5
alter vheld6 dc = $&held6
alter vheld7 dc = $&held7
alter @vhold[pwl] = [ 0 1 3n 1 3.05n 0 ]
setplot const
let vsup = $supply
let corner_temp = $temp
set best_band = -1
set best_error = 1e12
save v(outp) v(outn) v(vdd) i(vctrl) i(vsupply)

* sweep every band at the window's ends and middle, one start-up a point
* Each point counts ten cycles from 4 ns. A staircase of the control was rejected, because after each step the
* ladders take tens of nanoseconds to recover, so every point starts from its own operating point.
echo "band vctrl_v freq_hz" > vco_table.txt
echo "case device volts" > vco_stress.txt
let band = 0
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
  foreach vc 0.4 0.9 1.4
    alter @vctrl[pwl] = [ 0 $vc 1 $vc ]

    * largest voltage across two terminals of any 1.8 V device of the tank and bank
    * Band 0 at 1.4 V has the largest swing with every switch open, and band 15 at 0.4 V has every switch
    * closed. Those two points save the nodes below.
    let stress_point = 0
    if band = 0
      if $vc = 1.4
        let stress_point = 1
      end
    end
    if band = 15
      if $vc = 0.4
        let stress_point = 1
      end
    end
    if stress_point = 1
      save v(outp) v(outn) v(vctrl) v(vdd) v(b0) v(b3) v(ibias_vco) v(xdut.tail) v(xdut.vlev1) v(xdut.vlev2) v(xdut.vlev3) v(xdut.vtemp) v(xdut.xband0.sp) v(xdut.xband0.sn) v(xdut.xband3.sp) v(xdut.xband3.sn) v(xdut.g1p) v(xdut.g2p) v(xdut.g3p) v(xdut.g1n) v(xdut.g2n) v(xdut.g3n)
      tran 4p 6.5n 0 4p
      let tank = vecmax(abs(v(outp)))
      let pair_gd = vecmax(abs(v(outp) - v(outn)))
      let pair_ds = vecmax(abs(v(outp) - v(xdut.tail)))
      let tail = vecmax(abs(v(xdut.tail)))
      let mirror = vecmax(abs(v(xdut.tail) - v(ibias_vco)))
      let switch_ds = vecmax(abs(v(xdut.xband3.sp) - v(xdut.xband3.sn)))
      let switch_gd = vecmax(abs(v(b3) - v(xdut.xband3.sp)))
      let switch_b = vecmax(abs(v(xdut.xband3.sp)))
      let pullup_sd = vecmax(abs(v(xdut.xband3.sp) - v(xdut.vlev1)))
      let pullup_bd = vecmax(abs(v(vdd) - v(xdut.xband3.sp)))
      let pullup_gs = vecmax(abs(v(b3) - v(xdut.vlev1)))
      let pullup_gb = vecmax(abs(v(vdd) - v(b3)))
      let unit_gd = vecmax(abs(v(b0) - v(xdut.xband0.sp)))
      let unit_bd = vecmax(abs(v(vdd) - v(xdut.xband0.sp)))
      let varactor_top = vecmax(abs(v(xdut.g3p) - v(vctrl)))
      let varactor_top_b = vecmax(abs(v(xdut.g3p)))
      let varactor_mid = vecmax(abs(v(xdut.g2p) - v(vctrl)))
      let varactor_low = vecmax(abs(v(xdut.g1p) - v(vctrl)))
      let varactor_temp = vecmax(abs(v(outp) - v(xdut.vtemp)))
      let ladder = vecmax(abs(v(vdd) - v(xdut.vlev1)))
      echo "band$&band tank $&tank" >> vco_stress.txt
      echo "band$&band pair_gd $&pair_gd" >> vco_stress.txt
      echo "band$&band pair_ds $&pair_ds" >> vco_stress.txt
      echo "band$&band tail $&tail" >> vco_stress.txt
      echo "band$&band mirror $&mirror" >> vco_stress.txt
      echo "band$&band switch_ds $&switch_ds" >> vco_stress.txt
      echo "band$&band switch_gd $&switch_gd" >> vco_stress.txt
      echo "band$&band switch_b $&switch_b" >> vco_stress.txt
      echo "band$&band pullup_sd $&pullup_sd" >> vco_stress.txt
      echo "band$&band pullup_bd $&pullup_bd" >> vco_stress.txt
      echo "band$&band pullup_gs $&pullup_gs" >> vco_stress.txt
      echo "band$&band pullup_gb $&pullup_gb" >> vco_stress.txt
      echo "band$&band unit_gd $&unit_gd" >> vco_stress.txt
      echo "band$&band unit_bd $&unit_bd" >> vco_stress.txt
      echo "band$&band varactor_top $&varactor_top" >> vco_stress.txt
      echo "band$&band varactor_top_b $&varactor_top_b" >> vco_stress.txt
      echo "band$&band varactor_mid $&varactor_mid" >> vco_stress.txt
      echo "band$&band varactor_low $&varactor_low" >> vco_stress.txt
      echo "band$&band varactor_temp $&varactor_temp" >> vco_stress.txt
      echo "band$&band ladder $&ladder" >> vco_stress.txt
      save v(outp) v(outn) v(vdd) i(vctrl) i(vsupply)
    else
      tran 4p 6.5n 0 4p
    end
    let tstart = -1
    let tstop = -1
    meas tran tstart when v(outp)=v(outn) rise=1 td=4n
    meas tran tstop when v(outp)=v(outn) rise=11 td=4n
    if tstart >= 3.9e-9 and tstop > tstart
      let freq = 10/(tstop - tstart)
      echo "$&band $vc $&freq" >> vco_table.txt
      let miss = abs(freq - 5e9)
      if $vc = 0.9 and miss < $best_error
        set best_error = "$&miss"
        set best_band = "$&band"
      end
    else
      echo "$&band $vc nan" >> vco_table.txt
    end
    destroy all
    setplot const
  end
  let band = band + 1
end

* set the band nearest 5.0 GHz at 0.9 V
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

* add the centre band's inner points for its gain at the lock point
foreach vc 0.65 1.15
  alter @vctrl[pwl] = [ 0 $vc 1 $vc ]
  tran 4p 6.5n 0 4p
  let tstart = -1
  let tstop = -1
  meas tran tstart when v(outp)=v(outn) rise=1 td=4n
  meas tran tstop when v(outp)=v(outn) rise=11 td=4n
  if tstart >= 3.9e-9 and tstop > tstart
    let freq = 10/(tstop - tstart)
    echo "$&center $vc $&freq" >> vco_table.txt
  else
    echo "$&center $vc nan" >> vco_table.txt
  end
  destroy all
  setplot const
end

* swing, current and settling at 0.9 V
* The same ten cycles as the table's, then ten cycles 90 ns on, so settle_mhz shows what a longer run would read.
alter @vctrl[pwl] = [ 0 0.9 1 0.9 ]
echo "name value" > vco_wave.txt
set early_freq = nan
save v(outp) v(outn) v(xdut.ctap) i(vsupply)
tran 4p 92.5n 0 4p
meas tran early_start when v(outp)=v(outn) rise=1 td=4n
meas tran early_stop when v(outp)=v(outn) rise=11 td=4n
meas tran late_start when v(outp)=v(outn) rise=1 td=90n
meas tran late_stop when v(outp)=v(outn) rise=11 td=90n
meas tran swing_high max v(outp) from=90n to=92.5n
meas tran swing_low min v(outp) from=90n to=92.5n
meas tran common avg v(xdut.ctap) from=90n to=92.5n
meas tran supply_avg avg i(vsupply) from=90n to=92.5n
if early_stop > early_start and late_stop > late_start and late_start > early_stop
  let early = 10/(early_stop - early_start)
  set early_freq = "$&early"
  let settle = (10/(late_stop - late_start) - early)/1e6
  let amp = (swing_high - swing_low)/2
  let idd = -supply_avg*1e3
  echo "amp_v $&amp" >> vco_wave.txt
  echo "peak_v $&swing_high" >> vco_wave.txt
  echo "cm_v $&common" >> vco_wave.txt
  echo "idd_ma $&idd" >> vco_wave.txt
  echo "settle_mhz $&settle" >> vco_wave.txt
else
  echo "amp_v nan" >> vco_wave.txt
end
destroy all
setplot const

* load on vctrl, the first ramp 20 ns after the kick and the others in the same run
* Whole cycles before and after each ramp give the baseline, so leakage and start-up residue cancel.
* The control moves to the next point over 2 ns and rests 2 ns before the baseline, so the varactor gates and the ladder recover.
echo "band vctrl_v cnode_f" > vco_cnode.txt
save v(outp) v(outn) i(vctrl)
alter @vctrl[pwl] = [ 0 0.35 20n 0.35 24n 0.45 28n 0.45 30n 0.85 34.5n 0.85 38.5n 0.95 42.5n 0.95 44.5n 1.35 49n 1.35 53n 1.45 60n 1.45 ]
tran 4p 55.6n 0 4p
let charge = integ(i(vctrl))
let ramp = 0
foreach vc 0.4 0.9 1.4
  let ramp_at = 20e-9 + ramp*14.5e-9
  let t_before = ramp_at - 2.5e-9
  let t_ramp = ramp_at + 0.2e-9
  let t_ramp_end = ramp_at + 3.8e-9
  let t_after = ramp_at + 4e-9
  let before_start = -1
  let before_stop = -1
  let ramp_start = -1
  let ramp_stop = -1
  let after_start = -1
  let after_stop = -1
  meas tran before_start when v(outp)=v(outn) rise=1 td=$&t_before
  meas tran before_stop when v(outp)=v(outn) rise=1 td=$&ramp_at
  meas tran ramp_start when v(outp)=v(outn) rise=1 td=$&t_ramp
  meas tran ramp_stop when v(outp)=v(outn) rise=1 td=$&t_ramp_end
  meas tran after_start when v(outp)=v(outn) rise=1 td=$&t_after
  meas tran after_stop when v(outp)=v(outn) rise=11 td=$&t_after
  let settled = ramp_at + 6.5e-9
  if before_start > 0 and before_stop > before_start and ramp_stop > ramp_start and after_stop > after_start and ramp_start >= before_stop and after_stop < settled
    let q_before_start = 1
    let q_before_stop = 1
    let q_ramp_start = 1
    let q_ramp_stop = 1
    let q_after_start = 1
    let q_after_stop = 1
    meas tran q_before_start find charge at=$&before_start
    meas tran q_before_stop find charge at=$&before_stop
    meas tran q_ramp_start find charge at=$&ramp_start
    meas tran q_ramp_stop find charge at=$&ramp_stop
    meas tran q_after_start find charge at=$&after_start
    meas tran q_after_stop find charge at=$&after_stop
    let i_before = (q_before_stop - q_before_start)/(before_stop - before_start)
    let i_after = (q_after_stop - q_after_start)/(after_stop - after_start)
    let i_ramp = (q_ramp_stop - q_ramp_start)/(ramp_stop - ramp_start)
    let cnode = -(i_ramp - (i_before + i_after)/2)/(0.1/4e-9)
    if q_before_start < 1 and q_before_stop < 1 and q_ramp_start < 1 and q_ramp_stop < 1 and q_after_start < 1 and q_after_stop < 1
      echo "$&center $vc $&cnode" >> vco_cnode.txt
    else
      echo "$&center $vc nan" >> vco_cnode.txt
    end
  else
    echo "$&center $vc nan" >> vco_cnode.txt
  end
  let ramp = ramp + 1
end
destroy all
setplot const

* frequency of the centre band at 0.9 V from -40 to 125 C
alter vbit0 dc = $&level0
alter vbit1 dc = $&level1
alter vbit2 dc = $&level2
alter vbit3 dc = $&level3
alter @vctrl[pwl] = [ 0 0.9 1 0.9 ]
echo "temp_c band freq_hz" > vco_drift.txt
save v(outp) v(outn)
* The swing run above counts the same cycles at the corner's own temperature, so that point is not run again.
foreach celsius -40 27 125
  if abs($celsius - corner_temp) < 0.5
    echo "$celsius $&center $early_freq" >> vco_drift.txt
  else
    option temp = $celsius

    * hold at this temperature's operating point
    alter @vhold[pwl] = [ 0 0 1 0 ]
    save v(xdut.vlev1) v(xdut.vlev2) v(xdut.vlev3) v(xdut.vtemp) v(xdut.vtref1) v(xdut.vtref2) v(xdut.vtref3) v(ibias_vco)
    op
    let held0 = v(xdut.vlev1)
    let held1 = v(xdut.vlev2)
    let held2 = v(xdut.vlev3)
    let held3 = v(xdut.vtemp)
    let held4 = v(xdut.vtref1)
    let held5 = v(xdut.vtref2)
    let held6 = v(xdut.vtref3)
    let held7 = v(ibias_vco)
    alter vheld0 dc = $&held0
    alter vheld1 dc = $&held1
    alter vheld2 dc = $&held2
    alter vheld3 dc = $&held3
    alter vheld4 dc = $&held4
    alter vheld5 dc = $&held5
    alter vheld6 dc = $&held6
    alter vheld7 dc = $&held7
    destroy all
    alter @vhold[pwl] = [ 0 1 3n 1 3.05n 0 ]
    save v(outp) v(outn)

    tran 4p 6.5n 0 4p
    meas tran tstart when v(outp)=v(outn) rise=1 td=4n
    meas tran tstop when v(outp)=v(outn) rise=11 td=4n
    if tstop > tstart
      let freq = 10/(tstop - tstart)
      echo "$celsius $&center $&freq" >> vco_drift.txt
    else
      echo "$celsius $&center nan" >> vco_drift.txt
    end
    destroy all
    setplot const
  end
end
rusage time
.endc
