PFD and lock detector bench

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
set names = ( p0 p60 m60 p150 m150 p400 m400 )
set offsets = ( 0 60e-12 -60e-12 150e-12 -150e-12 400e-12 -400e-12 )
set failed = 0

* set up counters before the first run
* Vectors made after a tran belong to that run's plot and vanish in the next
* one, so every counter and constant that spans runs is made here.
let tref = 6.4e-9
let tstart = 1e-9
let tstep = 5e-12
let tsample = 4.5e-9
let flags_static = 0
let missed_wide = 0
let refmiss_false = 0
let case = 1
let tquiet = tstart + tref + 1.5e-9

* fixed offsets, a settling cycle then eight counted cycles
while case le 7
  alterparam offset = $offsets[$&case]
  alterparam fbper = 6.4e-9
  reset

  * run the timing case finely and the flag counts coarsely
  * The edges set the time step wherever a cell switches, so a long maximum
  * step only skips the quiet part of each cycle.
  if case eq 1
    tran 5p 58n 0 50p
  else
    tran 5p 58n 0 400p
  end
  let vm = 0.5*mean(v(vpfd))
  set vmid = "$&vm"

  * count UP/DN pulse pairs on the first nine reference edges
  * A pair is both pulses above mid-rail within half a period of the edge
  * and both back below it at the half period.
  if case eq 1
    let pairs = 0
    let edge = 0
    while edge le 8
      let tfrom = tstart + edge*tref
      let thalf = tfrom + tref/2
      let up_peak = 9
      let dn_peak = 9
      let up_half = 9
      let dn_half = 9
      meas tran up_peak max v(up) from=$&tfrom to=$&thalf
      meas tran dn_peak max v(dn) from=$&tfrom to=$&thalf
      meas tran up_half find v(up) at=$&thalf
      meas tran dn_half find v(dn) at=$&thalf
      if up_peak gt $vmid and dn_peak gt $vmid and up_half lt $vmid and dn_half lt $vmid
        let pairs = pairs + 1
      end
      let edge = edge + 1
    end
    let pairs_per_edge = pairs/9
    echo "pairs_per_edge = $&pairs_per_edge"
  end

  * overlap, tau, path skew, half ratio and supply current in lock
  if case eq 1
    let tcyc = tstart + 3*tref - 1e-9
    let up_rise = -1
    let dn_rise = -1
    let up_fall = -1
    let dn_fall = -1
    let upd_rise = -1
    let ref_rise = -1
    let fb_rise = -1
    let half_a = -1
    let half_b = -1
    let ref_a = -1
    let ref_b = -1
    let ipfd = 1
    let ilock = 1
    let ihalf = 1

    * time the pulses only where every edge gave a pair, since a missing
    * pulse leaves these measures with nothing to find
    if pairs_per_edge ge 1
      meas tran up_rise when v(up)=$vmid rise=1 td=$&tcyc
      meas tran dn_rise when v(dn)=$vmid rise=1 td=$&tcyc
      meas tran up_fall when v(up)=$vmid fall=1 td=$&tcyc
      meas tran dn_fall when v(dn)=$vmid fall=1 td=$&tcyc
      meas tran upd_rise when v(xlock.upd)=$vmid rise=1 td=$&tcyc
      meas tran ref_rise when v(ref)=$vmid rise=1 td=$&tcyc
      meas tran fb_rise when v(fb)=$vmid rise=1 td=$&tcyc
    else
      echo "pfd bench: only $&pairs of 9 reference edges gave an UP/DN pair"
    end
    meas tran half_a when v(clk_ref2)=$vmid rise=2
    meas tran half_b when v(clk_ref2)=$vmid rise=4
    meas tran ref_a when v(ref)=$vmid rise=2
    meas tran ref_b when v(ref)=$vmid rise=4
    let tfrom = tstart + tref
    let tto = tstart + 9*tref
    meas tran ipfd avg i(vpfd) from=$&tfrom to=$&tto
    meas tran ilock avg i(vlock) from=$&tfrom to=$&tto
    meas tran ihalf avg i(vhalf) from=$&tfrom to=$&tto
    let ok = up_rise gt 0 and dn_rise gt 0 and up_fall gt up_rise and dn_fall gt dn_rise and upd_rise gt up_rise
    let ok = ok and ref_rise gt 0 and fb_rise gt 0 and up_rise gt ref_rise and dn_rise gt fb_rise
    if ok
      let overlap = 1e12*(min(up_fall, dn_fall) - max(up_rise, dn_rise))
      let tau = 1e12*(upd_rise - up_rise)
      let skew = 1e12*((up_rise - ref_rise) - (dn_rise - fb_rise))
      echo "overlap_ps = $&overlap"
      echo "lockdet_tau_ps = $&tau"
      echo "skew_ps = $&skew"
    else
      echo "pfd bench: an overlap, tau or skew edge was not found"
      set failed = 1
    end
    if half_a gt 0 and half_b gt half_a and ref_a gt 0 and ref_b gt ref_a
      let ratio = (half_b - half_a)/(ref_b - ref_a)
      echo "half_ratio = $&ratio"
    else
      echo "pfd bench: a half divider edge was not found"
      set failed = 1
    end
    if ipfd lt 0 and ilock lt 0 and ihalf lt 0
      let ipfd_ua = -1e6*ipfd
      let ilock_ua = -1e6*ilock
      let ihalf_ua = -1e6*ihalf
      echo "pfd_idd_ua = $&ipfd_ua"
      echo "lockdet_idd_ua = $&ilock_ua"
      echo "half_idd_ua = $&ihalf_ua"
    else
      echo "pfd bench: a supply current was not measured"
      set failed = 1
    end
  end

  * look for any rise of ref_miss after the first cycle
  * The flip-flop has no reset, so its first sample may follow the detector's
  * power-up state. Every later fb edge must find DN clear.
  let miss_peak = 9
  meas tran miss_peak max v(ref_miss) from=$&tquiet
  if miss_peak gt $vmid
    let refmiss_false = refmiss_false + 1
    echo "pfd bench: ref_miss rose at offset $names[$&case]"
  end

  * count flagged reference cycles
  * phase_bad is read 4.5 ns after each reference edge, when every case
  * has settled and the next edge has not yet come.
  linearize v(phase_bad)
  let nflag = 0
  let cycle = 1
  while cycle le 8
    let index = floor((tstart + cycle*tref + tsample)/tstep + 0.5)
    if v(phase_bad)[index] gt $vmid
      let nflag = nflag + 1
    end
    let cycle = cycle + 1
  end
  echo "flags_$names[$&case] = $&nflag"
  if case le 3
    let flags_static = flags_static + nflag
  end
  if case ge 6
    let missed_wide = missed_wide + 8 - nflag
  end
  let case = case + 1
end

* summary, withheld if any edge was missing
if $failed eq 0
  echo "lockdet_false = $&flags_static"
  echo "lockdet_missed = $&missed_wide"
  echo "refmiss_false = $&refmiss_false"
else
  echo "pfd bench: summary withheld because a measure failed"
end
.endc

.end
