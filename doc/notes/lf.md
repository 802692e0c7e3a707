# lf design notes

lf holds the RX and RY ladders, the 10 pF integrating capacitor (cap_mim_m3_1, 70.7 um square), the Cp bank and the park divider. RX runs from P to X as a base, then the bit 0, bit 1 and bit 2 segments, each shorted by a transmission gate when its bit is low, and two always-on gates. The bit segments are 4, 8 and 16 units of 5.25 k (21, 42 and 84 k), so RX steps by about 21 k a code and reads about 21 k x (code + 1) at tt. RY runs from P to bo with exactly a quarter of every RX piece: one 4.38 k base unit for four, one 5.25 k unit for four, and four switch units for one. Its switches therefore scale with RX, and the ratio holds whatever the switch resistance does. Every switch is built from one unit gate, an lvt NMOS and an lvt PMOS of the same size (1.5 um by 0.35 um).

The ladder step was chosen so that one code sits on each gear's plan value with a code on either side. The two targets are 3.6 apart, and a uniform 3-bit ladder can place them only at codes 1 and 6 (ratio 3.5) if both are to have neighbours. Code 1 (43 k at tt) is the passive gear and code 6 (147 k) the multiplier gear. Their neighbours are 23 and 64 k for the passive gear (the pump code gives the finer steps there) and 126 and 167 k for the multiplier gear.

The order of the RX segments keeps the passive gear's capacitance off node P. In the passive code only bit 0 conducts, so the shorted bit 1 and bit 2 segments, with their switches, sit beyond 38 k of the 43 k and hang on X. RY keeps its largest segment next to P, so that its wide bit switches sit away from P in the multiplier gear.

The RY ladder has a switch at each end. The bo end closes with ry_en or cp_pre, so during the precharge the ladder already sits at bo. The P end closes only with ry_en. In the passive gear both are open, so only the P-end switch loads node P. The Cp segments connect to P when their code bit is high, and to bo while cp_pre is high and their bit is low. Two small NMOS dummies on P (0.42 um, one a segment), driven in antiphase with the segment switches, take back the charge those switches draw from P as they close at the low end of the window. park connects P, through one switch unit, to a 10 k and 10 k divider that is powered only while park is high (90 uA).

## Gear change inside the cell

The codes arrive on one edge, and lf spreads their effect over about 60 ns so that no switch moves while node P is left floating. Every switch gate that changes at the edge is driven through an RC ramp (50 k and 100 fF, about 5 ns, or 150 k and 100 fF for the RX bits and the precharge switches), so channel charge drains to whichever side is held.

| Time after the edge | Action | What holds P |
| --- | --- | --- |
| 0 | RY bits take the new code | P is untouched, RY hangs on bo |
| about 10 ns | Cp segments start closing onto P | bo, through the precharge switches |
| about 20 ns | RY P end closes, RX bits take the new code | bo, through the segments |
| about 30 ns | The pump takes its new code (its own delay inside cp) | bo, through the segments |
| about 50 ns | Precharge switches open | RY to bo |

The delays are made from a kit inverter, a res_high_po resistor and a MIM capacitor, so they follow the res and cap corners by about 25 % and need no bias. A change of rx code alone, in either gear, goes through the same delays and ramps.

## Results

The ladder and capacitance figures are from direct ngspice runs of the schematic at each signoff corner (with its res and cap corner). For the ladders, X and bo are held at the common mode and P is 10 mV above it. RX is read with RY open, and RY with ry_en high and X left on its capacitor, so that no DC current flows in RX. The capacitance on P is read at 10 MHz with X and bo held, in the passive gear (code 1, RY open) and the multiplier gear (code 6, RY closed), with the bank off.

| Code | tt RX / RY (k) | ss RX / RY (k) | ff RX / RY (k) | RX/RY, every corner at 0.4, 0.9, 1.4 V |
| --- | --- | --- | --- | --- |
| 0 | 22.8 / 5.70 | 30.0 / 7.51 | 17.7 / 4.44 | 3.993 to 4.003 |
| 1 | 43.0 / 10.76 | 53.5 / 13.40 | 35.0 / 8.76 | 3.995 to 4.006 |
| 2 | 63.9 / 15.99 | 78.4 / 19.62 | 52.7 / 13.18 | 3.997 to 4.002 |
| 3 | 84.1 / 21.04 | 102.1 / 25.52 | 70.0 / 17.50 | 3.997 to 4.005 |
| 4 | 105.8 / 26.45 | 128.2 / 32.11 | 88.1 / 22.02 | 3.991 to 4.000 |
| 5 | 126.0 / 31.50 | 151.9 / 38.03 | 105.4 / 26.35 | 3.993 to 4.000 |
| 6 | 146.9 / 36.74 | 176.8 / 44.30 | 123.1 / 30.77 | 3.992 to 4.000 |
| 7 | 167.1 / 41.79 | 200.6 / 50.23 | 140.3 / 35.09 | 3.994 to 4.000 |

The values in the table are at 0.9 V. Over 0.4, 0.9 and 1.4 V the gear codes read as follows, the switch resistance making most of the change.

| Quantity | tt, 0.4 / 0.9 / 1.4 V | ss | ff |
| --- | --- | --- | --- |
| RX code 1 (k) | 40.4 / 43.0 / 44.4 | 48.8 / 53.5 / 53.2 | 33.7 / 35.0 / 37.1 |
| RX code 6 (k) | 144.7 / 146.9 / 148.1 | 172.8 / 176.8 / 176.5 | 122.0 / 123.1 / 124.8 |
| lf capacitance on P, passive gear (fF) | 32.8 / 33.0 / 32.5 | 35.9 / 37.1 / 36.0 | 29.7 / 29.6 / 29.4 |
| lf capacitance on P, multiplier gear, bank off (fF) | 144 / 182 / 157 | 160 / 189 / 169 | 133 / 176 / 149 |

The ss and ff figures include the res corner (about 14 %) and the temperature, which the pump's V/R reference follows. The multiplier figure peaks at mid window, where both devices of the closed RY end switches conduct. It is part of the gear's Cp together with the bank and is carried by the model as cnode_mult_extra.

## Gear shift

The shift bench starts cold (buffer off, Cp code 0, unselected segments at 0 V), enables cmbuf with cp_pre high for 16 main cycles and then switches to the multiplier column on one edge: pump code 3 to 1, RX code 1 to 6, Cp code 0 to 3, RY closed. It prints the largest excursion of P in the 100 ns after that edge against P just before it. Node P carries 0.25 pF for the oscillator. All figures are from the schematic, shift bench, signoff sim at each corner, with the final pump and filter.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| step_p05_mv | 3.30 | 2.85 | 3.97 |
| step_p09_mv | 4.01 | 3.19 | 3.71 |
| step_p13_mv | 3.59 | 3.60 | 3.55 |
| step_max_mv | 4.01 | 3.60 | 3.97 |
| P drift before the edge, 0.5 / 0.9 / 1.3 V preset (mV) | -1.5 / -3.4 / -3.5 | -1.4 / -3.3 / -3.5 | -1.3 / -3.5 / -3.5 |

The row shift_step (at most 5 mV) is met at every corner. The drift row gives P just before the edge against its preset.

## Switch units

Each switch is built from one unit of 1.5/0.35 um lvt devices, and a wider switch is one instance with its units as the multiplier (`units=4` for an RX bit, 16 for an RY bit), which gives the kit's mismatch model the area of all its units. The filter used to carry every unit as an instance of its own, 87 of them. With one instance a group every figure of the shift bench at tt is unchanged to its last digit (3.1688 mV), the bench takes 67 s of CPU against 109 s, and 150 ns of the passive settling run at tt gives the same phase error to 0.01 ps in 8 % less time (direct ngspice on the bench's decks).

## Design failures met

Multiplier-gear capacitance on P of 325 fF (direct ngspice, tt). The large RY bit switches sat next to the P end of the ladder. The bits were reordered so that the base and the largest segment are nearest P, and the RX bit switches were cut from six to four units, which brought it to 153 fF.

Shift step of 700 mV at P = 1.3 V (shift bench, tt, first run). cmbuf took longer than the 16-cycle precharge to start, so the segments were still near 0 V at the edge. Fixed in cmbuf.

Shift step of 55 mV at P = 1.3 V (shift bench, one preset, tt). The single RY switch at the P end closed on the edge, and its PMOS, with seven times the gate area of its NMOS, dumped its charge onto P while P still carried only about 0.3 pF. The switch unit was changed to equal NMOS and PMOS sizes, which brought the step to 21 to 35 mV.

Shift step of 21 to 35 mV (shift bench, tt, ss and ff). Every code moved on the edge, and the 32 RY bit units and 8 RX bit units released their channel charge into ladders that hung on P, which then carried about 0.35 pF and nothing to hold it. Run separately at 0.5 V, the RX and RY bits alone moved P by 210 mV when RY hung on P. The fix is the ordering and the ramps above, so the bits move while RY hangs on bo and every later switch moves while bo holds P.

P drift before the edge of -41 to +28 mV (shift bench, all corners). Two causes were found. The RY P end used to close at the start of cp_pre, when the RY ladder (about 200 fF of switch junctions) was still at its own voltage, which kicked P by +125 mV at the 0.5 V preset. The P end now closes only with ry_en, and the bo end closes with cp_pre, so the ladder is charged from bo. The rest was the buffer's input pair, fixed in cmbuf.

Ramps from a long-channel inverter (L = 8 um) were first used for the gates. Their PMOS pull-up was four times slower than the NMOS pull-down, and the fast edge at their large gates coupled into the ramp node, so the sequence overlapped and P moved by 9 mV at 0.5 V (direct ngspice, one lane, tt). They were replaced by RC ramps, which are symmetric.

RX read about 10 k at code 7 after the first reordering edit (direct ngspice, tt). The RX switch gates had been tied to the ramps in the wrong sense, so every bit was shorted when high. The gate lines were swapped and RX reads 104.3 k again.

The Cp switches couple their gate ramps into P before they conduct, because the NMOS gate charge grows near threshold while the PMOS is still off. With six units this moved P by 5.5 mV at 0.5 V (shift bench, tt). The bank now has one unit for 0.2 pF and two for 0.4 pF, which halves it. The pole of a segment and its switch stays above 400 MHz.

RX of the passive code moved by about 16 % over the window with single always-on switches (37.7, 42.0 and 44.3 k at 0.4, 0.9 and 1.4 V, direct ngspice, tt), because two switch units in series made about 8 k of it. Pairs of units were restored, with RY's end switches at eight units to keep the ratio, which gave 40.4, 43.0 and 44.4 k for about 6 fF more on P in the passive gear.

Shift step of 5.35 mV at ff and 0.9 V (shift bench, ff, the 8 pF filter), from the pump's own code change 1.5 ns after the edge. The pump now delays its code by about 30 ns (see the cp notes). With the new ladder and 10 pF the bench read 4.20, 4.81 and 4.27 mV at tt before that delay and 4.77, 3.40 and 3.06 mV after it (shift bench, tt, schematic, 0.5, 0.9 and 1.3 V presets).

Shift step of 5.08 mV at ff and the 0.5 V preset (shift bench, ff, schematic, after the pump delay). The peak came 19 to 22 ns after the edge, as the Cp switches closed onto P while P still floated (+4.86 mV at 21.5 ns at tt and 0.5 V, +4.61 mV at 19 ns at ff and 0.9 V, direct ngspice, one lane). Three attempts followed, each on the bench's own deck with the cells swapped (direct ngspice, schematic).

| Attempt | tt, 0.5 / 0.9 / 1.3 V (mV) | ff, 0.5 / 0.9 / 1.3 V (mV) |
| --- | --- | --- |
| Half-size NMOS and PMOS dummies on P (0.75 um, one pair a switch unit) | -9.04 at 0.5 V (one lane) | not run |
| NMOS and PMOS dummies of 0.42 um, one pair a segment | 3.22 / 3.41 / 5.29 | 3.95 / 3.45 / 5.96 |
| NMOS dummies of 0.42 um alone, one a segment | 3.22 / 3.36 / 3.44 | 3.95 / 3.05 / 3.54 |

The half-size pairs assumed that half of each switch's channel charge reaches P. Most of it goes to the segment, which bo holds through its precharge switch, so they overcompensated. The PMOS dummy then added a kick of its own at 1.3 V, where the main PMOS draws little from P. The NMOS dummies alone were kept. The figures under Gear shift are from the bench after the pump's dump follower was made faster, which moved the 0.9 V preset at tt from 3.36 to 4.01 mV.

## Open items

The return to the passive gear goes through the same delays. RY then changes its bits while its P end is still closed, so that edge moves P more than the forward shift. It is not measured by any bench.

The multiplier gear puts 133 to 189 fF of lf on node P besides the bank, against 29 to 37 fF in the passive gear. It comes from the closed RY ladder, whose switches the ratio of four makes wide.
