# VCO design notes

All figures here are from the schematic. The vco bench loads the tank as the closed loop does: div2, div16 (restart and ref tied low, tap loaded by one kit flip-flop clock pin and 20 fF), outbuf and the trunk (100 Ohm and 250 fF a side), all fed from the bias cell, with 15 fF of wire a side.

## Design

The tank is the 1 nH coil with its centre tap fed from vdd through about 110 Ohm, a low-threshold NMOS cross-coupled pair of 96 um, and a plain tail mirror that copies the bias cell's 20 uA 220 times. The tap resistor drops about 0.6 V, so the tank common mode sits near 1.18 V at tt and the peak stays under the 1.95 V rating of the 1.8 V devices at ff. A 3.2 pF MIM on the tail node shorts the second harmonic there.

### Control varactors

The control varactors sit at three gate levels (4, 4 and 5 varactors of 4 by 0.3 um a side). Each level is AC-coupled to the tank through 80 fF of MIM per varactor, about 7.5 times its largest capacitance, and its gates are biased through 5 kOhm from a ladder node (vlev1, vlev2 and vlev3, near 0.95, 1.20 and 1.37 V at tt). The ladder runs from vdd through res_high_po to a diode-connected NMOS run near its zero temperature coefficient, so the levels follow the supply but hardly move with temperature. The top level is held 0.16 V above the middle one, because its gate (vlev3 plus the coupled swing) must stay under 1.95 V at ff. Node P sees the whole varactor capacitance, while the tank sees it through the coupling capacitor. The 0.3 um length gives a capacitance ratio of about 3.7 with a Q above 5 at 5 GHz. Longer varactors have a better ratio, but their Q in the transition falls below 2, and the tank then sees less of their capacitance than node P does.

The coupling capacitor sets how much of the varactor's swing the tank sees, and it moves with the MIM corner against the varactor. At ss the varactor's capacitance swing is about 5 % smaller and the MIM about 11.5 % larger, and at ff the reverse, so a coupling capacitor only a few times the varactor's capacitance takes back part of the spread in Kvco between the corners. At 80 fF it also trims Kvco at tt by about 8 %, where 200 fF put it above 130 MHz/V. The gates then settle through 5 kOhm in about 0.5 ns.

### Temperature varactors

The tank common mode falls by about 0.3 V from -40 to 125 C, because the bias cell's current rises with temperature. Holding the common mode at its cold value in a 125 C run moved the frequency by less than 1 MHz, so the drift of about 30 MHz (tt, 0.9 V, fixed ladder) comes from the other tank capacitance and not from the common mode itself. Four groups of varactors sit between each tank node and a fixed node, off node P: 5, 3, 5 and 4 varactors a side on vtemp, vtref1, vtref2 and vtref3. These nodes come from a second ladder like the first, with vtemp at 0.7 of vtref1, so the groups keep their bias points whatever the control levels are set to. As the tank warms its common mode falls, these varactors lose capacitance, and that cancels most of the drift. One group alone corrects well at one process corner only, because the varactor's threshold moves by 0.112 V between the corners, so the groups are spread over four bias points.

### Band bank

The bank has four binary bits of MIM pairs (4.31 um square a unit) switched by NMOS across the tank. The open switch's nodes are pulled to vlev1 through 4 um PMOS, so their swing stays between about 0.4 and 1.6 V and the switch, its pull-downs and pull-ups stay under 1.95 V. The step at 0.9 V runs from about 35 MHz in the lowest bands to about 47 MHz in the highest.

### Device stress

The bench takes the largest voltage between any two terminals of every 1.8 V device of the tank and bank over a transient in band 0 at 1.4 V (largest swing, every switch open) and in band 15 at 0.4 V (every switch closed). Gate to substrate of the top varactor level (its gate reaches vlev3 plus the coupled swing) and gate to drain of a closed switch (vdd against a node that dips a few tens of mV below ground) are the largest.

## Results

Each figure is from one run of `signoff sim signoff/lakcap.toml vco --corner CORNER` on the schematic, with the coupling capacitors at 80 fF.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| f_low_ghz | 4.648 | 4.450 | 4.847 |
| f_high_ghz | 5.332 | 5.140 | 5.500 |
| overlap_min | 0.571 | 0.382 | 0.651 |
| band step at 0.9 V, smallest to largest (MHz) | 34.2 to 45.5 | 35.7 to 47.5 | 31.9 to 41.7 |
| band nearest 5.0 GHz at 0.9 V | 7 | 2 | 11 |
| lock voltage (V) | 1.044 | 0.703 | 0.795 |
| Kvco at the lock point (MHz/V) | 115.6 | 106.8 | 100.4 |
| segment slopes of that band, 0.4 to 1.4 V (MHz/V) | 71, 122, 120, 65 | 100, 109, 68, 25 | 44, 97, 138, 114 |
| node P capacitance at 0.4 / 0.9 / 1.4 V (fF) | 271 / 188 / 97 | 226 / 124 / 75 | 299 / 250 / 120 |
| centre band at 0.9 V, -40 / 27 / 125 C (GHz) | 4.9749 / 4.9817 / 4.9802 | 5.0209 / 5.0250 / 5.0210 | 5.0091 / 5.0047 / 4.9958 |
| drift_mhz, largest minus smallest (MHz) | 6.79 | 4.09 | 13.30 |
| stress_v, largest terminal-pair voltage (V) | 1.840 | 1.777 | 1.912 |
| swing a side at 0.9 V, centre band (V) | 0.401 | 0.426 | 0.431 |
| tank peak, centre band (V) | 1.567 | 1.393 | 1.764 |
| tank common mode (V) | 1.179 | 0.972 | 1.350 |
| supply current of the bench, bias cell and loads included (mA) | 9.07 | 7.51 | 9.71 |
| settle_mhz | -3.43 | -0.98 | -3.59 |
| analysis_s, ngspice analysis time (s) | 1238 | 1239 | 1361 |

The largest terminal-pair voltage is gate to substrate of the top varactor level in band 0 at 1.4 V at tt and ss, and gate to drain of the closed band 0 switch and body to drain of its pull-up in band 15 at ff (vdd of 1.89 V against a node 22 mV below ground).

### How the bench measures

The tuning table of every band at 0.4, 0.65, 0.9, 1.15 and 1.4 V is written to vco_tuning.txt in the run folder. Every point is a transient of its own from the operating point and a current kick, and the frequency is counted over five cycles from 3 ns, when the swing has settled within 1 % at every corner. The frequency still falls by 1 to 4 MHz over the next tens of nanoseconds as the tail capacitor and the tank's common mode settle (settle_mhz compares the windows at 4.2 and 13 ns), much alike at every control voltage, so the slopes are hardly affected. At ff in band 11 (scratch runs of 20 ns at one control voltage) the slope from 0.65 to 1.15 V read 117.5 MHz/V at 4.2 ns and 115.1 MHz/V at 20 ns.

A staircase of the control in one transient a band, with 1 ns of settling after each step, was tried to save time and rejected. Each step is followed by a settling of several MHz that lasts tens of nanoseconds, so the later points of a band read low and Kvco at ff came out 10 % low (103 against 115 MHz/V for the slope above). A ladder of four times the current did not change that reading, so the level ladder is not the cause.

The node P capacitance is taken in one transient. The first 0.1 V ramp over 4 ns starts 20 ns after the kick, and the ramps at 0.9 and 1.4 V follow 14.5 ns apart after the control has moved over 2 ns. Each ramp has whole-cycle baselines before and after it. The first ramp is placed as in the earlier deck, which started a run of its own for each voltage, and it gives the largest figure at every corner. With a plain 200 fF capacitor on the control and two sine sources for the tank, the three ramps read 192, 196 and 200 fF, where the earlier deck read 194.5 fF at each, so the method is good to about 4 %.

The bench simulates about 460 ns at each corner against about 730 ns before. Its analysis took 1238 s at tt, 1239 s at ss and 1361 s at ff, printed as analysis_s, with the machine loaded to between 10 and 15 runs on 8 cores. A second run at tt with the final deck, with the machine at a load of about 2 to 6, gave the same figures in 706 s. The earlier deck took 1058 s at ss with the earlier oscillator under a load like the first runs', and 780, 607 and 689 s in its own earlier runs. The aim of 5 CPU-minutes a corner is not reached. The rest of the cost is the 80 start-ups of the tuning table (about 350 ns), which the staircase would have saved at the price of the error above.

### Tuning curves in the block runs

The block runs of the model measure every band with a staircase of the control in one transient a band, with 4 ns of settling after each step. They started the tank from an initial condition of vdd on one side and vdd less 50 mV on the other. With that start the tank's common mode falls from vdd to its operating point while the tail capacitor charges, and the coupling capacitors drag the varactor gates down with it. The gates pull their charge from the level ladder through 5 kOhm, so the levels sat about 0.25 V low for the whole staircase (vlev1 0.65 to 0.70 V against 0.914 V from 3 to 30 ns, ss, band 2, scratch runs with the bench's loads). Lower levels move the varactors' transition to lower control voltages, so the curves read high and flat: at ss band 3 read 4.952, 4.985, 5.002, 5.007 and 5.009 GHz in the block runs against 4.919, 4.946, 4.974, 4.992 and 4.998 GHz in the vco bench, and the model locked band 3 at 0.877 V with Kvco 47.9 MHz/V where the bench finds band 2 at 0.725 V with 113.6 MHz/V.

The vco bench is right. It starts each point from the operating point with a small kick, and a run of 70 ns at one control voltage (ss, band 2, 0.65 and 1.4 V) moved by about 3 MHz from the bench's reading (-2.9 MHz at 0.65 V and +3.3 MHz at 1.4 V after 70 ns). The block runs now start the same way, and with the earlier oscillator they read every band at ss within about 2 MHz of the bench (bands 0 to 8, for example 4.965, 4.990, 5.018, 5.037 and 5.044 GHz in band 2). The staircase still differs from single points by up to 9 MHz/V in a segment's slope (ss, band 2: 100, 113, 74 and 30 against 109, 114, 69 and 25 MHz/V), for the reason given under How the bench measures.

The node capacitance run of the block runs still starts from the same initial condition, so its levels are low while it measures (see Model rows at ss).

### Tuning curves over temperature

`make vco-curves` runs every band at the model's five voltages at tt and -40, 27 and 125 C, with the bench's loads, and writes model/vco_curves_tt.txt. It counts five cycles from 3 ns, as the bench does.

The table holds the curves that the logic bench uses for its temperature case. It was made with the 200 fF coupling capacitors and ten cycles from 4.2 ns, and it has not been made again since. In it the band nearest 5.0 GHz at 0.9 V (band 6) moves by 6.3 MHz over the range, but the correction is set for that band: the spread at 0.9 V grows to 12 MHz in band 0 and to 19 MHz in band 15, where the tank's other capacitance and the swing differ. The run took 512, 461 and 519 s of analysis at -40, 27 and 125 C, with one worker.

## Design failures met

### Node P capacitance over the allowance

The first loop's oscillator put 588 fF (tt) to 708 fF (ff) on node P at 0.4 V. Its two lower levels were coupled through only about three times their capacitance and biased from the tank common mode, so node P carried the whole varactor while the tank saw about half of its change. The levels are now coupled through about 18 times their capacitance and biased from a fixed ladder, which brought node P to 279 fF (tt), 232 fF (ss) and 313 fF (ff) at most.

### Tank peak above the rating

The centre tap on 36 Ohm put the tank peak at 2.24 V at ff, across the drain and bulk of the pair and the open switches. Raising the tap resistor to about 110 Ohm lowered the common mode to 1.18 V (tt), which starved the cascoded tail at ss: the cascode gate at 0.86 V left the mirror at 72 mV across it, in triode, and the tail carried 3.5 mA with a swing of 0.25 V. The cascode was removed, the pair moved to low-threshold devices to lift the tail by about 0.1 V, and the mirror ratio came down from 310 to 220, because the ff peak (common mode plus swing) and the ss tail headroom (common mode minus the pair's gate voltage) pull the tap resistor in opposite directions.

### Off band switches at vdd plus the swing

The open switches' nodes were pulled to vdd, so the tank swing coupled through the bank MIM took them to 2.24 V at ff. They are now pulled to vlev1 (about 0.95 V at tt).

### Drift over temperature

With the fixed ladder alone the centre band fell by 31.6 MHz from -40 to 125 C (tt, 0.9 V, scratch run with the bench loads). Biasing the levels from the tank common mode cut the drift to 5.2 MHz, but moved the ss levels 0.2 V down with the common mode, so the ss band span fell to 63 MHz and the overlap to about 0.1. One group of ten temperature varactors on vlev1 gave 9.35 (tt), 8.4 (ss) and 12.0 MHz (ff) in earlier vco bench runs, too much at ff, where the varactor's lower threshold leaves that group past its steep region. The four groups were chosen from scratch runs of the centre band at the three corners (largest spread 8.7 MHz there).

### Control levels pulled down by the temperature ladder

The first build of the four groups took vtemp from a divider on vlev1. The divider drew half of the diode's current, so vlev1 fell from 0.86 to 0.80 V at tt and to 0.73 V at ss. At ss the tuning curve then flattened above 0.9 V, the centre band locked at 1.13 V and Kvco there fell to 35 MHz/V (vco bench deck at ss, not counted in the table). The temperature groups now have a ladder of their own, and the control ladder was raised to about 0.95, 1.20 and 1.37 V, which moved the steep part of the ss curve over its lock point.

### Tuning points that found no tenth cycle

The first bench counted 15 cycles from 5 ns in an 8.2 ns transient. Below about 4.65 GHz the 16th crossing fell after the end, and those points came out as nan. The bench now counts five cycles from 3 ns in a 4.4 ns transient, which finds its sixth crossing down to about 4.29 GHz, and the drift runs count ten cycles from 4.2 ns in 6.5 ns.

## Open items

### Drift at ff

The centre band drifts by 6.8 MHz at tt and 4.1 MHz at ss, but by 13.3 MHz at ff (5.0091 GHz at -40 C to 4.9958 GHz at 125 C), against 10 MHz, so the row is not in the configuration. At ff the varactor's lower threshold leaves the temperature groups past their steep region at the cold end. These attempts were made:

1. The fixed ladder alone: 31.6 MHz at tt (scratch run with the bench loads).
2. Control levels biased from the tank common mode: 5.2 MHz at tt, but the ss overlap fell to about 0.1.
3. One group of ten temperature varactors on vlev1: 9.35 (tt), 8.4 (ss) and 12.0 MHz (ff), vco bench runs.
4. Four groups on four bias points: 6.3 (tt), 4.4 (ss) and 12.8 MHz (ff) with the 200 fF coupling capacitors. In scratch runs (without the bench's wire load and with its earlier control ladder) the same groups gave 8.7, 5.6 and 7.2 MHz, so the ff figure moved with the control levels.

With the 80 fF coupling capacitors (this design) the same groups give 6.8 (tt, band 7), 4.1 (ss) and 13.3 MHz (ff), vco bench runs, so the change of coupling added 0.5 MHz at ff. A fifth group biased above vtref3 for the cold end at ff, sized against the tt and ss spreads, is the next step.

### Kvco at the lock point

Kvco at the lock point is 115.6 MHz/V at tt, 106.8 at ss and 100.4 at ff (vco bench, this design), inside 100 to 130 MHz/V, but with 0.4 % to spare at ff, and it depends on where the bands fall against 5.0 GHz. Over lock points from 0.72 to 1.08 V, which the band nearest 5.0 GHz at 0.9 V can reach, the centre band's curve gives 108 to 121 MHz/V at tt, 58 to 109 at ss and 85 to 137 at ff. The varactor's threshold moves by +0.112 V at ss and -0.112 V at ff, and the corners pair the slow process with 125 C and the fast process with -40 C, so the same ladder puts the steep part of the curve about 0.2 V lower at ss than at ff. Which part of its band's curve the lock point lands on then depends on where the band falls against 5.0 GHz. These attempts were made:

1. A model of the kit's varactor equations with the swing, for one to three levels: the ratio of highest to lowest Kvco over 0.65 to 1.15 V and the three corners was at least 1.45 for every level set tried, where 100 to 130 MHz/V allows 1.3.
2. Three levels of 4, 4 and 5 varactors on a ladder at 0.86, 1.12 and 1.38 V: 110.2 (tt), 96.8 (ss) and 135.1 MHz/V (ff), vco bench runs with one group of temperature varactors.
3. A fifth varactor on the middle level lifted the ss slope, but node P at 0.4 V reached 339 fF at ff (scratch run, band 12). A coupling capacitor 1.5 times larger raised the ss slope by 2 % (scratch run).
4. The control ladder raised to 0.95, 1.20 and 1.37 V: 135.6 (tt), 113.6 (ss) and 131.4 MHz/V (ff), vco bench runs with 200 fF coupling capacitors and ten cycles counted from 4.2 ns.
5. A ladder that follows the varactor's threshold. The only kit devices whose model moves with it are the varactors themselves, and a transistor moves with the corner's temperature as well. A diode-connected 1.8 V NMOS of 4 by 1 um moves the wrong way at the paired corners, by -0.064 to -0.006 V at ss from 0.2 to 20 uA. At its zero temperature coefficient a 5 V NMOS of 4 by 0.5 um moves +0.072 V at ss and -0.062 V at ff at a fixed current, but no current source on the chip is fixed at both: fed through a resistor from vdd, a Vgs multiplier on it gave -0.044 V at ss and +0.034 V at ff at its top level (1.42 V), and fed from the bias cell it gave +0.088 and -0.073 V but rose 0.18 V from -40 to 125 C at tt, which would add about 20 MHz of drift. DC scratch runs, not built into the oscillator. A model of the varactor equations with the swing, fitted to the bench's curves, also found no split of 10 to 17 varactors a side over five levels from 0.7 to 1.39 V that keeps node P under 318 fF and holds Kvco closer than 77 to 152 MHz/V over lock points from 0.72 to 1.08 V at the three corners, because at the same place on the curve Kvco at ss runs about 15 % below ff.
6. Coupling capacitors of 80 fF in place of 200 fF (this design), measured with the staircase bench described above: 106.8 (tt), 104.9 (ss) and 95.5 MHz/V (ff). The staircase reads Kvco low at ff, so this bench was not kept.
7. The same design with every point started on its own (this design and bench): 115.6 (tt, band 7 at 1.044 V), 106.8 (ss, band 2 at 0.703 V) and 100.4 MHz/V (ff, band 11 at 0.795 V). The smaller coupling capacitors raised every band by a few MHz, which moved the ff lock point from 0.884 to 0.795 V, below the steep part of its curve.

A fixed capacitor about 2 fF larger (xcfix 17.28 um square) would lower every band by about 5 MHz and, from the tables above, move the lock points to about 0.76 V in band 6 at tt, 0.76 V in band 2 at ss and 0.86 V in band 11 at ff, with about 122, 108 and 111 MHz/V. That needs new runs at the three corners. A level ladder built on a reference that holds the current of a 5 V NMOS at its zero temperature coefficient (its gate-source voltage across a resistor, held by an amplifier), with every level a resistor ratio of that voltage, would follow about two thirds of the varactor's threshold without a temperature coefficient, and is the way to hold Kvco over the whole reach of the lock point.

### Model rows at ss

The loop rows of the model at ss (bw_pass, peak_pass, peak_mult, cold_lock and relock) and bw_mult at ff missed because the block runs read the oscillator's curves flat at ss and steep at ff (see Tuning curves in the block runs). These attempts were made:

1. The block runs' tuning started from the operating point with a current kick, with the 80 fF coupling capacitors, one run of `signoff sim signoff/lakcap.toml model --corner ss` (model). The block runs now lock band 2 at 0.727 V with Kvco 104.3 MHz/V, against band 3 at 0.877 V with 47.9 MHz/V before, and the model gives bw_pass 5.121 MHz (linear loop 5.147), peak_pass 0.526 dB, bw_mult 2.259 MHz, peak_mult 0.380 dB, cold lock 10.68 us at the worst of four phases, relock 1.057 us at the worst case and a shift hit of 0.47 ps, every one inside its limit. The bench still exited with a failure, because its own check of the node capacitance found the settled figure 20.2 % from the vco bench's method (202.8 against 250.6 fF at 0.4 V, where the vco bench reads 225.6 fF), so signoff recorded no figure for these rows. The node capacitance run of the block runs still starts the tank from vdd. Started from the operating point with a current kick, as the tuning run now is, the same run reads 231.9, 119.9 and 75.4 fF settled at 0.4, 0.9 and 1.4 V against 249.1, 127.8 and 80.1 fF by the vco bench's method, at most 6.9 % apart, where the vco bench reads 225.6, 123.7 and 74.5 fF (scratch run of that block run at ss in band 2). bw_mult at ff was not run again. The vco bench now reads 100.4 MHz/V at the ff lock point, against 168 MHz/V in the earlier block runs, so the multiplier bandwidth at ff should fall to about 2 MHz (the tt figure of 2.24 MHz scaled by Kvco, an estimate, not a run).

2. The node capacitance run of the block runs also started from the operating point with the kick, and the pump with saturated switches and the model's pulse-charge table came in (clean-clone CI run of commit 7f99cf7, bench model, ss). The node capacitance check held (7.1 %), and every row is inside its limit at ss: bw_pass 5.719 MHz, peak_pass 0.546 dB, bw_mult 2.605 MHz, peak_mult 0.675 dB, cold lock 10.70 us, relock 1.223 us. The bench still exits with a failure, because the multiplier peaking differs from the linear loop's 0.345 dB by 0.33 dB, more than the 10 % allowed, so signoff records no figure for these rows at ss. At tt and ff the model and the linear loop agree (bw_mult 2.333 against 2.369 MHz at ff, which now meets its row). The cause is the model's pump: at ss the lock cycle's charge is cancelled by a DN pulse of about 17 ps in the multiplier gear and 24 ps in the passive gear, close to the 25 ps edge of the first segment of the pulse-charge table, and the 2 ps tones cross that edge, where the charge per ps changes from 1.20 to 0.99 of the DC current.
3. With the tones cut from 2 to 0.5 ps (the same parameters, model transfer outside the bench), the multiplier gear agrees with the linear loop at ss (2.706 MHz and 0.345 dB against 2.713 MHz and 0.345 dB), and tt and ff still agree in both gears. The passive gear at ss then reads 5.819 MHz and 0.609 dB against 6.155 MHz and 0.474 dB, because its static DN pulse sits within 1 ps of the segment edge, where no single gain describes the model's pump. The tones were left at 2 ps. A pump table that changes its charge per ps smoothly across the widths, and a linear loop that takes the slope at the static pulse width, would remove the edge.
4. The model's pump now delivers a charge that follows a smooth curve of the pulse width through the same measured points, and the linear loop takes the pump's gain as the slope of that curve at the static DN width of each gear (see the notes on the real-number model, Pump). At ss that width is 20.2 ps in the multiplier gear and 24.1 ps in the passive gear, where the slope is 1.209 and 1.182 of the DC current. A monotone piecewise cubic through the points was tried first. Its slope falls from 1.25 to 1.13 over the first 25 ps, the tones swing the width by about 20 ps, and the multiplier peaking read 0.465 dB against 0.352 dB (model transfer outside the bench, on the parameters that the ss block runs give, the same as in the runs below). The curve kept is a cubic spline with a continuous second derivative, whose slope falls only from 1.23 to 1.20 over the first 25 ps. One run of `signoff sim signoff/lakcap.toml model` at each corner (model) gives the figures below, and the bench passes its own comparison at all three.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| bw_pass (MHz), model against linear loop | 5.315 / 5.300 | 6.092 / 6.043 | 5.281 / 5.315 |
| peak_pass (dB) | 0.724 / 0.698 | 0.566 / 0.479 | 0.922 / 0.920 |
| bw_mult (MHz) | 2.342 / 2.323 | 2.671 / 2.686 | 2.354 / 2.393 |
| peak_mult (dB) | 0.438 / 0.468 | 0.386 / 0.347 | 0.570 / 0.570 |
| cold_lock (us) | 10.424 | 10.662 | 10.355 |
| relock (us) | 0.852 | 1.185 | 0.877 |
| shift_hit (ps) | 4.49 | 4.62 | 2.64 |

The passive peaking at ss is the closest to the 10 % allowed (0.087 dB). It does not come from the pump. The tones move node P by up to about 17 mV at the reference edges, across the model's 20 mV bins of node P's capacitance, and with that capacitance held at its lock value the same run reads 6.014 MHz and 0.493 dB against 6.043 MHz and 0.479 dB (model transfer outside the bench). With 0.5 ps tones it reads 6.016 MHz and 0.484 dB.

### Band step

The least step is about 35 MHz, below the 50 MHz of the plan. It was set while the ss band span was about 62 MHz, and a 50 MHz step needs a span of at least 67 MHz for a quarter overlap. With the 80 fF coupling capacitors the ss span is 64 to 77 MHz, so a step nearer 50 MHz leaves little overlap at ss, and it needs new coverage runs at ss and ff before it is changed.

### Crossings

The ss process at -40 C (1.71 V, high resistor and capacitor corners) was run once with the vco bench deck, outside CI. The bands cover 4.425 to 5.155 GHz with an overlap of 0.491 and steps of 36 to 52 MHz, node P carries at most 237 fF, and the largest terminal-pair voltage is 1.726 V. The centre band (2) locks at 0.772 V with Kvco 149.5 MHz/V, outside 100 to 130 MHz/V. The ff process at 125 C and 1.71 V has not been run.
