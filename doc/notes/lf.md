# lf design notes

lf holds the RX and RY ladders, the 8 pF integrating capacitor, the Cp bank and the park divider. RX runs from P to X as a base followed by the bit 2, bit 1 and bit 0 segments, each shorted by a transmission gate when its bit is low, and two always-on gates. RY runs from P to bo with exactly a quarter of every RX piece: one 2.58 k unit for four, one 3.25 k unit for four, and four switch units for one. Its switches therefore scale with RX, and the ratio holds whatever the switch resistance does. Every switch is built from one unit gate, an lvt NMOS and an lvt PMOS of the same size (1.5 um by 0.35 um).

The RY ladder has a switch at each end. The P end closes with ry_en or cp_pre, and the bo end closes with ry_en alone. In the passive gear both are open, so only the P-end switch loads node P. The Cp segments connect to P when their code bit is high, and to bo while cp_pre is high and their bit is low. park connects P to a 10 k and 10 k divider that is powered only while park is high (90 uA).

## Results

All figures are from the schematic, from direct ngspice runs with the nominal resistor and capacitor models and the transistor corner shown. These runs held X and bo at the common mode and stepped P by 10 mV.

| Quantity | tt, 0.4 / 0.9 / 1.4 V | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) |
| --- | --- | --- | --- |
| RX code 2 | 38.3 / 40.8 / 42.2 k | 41.0 / 45.6 / 45.2 k | 37.2 / 38.5 / 40.5 k |
| RX code 7 | 102.6 / 104.3 / 105.3 k | 107.6 / 110.9 / 110.6 k | 101.1 / 102.0 / 103.4 k |
| RX/RY, every code | 3.993 to 4.003 | 3.995 to 4.003 | 3.998 to 4.002 |
| lf capacitance on P, passive (code 2, RY open) | 67 fF at 0.9 V | 72 fF | 63 fF |
| lf capacitance on P, multiplier (code 7, RY closed, bank off) | 153 fF at 0.9 V | 158 fF | 147 fF |

The capacitance figures are the low-frequency capacitance seen at P with X and bo at AC ground, so they include the share of the ladders' own capacitance that P sees. The res corners of signoff move both ladders by about 14 % on top of this, which the pump's V/R reference follows.

## Gear shift

The shift bench starts cold (buffer off, Cp code 0, unselected segments at 0 V), enables cmbuf with cp_pre high for 16 main cycles and then switches to the multiplier column on one edge. It prints the largest excursion of P in the 100 ns after that edge.

| Figure | tt | ss | ff | Run |
| --- | --- | --- | --- | --- |
| step_p05_mv | 34.6 | 30.3 | 41.7 | shift bench |
| step_p09_mv | 21.3 | 20.9 | 22.9 | shift bench |
| step_p13_mv | 22.2 | 22.6 | 23.7 | shift bench |
| step_max_mv | 34.6 | 30.3 | 41.7 | shift bench |

The row shift_step (at most 5 mV) is not met at any corner.

Before the edge, node P also moves away from its preset while the buffer powers up, by -41 to +28 mV over the three presets and corners (value just before the edge against the preset). X moves with it, which points to charge from the buffer's input pair into node X, but the cause has not been isolated.

## Design failures met

Multiplier-gear capacitance on P of 325 fF (direct ngspice, tt). The large RY bit switches sat next to the P end of the ladder. The bits were reordered so that the base and the largest segment are nearest P, and the RX bit switches were cut from six to four units, which brought it to 153 fF.

Shift step of 700 mV at P = 1.3 V (shift bench, tt, first run). cmbuf took longer than the 16-cycle precharge to start, so the segments were still near 0 V at the edge. Fixed in cmbuf.

Shift step of 55 mV at P = 1.3 V (shift bench, one preset, tt). The single RY switch at the P end closed on the edge, and its PMOS, with seven times the gate area of its NMOS, dumped its charge onto P while P still carried only about 0.3 pF. The switch unit was changed to equal NMOS and PMOS sizes, and the P end of RY now closes with cp_pre, 16 cycles ahead of the edge. The step fell to 21 mV at 1.3 V.

## Open items

The remaining step is charge from the gates that switch on the edge. Taking out the RX code change alone lowered the 1.3 V step by about 7 mV, and taking out the RY change by about 9 mV. The next steps are half-size dummy gates on the P side of the Cp and RY switches, and a short kit-cell delay inside lf so that the Cp segments reach P before the RX and RY codes change.

The passive gear's Cp total of 0.4 pF has no fixed part in lf. It relies on node P itself (varactors, pump, wires and the 67 fF above).
