# Pump and buffer (cpbuf)

## Pump (cell cp)

The pump is drawn by hand as three parts that layout/pump.tcl places west to east and joins: cp_logic (enable, code delays and group selects), cp_core (sources, sinks, steering switches and their gate stages) and cp_amp (bias, replica amplifier, dump follower and the pump's capacitors). The layout note gives the joins and the pins, and the pump core, pump amplifier and pump logic layout notes give each part's floorplan, matching and figures.

The pump as first drawn (below) stood in rows placed from a device table and wired one track a net through channels and a spine of trunks. That wiring put 116 fF on node P and about 130 fF on each pulse input, and with the rebuilt switching 7.7 pF in the cell, and on the extracted cell a cycle's charge hardly moved with the offset. The redrawn cell carries 10.1 to 11.4 fF on each pulse input and 28.7 fF on node P (`python3 -m lakcap.wiring` on build/extracted/cpbuf.spice).

### Failures of the first drawing

Overlapping devices. The first build placed the 10/1 source units at half their pitch, and Magic extracted merged devices of l=0.62. Tcl's `expr` divided the integer length 1 by 2 as an integer. Every half length is now divided by 2.0.

vdd shorted to vss. The capacitors were first drawn in their own rows, and a row's depth came from its last capacitor, so the 22.4 um capacitor (bottom plate vss) overlapped xclp (bottom plate vdd). The depth was taken from the deepest capacitor, and the capacitors were later moved into one stack over the rows.

Floating wells. LVS found the bodies of 24 pfet_01v8 and 16 pfet_01v8_lvt devices (after parallel merging) off vdd. A 0.14 um gap was left between the end of each tap strip's met1 and its wire to the vdd trunk. The wire now overlaps the strip by 1 um.

li.5 at the tap strips (both decks). The li1 strip ended flush with the last contact. It now extends 0.08 um past the contacts at each end.

MIM terminal spacing (capm.2b_a in KLayout, capm.11 in Magic), met3 area and via3 enclosure. The via stacks of the capacitor terminals sat 0.74 um from the bottom plates, with a 0.33 um met3 pad. The stacks were moved 1.8 um clear of the plates (the rule is 1.2 um in KLayout and 1.34 um in Magic) on a 0.5 um met3 pad, and are now at the spine.

Pulses coupled onto node P. The first extraction put 10 fF between vctrl and each of upb and dnb, from tracks that sort next to vctrl in their band and from the vctrl trunk beside dnb, and 21 to 32 fF between each pair of complementary nets. vctrl's trunk was moved beside the quiet iref, every band got an empty track on each side of vctrl, and the band order now puts complementary nets two tracks apart. Shield tracks of vss and vdd around vctrl were tried first and dropped, because they put 73 fF from vctrl to vss and 42 fF to vdd, against 23 and 18 fF before. The empty tracks raised the wiring on vctrl from 135 to 156 fF, and moving the rows flush with the spine and the resistor beside the switch rows then took it to 116 fF.

Area. The first complete cell was 160 by 288 um, with the capacitors in their own rows and one spine column a trunk. Stacking the capacitors over the rows gave 137 by 220 um, shared spine columns 122 by 220 um, and one NMOS row for the switches and the amplifier with a 0.46 um track pitch 124 by 199 um. The spacing around vctrl and between complementary nets brought it to 126 by 202 um. The routing channels and the spine still take most of the area.

## Static phase error

The static phase error is the offset of fb against ref at which a reference cycle puts no net charge into node P, so it is the phase that the loop settles to before any trim. A positive figure means fb late. The cpbuf bench (benches/cpbuf.py, the search in lakcap/static.py) measures it in the multiplier gear at vctrl of 0.4, 0.9 and 1.4 V and prints `static_phase_04_ps`, `static_phase_09_ps`, `static_phase_14_ps` and `static_phase_ps`, the one of largest magnitude with its sign.

### The testbench

The detector, pump and buffer see the cells that the top level puts around them (`surroundings` in lakcap/static.py):

| Net | Driver | Loads besides the detector |
| --- | --- | --- |
| ref | PWL source with 60 ps edges, 50 Ohm, kit buffer sky130_fd_sc_hd__buf_2 | 20 fF of wire, the clock pins of a half cell and of div16's release flip-flop |
| fb | PWL source with 60 ps edges into div16's output inverter, sky130_fd_sc_hd__inv_2 | 25 fF of wire (20 fF at the top level, 5 fF inside div16), the lock detector, the clock pin of the other half cell |
| UP, DN | the detector | the lock detector on transistors, the pump, 10 fF of wire each |
| UPB, DNB | the detector | the pump, 10 fF of wire each |
| iref_cp, ibias_buf | the bias cell, enabled | the pump and the buffer; the bias cell's other four outputs sink into diode-connected NMOS as the other blocks' mirrors |

The three flip-flops on ref and fb stand as their clock pins, 1.78 and 1.79 fF from the kit's Liberty at tt: drawn whole they cost about a quarter more time, and their mismatch moves no edge that the detector sees. One cpbuf instance takes the multiplier gear's pump code from lakcap/gears.py with cp_en and buf_en high. The lf cell has the multiplier gear's RX and Cp codes, ry_en high, and cp_pre and park low. Where the netlist under test holds only cpbuf (the drawn cell's own configuration), the bench includes the other cells' schematics itself.

Node P and node X are both held at vctrl by bench sources. No current flows in RX in lock, so X sits at the mean of P, and the buffer drives RY from X plus its own offset. The current of P's source is integrated in the run on a 0.1 pF capacitor with a 100 MOhm leak that is added back, because the held node's capacitance rings from step to step under trap and a plain sum of the sampled current moved a cycle's charge by several fC. A cycle's charge is taken between the ends of the falling reference edges before and after it.

Each vctrl gets one transient of four cycles:

| Cycle | fb against ref | Use |
| --- | --- | --- |
| 1 | 0 | Warm-up |
| 2 | 100 ps late | Probe |
| 3 | 100 ps early | Probe |
| 4 | The zero of the line through the two probes | Refinement, placed by ngspice while the run is paused |

When both probes have the same sign, the refinement is placed from the nearer probe with the pump's nominal current as the slope and twice that distance out, up to 800 ps. The figure is the zero between the two adjacent points that bracket it. The bench fails when any edge, pulse or measure is missing, when the charge does not rise with the offset, or when no two points bracket zero.

You can call the same search for either gear with `static_offsets(sim, gear, volts)`, which returns the offset in seconds at each voltage. The passive gear has ry_en and buf_en low.

### Checks of the method

The checks below are direct ngspice runs of the search at tt on the schematic. At tt they agree with the signoff runs within 0.1 ps, but signoff's simulator settings draw different mismatch samples, so no scratch sample is compared with a signoff sample.

| Check | Result |
| --- | --- |
| 200 ps largest step, chgtol=1e-15 and trtol=3, against a 5 ps step with default tolerances, 0.9 V | 15.86 against 14.73 ps |
| The same with trtol=1 | 14.82 ps, at a third more time points |
| trtol=3 against trtol=1 on the whole bench | -298.1, 14.3 and 440.4 ps against -300.0, 15.0 and 440.4 ps |
| ngspice's default tolerances with a 20 ps step, 0.9 V | 2.4 ps above a 5 ps step |
| Lock charge over 60 cycles in lock, 0.9 V | -2.21 fC in the first cycle, -1.51 in the second, then -1.564 fC within 0.01 fC |
| Charge of the lock cycle after a 100 ps late cycle, 0.9 V | 0.38 fC more than before it, recovered in one cycle |
| The same after a 100 ps early cycle | 0.02 fC less |
| Current into P between pulses, 0.4, 0.9 and 1.4 V | -12, -13 and -16 nA, 1 ps or less of static error |
| The same in the passive gear (RY open) | 9, -6 and -12 nA, so the buffer's offset through RY is 4 to 22 nA |

The first cycle after the operating point carried 12 fC more than the second at 0.4 V, which is why the probes start after a warm-up. The charge against the offset is close to linear at 0.9 V (0.103 fC/ps with fb late and 0.099 fC/ps with fb early), so the refinement lands within a few ps of the zero and the interpolation across the bend at zero offset moves the figure by well under 0.5 ps.

### The operating point

Each voltage's operating point is found by source stepping, which at tt takes about 5,300 fewer Newton iterations over a sample's three points than gmin stepping, about 40 % of the run. The plain Newton attempt never converges on this deck and is skipped (noopiter). The run then judges each point, and finds it again by gmin stepping in the same run, when it puts more than 10 uA into P, when its two probes' charges differ by less than half or more than 1.5 times twice the sweep times the pump current, or when they sum to more than twice that (a zero over 200 ps away). Source stepping once settled a mismatch sample at 1.4 V with 1.1 mA flowing out of P.

At about one point in 60 source stepping fails, and ngspice then takes the point from a transient run. Its default 10 us took over 6 CPU-minutes at such a point, so the bench bounds it to 100 ns. A 100 ns transient left sample 1 at 0.9 V in a state whose probes passed the checks above, with its zero at 74.18 ps against 15.20 and 14.12 ps at 0.4 and 1.4 V. A run whose log shows a transient operating point is therefore repeated with gmin stepping first at every voltage, falling back to source stepping, and a repeat that needs one again fails. The bench writes each point's current into P, its probes' swing and sum, and whether it fell back.

The detector's reset is held through the operating point together with its outputs, so both flip-flops start cleared. With only the outputs held, gmin stepping left one flip-flop set at 7 of the 40 points at 0.9 and 1.4 V of the 20 samples at tt, its output held at 0 V by the .ic, and its pulse at the start of the run moved the 1.4 V figure of samples 9, 13 and 15 by 73.8, 46.5 and 67.9 ps, which made samples 9 and 15 the lowest of the 20. The supply node hp of the UP switch drivers (cp_drvp), which only the subthreshold current of xmh holds, and the filter's park divider, which floats while the park switches are off, settle about 50 mV and 0.25 V apart under the two solvers. With the reset held, source stepping moves the 20 samples by at most 0.38, 0.95 and 2.05 ps at 0.4, 0.9 and 1.4 V against gmin stepping (the loop note, Cutting the cpbuf and pfdcp benches). A pump and detector in which every node has one DC level would make the figures independent of the solver.

### Results

All figures are from the cpbuf bench under signoff sim on the schematic (pump and buffer, pfd and lf), in the multiplier gear. The table of corners was taken before the detector's reset was held through the operating point and was not run again.

| Corner | 0.4 V | 0.9 V | 1.4 V | static_phase_ps | CPU |
| --- | --- | --- | --- | --- | --- |
| tt | -298.1 ps | 14.3 ps | 440.4 ps | 440.4 ps | 48.5 s |
| ss | -554.5 ps | 13.1 ps | beyond 800 ps | none, the bench fails | 46.9 s |
| ff | -207.1 ps | 2.7 ps | 111.0 ps | -207.1 ps | 60.7 s |

At ss and 1.4 V the charge is still -20.2 fC with fb 800 ps late, against -64.9 fC at 100 ps late, so the zero lies near 1.1 ns and the bench fails there by design.

The 20 mismatch samples at tt (signoff sim with 20 samples) give the following, with the standard deviation of the samples.

| Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
| --- | --- | --- | --- | --- |
| static_phase_04_ps | -291.0 ps | 26.4 ps | -370.0 ps | -211.9 ps |
| static_phase_09_ps | 17.6 ps | 21.1 ps | -45.8 ps | 80.9 ps |
| static_phase_14_ps | 446.7 ps | 38.8 ps | 330.3 ps | 563.2 ps |
| static_phase_ps | 446.7 ps | 38.8 ps | 330.3 ps | 563.2 ps |

The row static_phase reads 563.2 ps against 60 ps, so it is missed. The worst voltage is 1.4 V in every sample. Before the detector's reset was held, sample 15 read 325.1 ps at 1.4 V, so its worst voltage was 0.4 V, and the row read 934.6 ps with a sigma of 176 ps (signoff sim, and the clean-clone CI run of commit 0954602). Even at 0.9 V alone the spread misses the row.

Most of the spread at 0.9 V comes from the detector. Across the 20 samples the figure at 0.9 V follows the difference between the detector's DN delay (fb to DN) and UP delay (ref to UP), read on the warm-up cycle, with a correlation of -0.79, and that difference has a sigma of 16.9 ps. The current into P between pulses, which holds the buffer's offset through RY, spreads by the equivalent of 2.8 ps (sigma) and correlates at 0.15. The rest is the pump's own mismatch. A detector whose two paths match to a few ps is needed before any pump meets the row under mismatch.

### Cause: the pump's lock charge at the ends of the window

The pump alone, driven as in its own testbench with UP and DN together for 0.4 ns a cycle at code 1, puts the following charge into P each cycle (scratch runs, tt, schematic).

| vctrl (V) | 0.4 | 0.65 | 0.9 | 1.15 | 1.4 |
| --- | --- | --- | --- | --- | --- |
| UP and DN for 0.4 ns (fC) | 31.5 | 3.1 | -1.9 | -5.9 | -27.9 |
| UP and DN for 1.2 ns (fC) | 34.4 | 5.5 | -0.8 | -6.6 | -45.1 |
| DN alone for 0.4 ns (fC) | -10.7 | -37.1 | -39.5 | -40.3 | -41.0 |
| UP alone for 0.4 ns (fC) | 42.3 | 40.4 | 37.7 | 34.5 | 13.2 |

A DN pulse at 0.4 V delivers about a quarter of the charge that it delivers at 0.9 V, and an UP pulse at 1.4 V about a third, while the DC currents still match within 0.03 % (the pump's own testbench). At 0.4 V the loss hardly depends on the pulse width, so it is charge lost at the switch edges and not a current error. The steering switches run saturated with their gates at the cascode levels, which holds a sink unit's drain at 0.31 V and a source unit's drain at 1.55 V. At 0.4 V the NMOS switch then has under 0.1 V across it. Its gate edge (0.2 to 1.3 V) lifts the unit drain to 0.43 V through the gate capacitance, above vctrl, so the first 100 ps of a DN pulse push current into P and the sink current then builds up over several hundred ps. The UP side at 1.4 V is the mirror case. The buffer's offset through RY and the detector's overlap are small beside this: the current between pulses is 1 ps or less, and at 0.4 V tripling the width of the pulses moved the charge by 3 fC against 31 fC.

### Attempts

The attempts were made on a scratch copy of the pump, each measured with the cpbuf bench's search in a direct ngspice run at tt on the schematic, with trtol=1 (the first row is within 2 ps of the bench's own figures). The cell itself is unchanged.

| Attempt | Change | 0.4 V | 0.9 V | 1.4 V |
| --- | --- | --- | --- | --- |
| As drawn | | -300.0 ps | 15.0 ps | 439.7 ps |
| 1 | NMOS switch level diode (xmln) 4 to 8 um wide, PMOS switch level diode (xmlp) 30 to 120 um, which gives the unit drains about 0.1 V more room towards vctrl | -104.2 ps | 26.3 ps | 118.4 ps |
| 2 | Attempt 1 with slower switch turn-on, cp_drvn's PMOS 4 to 1 um and cp_drvp's NMOS 6 to 1.5 um | -266.4 ps | -160.2 ps | -97.3 ps |
| 3 | Attempt 2 with cp_drvn's PMOS at 1.6 um | -159.0 ps | -51.3 ps | 5.8 ps |

Attempt 1 cut the spread from 740 to 220 ps, but the pump's gain fell from about 0.10 to 0.075 fC/ps, because the sinks lose saturation with the lower switch level. Doubling every source and sink width to win that back (a pump-only run) raised the charge at 0.4 V again, from 6.4 to 10.7 fC, through the larger drain capacitance. The slower turn-on in attempts 2 and 3 flattened the charge against vctrl further (a spread of 165 ps in attempt 3) but shifted it by an amount that depends on the balance of the two drivers. None of the three meets 60 ps at all three voltages, and the best worst case is -159.0 ps (attempt 3). The row needs a pump whose switches keep saturation across the whole window, for example switch levels that track vctrl, with the edges of the two drivers balanced again afterwards.

### Rebuilt switching

The pump's switching was then rebuilt as the architecture's cp row describes: switch gates rail to rail, make-before-break pairs, only the selected units switching, and one dump held at vctrl by a class-AB follower (the pump note). The cpbuf bench without samples now reads -4.12, -0.74 and 0.26 ps at 0.4, 0.9 and 1.4 V (signoff sim, bench cpbuf, tt, `--samples 0`, schematic, commit 232b55a, 20 s of CPU), against -298.1, 14.3 and 440.4 ps with the saturated switches. The 20-sample run of the row static_phase has not been made through signoff on the rebuilt pump yet. A scratch run of the bench's command on the same cells with the kit's mismatch switched on (seeds 1 to 20, tt, commit 232b55a) gives the following. Its samples are not signoff's, so it only estimates the row.

| Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
| --- | --- | --- | --- | --- |
| static_phase_04_ps | -5.65 ps | 15.83 ps | -53.14 ps | 41.85 ps |
| static_phase_09_ps | -3.01 ps | 14.99 ps | -47.98 ps | 41.97 ps |
| static_phase_14_ps | 0.88 ps | 16.22 ps | -47.77 ps | 49.54 ps |
| static_phase_ps | -1.97 ps | 19.84 ps | -61.49 ps | 57.56 ps |

The worst voltage now changes from sample to sample, and its sign with it, which widens the spread of static_phase_ps beyond that of each voltage. The row would read about 61.5 ps against 60 ps. The spread at each voltage is close to the detector's 17 ps (Static phase error, Results above), so the detector's matching is what is left.

### With the matched detector

The detector was then rebuilt on its own matched cells, whose ref and fb paths differ by 3.1 ps (sigma) under mismatch (the detector note). With both cells, the 20 samples of the row static_phase give the following (signoff sim, bench cpbuf, tt, 20 samples, schematic, merge commit 85c91f5, 428 CPU seconds in all).

| Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
| --- | --- | --- | --- | --- |
| static_phase_04_ps | -8.60 ps | 11.99 ps | -44.58 ps | 27.37 ps |
| static_phase_09_ps | -3.43 ps | 13.12 ps | -42.78 ps | 35.91 ps |
| static_phase_14_ps | -0.11 ps | 13.12 ps | -39.47 ps | 39.25 ps |
| static_phase_ps | -5.88 ps | 16.44 ps | -55.20 ps | 43.44 ps |

The row static_phase reads -55.20 ps against 60 ps, so it is met, with 4.8 ps to spare. The worst voltage still moves from sample to sample (0.4 V in 10 samples, 0.9 V in 5 and 1.4 V in 5), which widens the spread of static_phase_ps beyond that of any one voltage. Each voltage's spread, about 13 ps (sigma), is still twice what the budget's terms add up to in quadrature (about 6 ps), and it was not broken down further.

### On the drawn cell

The row static_phase_drawn of signoff/cpbuf.toml runs the same search, without mismatch, on the extracted cpbuf at every corner. With the hand-drawn pump and the compact buffer it reads as follows (clean-clone CI run of commit 1c3353b, signoff/cpbuf.toml, bench cpbuf, extracted layout of the pump core with its drain drops on met4).

| Corner | 0.4 V | 0.9 V | 1.4 V | static_phase_ps |
| --- | --- | --- | --- | --- |
| tt | 4.55 ps | 4.61 ps | -0.96 ps | 4.61 ps |
| ss | -10.57 ps | -6.59 ps | -15.24 ps | -15.24 ps |
| ff | 9.64 ps | 8.87 ps | 4.95 ps | 9.64 ps |

Before the drain drops were moved, the same cell read -6.31, -18.74 and -4.09 ps at tt, ss and ff, while its lock-cycle charge missed cp_lock (the pump note, Lock charge on the drawn pump). The table-drawn pump before it gave no figure, because a cycle's charge hardly moved with the offset (-0.054 fC with fb 100 ps late and -0.021 fC 100 ps early at tt).

### Under mismatch

The row static_phase of the specification takes 20 samples; the row static_phase_60 (signoff/lakcap.toml) takes 60, and both read static_phase_ps, the worst of the three voltages with its sign. With the top level's cells around the detector and pump, the 60 samples give the following (signoff sim, bench cpbuf, tt, 60 samples, extracted layout, commit feaff18).

| Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
| --- | --- | --- | --- | --- |
| static_phase_04_ps | 7.02 ps | 15.08 ps | -38.23 ps | 52.27 ps |
| static_phase_09_ps | 7.31 ps | 19.82 ps | -52.16 ps | 66.79 ps |
| static_phase_14_ps | 1.50 ps | 19.15 ps | -55.94 ps | 58.94 ps |
| static_phase_ps | 6.10 ps | 22.70 ps | -62.01 ps | 74.22 ps |

Both rows are missed and stand open: static_phase_60 reads 74.22 ps, and static_phase, on the first 20 of the same samples, 71.47 ps. The worst voltage is 1.4 V in 24 samples, 0.9 V in 22 and 0.4 V in 14. Three blocks of 20 samples give 71.47, 73.06 and 78.44 ps. Five of the 60 runs were repeated with gmin stepping (The operating point, above).

The same bench with the earlier surroundings (kit buffers on ref and fb, the lock detector's input pins, ideal 20 uA references) read 63.90 ps over 60 samples (signoff sim, bench cpbuf, tt, 60 samples, extracted layout, commit ac8d431), with a sigma of 13.3, 16.8 and 17.7 ps at 0.4, 0.9 and 1.4 V. The cells added draw mismatch of their own and, since ngspice draws each device's mismatch in netlist order, give every later device a new draw, so the two sets of 60 are different draws as well as different decks. The 20 samples that had passed at 50.29 ps, with sigmas near 10.4 ps, were drawn before two devices were added to the detector, and those 20 draws lay low: three blocks of 20 of the earlier deck's 60 samples gave 64.18, 58.85 and 55.90 ps.

### Failure: the steering switches' threshold spread

What failed. Over 60 samples the row misses 60 ps (above).

Cause. Scratch runs of the earlier deck with the kit's mismatch switched on in one group of devices at a time (seeds 1 to 16, tt, extracted layout) gave a sigma at 0.4, 0.9 and 1.4 V of 8.5, 7.1 and 2.4 ps from the eight PMOS steering switches, 5.3, 12.7 and 14.6 ps from the eight NMOS steering switches, and 5 ps or less from each other group: the pump's gate stages, its sources, replica and follower, the detector, the buffer, and the kit cells, wires and filter. A switch pair's threshold difference sets where its unit's drain node sits in each of the two states, and the drain's capacitance carries that step into P once a cycle: 20 mV on one UP switch's gate moved the figure by 9 to 10 ps at 0.4 and 0.9 V. The kit's mismatch model multiplies a 0.6 by 0.15 um NMOS's threshold spread by 3.2 for its short, narrow channel, to about 35 mV.

Attempts. Each changed the NMOS steering switches and the replica's NMOS switches alike. The pump bench's figures are direct ngspice runs of its deck on the extracted cell with the switch lines resized (scratch, the 0.6 um drawing's wiring); the static phase figures are scratch runs of the earlier deck unless stated.

| Attempt | Change | Static phase, mean + 3 sigma | Pump bench | Kept |
| --- | --- | --- | --- | --- |
| 1 | 2 by 0.15 um, drawn and extracted (DRC and LVS clean) | 47.49 ps, 60 samples, this deck (signoff sim) | cp_lock 141.2 % at ff (qlock_04 2.12 fC, 1.20 before); charge after a lone pulse 2.14 fC at ff, 1.20 before | no: cp_lock missed at ff, a listed miss 78 % worse |
| 1 | 1.2 by 0.15 um | 11.0, 9.4 and 7.2 ps sigma at 0.4, 0.9 and 1.4 V, 16 samples | cp_lock 103.2 % at ff, charge after a lone pulse 1.67 fC at ff | no |
| 2 | 1.2 by 0.3 um | 42.42 ps, 59 samples | cp_lock 106.7 % at ff | no: cp_lock missed at ff |
| 2 | 0.6 by 0.3 um | 50.75 ps, 30 samples, this deck | cp_lock 122.7 % at ss (qlock_14 1.84 fC, 0.77 before) | no: cp_lock missed at ss |
| 3 | 0.6 by 0.15 um lvt | 59.10 ps, 36 samples, this deck | cp_lock held; charge after a lone pulse 1.19 fC at tt and 1.49 fC at ff, 0.99 and 1.20 before | no: a listed miss over 20 % worse |

Every switch that matches better adds charge at the switch edges, which moves the lock cycle's charge and the charge left after a lone pulse at ff or ss, where the pump's drivers were balanced for the 0.6 um switches (the pump note, Lock charge on the drawn pump). Widening the PMOS switches from 2 to 4 um as well moved the spread at 0.4 V by under 1 ps. The row needs the switch edges rebalanced for larger NMOS switches at every corner, or a drain node whose capacitance does not carry the pair's threshold step into P.

### Cost of the bench

One run is a single ngspice session. Reading the netlist and the kit's models takes about 1.9 s. Sample 1 at tt took 13,421 Newton iterations before the top level's cells were added, about 2,100 of them in the three operating points and the rest in the twelve transient cycles, most of them in the 1.4 ns after the rising edges. Under signoff sim with eight samples side by side, a sample now takes 38 to 75 CPU seconds, and up to 134 s where the run is repeated with gmin stepping; the 60 samples at tt took 3,078 s of user time (bench cpbuf, tt, extracted layout, commit feaff18). Samples of the earlier deck averaged 33.0 CPU seconds with eight runs side by side, 23.7 s with four and 22.4 s with two (scratch runs, tt). The cuts that were tried are in the loop note (Cutting the cpbuf and pfdcp benches).
