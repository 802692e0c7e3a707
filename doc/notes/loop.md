# Closed loop

One script, `benches/pll.py`, serves two benches of signoff. Both first measure the blocks at the corner with short decks and write the real-number model's parameters to `params.svh` in the run folder. The bench `model` then runs the model: the phase transfer of each gear beside the linear loop, cold lock, relock and the phase hit of the gear shift. The bench `loop` goes on to the transistor runs of the closed loop and compares each settling run with the model on the same phase step. Benches share no results, so each measures the blocks itself.

The closed loop is measured in the two-run form for both gears, because a passive-gear run of 1.2 us on transistors alone takes about 80 minutes. The settling run keeps the detector, lock detector, pump, buffer, filter and bias on transistors and replaces the oscillator and dividers by a behavioural oscillator fitted to the tuning curve and node capacitance measured at the corner. Ten reference cycles with every block on transistors, started in lock, give the cycle count and the sign of the correction.

## Runs

| Run | Bench | Blocks | What it gives |
| --- | --- | --- | --- |
| `tuning` | both | oscillator with div2, div16, outbuf and trunk, bias cell | every band at 0.4, 0.65, 0.9, 1.15 and 1.4 V, the lock band and voltage |
| `startup` | both | as `tuning`, without div16 (its bias line ends in a diode) | oscillator start-up |
| `oscillator_node` | both | as `startup`, lock band | oscillator load on node P at 0.4, 0.9 and 1.4 V, settled and by the vco bench's method |
| `pump` | both | cp, bias | pump current per code each way, leakage when disabled, pump load on P |
| `filter` | both | lf, cmbuf | RX and RY per code, C, the Cp segments, load on P with RY open and closed, park divider, leakage |
| `buffer` | both | cmbuf, lf, bias | buffer offset, follower pole, enable time, bias start-up |
| `detector_coarse`, `detector_fine` | both | pfd, lockdet, cp, half | detector delay and UP/DN overlap, lock-detector thresholds, half-cell delay |
| `divider` | both | div2, div16, bias | divider delay, restart delay |
| model transfer, cold lock, relock, shift | model | real-number model and the logic | `bw_*`, `peak_*`, `cold_lock_us`, `relock_us`, `shift_hit_ps` |
| `pll_prerun` | loop | every block | first fb edge with no reference, reference buffer delay |
| `pass_settle`, `mult_settle` | loop | all but oscillator and dividers | `lock_*`, `static_*`, `ripple_*`, `settled_*` |
| model step | loop | real-number model | run length and window; `agree_*` |
| `pll_pass`, `pll_mult` | loop | every block | `cycles_*`, `sign_*`, `power_mw` |

Every run prints its CPU time as `cpu_NAME_s`, and the bench prints `cpu_total_s`.

## Block measurements for the model

Each parameter is measured at the corner with the block's real neighbours where they set it. The capacitances come from the imaginary part of a source current in an AC run, each node's neighbours held by sources.

| Parameter | Run and method |
| --- | --- |
| `pfd_delay`, `pfd_overlap` | three cycles in lock, ref and fb from kit buffers, the pump as load: ref edge to UP, and the time UP and DN are both high |
| `lockdet_lead`, `lockdet_lag` | fb offsets of 50 to 250 ps each way, then five steps inside the bracket; the smallest offset flagged |
| `icp_up`, `icp_dn` | operating point at 0.9 V for every code, reference current from the bias cell |
| `cp_leak` | pump disabled and filter in the passive code at the lock voltage, summed with what leaks from node X |
| `cp_width`, `cp_gain_up`, `cp_gain_dn`, `cp_lock_q` | detector and pump from the bias cell with P held at the lock voltage, at each gear's pump code. After two lock cycles fb is late, then early, by 25, 250 and 1000 ps for one cycle each. Each cycle's charge less the lock cycle's, over the DC current, gives the gain between consecutive widths, and the lock cycle's own charge is kept. Other codes take the nearest gear code's table |
| `rx`, `ry` | 10 mV across each ladder at every code, RY closed |
| `c_int`, `cp_seg` | AC at 1 MHz into X with P held; AC at 10 MHz into P with each segment selected |
| `cnode` | settled oscillator load (below) plus the pump, filter and wire load on P at 10 MHz, passive code, bank off |
| `cnode_mult_extra` | AC into P with RY closed less RY open, multiplier RX code |
| `park_v`, `park_r` | park on, P forced to 0.8 and 1.0 V |
| `buf_offset`, `buf_bw`, `buf_enable` | follower with the multiplier-gear load and P held: output minus input, the single pole that gives its phase lag at 10 MHz, and the time from enable to within 5 mV with the precharge on |
| `vco_freq` | one start-up a point from the operating point and a current kick, with the level ladders and the tail mirror's gate held at their operating point until 3 ns, ten cycles counted from 4 ns |
| `vco_startup` | reset band at 0.9 V, from its operating point and a 0.15 pC differential kick, to 90 % of the swing over the last 3 ns of 30 ns |
| `div_delay`, `restart_delay` | two driven copies of div2 and div16 (below); the faster copy is then restarted and released on a reference edge |
| `half_delay` | ref to clk_ref2, both edges, in the detector run |
| `bias_startup` | enable to the pump reference within 5 % of its final value |

The follower's magnitude dips to 0.75 near 80 MHz and peaks again near 160 MHz with its load, so its -3 dB point (216 MHz at tt) says little about the phase it adds inside the loop. The model's single pole is therefore the one with the same phase lag at 10 MHz (51.6 MHz at tt).

The divider is a ripple counter whose delay (0.78 ns at tt) is longer than several input periods, so the input edge that makes an fb edge cannot be picked by nearness. Two copies see one input until a chosen instant and then run at 5.0 and 4.0 GHz. For an fb edge caused after that instant, only the true input edge gives the same delay in both copies. The crossings of both polarities count, because the divider acts on either.

## Node capacitance of the oscillator

The oscillator's load on node P is taken in the lock band after 20 ns of settling, as the charge over whole cycles on a falling and then a rising ramp of 100 mV in 3 ns. Each ramp is measured against the flats on both sides of it, interpolated to the ramp's middle, so a drift of the bias current cancels. The figure is the mean of the two ramps, and `cnode_fall_rise_*` prints their difference. The same run first repeats the vco bench's method (a ramp 6 to 10 ns after the kick, against a flat 3.5 to 5.5 ns in), and the bench fails when the two differ by more than 15 % at 0.4, 0.9 or 1.4 V (`cnode_vco_diff_pct`). The value at the lock voltage, which the settling run uses, is a quadratic through the three points.

## Settling

A settling run is judged on its last window against the window before. It has settled when the peak-to-peak phase error over the last window is under 10 ps and smaller than over the window before. The mean over the last window is printed as the static error. The window is 1.2 times the longer of two periods: the slowest ringing of the model's response to the same step, and 1.25 periods of the linear loop's closed-loop bandwidth, which stands in for a ring that is damped within a period or two. It is at least 32 reference cycles. The run ends a window after the model's peak-to-peak error over a window has fallen under 5 ps, half the limit, so that the last window lies where the model holds that margin and the window before it still holds some of the decay, and never later than 1.2 us (passive) or 3 us (multiplier). The model's response to the step keeps a slow tail of some tens of ps that the transistor runs do not show (at tt the multiplier run's error moves by 3.1 ps over its window after 172 cycles, where the model's still moves by more than 5 ps after 383), so a plan that waited for the model to reach half the limit ran both gears to their longest run. Once the pump delivered its DC charge on long pulses and the model carried it (Attempts on the agreement rows), the model followed the transistors within about 10 %. A plan that ended the run a window after the model held the limit itself then left the passive run at tt unsettled (11.85 ps over its last window, against 75.8 ps over the window before, clean-clone CI run of commit 7f99cf7), so the plan waits again for half the limit. The passive run at tt then lasts 0.97 us and settles, with 3.83 ps over its last window against 12.07 ps over the window before (`signoff sim`, bench loop, tt, 526 s of CPU). The agreement figure compares the settling run with the model started from the step that the run met, its first phase error, because the edge delays make that step differ from 0.5 ns (507.2 ps in the passive run and 567.2 ps in the multiplier run at tt).

The passive settling run steps at up to 200 ps. Its feedback edge comes from the events of a controlled oscillator whose half periods follow the fitted tuning curve, and every ramp into the fb buffer starts at a breakpoint, as the reference's does, so the pump's charge per cycle does not depend on where the phase error puts fb on the time grid. The multiplier settling run keeps the B-source edge at a 50 ps step, because with event edges, as at 20 ps, its run at ff is not settled within the planned length (Cutting the settling and ten-cycle runs).

| Figure | Meaning |
| --- | --- |
| `lock_*_ps` | largest phase error over the last 16 reference cycles |
| `static_*_ps` | mean phase error over the last window |
| `ripple_*_ps`, `ripple_before_*_ps` | peak-to-peak error over the last window and the one before |
| `settled_*` | 1 when settled as above (rows `settle_pass`, `settle_mult`) |
| `window_*_cycles`, `settle_*_us` | the judging window and the run length |
| `agree_*_pct` | largest difference of the model's phase-error record from the run's, as a share of the step |

## Ten-cycle runs

Each gear has one ten-cycle run. It starts with fb 50 ps late at the first reference edge, and from the seventh reference edge on the reference comes 100 ps later, so fb is 50 ps early for the rest of the run. Node P must rise more over the late half (from the cycle after the first edge to the cycle before the move) than over the early half (to the last cycle) for a rising tuning curve (`move_*_late_mv`, `move_*_early_mv`, `move_*_mv`, `sign_*`). A drift that both halves share, such as the oscillator's start-up, cannot change that difference. Power is the mean over reference cycles 1 to 10, and the run ends 1 ns after the last source edge. The first feedback period starts from a preset divider state and is not counted. The analog top's restart input is tied low, and div16 starts released, with its release flip-flop preset set. tap and ref_miss are loaded with a kit flip-flop pin and 20 fF each.

In the settling runs the logic does not act, so its flip-flops on clk_ref2, clk_fb2, phase_bad and ref_miss stand as their pin capacitance from the kit's Liberty (1.79 fF a clock pin, three on clk_ref2) with 20 fF of wire each.

## Failures met

### Passive gear too slow on transistors alone

The whole transistor loop took 64 to 76 s of CPU for 16 ns at a 4 ps step, or about 80 minutes for the planned 1.2 us. Most of it is device evaluation, so the KLU solver gained only a factor of 1.5. Both gears therefore take the two-run form.

### Pump ran down from the first instant

Node P fell by about 0.25 V/ns from time zero, before any reference edge. The divider preset left fb high at the operating point, and a kit flip-flop whose clock is high passes its D input, which the detector ties high. The divider is now preset to a state with fb low, and the detector's flip-flops are preset clear, which holds once both clocks are low.

### Behavioural oscillator ran away below the lock voltage

The first fit wrote the cubic as powers of (vctrl - vlock). ngspice's pow() of a negative base lost its sign, so the model oscillator sped up as vctrl fell. The cubic is now written as nested products, held inside the measured window and continued as straight lines outside it.

### Both offsets moved node P the same way

With 50 ps of offset either way, node P rose in both runs, by 120 and 64 mV in the passive gear, because the oscillator slows by about 20 MHz over its first 100 ns and the loop follows it. A third run with no offset served as the baseline at first. The late and early runs are now judged against each other, which cancels the same drift with one run less.

### First feedback period one cycle long, and one period read 33 cycles at ss

The first feedback period starts from a preset divider state and is not counted. At ss a feedback edge fell within 3 ps of an oscillator edge, so counting edges inside each period gave 33 and then 31. Each feedback edge is now placed on the oscillator's cycle count by interpolation, which read 32.00 within 0.003 cycles in every period.

### The loop took its node capacitance during start-up (the design review, L3)

The loop bench took the oscillator's load on P 4 to 8 ns after the kick, while the oscillator was still settling, and read 252 fF at ff against 564 fF from the vco bench at 0.9 V. It is now measured as above, after 20 ns, and checked against the vco bench's method in the same run.

### The settling rule passed a ringing loop (the design review, L4)

The ss passive run rang at 147 ps peak to peak with a period of 36 cycles, while the 16-cycle lock figure changed by only 4.7 ps between windows and was taken as settled. Settling is now judged as above, with its own rows.

### ngspice ran on several threads

The loop's decks did not set num_threads, so a 16 ns run of the whole loop took 129 s of CPU for 77 s of wall time. Every deck now sets one thread.

### Every operating point of the first static deck went through gmin stepping

With the bias cell, pump, filter and buffer in one deck, each of 36 operating points fell back to dynamic gmin stepping and took about 2 s, 85 s in all. The bias cell's start-up state was the cause. The pump now has a deck of its own with the bias cell (10 s), and the filter deck biases the buffer from a bench current (4 to 6 s).

### Divider copies started together counted different edges

Two copies driven from reset at 5.0 and 4.0 GHz gave a delay of 2.78 ns where a trace through the stages gave 0.78 ns. Their first fb edges came from the start transient, after 6.4 and 3.7 input cycles, so the copies did not count the same edges. They now share one input until they part, as above, and read 782 ps at tt, within 1 ps of the trace.

### div16 waited for a reference edge

The new div16 holds its stages until a reference edge clocks its release flip-flop. The divider runs saw no fb edge until the first reference edge, and the ten-cycle runs would have started with the divider held. The divider runs now start the reference before the input, and the loop decks preset the release flip-flop set.

### fb edge of the behavioural oscillator sampled coarsely

A 100 ns passive settling run at a 50 ps step differed from one at 10 ps by up to 7 ps from cycle to cycle, and by up to 70 ps at 200 ps. The edge into the fb buffer came from a B-source as a 110 ps tanh, which the step control does not see. The edge now rises over about 450 ps, and the 50 ps run then stays within 5 ps of a 20 ps run.

### The transistor loop settles more slowly than the model from a 0.5 ns step

In the settling runs at tt the phase error falls by 10 to 25 ps a cycle and crosses zero after 26 cycles in the passive gear, where the model crosses after 10, so `agree_pass_pct` reads 64 and `agree_mult_pct` 46 against 20. The pump delivers much less charge on a long UP pulse than its DC current promises. Driven by the detector with fb late or early by a fixed offset and node P held at the lock voltage (code 2, a 20 uA reference, a run outside the bench at tt), it delivered the following charge a cycle, less the 4.2 fC toward DN that it delivers with no offset.

| fb offset | Net charge a cycle | Current for the offset |
| --- | --- | --- |
| 50 ps late | 7.3 fC | 146 uA |
| 200 ps late | 18.9 fC | 95 uA |
| 500 ps late | 37 fC | 74 uA |
| 50 ps early | -8.4 fC | 168 uA |
| 200 ps early | -27 fC | 135 uA |
| 500 ps early | -55 fC | 110 uA |

Near lock the pump gives about its DC current of 148 uA, which the model carries, so the small-signal figures agree. A long UP pulse delivers half of it, so a large step slews. The 4.2 fC toward DN with no offset is also the static error of +25 ps that both settling runs show. The remedy lies in the pump's switching or in a pump model that carries the charge against pulse width, and the two agreement rows stay unmet until one of them lands.

The cause was the pump's dump follower, which could not hold the dump node while one side pulsed alone, so the idle units' drains shared their charge with P (see the pump notes, Long pulses delivered half the DC current). The pump's switches now run saturated and its dumps are diodes, so a 0.5 ns UP-alone or DN-alone pulse delivers 99 to 102 % of the DC charge at every corner (cp testbench). The model's pump also carries what the block runs measure through the detector, the charge of a one-sided pulse against its width and the net charge of a lock cycle (`cp_gain_up`, `cp_gain_dn`, `cp_lock_q`). The pump gain of the linear loop is that of the first 25 ps on the side where the static error lies.

In a scratch copy of the loop bench at tt that ran only its block runs, the settling runs and the agreement (schematic pump, filter, detector and bias, behavioural oscillator and dividers, as in the settling runs), the passive gear's error now crosses zero after 23 cycles, as the model's does after 20, and follows the model within 34 ps over the first 40 cycles. The multiplier gear's error crosses zero after 48 cycles against the model's 35, and the largest difference, 44 ps, comes near that crossing. What remains in both gears is the static error. The transistor runs settle at -40.6 ps (passive) and -39.4 ps (multiplier) and the model near 0, which alone gives 7 % of the 567 ps step.

Most of that static error comes from the settling runs' 50 ps time step. The block run's deck with the step raised from 20 to 50 ps reads the net charge of a lock cycle at the lock voltage as 3.56 fC instead of -1.09 fC (tt, code 2), a shift of 32 ps of static error at the pump's 144 uA. A 10 ps step gives the same charges as the 20 ps step within 0.4 fC.

### The oscillator's start-up came from a forced initial state

The start-up time was first read from the tuning run, which starts the tank from an initial condition with both nodes near the supply. With the revised oscillator that condition launched a swing of 0.52 V within 0.5 ns, so the start-up read 49 ps. It now comes from a run of its own that starts from the operating point with a small kick. This run failed at its first time point (timestep too small) with the KLU solver, which every other deck uses, so it keeps ngspice's default solver. The start-up then reads 1.6 ns at tt.

## Figures at tt

All figures are from schematics, bench and corner as named, through `signoff sim signoff/lakcap.toml BENCH --corner tt`. Run A had the first revised filter, pump, divider and lock detector with the first oscillator. Run B had the revised oscillator as well, with the later filter, divider and model, and its model figures come from the model bench after the start-up run was added (1.6 ns, 32 s of CPU). Settling figures come from the settling runs (transistors with the behavioural oscillator and dividers), cycle, sign and power from the ten-cycle runs (transistors alone), and bandwidth, peaking, lock times and the shift hit from the real-number model.

| Figure | Run A | Run B | Limit |
| --- | --- | --- | --- |
| Lock band, lock voltage, Kvco | 8, 0.842 V, 145 MHz/V | 6, 0.765 V, 112 MHz/V | |
| Oscillator load on P at 0.4, 0.9, 1.4 V, settled (fF) | 566, 435, 284 | 225, 109, 82 | |
| The same by the vco bench's method (fF) | 607, 464, 307 | 236, 112, 89 | |
| Largest difference of the two | 7.3 % | 8.0 % | 15 % |
| `lock_pass_ps`, `lock_mult_ps` | 25.2, 23.5 | 26.2, 26.1 | 100 |
| `static_pass_ps`, `static_mult_ps` | 24.8, 22.3 | 25.7, 25.7 | |
| `ripple_pass_ps`, `ripple_mult_ps` | 1.0, 2.9 | 1.0, 0.8 | 10 |
| `settled_pass`, `settled_mult` | 1, 1 | 1, 1 | 1 |
| `window_pass_cycles`, `window_mult_cycles` | 37, 79 | 45, 99 | |
| `agree_pass_pct`, `agree_mult_pct` | 64.0, 46.0 | 62.2, 40.2 | 20 |
| `cycles_pass`, `cycles_mult` | 32 in all 40 periods | 32 in all 40 periods | 32 |
| `move_pass_mv`, `move_mult_mv`, `sign_*` | 39.0, 26.5, 1 | 39.0, 28.5, 1 | 1 |
| `power_mw` | 21.35 | 17.24 | 35 |
| `bw_pass_mhz` (linear loop) | 6.475 (6.490) | 5.216 (5.212) | 4 to 10 |
| `peak_pass_db` (linear loop) | 1.013 (1.024) | 0.645 (0.657) | 1.5 |
| `bw_mult_mhz` (linear loop) | 2.998 (3.001) | 2.368 (2.376) | 1.5 to 3 |
| `peak_mult_db` (linear loop) | 0.441 (0.432) | 0.445 (0.452) | 1.5 |
| `cold_lock_us`, `relock_us`, `shift_hit_ps` | 10.33, 0.775, 1.32 | 10.44, 0.903, 1.63 | 15, 1.5, 5 |

## CPU time at tt

| Run | Run A (s) | Run B (s) |
| --- | --- | --- |
| Block runs for the model, both benches | 467 | 426 |
| Model transfer, cold lock, relock and shift, model bench | 139 | 79 |
| Model bench in all | 544 | 510 |
| `pll_prerun` | 67 | 57 |
| `pass_settle` (0.93 us in A, 1.2 us in B) | 578 | 669 |
| `mult_settle` (1.25 us in A, 3.0 us in B) | 764 | 1664 |
| `pll_pass`, `pll_mult` (4 ps step in A, 5 ps in B) | 1038, 1039 | 883, 881 |
| Loop bench in all | 3956 | 4584 |

The loop bench stays near an hour of CPU a corner, against a target of about 20 minutes, and the model bench near 9 minutes against 5. Each ten-cycle run costs 8 to 9 minutes, because every block of the top is evaluated at the oscillator's time step, and the filter alone costs as much as the oscillator with its loads. A settling run costs about 4 s a reference cycle at the 50 ps step, which a larger step cannot cut without moving the phase error (up to 70 ps at 200 ps). The multiplier gear's run takes its full 3 us whenever the model has not settled to 5 ps within its windows, as in run B.

### Cutting the loop bench

The first run at every corner (the clean-clone CI run of commit 3afeef6) took 513 CPU-minutes in all, against 200. The loop bench then changed as follows.

- One ten-cycle run a gear instead of two: the reference moves 100 ps later half way, so the one run shows both signs (Ten-cycle runs above).
- The settling runs end a window after the model holds the limit, not a window and a half after it holds half the limit (Settling above).
- The logic's flip-flops in the settling runs stand as their pin capacitance, which cut a 100 ns piece of the run by 13 % (direct ngspice on the ss deck).

Run C was made with these changes (`signoff sim`, bench loop, tt, before the second run of the plan change), on a machine loaded with nine to ten runs on eight cores, so its times read high against runs A and B.

| Run | Run C (s) |
| --- | --- |
| Block runs | 853 |
| `pll_prerun` | 76 |
| `pass_settle` (1.2 us) | 792 |
| `mult_settle` (2.45 us) | 1498 |
| `pll_pass`, `pll_mult` | 561, 547 |
| Loop bench in all | 4382 |

Run D is the clean-clone CI run of commit 7f99cf7, with the pump's saturated switches, the 2 ns tuning wait, the block-run cuts (the model note, Cost of the block runs) and runs that ended a window after the model held 10 ps. The whole of CI then took 298 CPU-minutes and 61 minutes of wall time on 8 cores.

| Run D (s) | tt | ss | ff |
| --- | --- | --- | --- |
| Block runs | 603 | 600 | 680 |
| `pll_prerun` | 65 | 65 | 78 |
| `pass_settle` | 403 (0.69 us) | 353 (0.64 us) | 562 (0.75 us) |
| `mult_settle` | 766 (1.31 us) | 607 (1.11 us) | 879 (1.27 us) |
| `pll_pass`, `pll_mult` | 520, 488 | 513, 483 | 490, 478 |
| Loop bench in all | 2850 | 2628 | 3171 |

The plan that waits for half the limit again (Settling above) lengthens the passive runs by about a window, to 144 to 159 cycles, and the multiplier runs at ss and ff to 211 and 249 cycles (the model's step response with run D's parameters).

Run E is the clean-clone CI run of commit 4b8c370, with the tuning run cut to the park voltage and three whole curves, the half cells as pin loads, the shorter prerun, the filter's switch units multiplied and the passive runs at a 20 ps step. The whole of CI took 270.4 CPU-minutes before its planted-fault stage stopped on a patch that no longer applied.

| Run E (s) | tt | ss | ff |
| --- | --- | --- | --- |
| Block runs | 459 | 440 | 540 |
| `pll_prerun` | 54 | 54 | 68 |
| `pass_settle` (20 ps step) | 950 (0.97 us) | 927 (0.94 us) | 932 (0.93 us) |
| `mult_settle` (50 ps step) | 640 (1.29 us) | 501 (1.13 us) | 922 (1.58 us) |
| `pll_pass`, `pll_mult` | 472, 505 | 447, 530 | 459, 460 |
| Loop bench in all | 3085 | 2903 | 3386 |

Every run was slower per simulated nanosecond than in the single runs of the same decks (the tuning at park voltage took 92 s at tt against 74 s alone), because the CI run keeps eight or more simulations on eight cores.

Measured on the settling deck at ss (direct ngspice, 100 to 200 ns pieces): each ngspice session spends 21 s expanding the kit's models for the settling deck and 41 s for the whole analog top before any analysis. The filter costs half of each time point and the lock detector, half cells and logic flip-flops most of the rest. A time step of 100 ps moved the phase error by 15 ps against a 25 ps reference, and 200 ps by 25 ps, with the phase node held as the excess over an ideal oscillator or not, and with the feedback edge through an RC or not. trtol of 1 or 2 with a 500 ps cap kept the error under 1 ps but took more time points than the 50 ps cap. Device bypass moved the error by 35 ps, and looser abstol and vntol changed nothing.

## Attempts on the agreement rows

| Attempt | Change | agree_pass, agree_mult (%) | Run |
| --- | --- | --- | --- |
| 1 | The model started from the step that the settling run met, with the pump's DC current per code | 64.0, 46.0 (first oscillator), 62.2, 40.2 (revised oscillator) | bench loop at tt, runs A and B |
| 2 | Pump with saturated switches and diode dumps, and the model's pump carrying the charge against pulse width and the lock cycle's charge, from the block runs | 7.06, 7.76 | scratch copy of bench loop at tt (block runs, settling and agreement only), schematic |

Both rows are met at tt in the second attempt, on a scratch copy of the loop bench rather than the signoff run. The ss and ff corners have not been run with the new pump.

## Passive ripple at ss

With the plan that waits for half the limit, the passive settling run at ss lasts 1.02 us and ends with 10.95 ps of peak-to-peak error over its last 39-cycle window, against 9.93 ps over the window before, so it is judged not settled (clean-clone CI run of commit e467037, bench loop, ss). The multiplier run there ends with 9.81 ps, just inside the limit. The shorter passive run of the run of 7f99cf7 (0.64 us) had read 8.82 ps after 62.1 ps, while tt and ff settle to 3.83 and 2.50 ps.

### What the error record shows

The record is neither a ring, a limit cycle nor noise. From cycle 45 on the error creeps in one direction, from -70.4 ps toward the static error, by 0.22 ps a cycle at cycle 70 and 0.29 ps a cycle at cycle 155, and over its last 100 cycles it departs from a smooth quartic by 0.23 ps peak to peak. The last window's 10.95 ps is 39 cycles of that creep. The passive gear at ss is overdamped, and its slow pole is that of RX and C (53.5 k and 11.6 pF, 0.62 us or 97 reference cycles). At the end of the run node X still sits 8 mV above node P, and the pump's excess DN charge carries that current through RX. The model's tail has slowed to 0.14 ps a cycle by then (5.7 ps over the last window), as the tail of one pole does, where the transistor run's creep speeds up.

### Cause

The cause is the settling runs' 50 ps time step, so the floor is an error of the simulation and not of the loop. The charge that the pump delivers in each reference cycle was taken against the phase error on the settling deck at ss, with node P held at 0.72 V by a source and fb moved 1 ps later every cycle from -89 to -3 ps (direct ngspice, schematic pump, detector and bias, the bench's behavioural fb edge, 90 cycles a run). Against a smooth fit the charge departs as follows.

| Time step | Departure, peak to peak (rms) | Incremental gain, 5th to 95th percentile | Charge balances at | Time points |
| --- | --- | --- | --- | --- |
| 50 ps | 1.27 fC (0.41 fC) | 62 to 251 uA | -21.1 ps | 12 738 |
| 25 ps | 0.38 fC (0.10 fC) | 98 to 168 uA | -22.9 ps | 24 208 |
| 20 ps | 0.22 fC (0.06 fC) | 101 to 153 uA | -23.6 ps | 29 988 |
| 10 ps | 0.065 fC (0.010 fC) | 118 to 134 uA | -23.8 ps | 58 888 |

At 50 ps the gain swings with a period of about 50 ps of phase. The reference edges meet the time grid at one phase, which the source's breakpoints fix, while the fb edge and everything it triggers meet it at a phase that moves with the error. A departure of 1.27 fC is 10 ps of phase at the pump's 127 uA, the size of the floor. In the settling run the tail carries the error through a stretch of low gain (about 73 uA near -45 ps), so the error moves about 1.7 times as fast as it should while node X discharges, and its creep speeds up as the gain falls. The charge per cycle in the settling run, less the pump current times the error, rose from 2.9 to 3.8 fC and fell back to 3.3 fC over cycles 40 to 155, where a true lock charge would stay put.

### Attempts

| Attempt | Change | Figure and run | Outcome |
| --- | --- | --- | --- |
| 1 | The fb edge from ngspice's XSPICE square oscillator, which integrates the phase and sets a breakpoint at each edge, 60 ps edges, 50 ps step | Charge departs 0.51 fC peak to peak with 1.5 times the time points, and the measured fb edge scatters by 1.3 ps (sweep above, ss). The settling run stopped on "Timestep too small" at 5.69 ns (settling deck, ss) | Fell short. The events that fb triggers 0.7 ns later (the DN pulse and the reset) still meet the grid at a phase that moves with the error, and the failed run was not pursued |
| 2 | Tighter truncation control at the 50 ps cap: trtol 1, trtol 3, and gear integration | Departures of 0.88, 1.95 and 2.26 fC (sweep above, ss) | Fell short, no better than trap at the default trtol |
| 3 | Settling step of 25 ps | The passive run at ss settles with 7.18 ps over its last 39-cycle window against 13.29 ps over the window before, static error -42.77 ps, `lock_pass_ps` 41.76, agreement with the model 11.94 % (12.51 % at 50 ps), 670 s of CPU against 532 s at 50 ps, 1.9 times the time points (scratch driver that runs the bench's own passive settling deck at ss from the block figures of the CI run of commit e467037, schematic) | Met. The creep slows to 0.11 ps a cycle by the end of the run, against 0.29 ps at 50 ps |
| 4 | Settling step of 20 ps, as a check on the 25 ps figure | 6.56 ps over the last window against 12.84 ps before, static error -42.75 ps, 797 s of CPU (the same driver and deck, ss, schematic) | Met. The figure moves by 0.6 ps from the 25 ps step, against 3.8 ps from 50 to 25 ps |

The 25 ps step still leaves 0.38 fC of departure in the charge (about 3 ps of phase), and the creep in the passive run at ss still speeds up from cycle 70 to cycle 100 before it slows, but the figure lies within 0.6 ps of the 20 ps run's. The multiplier gear's run at ss at 25 ps (the same driver, 1.34 us, 87-cycle window) ends with 9.27 ps after 88.19 ps, against 9.81 ps at 50 ps, in 871 s of CPU against 689 s. Its error still creeps by 0.075 ps a cycle at the end of the run, and the model's by 0.061 ps (5.96 ps over the same window). The multiplier run at ss therefore stays close to the limit because its own tail is slow, and the step accounts for only 0.5 ps of its figure.

The same passive decks of tt and ff, taken from that CI run and rerun at finer steps (direct ngspice, schematic, judged as the bench judges them), show that the 50 ps step shaped the figures there too.

| Corner | 50 ps (CI run of e467037) | 25 ps | 20 ps |
| --- | --- | --- | --- |
| tt | 3.83 after 12.07 ps, static -64.20 ps | 6.47 after 14.70 ps, static -12.36 ps | 5.89 after 14.86 ps, static -16.78 ps |
| ss | 10.95 after 9.93 ps, static -46.51 ps | 7.18 after 13.29 ps, static -42.77 ps | 6.56 after 12.84 ps, static -42.75 ps |
| ff | 2.50 after 3.70 ps, static -21.48 ps | 7.89 after 22.86 ps, static -18.44 ps | 12.39 after 21.90 ps, static -13.76 ps |

At tt most of the static error of the 50 ps run was numerical. At ff the figure has not converged at 25 ps, and at 20 ps the passive run at ff no longer settles, because its error still creeps toward a static error much nearer zero at the end of the planned run. The 10 ps floor at ss is therefore gone with a finer step, but a finer step alone does not meet settle_pass at every corner. With the step artefact removed, the passive loop's slow tail (the RX and C pole, about 100 reference cycles) is longer in the transistor runs than in the model, whose tail sets the run length, so the plan ends the run before the transistor loop has settled. The row stays open. What is left is a convergence run at ff at 10 ps, and then either a run length that covers the transistor loop's own tail or a model whose tail matches the transistor loop's.

The bench now runs the passive gear at a 20 ps step and the multiplier gear at 50 ps, the steps at which a finer one moved the figures by 0.6 ps (passive, tt and ss) and 0.5 ps (multiplier, ss). The passive runs cost about half as much again. At ff the passive figure has not converged even at 20 ps, so settle_pass is expected to miss there and stays in the open list with this analysis.

A cause of the creep was found in the pump, and a fix tried on it was not kept. The replica amplifier sees vctrl through a 160 kHz low-pass, so the match of the up and down units lags node P by about 1 us, which the model's pump, matched at every voltage, does not do.

| Attempt | Change | Figure and run | Outcome |
| --- | --- | --- | --- |
| 5 | The replica's low-pass raised to 1.6 MHz (100 kOhm and 1 pF), passive runs at 20 ps | Passive: 6.09 ps after 36.21 ps at ff, 7.20 after 19.23 at ss, 5.36 after 26.08 at tt, all settled. Multiplier at 50 ps: 0.46 ps after 21.41 at ff and 3.13 after 646.76 at tt, but 12.88 ps after 125.86 at ss, not settled, where the run with the 160 kHz low-pass ends at 9.81 ps. shift_step 3.42, 4.01 and 3.82 mV at tt, ss and ff against 3.17, 3.67 and 3.69 (direct ngspice on the CI run's settling decks of commit e467037 with the new pump, and signoff sim, bench shift, schematic) | Not kept. The multiplier gear at ss creeps at 0.13 ps a cycle to the end of its run |
| 6 | The low-pass at 530 kHz (300 kOhm) | Multiplier at ss: 12.24 ps after 108.48 ps, not settled, creeping at 0.14 ps a cycle (the same deck) | Not kept |

With the match following node P, the multiplier gear's static error at ss follows the slow drift of node P in that gear, and the slower low-pass hides it. The multiplier gear is the one the link runs in, so the pump keeps the 160 kHz low-pass and the passive gear at ff stays open. A pump whose match does not depend on where the replica's target sits, or a model that carries the replica's low-pass so that the plan covers its tail, is the next step.

The loop bench itself, with the 20 ps passive step and the 160 kHz low-pass, then judged every run settled in a clean-clone CI run of this design that was stopped after its loop stage (bench loop, schematic): the passive gear ends with 3.99 ps after 16.27 ps at tt, 8.03 after 14.39 at ss and 7.12 after 21.41 at ff, the multiplier gear with 4.22, 7.89 and 0.61 ps. Its ff passive run lasts 0.928 us with a 45-cycle window, as the scratch run of the CI deck of commit e467037 did (0.92 us), which ended with 12.39 ps. The decks differ in the smooth charge curve of the model's pump, which plans the run, in the filter's switches as multiplied units, and in the half cells standing as their clock pins. Which of these moved the creep at ff was not traced, so the passive gear at ff is settled in this run with less margin than tt, and the replica's low-pass remains the suspect for its tail.

## Failures met in the first run at every corner

The first run of both benches at tt, ss and ff (the clean-clone CI run of commit f6d9b75) found two faults of the block runs, both at ss.

The divider delay failed at ss: "no input edge gives the same delay in both copies". The delay itself moves with the input period, by 10 to 11 ps between the 5.0 and 4.0 GHz copies at ss, against a bound of 0.3 of the 25 ps edge step. The nearest and the next input edge gave mismatches of 10.7 and 14.3 ps. The bound is now 0.45 of the step, just under the half step at which the nearest edge stops being the only fit. The divider delay at ss then reads 946.6 ps (bench model, ss).

The tuning staircase read the oscillator's curves too flat, most of all at ss, where band 3 locked at 1.04 V with a Kvco of 17 MHz/V and every model row missed (bw_pass 0.82 MHz). Each step of the control waited only 0.8 ns, while the varactor gates recover through about 5 k in some 4 ns. The wait is now 4 ns. At ss band 3 then locks at 0.877 V with 47.9 MHz/V, and at tt band 7 at 0.873 V with 126 MHz/V (bench model). The oscillator's own curves at ss flatten above about 1 V as well (25 MHz/V from 1.15 to 1.4 V in band 2, vco bench, ss), so the model rows at ss stay open with the oscillator. That flat reading had a second cause: the run started the tank from an initial condition at vdd, and as its common mode fell the coupling capacitors pulled the varactor levels about 0.25 V low for the whole staircase. The run now starts from the operating point with a current kick, as the vco bench does (the oscillator note). With the coupling capacitors cut to 80 fF the wait after each step is 2 ns, which reads band 0 at tt within 0.8 MHz of a 4 ns wait (direct ngspice on the tuning deck).

The same slow corner gives windows longer than half the longest run. With the block runs mended, the model's passive bandwidth at ss is 1.95 MHz and its multiplier bandwidth 0.85 MHz, so the judging windows come to about 120 and 280 reference cycles against runs of 187 and 469. The settling judgement then had too few cycles for two windows and raised. Such a run is now printed as not settled, with its lock figure and the mean of its last 16 cycles.

## Cutting the runs again

The clean-clone CI run of commit f9c026a took 265.3 CPU-minutes against 200. The following was tried on the decks of that run (direct ngspice at tt unless named, on a machine shared with four to eight other runs, so the times compare only within a line).

| Attempt | Result | Kept |
| --- | --- | --- |
| Whole-loop runs at a 6 ps step instead of 5 ps | 32 cycles a period and the right sign in the passive gear at tt and the multiplier gear at tt and ff; node P moved 218 mV between the halves against 208 mV at 5 ps; 338 s against 474 s for the passive run | Yes |
| Whole-loop runs at a 7 ps step | Counts and sign held, but fb drifted about 40 ps further from the reference over the run, so the run no longer starts in lock | No |
| Device bypass in the whole-loop runs | 265 s against 338 s for the passive run at tt with the same counts and power, but the multiplier run at tt stopped on cosh errors in a varactor (bench loop, tt) | No |
| Device bypass in the settling runs | The passive run at tt took 457 s against about 800 s and its phase errors moved by at most 4.1 ps, but at ff the errors of the first cycles moved by up to 89 ps and the agreement with the model went from 10.4 to 27.1 % | No |
| trtol of 1 with a 50 ps or 100 ps cap on the passive settling run | 468 s and 399 s, with 8.25 and 10.00 ps over the last window against 3.99 ps | No |
| A plain 30 ps step on the passive settling run | 10.57 ps over the last window, not settled | No |
| An RC of 10 ps on the behavioural fb edge with a 100 ps cap | 202 s, but the static error moved from -16.8 to 0.0 ps and the last window read 26.8 ps | No |
| Device bypass in the block runs of the oscillator and dividers | The band frequencies at the park voltage moved by at most 0.94 MHz, the lock voltage by 10 mV and the model's bandwidths by under 1 % (bench model, tt), and the tuning at the park voltage took 78 s against 105 s, but at ff the tuning run stopped on cosh errors in a varactor (bench model, ff) | No |
| Device bypass in the pump's block runs | The DC currents after an alter came out wrong (-17.7 uA at code 1) and the pulse charges with them | No |

Device bypass is therefore used nowhere. The settling runs stay at 20 ps (passive) and 50 ps (multiplier), and they are the larger part of the bench.

### A flat record judged not settled

With the buffer in its drawn form, the multiplier gear at ff ended with 1.27 ps peak to peak over its last window and 1.26 ps over the window before (bench loop, ff, schematic), and the rule that the last window must be quieter than the one before judged it not settled. Both windows lie at the time grid's own noise, where their order is chance. A record whose last window holds under 2 ps peak to peak is now settled whatever the window before held. The same 2 ps is the least swing that the search for the ringing period counts. A ring that holds 3 ps over both windows still fails, and so does one that grows from 2 to 6 ps (unit tests of the settling rule).

Run F is the clean-clone CI run of commit 0954602, with the 6 ps step in the whole-loop runs and the buffer in its drawn form. The whole of CI took 251.7 CPU-minutes, of which the cpbuf bench's 20 mismatch samples took about 17 and the pfdcp bench 3.6.

| Run F (s) | tt | ss | ff |
| --- | --- | --- | --- |
| Block runs | 330 | 344 | 429 |
| `pll_prerun` | 38 | 45 | 47 |
| `pass_settle` (20 ps step) | 718 | 675 | 688 |
| `mult_settle` (50 ps step) | 506 | 388 | 723 |
| `pll_pass`, `pll_mult` (6 ps step) | 331, 356 | 335, 353 | 340, 334 |
| Loop bench in all | 2282 | 2146 | 2564 |

## Cutting CI under 180 CPU-minutes

A clean-clone CI run of commit 70a00b9 took 258.2 CPU-minutes on 8 cores in 49.4 minutes, of which the loop bench took about 122 and the planted faults' reruns about 30. A machine with 2 cores has 240 CPU-minutes in CI's two hours, less the serial stages, so the whole of `.ci/run` must stay under 180. Every row, corner, sample count and planted fault stays, and so does the loop's two-run form with ten transistor cycles of each gear at every corner. Each cut below was measured alone at one corner against the figures it may move.

`.ci/run` prints a table of CPU-minutes by bench and corner before its last line, read from the run folders that signoff leaves (`python3 -m lakcap.cputable build/signoff`). A command bench prints its own `cpu_total_s`. ngspice states no CPU time of its own in batch mode (its `rusage` gives elapsed and analysis times, both wall time), so a deck bench's row is the time from the command file that signoff writes before starting ngspice to the last write of its log, which is the CPU time at most on a loaded machine. A run folder whose log gives neither is printed as unreadable with its path.

### The whole of CI

A clean-clone run of `.ci/run` on commit 387a094, with every cut below, took 154.6 CPU-minutes and 26.8 minutes of wall time on 8 cores and ended in SIGNOFF OPEN on both configurations with every planted fault caught. Its table gave, in CPU-minutes:

| Bench | tt | ss | ff |
| --- | --- | --- | --- |
| loop | 25.8 | 24.0 | 28.6 |
| model | 4.5 | 4.7 | 5.1 |
| cpbuf, 20 samples | 8.9 | - | - |
| pfdcp | - | 2.0 | - |
| logic | 2.0 | - | - |
| vco, ngspice's run time | 4.3 | 4.3 | 5.6 |
| cp, ngspice's run time | 4.5 | 4.1 | 5.1 |
| Planted faults' reruns | 8.8 in all | | |

The deck benches' run times count ngspice's waits for a core, so they read above their CPU while the run keeps more simulations than cores (the pump bench's deck took 1.3 CPU-minutes at tt as a direct ngspice run beside one other, and 3.4 through `signoff sim` while seven other simulations shared the machine). Part of the fall from the 258.2 CPU-minutes of commit 70a00b9 is the machine: the same multiplier settling deck took 26 % less CPU in one run than in another (Cutting the settling and ten-cycle runs).

### The planted faults

The RY fault (`tests/faults/ry_segment.patch`) was aimed at `bw_mult`, so it reran the whole model bench at tt, ss and ff, about 24 CPU-minutes. It is now aimed at `bw_mult_typical`, a row of the project on the same figure at tt alone, and reruns the model bench once. With the fault the model bench at tt reads 3.182 MHz against 2.220 MHz without it, and the row's limit is 3 MHz (`signoff sim`, bench model, tt, schematic, on a copy with the patch applied; 354 s of the bench's own CPU). The lock detector fault stays aimed at `lockdet_false` at every corner, because the pfd bench with the fault took 0.6 minutes at tt (24 flags against 0, the same kind of run), so its reruns cost about 2 CPU-minutes in all.

### Cutting the cpbuf and pfdcp benches

In the clean-clone CI run of commit 0954602 the 20 mismatch samples of the cpbuf bench took about 17 CPU-minutes and the pfdcp bench at ss 3.6. Each cut below was measured alone against the figures it can move. It was kept only if every sample's static phase at 0.4, 0.9 and 1.4 V stayed within 1 ps or 1 % of the old figure, whichever is larger, and every spur figure within 0.5 dB. The CPU seconds of a run moved by up to 30 % with the load of the machine, which other benches shared, so each cut is also given in ngspice's count of Newton iterations (`rusage all`), which does not move with the load.

One cpbuf sample (sample 1 at tt, its deck from signoff sim rerun by ngspice) takes 17,093 iterations and about 34 s. Its three operating points take 6,786 of them: 1,345 at 0.4 V, where ngspice's dynamic gmin stepping converges, and about 2,700 each at 0.9 and 1.4 V, where dynamic stepping fails and true gmin stepping follows. The plain Newton attempt before gmin stepping failed at all 60 operating points of the 20 samples and at the 6 of the pfdcp bench at ss. The twelve cycles of the three transients take the other 10,307 iterations over 2,066 accepted and 675 rejected time points, about 125 of them in the 1.4 ns after each rising edge, 37 around each falling edge and 17 in the rest of the cycle. Reading the netlist and the kit's models takes 1.9 s a session (0.9 s for the oscillator decks of the pfdcp bench), so fewer sessions would save little.

The attempts on the static search were run by ngspice on the deck of sample 1 (signoff sim, bench cpbuf, tt, schematic), whose figures are -294.83, 12.40 and 455.38 ps.

| Attempt | Change | Iterations | 0.4, 0.9 and 1.4 V | Outcome |
| --- | --- | --- | --- | --- |
| 1 | Skip the plain Newton attempt (noopiter) | 16,790 (-1.8 %) | -294.83, 12.40, 455.38 ps | Kept |
| 2 | Largest step 400 ps in place of 200 ps | 16,850 (-1.4 %) | -294.29, 13.62, 454.77 ps | Not kept, 0.9 V moved 1.2 ps |
| 3 | Largest step 500 ps | 16,840 (-1.5 %) | -294.91, 12.34, 454.74 ps | Not kept, the 400 ps and 1 ns steps show that the 0.9 V figure moves by about 1 ps with the step |
| 4 | Largest step 1 ns | 16,738 (-2.1 %) | -294.48, 13.49, 454.85 ps | Not kept, 0.9 V moved 1.1 ps |
| 5 | chgtol 2e-15 in place of 1e-15 | 15,693 (-8.2 %) | -295.11, 14.83, 454.84 ps | Not kept |
| 6 | chgtol 1e-14, ngspice's default | 12,976 (-24 %) | -304.67, -4.21, 460.30 ps | Not kept |
| 7 | chgtol 5e-16, a check of convergence | 18,149 (+6.2 %) | -294.43, 13.74, 455.00 ps | The 0.9 V figure is converged to about 1.3 ps |
| 8 | Print step 50 ps in place of 5 ps | 17,113 | -294.87, 12.40, 455.34 ps | No gain |
| 9 | The run ends before the last falling edge, with each cycle's window starting at the start of a falling edge | 16,998 (-0.6 %) | -294.83, 12.40, 455.36 ps | Not kept, under 1 % |
| 10 | Sparse solver in place of KLU, itl4 of 25, or an integrator leak 100 times larger | 17,264, 17,093, 17,093 | unchanged | No gain, so neither Newton failures nor the integrator limit the steps |
| 11 | Source stepping for every operating point (gminsteps=0), the detector held in reset through it (.ic on rstn), and gmin stepping again where the point puts over 10 uA into P | about 700 iterations an operating point against 2,700, 12,017 in all for sample 1 | Over the 20 samples (signoff sim, bench cpbuf, tt, schematic) 0.4 V within 0.56 ps, 0.9 V up to 1.51 ps (four samples over 1 ps), 1.4 V +73.0, +45.9 and +66.9 ps in samples 9, 13 and 15 | Split into 12 and 13 |
| 12 | The detector held in reset through the operating point alone, gmin stepping as before | unchanged | 1.4 V +73.8, +46.5 and +67.9 ps in samples 9, 13 and 15, the other 57 figures within 0.57, 1.51 and 3.62 ps at 0.4, 0.9 and 1.4 V | Kept as a correction of the bench, not as a cut (below) |
| 13 | Attempt 11 against attempt 12 | 12,017 for sample 1 against 16,790 in attempt 1 (-28 %) | Every figure of the 20 samples within 0.38, 0.95 and 2.05 ps at 0.4, 0.9 and 1.4 V | Kept |

Options of the operating point alone were tried on an `op` at 1.4 V of the same sample, which takes 2,705 iterations by the default path. A gminfactor of 2, 3, 30 or 100 took 2,428 to 2,859, gmin of 1e-11 took 2,856, gshunt of 1e-12 left dynamic stepping failing, itl1 of 1000 added 1,800 iterations, and itl2 of 20 or 200 gained nothing. ngspice's older fixed gmin ladder (gminsteps of 4 or 10) fails and falls through to source stepping, as in attempt 11. The transient operating point (optran over 2 ns) took 369 iterations but left the enable delays of pump and filter 1.8 V from their DC levels. With the whole DC solution given as .nodeset the point converges in 24 iterations, and with the nodes of cpbuf and pfd alone in 30. No set of nodes whose values are known before the run (the nodes of cpbuf, of pfd or of the top level, each alone) helps, so a nodeset would first need the sample's own solution at each voltage, which costs an operating point of its own.

Attempt 11 showed that the figure depended on the operating point that the solver picked. Gmin stepping left one of the detector's flip-flops set at 7 of the 40 points at 0.9 and 1.4 V of the old run (samples 1, 9 and 15 at both voltages, sample 13 at 1.4 V, and sample 3 in part), with its output held at 0 V by the bench's .ic, so 265 to 539 uA flow into the .ic. That flip-flop fires at the start of the run, and the warm-up does not clear all of its effect. The decks of the old run with the detector held in reset through the operating point (.ic on rstn) and gmin stepping unchanged, rerun by ngspice, give 457.11, 505.79 and 393.07 ps at 1.4 V in samples 9, 13 and 15 against 383.28, 459.25 and 325.14 ps, and sample 2, whose flip-flops were clear, 489.20 against 489.19 ps. The two lowest 1.4 V figures of the old run (samples 9 and 15) and part of the spread at 1.4 V therefore came from the detector's state at the operating point, not from mismatch. The bench now holds the detector's reset through the operating point (attempt 12). That moves those three samples far beyond the tolerance of this work, and it is kept because it corrects the measurement, not to save time. It takes the row static_phase from 934.56 to 564.19 ps (mean plus 3 sigma), because sample 15's worst voltage moves from 0.4 to 1.4 V. Source stepping also leaves high-impedance nodes at other levels than gmin stepping does. The supply node hp of the UP switch drivers (cp_drvp), which only the subthreshold current of xmh holds, sits about 50 mV lower (1.60 against 1.65 V) at 0.9 and 1.4 V in 17 samples, and the filter's park divider (pm, dt and db), which floats while the park switches are off, about 0.25 V lower (1.31 against 1.56 V in sample 9). Against the bench with the reset held, these nodes move the figures by at most 2.05 ps (attempt 13), so source stepping is kept, with gmin stepping as the fallback. A fallback forced on sample 1 gives -294.84, 13.75 and 451.76 ps, the figures of attempt 12.

The search itself was not shortened. The end figures depend on where the probes and the refinement fall: a parabola through the three points of sample 1 crosses zero at -290.1 and 463.4 ps, against -294.83 and 455.38 ps from the bench's line between two points, so any change in the points' offsets moves those figures by more than 1 %. Dropping the probe that the placement does not use (the early probe at 1.4 V) would make the refinement follow the late probe, which leaves 0.38 fC in the next cycle (the pump and buffer note), about 5 ps at 1.4 V. The warm-up cycle stays because the first cycle after the operating point carries 12 fC more than the next at 0.4 V, and a shorter warm-up would save only the quiet part of a cycle, about 17 of its 170 time points.

In the pfdcp bench nearly every time point of the ripple run sits at the largest step, so the cap sets its cost. The attempts were run by ngspice on the passive gear's ripple deck from the run before (bench pfdcp, ss, schematic), which gives -66.89 dBc in 20,956 iterations.

| Attempt | Change | Iterations | Figures | Outcome |
| --- | --- | --- | --- | --- |
| 14 | Largest step 20 ps in place of 10 ps | 12,288 (-41 %) | -66.89 dBc, every harmonic within 0.06 dB | Kept |
| 15 | Largest step 40 ps | 7,692 (-63 %) | -66.91 dBc, the fifth harmonic 0.32 dB lower | Not kept |
| 16 | Largest step 50 ps | 6,877 (-67 %) | -66.75 dBc, the fifth harmonic 0.37 dB lower | Not kept |
| 17 | Three settling cycles in place of four, so the run is eight cycles | one cycle of nine less | -66.93 dBc at 10 ps and -66.92 dBc at 20 ps (the same records analysed from the fourth reference edge), -66.95 dBc from the third | Kept |

At tt the 20 ps step moves the passive spur by 0.17 dB and the multiplier spur by 0.01 dB, and three settling cycles move the passive spur by 0.02 dB with its third harmonic 0.47 dB lower (the ripple decks of signoff sim, bench pfdcp, tt, rerun by ngspice at 10 ps, and a scratch run of the passive ripple with nine cycles at 20 ps).

Merging the two static searches of the pfdcp bench into one session would save about 2 s, and the band search, Kvco and node load runs need the band that the run before them finds, so the sessions stay as they are.

The runs of the benches before and after, in signoff sim on the schematic unless named. After means attempts 1, 12 and 13 in the static search and 14 and 17 in the ripple run.

| Run | Before | After |
| --- | --- | --- |
| cpbuf, 20 samples at tt, CPU | 704.5 s (29.7 to 39.8 s a sample) | 480.5 s (16.8 to 31.7 s a sample) |
| cpbuf, samples 1, 9 and 13, iterations of their decks rerun by ngspice | 17,093, 17,066 and 17,434 | 12,017, 11,647 and 12,197 (-30 %) |
| cpbuf, 20 samples at tt, figures | static_phase_ps 934.56 ps (mean plus 3 sigma) and -123.47 ps (mean minus 3 sigma) | 563.15 and 330.26 ps, samples 9, 13 and 15 moved by attempt 12 as above, the other 57 figures within 0.56, 1.51 and 3.60 ps at 0.4, 0.9 and 1.4 V |
| cpbuf on the extracted cell, tt (`signoff/cpbuf.toml`), iterations of its deck rerun by ngspice | 15,533 | 10,993 (-29 %) |
| cpbuf on the extracted cell, tt, ss and ff, result | no figure: the charge does not rise with the offset at tt (0.22 and 0.58 fC at +100 and -100 ps) and ss (0.02 and 2.25 fC), and DN does not pulse in the late probe at 0.4 V at ff | the same (0.22 and 0.57 fC at tt, 0.02 and 2.25 fC at ss) |
| pfdcp at ss, CPU | 156.4 s (static searches 25.7 and 28.9, oscillator runs 48.1, ripple 53.6) | 104.2 s (18.6 and 22.1, 39.3, ripple 24.2) |
| pfdcp at ss, iterations of the static searches and the ripple run | 12,773, 15,798 and 20,956 | 10,508, 10,600 and 11,092 |
| pfdcp at ss, figures | passive offsets -378.85, 4.335 and 545.68 ps, multiplier -554.72 and 12.72 ps and none at 1.4 V, band 3, 10.889 MHz/V, 75.8 fF, spur_pass_dbc -66.89 | -378.82, 4.51, 545.63, -555.50, 12.73 and none, the same band, Kvco and load, spur_pass_dbc -66.92 with every harmonic within 0.11 dB, spur_mult_dbc none as before |

The extracted cell's signoff sim run at tt before the change already used noopiter, so its before count comes from the same deck rerun without it. In the figures of the 20 samples above the 0.9 V figure moved by 1.2 to 1.5 ps in samples 1, 6, 8 and 9, mostly from holding the reset (attempt 12), which perturbs the start of every run, and at most 0.95 ps from source stepping (attempt 13). The static search is therefore about 30 % cheaper a sample and the pfdcp bench at ss about a third, which saves about 6 CPU-minutes of CI (5 of the cpbuf bench's 17, 1.2 of pfdcp's 3.6 and a few tenths on the extracted cell). The cpbuf bench is not halved. What is left is fixed by the figures: about 1,800 iterations of operating points and the twelve cycles of the transients, whose count and placement the end figures depend on.

### Cutting the block runs and the vco bench

The block runs are made nine times in a CI run (model and loop bench at each corner, and the planted fault on the model bench), and the vco bench once a corner. Most of their CPU is device evaluation at each time point. In one point of the vco bench's sweep (direct ngspice at tt, `rusage all`) the load of the devices took 3.3 s of 4.5 s, the matrix factor and solve 0.6 s, the operating point 0.2 s and the netlist 1.1 s. Expanding and parsing a block deck takes 1 to 2 s for an oscillator deck, 1.4 to 4.1 s for the pump, filter, buffer and divider decks and 8.4 s for the detector deck (direct ngspice at tt, each deck with no analysis). Fewer sessions therefore save a few seconds a deck, far from the 20 to 40 s that the whole analog top pays.

Each cut was measured alone at one corner against the figures it can move, and the kept ones were run through the model bench at tt, ss and ff (`signoff sim`, bench model, schematic) and compared with the runs of commit 70a00b9 on the same netlists. Every figure that the model bench prints came out equal at every corner, except `cnode_vcobench_04_ff` at ss (249.0 against 249.1 fF). The model's parameter files differ only in the park points of the bands away from the target and, by under 1e-5, in the pump currents.

| Attempt | Result | Kept |
| --- | --- | --- |
| One ngspice session in pipe mode for the park and whole-curve runs, one for the start-up and node-capacitance runs, one for both detector runs | Figures equal (bench model, tt). Saves one expansion of each deck, about 1 s for an oscillator deck and 8 s for the detector, but the fine detector run goes through gmin stepping again, because a nodeset cannot be added to a loaded deck | Yes |
| Fine detector run without the four bracket ends that the coarse run has flagged and cleared, both records ending with their last probe cycle, only the recorded signals saved, KLU | Detector figures equal at tt, ss and ff. Detector runs 49.2 to 30.5 s at tt and 101.2 to 61.4 s at ff (direct runs of both versions at once) | Yes |
| Buffer phase lag read from the 81st point of the bandwidth sweep, in place of a second AC run | `buf_bw` equal | Yes |
| Divider deck saving only its recorded signals | Delays equal | Yes |
| Park run counted from 2 ns after a 4 mA kick, against 3 ns after 1 mA | Bands away from the target move by +0.4 to +0.8 MHz at tt, -0.07 to +0.54 MHz at ss and +0.59 to +0.83 MHz at ff, the three whole-curve bands are the same at every corner, every model figure is equal. Park run 62.9 to 47.2 s at tt (runs A and B below) | Yes |
| Detector probe cycles at a third of the reference period, in place of half | Figures equal at tt and ff, and 50.9 s against 82.8 s at ff, but at ss the lock detector's flags no longer rose monotonically with the offset and the run stopped (direct runs of the block code) | No |
| Pump codes in one DC sweep of a code source through the codes in Gray order | Every point still went through gmin stepping, 15.6 s against 12.1 s (direct ngspice, tt) | No |
| Pump operating points with `noopiter`, `itl1=400` or a nodeset from the first point | 13.0, 15.8 and 12.4 s against 12.1 to 13.3 s, every point still through gmin stepping | No |
| Every pump operating point by source stepping (`gminsteps=0`) | 8.0 s against 13.3 s, the currents within 5e-6, but the disabled pump's leakage -0.29 pA against 3.86 pA (direct ngspice, tt) | No |
| Source stepping for the sixteen pump currents alone, the leakage and AC runs first with the default stepping | Every value within 5e-6 (`icp_dn` at code 3 190.639 against 190.638 uA), leakage and load equal. Pump run 8.8 to 6.6 s (direct runs of the block code, tt) | Yes |
| Detector operating points by source stepping | `half_delay` 487.1 to 406.1 ps at tt and `lockdet_lead` 150.0 to 141.7 ps at ss, because the flip-flops settle in other states, and no saving (direct runs of the block code) | No |
| Tuning operating points by source stepping | Park points within 1.4 kHz, and no saving that the machine's load let through (47.8 s against 47.2 s for the park run, direct runs of the block code, tt) | No |
| KLU in the oscillator decks | The park run stopped at the first time point of band 6 ("Timestep too small", tt) | No |
| `reltol=2e-3`, `abstol=1e-9` with `vntol=1e-5`, `chgtol=1e-13` on three park bands | The same iterations and time (direct ngspice, tt) | No |
| Park run without div16 | A third cheaper a band, but the bands moved by 1.0 to 1.7 MHz (tt), because div16 loads div2 | No |
| Park start-up at 8 ps with 4 ps in the count window, forced by breakpoints | More time points than before and the bands 4.8 to 7.5 MHz high, because the step sets the numerical frequency | No |
| vco bench: the stress taken from the sweep's own points of band 0 at 1.4 V and band 15 at 0.4 V, run on to 6.5 ns, and the drift at the corner's own temperature taken from the swing run | Every vco figure equal at tt, ss and ff (bench vco, schematic). 15 ns of 324 ns simulated | Yes |
| vco bench: sweep points counted from 2 ns after a 4 mA kick | `f_low_ghz` 4.6482 to 4.6484, `f_high_ghz` 5.3319 to 5.3322, `vctrl_lock_v` 1.044 to 1.039, `kvco_lock_mhz_v` 115.6 to 116.4, `kvco_spread_pct` 31.1 to 32.3 (direct ngspice of the bench deck, tt). The Kvco row has 0.4 % to spare at ff | No |
| vco bench: node-capacitance run at 8 ps | 266.3, 188.3 and 94.0 fF against 271.1, 187.5 and 97.3 fF (direct ngspice, tt), in half the time | No |

The load of the shared machine moved the CPU of unchanged runs by up to 30 % between bench runs, so the two versions were also run at once on the same netlists, as direct runs of the block code of each commit through the bench's ngspice settings (tt, runs A and B). The bench runs are `signoff sim`, bench model, tt, schematic (runs C, commit 70a00b9, and D, these cuts, an hour apart under different loads).

| Run | A, 70a00b9 (s) | B, these cuts (s) | C, 70a00b9 (s) | D, these cuts (s) |
| --- | --- | --- | --- | --- |
| `tuning_park` | 62.9 | 47.2 | 61.9 | 35.5 |
| `tuning` | 44.6 | 45.2 | 41.9 | 32.1 |
| `startup` | 5.9 | 6.7 | 6.0 | 5.1 |
| `oscillator_node` | 25.6 | 27.9 | 29.5 | 25.1 |
| `pump` | 12.1 | 8.6 | 12.1 | 7.7 |
| `filter` | 3.4 | 3.1 | 3.3 | 3.5 |
| `pump_pulses` | 23.6 | 24.2 | 24.6 | 20.0 |
| `buffer` | 11.8 | 9.1 | 15.8 | 10.0 |
| `detector_coarse` | 26.9 | 16.6 | 32.2 | 16.1 |
| `detector_fine` | 22.3 | 13.9 | 27.3 | 14.5 |
| `divider` | 16.6 | 17.9 | 18.2 | 16.7 |
| Block runs in all | 255.9 | 220.4 | 272.8 | 186.3 |
| Model bench, `cpu_total_s` | | | 346 | 250 |

Side by side, the block runs took 220.4 s against 255.9 s at tt, 225.5 s against 271.3 s at ss and 279.3 s against 348.0 s at ff, 14 to 20 % less (direct runs of both versions at once at each corner). The detector runs gain most, from 101.2 to 61.4 s at ff. The model bench with these cuts printed the same figures as commit 70a00b9 at ss and ff as well as at tt, except `cnode_vcobench_04_ff` at ss (bench model, `cpu_total_s` 342 and 352 against 364 and 373 under different loads). The vco bench's analysis took 293 s against 301 s at tt, 237 s against 342 s at ss and 280 s against 293 s at ff (`analysis_s`, bench vco, schematic, the ff figure before the cut from a direct run of the old deck beside the bench).

The aims are not met. The block runs are 14 to 20 % cheaper, not half, and the vco bench about 5 % (15 of 324 ns simulated), not a third. Both are bound by device evaluation in the oscillator runs, whose frequency and capacitance figures move with the time step, the start-up, the kick or the loads, as the rejected attempts show. The park, tuning, start-up, node-capacitance and pump-pulse runs take two thirds of the block runs' CPU (run B).

### The pump bench

Of the cp bench's 122 s at tt (direct ngspice on its deck from `signoff sim`, bench cp, tt, schematic), the four transients took 84 s. The first two ran for 66 ns, 25 ns past the three lock cycles that the rows read, only to average the lock current over seven cycles and to read the probe copy's settled current after its enable. Both now stop at 41 ns, with the same three-cycle window as the pulse runs and the settled current read at 40 ns. Run side by side on the same deck, the bench took 66.4 s against 79.7 s. Every row's figure is unchanged at tt, and the figures that moved are `en_settle_ns` (0.603 to 0.602), `net_ua_lock` (-0.342285 to -0.342291 uA) and `net_ua_lock_c1` (-0.2890 to -0.2892 uA). At ss and ff the rows read as in the CI run of commit 451b7ee (`signoff sim`, bench cp, schematic).

### Cutting the settling and ten-cycle runs

The feedback edge of the settling runs now comes from events. A B-source evaluates the fitted tuning curve at node P as the feedback frequency less 156.25 MHz (node `fb_offset`, in MHz), ngspice's XSPICE `d_osc` times each half period of fb from it, and a `dac_bridge` turns each event into a 60 ps ramp into the fb buffer, as the reference source does. Every ramp starts at a breakpoint, where ngspice restarts with a tenth of the step, so the detector and pump meet the time grid the same way whatever the phase error. Note that d_osc, as its source reads, takes the frequency three quarters of the way through each half period instead of integrating it. That puts the frequency about 0.8 ns ahead of the middle of the half period, a phase lead of under 2 degrees at 6 MHz. The passive gear takes these edges at a 200 ps step. The multiplier gear keeps the B-source edge at 50 ps, because with event edges its run at ff does not settle (below).

Run G is `signoff sim`, bench loop, tt, at commit 70a00b9, before these changes, and the tt decks below come from it (schematic). Runs H are `signoff sim`, bench loop, at tt, ss and ff, one corner at a time, with event edges in both gears at 200 ps and the shorter ten-cycle runs (commit c2bad6d, schematic).

#### Charge per cycle against phase

The charge that the pump delivers in each reference cycle was taken as in the Cause section above, on the passive settling deck of run G, with node P held at 0.7484 V by a source and fb moved 1 ps later every cycle for 90 cycles (direct ngspice, tt). The departure is taken from a cubic fit of the charge against a straight line through the measured errors. The B-source decks start 66 ps earlier, because the buffer's output answers the B-source's 450 ps edge that much later than a 60 ps ramp, so that every deck covers measured errors of about -89 to 0 ps.

| fb edge | Largest step | Departure, peak to peak (rms) | Charge balances at | Time points | CPU |
| --- | --- | --- | --- | --- | --- |
| B-source | 50 ps | 7.23 fC (1.77 fC) | -53.6 ps | 13 253 | 127 s |
| B-source | 20 ps | 0.57 fC (0.17 fC) | -6.5 ps | 30 652 | 275 s |
| d_osc | 50 ps | 1.58 fC (0.30 fC) | -9.0 ps | 19 443 | not recorded |
| d_osc | 100 ps | 1.66 fC (0.32 fC) | -8.2 ps | 15 561 | 218 s |
| d_osc | 200 ps | 1.77 fC (0.33 fC) | -8.3 ps | 13 748 | 203 s |
| d_osc, fb falling over 450 ps | 50 ps | 1.59 fC (0.31 fC) | -8.9 ps | 20 121 | 260 s |
| d_osc, fb high for a fifth of the cycle | 100 ps | 1.65 fC (0.31 fC) | -8.3 ps | 16 592 | 215 s |
| d_osc, trtol 15 | 100 ps | as at trtol 7 | -8.2 ps | 15 561 | 197 s |
| d_osc, a breakpoint every 50 ps for 1.2 ns after each fb edge (d_buffer chain and dac_bridge into 1 kOhm) | 50 ps | 1.11 fC (0.21 fC) | -9.4 ps | 26 128 | 290 s |
| B-source, a breakpoint every 50 ps from 0.2 ns before to 1.0 ns after each reference source edge (PULSE sources into 1 kOhm) | 50 ps | 1.94 fC (0.31 fC) | -8.3 ps | 20 979 | 212 s |

At 50 ps the B-source edge shifts the balance by 47 ps from the 20 ps run's, which is the static error that the 50 ps runs showed at tt (-64.2 against -16.8 ps, Passive ripple at ss). With its edges at breakpoints the charge balances within 3 ps of the 20 ps run at every step from 50 to 200 ps, and the departure grows only from 1.58 to 1.77 fC. More breakpoints after each fb edge cut the departure to 1.11 fC for nearly as many time points as the 20 ps step, and a comb fixed to the reference did no better than d_osc alone. Neither comb was kept. These CPU times come from a machine shared with other simulations and compare only roughly.

#### Settling runs at tt

The bench's own settling decks were run through a scratch driver on the block figures of run G and judged by the bench's rule, with windows of 48 (passive) and 108 cycles (multiplier) and runs of 161 and 216 cycles (direct ngspice, tt, schematic).

| Run | Step | `lock` (ps) | `static` (ps) | Last window, window before (ps) | `settled` | `agree` (%) | Step met (ps) | Time points | CPU |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Passive, B-source, run G | 20 ps | 15.55 | -16.33 | 4.17, 16.50 | 1 | 9.91 | 563.7 | 53 560 | 534 s |
| Passive, d_osc | 50 ps | 17.51 | -17.44 | 1.24, 11.64 | 1 | 10.58 | 505.9 | 33 724 | 287 s |
| Passive, d_osc | 100 ps | 16.78 | -17.17 | 2.18, 11.73 | 1 | 10.94 | 507.2 | 27 003 | 330 s |
| Passive, d_osc | 200 ps | 16.64 | -17.19 | 2.09, 11.23 | 1 | 10.69 | 507.2 | 23 889 | 325 s |
| Passive, d_osc, run H | 200 ps | 18.05 | -17.09 | 2.41, 11.42 | 1 | 10.71 | 507.2 | | 333 s |
| Multiplier, B-source, run G | 50 ps | 66.91 | -67.08 | 2.78, 637.77 | 1 | 9.27 | 567.2 | 31 106 | 393 s |
| Multiplier, B-source | 20 ps | 12.76 | -14.44 | 4.72, 582.61 | 1 | 4.77 | 563.7 | 71 820 | 542 s |
| Multiplier, d_osc | 100 ps | 14.92 | -15.87 | 2.69, 525.79 | 1 | 6.25 | 507.2 | 36 225 | 443 s |
| Multiplier, d_osc | 200 ps | 14.67 | -15.73 | 3.46, 525.48 | 1 | 6.14 | 507.2 | 32 016 | 335 s |
| Multiplier, d_osc, run H | 200 ps | 14.53 | -15.79 | 3.02, 525.31 | 1 | 6.13 | 507.2 | | 428 s |

At tt the passive figures move by at most 2.5 ps (lock) and 1.1 points (agreement). The multiplier gear's lock figure at tt in run G, 66.91 ps, carried the same fault of the 50 ps step as the passive runs once did: the B-source run at 20 ps reads 12.76 ps, and d_osc 14.5 to 14.9 ps at every step. With event edges `lock_mult` at tt would move by 52 ps, far beyond its tolerance, toward the finer run. The step that the passive run meets is now 507 ps, the 0.5 ns asked for and the difference of the two buffers' loads, where the slow B-source edge added 64 ps, so `agree_pass_pct` is taken against a step about 11 % smaller.

The events cost time of their own. On 200 ns pieces of the same decks (direct ngspice with rusage, tt) d_osc brings about 50 rejected time points a cycle. Neither trtol 15 nor itl4 40 changes their number, so they come from the event handling, not from the truncation error or from Newton's limit. A fixed fb source with the same ramps has a sixth as many.

| Deck, 200 ns | Time points | Rejected | Newton iterations |
| --- | --- | --- | --- |
| Passive, B-source, 20 ps | 10 380 | 0 | 36 581 |
| Passive, d_osc, 50 ps | 8 200 | 1 485 | 31 611 |
| Passive, d_osc, 100 ps | 6 959 | 1 510 | 27 937 |
| Passive, d_osc, 200 ps | 6 365 | 1 508 | 26 139 |
| Multiplier, B-source, 50 ps | 4 768 | 254 | 19 793 |
| Multiplier, d_osc, 100 ps | 7 537 | 1 753 | 30 512 |
| Multiplier, d_osc, 200 ps | 6 970 | 1 742 | 28 828 |
| Multiplier, d_osc, 200 ps, fb falling over 2.5 ns | 7 284 | 1 877 | 30 596 |
| Multiplier, fb from a PULSE source at a fixed 156.25 MHz, 200 ps | 3 280 | 289 | 16 329 |

The passive run therefore costs about a quarter less than at 20 ps, and the multiplier run with event edges about a third more than at the B-source's 50 ps.

#### Ten-cycle runs and the prerun

| Attempt | Figure and run | Outcome |
| --- | --- | --- |
| Stop 1 ns after the last source edge instead of half a period | Every figure equal to run G's (`move_pass_mv` 217.35, `move_mult_mv` 79.95, `power_mw` 17.70, all counts 32), 73.4 ns simulated instead of 75.6 ns (run H) | Kept |
| Count the first feedback period as well, for one reference cycle less | It holds 32.156 and 32.145 oscillator cycles at tt (passive, multiplier) while the oscillator settles, against 31.995 to 32.008 in later periods (run G's ten-cycle records), which leaves little of the quarter-cycle bound for the other corners | Not kept |
| abstol 1e-9 and vntol 1e-5, or reltol 2e-3 | On a 15 ns piece of `pll_pass` (direct ngspice, tt) Newton's iterations fall from 9 105 to 8 504 and 8 892, and fb moves by under 0.01 ps. Every time point takes 3.6 iterations whatever the tolerance, and 27 s of each run go to expanding and parsing the netlist and 8 s to the operating point | Not kept, too little |

#### Event edges at ss and ff

| Figure | ss, before | ss, run H | ss, B-source at 20 ps | ff, before | ff, run H | ff, B-source at 20 ps |
| --- | --- | --- | --- | --- | --- | --- |
| `lock_pass_ps` | 41.72 | 44.27 | | 13.55 | 13.82 | |
| `static_pass_ps` | | -44.52 | | | -15.44 | |
| Passive last window, window before (ps) | | 4.46, 10.37 | | | 6.46, 22.90 | |
| `settled_pass` | 1 | 1 | | 1 | 1 | |
| `agree_pass_pct` | 11.63 | 11.89 | | 10.05 | 11.96 | |
| `lock_mult_ps` | 51.09 | 45.22 | 43.66 | 22.56 | 18.00 | 19.71 |
| `static_mult_ps` | | -46.31 | -46.79 | | -21.35 | -23.94 |
| Multiplier last window, window before (ps) | | 2.23, 553.85 | 8.93, 644.54 | 1.27, 1.26 | 13.59, 10.89 | 12.14, 11.63 |
| `settled_mult` | 1 | 1 | 1 | 1 | 0 | 0 |
| `agree_mult_pct` | 10.21 | 11.24 | 9.77 | 4.07 | 5.28 | 4.13 |
| `cycles_*`, `sign_*` | 32, 1 | 32, 1 | | 32, 1 | 32, 1 | |
| `power_mw` | | 14.19 | | | 19.88 | |

The figures before are those of the CI run of commit 451b7ee as the README gives them, which equal run F's. The B-source runs at 20 ps are the bench's own multiplier decks of runs H with the edge and step of commit 70a00b9 (scratch driver, direct ngspice, judged by the bench's rule, 568 s at ss and 761 s of CPU at ff). The passive figures move by at most 2.6 ps and 1.9 points, of which about 1.2 points at ff come from the smaller step. At ff the multiplier run with event edges still creeps toward the static error by about 0.1 ps a cycle at its end (from -34.8 ps at cycle 100 to -16.1 ps at cycle 252), with 13.59 ps over its last window of 101 cycles, and is not settled. The B-source run at 20 ps creeps the same way (12.14 ps after 11.63 ps) and is not settled either. The 1.27 ps of the 50 ps run at ff therefore comes from the 50 ps grid, which pins the error where its charge per cycle balances, as it pinned `lock_mult` at tt near 67 ps. The cut failed in the multiplier gear, so that gear keeps the B-source edge at 50 ps, with its figures of run G and run F. The multiplier gear at ff is settled in the bench only through the 50 ps grid: a finer or event-driven run of the planned length leaves it unsettled, and the same run shows `lock_mult` at tt 54 ps too high. The model's own tail at ff moves by about 5 ps over the last window, so a plan that covers the transistor tail, or a multiplier gear whose tail is shorter at ff, is what is left to do. With the detector's arm keeper clocked, which moved the detector's nominal timing by under 0.3 ps, the 50 ps run at ff no longer settles either: 11.34 ps over its last window of 117 cycles after 11.51 ps (clean-clone CI runs of commits 1c3353b and 98c0882, extracted pump and buffer), so `settle_mult` stands open at ff.

#### The whole bench

| Run (s) | tt, run G | tt, run H | ss, run F | ss, run H | ff, run F | ff, run H |
| --- | --- | --- | --- | --- | --- | --- |
| Block runs | 276 | 232 | 344 | 245 | 429 | 351 |
| `pll_prerun` | 37 | 27 | 45 | 31 | 47 | 50 |
| `pass_settle` | 534 (20 ps) | 333 (200 ps, events) | 675 | 380 | 688 | 390 |
| `mult_settle` | 393 (50 ps) | 428 (200 ps, events) | 388 | 462 | 723 | 652 |
| `pll_pass`, `pll_mult` | 322, 350 | 251, 254 | 335, 353 | 333, 327 | 340, 334 | 337, 354 |
| Prerun, settling and ten-cycle runs | 1635 | 1293 | 1796 | 1533 | 2132 | 1782 |
| Loop bench in all | 1915 | 1528 | 2146 | 1781 | 2564 | 2136 |

The block runs did not change, yet they took 16 % less CPU in run H than in run G at tt, and run F ran inside a CI run that kept eight or more simulations on eight cores, so most of the difference between the columns is the machine's load. Time points and Newton iterations (above) do not depend on it: with the multiplier gear on its B-source edge, the passive settling run costs about a quarter less and the ten-cycle runs 3 % less, which is about 3.5 CPU-minutes at tt of the 27 to 36 a corner that the prerun, settling and ten-cycle runs took in runs F and G. The aim of about 18 CPU-minutes a corner is not met. The multiplier run with event edges would cost about a third more.

Run I is `signoff sim`, bench loop, tt, at commit b14b633, with the passive gear on event edges at 200 ps and the multiplier gear on the B-source edge at 50 ps (schematic). Every figure of its passive settling run equals run H's, and every figure of its multiplier settling run and of its ten-cycle runs equals run G's (`lock_mult_ps` 66.91, `settled_mult` 1, `move_pass_mv` 217.35, `move_mult_mv` 79.95, `power_mw` 17.70, every count 32, both signs 1).

| Run I (s) | tt |
| --- | --- |
| Block runs | 209 |
| `pll_prerun` | 27 |
| `pass_settle` (200 ps, events) | 252 |
| `mult_settle` (50 ps, B-source) | 291 |
| `pll_pass`, `pll_mult` | 245, 256 |
| Prerun, settling and ten-cycle runs | 1071 |
| Loop bench in all | 1283 |

Its multiplier settling deck equals run G's and took 26 % less CPU, and its block runs 24 % less, so at run G's load its prerun, settling and ten-cycle runs would take about 1430 s, 13 % less than run G's 1635 s. The same bench at ss (`signoff sim`, bench loop, ss, commit b14b633, schematic) gives the passive figures of run H and the multiplier figures of the README's CI run (`lock_mult_ps` 51.09, `agree_mult_pct` 10.21, `settled_mult` 1), every count 32, both signs 1 and `power_mw` 14.19. It took 32, 288, 229, 259 and 250 s for the same five runs, 1058 s in all, and 1261 s for the whole bench, on a machine about as loaded as for run I. The whole bench has not been run at ff with the multiplier gear back on its B-source edge. Each gear's runs there are generated as in run H (passive) and in the README's CI run (multiplier), so their figures are expected to equal those runs', with `settle_mult` met at ff only through the 50 ps grid as above.


### The multiplier gear at ff on the settled oscillator

With the oscillator read settled (the oscillator note, How the bench measures) and the passive gear at code 3, the loop bench keeps band 11 at ff and locks it at 0.832 V with 99.13 MHz/V, where it kept the same band at 0.853 V with 94.68 MHz/V before. Its plan for the multiplier gear now ends the run at 1.421 us with a window of 111 cycles, and the run settles (`settle_mult` 1, `lock_mult` 0.49 ps, `agree_mult` 1.84 %, signoff sim, bench loop, ff, commit 4ef2466, extracted pump and buffer). At ss the same gear keeps band 3 at 81.71 MHz/V, and its plan runs to the longest 2.995 us with a window of 142 cycles, which took 914 s of CPU, the largest run of the bench. The bench took 1890, 2265 and 1961 s of CPU at tt, ss and ff, its block runs included.
