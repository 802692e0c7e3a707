# VCO design notes

All figures here are from the schematic. The vco bench loads the tank with div2, div16 (tap loaded by one kit flip-flop clock pin and 20 fF), outbuf and the trunk (100 Ohm and 250 fF a side), all fed from the bias cell, as the closed loop does.

## Design

The tank is the 1 nH coil with its centre tap fed from vdd through about 110 Ohm, a low-threshold NMOS cross-coupled pair of 96 um, and a plain tail mirror that copies the bias cell's 20 uA 220 times. The tap resistor drops about 0.6 V, so the tank common mode sits near 1.18 V at tt and the peak stays under the 1.95 V rating of the 1.8 V devices at ff. A 3.2 pF MIM on the tail node shorts the second harmonic there.

The control varactors sit at three gate levels. Each level is AC-coupled to the tank through a MIM capacitor of about 18 times its largest varactor capacitance, and its gates are biased through 5 kOhm from a ladder node (vlev1, vlev2, vlev3 near 0.86, 1.12 and 1.38 V at tt). The ladder runs from vdd through res_high_po to a diode-connected NMOS biased near its zero temperature coefficient, so the levels move with the supply but hardly with temperature. Node P sees the whole varactor capacitance while the tank sees it through the coupling capacitor, so a large coupling capacitor keeps the load on node P low for a given Kvco. The varactors are 4 by 0.3 um, which gives a capacitance ratio of about 3.7 at a Q above 5 at 5 GHz.

A second group of varactors (10 of 4.2 by 0.3 um a side) sits between each tank node and vlev1, away from node P. The tank common mode falls by about 0.3 V from -40 to 125 C because the bias current rises, so these varactors lose capacitance as the temperature rises. That cancels most of the fall of the other tank capacitance with temperature.

The bank has four binary bits of MIM pairs switched by NMOS across the tank. The open switch's nodes are pulled to vlev1 through 4 um PMOS, so their swing stays between about 0.3 and 1.6 V.

### Results

Each figure is from one vco bench run at that corner, on the schematic.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| f_low_ghz | 4.644 | 4.447 | |
| f_high_ghz | 5.337 | 5.128 | |
| overlap_min | 0.576 | 0.328 | |
| band step at 0.9 V, smallest to largest (MHz) | 34.7 to 46.0 | 35.6 to 47.1 | |
| band nearest 5.0 GHz at 0.9 V | 7 | 2 | |
| lock voltage (V) | 0.992 | 0.739 | |
| Kvco at the lock point (MHz/V) | 110.2 | 96.8 | |
| node P capacitance at 0.4 / 0.9 / 1.4 V (fF) | 271 / 164 / 93 | 213 / 115 / 75 | |
| drift of the centre band at 0.9 V, -40 / 27 / 125 C (GHz) | 4.9807 / 4.9901 / 4.9870 | 5.0202 / 5.0238 / 5.0154 | |
| drift, largest minus smallest (MHz) | 9.35 | 8.42 | |
| stress_v, largest terminal-pair voltage (V) | 1.851 | 1.776 | |
| swing a side at 0.9 V, centre band (V) | 0.404 | 0.437 | |
| tank peak (V) | 1.575 | 1.410 | |
| tank common mode (V) | 1.182 | 0.977 | |
| supply current of the whole bench (mA) | 8.88 | 7.36 | |
