# Slow decay of the passive ring at ss

The passive-gear settling run at ss (first loop, 8 pF filter) rang at 4.3 MHz and lost only about 15 % a period, where the linear loop with the measured node capacitance and Kvco damps the ring by about 90 % a period. The cause was found in the pump. Its idle units sit on the dump node, and the dump follower did not hold that node on vctrl at the loop's frequencies. Every pump pulse then shared the units' drain charge with node P, and the error behaved as a negative conductance on P near the passive crossover.

## Mechanism

Each pump unit is steered either to vctrl or to the dump node, and the dump follower is meant to hold the dump at vctrl so that a unit's drain does not move when it is steered. The drains of the up sources and down sinks (including their steering switches) carry about 230 fF. When the units are steered onto vctrl at the start of every pulse, that capacitance jumps from the dump voltage to vctrl, so each cycle delivers a charge error of C_share times (v_dump - v_ctrl) on top of the pump current times the phase error.

In the first pump the dump voltage did not follow vctrl at a few MHz, for two reasons.

- The replica amplifier followed vctrl directly. To move the replica node with vctrl it had to move vbp by about jwC/gm, and vbp sets the current of every idle unit on the dump. That current entered the dump node, and the follower (15 uA, 0.8 pF on the node) could not absorb it, so the dump overshot vctrl. The follower's response from vctrl to the dump peaked at 1.72 near 7.9 MHz at ss (1.77 at 14 MHz at tt, 1.78 at 22 MHz at ff).
- With vbp held still, the follower alone reached only 10 MHz at ss because of its 0.8 pF dump capacitor.

Near the passive crossover the dump then ran ahead of vctrl, so the shared charge added to the pump's output in phase with vctrl. At 4.3 MHz at ss it amounted to a conductance of about -19 uS on node P, against the 1/RX of the filter.

## Runs

Every run below is a direct ngspice run of the schematic at ss (1.71 V, 125 C, high R and C) with the bias cell feeding the pump, the detector on transistors, lf in the passive gear (RX code 1, RY open, bank off), cmbuf disabled on node X and a 0.4 pF capacitor for the oscillator on node P. The reference and feedback come from PWL sources through kit buffers. A 0 V source between the pump and node P gives the charge delivered in each reference cycle. These decks are diagnosis only and are not kept as benches.

| Run | Pump | Input | Result |
| --- | --- | --- | --- |
| steps | first pump | fb offset 0, +100, -100, 0 ps, 20 cycles each | The charge per cycle took 10 to 13 cycles to reach its level after each step and overshot by up to 2x (-23.7 fC at -100 ps against -12.9 fC from the behavioural pump) |
| steps, fit | first pump | the same | Charge = 132 uA x offset + 229 fF x (v_dump - v_ctrl) - 1.8 fC, residual 1.6 fC rms against 12.6 fC of signal |
| sine | first pump | fb offset 70 ps x sin(2 pi 4.3 MHz t), 80 cycles | Charge lags the offset by 24 deg (15.5 ns). The fit with the sharing term gives 147 uA, C_share 246 fF and 0.64 fC rms residual |
| follower ac | first pump | vctrl ac, pump idle | Dump response peaks at 1.72 (7.9 MHz), abs(1 - H) is 0.53 at 4.3 MHz |
| follower ac, vbp held | first pump, vbp forced to its operating point | the same | No peaking, -3 dB at 10 MHz, abs(1 - H) 0.41 at 4.3 MHz |
| steps | replica filter and no dump capacitor | as the first steps run | No overshoot. The first cycle after each step gives 6.9, -6.1 and -3.3 fC, settling monotonically to 8.9, -12.0 and -2.3 fC within about 10 cycles, while the dump lags vctrl by at most 13 mV |
| steps | mended pump (follower at 1.5 times) | as the first steps run | First cycles 6.9, -6.1 and -4.0 fC, settling to 9.4, -13.1 and -2.5 fC with a time constant of about 6 cycles. The dump sits 19 mV below vctrl at +100 ps and 23 mV above it at -100 ps, from the first cycle on |
| steps | behavioural pump (121 uA from up and dn), diagnosis only | as the first steps run | 14.5, -12.9 and 0.2 fC in every cycle, with no memory |
| steps, dump forced | mended pump, dump held on vctrl by an ideal source (diagnosis only) | as the first steps run | First cycles 7.5, -9.4 and -3.5 fC, settling to 8.6, -13.3 and -2.3 fC |
| follower output | mended pump, ac current into the dump | pump idle | 7.2 kOhm up to 10 MHz |

The linear loop was then evaluated with the measured follower response and C_share, in a short numpy script on the pump's ac results (root locus of the loop with a second-order Pade delay of half a reference period). With the first filter at ss (Icp 132 uA, RX 52 k, C 8.9 pF, 0.57 pF on P besides the pump, Kvco 132 MHz/V) an ideal pump gives a ring at 3.9 MHz that decays by 97 % a period. With the sharing term the loop has a pair at 4.75 MHz that grows by about 24 % a period. The settling run's ring (4.3 MHz, decaying about 15 %) lies between, which is as close as a fitted second-order follower allows.

## Mend

Three changes to cp remove the peaking and most of the lag.

- The replica amplifier sees vctrl through a 1 MOhm (res_xhigh_po) and 1 pF low-pass at 160 kHz. The replica still matches the up and down currents at the lock voltage, but vbp no longer moves at the loop's frequencies.
- The dump capacitor is removed. The dump node then carries only the unit drains and switches.
- The dump follower runs at 1.5 times the replica amplifier's current (60 against 40 uA), which raises the pump's supply current from 362 to 379 uA at tt (cp bench), inside its 0.4 mA budget.

| Pump | Corner | Peak of the dump response | Follower -3 dB | abs(1 - H) at 4.3 MHz | Equivalent capacitance on P below 1 MHz |
| --- | --- | --- | --- | --- | --- |
| first | tt | 1.77 at 14 MHz | 56 MHz | 0.34 | -430 fF |
| first | ss | 1.72 at 7.9 MHz | 32 MHz | 0.53 | -630 fF |
| first | ff | 1.78 at 22 MHz | 89 MHz | 0.22 | -280 fF |
| filter and no dump capacitor | tt | none | 50 MHz | 0.094 | 124 fF |
| filter and no dump capacitor | ss | none | 28 MHz | 0.16 | 215 fF |
| filter and no dump capacitor | ff | none | 126 MHz | 0.066 | 97 fF |
| mended (follower at 1.5 times) | tt | none | 79 MHz | 0.061 | 81 fF |
| mended (follower at 1.5 times) | ss | none | 50 MHz | 0.106 | 141 fF |
| mended (follower at 1.5 times) | ff | none | 355 MHz | 0.043 | 63 fF |

The equivalent capacitance is C_share x tau / T, with C_share 229 fF, tau the follower's lag at 1 MHz and T the reference period. Negative values mean that the first pump took charge away from node P as vctrl rose. The loop gain was also evaluated directly on the measured ac data of the pump. In the linear loop at ss (RX 53.5 k, C 11.15 pF, 0.40 pF on P besides the pump, Kvco 115 MHz/V, Icp 132 uA) the passive gear has 56 deg of margin and 1.11 dB of peaking with the mended pump, against 57 deg and 0.89 dB with an ideal pump, 54 deg and 1.27 dB with the filter and no dump capacitor alone, and about -5 deg with the first pump. A follower at twice the current would give 1.03 dB at 40 uA more than the first pump, which the pump's 0.4 mA budget does not hold. These linear figures leave out the memory described below.

The steps run with the replica filter and no dump capacitor (before the follower current was raised) shows the remaining lag. The charge no longer overshoots, and the first cycle after each step carries about half of the settled charge, which it reaches within about 10 cycles.

## What is left

The mended pump has no overshoot and no negative conductance, but it still has memory. After a phase step at ss its charge per cycle starts at about half of what the behavioural pump delivers on the same bench and reaches about 0.82 of it with a time constant of about 6 reference cycles (40 ns). The first part comes from the follower's output resistance, about 1/gm or 7.2 kOhm. The idle units put a net current of about the pump current times the phase error over the period into the dump node, so the dump sits off vctrl in proportion to the phase error (19 mV at +100 ps), and the shared drain charge takes about C_share x 7.2 kOhm / T, or a quarter, of the pump's charge back. The first pump had the same deficit in its first cycles (6.1 and -5.3 fC). With the dump held on vctrl by an ideal source the first cycles still deliver 7.5 and -9.4 fC against 8.6 and -13.3 fC settled, so part of the memory, including most of the slow part, lies outside the dump and was not traced. A follower with a low output resistance (a second gain stage or a class-AB output) or smaller unit drains would remove both, at more current or more mismatch.

## For the model

The model's pump should add, in each reference cycle, a charge of C_share x (v_dump - v_ctrl) at the pulse, with v_dump following vctrl through a first-order lag, and the phase-error memory described above: a charge gain of about 0.47 of the ideal in the first cycle after a change of phase error, rising to about 0.82 with a 40 ns time constant (ss, schematic, steps run of the mended pump against the behavioural pump). The values are below, from the runs above (schematic; C_share from the ss runs of the first pump, whose unit drains are unchanged; the follower at each corner from its ac run with the mended pump). Where the model carries no such state, the equivalent capacitance from the table above can be added to node P instead, which holds below about 10 MHz.

| Parameter | tt | ss | ff |
| --- | --- | --- | --- |
| C_share, code 2 | 229 fF (the ss value) | 229 fF (steps run), 246 fF (sine run) | 229 fF (the ss value) |
| Follower lag tau | 2.3 ns | 4.0 ns | 1.8 ns |
| Follower -3 dB | 79 MHz | 50 MHz | 355 MHz |
| Equivalent capacitance on P | 81 fF | 141 fF | 63 fF |

The other suspects were weighed from existing bench figures, not from runs of their own. The lock-time offset of UP and DN (net_ua_lock, at most about 0.1 uA in the cp bench) is a static error of a few ps and does not damp a ring. The detector has no dead zone, because its UP/DN overlap (0.7 to 0.8 ns at ss in the design review's R2) is longer than the pump's switching time. The node capacitance moves by about 20 % over the window, which the linear loop already carries. None of them can move the decay from about 90 % to 15 % a period, while the sharing term alone accounts for the change.
