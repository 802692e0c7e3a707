# VCO design notes

All figures here are from the schematic. The vco bench loads the tank as the closed loop does: div2, div16 (restart and ref tied low, tap loaded by one kit flip-flop clock pin and 20 fF), outbuf and the trunk (100 Ohm and 250 fF a side), all fed from the bias cell, with 15 fF of wire a side.

## Design

The tank is the 1 nH coil with its centre tap fed from vdd through about 110 Ohm, a low-threshold NMOS cross-coupled pair of 96 um, and a plain tail mirror that copies the bias cell's 20 uA 220 times. The tap resistor drops about 0.6 V, so the tank common mode sits near 1.18 V at tt and the peak stays under the 1.95 V rating of the 1.8 V devices at ff. A 3.2 pF MIM on the tail node shorts the second harmonic there.

### Control varactors

The control varactors sit at three gate levels (4, 4 and 5 varactors of 4 by 0.3 um a side). Each level is AC-coupled to the tank through 200 fF of MIM per varactor, about 18 times its largest capacitance, and its gates are biased through 5 kOhm from a ladder node (vlev1, vlev2 and vlev3, near 0.95, 1.20 and 1.37 V at tt). The ladder runs from vdd through res_high_po to a diode-connected NMOS run near its zero temperature coefficient, so the levels follow the supply but hardly move with temperature. The top level is held 0.16 V above the middle one, because its gate (vlev3 plus the coupled swing) must stay under 1.95 V at ff. Node P sees the whole varactor capacitance, while the tank sees it through the coupling capacitor, so the large coupling capacitor keeps the load on node P low for a given Kvco. The 0.3 um length gives a capacitance ratio of about 3.7 with a Q above 5 at 5 GHz. Longer varactors have a better ratio, but their Q in the transition falls below 2, and the tank then sees less of their capacitance than node P does.

### Temperature varactors

The tank common mode falls by about 0.3 V from -40 to 125 C, because the bias cell's current rises with temperature. Holding the common mode at its cold value in a 125 C run moved the frequency by less than 1 MHz, so the drift of about 30 MHz (tt, 0.9 V, fixed ladder) comes from the other tank capacitance and not from the common mode itself. Four groups of varactors sit between each tank node and a fixed node, off node P: 5, 3, 5 and 4 varactors a side on vtemp, vtref1, vtref2 and vtref3. These nodes come from a second ladder like the first, with vtemp at 0.7 of vtref1, so the groups keep their bias points whatever the control levels are set to. As the tank warms its common mode falls, these varactors lose capacitance, and that cancels most of the drift. One group alone corrects well at one process corner only, because the varactor's threshold moves by 0.112 V between the corners, so the groups are spread over four bias points.

### Band bank

The bank has four binary bits of MIM pairs (4.31 um square a unit) switched by NMOS across the tank. The open switch's nodes are pulled to vlev1 through 4 um PMOS, so their swing stays between about 0.3 and 1.6 V and the switch, its pull-downs and pull-ups stay under 1.95 V. The least step is about 35 MHz near 4.6 GHz and the largest about 47 MHz at the top, smaller than the 50 MHz aimed for, so that adjacent bands still overlap by a quarter at ss, where the band span falls to about 60 MHz.

### Device stress

The bench takes the largest voltage between any two terminals of every 1.8 V device of the tank and bank over a transient in band 0 at 1.4 V (largest swing, every switch open) and in band 15 at 0.4 V (every switch closed). Gate to substrate of the top varactor level (its gate reaches vlev3 plus the coupled swing) and gate to drain of a closed switch (vdd against a node that dips a few tens of mV below ground) are the largest.

## Results

Each figure is from one vco bench run at that corner (`signoff sim signoff/lakcap.toml vco --corner CORNER`), on the schematic.

RESULTS_TABLE

The tuning table of every band at 0.4, 0.65, 0.9, 1.15 and 1.4 V is written to vco_tuning.txt in the run folder. The frequencies are counted over ten cycles from 4.2 ns after the kick, and they read a few MHz above the settled value (settle_mhz compares that window with one at 13 ns). The node P capacitance is taken 20 ns after the kick, from a 0.1 V ramp over 4 ns, with whole-cycle baselines before and after the ramp.

The bench's analysis took ANALYSIS at tt. Its CPU time depends on the load of the machine: the same deck ran at about 0.7 s of CPU per ns simulated on an idle machine and about 1.3 s per ns with every core busy.

### Tuning curves over temperature

`make vco-curves` runs every band at the model's five voltages at tt and -40, 27 and 125 C, with the bench's loads, and writes model/vco_curves_tt.txt. It takes about 40 CPU-minutes and measures ten cycles from 6 ns.

CURVES

## Design failures met

### Node P capacitance over the allowance

The first loop's oscillator put 588 fF (tt) to 708 fF (ff) on node P at 0.4 V. Its two lower levels were coupled through only about three times their capacitance and biased from the tank common mode, so node P carried the whole varactor while the tank saw about half of its change. The levels are now coupled through about 18 times their capacitance and biased from a fixed ladder, which brought node P to CNODE_MAX at most.

### Tank peak above the rating

The centre tap on 36 Ohm put the tank peak at 2.24 V at ff, across the drain and bulk of the pair and the open switches. Raising the tap resistor to about 110 Ohm lowered the common mode to 1.18 V (tt), which starved the cascoded tail at ss: the cascode gate at 0.86 V left the mirror at 72 mV across it, in triode, and the tail carried 3.5 mA with a swing of 0.25 V. The cascode was removed, the pair moved to low-threshold devices to lift the tail by about 0.1 V, and the mirror ratio came down from 310 to 220, because the ff peak (common mode plus swing) and the ss tail headroom (common mode minus the pair's gate voltage) pull the tap resistor in opposite directions.

### Off band switches at vdd plus the swing

The open switches' nodes were pulled to vdd, so the tank swing coupled through the bank MIM took them to 2.24 V at ff. They are now pulled to vlev1 (about 0.8 V).

### Drift over temperature

With the fixed ladder alone the centre band fell by 31.6 MHz from -40 to 125 C (tt, 0.9 V, scratch run with the bench loads). Biasing the levels from the tank common mode cut the drift to 5.2 MHz, but moved the ss levels 0.2 V down with the common mode, so the ss band span fell to 63 MHz and the overlap to about 0.1. One group of ten temperature varactors on vlev1 gave 9.35 (tt), 8.4 (ss) and 12.0 MHz (ff) in earlier vco bench runs, too much at ff, where the varactor's lower threshold leaves that group past its steep region. The four groups were chosen from scratch runs of the centre band at the three corners (largest spread 8.7 MHz there).

### Tuning points that found no tenth cycle

The first bench counted 15 cycles from 5 ns in an 8.2 ns transient. Below about 4.65 GHz the 16th crossing fell after the end, and those points came out as nan. The bench now counts ten cycles from 4.2 ns in 6.6 ns.

## Open items

### Kvco at the lock point

KVCO_OPEN

### Band step

The least step is about 35 MHz, below the 50 MHz of the plan. A 50 MHz step needs a band span of at least 67 MHz for a quarter overlap, and the ss span is about 60 MHz with the node P load held under 330 fF.

### Crossings

CROSSINGS
