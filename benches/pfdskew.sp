Detector path skew with ref and fb together

.param tref=6.4e-9 tstart=1e-9 edge=40e-12

* supplies
vdrv vdrv 0 {vdd}
vpfd vpfd 0 {vdd}

* reference and feedback through kit drivers, edges together
vrefs refs 0 pulse({vdd} 0 {tstart} {edge} {edge} {tref/2-edge} {tref})
vfbs fbs 0 pulse({vdd} 0 {tstart} {edge} {edge} {tref/2-edge} {tref})
xdrvref refs 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2
xdrvfb fbs 0 0 vdrv vdrv fb sky130_fd_sc_hd__inv_2
cw_ref ref 0 20f
cw_fb fb 0 20f

* detector into the pump's switch drivers and the lock detector
* A flip-flop clock pin on ref matches the lock detector's on fb, so both
* inputs carry the same load.
xpfd ref fb up upb dn dnb vpfd 0 pfd
cl_up up 0 20f
cl_upb upb 0 20f
cl_dn dn 0 20f
cl_dnb dnb 0 20f
xlock up dn fb phase_bad ref_miss vpfd 0 lockdet
cw_lock_up up 0 2f
cw_lock_dn dn 0 2f
xrefload ref 0 0 0 vdrv vdrv ref_q sky130_fd_sc_hd__dfxtp_1

* hold the detector in reset through the operating point
* The operating point can leave a state latch at mid-rail, and the first edge
* then sets one side alone, which leaves DN set into the first counted cycle.
.ic v(xpfd.qup)=0 v(xpfd.qdn)=0 v(xpfd.rstn)=0

.control
set num_threads=1
set failed = 0

* run three cycles, the last one timed
tran 5p 20n 0 10p
let vm = 0.5*mean(v(vpfd))
set vmid = "$&vm"
let tcyc = 1e-9 + 2*6.4e-9 - 0.5e-9

* time every edge of the last cycle
let ref_rise = -1
let fb_rise = -1
let up_rise = -1
let dn_rise = -1
let up_fall = -1
let dn_fall = -1
let upb_fall = -1
let dnb_fall = -1
let upb_rise = -1
let dnb_rise = -1
meas tran ref_rise when v(ref)=$vmid rise=1 td=$&tcyc
meas tran fb_rise when v(fb)=$vmid rise=1 td=$&tcyc
meas tran up_rise when v(up)=$vmid rise=1 td=$&tcyc
meas tran dn_rise when v(dn)=$vmid rise=1 td=$&tcyc
meas tran up_fall when v(up)=$vmid fall=1 td=$&tcyc
meas tran dn_fall when v(dn)=$vmid fall=1 td=$&tcyc
meas tran upb_fall when v(upb)=$vmid fall=1 td=$&tcyc
meas tran dnb_fall when v(dnb)=$vmid fall=1 td=$&tcyc
meas tran upb_rise when v(upb)=$vmid rise=1 td=$&tcyc
meas tran dnb_rise when v(dnb)=$vmid rise=1 td=$&tcyc

* skew, overlap, widths and the complements' crossing
let ok = ref_rise gt tcyc and fb_rise gt tcyc and up_rise gt ref_rise and dn_rise gt fb_rise
let ok = ok and up_fall gt up_rise and dn_fall gt dn_rise and upb_fall gt tcyc and dnb_fall gt tcyc
let ok = ok and upb_rise gt upb_fall and dnb_rise gt dnb_fall
if ok
  let up_delay = 1e12*(up_rise - ref_rise)
  let dn_delay = 1e12*(dn_rise - fb_rise)
  let skew = up_delay - dn_delay
  let overlap = 1e12*(min(up_fall, dn_fall) - max(up_rise, dn_rise))
  let width_diff = 1e12*((up_fall - up_rise) - (dn_fall - dn_rise))
  let cross_rise = 1e12*max(abs(up_rise - upb_fall), abs(dn_rise - dnb_fall))
  let cross_fall = 1e12*max(abs(up_fall - upb_rise), abs(dn_fall - dnb_rise))
  echo "up_delay_ps = $&up_delay"
  echo "dn_delay_ps = $&dn_delay"
  echo "skew_ps = $&skew"
  echo "overlap_ps = $&overlap"
  echo "width_diff_ps = $&width_diff"
  echo "cross_rise_ps = $&cross_rise"
  echo "cross_fall_ps = $&cross_fall"
else
  echo "pfdskew bench: an edge of the timed cycle was not found"
  set failed = 1
end
if $failed ne 0
  echo "pfdskew bench: figures withheld"
end
.endc

.end
