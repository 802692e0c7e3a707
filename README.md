# lakcap

lakcap is a 5.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V, the transmit clock for 10 Gb/s half-rate serial lanes. It multiplies a 156.25 MHz reference by 32. Its loop filter is a capacitor multiplier: a unity-gain buffer copies the voltage across the series resistor RX onto RY = RX/4, so the 10 pF MIM capacitor acts as 50 pF. A passive gear, with the buffer off and RY open, acquires lock and is kept as a fallback. Every circuit is drawn at transistor level on the SKY130 kit. A synthesisable SystemVerilog control logic starts the loop, searches the oscillator band, acquires lock in the passive gear, shifts to the multiplier gear and watches the reference. A real-number SystemVerilog model carries the unchanged logic for the long runs.

```
 ref ─► pfd ──up/dn──► cp ──► node P (vctrl) ──────────────────────► vco ──► outbuf ──► clk_p/clk_n
         ▲    │               │                                      │
         │  lockdet           RX ladder         RY ladder             ▼
         │    ▼               │                 │  (open in         div2 (CML)
         │  phase_bad     node X ── C (MIM)    cmbuf  passive gear)   │
         │                    │      Cp bank    ▲ unity gain          ▼
         │                    └────────────────┘                    div16 (TSPC) ──► fb
         └──────────────────────────────────────────────────────────────────────────┘
 half(ref) ► clk_ref2 (main logic clock)   half(fb) ► clk_fb2 (watchdog)
```

## Operation

After reset the logic waits 0.5 us for the bias and the oscillator, then searches the 16 oscillator bands with the pump off and node P parked at 0.9 V. Each band is judged by counting div16's third stage (f_vco/16) over 128 cycles of the 78.125 MHz logic clock, where 5.0 GHz counts 512 and one count is 9.8 MHz. The count is weighted over the two halves of its window, which reads a band to a fraction of a count. Four binary steps and a fifth count on the neighbour keep the band whose count is nearer 512. Before the pump starts, div16 is held for two cycles and released on a reference edge, so acquisition begins near zero phase error. The loop then acquires lock in the passive gear, powers the buffer up, precharges the unselected Cp segments on its output for 16 cycles and switches to the multiplier gear on one clock edge. Lock is declared after 32 clean cycles and lost after 4 flagged cycles in 16.

| Gear | Pump | RX | RY | Cp bank | Buffer |
| --- | --- | --- | --- | --- | --- |
| Passive | code 3, 200 uA nominal | code 1, about 43 k | open | off | off |
| Multiplier | code 1, 99 uA at tt | code 6, about 147 k | RX/4, about 37 k | 0.6 pF | on |

A missing reference edge raises ref_miss within one reference period, which gates the pump at once. A stopped reference raises ref_lost in the feedback clock's domain, which also turns the buffer and RY off and clears lock. When the reference returns, div16 is held and released on a reference edge, and the loop relocks in the passive gear with the band held. A loss of lock that follows a missing edge, because the reference came back at another phase, restarts div16 in the same way and is not counted as a loss. The registers are listed in the control logic note, under Registers.

## Results

The table comes from one run of `.ci/run` on a clean clone of commit 8777846 with an empty HOME, at the typical (tt: 1.8 V, 27 C), slow (ss: 1.71 V, 125 C, high resistance and capacitance) and fast (ff: 1.89 V, -40 C, low resistance and capacitance) corners. Block rows are from the schematics on transistors, except the pump and the buffer, which every bench and the closed loop take from their drawn cell, extracted with its wiring capacitance (Drawn pump and buffer, below). Model rows come from the real-number model with the block parameters that the bench measured at that corner. Settling rows come from the settling run, with the pump, filter, buffer, detector, lock detector and bias on transistors around a behavioural oscillator and divider fitted at the corner. Cycle, sign and power rows come from one ten-cycle run a gear with every block on transistors, started in lock. "no figure" means that the bench gave no value for the row at that corner, and a dash that the row is not required there.

| Row | Limit | tt | ss | ff | Run |
| --- | --- | --- | --- | --- | --- |
| VCO lowest frequency, every band (`vco_low`) | at most 4.9 GHz | 4.643 | 4.449 | 4.841 | transistors, bench vco |
| VCO highest frequency, every band (`vco_high`) | at least 5.1 GHz | 5.357 | 5.170 | 5.524 | transistors, bench vco |
| Smallest overlap of adjacent bands (`vco_overlap`) | at least 0.25 band | 0.561 | 0.382 | 0.626 | transistors, bench vco |
| Oscillator load on node P (`vco_cnode`) | at most 330 fF | 272.1 | 230.9 | 299.8 | transistors, bench vco |
| Largest voltage on a 1.8 V device of the tank and bank (`vco_stress`) | at most 1.95 V | 1.831 | 1.779 | 1.909 | transistors, bench vco |
| Drift of the locked band, -40 to 125 C (`vco_drift`) | at most 10 MHz | 19.73, unmet | 19.61, unmet | 5.72 | transistors, bench vco |
| Settled count, 90 ns on less the table's count (`vco_settle`) | -1 to 1 MHz | -0.08 | -0.68 | 1.10, unmet | transistors, bench vco |
| Kvco at the lock point (`vco_kvco`) | 100 to 130 MHz/V | 124.8 | 81.8, unmet | 99.1, unmet | transistors, bench vco |
| Passive bandwidth (`bw_pass`, and `bw_pass_kept_ss` at ss) | 4 to 10 MHz | 8.754 | 5.145 | 6.262 | model, bench model |
| Multiplier bandwidth (`bw_mult`, and `bw_mult_kept_ss` at ss) | 1.5 to 3 MHz | 2.846 | 1.645 | 2.102 | model, bench model |
| Passive peaking (`peak_pass`) | at most 1.5 dB | 0.514 | 0.499 | 0.874 | model, bench model |
| Multiplier peaking (`peak_mult`) | at most 1.5 dB | 0.409 | 0.475 | 0.661 | model, bench model |
| Cold lock through search and shift (`cold_lock`) | at most 15 us | 10.24 | 10.45 | 10.15 | model, bench model |
| Relock after an outage or one or two missing edges, worst of 26 cases (`relock`) | at most 1.5 us | 0.775 | 0.967 | 0.685 | model, bench model |
| Phase hit of the gear shift (`shift_hit`, stretch) | at most 5 ps | 4.14 | 5.78, unmet | 3.38 | model, bench model |
| Passive gear locked (`lock_pass`) | at most 100 ps | 1.78 | 22.77 | 7.35 | settling run, bench loop |
| Multiplier gear locked (`lock_mult`) | at most 100 ps | 5.48 | 17.53 | 0.49 | settling run, bench loop |
| Passive gear settled (`settle_pass`) | 1 | 1 | 1 | 1 | settling run, bench loop |
| Multiplier gear settled (`settle_mult`) | 1 | 1 | 1 | 1 | settling run, bench loop |
| Model against transistors, passive (`agree_pass`) | at most 20 % | 7.59 | 8.47 | 16.17 | settling run and model, bench loop |
| Model against transistors, multiplier (`agree_mult`) | at most 20 % | 6.75 | 5.06 | 1.84 | settling run and model, bench loop |
| VCO cycles per feedback period, passive (`cycles_pass`) | exactly 32 | 32 | 32 | 32 | transistors alone, bench loop |
| Correction of a 50 ps offset, passive (`sign_pass`) | 1 | 1 | 1 | 1 | transistors alone, bench loop |
| VCO cycles per feedback period, multiplier (`cycles_mult`) | exactly 32 | 32 | 32 | 32 | transistors alone, bench loop |
| Correction of a 50 ps offset, multiplier (`sign_mult`) | 1 | 1 | 1 | 1 | transistors alone, bench loop |
| Supply power in lock, larger gear (`power`) | at most 35 mW | 17.89 | - | - | transistors alone, bench loop |
| Static phase error, multiplier gear, worst of 0.4, 0.9 and 1.4 V (`static_phase`) | -60 to 60 ps, mean and 3 sigma | -50.55 to 71.68, unmet (mean and 3 sigma of 20 samples) | - | - | transistors, bench cpbuf |
| The same over 60 samples (`static_phase_60`) | -60 to 60 ps, mean and 3 sigma | -62.15 to 74.30, unmet | - | - | transistors, bench cpbuf |
| Reference spur, passive gear (`spur_pass`) | at most -45 dBc | - | -68.61 | - | transistors and oscillator gain, bench pfdcp |
| Reference spur, multiplier gear (`spur_mult`) | at most -45 dBc | - | -88.24 | - | transistors and oscillator gain, bench pfdcp |
| Node P step at the gear edge (`shift_step`) | at most 5 mV | 2.70 | 3.40 | 3.35 | transistors, bench shift |
| Pump mismatch (`cp_mismatch`) | at most 1 % | 0.0047 | 0.011 | 0.0028 | transistors, bench cp |
| Pump current at code 2 (`cp_current`) | 135 to 165 uA | 148.5 | 147.0 | 149.0 | transistors, bench cp |
| Charge of a 0.5 ns pulse against DC, UP and DN (`cp_pulse_up`, `cp_pulse_dn`) | 90 to 110 % | 98.1, 103.9 | 101.5, 108.3 | 97.4, 102.2 | transistors, bench cp |
| Lock-cycle charge at 0.4, 0.9 and 1.4 V, worst against 0.5 fC or 1.5 fC with one sign (`cp_lock`) | 0 to 100 % | 65.5 | 51.3 | 79.8 | transistors, bench cp |
| Lone 0.5 and 1 ns UP and DN pulses at 0.4, 0.9 and 1.4 V against DC, lowest and highest (`cp_pulse_low`, `cp_pulse_high`) | 90 to 110 % | 96.1, 103.9 | 99.3, 108.3 | 95.7, 102.2 | transistors, bench cp |
| Buffer following error (`cmbuf_follow`) | at most 10 mV | 0.26 | 1.00 | 0.06 | transistors, bench cmbuf |
| Buffer crossover (`cmbuf_gbw`) | at least 40 MHz | 69.1 | 49.3 | 86.7 | transistors, bench cmbuf |
| Buffer phase margin (`cmbuf_margin`) | at least 60 deg | 70.2 | 73.7 | 68.7 | transistors, bench cmbuf |
| Buffer supply current (`cmbuf_current`) | at most 200 uA | 190.3 | 189.9 | 191.0 | transistors, bench cmbuf |
| Division ratio at 6.0 GHz (`div_ratio`) | exactly 32 | 32 | 32 | 32 | transistors, bench div |
| Search tap ratio (`div_tap`) | exactly 16 | 16 | 16 | 16 | transistors, bench div |
| Reference edge to first fb edge after restart, five release phases (`div_restart`) | 500 to 2000 ps | 891 to 1103 | 1191 to 1404 | 715 to 907 | transistors, bench div |
| Detector UP/DN overlap in lock (`pfd_overlap`) | 270 to 530 ps | 392.0 | 492.2 | 307.0 | transistors, bench pfd |
| Detector UP/DN pairs per reference edge, first nine edges (`pfd_pairs`) | exactly 1 | 1 | 1 | 1 | transistors, bench pfd |
| Detector pairs and overlap at ss with -40 C (`pfd_pairs_cold`, `pfd_overlap_cold`) | exactly 1, 270 to 530 ps | - | 1, 510.3 | - | transistors, bench pfd |
| Detector path skew, ref to UP against fb to DN (`pfd_skew`) | sigma at most 6 ps | 2.77 (sigma of 20 samples) | - | - | transistors, bench pfdskew |
| Lock detector false and missed flags (`lockdet_false`, `lockdet_missed`) | 0 | 0, 0 | 0, 0 | 0, 0 | transistors, bench pfd |
| Missing-edge flag raised at a phase offset (`refmiss_false`) | 0 | 0 | 0 | 0 | transistors, bench pfd |
| Flagged cycles off frequency (`lockdet_offfreq`) | at least 4 | 15 | 14 | 15 | transistors, bench lockdet |
| Missing-edge flag, raised off frequency and missed (`refmiss_slip`, `refmiss_missed`) | 0 | 0, 0 | 0, 0 | 0, 0 | transistors, bench lockdet |
| Output buffer swing, 0.8 V peak drive through 50 Ohm (`outbuf_swing`) | at least 400 mV | 611.5 | 571.6 | 597.4 | transistors, bench outbuf |
| Output buffer current (`outbuf_current`) | at most 5.0 mA | 3.82 | 3.37 | 4.06 | transistors, bench outbuf |
| Output buffer input capacitance (`outbuf_cin`) | at most 20 fF | 16.2 | 16.2 | 16.0 | transistors, bench outbuf |
| Bias start-up (`bias_startup`) | 1 | 1 | 1 | 1 | transistors, bench bias |
| Logic bench failures and cases (`logic_failures`, `logic_cases`) | 0, at least 6 | 0, 21 | - | - | model with the RTL, bench logic |
| Outputs unknown after reset (`reset_unknowns`) | 0 | 0 | - | - | RTL in Icarus, bench reset |

The model bench meets its own comparison with the linear loop at every corner, since the model's pump carries the charge of a pulse on a smooth curve through the measured widths and the linear loop takes the pump's gain as that curve's slope at each gear's static pulse width (the model note, Pump gain at a segment edge).

Every point of the oscillator's tuning is counted settled: the level ladders and the tail mirror's gate are held at their operating point through start-up, and the band switches' pull-ups are short lvt devices that settle within a few nanoseconds, where the long PMOS before them took over a microsecond (the oscillator note, How the bench measures). On settled counts the search keeps band 7 at tt, band 3 at ss and band 11 at ff, which lock at 124.8, 81.8 and 99.1 MHz/V. Kvco at the lock point therefore misses 100 to 130 MHz/V at ss and ff, because the varactor's threshold moves by 0.112 V either way at those corners and the level ladder does not follow it, and the drift misses its 10 MHz at tt and ss (19.73 and 19.61 MHz), because the temperature varactors were sized on counts taken before the tank's bias nodes had settled. Kept at 125 C, band 3 at ss reaches only 5.005 GHz at 1.4 V at -40 C, so a large temperature change after lock may need a new search. At ff the settled count lies 1.10 MHz from a count 90 ns on, against 1 MHz. With the passive pump at code 2 the passive bandwidth at ss read 3.721 MHz, so the passive gear runs at code 3 (200 uA), which puts it at 5.1 to 8.8 MHz over the corners (the model note, Passive bandwidth at ss).

The passive settling runs take their feedback edge from the events of a behavioural oscillator, which meet the time grid at breakpoints as the reference's edges do, at a 200 ps step, and the multiplier runs take a B-source edge at a 50 ps step (the loop note, Cutting the settling and ten-cycle runs). On the settled oscillator the multiplier gear at ff settles within its planned run of 1.42 us (the loop note, The multiplier gear at ff on the settled oscillator).

The logic bench passes every case since each count of the band search is weighted over the two halves of its window, which reads the two bands either side of the target to a fraction of a count with no longer search (the logic note, attempts 4 to 6).

The output buffer's swing row is driven from 0.8 V peak sources through 50 Ohm a side. On the oscillator's own swing at the top of the control window (1.4 V, lock band), with the same 100 Ohm and 250 fF a side, the far-end swing falls below 400 mV at tt and ss; no bench of the project drives the buffer from the oscillator yet.

The static phase error misses its 60 ps on the drawn cell under mismatch. The pump's switch gates swing rail to rail, each pair is driven make-before-break, only the selected units switch, and a class-AB follower holds the dump at node P, so one lock cycle puts 0.37 to 1.20 fC into node P at 0.4, 0.9 and 1.4 V at every corner, with one sign (`cp_lock`, extracted layout), against +31.5 and -27.9 fC at the ends of the window before the rebuild. The detector's state flip-flops, its reset path and the lock detector's samplers are the project's own matched transistors, which take the skew of the ref and fb paths from 16.9 to 2.77 ps (sigma). The bench puts the top level's cells around the detector and pump: ref through 50 Ohm and a kit buffer, fb from div16's output inverter, the lock detector on transistors, the bias cell, and the top level's wire loads. Over 60 samples at tt each voltage gives the following (mean and 3 sigma, signoff sim of commit feaff18, bench cpbuf, extracted layout; the CI run of commit 37b4ca4 reads 74.30 and 71.68 ps for the two rows): -38.23 to 52.27 ps at 0.4 V, -52.16 to 66.79 ps at 0.9 V and -55.94 to 58.94 ps at 1.4 V, and the signed worst of the three -62.01 to 74.22 ps (row `static_phase_60`). The specification's row takes the first 20 of the same samples and reads -50.31 to 71.47 ps; three blocks of 20 read 71.47, 73.06 and 78.44 ps. Most of the spread is the steering switches' threshold spread, which sets where a unit's drain sits on either side, the NMOS switches' most at 0.9 and 1.4 V. Wider, longer and low-threshold NMOS switches cut it (47.49 ps over 60 samples at 2 um wide) but each moved `cp_lock` out of its bound at ff or ss, or the charge after a lone pulse up by a fifth or more, so none was kept (the pump and buffer note, Failure: the steering switches' threshold spread). The spur bench finds the static offsets at ss at -11.4 ps in the passive gear and -15.2 ps in the multiplier gear, and gives -68.61 dBc and -88.24 dBc.

The stretch row `shift_hit` reads 4.14, 5.78 and 3.38 ps and misses its 5 ps at ss, where it read 1.01, 1.51 and 0.09 ps on the schematic's pump. The drawn pump's lock-cycle charge has one sign, so each gear, at its own pump current, keeps its own static offset, and the model's shift moves the static error by that difference (bench model). The delay resizes that centre the charge on zero trade `cp_lock` margin at another corner (the pump note, Lock charge on the drawn pump). The pump still misses three targets of the architecture, each on the open list: the dump follower's offset (8.5 to 14.0 mV at 3 sigma against 6 mV, schematic), 3.19 mV between the dump and node P in lock at ss and 0.4 V against 2 mV, and up to 1.97 fC left in the lock cycle after a lone 1 ns pulse. On the drawn cell the pump draws 497, 493 and 505 uA at tt, ss and ff (bench cp, code 2), inside its 0.6 mA, against 613 to 658 uA on the schematic. The noise budget and the logic's OpenROAD flow are not built yet. These rows stand in `signoff/pending` with every row that is missed above and the crossings that fail, so a sign-off run ends in SIGNOFF OPEN at best, and no release can be cut while they stand.

The run of commit 8777846 ended in SIGNOFF OPEN on `signoff/lakcap.toml` and SIGNOFF PASS on `signoff/cpbuf.toml`, with every planted fault caught (three in `signoff/lakcap.toml`, the layout slip in `signoff/cpbuf.toml`), in 33.9 minutes of wall time and 174.5 CPU-minutes on 8 cores, inside the 180 that leave a machine with 2 cores room inside CI's two hours, with 3 % to spare. `.ci/run` prints the CPU-minutes of every bench and corner before its last line. In this run the loop bench took 29.4, 34.8 and 30.8 CPU-minutes at tt, ss and ff and the model bench 0.8, 1.2 and 0.7, because the two benches of a corner share their block runs, which the first to start them measures (the model note, Cost of the block runs). The 20 mismatch samples of the cpbuf bench took 11.2, the pfdcp bench 3.8 and the planted faults' reruns 8.6 in all. The deck benches' rows are ngspice's run times, which count its waits on a loaded machine: the vco bench 4.9 to 5.8 minutes a corner, the pump bench 5.5 to 5.8 and the buffer bench 2.2 to 2.9, where the run of commit 98c0882 took 8.9 to 11.5 and 8.1 to 10.1 for the last two, before their decks stopped solving operating points twice (the pump note, Cost of the bench). The run of commit ac6c407, with the earlier pump and buffer decks and three other ngspice runs on the machine, gave every figure of the table again in 42.5 minutes of wall time and 197.8 CPU-minutes. The machine's speed moves these figures by up to half from day to day (the cpbuf bench's deck without samples took 21.7 to 49.2 CPU seconds on one tree within two hours), so the margin under 180 is thin.

The run of commit b80c006 before that, with the same cell, ended in SIGNOFF FAIL on two rows. `static_phase` read 73.61 ps, because the reduction of the extracted netlist merged each device's fingers with m alone, so the kit's mismatch model drew one finger's spread for the whole device. The reduced netlist now carries the kit's finger count (mult) as well. `spur_pass` and `spur_mult` gave no figure, because at the ripple run's 20 ps step cap fb reached the detector 1.01 ps off the offset asked, against the bench's 1 ps check. The cap is now 10 ps at about the same CPU (the reference spur note). Earlier clean-clone runs, with the pump and buffer simulated from their schematic, took 139.2 CPU-minutes (commit 2a5a22b), 154.6 and 133.7 (commits 387a094 and a6dba34) and 251.7 and 335.5 (commits 0954602 and 451b7ee). The cuts since those two are the passive settling run's event-driven feedback edge, fewer ngspice sessions and shorter records in the block runs, a cheaper operating point in the static search, shorter pump-bench and ripple runs, and the RY fault aimed at the multiplier bandwidth at tt alone (the loop note, Cutting CI under 180 CPU-minutes). The machine's own speed moves the figure as well: the same multiplier settling deck took 26 % less CPU in one run than in another. Device bypass was tried on every run of the loop bench and left out: it moved the passive gear's first cycles at ff by up to 89 ps and stopped the tuning run at ff and a ten-cycle run at tt on cosh errors (the loop note, Cutting the runs again).

## Drawn pump and buffer

The pump and the filter buffer are drawn together as the cell cpbuf, by short Magic scripts in `layout/` that place the kit's devices and write out every wire as a short run between neighbouring terminals (picture below, from the built GDS by `make layout-png`). The pump is three parts joined by its top script: the enable and code logic, the core with the unit sources and sinks, the steering slices and their gate stages, and the amplifiers with the bias and the pump's capacitors. Each unit's gate stages stand beside its own switch pair, and the pulse drivers stand under the pulse pins. The pump's unit sources and sinks stand in common-centroid arrays with dummies at their ends, the amplifiers' input pairs are interleaved A B B A, and the buffer's input pairs, summing-stage sources and feedback mirror are placed A B B A with end dummies, each group in one diffusion and one guard ring (the layout notes give each group's reason). `signoff/cpbuf.toml` judges the cell: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, capacitance-only extraction, and the static phase error on the extracted cell at every corner. `signoff/lakcap.toml` simulates the extracted cell in every bench and in the closed loop.

| Figure | Value | Run |
| --- | --- | --- |
| cpbuf | 342.04 x 106.67 um, `cpbuf.area_um2` 36,483 um², 3,686 fF of wiring | `signoff run signoff/cpbuf.toml`, checks drc, lvs and pex |
| Pump (cp) | 270.08 x 106.54 um, 28,775 um² | bounding box of the built GDS |
| Pump parts: logic, core, amplifiers | 738, 11,535 and 5,403 um² | bounding boxes of the built GDS |
| Buffer (cmbuf) | 68.08 x 58.96 um, 4,014 um² | bounding box of the built GDS |
| Wiring on the pulse inputs up, upb, dn, dnb | 10.30, 11.43, 10.14, 11.21 fF (at most 20) | `python3 -m lakcap.wiring` on the extracted netlist |
| Wiring on node P | 28.69 fF (at most 50) | the same |

The capacitor multiplier makes the 10 pF integrating MIM capacitor of the filter (5,000 um², a 70.7 um square) act as 50 pF in the multiplier gear. A passive filter with the same multiplier-gear response needs 50 pF, or 25,000 um² of MIM at 2 fF/um². `make filter-area` adds up the filter's area in the multiplier gear from its netlist and the built GDS, with each resistor leg at the footprint of the kit generator's 0.69 um array (the filter is not drawn yet) and the buffer at its bounding box:

| Part | Multiplier gear (um²) | Passive filter, same response (um²) |
| --- | --- | --- |
| Integrating MIM | 5,000 | 25,000 |
| Cp segments | 293 | 293 |
| RX ladder | 657 | 657 |
| RY ladder | 164 | - |
| Buffer | 4,014 | - |
| Total | 10,128 | 25,950 |

The filter in the multiplier gear takes 39 % of the passive filter's area, and the buffer draws 190 uA. The first drawing of the buffer, with a guard ring on every device and a channel of tracks beside every row, took 15,042 um² and left the filter at 82 % (the design review, A1).

With the pump's first, table-driven drawing (one track a net through channels and trunks), node P carried 116 fF of wiring and each pulse input about 130 fF, a lone UP pulse delivered no charge, and a cycle's charge hardly moved with the offset (the design review, L15). The redrawn pump holds every pump row on the extracted cell. Its lock-cycle charge first read 212.6, 103.1 and 272.3 % of its bound at tt, ss and ff, because each unit's drain drop ran beside a first-stage output's gate join and picked up about 0.65 fF of it per slice; the drops now cross that region on met4 (the pump note, Lock charge on the drawn pump). The buffer's rows hold on the extracted cell at every corner, and its disabled current is leakage only (the buffer note).

![cpbuf layout](doc/cpbuf_layout.png)

## Using it

You need the tools that this machine carries: ngspice, the SKY130 kit under `$PDK_ROOT`, Icarus Verilog, Yosys with read_slang, Python 3 and `signoff`. signoff is the project's sign-off command. It runs every bench at every corner and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.

| Command | What it does |
| --- | --- |
| `make` | Installs the Python packages of `requirements.txt`, draws and extracts the pump and buffer, runs the block benches, the model and the closed loop at the typical corner side by side, as many at once as `nproc` gives (`make JOBS=N` to change), reports every missed row, and writes the plots in `doc/`. It stops on a bench that crashes or gives no figure |
| `make test` | Runs the project's own tests, draws and extracts the pump and buffer, then `signoff run` on `signoff/lakcap.toml` and `signoff/cpbuf.toml` |
| `make layout` | Draws the pump and buffer in Magic from `layout/`, into `build/layout/cpbuf.gds` |
| `make extracted` | Extracts the drawn cell through signoff and reduces its netlist for simulation, into `build/extracted/` |
| `make layout-png` | Renews `doc/cpbuf_layout.png` from the built GDS |
| `make filter-area` | Prints the filter's area in the multiplier gear against a passive filter of the same response |
| `make crossings` | Runs each block's bench once at the crossings of the supply, temperature and process ranges, outside CI |
| `make vco-curves` | Renews `model/vco_curves_tt.txt`, the tuning curves at -40, 27 and 125 C that the logic bench uses |
| `make model-params` | Renews `model/params_tt.svh`, the typical block parameters that the logic bench uses |

`make` on a clean clone of commit ff8ca53 with an empty HOME took 13.8 minutes of wall time and 38.6 CPU-minutes on 8 cores, with every bench at tt, and ended with its plots. The plots `vco_tuning.png`, `lock_pass.png` and `lock_mult.png` in `doc/` were renewed by `python3 scripts/plots.py` from the CI run of commit 8777846 above, and `doc/cpbuf_layout.png` by `make layout-png` from the layout of commit 9102f83, which is unchanged since. One bench at a time, on commit 70a00b9, it took 46.7 minutes. The closed loop is the longest bench, so it starts first.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `circuits/` | One SPICE subcircuit per block, with the reason for each size beside the device. `cpbuf.spice` holds the drawn pump and buffer, with their devices as drawn, and `pll.spice` is the hierarchy file of the analog top |
| `layout/` | The Magic scripts of the pump's parts (`pump_logic.tcl`, `pump_core.tcl`, `pump_amp.tcl`) and its top (`pump.tcl`), the buffer (`buffer.tcl`) and their top cell (`cpbuf.tcl`), with shared drawing procedures |
| `rtl/` | The control logic, one SystemVerilog module a file, top `lakcap_ctrl` |
| `model/` | The real-number model, one module per analog block around the control logic, and its two generated parameter files |
| `benches/` | ngspice decks of the block benches, `pll.py` (benches model and loop), `cpbuf.py` (static phase error), `pfdcp.py` (reference spur), and the logic and reset benches |
| `lakcap/` | Measurement code: waveform tables, edges, phase error, settling, power, tuning curves, block measurements, the static phase search, the spur arithmetic, the extracted netlist's reduction, the model's driver and the gear codes |
| `tests/` | pytest tests, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations of the IP (`lakcap.toml`) and of the drawn pump and buffer (`cpbuf.toml`), the specification's locked limits and the list of open items |
| `doc/` | The design review, one note per block on what failed and how it was fixed, and the plots |
