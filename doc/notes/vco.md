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

The bank has four binary bits of MIM pairs (4.31 um square a unit) switched by NMOS across the tank. The open switch's nodes are pulled to vlev1 through lvt PMOS of 0.42 by 0.35 um a unit, so their swing stays between about 0.4 and 1.6 V and the switch, its pull-downs and pull-ups stay under 1.95 V. The pull-ups settle within a few nanoseconds after a band change. The step at 0.9 V runs from about 34 MHz in the lowest bands to about 50 MHz in the highest.

### Device stress

The bench takes the largest voltage between any two terminals of every 1.8 V device of the tank and bank over a transient in band 0 at 1.4 V (largest swing, every switch open) and in band 15 at 0.4 V (every switch closed). Gate to substrate of the top varactor level (its gate reaches vlev3 plus the coupled swing) and gate to drain of a closed switch (vdd against a node that dips a few tens of mV below ground) are the largest.

## Results

Each figure is from one run of `signoff sim signoff/lakcap.toml vco --corner CORNER` on the schematic of this oscillator, with every point counted settled (How the bench measures). The tt and ss runs were made on commit 4105dcf and the ff run on commit 4ef2466, which share the oscillator and the bench's counts. The clean-clone CI run of commit ac6c407 gave every figure again but the analysis time (350, 347 and 398 s on a machine loaded by the whole CI).

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| f_low_ghz | 4.643 | 4.449 | 4.841 |
| f_high_ghz | 5.357 | 5.170 | 5.524 |
| overlap_min | 0.561 | 0.382 | 0.626 |
| band step at 0.9 V, smallest to largest (MHz) | 35.2 to 48.8 | 36.5 to 50.7 | 33.6 to 45.8 |
| band nearest 5.0 GHz at 0.9 V | 7 | 3 | 11 |
| lock voltage (V) | 1.015 | 0.983 | 0.832 |
| Kvco at the lock point (MHz/V) | 124.8 | 81.8 | 99.1 |
| segment slopes of that band, 0.4 to 1.4 V (MHz/V) | 65, 117, 125, 75 | 96, 114, 75, 28 | 36, 87, 139, 130 |
| node P capacitance at 0.4 / 0.9 / 1.4 V (fF) | 272.1 / 189.6 / 93.9 | 230.9 / 121.8 / 73.6 | 299.8 / 249.4 / 119.1 |
| centre band at 0.9 V, -40 / 27 / 125 C (GHz) | 4.9722 / 4.9856 / 4.9919 | 4.9741 / 4.9860 / 4.9938 | 5.0059 / 5.0077 / 5.0020 |
| drift_mhz, largest minus smallest (MHz) | 19.73 | 19.61 | 5.72 |
| stress_v, largest terminal-pair voltage (V) | 1.831 | 1.779 | 1.909 |
| swing a side at 0.9 V, centre band (V) | 0.381 | 0.396 | 0.411 |
| tank peak, centre band (V) | 1.569 | 1.383 | 1.765 |
| tank common mode (V) | 1.200 | 0.994 | 1.371 |
| supply current of the bench, bias cell and loads included (mA) | 8.97 | 7.42 | 9.54 |
| settle_mhz, count 90 ns on less the table's count (MHz) | -0.08 | -0.68 | 1.10 |
| analysis_s, ngspice analysis time (s) | 278 | 280 | 364 |

The largest terminal-pair voltage is gate to substrate of the top varactor level in band 0 at 1.4 V at tt and ss, and gate to drain of a closed band 0 switch in band 15 at ff (vdd of 1.89 V against a node about 20 mV below ground). Kvco at the lock point misses 100 to 130 MHz/V at ss and ff, and the drift misses 10 MHz at tt and ss (Open items). settle_mhz misses its 1 MHz at ff. There the ladders take up about 4 mV when the holds let go, because the ripple that the tank puts on them through the varactors only starts then, and they recover over about 40 ns (scratch runs of 150 ns, band 11 at 0.9 V). Holding them through 200 Ohm in place of 1 Ohm, or holding the varactor gates as well, left 0.6 MHz or more at ff and moved tt and ss further.

### How the bench measures

The tuning table of every band at 0.4, 0.65, 0.9, 1.15 and 1.4 V is written to vco_tuning.txt in the run folder. Every point is a transient of 6.5 ns from the operating point and a 1 mA kick, and the frequency is counted over ten cycles from 4 ns. The level ladders (vlev1 to vlev3, vtemp, vtref1 to vtref3) and the tail mirror's gate (ibias_vco) are held at their operating point by switches until 3 ns. Start-up pulls charge through the varactors and the mirror's gate capacitance, and left alone these nodes take 50 to 100 ns to return. None of them carries a DC current in steady oscillation, so their settled values are the operating point's, and the held count is the settled one. The bench checks this on the centre band at 0.9 V. It counts ten cycles 90 ns after start-up as well, and settle_mhz, the later count less the table's, has its own row (vco_settle, within 1 MHz).

A staircase of the control in one transient a band was tried to save time and rejected. After each step the ladders recover over tens of nanoseconds, so the later points of a band read low and Kvco at ff came out 10 % low.

The node P capacitance is taken in one transient. The first 0.1 V ramp over 4 ns starts 20 ns after the kick, and the ramps at 0.9 and 1.4 V follow 14.5 ns apart after the control has moved over 2 ns. Each ramp has whole-cycle baselines before and after it. The first ramp gives the largest figure at every corner. With a plain 200 fF capacitor on the control and two sine sources for the tank, the three ramps read 192, 196 and 200 fF, so the method is good to about 4 %.

The bench simulates about 500 ns at each corner. Its analysis took 278 s at tt and 280 s at ss (analysis_s), with the machine at a load of about 5 on 8 cores.

### Tuning curves in the block runs

The block runs of the model read the oscillator as the bench does: every band at the park voltage, then the whole curves of the band nearest 5.0 GHz there and of its two neighbours, each point a held start-up counted over ten cycles from 4 ns. At ss they keep band 3 and lock it at 0.983 V with 81.71 MHz/V, at tt band 7 at 1.015 V with 124.71 MHz/V and at ff band 11 at 0.832 V with 99.13 MHz/V (signoff sim, bench model, schematic).

### Tuning curves over temperature

`make vco-curves` runs every band at the model's five voltages at tt and -40, 27 and 125 C, with the bench's loads and holds, and writes model/vco_curves_tt.txt, which the logic bench uses for its temperature case.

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

### Band switch nodes that settled over a microsecond

The open switches' nodes were pulled to vlev1 through PMOS of 0.42 by 4 um, whose gate drive (vlev1 against a grounded gate) sits just above threshold. Such a pull-up conducts far more when its node swings above vlev1 than below, so it rectified the swing and pulled the nodes down, from 0.94 V to 0.72 V at ss, with a time constant of several hundred nanoseconds. The band's frequency climbed with them, by about 8 MHz from 3 ns to 690 ns (ss, band 2, 0.9 V, scratch run of 1.5 us with the bench's loads), and the loss they added flattened the ss curve. Settled, band 3 at ss read 4930.0, 4953.7, 4982.7, 5001.9 and 5009.1 MHz at 0.4, 0.65, 0.9, 1.15 and 1.4 V and band 2 5030.0 MHz at 0.9 V (scratch runs of 1.2 us, counted over the last 100 ns and still climbing 2 MHz over the last 600 ns). The search then keeps band 3, which locks near 1.12 V at about 59 MHz/V. The pull-ups are now lvt PMOS of 0.42 by 0.35 um, whose nodes settle within a few nanoseconds at 0.86 V at ss. With them and the bias nodes held through start-up, band 2 at ss reads 5041.9 MHz counted from 3 ns and 5041.5 MHz at 120 ns (scratch runs with the bench's loads).

### Counts taken before the bias nodes settled

The bench and the block runs counted each point from 3 ns after a small kick. The ladders and the tail mirror's gate were still recovering from start-up then, and with the old pull-ups the band switch nodes had hardly started to move. On those counts bands 2 and 3 at ss lay about equally far from 5.0 GHz at 0.9 V, so the model's search kept band 2, which locks at 0.73 V at 104 MHz/V, where the settled oscillator gives band 3. The counts are now held and checked as described under How the bench measures. On the old pull-ups the check read settle_mhz 4.37 MHz at tt.

### Model rows at ss on the flat curve

On the settled oscillator with the fast pull-ups, the model at ss kept band 3 at 0.983 V with 81.71 MHz/V and gave bw_pass 3.721 MHz against 4 MHz, with the passive pump at code 2 (signoff sim, bench model, ss, schematic). bw_mult read 1.645 MHz. The passive gear now runs at code 3 (the model note, Passive bandwidth at ss).

## Open items

### Drift

On settled counts the centre band at 0.9 V drifts by 19.73 MHz at tt and 19.61 MHz at ss and by 5.72 MHz at ff (Results), against 10 MHz, so vco_drift misses at tt and ss. The band now rises with temperature at tt and ss. The temperature groups were sized on counts taken 4.2 to 6.5 ns after start-up, before the bias nodes had settled, and on the old band pull-ups, so they over-correct on the settled oscillator. `make vco-curves` gives 12.6 to 22.9 MHz over every band at tt. A band kept at one end of the range may sit near the edge of its curve at the other. Band 3 at ss reaches 5.019 GHz at 1.4 V at 125 C but only 5.005 GHz at -40 C, on the flat top of its curve (point runs of the vco bench's circuit), so a large temperature change after lock needs a new search. These attempts were made, all on unsettled counts:

1. The fixed ladder alone: 31.6 MHz at tt (scratch run with the bench loads).
2. Control levels biased from the tank common mode: 5.2 MHz at tt, but the ss overlap fell to about 0.1.
3. One group of ten temperature varactors on vlev1: 9.35 (tt), 8.4 (ss) and 12.0 MHz (ff), vco bench runs.
4. Four groups on four bias points: 6.3 (tt), 4.4 (ss) and 12.8 MHz (ff) with the 200 fF coupling capacitors, and 6.8, 4.1 and 13.3 MHz with the 80 fF coupling capacitors.

The groups must be sized again on settled counts.

### Kvco at the lock point

On settled counts Kvco at the lock point is 124.8 MHz/V at tt, 81.8 at ss and 99.1 at ff (Results), against 100 to 130 MHz/V, and it depends on where the bands fall against 5.0 GHz. The varactor's threshold moves by +0.112 V at ss and -0.112 V at ff, and the corners pair the slow process with 125 C and the fast process with -40 C, so the same ladder puts the steep part of the curve about 0.25 V lower at ss than at ff. At ss the kept band locks near 1 V on the flat top of its curve, and at ff near 0.83 V below its steep part. The loop's bandwidth rows hold at every corner with the passive gear at code 3 (the model note, Passive bandwidth at ss). Over lock points within half a band step of the park voltage, nine-point scratch runs of the settled curves give about 109 to 132 MHz/V at tt, 60 to 119 at ss and 100 to 150 at ff, so a band that lands on the flat top of the ss curve or on the steep part of the ff curve would take a bandwidth row outside its range. These attempts were made:

1. A model of the kit's varactor equations with the swing, for one to three levels: the ratio of highest to lowest Kvco over 0.65 to 1.15 V and the three corners was at least 1.45 for every level set tried, where 100 to 130 MHz/V allows 1.3.
2. Three levels of 4, 4 and 5 varactors on a ladder at 0.86, 1.12 and 1.38 V: 110.2 (tt), 96.8 (ss) and 135.1 MHz/V (ff), vco bench runs with one group of temperature varactors.
3. A fifth varactor on the middle level lifted the ss slope, but node P at 0.4 V reached 339 fF at ff (scratch run, band 12). A coupling capacitor 1.5 times larger raised the ss slope by 2 % (scratch run).
4. The control ladder raised to 0.95, 1.20 and 1.37 V: 135.6 (tt), 113.6 (ss) and 131.4 MHz/V (ff), vco bench runs with 200 fF coupling capacitors and ten cycles counted from 4.2 ns.
5. A ladder that follows the varactor's threshold. The only kit devices whose model moves with it are the varactors themselves, and a transistor moves with the corner's temperature as well. A diode-connected 1.8 V NMOS of 4 by 1 um moves the wrong way at the paired corners, by -0.064 to -0.006 V at ss from 0.2 to 20 uA. At its zero temperature coefficient a 5 V NMOS of 4 by 0.5 um moves +0.072 V at ss and -0.062 V at ff at a fixed current, but no current source on the chip is fixed at both: fed through a resistor from vdd, a Vgs multiplier on it gave -0.044 V at ss and +0.034 V at ff at its top level (1.42 V), and fed from the bias cell it gave +0.088 and -0.073 V but rose 0.18 V from -40 to 125 C at tt, which would add about 20 MHz of drift. DC scratch runs, not built into the oscillator. A model of the varactor equations with the swing, fitted to the bench's curves, also found no split of 10 to 17 varactors a side over five levels from 0.7 to 1.39 V that keeps node P under 318 fF and holds Kvco closer than 77 to 152 MHz/V over lock points from 0.72 to 1.08 V at the three corners, because at the same place on the curve Kvco at ss runs about 15 % below ff.
6. Coupling capacitors of 80 fF in place of 200 fF, measured with the staircase bench: 106.8 (tt), 104.9 (ss) and 95.5 MHz/V (ff). The staircase reads Kvco low at ff, so this bench was not kept.
7. The same design with every point started on its own and counted from 3 ns, before the bias nodes settled: 115.6 (tt, band 7 at 1.044 V), 106.8 (ss, band 2 at 0.703 V) and 100.4 MHz/V (ff, band 11 at 0.795 V).
8. lvt band pull-ups and settled counts (this design): 124.8 (tt), 81.8 (ss) and 99.1 MHz/V (ff), vco bench runs.
9. A level ladder on a diode-connected lvt PMOS, whose voltage moves +0.075 V at ss and -0.075 V at ff at 27 C and a fixed current (DC scratch runs). Fed from the bias cell it rose by 0.3 V from -40 to 125 C at tt. Fed through a resistor, or from a copy of the ladder's current, the current's own corner took the tracking back, and its top level sat 0.02 to 0.05 V lower at ss than at tt. With ideal sources at the levels that full tracking would give, the kept bands read about 130, 92 and 142 MHz/V (scratch runs of the vco bench's circuit, nine points a band), so tracking alone does not hold the window.

A level ladder built on a reference that holds the current of a 5 V NMOS at its zero temperature coefficient (its gate-source voltage across a resistor, held by an amplifier), with every level a resistor ratio of that voltage, would follow about two thirds of the varactor's threshold without a temperature coefficient, and is the way to narrow the spread over the whole reach of the lock point. It was not built.

### Band step

The least step is about 35 MHz, below the 50 MHz of the plan. It was set while the ss band span was about 62 MHz, and a 50 MHz step needs a span of at least 67 MHz for a quarter overlap. With the 80 fF coupling capacitors the ss span is 64 to 77 MHz, so a step nearer 50 MHz leaves little overlap at ss, and it needs new coverage runs at ss and ff before it is changed.

### Crossings

The ss process at -40 C (1.71 V, high resistor and capacitor corners) was run once with the vco bench deck, outside CI. The bands cover 4.425 to 5.155 GHz with an overlap of 0.491 and steps of 36 to 52 MHz, node P carries at most 237 fF, and the largest terminal-pair voltage is 1.726 V. The centre band (2) locks at 0.772 V with Kvco 149.5 MHz/V, outside 100 to 130 MHz/V. The ff process at 125 C and 1.71 V has not been run.
