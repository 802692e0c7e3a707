# Real-number model

The model is event-driven SystemVerilog for Icarus (`iverilog -g2012`). It puts one module for each analog block around the unchanged control logic, rtl/lakcap_ctrl, and passes voltages, currents and phase as `real` ports. Nothing runs on a fixed time step. The filter is solved exactly between detector events, the oscillator's phase is the integral of its frequency between the filter's commits, and the divider places each feedback edge where that phase crosses its count.

Every block reads its parameters at the corner from `params.svh` in the run folder, which `lakcap.model.write_params` writes and `iverilog -I RUNDIR` finds. Every bench that runs the model uses the same file name and keys, in SI units. Scalars become `localparam real`, and an array becomes a function of its index (`icp_up(code)`, `vco_freq(band, point)`), because Icarus has no unpacked array parameters.

## Blocks

| Instance | Module | What it carries |
| --- | --- | --- |
| u_bias | bias | ready, `bias_startup` after time zero |
| u_half_ref, u_half_fb | half | toggle on every rising edge, `half_delay` later |
| u_pfd | pfd | UP and DN set `pfd_delay` after ref and fb, both cleared `pfd_overlap` after the later one |
| u_lockdet | lockdet | phase_bad when the other pulse has not risen `lockdet_lag` after UP or `lockdet_lead` after DN, ref_miss when DN is still high at a rising fb edge |
| u_cp | cp | `icp_up(code)` and `icp_dn(code)` while the pulse, pump_en and the bias are up, a pulse alone scaled by its side's charge curve, and `cp_leak` always |
| u_lf | lf | node P, node X, the buffer output and the integral of node P, solved exactly between events |
| u_vco | vco | the band's tuning curve at node P, plus `f_offset`, started `vco_startup` after the bias |
| u_div | div | fb and tap from the phase, `div_delay` after each count, and the restart hold |
| u_ctrl | lakcap_ctrl | the control logic, unchanged |

### Filter

Node P carries its own capacitance (`cnode`, a quadratic through 0.4, 0.9 and 1.4 V, taken at the centre of 20 mV bins), the selected Cp segments and, with RY closed, `cnode_mult_extra`. RX joins node P to node X, which holds `c_int`. With ry_en high, RY joins node P to the buffer output. The buffer is a follower of node X with `buf_offset` and a single pole at `buf_bw`, and it starts following `buf_enable` after buf_en rises with the bias up. While it is off, its output is a floating node of 50 fF plus any segment that cp_pre holds on it. Park ties node P to `park_v` through `park_r`.

Each Cp segment keeps its own voltage. It follows node P while its bit is set, follows the buffer output while cp_pre holds it there, and otherwise keeps its charge. When a segment or RY's end capacitance lands on a node, the charges are shared at that instant, so the first gear shift without cp_pre shows the dump that the design review describes.

The pump delivers its full current between 0.35 V and vdd - 0.35 V. Nearer the rails it becomes a conductance that reaches zero current 0.1 V from the rail, which limits node P during acquisition.

Between two events the inputs are constant, so the state z = (P, X, buffer output, integral of P, input current, 1) obeys dz/dt = A z with a fixed A. The filter keeps tables of exp(A d 16^k fs) for each of the last 16 distinct matrices, built on first use by a Taylor series over one femtosecond and repeated doubling of exp(A t) - I, which keeps the small terms exact. A step of any length is then one product per non-zero hexadecimal digit of its length in femtoseconds. The filter commits its state at every input change, at every request from the oscillator or divider, and at sub-steps that keep node P within 50 mV between commits and never more than 1 us apart. The run stops with a fatal error after 10^8 commits.

### Pump

A pulse of UP or DN alone delivers the charge that the pump's table gives for its width. The table (`cp_width`, `cp_gain_up`, `cp_gain_dn`) holds the measured charge at widths of 0, 25, 250 and 1000 ps as the gain of each segment between them, that is the charge per ps over the DC current. Between the measured points the charge follows a cubic spline with a continuous second derivative, no curvature at zero width and the last segment's gain at 1000 ps, so its slope has no step at a segment edge and it runs on at the last gain beyond 1000 ps. `lakcap.model.pulse_knots` and the pump compute the same spline, and the parameter file refuses a table whose charge would fall with width anywhere.

While the pulse is alone, the pump delivers each segment's gain in turn. When the other side rises, the pump adds the difference between the spline and the segments' charge at that width, spread over the overlap that follows, where it also adds the lock pulses' own net charge (`cp_lock_q`). The charge of every cycle therefore follows the spline, and it lands within a few hundred ps of where the transistor pump delivers it.

### Detector and lock detector

Each of the lock detector's two samples holds until its own pulse rises again, as the flip-flops do. A missing reference edge therefore flags its own cycle and the next one, because DN stays high and does not rise again to resample UP. The test of the lock detector (tests/cases/lockdet_tb.sv) runs the detector with 100 ps and 200 ps thresholds and fb 60 and 150 ps early, 150 and 300 ps late, and one reference edge missing.

### Oscillator and divider

At each commit the oscillator adds the frequency at the mean node P voltage over the interval (the change of the integral over the time) times the interval to its phase. The frequency is a cubic Hermite curve through the band's five points of `freq_table`, with centred-difference slopes, continued as straight lines outside 0.4 to 1.4 V, plus `f_offset`. The bench may write `freq_table` (80 entries, band times 5 plus point) and `f_offset` at any time after time zero. A change of band or offset commits at once, and a new table is seen at the next commit, within 1 us.

The divider counts a grid of eight oscillator cycles. tap toggles at every grid point, fb rises at every fourth and falls two later, each `div_delay` after the crossing. The crossing is predicted from the last commit with the frequency and its slope. For a rising fb edge the divider commits at the predicted time and predicts once more, so that edge is placed to within femtoseconds. restart holds fb and tap low. After restart falls, the next ref edge sets the count so that the first fb edge follows it by `restart_delay`.

Two controls let a bench run a long outage cheaply, with the pump gated. `u_div.coast` stops the tap and places fb edges by prediction alone. `u_div.silent`, set inside coast, stops fb as well, and fb starts again on a rising edge after an even number of skipped rising edges, so the half divider keeps its phase. Use silent only while the logic's fb-clocked state is at rest (the watchdog with park raised repeats its state on every clk_fb2 edge).

## Python side

`lakcap.model` writes the parameters, computes the linear loop from the same parameters, runs the benches model/bench_loop.sv and model/bench_ctrl.sv in a folder of its own, and parses what they print. Every printed line must match a known form, and a run that does not print its end line fails, as does a failed compile or a non-zero exit.

| Function | Returns |
| --- | --- |
| `write_params(params, path)` | params.svh, refusing a missing key, a non-finite value or a wrong shape |
| `pulse_charge(params, side, code, width, derivative=False)` | charge of a pulse of UP or DN alone, in seconds of DC current, or its slope |
| `static_pulse(params, gear, codes)` | the side (up or dn) and the width of the pulse alone that balances a lock cycle |
| `linear_loop(params, gear, codes=None, band=8)` | bw_mhz, peak_db, peak_mhz, lock_volts, kvco_mhz_v of the sampled linear loop |
| `transfer(params, gear, codes=None, band=8, folder)` | bw_mhz and peak_db of the model, linear_bw_mhz and linear_peak_db, the tones and the CPU time |
| `step_response(params, gear, codes=None, band=8, vctrl0=None, step_s=0.5e-9, stop_s=3e-6, folder)` | ref_s, errors_s (fb minus ref), vctrl at each reference edge |
| `cold_lock(params, folder, phases=(0, 0.25, 0.5, 0.75), workers=1)` | cold_lock_us (worst), each_us |
| `relock(params, folder, outages=(200 ns, 2 us, 1 ms), phases=eight, missing=(1, 2), missing_phase=0.836, workers=1)` | relock_us (worst), droop_v (largest over the outages), the figures of every case |
| `shift_hit(params, folder)` | shift_hit_ps, static_move_ps |

The linear loop is the sampled loop, evaluated exactly in z. The pump's charge lands `pfd_delay` after the reference edge, and it moves the oscillator's phase, which the divider turns into an fb edge `div_delay` later, once a reference period. The filter matrix is the model's, with node P's capacitance at the lock voltage and Kvco the slope of the same tuning curve there. The pump's gain is the slope of the charge curve of the pulse whose width follows fb, taken at its static width, times that side's current. UP alone follows fb when the leakage and, in the multiplier gear, the buffer offset's current through RY need more charge than the lock pulses give, and DN alone otherwise. The static width is the width whose charge on that curve balances the rest of the cycle (`static_pulse`).

`transfer` forces the gear's codes, presets node P, node X and the buffer output at the lock voltage and aligns fb to the first reference edge. It modulates the reference phase with 2 ps tones at odd bins of a 2048-cycle window, from half the linear loop's peak frequency (or 0.15 times its bandwidth) to 3.5 times its bandwidth, all in one run. After 1024 cycles of settling it fits an offset, a slope and every tone to the reference and fb offsets by least squares with Hann weights, and takes their ratio at each tone. The -3 dB point is interpolated between tones in log frequency, and the peak is the largest tone refined by a parabola.

`cold_lock` releases reset 20 ns in and gives the time of the gear edge into the multiplier gear with locked high, provided lock is still held 2 us later. `relock` locks once, then for each returning phase removes the reference after an edge for the outage plus that fraction of a period, and gives the time from the first returning edge to locked rising in the passive gear, and the change of node P from the last edge to the return. One more run drops one and then two reference edges, with the reference returning 0.836 of a period late, waits for lock to fall and times its rise in the passive gear in the same way. Outages over 10 us coast from 1 us in, and go silent 2 us after park rises until 2 us before the return. Between cases the loop is back in the multiplier gear and held there for 2 us. `shift_hit` holds the passive gear through the register, lets it settle for 2 us, releases it, and gives the largest phase error from the buffer's enable to 2 us after lock in the multiplier gear, against the mean of the last 16 passive cycles.

## Results on the nominal set

The set in tests/cases/model_nominal.json takes the architecture's figures: 150 and 100 uA, RX 42 k and 150 k with RY = RX/4, C 10 pF, bank segments 0.2 and 0.4 pF, node P 0.40 pF at 0.9 V, 16 bands 50 MHz apart with band 8 at 5.0 GHz at 0.9 V and 115 MHz/V, higher codes slower, divider delay 0.8 ns. Every figure below is from the model, run on one core.

| Figure | Model | Linear loop | CPU |
| --- | --- | --- | --- |
| Passive gear bandwidth and peaking (`transfer`) | 5.21 MHz, 0.82 dB | 5.23 MHz, 0.82 dB | 4 to 8 s |
| Multiplier gear bandwidth and peaking (`transfer`) | 2.39 MHz, 0.47 dB | 2.40 MHz, 0.47 dB | 4 to 7 s |
| Cold lock, worst of four reference phases (`cold_lock`) | 10.87 us (10.09 to 10.87) | | 9 to 14 s |
| Relock after 200 ns, 2 us and 1 ms, worst of eight phases each (`relock`) | 0.698 us | | 64 to 81 s |
| Largest droop of node P over an outage (`relock`) | 68.7 mV (200 ns) | | |
| Phase excursion of the gear shift (`shift_hit`) | 3.62 ps, of which 3.44 ps is the change of static error | | 3 s |

The model's gain at each tone agrees with the linear loop's within 0.01 dB in both gears. The relock time hardly moves with the outage, because div16 restarts on the returning edge and the lock count (32 main cycles, 0.41 us) is most of it. On this set the lock voltage equals the park voltage, so the park after a 1 ms outage moves node P by only 0.1 mV. The whole set of calls took 1.5 to 2 min of CPU on one core of a loaded machine, most of it in the eight 1 ms outages (37 to 45 s).

A second set, tests/cases/model_slow.json, with slow-corner values (pump 19% low with 2% UP/DN mismatch, RX and C at their high corners, 0.45 pF on node P, 2 nA of leakage out of node P, 8 mV of buffer offset at 30 MHz, 0.7 ns of overlap, 1.3 ns of divider delay and curved bands that lock at 1.09 V) gave 4.18 MHz and 0.84 dB in the passive gear against 4.19 MHz and 0.84 dB, and 1.90 MHz and 0.46 dB in the multiplier gear against 1.91 MHz and 0.46 dB. Its cold lock took at most 11.06 us, its relock at most 0.954 us (after 200 ns), and its relock after 1 ms 0.83 us with a droop of 189 mV, because the park moves node P from 1.09 to 0.9 V. The gear shift moved the phase by 16.0 ps, of which 15.6 ps is the change of static error from the buffer offset's current through RY. The whole set took 1.5 min of CPU.

## Cost of the block runs

The block runs of lakcap/blocks.py measure the model's parameters at each corner. The model and loop benches of a corner need the same runs, so the first bench to start them stores the result in build/block_runs under a digest of its inputs (the corner's header, the cell netlist less its comments, the analog top and the Python of lakcap), and the other bench waits for it and reads it. A planted fault changes a netlist, so it runs its own. In a run of the model and loop benches side by side at tt the loop bench read the model bench's result (signoff sim, tt). The cost of a transient is the number of time points times the number of devices, and each deck pays 1 to 8.4 s to expand and parse the netlist with the SKY130 models (direct ngspice at tt, 1 to 2 s for an oscillator deck and 8.4 s for the detector deck). The runs are kept cheap as follows.

- The start-up and node-capacitance runs leave div16 out, and its bias line ends in a diode. div16 is more than half of the oscillator deck's devices, and the tank sees it only through div2. Both figures are unchanged by it (within 0.1 fF at tt).
- The node-capacitance runs take steps of 8 ps, 25 a cycle, because their figure is a current averaged over whole cycles. The tuning and start-up runs keep 4 ps.
- The divider run takes steps of 8 ps. Its edges are interpolated between time points, and both delays move by under 1 ps.
- The tuning runs (park voltage and whole curves), the start-up and node-capacitance runs and the two detector runs each keep their circuit in one ngspice session in pipe mode, so each deck is expanded once. Each run still prints its own CPU time, and the session leaves NAME.sp, which replays it in batch mode.
- Every tuning point, at the park voltage and on the whole curves, is a transient of 6.5 ns from the operating point and a 1 mA kick, with the level ladders and the tail mirror's gate held at their operating point until 3 ns, counted over ten cycles from 4 ns (the oscillator note, How the bench measures).
- The fine detector run probes only the points inside each bracket, because the coarse run has already flagged and cleared the bracket's ends, and both detector records end with their last probe cycle. The detector deck saves only the signals it records and uses KLU. The pump's two amplifiers send its operating point through gmin stepping (about 1100 Newton iterations) in both runs, because a session cannot take a nodeset once the deck is loaded.
- The buffer's phase lag at 10 MHz is the 81st point of its bandwidth sweep, so one AC run gives both.
- The pump's sixteen current points use source stepping, which reaches them several times faster than gmin stepping and gives the same currents within 1e-5. Its leakage and AC runs come first with the default stepping, because source stepping left the disabled pump's leakage wrong.
- The buffer's enable record is 250 ns long and the bias start-up record 1.2 us, about twice the slowest settling (108 ns and 482 ns at ss).

The CPU times below are from the model bench on the schematic (`signoff sim signoff/lakcap.toml model`), before and after the first of these cuts (div16 left out, the 8 ps steps, a nodeset for the fine detector run, which the shared session has since replaced, and the shorter buffer records), on a shared machine whose load made repeated runs differ by up to about 15 %.

| Run | tt before (s) | tt after (s) | ss before (s) | ss after (s) |
| --- | --- | --- | --- | --- |
| `startup` | 45.6 | 22.2 | 47.2 | 23.1 |
| `oscillator_node` | 131.3 | 41.3 | 140.9 | 38.8 |
| `filter` | 3.9 | 4.0 | 5.7 | 5.3 |
| `buffer` | 27.2 | 22.0 | 31.6 | 25.8 |
| `detector_coarse` | 44.6 | 36.9 | 38.2 | 37.0 |
| `detector_fine` | 49.6 | 41.6 | 45.8 | 32.6 |
| `divider` | 60.3 | 35.1 | 61.1 | 30.3 |
| These runs in all | 362.5 | 203.1 | 370.5 | 192.9 |
| `tuning`, `pump` (unchanged) | 501.3, 15.3 | 542.1, 14.5 | 480.8, 14.9 | 479.3, 15.3 |

The same runs gave these figures.

| Figure | tt before | tt after | ss before | ss after |
| --- | --- | --- | --- | --- |
| Oscillator load on P, settled, at 0.4, 0.9, 1.4 V (fF) | 260.3, 129.4, 81.8 | 259.4, 128.2, 81.9 | 166.2, 95.9, 75.1 | 167.0, 94.6, 75.0 |
| The same by the vco bench's method (fF) | 270.2, 131.3, 87.4 | 269.8, 128.2, 88.5 | 184.1, 92.1, 85.2 | 184.4, 91.8, 85.1 |
| Largest difference of the two methods (%, at most 15) | 6.4 | 7.4 | 11.8 | 11.9 |
| Node P in all, `cnode` (fF) | 358.2, 220.4, 175.2 | 357.4, 219.2, 175.2 | 268.7, 192.9, 175.8 | 269.5, 191.6, 175.6 |
| `vco_startup` (ps) | 1600 | 1600 | 2000 | 2000 |
| `div_delay`, `restart_delay` (ps) | 755.6, 857.6 | 756.1, 858.3 | 949.2, 1340.8 | 949.5, 1341.3 |
| `pfd_delay`, `pfd_overlap`, `half_delay` (ps) | 518.8, 372.5, 487.1 | same | 699.4, 520.8, 630.7 | same |
| `lockdet_lead`, `lockdet_lag` (ps) | 116.7, 116.7 | same | 150.0, 141.7 | same |
| `buf_enable`, `bias_startup` (ns) | 84.1, 423.8 | same | 108.4, 482.3 | same |
| `bw_pass_mhz`, `peak_pass_db` | 6.026, 0.6098 | 6.023, 0.6078 | 1.951, 0.9548 | 1.951, 0.9533 |
| `bw_mult_mhz`, `peak_mult_db` | 2.739, 0.4076 | 2.738, 0.4075 | 0.8505, 0.6373 | 0.8504, 0.6371 |
| `cold_lock_us`, `relock_us`, `shift_hit_ps` | 11.609, 0.890, 0.28 | 11.622, 0.890, 0.27 | 22.606, 2.081, 0.35 | 22.593, 2.081, 0.35 |

The largest change is the oscillator's settled load at 0.9 V at ss, 1.3 fF or 1.4 %, which moves node P's capacitance by 0.7 % and the loop bandwidths by under 0.1 %. The vco bench's method moves by up to 2.4 % (0.9 V at tt) and stays within 12 % of the settled figure. At ss the model bench stops with an error both before and after, because its multiplier peaking differs from the linear loop's by 11 %.

Three other savings were tried and not kept. Steps of 100 ps in the detector runs moved `pfd_delay` by 6 % and the lag threshold by one fine step. Steps of 8 ps in the start-up run end on a repeated time point, and the start-up time is read in 0.2 ns bins, so that run keeps 4 ps. Moving the node-capacitance run's settled ramps 6 ns earlier saved another 15 s at tt but moved the settled figure by 1.5 %.

The tuning run was the largest block run left, about 7 minutes a bench and corner for every band at the five model voltages. It now counts every band at the park voltage alone, where the band search counts, and measures whole curves only for the band nearest the target at that voltage and its two neighbours, the bands in which the loop can lock. Every other band's curve is the nearest whole curve moved onto its own point at the park voltage, which the band search is the only reader of. At tt and ss the run chooses the same band, lock voltage and Kvco as before (band 6 at 0.7484 V and 105.59 MHz/V at tt, band 2 at 0.7267 V against 0.7245 V at ss, direct runs of the tuning block run on the CI run's netlists of commit e467037), and it takes 124 to 132 s against 417 to 444 s. The start-up run now lasts 12 ns, which gives the same start-up time at tt as 30 ns.

With the shared sessions, the shorter park and detector runs and the pump's source stepping, the block runs took 220, 226 and 279 s against 256, 271 and 348 s at tt, ss and ff when the old and new code ran at once on the same machine (direct runs of the block code through the bench's ngspice settings), and every figure that the model bench prints stayed the same at tt, ss and ff, but for the vco bench's method of the node capacitance at 0.4 V at ss (249.0 against 249.1 fF). The loop note lists every attempt with its figures under Cutting the block runs and the vco bench.

## Failures met

### ref is a keyword

`ref` is a SystemVerilog keyword, so `input logic ref` does not compile. The top and the detector name the port with an escaped identifier, `\ref `, and a bench connects it as `.\ref (signal)`.

### A matrix exponential per event was too slow

Icarus takes about a microsecond for each real operation on an array element, so a 6 by 6 matrix product took about 0.5 ms and a matrix exponential by scaling and squaring several ms, at four or five events a reference cycle. The filter now keeps the tables of exp(A d 16^k fs) described above, so a step costs one matrix-vector product a digit (17 us each) and a table entry is built once for each matrix.

### The band search ran to band 15

In the first nominal set the frequency rose with the band code. The logic's search takes a higher code as a slower band, because the bank adds capacitance, so it stepped up to band 15 and never locked. The set now has higher codes slower, as the oscillator does.

### Stale timer threads

Every commit forked a timer thread for its next sub-step and left the old one sleeping, so thousands piled up and freeing their frames took 15% of the run. One sleeping thread now serves each block: a later target only moves the wake time, and an earlier one starts a new thread and retires the old.

### The divider's timer spun at one instant

Two faults made the divider's timer loop at zero delay. Its target kept digits below a femtosecond, so the wake-up time never reached it. An idle target of 10^30 ns overflowed the delay. Targets are now rounded to the femtosecond and compared with half a femtosecond of slack, and an idle target retires the thread.

### A 1 ms outage cost every fb edge

The watchdog raises park after 24000 clk_fb2 cycles (about 307 us), so fb must run through most of the outage, and a first 1 ms outage took 14 s of CPU. coast stops the tap and the edge refinement, and silent stops fb once park has held node P for 2 us, which leaves about 4.5 s for each 1 ms case.

### The multiplier gear's peak lay below the tones

The first tones started at 0.15 times the bandwidth, and the multiplier gear's peak (0.31 MHz on the nominal set) lay below them, so the peaking read as the lowest tone. The tones now start at half the linear loop's peak frequency.

### The static error leaked into the lowest tone

With 8 mV of buffer offset and 2 nA of leakage the static error and the end of the settling leaked through the window into the lowest bin, which read 24 dB. The analysis now fits an offset and a slope with the tones, and tones start at the third bin.

### Pump gain with UP/DN mismatch

With the pump's UP and DN currents 2% apart, the model's bandwidth differed from the linear loop's by 1.4%, because only the pulse whose edge follows fb changes width at the static error. The linear loop now takes that pulse's current.

### Pump gain at a segment edge

The first pump table changed its gain in steps at 25 and 250 ps. At ss the DN pulse that balances a lock cycle lies at 20 ps in the multiplier gear and 24 ps in the passive gear, and the 2 ps tones of `transfer` swing the width across the 25 ps edge, where the gain falls from 1.22 to 0.99. No single gain then described the pump, and the multiplier peaking read 0.675 dB against 0.345 dB for the linear loop, which took the first segment's gain. The charge now follows the spline described under Pump, and the linear loop takes its slope at the static width. A monotone piecewise cubic (slopes from the weighted harmonic mean of the neighbouring gains) was tried first. It removed the step, but its slope curves strongly over the first 25 ps, and with the tones swinging the width by about 20 ps the multiplier peaking still read 0.465 dB against 0.352 dB (model transfer at ss on the parameters of the model bench's block runs).

### Passive bandwidth at ss

On the settled oscillator the kept bands lock at 124.7 MHz/V at tt, 81.7 at ss and 99.1 at ff. With the passive pump at code 2 (150 uA) the passive bandwidth was 6.430, 3.721 and 4.538 MHz, below its 4 MHz at ss. The passive gear now runs at code 3 (200 uA), the finer of its two knobs, because the next RX code is 55 % higher. The figures below come from one run of `signoff sim signoff/lakcap.toml model` at each corner at code 2 (commit 4105dcf) and from the clean-clone CI run of commit ac6c407 at code 3 (model, extracted pump and buffer). The multiplier gear and the cold lock do not move, and the relock moves by 0.013 us at ff.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| bw_pass (MHz), code 2 / code 3 | 6.430 / 8.754 | 3.721 / 5.145 | 4.538 / 6.262 |
| peak_pass (dB), code 2 / code 3 | 0.596 / 0.514 | 0.636 / 0.499 | 1.062 / 0.874 |
| shift_hit (ps), code 2 / code 3 | 5.84 / 4.14 | 6.50 / 5.78 | 4.50 / 3.38 |
| relock (us), code 2 / code 3 | 0.775 / 0.775 | 0.967 / 0.967 | 0.698 / 0.685 |
| bw_mult (MHz) | 2.846 | 1.645 | 2.102 |
