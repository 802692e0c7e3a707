# VCO design notes

All figures here are from the schematic. The vco bench loads the tank as the closed loop does: div2, div16 (restart and ref tied low, tap loaded by one kit flip-flop clock pin and 20 fF), outbuf and the trunk (100 Ohm and 250 fF a side), all fed from the bias cell, with 15 fF of wire a side.

## Design

The tank is the 1 nH coil with its centre tap fed from vdd through about 110 Ohm, a low-threshold NMOS cross-coupled pair of 96 um, and a plain tail mirror that copies the bias cell's 20 uA 220 times. The tap resistor drops about 0.6 V, so the tank common mode sits near 1.18 V at tt and the peak stays under the 1.95 V rating of the 1.8 V devices at ff. A 3.2 pF MIM on the tail node shorts the second harmonic there.

### Control varactors

The control varactors sit at three gate levels (4, 4 and 5 varactors of 4 by 0.3 um a side). Each level is AC-coupled to the tank through 200 fF of MIM per varactor, about 18 times its largest capacitance, and its gates are biased through 5 kOhm from a ladder node (vlev1, vlev2 and vlev3, near 0.95, 1.20 and 1.37 V at tt). The ladder runs from vdd through res_high_po to a diode-connected NMOS run near its zero temperature coefficient, so the levels follow the supply but hardly move with temperature. The top level is held 0.16 V above the middle one, because its gate (vlev3 plus the coupled swing) must stay under 1.95 V at ff. Node P sees the whole varactor capacitance, while the tank sees it through the coupling capacitor, so the large coupling capacitor keeps the load on node P low for a given Kvco. The 0.3 um length gives a capacitance ratio of about 3.7 with a Q above 5 at 5 GHz. Longer varactors have a better ratio, but their Q in the transition falls below 2, and the tank then sees less of their capacitance than node P does.

### Temperature varactors

The tank common mode falls by about 0.3 V from -40 to 125 C, because the bias cell's current rises with temperature. Holding the common mode at its cold value in a 125 C run moved the frequency by less than 1 MHz, so the drift of about 30 MHz (tt, 0.9 V, fixed ladder) comes from the other tank capacitance and not from the common mode itself. Four groups of varactors sit between each tank node and a fixed node, off node P: 5, 3, 5 and 4 varactors a side on vtemp, vtref1, vtref2 and vtref3. These nodes come from a second ladder like the first, with vtemp at 0.7 of vtref1, so the groups keep their bias points whatever the control levels are set to. As the tank warms its common mode falls, these varactors lose capacitance, and that cancels most of the drift. One group alone corrects well at one process corner only, because the varactor's threshold moves by 0.112 V between the corners, so the groups are spread over four bias points.

### Band bank

The bank has four binary bits of MIM pairs (4.31 um square a unit) switched by NMOS across the tank. The open switch's nodes are pulled to vlev1 through 4 um PMOS, so their swing stays between about 0.4 and 1.6 V and the switch, its pull-downs and pull-ups stay under 1.95 V. The step at 0.9 V runs from about 35 MHz in the lowest bands to about 47 MHz in the highest.

### Device stress

The bench takes the largest voltage between any two terminals of every 1.8 V device of the tank and bank over a transient in band 0 at 1.4 V (largest swing, every switch open) and in band 15 at 0.4 V (every switch closed). Gate to substrate of the top varactor level (its gate reaches vlev3 plus the coupled swing) and gate to drain of a closed switch (vdd against a node that dips a few tens of mV below ground) are the largest.

## Results

Each figure is from one run of the vco bench deck at that corner, on the schematic.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| f_low_ghz | 4.639 | 4.446 | 4.832 |
| f_high_ghz | 5.330 | 5.139 | 5.497 |
| overlap_min | 0.606 | 0.411 | 0.690 |
| band step at 0.9 V, smallest to largest (MHz) | 34.2 to 45.5 | 35.6 to 47.5 | 31.9 to 41.7 |
| band nearest 5.0 GHz at 0.9 V | 6 | 2 | 11 |
| lock voltage (V) | 0.764 | 0.725 | 0.884 |
| Kvco at the lock point (MHz/V) | 135.6 | 113.6 | 131.4 |
| node P capacitance at 0.4 / 0.9 / 1.4 V (fF) | 279 / 184 / 93 | 232 / 119 / 76 | 313 / 256 / 115 |
| centre band at 0.9 V, -40 / 27 / 125 C (GHz) | 5.0125 / 5.0188 / 5.0168 | 5.0192 / 5.0236 / 5.0201 | 5.0018 / 4.9978 / 4.9890 |
| drift_mhz, largest minus smallest (MHz) | 6.30 | 4.38 | 12.78 |
| stress_v, largest terminal-pair voltage (V) | 1.842 | 1.772 | 1.911 |
| swing a side at 0.9 V, centre band (V) | 0.404 | 0.423 | 0.423 |
| tank peak, centre band (V) | 1.569 | 1.391 | 1.755 |
| tank common mode (V) | 1.178 | 0.974 | 1.350 |
| supply current of the bench, bias cell and loads included (mA) | 8.93 | 7.37 | 9.79 |
| settle_mhz | -4.03 | -1.12 | -4.69 |
| ngspice analysis time (s) | 780 | 607 | 689 |

The tt column is from `signoff sim signoff/lakcap.toml vco --corner tt`. The ss and ff columns are from the same deck run by ngspice directly with the sign-off header of that corner, because two runs of one bench cannot share the sign-off build folder. The runs used div16 as it stood before its CML-to-CMOS inverters were widened. With the wider ones, band 6 at 0.9 V at tt reads the same 5.0180 GHz in a scratch run, and the bench draws 0.15 mA more. The largest terminal-pair voltage is gate to substrate of the top varactor level in band 0 at 1.4 V at tt and ss, and gate to drain of a closed band switch in band 15 at ff (vdd of 1.89 V against a node 21 mV below ground).

The tuning table of every band at 0.4, 0.65, 0.9, 1.15 and 1.4 V is written to vco_tuning.txt in the run folder. The frequencies are counted over ten cycles from 4.2 ns after the kick, and they read a few MHz above the settled value (settle_mhz compares that window with one at 13 ns). The node P capacitance is taken 20 ns after the kick, from a 0.1 V ramp over 4 ns, with whole-cycle baselines before and after the ramp.

The bench simulates about 730 ns at each corner. Its analysis took 780 s at tt, 607 s at ss and 689 s at ff with every core of the machine busy, a little over the 10 CPU-minutes aimed for. An earlier copy of the deck ran at about 0.7 s of CPU per ns on a quieter machine, which would be about 8.5 minutes.

### Tuning curves over temperature

`make vco-curves` runs every band at the model's five voltages at tt and -40, 27 and 125 C, with the bench's loads, and writes model/vco_curves_tt.txt. It counts ten cycles from 4.2 ns, as the bench does.

The table holds the curves that the logic bench uses for its temperature case. The band nearest 5.0 GHz at 0.9 V (band 6) moves by 6.3 MHz over the range, but the correction is set for that band: the spread at 0.9 V grows to 12 MHz in band 0 and to 19 MHz in band 15, where the tank's other capacitance and the swing differ. The run took 512, 461 and 519 s of analysis at -40, 27 and 125 C, with one worker.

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

The first bench counted 15 cycles from 5 ns in an 8.2 ns transient. Below about 4.65 GHz the 16th crossing fell after the end, and those points came out as nan. The bench now counts ten cycles from 4.2 ns in 6.6 ns.

## Open items

### Drift at ff

The centre band drifts by 6.3 MHz at tt and 4.4 MHz at ss, but by 12.8 MHz at ff (5.0018 GHz at -40 C to 4.9890 GHz at 125 C), against 10 MHz, so the row is not in the configuration. At ff the varactor's lower threshold leaves the temperature groups past their steep region at the cold end. These attempts were made:

1. The fixed ladder alone: 31.6 MHz at tt (scratch run with the bench loads).
2. Control levels biased from the tank common mode: 5.2 MHz at tt, but the ss overlap fell to about 0.1.
3. One group of ten temperature varactors on vlev1: 9.35 (tt), 8.4 (ss) and 12.0 MHz (ff), vco bench runs.
4. Four groups on four bias points (this design): 6.3 (tt), 4.4 (ss) and 12.8 MHz (ff). In scratch runs (without the bench's wire load and with its earlier control ladder) the same groups gave 8.7, 5.6 and 7.2 MHz, so the ff figure moved with the control levels.

A fifth group biased above vtref3 for the cold end at ff, sized against the tt and ss spreads, is the next step.

### Kvco at the lock point

Kvco at the lock point is 135.6 MHz/V at tt, 113.6 at ss and 131.4 at ff, against 100 to 130 MHz/V, so the row is not in the configuration. The varactor's threshold moves by +0.112 V at ss and -0.112 V at ff, and the corners pair the slow process with 125 C and the fast process with -40 C, so the same ladder puts the steep part of the curve about 0.2 V lower at ss than at ff. Which part of its band's curve the lock point lands on then depends on where the band falls against 5.0 GHz. These attempts were made:

1. A model of the kit's varactor equations with the swing, for one to three levels: the ratio of highest to lowest Kvco over 0.65 to 1.15 V and the three corners was at least 1.45 for every level set tried, where 100 to 130 MHz/V allows 1.3.
2. Three levels of 4, 4 and 5 varactors on a ladder at 0.86, 1.12 and 1.38 V: 110.2 (tt), 96.8 (ss) and 135.1 MHz/V (ff), vco bench runs with one group of temperature varactors.
3. A fifth varactor on the middle level lifted the ss slope, but node P at 0.4 V reached 339 fF at ff (scratch run, band 12). A coupling capacitor 1.5 times larger raised the ss slope by 2 % (scratch run).
4. The control ladder raised to 0.95, 1.20 and 1.37 V (this design): 135.6 (tt), 113.6 (ss) and 131.4 MHz/V (ff).

Levels that follow the varactor's threshold over process but not over temperature would close the gap. No kit device tried here does that: an NMOS diode at its zero temperature coefficient moves by only about 0.03 V between ss and ff.

### Band step

The least step is about 35 MHz, below the 50 MHz of the plan. It was set while the ss band span was about 62 MHz, and a 50 MHz step needs a span of at least 67 MHz for a quarter overlap. With the control levels raised, the ss span is now 68 to 81 MHz, so a step nearer 50 MHz may fit, but it needs new coverage runs at ss and ff before it is changed.

### Crossings

The ss process at -40 C (1.71 V, high resistor and capacitor corners) was run once with the vco bench deck, outside CI. The bands cover 4.425 to 5.155 GHz with an overlap of 0.491 and steps of 36 to 52 MHz, node P carries at most 237 fF, and the largest terminal-pair voltage is 1.726 V. The centre band (2) locks at 0.772 V with Kvco 149.5 MHz/V, outside 100 to 130 MHz/V. The ff process at 125 C and 1.71 V has not been run.
