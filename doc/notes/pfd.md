# Detector, lock detector and half divider

The detector is two kit reset flip-flops (dfrtp_2) with D held high, cleared by a nand2_1 and a buf_1. Each output pair (up and upb, dn and dnb) leaves through two stages: an inv_2 and inv_4 for the true output, and an always-on pass gate and inv_4 for the complement, so the pair crosses within about 10 ps. The lock detector delays each pulse through two buf_1 (tau) and samples the other pulse on the delayed edge with a dfrtp_1. A nand2 raises phase_bad when either sample is low, and the level holds until the next pulse. The half divider is a dfxbp_1 toggle followed by a buf_2.

Every figure below is from the schematic, on the pfd testbench, unless a note names another run.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| UP/DN overlap in lock (ps) | 363 | 519 | 264 |
| Lock detector tau, up to its delayed copy (ps) | 152 | 199 | 118 |
| Flags at 0, +60, -60 ps (of 8 each) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| Flags at +150, -150, +400, -400 ps (of 8 each) | 8 each | 8 each | 8 each |
| Flags with fb 1 MHz fast, slow (of 16 main cycles) | 15, 15 | 15, 15 | 15, 15 |
| half_ratio | 2 | 2 | 2 |
| Supply current, pfd, lockdet, half (uA) | 72, 13, 10 | 69, 13, 10 | 75, 14, 11 |

The flagging threshold, from a separate offset sweep in 20 ps steps on the testbench netlist (three cycles a point), lies between 100 and 120 ps at tt and between 80 and 100 ps at ff for either sign. At ss it lies between 120 and 140 ps for an early fb and between 140 and 150 ps for a late one. The same sweep was run at ss and ff with the combined library's process corners and the typical resistor and capacitor models, which do not enter these cells.

## Lock detector flagged a locked loop

With one buf_1 as tau (88 ps at tt), fb 60 ps late or early was flagged at tt and ss, and 40 ps at ff (offset sweep at tt, ss and ff). The flip-flop's setup time takes most of the delay, so the window left was 40 to 60 ps. Two buf_1 in each delay widened it to the thresholds above. The overlap at ff (264 ps) still exceeds tau (118 ps) by more than a hold time, so a locked cycle is never flagged there.

## Complement outputs out of step

A weak cross-coupled inv_1 pair across up and upb, with upb taken one stage from the flip-flop, left upb falling 72 ps before up rose at tt and slowed the up edge to 165 ps (0.2 to 1.6 V), so the pulse in lock barely reached the rail. The latch was removed. The complement now goes through a pass gate sized to the inv_2 delay, and dfrtp_2 with inv_4 outputs drive the 30 fF of switch gates and wire. The pair crosses within 11 ps at every corner and the up edge is 109 ps at tt (skew run on the testbench netlist at tt, ss and ff).

## Reset delay

Without the buf_1 the overlap drops only from 519 to 479 ps at ss and from 264 to 238 ps at ff (overlap run on the testbench netlist), because the nand2_1 alone is slow into four reset pins. The buf_1 is kept for a full-swing reset edge.
