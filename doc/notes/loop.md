# Closed loop

The loop was first closed on behavioural blocks: an XSPICE detector, an ideal pump, the filter's R and C as plain elements and a phase-integrator oscillator with divider. In the passive gear at typical it settled from a 0.5 ns step in about 10 reference cycles, with 11 ps of static error from the edge shapes. That deck was a scratch run and is not kept.

The blocks then went in at transistor level in two steps rather than one at a time. The first step put the detector, pump, filter, buffer, lock detector and bias on transistors around the behavioural oscillator and dividers (the settling run of the bench). The second step put every block on transistors (the ten-cycle runs). The failures met on the way are below.

## Passive gear too slow on transistors alone

The whole transistor loop took 64 to 76 s of CPU for 16 ns at a 4 ps step, or about 80 minutes for the planned 1.2 us, against 25 minutes. Most of it is device evaluation (40 of 54 s in the accounting), so the KLU solver gained only a factor of 1.5. The passive gear therefore takes the two-run form too: a settling run with the behavioural oscillator and dividers, and ten reference cycles on transistors alone. The full transistor run of either gear is left as a recorded run outside CI.

## Pump ran down from the first instant

Node P fell by about 0.25 V/ns from time zero, before any reference edge. The divider preset left fb high at the operating point, and a kit flip-flop whose clock is high passes its D input, which the detector ties high. The DN flip-flop therefore started set and held the pump on. The divider is now preset to a state with fb low, and the detector's flip-flops are preset clear, which holds once both clocks are low.

## Behavioural oscillator ran away below the lock voltage

The first fit wrote the cubic as powers of (vctrl - vlock). ngspice's pow() of a negative base lost its sign, so the model oscillator sped up as vctrl fell and the settling run ran off to 0 V. The cubic is now written as nested products, held inside the measured window and continued as straight lines outside it. A test evaluates the expression over 0 to 1.8 V and checks that it rises.

## Both offsets moved node P the same way

With 50 ps of offset either way, node P rose in both runs, by 120 and 64 mV in the passive gear. The oscillator slows by about 20 MHz over its first 100 ns as its varactor bias settles, and the loop follows it. A third run with no offset is now the baseline, and each offset run is judged against it.

## First feedback period one cycle long

The first feedback period of each ten-cycle run held 33 oscillator cycles. It starts from a preset divider state, not a counted one. The runs are now one period longer and the first period is not counted.

## One period read 33 cycles at ss

At ss, 2 of 30 feedback periods of the passive runs read 33 oscillator cycles, although every feedback period was 6.40 to 6.48 ns, or 32 cycles of 200 ps. The divider delay there is almost a whole number of oscillator periods, so a feedback edge fell within 3 ps of an oscillator edge and drifted across it as the loop pulled in. Counting the oscillator edges inside each period then gave 33 and, in the next period, 31. The count now places each feedback edge on the oscillator's cycle count by interpolation and takes the difference, which read 32.00 within 0.003 cycles in every period at tt, ss and ff. A period that is not within a quarter cycle of a whole number fails the bench.

## Passive gear at ss settles slowly

At ss the passive settling run met the lock row (81 ps against 100 ps) but had not settled: the largest error changed by 6.5 ps between the last two 16-cycle windows, against the 5 ps that counts as settled. The error rings at about 4.3 MHz and decays by only half in 1 us, which points to a small phase margin. The oscillator alone puts about 0.5 pF on node P at the lock voltage there (cnode_vco_ff), so with RX at 40 k and the resistor corner high the RX-Cp pole sits near 6 MHz, close to the passive gear's crossover. This is the design review's node-capacitance finding, now larger than planned. The passive codes and the node capacitance are to be set again with the model, which computes bandwidth and peaking at each corner.
