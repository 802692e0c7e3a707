# Detector, lock detector and half divider

The detector is two kit reset flip-flops (dfrtp_2) with D held high, cleared by a nand2_1 and a buf_1. Each output pair (up and upb, dn and dnb) leaves through two stages: an inv_2 and inv_4 for the true output, and an always-on pass gate and inv_4 for the complement, so the pair crosses within about 10 ps. The lock detector delays each pulse through two buf_1 (tau) and samples the other pulse on the delayed edge with a dfrtp_1. A nand2 raises phase_bad when either sample is low, and the level holds until the next pulse. A dfxtp_1 clocked by fb samples DN and drives ref_miss. In every cycle with a reference edge, DN was cleared by the detector's reset before the next fb edge, and fb reaches this flip-flop well before its own DN edge (three gates and the detector's clock-to-Q later), so ref_miss is high only when a reference edge went missing and left DN set. The half divider is a dfxbp_1 toggle followed by a buf_2.

| Cell | Port | Use |
| --- | --- | --- |
| lockdet | up, dn | The detector's pump pulses |
| lockdet | fb | The feedback clock after div16, one dfxtp_1 clock pin |
| lockdet | phase_bad | High for the cycle after UP and DN differ by more than tau, to the logic |
| lockdet | ref_miss | High from the fb edge that finds DN still set until the fb edge after the reference returns, to the logic |

Every figure below is from the schematic, on the pfd testbench, unless a note names another run.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| UP/DN overlap in lock (ps) | 368 | 530 | 271 |
| Lock detector tau, up to its delayed copy (ps) | 152 | 206 | 117 |
| Flags at 0, +60, -60 ps (of 8 each) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Flags at +150, -150, +400, -400 ps (of 8 each) | 8 each | 8, 1, 8, 8 | 8 each |
| Flags with fb 1 MHz fast, slow (of 16 main cycles) | 15, 15 | 15, 15 | 15, 15 |
| half_ratio | 2 | 2 | 2 |
| ref_miss rises at any offset or off frequency (runs of 9) | 0 | 0 | 0 |
| ref_miss low after a missing edge (samples of 6) | 0 | 0 | 0 |
| ref_miss rise after the missing edge, one, two, three missing (ns) | 6.78 each | 6.93 each | 6.71 each |
| ref_miss still set one cycle after the reference returns (of 3) | 0 | 0 | 0 |
| Supply current, pfd, lockdet, half (uA) | 72, 15, 10 | 69, 14, 10 | 76, 16, 11 |

To remove reference edges, the bench puts two more pulse trains in series with the reference source, equal to its low pulses and started at the first removed edge and one period after the last. Between them the driver input stays high, and elsewhere the two trains cancel exactly, so the fixed-offset and off-frequency runs see the same reference as before. The first removed edge is the fourth, with fb in lock. ref_miss is read 1.5 ns after each fb edge that follows a removed edge, and one cycle after the reference returns, when it must have cleared. It rises one reference period plus the flip-flop's clock-to-Q after the missing edge, at the first fb edge that can see it, so the pump is gated before a second cycle of DN. A rise of ref_miss is looked for over every fixed-offset and off-frequency run after the first fb edge, because the flip-flop has no reset and its first sample may follow the detector's power-up state.

The bench's cost is set by the switching edges, so the first fixed-offset run, which gives the overlap, tau, half ratio and supply currents, takes steps of at most 50 ps, and every other run, which only counts flags, at most 400 ps. The missing-edge runs stop 0.5 ns after their last reading. On a shared, loaded machine the bench took 134, 120 and 187 to 211 CPU-seconds at tt, ss and ff, most of it in the two off-frequency runs. With 20 ps steps in every run and 48 ns missing-edge runs it took 371, 362 and 315 CPU-seconds, and gave 365, 520 and 267 ps of overlap and 152, 199 and 118 ps of tau at tt, ss and ff, with the same rows.

At ss, fb 150 ps early lies on the lead threshold (150 ps from the block runs of the model bench), so its flag count follows the time step: 8 of 8 with 20 ps steps and 1 of 8 with 400 ps steps. No row uses this case.

The flagging threshold, from a separate offset sweep in 20 ps steps on the testbench netlist (three cycles a point), lies between 100 and 120 ps at tt and between 80 and 100 ps at ff for either sign. At ss it lies between 120 and 140 ps for an early fb and between 140 and 150 ps for a late one. The same sweep was run at ss and ff with the combined library's process corners and the typical resistor and capacitor models, which do not enter these cells.

## Lock detector flagged a locked loop

With one buf_1 as tau (88 ps at tt), fb 60 ps late or early was flagged at tt and ss, and 40 ps at ff (offset sweep at tt, ss and ff). The flip-flop's setup time takes most of the delay, so the window left was 40 to 60 ps. Two buf_1 in each delay widened it to the thresholds above. The overlap at ff (264 ps) still exceeds tau (118 ps) by more than a hold time, so a locked cycle is never flagged there.

## Complement outputs out of step

A weak cross-coupled inv_1 pair across up and upb, with upb taken one stage from the flip-flop, left upb falling 72 ps before up rose at tt and slowed the up edge to 165 ps (0.2 to 1.6 V), so the pulse in lock barely reached the rail. The latch was removed. The complement now goes through a pass gate sized to the inv_2 delay, and dfrtp_2 with inv_4 outputs drive the 30 fF of switch gates and wire. The pair crosses within 11 ps at every corner and the up edge is 109 ps at tt (skew run on the testbench netlist at tt, ss and ff).

## Reset delay

Without the buf_1 the overlap drops only from 519 to 479 ps at ss and from 264 to 238 ps at ff (overlap run on the testbench netlist), because the nand2_1 alone is slow into four reset pins. The buf_1 is kept for a full-swing reset edge.

## Missing-edge flag

The planted fault lockdet_undelayed, which clocks the lock detector's flip-flops on the undelayed pulses, still applies unchanged to the new cell. With it applied, a scratch copy of the pfd bench's fixed-offset runs at tt flagged all 8 cycles at 0, +60 and -60 ps (lockdet_false 24), and ref_miss stayed low. The bench with its present time steps, run on a copy with the fault applied, still gives lockdet_false 24 at tt, with every other row met.

The first missing-edge runs found no gap times, because vectors made before a `tran` belong to the previous plot and vanish with it, and `linearize` makes a plot of its own. The bench now recomputes the gap times after each run and passes them into the sampling loop as strings.
