Lock detector off frequency and with missing reference edges

.param offset=0 fbper=6.4e-9 gapstart=1e-6 gapend=1e-6
.param tref=6.4e-9 tstart=1e-9 edge=40e-12

* supplies
vdrv vdrv 0 {vdd}
vpfd vpfd 0 {vdd}
vlock vlock 0 {vdd}
vhalf vhalf 0 {vdd}

* reference and feedback through kit drivers
* The sources idle high because the drivers invert, so ref and fb rise at
* tstart plus the driver delay.
vrefs refs refgap pulse({vdd} 0 {tstart} {edge} {edge} {tref/2-edge} {tref})

* remove reference edges from gapstart to gapend
* Two trains in series, equal to the reference's low pulses and started at
* gapstart and gapend, fill the low pulses between them with exactly matched
* edges, so the driver input stays high.
vgapa refgap refend pulse(0 {vdd} {gapstart} {edge} {edge} {tref/2-edge} {tref})
vgapb 0 refend pulse(0 {vdd} {gapend} {edge} {edge} {tref/2-edge} {tref})
vfbs fbs 0 pulse({vdd} 0 {tstart+offset} {edge} {edge} {fbper/2-edge} {fbper})
xdrvref refs 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2
xdrvfb fbs 0 0 vdrv vdrv fb sky130_fd_sc_hd__inv_2
cw_ref ref 0 20f
cw_fb fb 0 20f

* detector with pump switch gates and wires
xpfd ref fb up upb dn dnb vpfd 0 pfd
cl_up up 0 20f
cl_upb upb 0 20f
cl_dn dn 0 20f
cl_dnb dnb 0 20f

* hold the detector in reset through the operating point
* The operating point can leave a state latch at mid-rail, and the first edge
* then sets one side alone, which leaves DN set into the first counted cycle.
.ic v(xpfd.qup)=0 v(xpfd.qdn)=0 v(xpfd.rstn)=0

* lock detector into a logic flip-flop
xlock up dn fb phase_bad ref_miss vlock 0 lockdet
xlogic clk_ref2 phase_bad 0 0 vdrv vdrv phase_seen sky130_fd_sc_hd__dfxtp_1
xlogicmiss clk_ref2 ref_miss 0 0 vdrv vdrv miss_seen sky130_fd_sc_hd__dfxtp_1

* reference halver into a clock root
xhalf ref clk_ref2 vhalf 0 half
xroot clk_ref2 0 0 vdrv vdrv clk_root sky130_fd_sc_hd__clkinv_4
cl_root clk_root 0 30f

.control
set num_threads=1
set failed = 0

* set up counters before the first run
* Vectors made after a tran belong to that run's plot and vanish in the next
* one, so every counter and constant that spans runs is made here.
let tref = 6.4e-9
let tstart = 1e-9
let tstep = 5e-12
let tsample = 4.5e-9
let offfreq_min = 99
let refmiss_false = 0
let refmiss_missed = 0
let refmiss_stuck = 0
let sweep = 1
let gap = 1
let tquiet = tstart + tref + 1.5e-9
let tcheck = 1.5e-9

* fb 1 MHz fast then slow, counted once per main cycle
set freqnames = ( fast slow )
set periods = ( 6.35930e-9 6.44122e-9 )
while sweep le 2
  alterparam offset = 0
  alterparam fbper = $periods[$&sweep]
  reset
  tran 5p 212n 0 400p
  let vm = 0.5*mean(v(vpfd))
  set vmid = "$&vm"
  let miss_peak = 9
  meas tran miss_peak max v(ref_miss) from=$&tquiet
  if miss_peak gt $vmid
    let refmiss_false = refmiss_false + 1
    echo "lockdet bench: ref_miss rose with fb $freqnames[$&sweep]"
  end
  linearize v(phase_bad)
  let nflag = 0
  let cycle = 2
  while cycle le 32
    let index = floor((tstart + cycle*tref + tsample)/tstep + 0.5)
    if v(phase_bad)[index] gt $vmid
      let nflag = nflag + 1
    end
    let cycle = cycle + 2
  end
  echo "flags_$freqnames[$&sweep]_16 = $&nflag"
  if nflag lt offfreq_min
    let offfreq_min = nflag
  end
  let sweep = sweep + 1
end

* one, two and three missing reference edges in lock
* The first missing edge is the fourth. ref_miss is read 1.5 ns after each
* fb edge that follows a missing edge, and once more one cycle after the
* reference returns, when it must have cleared. Each run stops soon after
* that last reading.
while gap le 3
  let tgap = tstart + 3*tref
  let tgapend = tgap + gap*tref
  alterparam offset = 0
  alterparam fbper = 6.4e-9
  alterparam gapstart = $&tgap
  alterparam gapend = $&tgapend
  reset
  let tstop = tgapend + tref + tcheck + 0.5e-9
  tran 5p $&tstop 0 400p
  let tgap = tstart + 3*tref
  let tgapend = tgap + gap*tref
  let vm = 0.5*mean(v(vpfd))
  set vmid = "$&vm"
  let ref_last = -1
  let miss_rise = -1
  let from_ref = tgap - tref - 0.5e-9
  meas tran ref_last when v(ref)=$vmid rise=1 from=$&from_ref
  meas tran miss_rise when v(ref_miss)=$vmid rise=1 from=$&tgap
  if ref_last gt 0 and miss_rise gt 0
    let rise_ns = 1e9*(miss_rise - ref_last - tref)
    echo "refmiss_rise_ns_$&gap = $&rise_ns"
  else
    echo "lockdet bench: ref_miss never rose with $&gap missing edges"
    set failed = 1
  end
  set gapat = "$&tgap"
  set gapendat = "$&tgapend"
  linearize v(ref_miss)
  let cycle = 1
  while cycle le gap
    let index = floor(($gapat + cycle*tref + tcheck)/tstep + 0.5)
    if v(ref_miss)[index] lt $vmid
      let refmiss_missed = refmiss_missed + 1
    end
    let cycle = cycle + 1
  end
  let index = floor(($gapendat + tref + tcheck)/tstep + 0.5)
  if v(ref_miss)[index] gt $vmid
    let refmiss_stuck = refmiss_stuck + 1
  end
  let gap = gap + 1
end

* summary, withheld if any edge was missing
if $failed eq 0
  echo "lockdet_offfreq_min = $&offfreq_min"
  echo "refmiss_slip = $&refmiss_false"
  echo "refmiss_missed = $&refmiss_missed"
  echo "refmiss_stuck = $&refmiss_stuck"
else
  echo "lockdet bench: summary withheld because a measure failed"
end
.endc

.end
