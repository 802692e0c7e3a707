Buffer as a follower over the control window

* Supply, bias and input
vsup vdd 0 {vdd}
ibias vdd ibias 20u
ven en 0 {vdd}
vin inp 0 dc 0.9 ac 1

* pump biased and disabled, P held mid window
* The pump shares the buffer's supply. Unbiased, its replica amplifier leaves the source gates
* floating, and at ff the base unit then drew 28 uA, so the pump is biased. A second cpbuf on a
* supply of its own, its pump biased the same way and its buffer disabled, gives the share to
* take off. The disabled buffer draws only leakage, so the difference is the enabled buffer's own.
iref_pump vdd iref_pump 20u
vpump pump_p 0 0.9
xdut 0 vdd 0 vdd pump_p inp bo 0 0 0 0 iref_pump en ibias vdd 0 cpbuf
vsup_alone vdd_alone 0 {vdd}
iref_alone vdd_alone iref_alone 20u
xalone 0 vdd_alone 0 vdd_alone pump_p pump_p pump_p 0 0 0 0 iref_alone 0 vdd_alone vdd_alone 0 cpbuf

* RY at code 7 back to a node held at the input, both Cp segments on the output
vhigh high 0 {vdd}
vlow low 0 0
xlf inp inp bo high high high high low low high low vdd 0 lf

* Disabled copy with its output forced to mid supply, fed by a kit mirror so the bias pin can rise
* The mirror sits on a supply of its own, so vsup_off carries only the disabled cell. Its pump is
* unbiased with P at vdd, where it draws only leakage (0.14 uA at ss). With P at 0 its floating source
* gates drew 28 uA at ff.
vsup_ref vdd_ref 0 {vdd}
iref_off ref_off 0 20u
xmref_off ref_off ref_off vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout_off ibias_off ref_off vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsup_off vdd_off 0 {vdd}
vforce out_off 0 0.9
xoff 0 vdd_off 0 vdd_off vdd_off out_off out_off 0 0 0 0 0 low ibias_off vdd_off 0 cpbuf

* Solve with KLU and keep each ac run's operating point
* Every operating point of this deck fails the plain Newton attempt and is found by gmin stepping, so
* noopiter drops only the failed attempt. In signoff's HSPICE mode a dc sweep solves each point from the
* start as op does, so the follower's error is read at the ac runs' kept points and at five more.
.option klu noopiter keepopinfo

.control
set num_threads=1

* Read the loop gain at six inputs, A = H / (1 - H), and the follower's error at each
set gbw_min = 1e12
set pm_min = 1e3
set follow_max = 0
foreach vcm 0.4 0.6 0.8 1.0 1.2 1.4
  alter vin dc = $vcm
  ac dec 40 1e4 1e10
  let gain = v(bo) / (v(inp) - v(bo))
  let gain_mag = abs(gain)
  let gain_ph = 180 / pi * cph(gain)

  * Zero both results first, so a crossing that is not found reads as a failure
  let ugf = 0
  let ph_ugf = -180
  meas ac ugf when gain_mag=1 fall=1
  meas ac ph_ugf find gain_ph at=ugf
  let gbw = ugf / 1e6
  let pm = 180 + ph_ugf
  echo "at $vcm V: crossover $&gbw MHz, margin $&pm deg"
  if gbw < $gbw_min
    set gbw_min = "$&gbw"
  end
  if pm < $pm_min
    set pm_min = "$&pm"
  end

  * Read the error at the run's own operating point
  setplot previous
  let follow = 1000 * abs(v(bo) - v(inp))
  if follow > $follow_max
    set follow_max = "$&follow"
  end
end
echo "gbw_mhz = $gbw_min"
echo "pm_deg = $pm_min"

* Solve the inputs between those, with supply current and leakage at mid window
foreach vcm 0.5 0.7 0.9 1.1 1.3
  alter vin dc = $vcm
  op
  let follow = 1000 * abs(v(bo) - v(inp))
  if follow > $follow_max
    set follow_max = "$&follow"
  end
  if $vcm eq 0.9
    let idd_ua = -1e6 * (i(vsup) - i(vsup_alone))
    let idd_off_ua = -1e6 * i(vsup_off)
    let off_leak_na = 1e9 * abs(i(vforce))
    print idd_ua idd_off_ua off_leak_na
  end
end
echo "follow_err_mv = $follow_max"
.endc

.end
