# Detector, lock detector and half divider

The detector is built from the project's own transistors, with the ref and fb paths identical. Each input goes through two inverters to a state flip-flop with D held high. The flip-flop's master is the arm node, which is cleared by reset and set again only while its clock is low, so a clock that stays high after reset cannot set the state twice. The slave is the node qb, which a stack of three nfets (clock at the top, arm, and rstn at the foot) pulls low on the rising clock edge, and which a wide pfet pulls high on reset. Weak long-channel keepers hold arm and qb, and an inverter gives the state (qup, qdn) to the reset gate. The arm keeper's nfet reaches ground through a small nfet gated by the clock, so it holds arm low only while the clock is high, and the two series pfets set arm with no ratioed fight. up leaves qb through an always-on pass gate and one inverter, upb through two inverters, so the pair crosses within a few ps, and dn and dnb are the same. A nand of qup and qdn, four delay inverters and two drivers (rst and rstn) clear both sides. The delay inverters are common to both sides, so their mismatch moves no edge of up against dn, and only the wide reset pfet and the output stages set the difference of the pulse widths. The lock detector and its wire load up and dn alone, so upb and dnb carry a copy of that load in dummy gates (the lock detector's two input gates and about 2 fF, and on dnb about 2 fF more for the missing-edge flip-flop's D pin).

The lock detector delays each pulse by tau through three of the reset path's delay inverters and one of its drivers, and samples the other pulse on the delayed edge with a true single-phase flip-flop of its own transistors. The sampler's first stage follows the inverse of the data while its clock is low, its second stage evaluates on the rising clock, and its third holds the sample behind a weak keeper, so the race between data and clock lies in two stages. A kit nand2_2 raises phase_bad when either sample is low, and the level holds until the next pulse. A kit dfxtp_1 clocked by fb samples DN and drives ref_miss. In every cycle with a reference edge, DN was cleared by the detector's reset before the next fb edge, and fb reaches this flip-flop a whole fb-to-dn delay (about 220 ps at tt) before its own DN edge, so ref_miss is high only when a reference edge went missing and left DN set. The half divider is a dfxbp_1 toggle followed by a buf_2.

| Cell | Port | Use |
| --- | --- | --- |
| pfd | ref, fb | Reference and feedback clocks, one inverter input each |
| pfd | up, upb, dn, dnb | Complementary pump pulses, each into about 20 fF of switch drivers and 3 fF of wire, up and dn also into the lock detector |
| lockdet | up, dn | The detector's pump pulses, one delay inverter and one sampler input each |
| lockdet | fb | The feedback clock after div16, one dfxtp_1 clock pin |
| lockdet | phase_bad | High for the cycle after UP and DN differ by more than the threshold, to the logic |
| lockdet | ref_miss | High from the fb edge that finds DN still set until the fb edge after the reference returns, to the logic |

Every testbench of the detector holds its state flip-flops cleared and its reset asserted through the operating point (`.ic` on qup, qdn and rstn), as the pump and buffer benches do.

## Figures

The figures below are from the schematic under `signoff sim` at each corner (bench named in the row). The column ss, -40 C is the slow corner with only its temperature moved to -40 C, the pfd bench's own run for the rows `pfd_pairs_cold` and `pfd_overlap_cold`, and for the lockdet bench the crossing ss_cold of `crossings/crossings.toml`, which has the same process, supply, temperature and passives.

| Figure | tt | ss | ff | ss, -40 C | Bench |
| --- | --- | --- | --- | --- | --- |
| UP/DN overlap in lock (ps), rows `pfd_overlap` and `pfd_overlap_cold` 270 to 530 | 392.0 | 492.2 | 307.0 | 510.3 | pfd |
| UP/DN pairs per reference edge, rows `pfd_pairs` and `pfd_pairs_cold` exactly 1 | 1 | 1 | 1 | 1 | pfd |
| Path skew, ref to up less fb to dn (ps) | -1.22 | -1.28 | -1.02 | -1.31 | pfd |
| Path skew (ps), row `pfd_skew` | -1.09 | -1.24 | -0.92 | not run | pfdskew |
| Overlap (ps) | 381.0 | 484.7 | 301.5 | not run | pfdskew |
| Pulse-width difference, up less dn (ps) | 0.31 | 0.29 | 0.23 | not run | pfdskew |
| Complement crossing at the set and reset edges, worse pair (ps) | 1.1, 1.9 | 0.7, 3.5 | 1.8, 6.1 | not run | pfdskew |
| Lock detector tau, up to its delayed copy (ps) | 134.8 | 179.7 | 101.6 | 179.3 | pfd |
| Flags at 0, +60, -60 ps (of 8 each) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | pfd |
| Flags at +150, -150, +400, -400 ps (of 8 each) | 8 each | 0, 0, 8, 8 | 8 each | 0, 0, 8, 8 | pfd |
| Flags with fb 1 MHz fast, slow (of 16 main cycles) | 15, 15 | 14, 14 | 15, 15 | 14, 14 | lockdet |
| half_ratio | 2 | 2 | 2 | 2 | pfd |
| ref_miss rises at any offset or off frequency | 0 | 0 | 0 | 0 | pfd, lockdet |
| ref_miss low after a missing edge | 0 | 0 | 0 | 0 | lockdet |
| ref_miss rise after the first missing edge (ns) | 6.77 | 6.89 | 6.70 | 6.97 | lockdet |
| Supply current, pfd, lockdet, half (uA) | 157.8, 32.3, 10.2 | 154.2, 31.7, 9.8 | 161.8, 32.4, 11.0 | 144.4, 29.0, 9.3 | pfd |

The pfdskew bench loads the detector as the analog top does: 20 fF of switch drivers on each output, the lock detector with 2 fF of wire on up and dn, and a flip-flop clock pin on ref to match the lock detector's on fb. The path skew of about -1 ps that remains is the missing-edge flip-flop's D pin on dn. The pfd bench reads its skew in the same way, with the half divider's clock pin on ref. Both currents are within their budgets (0.3 mA for the detector and 0.1 mA for the lock detector).

## Matching

The pfdskew bench runs the detector for three reference cycles with ref and fb rising together, and times the third at the detector's pins (steps of at most 10 ps, about 3.5 CPU seconds a run). Its row `pfd_skew` takes the sigma of `skew_ps` over 20 mismatch samples at tt, within 6 ps, and `signoff run` runs the bench at tt alone.

| Figure, 20 mismatch samples at tt | Sigma (ps) | Range (ps) |
| --- | --- | --- |
| Path skew, ref to up less fb to dn | 2.77 | -6.20 to 3.26 |
| Pulse-width difference, up less dn | 4.43 | -6.12 to 9.68 |
| Overlap | 2.66 | 374.4 to 385.0 |

These are the 20 samples of `signoff sim` (bench pfdskew, tt, schematic) that the row takes. The same command gives a skew sigma of 3.66 ps at ss and 2.19 ps at ff. The kit's mismatch draws follow the order of the devices in the netlist, so a device added anywhere in the detector gives each seed other values. The skew sigma read 3.12 ps on the same 20 seeds before the arm keeper was clocked, with nominal skews within 0.01 ps of the present ones. The pulse-width difference is the detector's own share of the static phase error, because in lock the pump balances the widths of UP and DN, not their rising edges. With the kit flip-flops the path skew had a sigma of 16.9 ps (the pump and buffer note) and about 13 ps over 8 direct runs of the pfdskew deck.

## Lock detector threshold and race

The threshold is the smallest offset that is flagged, with every larger offset flagged and no smaller one. It was found by a separate sweep (scratch script, not in the project) on the present detector. Kit buf_2 drivers with 20 fF of wire feed ref and fb from sources with 60 ps edges, ref also drives the half cell and fb the lock detector's missing-edge flip-flop, and each output carries 20 fF in place of the pump, with 2 fF more on up and dn. Three cycles in lock are followed by probe cycles at twice the reference rate, in 20 ps steps and then in 2 ps steps inside the bracket, and phase_bad is read at 0.8 of each probe cycle (ngspice, trap, steps of at most 10 ps). Each threshold is read three ways: at the sources, at the detector's pins (fb less ref), and at the lock detector's pins (dn less up). The last is the lock detector's own threshold and race, and the pin figure adds the detector's skew. No run flagged a cycle at 0 or 60 ps either way, and every run flagged 400 ps.

| Threshold (ps), fb late and fb early | tt | ss | ff |
| --- | --- | --- | --- |
| At the sources | 142, 144 | 184, 186 | 112, 114 |
| At the detector's pins | 142.0, 144.1 | 184.0, 186.0 | 112.0, 114.0 |
| Up against dn | 143.0, 142.9 | 185.1, 184.6 | 112.9, 113.2 |

The two inputs carry like loads, so in lock fb and ref cross within 0.02 ps at the pins and the source and pin figures agree. At tt, fb 140 ps late lies within about 0.2 ps of the race and was flagged in some runs with a finer step, so that threshold is 140 or 142 ps.

| Race, 20 mismatch seeds, fb late and fb early | Mean (ps) | Sigma (ps) | Smallest (ps) |
| --- | --- | --- | --- |
| tt, up against dn | 142.7, 142.9 | 2.29, 2.90 | 136.5, 138.1 |
| tt, detector's pins | 142.1, 144.0 | 4.00, 4.29 | 133.4, 133.8 |
| tt, sources | 141.7, 144.3 | 8.39, 8.59 | 120, 128 |
| ff, up against dn | 112.5, 112.4 | 1.43, 1.99 | 109.1, 108.9 |
| ff, detector's pins | 111.9, 113.3 | 2.69, 3.23 | 106.5, 105.4 |
| ff, sources | 111.6, 113.6 | 6.00, 6.51 | 96, 102 |

The seeds are the kit's mismatch (`MC_MM_SWITCH=1`, seeds 1 to 20) on the whole deck, drivers included. At the sources most of the spread is the drivers', whose fb less ref in lock has a sigma of 6.01 ps at tt and 4.45 ps at ff. The sweep takes about 58 CPU seconds a nominal corner and 69 a seed. The model bench finds 166.7 and 141.7 ps at tt (lead and lag, its own coarser probe with the pump as the load, What the detector feeds below).

The rule of the architecture's lockdet row (Blocks) holds at tt and ff with margin. At ff the threshold at the detector's pins less 3 sigma leaves 103.8 and 103.6 ps (fb late and early), against the static phase error's 60 ps plus the settling runs' ripple (at most 2.9 ps peak to peak, the loop note), and the smallest of the 20 seeds is 105.4 ps. tau at ff (101.6 ps) is 205 ps shorter than the overlap there, and the samplers' hold time is a few ps. At ss the threshold is larger (184 ps at the pins) and the race was not run under mismatch.

## Detector and lock detector under mismatch

The pfd bench ran with 20 mismatch samples at tt and at ff (`signoff sim --samples 20`, schematic). The deck's fixed offsets include fb 60 ps late and early, the static phase error's 3-sigma bound. No cycle was flagged at 0, +60 or -60 ps in any of the 40 runs, every run gave an UP/DN pair on each of its nine edges, and lockdet_false, lockdet_missed and refmiss_false were 0 in each.

| Corner, 20 samples | Overlap (ps) | tau (ps) | Flags at 0, +60, -60 ps | Flags at +150, -150 ps | CPU seconds a run |
| --- | --- | --- | --- | --- | --- |
| tt | 374.8 to 387.7 | 129.8 to 139.8 | 0 in every run | 6 to 8 and 0 to 8, by sample | 21.9 |
| ff | 301.0 to 309.5 | 99.6 to 105.7 | 0 in every run | 8 in every run | 31.2 |

The same command at the crossing ss_cold (`crossings/crossings.toml`) gave a pair on every edge and an overlap of 490.4 to 512.5 ps over its 20 samples. lockdet_false counts the 0, +60 and -60 ps cases already, so no case was added to the bench.

## What the detector feeds

The model bench with the present detector and the extracted pump and buffer (signoff sim, bench model, 207, 190 and 239 CPU seconds at tt, ss and ff) meets every binding row at every corner. The stretch row shift_hit reads 5.81 ps at ss against 5 ps, as before the detector was mended (the pump note).

| Figure, bench model | tt | ss | ff |
| --- | --- | --- | --- |
| Detector delay, ref to UP (ps) | 241.1 | 318.6 | 177.1 |
| Overlap (ps) | 384.2 | 493.2 | 303.9 |
| Lock-cycle charge at pump codes 1 and 2 (fC) | -0.65, -1.64 | 0.19, -0.28 | -1.27, -2.56 |
| Lock detector threshold, its own probe, lead and lag (ps) | 166.7, 141.7 | 216.7, 200.0 | 133.3, 108.3 |
| bw_pass, bw_mult (MHz) | 5.465, 2.391 | 5.199, 2.247 | 4.304, 1.984 |
| peak_pass, peak_mult (dB) | 0.708, 0.464 | 0.545, 0.383 | 1.089, 0.682 |
| cold_lock, relock (us) | 10.252, 0.775 | 10.227, 0.775 | 10.163, 0.736 |
| shift_hit, stretch (ps) | 4.46 | 5.81 | 4.34 |

The model's probe steps 50 ps and then 8.3 ps inside the bracket, so its thresholds are coarser than the sweep above. `model/params_tt.svh`, which the logic bench reads, is renewed from the tt run (`make model-params`), and the logic bench passes its 21 cases with it.

The spur bench at ss (signoff sim, bench pfdcp, extracted layout, 112 CPU seconds) gives spur_pass -72.88 dBc and spur_mult -89.37 dBc, with static offsets of -11.0 to -2.1 ps in the passive gear and -15.2 to -6.6 ps in the multiplier gear over 0.4, 0.9 and 1.4 V.

The cpbuf bench without samples gives 4.55, 4.61 and -0.96 ps at 0.4, 0.9 and 1.4 V (signoff sim, bench cpbuf, tt, extracted layout), against 4.41, 4.81 and -1.00 ps before the arm keeper was clocked. Its 20 mismatch samples give -45.39 to 64.18 ps (mean and 3 sigma of the signed worst of the three voltages), so the row static_phase is missed and stands open. The same 20 seeds gave -36.94 to 50.29 ps before, and the nominal figures show that the detector's timing did not move, so the difference is in the draws (Matching, above).

## Benches

To remove reference edges, the bench puts two more pulse trains in series with the reference source, equal to its low pulses and started at the first removed edge and one period after the last. Between them the driver input stays high, and elsewhere the two trains cancel exactly, so the fixed-offset and off-frequency runs see the same reference as before. The first removed edge is the fourth, with fb in lock. ref_miss is read 1.5 ns after each fb edge that follows a removed edge, and one cycle after the reference returns, when it must have cleared. It rises one reference period plus the flip-flop's clock-to-Q after the missing edge, at the first fb edge that can see it, so the pump is gated before a second cycle of DN. A rise of ref_miss is looked for over every fixed-offset and off-frequency run after the first fb edge, because the flip-flop has no reset and its first sample may follow the detector's power-up state.

The first missing-edge runs found no gap times, because vectors made before a `tran` belong to the previous plot and vanish with it, and `linearize` makes a plot of its own. The bench now recomputes the gap times after each run and passes them into the sampling loop as strings.

The planted fault lockdet_undelayed clocks the lock detector's samplers on the undelayed UP and DN edges. With it applied to a copy of the lock detector, the pfd bench's deck at tt flagged 8 of 8 cycles at +60 and at -60 ps (lockdet_false 16) and none at 0 ps, where dn is already high at the up edge, and ref_miss stayed low (direct ngspice run of the deck that signoff sim wrote at tt).

## Sizing the matched detector

The kit flip-flops (dfrtp_2) gave the detector a path skew of 16.9 ps sigma, against 6 ps, and their drive variants differ only in the output stage. The attempts below were scratch runs of the pfdskew deck by ngspice (nominal at each corner, mismatch seeds 1 to 20 or 1 to 12 at tt), each about 2 CPU seconds.

1. First own cell, with a 1 and 2 um input inverter, a 0.84 um pass gate and a reset pfet of 2 um: skew sigma 4.80 ps (20 seeds), pulse-width difference 6.22 ps. The complements crossed 21 ps apart on the set edge. Timing each stage under mismatch showed the first input inverter, which sees the driver's slow edge, as the largest term (2.50 ps of skew sigma, against 1.28 ps for the pass gate and under 1 ps for every other stage).
2. Input inverters of 2 and 4 um and 3 and 6 um: skew sigma 2.99 ps, but the pulse-width difference stayed at 5.37 ps. On the reset edge the 2.5 um reset pfet took 111 ps and carried 2.44 ps of sigma, and the pass gate and output inverter 2.94 and 2.58 ps.
3. Reset pfet of 6 um, rstn driven by 4 and 8 um, pass gate of 2 um and outputs of 3.5 and 5.4 um: skew sigma 1.97 ps and pulse-width difference 2.73 ps (12 seeds), with the reset pfet down to 59 ps and 0.88 ps of sigma. The faster reset cut the overlap to 272 ps at ff, at the row's floor.
4. Delay in the common reset chain, where it moves both sides alike: two small inverters gave 274 to 282 ps at ff and 449 to 478 ps at ss, and four inverters of 1.2 and 2.4 um gave 306 and 491 ps, which centres the overlap in the 270 to 530 ps window. That chain is kept. Its ss-to-ff ratio is 1.6, where the kit cells' was 1.96 (530 and 271 ps) and left no margin at either end.

The complement crossing on the set edge follows the second inverter of upb (xmidup): 1.26 um left upb 21 ps late and 2.5 um 14 ps early, and with the 2 um pass gate 4.3 um left every corner within 6 ps with the detector alone. With the lock detector on up and dn and its copy on upb and dnb, 4.3 um left upb 8.4 ps early at tt and 12.7 ps at ss, and 3.4 um brings every corner within 6.1 ps (pfdskew bench, tt, ss and ff).

## Lock detector of kit cells

With the matched detector, the kit lock detector (two buf_1 and a dfrtp_1 on each side) flags from 89 and 105 ps at ff at the sources (lag and lead), and its own race, up against dn, has a sigma of 7.19 and 7.15 ps over 20 seeds at tt (9.08 and 8.84 ps at the detector's pins, 10.88 and 11.86 ps at the sources). At ff, 60 ps plus the ripple plus 3 sigma at the pins comes to about 90 ps, against a threshold of 89 ps at the sources and a few ps more at the pins, which leaves no margin, so the delay and samplers were rebuilt from the detector's own cells.

Two delay stages before the single-phase samplers flagged from 79 and 95 ps at ff at the sources, about as low as the kit cells. Four of the 1.2 and 2.4 um stages into samplers with 2 um clocked pfets gave 123 and 137 ps at ff and 191 and 207 ps at ss, where the model bench's coarse probe of the threshold ends at 250 ps. Lighter sampler clock pins and a 2 and 4 um last stage give the figures above, 111 to 123 ps at ff and 179 to 193 ps at ss at the sources.

## Pump charge moved by the lock detector's load

The first model bench run with the new cells stopped at its pump pulse deck, because the pin model of the lock detector (two kit buf_1) found no buf_1 in a netlist that no longer used it. The pin model now carries the lock detector's own input gates (lakcap/blocks.py, with a test that compares them with the cell). The next run gave every block figure but missed its own check: the model's passive peaking, 0.852 dB, differed from the linear loop's 0.748 dB by 10.3 %, against 10 %. The pump's lock cycle carried 2.43 and 4.26 fC at codes 1 and 2, against 0.66 and 1.63 fC in the committed parameters of the kit detector. The lock detector loads up and dn alone, so each pair crossed late, and this pump's switches turn the crossing into charge. Scratch runs of the model's pulse deck (about 13 CPU seconds each, tt) gave these lock charges at codes 1 and 2:

| Detector and loads | Lock charge (fC) |
| --- | --- |
| Kit detector, buf_1 pins | 0.58, 1.57 |
| New detector, no lock detector pins | 1.28, 2.54 |
| New detector, buf_1 pins | 1.54, 2.94 |
| New detector, own pins | 2.43, 4.26 |
| Own pins, their gates copied on upb and dnb | 1.21, 2.44 |
| Own pins, gates and 2 and 4 fF copied on upb and dnb | 0.82, 1.86 |
| As above, xmidup 3.4 um | 0.39, 1.21 |

With the copied gates and wire the model bench met its check (peak_pass 0.785 against 0.780 dB, bw_pass 4.349 MHz), and with xmidup at 3.4 um it gives the figures above. The bandwidths move with the pump's gain table (bw_pass 4.646, 4.349 and 5.559 MHz over the three runs), so any change to the detector's output edges needs the model bench again.

## First cycle set one side alone under mismatch

In the first run of the pfd bench under mismatch at tt, seed 14 flagged one cycle at 0 ps and raised ref_miss (lockdet_false 1, refmiss_false 1). The operating point had left qb near 0.88 V on both sides and rst near mid-rail, so arm charged slowly and the first ref edge found it at 0.96 V and failed to set the up side. DN then stayed set for a whole cycle, ref_miss sampled it at the next fb edge, and the lock detector's first counted cycle saw UP alone. A latch has a mid-rail operating point, so this can follow any solver start. The pfd, lockdet and pfdskew benches now hold qup and qdn low and rstn low through the operating point, as the pump and buffer benches already did, and seed 14 gives lockdet_false 0 and refmiss_false 0. The 40 runs above were made after that change, on the final cells.

## Arm node at the slow corner and -40 C

At ss with only the temperature moved to -40 C (1.71 V, high resistance and capacitance), the detector gave an UP/DN pair on its first reference edge and none after (`pairs_per_edge` 0.111 and no overlap, signoff sim, bench pfd, schematic). After a 200 ns supply ramp at the same corner none of 8 edges pulsed (scratch deck of the pfd bench's circuit). Each arm node was set by two series pfets of 1 um against the arm keeper's nfet (0.42 by 1 um), which stays on while arm is low. There the pfets lost the ratio. arm stopped at 0.69 V with the node between the pfets at 1.46 V, the keeper's sense inverter never flipped, and the set stack was never armed again. ss at 125 C and ff at -40 C pulse, and the crossing runs had taken only the earlier kit-cell detector to ss and -40 C, so no bench had run the matched detector there.

1. Series pfets of 2 um: arm reached 1.75 V and 8 of 8 edges pulsed after the supply ramp (scratch deck, ss at -40 C only). The fight stays ratioed, with its margin set by two device types that move apart over process and temperature.
2. A 0.42 um nfet gated by the clock between the keeper's nfet and ground, so the keeper holds arm low only while the clock is high and lets go while the pfets set it. arm reaches 1.74 V, 8 of 8 edges pulse after the supply ramp, and every detector row holds at tt, ss, ff, at ss and -40 C and at the four crossings (Figures, and the crossings note). On the pfdskew bench the nominal skew, overlap and pulse-width difference move by at most 0.22 ps at any corner. The pfd bench, at its coarser 50 ps maximum step, reads the overlap up to 4.1 ps apart (387.95 and 392.0 ps at tt). This is kept, because it removes the ratio rather than moving it, and it adds one minimum gate to each clock net.

The rows `pfd_pairs` (every corner), `pfd_pairs_cold` and `pfd_overlap_cold` (ss at -40 C) hold the case.

## Earlier detector of kit cells

The notes in this section apply to the earlier detector, two dfrtp_2 cleared by a nand2_1 and a buf_1, with inv_2 and inv_4 outputs, and to the earlier lock detector, two buf_1 as tau and a dfrtp_1 on each side. On the pfd bench it gave 368, 530 and 271 ps of overlap and 152, 206 and 117 ps of tau at tt, ss and ff, and drew 72, 69 and 76 uA (detector) and 15, 14 and 16 uA (lock detector).

The bench's cost is set by the switching edges, so the first fixed-offset run, which gives the overlap, tau, half ratio and supply currents, takes steps of at most 50 ps, and every other run, which only counts flags, at most 400 ps. The missing-edge runs stop 0.5 ns after their last reading. On a shared, loaded machine the bench took 134, 120 and 187 to 211 CPU-seconds at tt, ss and ff, most of it in the two off-frequency runs. With 20 ps steps in every run and 48 ns missing-edge runs it took 371, 362 and 315 CPU-seconds, and gave 365, 520 and 267 ps of overlap and 152, 199 and 118 ps of tau at tt, ss and ff, with the same rows.

At ss, fb 150 ps early lies on the lead threshold (150 ps from the block runs of the model bench), so its flag count follows the time step: 8 of 8 with 20 ps steps and 1 of 8 with 400 ps steps. No row uses this case.

The flagging threshold, from a separate offset sweep in 20 ps steps on the testbench netlist (three cycles a point), lies between 100 and 120 ps at tt and between 80 and 100 ps at ff for either sign. At ss it lies between 120 and 140 ps for an early fb and between 140 and 150 ps for a late one. The same sweep was run at ss and ff with the combined library's process corners and the typical resistor and capacitor models, which do not enter these cells.

### Lock detector flagged a locked loop

With one buf_1 as tau (88 ps at tt), fb 60 ps late or early was flagged at tt and ss, and 40 ps at ff (offset sweep at tt, ss and ff). The flip-flop's setup time takes most of the delay, so the window left was 40 to 60 ps. Two buf_1 in each delay widened it to the thresholds above. The overlap at ff (264 ps) still exceeds tau (118 ps) by more than a hold time, so a locked cycle is never flagged there.

### Complement outputs out of step

A weak cross-coupled inv_1 pair across up and upb, with upb taken one stage from the flip-flop, left upb falling 72 ps before up rose at tt and slowed the up edge to 165 ps (0.2 to 1.6 V), so the pulse in lock barely reached the rail. The latch was removed. The complement now goes through a pass gate sized to the inv_2 delay, and dfrtp_2 with inv_4 outputs drive the 30 fF of switch gates and wire. The pair crosses within 11 ps at every corner and the up edge is 109 ps at tt (skew run on the testbench netlist at tt, ss and ff).

### Reset delay

Without the buf_1 the overlap drops only from 519 to 479 ps at ss and from 264 to 238 ps at ff (overlap run on the testbench netlist), because the nand2_1 alone is slow into four reset pins. The buf_1 is kept for a full-swing reset edge.

### Missing-edge flag

The planted fault lockdet_undelayed, which clocks the lock detector's flip-flops on the undelayed pulses, still applies unchanged to the new cell. With it applied, a scratch copy of the pfd bench's fixed-offset runs at tt flagged all 8 cycles at 0, +60 and -60 ps (lockdet_false 24), and ref_miss stayed low. The bench with its present time steps, run on a copy with the fault applied, still gives lockdet_false 24 at tt, with every other row met.
