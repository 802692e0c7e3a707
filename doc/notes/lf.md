# lf design notes

lf holds the RX and RY ladders, the 8 pF integrating capacitor, the Cp bank and the park divider. RX runs from P to X as a base followed by the bit 2, bit 1 and bit 0 segments, each shorted by a transmission gate when its bit is low, and two always-on gates. RY runs from P to bo with exactly a quarter of every RX piece: one 2.58 k unit for four, one 3.25 k unit for four, and four switch units for one. Its switches therefore scale with RX, and the ratio holds whatever the switch resistance does. Every switch is built from one unit gate, an lvt NMOS and an lvt PMOS of the same size (1.5 um by 0.35 um).

The RY ladder has a switch at each end. The bo end closes with ry_en or cp_pre, so during the precharge the ladder already sits at bo. The P end closes only with ry_en. In the passive gear both are open, so only the P-end switch loads node P. The Cp segments connect to P when their code bit is high, and to bo while cp_pre is high and their bit is low. park connects P to a 10 k and 10 k divider that is powered only while park is high (90 uA).

## Gear change inside the cell

The codes arrive on one edge, and lf spreads their effect over about 60 ns so that no switch moves while node P is left floating. Every switch gate that changes at the edge is driven through an RC ramp (50 k and 100 fF, about 5 ns, or 150 k and 100 fF for the RX bits and the precharge switches), so channel charge drains to whichever side is held.

| Time after the edge | Action | What holds P |
| --- | --- | --- |
| 0 | RY bits take the new code | P is untouched, RY hangs on bo |
| about 10 ns | Cp segments start closing onto P | bo, through the precharge switches |
| about 20 ns | RY P end closes, RX bits take the new code | bo, through the segments |
| about 50 ns | Precharge switches open | RY to bo |

The delays are made from a kit inverter, a res_high_po resistor and a MIM capacitor, so they follow the res and cap corners by about 25 % and need no bias. A change of rx code alone, in either gear, goes through the same delays and ramps.

## Results

The ladder values are from direct ngspice runs of the schematic with X and bo at the common mode and P stepped by 10 mV. The first pass measured every corner and voltage, and only the tt point at 0.9 V was repeated after the control changes (RX code 2 40.8 k, RX code 7 104.3 k, RY code 7 26.09 k, the same to four digits).

| Quantity | tt, 0.4 / 0.9 / 1.4 V | ss (1.71 V, 125 C) | ff (1.89 V, -40 C) |
| --- | --- | --- | --- |
| RX code 2 | 38.3 / 40.8 / 42.2 k | 41.0 / 45.6 / 45.2 k | 37.2 / 38.5 / 40.5 k |
| RX code 7 | 102.6 / 104.3 / 105.3 k | 107.6 / 110.9 / 110.6 k | 101.1 / 102.0 / 103.4 k |
| RX/RY, every code | 3.993 to 4.003 | 3.995 to 4.003 | 3.998 to 4.002 |
| lf capacitance on P, passive (code 2, RY open) | 67 fF at 0.9 V | 72 fF | 63 fF |
| lf capacitance on P, multiplier (code 7, RY closed, bank off) | 153 fF at 0.9 V | 158 fF | 147 fF |

The capacitance figures are from the first pass and were not re-run. The Cp switches on P went from six units to three since then, so the passive figure can only have dropped, by a few fF. The res corners of signoff move both ladders by about 14 % on top of this, which the pump's V/R reference follows.

## Gear shift

The shift bench starts cold (buffer off, Cp code 0, unselected segments at 0 V), enables cmbuf with cp_pre high for 16 main cycles and then switches to the multiplier column on one edge. It prints the largest excursion of P in the 100 ns after that edge against P just before it. All figures are from the schematic, shift bench, signoff sim at each corner.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| step_p05_mv | 4.05 | 3.63 | 4.21 |
| step_p09_mv | 4.48 | 3.86 | 5.35 |
| step_p13_mv | 3.98 | 3.59 | 4.71 |
| step_max_mv | 4.48 | 3.86 | 5.35 |
| P drift before the edge, 0.5 / 0.9 / 1.3 V preset | -2.0 / -4.4 / -4.6 | -1.9 / -4.2 / -4.5 | -1.7 / -4.5 / -4.5 |

The row shift_step (at most 5 mV) is met at tt and ss. At ff it is missed by 0.35 mV at the 0.9 V preset, and that peak comes 1.5 ns after the edge from the pump (see the open items). The drift row gives P just before the edge against its preset, in mV.

## Design failures met

Multiplier-gear capacitance on P of 325 fF (direct ngspice, tt). The large RY bit switches sat next to the P end of the ladder. The bits were reordered so that the base and the largest segment are nearest P, and the RX bit switches were cut from six to four units, which brought it to 153 fF.

Shift step of 700 mV at P = 1.3 V (shift bench, tt, first run). cmbuf took longer than the 16-cycle precharge to start, so the segments were still near 0 V at the edge. Fixed in cmbuf.

Shift step of 55 mV at P = 1.3 V (shift bench, one preset, tt). The single RY switch at the P end closed on the edge, and its PMOS, with seven times the gate area of its NMOS, dumped its charge onto P while P still carried only about 0.3 pF. The switch unit was changed to equal NMOS and PMOS sizes, which brought the step to 21 to 35 mV.

Shift step of 21 to 35 mV (shift bench, tt, ss and ff). Every code moved on the edge, and the 32 RY bit units and 8 RX bit units released their channel charge into ladders that hung on P, which then carried about 0.35 pF and nothing to hold it. Run separately at 0.5 V, the RX and RY bits alone moved P by 210 mV when RY hung on P. The fix is the ordering and the ramps above, so the bits move while RY hangs on bo and every later switch moves while bo holds P.

P drift before the edge of -41 to +28 mV (shift bench, all corners). Two causes were found. The RY P end used to close at the start of cp_pre, when the RY ladder (about 200 fF of switch junctions) was still at its own voltage, which kicked P by +125 mV at the 0.5 V preset. The P end now closes only with ry_en, and the bo end closes with cp_pre, so the ladder is charged from bo. The rest was the buffer's input pair, fixed in cmbuf.

Ramps from a long-channel inverter (L = 8 um) were first used for the gates. Their PMOS pull-up was four times slower than the NMOS pull-down, and the fast edge at their large gates coupled into the ramp node, so the sequence overlapped and P moved by 9 mV at 0.5 V (direct ngspice, one lane, tt). They were replaced by RC ramps, which are symmetric.

RX read about 10 k at code 7 after the first reordering edit (direct ngspice, tt). The RX switch gates had been tied to the ramps in the wrong sense, so every bit was shorted when high. The gate lines were swapped and RX reads 104.3 k again.

The Cp switches couple their gate ramps into P before they conduct, because the NMOS gate charge grows near threshold while the PMOS is still off. With six units this moved P by 5.5 mV at 0.5 V (shift bench, tt). The bank now has one unit for 0.2 pF and two for 0.4 pF, which halves it. The pole of a segment and its switch stays above 400 MHz.

## Open items

The pump moves P when its code changes on the edge. With the pump code held, the step at 0.9 V and ff drops from 5.35 to 3.70 mV, and the 5.3 mV peak 1.5 ns after the edge comes from the pump alone (direct ngspice, one lane, ff). At that instant P carries only about 0.35 pF, because the Cp segments are not on it yet.

The return to the passive gear goes through the same delays. RY then changes its bits while its P end is still closed, so that edge moves P more than the forward shift. It is not measured by any bench.

The passive gear's Cp total of 0.4 pF has no fixed part in lf. It relies on node P itself (varactors, pump, wires and the 67 fF above).
