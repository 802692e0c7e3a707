# Pump and buffer (cpbuf)

## Static phase error

The static phase error is the offset of fb against ref at which a reference cycle puts no net charge into node P, so it is the phase that the loop settles to before any trim. A positive figure means fb late. The cpbuf bench (benches/cpbuf.py, the search in lakcap/static.py) measures it in the multiplier gear at vctrl of 0.4, 0.9 and 1.4 V and prints `static_phase_04_ps`, `static_phase_09_ps`, `static_phase_14_ps` and `static_phase_ps`, the one of largest magnitude with its sign.

### The testbench

The pfd cell is driven from two PWL sources through kit buffers (sky130_fd_sc_hd__buf_2, 20 fF of wire each) with 60 ps edges. Its outputs carry 10 fF of wire and the lock detector's input pins. One cpbuf instance takes the multiplier gear's pump code from lakcap/gears.py with cp_en and buf_en high, and its pump and buffer references are bench currents of 20 uA, as in the pump's own testbench. The lf cell has the multiplier gear's RX and Cp codes, ry_en high, and cp_pre and park low. Where the netlist under test holds only cpbuf (the drawn cell's own configuration), the bench includes the pfd and lf schematics itself.

Node P and node X are both held at vctrl by bench sources. No current flows in RX in lock, so X sits at the mean of P, and the buffer drives RY from X plus its own offset. The current of P's source is integrated in the run on a 0.1 pF capacitor with a 100 MOhm leak that is added back, because the held node's capacitance rings from step to step under trap and a plain sum of the sampled current moved a cycle's charge by several fC. A cycle's charge is taken between the ends of the falling reference edges before and after it.

Each vctrl gets one transient of four cycles:

| Cycle | fb against ref | Use |
| --- | --- | --- |
| 1 | 0 | Warm-up, and it clears the detector, whose flip-flops can leave the operating point set |
| 2 | 100 ps late | Probe |
| 3 | 100 ps early | Probe |
| 4 | The zero of the line through the two probes | Refinement, placed by ngspice while the run is paused |

When both probes have the same sign, the refinement is placed from the nearer probe with the pump's nominal current as the slope and twice that distance out, up to 800 ps. The figure is the zero between the two adjacent points that bracket it. The bench fails when any edge, pulse or measure is missing, when the charge does not rise with the offset, or when no two points bracket zero.

You can call the same search for either gear with `static_offsets(sim, gear, volts)`, which returns the offset in seconds at each voltage. The passive gear has ry_en and buf_en low.

### Checks of the method

The checks below are direct ngspice runs of the search at tt on the schematic. At tt they agree with the signoff runs within 0.1 ps, but signoff's simulator settings draw different mismatch samples, so no scratch sample is compared with a signoff sample.

| Check | Result |
| --- | --- |
| 200 ps largest step, chgtol=1e-15 and trtol=3, against a 5 ps step with default tolerances, 0.9 V | 15.86 against 14.73 ps |
| The same with trtol=1 | 14.82 ps, at a third more time points |
| trtol=3 against trtol=1 on the whole bench | -298.1, 14.3 and 440.4 ps against -300.0, 15.0 and 440.4 ps |
| ngspice's default tolerances with a 20 ps step, 0.9 V | 2.4 ps above a 5 ps step |
| Lock charge over 60 cycles in lock, 0.9 V | -2.21 fC in the first cycle, -1.51 in the second, then -1.564 fC within 0.01 fC |
| Charge of the lock cycle after a 100 ps late cycle, 0.9 V | 0.38 fC more than before it, recovered in one cycle |
| The same after a 100 ps early cycle | 0.02 fC less |
| Current into P between pulses, 0.4, 0.9 and 1.4 V | -12, -13 and -16 nA, 1 ps or less of static error |
| The same in the passive gear (RY open) | 9, -6 and -12 nA, so the buffer's offset through RY is 4 to 22 nA |

The first cycle after the operating point carried 12 fC more than the second at 0.4 V, which is why the probes start after a warm-up. The charge against the offset is close to linear at 0.9 V (0.103 fC/ps with fb late and 0.099 fC/ps with fb early), so the refinement lands within a few ps of the zero and the interpolation across the bend at zero offset moves the figure by well under 0.5 ps. One mismatch sample settled its operating point at 1.4 V with 1.1 mA flowing out of P when ngspice went straight to source stepping, so the runs keep ngspice's gmin stepping.

### Results

All figures are from the cpbuf bench under signoff sim on the schematic (pump and buffer, pfd and lf), in the multiplier gear.

| Corner | 0.4 V | 0.9 V | 1.4 V | static_phase_ps | CPU |
| --- | --- | --- | --- | --- | --- |
| tt | -298.1 ps | 14.3 ps | 440.4 ps | 440.4 ps | 48.5 s |
| ss | -554.5 ps | 13.1 ps | beyond 800 ps | none, the bench fails | 46.9 s |
| ff | -207.1 ps | 2.7 ps | 111.0 ps | -207.1 ps | 60.7 s |

At ss and 1.4 V the charge is still -20.2 fC with fb 800 ps late, against -64.9 fC at 100 ps late, so the zero lies near 1.1 ns and the bench fails there by design.

The 20 mismatch samples at tt (signoff sim with 20 samples) give the following, with the standard deviation of the samples.

| Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
| --- | --- | --- | --- | --- |
| static_phase_04_ps | -291.9 ps | 25.2 ps | -367.4 ps | -216.4 ps |
| static_phase_09_ps | 17.2 ps | 20.8 ps | -45.3 ps | 79.7 ps |
| static_phase_14_ps | 443.6 ps | 45.8 ps | 306.3 ps | 580.9 ps |
| static_phase_ps | 410.9 ps | 178.0 ps | -123.0 ps | 944.8 ps |

The row static_phase reads 944.8 ps against 60 ps, so it is missed. In 19 samples the worst voltage is 1.4 V and in one (sample 15) it is 0.4 V, which is why the last row's sigma is so large. Even at 0.9 V alone the spread misses the row.

Most of the spread at 0.9 V comes from the detector. Across the 20 samples the figure at 0.9 V follows the difference between the detector's DN delay (fb to DN) and UP delay (ref to UP), read on the warm-up cycle, with a correlation of -0.79, and that difference has a sigma of 16.9 ps. The current into P between pulses, which holds the buffer's offset through RY, spreads by the equivalent of 2.8 ps (sigma) and correlates at 0.15. The rest is the pump's own mismatch. A detector whose two paths match to a few ps is needed before any pump meets the row under mismatch.

### Cause: the pump's lock charge at the ends of the window

The pump alone, driven as in its own testbench with UP and DN together for 0.4 ns a cycle at code 1, puts the following charge into P each cycle (scratch runs, tt, schematic).

| vctrl (V) | 0.4 | 0.65 | 0.9 | 1.15 | 1.4 |
| --- | --- | --- | --- | --- | --- |
| UP and DN for 0.4 ns (fC) | 31.5 | 3.1 | -1.9 | -5.9 | -27.9 |
| UP and DN for 1.2 ns (fC) | 34.4 | 5.5 | -0.8 | -6.6 | -45.1 |
| DN alone for 0.4 ns (fC) | -10.7 | -37.1 | -39.5 | -40.3 | -41.0 |
| UP alone for 0.4 ns (fC) | 42.3 | 40.4 | 37.7 | 34.5 | 13.2 |

A DN pulse at 0.4 V delivers about a quarter of the charge that it delivers at 0.9 V, and an UP pulse at 1.4 V about a third, while the DC currents still match within 0.03 % (the pump's own testbench). At 0.4 V the loss hardly depends on the pulse width, so it is charge lost at the switch edges and not a current error. The steering switches run saturated with their gates at the cascode levels, which holds a sink unit's drain at 0.31 V and a source unit's drain at 1.55 V. At 0.4 V the NMOS switch then has under 0.1 V across it. Its gate edge (0.2 to 1.3 V) lifts the unit drain to 0.43 V through the gate capacitance, above vctrl, so the first 100 ps of a DN pulse push current into P and the sink current then builds up over several hundred ps. The UP side at 1.4 V is the mirror case. The buffer's offset through RY and the detector's overlap are small beside this: the current between pulses is 1 ps or less, and at 0.4 V tripling the width of the pulses moved the charge by 3 fC against 31 fC.

### Attempts

The attempts were made on a scratch copy of the pump, each measured with the cpbuf bench's search in a direct ngspice run at tt on the schematic, with trtol=1 (the first row is within 2 ps of the bench's own figures). The cell itself is unchanged.

| Attempt | Change | 0.4 V | 0.9 V | 1.4 V |
| --- | --- | --- | --- | --- |
| As drawn | | -300.0 ps | 15.0 ps | 439.7 ps |
| 1 | NMOS switch level diode (xmln) 4 to 8 um wide, PMOS switch level diode (xmlp) 30 to 120 um, which gives the unit drains about 0.1 V more room towards vctrl | -104.2 ps | 26.3 ps | 118.4 ps |
| 2 | Attempt 1 with slower switch turn-on, cp_drvn's PMOS 4 to 1 um and cp_drvp's NMOS 6 to 1.5 um | -266.4 ps | -160.2 ps | -97.3 ps |
| 3 | Attempt 2 with cp_drvn's PMOS at 1.6 um | -159.0 ps | -51.3 ps | 5.8 ps |

Attempt 1 cut the spread from 740 to 220 ps, but the pump's gain fell from about 0.10 to 0.075 fC/ps, because the sinks lose saturation with the lower switch level. Doubling every source and sink width to win that back (a pump-only run) raised the charge at 0.4 V again, from 6.4 to 10.7 fC, through the larger drain capacitance. The slower turn-on in attempts 2 and 3 flattened the charge against vctrl further (a spread of 165 ps in attempt 3) but shifted it by an amount that depends on the balance of the two drivers. None of the three meets 60 ps at all three voltages, and the best worst case is -159.0 ps (attempt 3). The row needs a pump whose switches keep saturation across the whole window, for example switch levels that track vctrl, with the edges of the two drivers balanced again afterwards.

### Cost of the bench

One run is a single ngspice process: 4.5 s to read the kit's models, about 3.5 s for each operating point with gmin stepping, and about 200 time points for each cycle's edges, most of them in the 1.4 ns after the rising edges. A run took 43 to 73 CPU seconds under signoff while the machine carried a load of five to six other runs, and the 20 samples at tt took 1191 CPU seconds. Side by side, trtol=3 took 42 s where trtol=1 took 55 s.
