# VCO design notes

All figures here are from the schematic, from the vco bench unless another run is named.

## Design

The tank is the 1 nH coil with its centre tap fed from vdd through 36 Ohm, an NMOS cross-coupled pair of 96 um, and a cascoded tail mirror that copies the 20 uA bias 310 times. The centre-tap resistor drops about 0.2 V, so the tank common mode sits near 1.59 V at tt and the peak stays near 2.05 V with a 0.5 V swing. A 3.2 pF MIM on the tail node shorts the second harmonic there, which gave about 30 % more swing at the same current. The cascode keeps the tail node's start-up step away from the mirror gate line.

The varactors sit at three gate levels. The top level has its gates on the tank itself. The two lower levels are AC-coupled through MIM capacitors of about three times their varactor capacitance, and each gate is biased by a divider from its own tank node to vss, at 0.65 and 0.31 of the tank common mode. Because both ends of the upper resistor carry nearly the same signal, only the lower resistor (12 kOhm) loads the tank. The gate time constants are about 1.8 ns (upper level) and 3.8 ns (lower level), and the frequency moves by less than 1 MHz between 3 and 18 ns after the kick at every corner. The levels track the tank common mode, so the whole tuning curve moves with vdd and the tail current as one. The varactors are 4 by 0.22 um, which loses about 25 % less than 5 by 0.3 um per unit of tuning.

| Figure | tt | ss | ff | Run |
| --- | --- | --- | --- | --- |
| f_low_ghz | 4.557 | 4.355 | 4.767 | vco bench |
| f_high_ghz | 5.645 | 5.458 | 5.810 | vco bench |
| overlap_min | 0.576 | 0.436 | 0.640 | vco bench |
| swing a side at 0.9 V, centre band (V) | 0.484 | 0.425 | 0.558 | vco bench |
| tank peak (V) | 2.05 | 1.89 | 2.24 | vco bench |
| supply current (mA) | 5.99 | 5.69 | 6.16 | vco bench |
| frequency change from 3 to 18 ns after the kick (MHz) | -0.47 | -0.79 | 0.86 | vco bench |
| Kvco spread, centre band (%) | 10.6 (band 8) | 30.0 (band 5) | 17.1 (band 11) | vco bench |
| node P capacitance at 0.4 / 0.9 / 1.4 V (fF) | 588 / 448 / 289 | 477 / 329 / 248 | 708 / 564 / 396 | vco bench |

The ff peak of 2.24 V is slightly above the 2.2 V aimed for.

The swing in band 8 runs from 0.48 V at vctrl 0.4 V to 0.52 V at 1.4 V at tt, and from 0.41 to 0.45 V at ss (scratch start-up runs, 5 to 7 ns after the kick, kit corner library).

## Closed-loop start from an initial condition

The closed-loop testbench presets the tank at vdd and vdd minus 50 mV. That is about 0.2 V above the new common mode, but the start was clean at every corner. In band 8 at vctrl 0.4 and 1.4 V, with the div2 and outbuf loads and 15 fF of wire, the tank peaked at 2.04 to 2.08 V at tt, 1.89 to 1.92 V at ss and 2.18 to 2.22 V at ff, never above its steady peak, and oscillated at full swing by 7 ns (scratch 10 ns runs, kit corner library). A preset around 1.59 V would be gentler still.

## Design failures met

### Pair too weak to start

The first cut used a 24 um cross-coupled pair. It rang down after the kick instead of oscillating. The pair's source sits near 0.9 V, so body effect lifts the threshold and 1.5 mA needed over 1 V of gate drive, which left too little gm against the tank loss. The pair was widened.

### Band switch pull-ups loaded the tank

The open band switches had their nodes pulled to vdd through minimum-length PMOS. Fifteen of them in parallel on each side cut the tank's differential peak impedance from about 300 to 240 Ohm in an AC run of the tank alone at tt. The pull-ups are now 4 um long.

### Swing of 0.23 V

At 3 mA with the centre tap on vdd the tank swung 0.23 V a side. The current could not simply be doubled, because the peak would have passed 2.2 V. With the tap resistor and no tail capacitor the swing reached only 0.45 V at 6.8 mA (scratch run, tt), because the on device of the pair enters triode once the differential swing exceeds its threshold. The tail capacitor brought it to 0.48 V at 6.0 mA (vco bench, tt).

### Varactor gate bias settled in 0.1 us

The gate bias of every varactor level came through 93 kOhm from a supply ladder, and the gate nodes moved as the swing built up, so the frequency drifted by about 20 MHz over the first few hundred ns. A low resistor to a quiet ladder would have loaded the tank, which is why the gates are now fed from their own tank node.

### Slow tail current with a plain mirror

With a plain tail mirror the swing fell by 6 % and the frequency by 5 MHz over 20 ns after start-up (scratch run, tt). The tail node drops as the swing builds, and the step reached the 1200 um mirror gate line through its gate-drain capacitance, which then recovered through the 20 uA diode. The cascode cut the drift to below 1 MHz.

### Band bits without effect at sign-off

The first run of this cell on the sign-off model set gave bands 0 to 15 over only 5.30 to 5.75 GHz, although a run with the kit corner library gave 4.5 to 5.6 GHz. A multiplier m on an instance of a subcircuit of the cell's own is ignored with the sign-off model set, so each band bit added one unit. The bit weights are now a parameter of vco_band that sets m on the kit devices inside.

### Kick from an initial condition diverged at ff

An earlier bench started each run from initial conditions 50 mV either side of 1.8 V. At ff that left 90 mA in the coil at the first step, and the varactor model's cosh overflowed in band 1 at 0.4 V. The bench starts from the true operating point and kicks the tank with a 1 mA, 100 ps current pulse.

## Open items

### Node P capacitance

The node P capacitance is over its allowance at every corner and is higher than in the previous design. It can't be met with two-terminal varactors at this Kvco. Between vctrl and 1.4 V the varactor capacitance seen on vctrl must fall by at least twice the change of one tank side's capacitance, about 0.24 pF per volt at 150 MHz/V and 5.0 GHz, and every varactor adds its minimum capacitance on top. The larger swing makes this worse, because it spreads each level's transition over about 1 V, so more devices sit partly on at any vctrl. The short varactors add about 14 % for their lower loss. The loop filter plan has to take the measured values, or Kvco has to come down.

### Kvco flatness

The ss spread is 30 % against the 15 % aim, a little better than the 33 % of the previous design, and ff is 17 %. The tuning curve moves with the varactor threshold (0.11 V at the process corners) and with the tank common mode, which is 80 mV lower at ss and 90 mV higher at ff. At ss both push the top level's transition down, so in band 5 the last segment (1.2 to 1.4 V) falls to 91 MHz/V against a band mean of 131 MHz/V. At ff the first segment (0.4 to 0.6 V) is low instead, at 118 MHz/V against 141 MHz/V in band 11. A fourth level above the tank common mode would widen the flat region, but its gates would swing above vdd and its bias would need a resistor to vdd that loads the tank.

### Common mode seen by the loads

The tank common mode is now about 1.59 V at tt, 1.51 V at ss and 1.68 V at ff instead of vdd. div2 and outbuf have to be checked at these input levels.
