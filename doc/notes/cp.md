# Charge pump (cp)

The pump is a current-steering design built from 50 uA units. Each unit has a PMOS source, an NMOS sink and its own pair of steering switches, which send the unit's current either to vctrl or to one shared dump node. The base unit is always selected and the code adds one, two and four units (i0, i1, i2), so the pump current is 50 uA times (code + 1).

The switch gates swing rail to rail, so a switch that is on is fully on. A class-AB follower holds the dump at vctrl, so a unit's drain sits at the same voltage whichever way the unit is steered, and the follower sources or sinks the idle side's whole current while UP or DN runs alone. The dump has its own 3 pF bypass capacitor.

Each switch pair is driven make-before-break. A switch turns on from the pulse edge itself and turns off from the opposite input delayed by one inverter, so both switches of a pair conduct together for 30 to 50 ps at every edge (tt). The UP side uses two NAND stages and the DN side two NOR stages. The first stage of each side is shared by the code groups, and the final stage is one gate a unit placed beside its switch pair, so every group's delay is the same. The final stage carries the group's static select (en and the delayed code bit) at the rail end of its stack. A group that is not selected, and every group while en is low, holds its vctrl switches off and its dump switches on, so only the selected units' drains ever move and the sources stay biased.

A replica of two units, with its switches held fully on, is closed around a rail-to-rail folded-cascode amplifier. The amplifier sets the PMOS gate line (vbp) so that the replica node sits at vctrl, and the up sources then match the down sinks at the present control voltage. The amplifier sees vctrl through a 1 MOhm and 1 pF low-pass (160 kHz), so vbp follows the lock voltage but stays still at the loop's own frequencies (see the notes on the loop at ss).

The dump follower is a rail-to-rail folded cascode with low-threshold input pairs (8/1 um), long folding devices for offset, and a push-pull output whose gates are held apart by a floating class-AB control. The control sits in both branches of the folded cascode, so the two halves see the same voltages. The output idles at about 100 uA, and Miller capacitors of 0.4 pF with 2 kOhm nulling resistors give 66 to 78 degrees of margin with the bypass.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| up, upb, dn, dnb | in | Complementary CMOS pulses from the PFD |
| vctrl | inout | Node P |
| en | in | High passes the pulses. Low steers every unit to the dump |
| i2, i1, i0 | in | Current code, static CMOS levels |
| iref | in | 20 uA sourced into the pump's own NMOS diode (about 0.8 V at tt) |
| vdd, vss | supply | |

## Using the pump

Feed iref from the bias cell's iref_cp. That current is vdd/2 over a res_high_po resistor, so it moves with the resistor corner (16.1 uA at ss and 24.3 uA at ff in the bias testbench). The pump current scales with it, and the product of pump current and RX stays proportional to the supply.

Drive up/upb and dn/dnb as true complements with kit-cell edges. Each of up and upb carries a dummy inverter, so the four pins load the detector with 11 to 17 fF each (cin_*_ff below). The pump matches its UP and DN widths for drivers like the detector's, whose rising edges are slower than their falling edges. UP takes both of its switching edges from falling inputs (upb at the start, up at the end) and DN takes both from rising inputs, so the match depends on the driver. With ideal, identical 30 ps edges on all four pins the DN switch gates' pulse is 37 ps narrower than UP's at mid-rail (Mismatch, below). Through the detector and with the cp testbench's kit inverters the lock cycle's charge stays within 0.47 fC (Results).

The code inputs pass through an RC delay of about 30 ns (150 k res_high_po and 0.3 pF MIM, the kind the filter uses for its own sequence) before they reach the units and the group selects. A code change switches the unit gates between the bias lines and the rails, which disturbs vbp and the reference diode for a few tens of ns and kicks node P through the amplifiers' inputs. On a gear edge the delay lands that kick while the filter holds node P through its Cp segments (see the lf notes, Gear change inside the cell).

The follower's input pairs load vctrl with about 45 fF, which counts in node P's 0.45 pF (cvctrl_ff below holds the whole pump).

## Results

All figures are from the schematic, on the cp testbench (benches/cp.sp) with an ideal 20 uA reference, `signoff sim signoff/lakcap.toml cp` at each corner, commit 232b55a. The testbench drives the four pins through kit inverters from the same timing, as the detector does, with 0.37 ns of UP and DN overlap. A lock cycle has UP and DN together. A lone pulse of width W is a cycle in which UP (or DN) starts W before the other and both end together, and its share is that cycle's charge beyond the lock cycle's over the DC current at that voltage times W.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| iup_ua_c2 / idn_ua_c2 (uA, vctrl 0.9 V) | 148.46 / 148.46 | 146.97 / 146.98 | 149.00 / 149.00 |
| mismatch_pct (worst over window and codes 1 and 2) | 0.0056 | 0.020 | 0.0030 |
| icp_spread_pct (UP current over the window) | 3.8 | 9.6 | 3.7 |
| Lock-cycle charge at 0.4, 0.9 and 1.4 V (qlock_04_fc, qlock_09_fc, qlock_14_fc) | 0.382, -0.004, -0.369 | -0.179, 0.238, 0.358 | 0.466, 0.295, -0.240 |
| qlock_pct (worst against 0.5 fC, as no corner keeps one sign) | 76.4 | 71.5 | 93.2 |
| Lone 0.5 and 1 ns pulses, lowest and highest share (pulse_low_pct, pulse_high_pct) | 97.34, 100.05 | 97.20, 100.18 | 97.90, 99.91 |
| pulse_up_pct / pulse_dn_pct (0.5 ns at 0.9 V) | 100.05 / 99.73 | 100.18 / 99.74 | 99.81 / 99.76 |
| Lone 100 ps pulses, range of the six shares | 99.2 to 100.4 | 99.7 to 101.7 | 97.8 to 100.4 |
| Lone 10 ps pulses, range of the six shares | 96.3 to 101.3 | 99.9 to 102.3 | 87.6 to 106.0 |
| Charge left in the lock cycle after a lone pulse, worst over the eight (qafter, fC at 0.4, 0.9, 1.4 V) | 0.53, 0.43, 0.18 | 0.08, 0.54, 0.93 | 0.87, 0.23, 1.03 |
| Dump against vctrl in lock (dump_lock, mV at 0.4, 0.9, 1.4 V) | -0.53, -0.19, -0.26 | -2.94, -1.09, -1.13 | -0.42, -0.13, -0.17 |
| Largest dump error over the 1 ns pulses (dump_peak, mV) | 36.9 to 38.4 | 35.2 to 38.0 | 37.8 to 40.6 |
| Dump error 1 ns before the next cycle's pulses (dump_left, mV) | 2.1 to 7.3 | 3.4 to 5.0 | 5.0 to 9.2 |
| idd_ua (code 2, both off) | 613 | 595 | 658 |
| cvctrl_ff | 65.4 | 65.1 | 66.3 |
| cin_up_ff / cin_upb_ff | 12.1 / 10.7 | 11.9 / 10.6 | 12.2 / 11.0 |
| cin_dn_ff / cin_dnb_ff | 17.1 / 11.1 | 16.9 / 10.8 | 17.3 / 11.5 |
| leak_na (en low, into vctrl) | 0.000005 | 0.078 | 0.0007 |
| en_settle_ns (to within 3 %, up held on) | 1.68 | 1.50 | 1.75 |
| CPU of the bench (user time of `signoff sim`, three other runs beside it) | 199 s | 174 s | 198 s |

The rows cp_mismatch, cp_current, cp_pulse_up, cp_pulse_dn, cp_lock, cp_pulse_low and cp_pulse_high are met at every corner. The 10 ps shares are shown for completeness. A 10 ps lead is 1.5 fC, so 0.17 fC of edge charge moves its share by 11 %.

The supply current fell from 759 uA (tt, same bench, saturated switches) to 613 uA, because the two 100 uA cascode levels are gone. The follower takes 200 to 220 uA of it (follower alone, tt, schematic). The pump is 2 % over its 0.6 mA budget at tt and 10 % over at ff.

### Detector overlap

The overlap of UP and DN moves over corners from about 0.27 to 0.53 ns. The lock cycle was run once at both ends with a scratch copy of the testbench that holds only the lock cycles (direct ngspice, schematic, commit cd867eb, before the dummy loads on up and upb).

| Overlap and corner | 0.4 V | 0.9 V | 1.4 V |
| --- | --- | --- | --- |
| 0.27 ns, tt | 0.614 fC | 0.277 fC | 0.065 fC |
| 0.27 ns, ff | 0.360 fC | 0.196 fC | -0.249 fC |
| 0.53 ns, tt | 0.428 fC | 0.048 fC | -0.415 fC |
| 0.53 ns, ss | -0.271 fC | 0.043 fC | -0.052 fC |

Every case meets the lock-cycle bound. At 0.27 ns at tt the three charges keep one sign and reach 41 % of 1.5 fC.

### Mismatch

Both runs below were made once outside signoff with scratch decks on the kit's tt_mm library (the tt corner with MC_MM_SWITCH=1), 20 seeds (1 to 20), code 2, schematic.

The UP and DN paths were driven with ideal, identical 30 ps edges on all four pins, and the switch gates of the base unit and of code group 1 were timed at mid-rail (commit f4f3648, whose drivers and switches are those of cd867eb).

| Figure | Mean | Sigma |
| --- | --- | --- |
| DN against UP, turn-on of the vctrl switches (base unit) | 1.30 ps | 1.55 ps |
| DN against UP, turn-off | -36.03 ps | 2.84 ps |
| DN width less UP width | -37.33 ps | 3.25 ps |
| The same three for group 1 | 1.55, -35.08, -36.63 ps | 1.43, 2.37, 2.85 ps |

The path skew holds 4 ps (sigma) at both edges. The systematic part of the width difference is the pump's answer to its drivers' slow rising edges, as Using the pump describes.

The follower's offset (dump less vctrl at the operating point, pulses off) on commit cd867eb:

| vctrl | Mean | Sigma | 3 sigma |
| --- | --- | --- | --- |
| 0.4 V | -0.16 mV | 4.68 mV | 14.0 mV |
| 0.9 V | 0.22 mV | 2.85 mV | 8.6 mV |
| 1.4 V | 0.17 mV | 2.83 mV | 8.5 mV |

This misses the 6 mV (3 sigma) that the lock-cycle budget allows. The attempts are under Design notes. At 1.4 V at ss, where the unit drains follow the dump at about 0.12 fC/mV, 8.5 mV is about 1.0 fC a cycle, or 7 ps of static phase error at 150 uA (3 sigma).

### Through the detector and in the loop

Every run below is `signoff sim` on the schematic. CPU is the user time of the whole run.

| Bench and corner | Commit | Figures | CPU |
| --- | --- | --- | --- |
| cpbuf, tt, `--samples 0` | 232b55a | static_phase_04_ps -4.12, static_phase_09_ps -0.74, static_phase_14_ps 0.26 (the saturated switches gave -298.7, 14.8 and 440.0) | 20 s |
| pfdcp, ss | cd867eb | spur_pass_dbc -80.21, spur_mult_dbc -87.17, static offsets of the passive gear -4.69, -0.23 and -1.14 ps and of the multiplier gear -2.23, 0.33 and -1.13 ps at 0.4, 0.9 and 1.4 V | 102 s |
| model, tt | 232b55a | bw_pass 5.455 MHz, bw_mult 2.316 MHz, peak_pass 0.752 dB, peak_mult 0.477 dB, cold_lock 10.393 us, relock 0.916 us, shift_hit 1.46 ps | 241 s |
| model, ff | 232b55a | bw_pass 4.557 MHz, bw_mult 1.961 MHz, peak_pass 1.065 dB, peak_mult 0.661 dB, cold_lock 10.368 us, relock 0.890 us, shift_hit 0.78 ps | 271 s |
| loop, tt | 232b55a | settle_pass 1 (4.45 ps peak to peak over the last window of 46 cycles, after 8.14 ps), settle_mult 1 (0.50 ps over 103 cycles), agree_pass 9.55 %, agree_mult 3.87 %, lock_pass 14.49 ps, lock_mult 23.99 ps, power 17.62 mW | 1091 s |
| loop, ss | 232b55a | settle_pass 1 (3.67 ps over 41 cycles, after 10.57 ps), settle_mult 1 (4.86 ps over 97 cycles), agree_pass 11.95 %, agree_mult 8.78 %, lock_pass 14.07 ps, lock_mult 19.58 ps, power 14.15 mW | 1059 s |
| loop, ff | 232b55a | settle_pass 1 (7.08 ps over 52 cycles, after 22.41 ps), settle_mult 0, missed (21.63 ps over 120 cycles, after 2.49 ps), agree_pass 10.46 %, agree_mult 5.19 %, lock_pass 14.21 ps, lock_mult 25.8 ps, power 19.71 mW | 1464 s |

With the detector's matched cells beside this pump (the detector note) the same benches give the rows below (signoff sim, schematic, merge commit 85c91f5). Every row is met, settle_mult at ff among them, so the late move at ff described next belongs to the pump with the kit-cell detector. The margin of settle_mult at ff is still not known (settle-mult-ff on the open list).

| Bench and corner | Figures | CPU |
| --- | --- | --- |
| loop, tt | settle_pass and settle_mult 1, lock_pass 9.09 ps, lock_mult 10.17 ps, agree_pass 10.53 %, agree_mult 4.35 %, power 17.81 mW | 1056 s |
| loop, ss | settle_pass and settle_mult 1, lock_pass 22.82 ps, lock_mult 32.45 ps, agree_pass 12.81 %, agree_mult 8.60 %, power 14.33 mW | 1060 s |
| loop, ff | settle_pass and settle_mult 1, lock_pass 0.96 ps, lock_mult 4.55 ps, agree_pass 8.85 %, agree_mult 2.88 %, power 19.92 mW | 1377 s |
| model, ss and ff | bw_pass 5.033 and 4.33 MHz, bw_mult 2.21 and 1.875 MHz, peak_pass 0.541 and 1.091 dB, cold_lock at most 10.368 us, relock at most 0.89 us, shift_hit at most 1.51 ps | |
| pfdcp, ss | spur_pass -73.09 dBc, spur_mult -84.38 dBc, static offsets -18.0 to -14.8 ps (passive) and -16.2 to -15.0 ps (multiplier) | |

In the multiplier gear's settling run at ff the phase error sat at -47 ps from about cycle 80, then moved to -25.7 ps between cycles 256 and 300 and stayed there, with vctrl's mean 5 mV lower during the move while node X stayed still. The run's last window holds that move, so settle_mult reads 0. The tree before the pump's change (commit ccac1c1) settles the same run at -22 to -24 ps and meets the row (1.27 ps over 101 cycles, signoff sim, bench loop, ff, schematic, 833 s). A rerun of the same deck that also saved the pump's inner nodes (direct ngspice, ff, schematic, to 1.9 us) shows the dump within 0.8 mV of vctrl, vbp still to 0.1 mV and vslow and node X moving smoothly through the move, so neither the follower nor the replica switched. The pump's charge against the detector's offset has no flat part there either: with DN leading UP by 0 to 80 ps in every cycle, a cycle at ff and 0.85 V delivers 0.35 to -11.57 fC, within 0.1 fC of a straight line of -0.148 fC/ps (code 2, scratch deck from the cp testbench, direct ngspice, schematic). The same settling deck at a 20 ps step instead of 50 ps moves vctrl's mean by 1.4 mV between cycles 224 and 242, instead of 5 mV between 256 and 280, and holds it within 0.1 mV from cycle 242 to 1.9 us (direct ngspice, ff, schematic). The move therefore depends on the run's time step, as the loop note (Cutting the settling and ten-cycle runs) found for this run before. Its cause is open.
The passive gear's ring at ss stays settled with the follower on the dump (the design review's P2): agree_pass reads 11.95 % against 11.89 % with the saturated switches (clean-clone CI run of commit 387a094). The same tree without the pump's change (commit ccac1c1) gives lock_pass 18.05 ps, lock_mult 66.91 ps and agree_pass 10.71 % at tt (signoff sim, bench loop, tt, schematic, 839 s).

## Lock charge on the drawn pump

The lakcap configuration simulates the extracted cpbuf (`make extracted`), so the cp testbench runs on the drawn pump. The testbench reads the dump by its extracted name (xdut.xcp_dump), because the extracted netlist is flat. A run on the schematic (`signoff sim ... --schematic`) has no such node, its dump_lock, dump_peak and dump_left measures fail in ngspice, and it prints those three figures empty, so the dump figures of the table in Results come from the schematic before the change and those of the open list from the extracted cell. The table below is from `signoff sim signoff/lakcap.toml cp --corner C -j 1` and `signoff sim signoff/cpbuf.toml cpbuf --corner C -j 1`, extracted layout, at the two commits named.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| Lock-cycle charge at 0.4, 0.9 and 1.4 V, commit 910bbc1 (fC) | 3.19, 2.23, 1.70 | 1.51, 1.55, 1.28 | 4.09, 3.08, 1.57 |
| cp_lock, commit 910bbc1 | 212.6 %, missed | 103.1 %, missed | 272.3 %, missed |
| Lock-cycle charge at 0.4, 0.9 and 1.4 V, commit dd602b5 (fC) | 0.98, 0.48, 0.80 | 0.40, 0.55, 0.77 | 1.20, 0.69, 0.37 |
| cp_lock, commit dd602b5 (one sign, against 1.5 fC) | 65.5 % | 51.3 % | 79.8 % |
| cp_mismatch, commit dd602b5 | 0.0047 % | 0.011 % | 0.0028 % |
| cp_current, commit dd602b5 | 148.46 uA | 146.97 uA | 149.00 uA |
| cp_pulse_up / cp_pulse_dn, commit dd602b5 | 98.14 / 103.95 % | 101.50 / 108.30 % | 97.40 / 102.22 % |
| cp_pulse_low / cp_pulse_high, commit dd602b5 | 96.14 / 103.95 % | 99.31 / 108.30 % | 95.72 / 102.22 % |
| static_phase_drawn, commit 910bbc1 | -6.31 ps | -18.74 ps | -4.09 ps |
| static_phase_drawn at 0.4, 0.9 and 1.4 V, commit dd602b5 | 4.42, 4.82, -1.00 ps | -10.71, -6.72, -15.24 ps | 9.70, 9.12, 5.20 ps |

Every pump row and static_phase_drawn are met at every corner at commit dd602b5. The pulse pins' input capacitance did not move (cin_up_ff, cin_upb_ff, cin_dn_ff and cin_dnb_ff 22.37, 22.11, 27.24 and 22.30 fF at tt at both commits), so the detector sees the same load. In the whole extracted cpbuf (`python3 -m lakcap.wiring build/extracted/cpbuf.spice`, commit dd602b5) up, upb, dn and dnb carry 10.30, 11.43, 10.14 and 11.21 fF of wiring and node P 28.69 fF, against 20 and 50 fF. cp_pulse_dn at ss (108.3 %) has the least margin of the pump rows.

### Cause

On the schematic the same bench gives 0.38, 0.00 and -0.37 fC at tt, so the charge came from the drawn wiring. Each unit's drain (sp, sn) reached its source or sink row on a met3 drop that crossed the final stages. The drop ran 0.31 um beside the met3 join of the column whose gate is nu (nd on the DN side), so every slice coupled about 0.65 fF from nu into its source drain and from nd into its sink drain (2.54 fF from nu to sp2 and 2.65 fF from nd to sn2, the four units of group 2). The other pulse of each side, nv and ne, coupled 0.06 fF a slice. Taking only those eight capacitors out of the extracted netlist moved the lock charge to 0.35, 0.38 and 0.99 fC at tt, -0.02, 0.74 and 1.26 fC at ss and 0.50, 0.65 and 0.71 fC at ff (lock-cycle runs below).

### Attempts

Every diagnosis below was made with a scratch copy of the cp testbench's own deck and netlist at that corner, edited and rerun for the lock cycle alone at 0.4, 0.9 and 1.4 V (direct ngspice, extracted layout of commit 910bbc1 unless named). Its charge is within 0.15 fC of the bench's qlock at tt and ss, and within 0.3 fC at ff. Charges are in fC at 0.4, 0.9 and 1.4 V.

| Change to the extracted netlist | tt | ss | ff |
| --- | --- | --- | --- |
| None | 3.19, 2.23, 1.70 | 1.47, 1.50, 1.26 | 4.24, 3.36, 1.88 |
| No wiring on nu, nv, nd and ne | 0.07, -0.08, -0.10 | -0.34, 0.86, 2.07 | 0.73, 0.66, 0.10 |
| Half the wiring on nu, nv, nd and ne | 1.44, 0.88, 0.69 | 1.16, 1.99, 3.01 | 2.18, 1.72, 0.74 |
| 30 % of the wiring on nu, nv, nd and ne | 0.78, 0.36, 0.27 | | |
| No wiring on nu and nv | 1.11, 0.30, -0.12 | 1.34, 1.73, 2.69 | 1.65, 0.88, -0.40 |
| No wiring on nd and ne | 2.08, 1.78, 1.70 | -0.25, 0.61, 0.71 | 3.31, 3.07, 2.34 |
| No wiring on nu | -3.51, -4.23, -4.04 | -3.90, -3.73, -1.85 | -1.56, -2.29, -2.93 |
| No wiring on nv | 7.40, 6.36, 5.23 | 7.53, 8.04, 7.34 | 7.15, 6.24, 4.24 |
| No wiring on nd | 5.06, 7.22, 7.42 | 3.59, 7.02, 7.26 | 4.02, 6.43, 6.19 |
| No wiring on ne | -0.05, -3.49, -4.40 | -1.56, -4.58, -5.11 | 2.77, -0.38, -2.50 |
| No wiring on the sp nodes (69 to 153 fF) | 1.53, 0.63, 0.37 | | |
| No wiring on the sn nodes (16 to 39 fF) | 2.48, 2.23, 2.19 | | |
| No coupling from nu to sp and from nd to sn | 0.35, 0.38, 0.99 | -0.02, 0.74, 1.26 | 0.50, 0.65, 0.71 |
| xdlu pull-up 1.2 to 3 um | 1.36, 0.39, 0.09 | -1.24, -1.40, -1.61 | 2.83, 1.92, 0.56 |
| xldu doubled | 0.57, -0.40, -0.78 | -2.01, -2.49, -4.25 | |
| The four first stages doubled | 6.41, 6.10, 4.93 | | |
| xdld pull-down 1.5 to 1 um | 1.05, -0.86, -1.52 | -1.89, -2.86, -3.19 | 2.73, 1.11, -0.52 |
| xdld pull-down 1.5 to 2.5 um | 5.16, 5.02, 4.60 | 4.61, 5.54, 5.36 | 5.56, 5.33, 3.99 |
| xdle pull-down 1.5 to 1 um | 5.77, 5.63, 5.22 | 4.65, 6.22, 6.06 | 5.73, 5.69, 4.39 |
| xdle pull-down 1.5 to 2.5 um | 0.91, -0.67, -1.31 | -0.58, -2.02, -2.36 | 2.87, 1.37, -0.29 |

Each pulse net alone moves the charge by 4 to 7 fC, and the four nearly cancel, so the lock charge is a small difference between the two sides' make-before-break edges. Every delay change moved ss furthest, while the charge at commit 910bbc1 was largest at ff, so no resizing of the delays, dummies or first stages met the row at all three corners. Lighter wiring on all four pulse nets helped tt and ff but raised ss at 1.4 V to 2 to 3 fC, because the rest of the drawn wiring then sets the balance at ss.

1. Drops on met4 (kept, commit dd602b5). Each drop now leaves its met3 jog near the switch pair through a via3 and crosses the final stages and the input channel on met4, 0.33 um wide, returning to met3 and met2 1 um from the drain run of its source or sink row. The coupling from nu to sp2 fell from 2.54 to 0.66 fF and from nd to sn2 from 2.65 to 0.71 fF, and the couplings of the other units fell below the 0.5 fF that the reduced netlist keeps. sp2 and sn2 lost 3.8 and 4.0 fF of wiring. DRC and LVS pass (`signoff run signoff/cpbuf.toml --only drc,lvs`). The bench figures are in the table at the head of this section, and the lock-cycle runs gave 0.98, 0.48 and 0.80 fC at tt, 0.37, 0.51 and 0.75 fC at ss and 1.38, 0.97 and 0.69 fC at ff.
2. Delay inverters and pulse wiring on top of attempt 1 (lock-cycle runs on the extracted layout of commit dd602b5, not kept). The charge is one sign at every corner after attempt 1, so a small shift down would add margin at ff. Each delay change moved ss more than ff.

| Change | tt | ss | ff |
| --- | --- | --- | --- |
| xdlu pull-up 1.2 to 1.5 um | 0.48, -0.03, 0.37 | -0.37, -0.26, 0.06 | 1.06, 0.65, 0.40 |
| xdlv pull-up 1.2 to 1.5 um | 1.82, 1.31, 1.56 | 1.58, 1.85, 2.26 | 1.95, 1.55, 1.21 |
| xdle pull-down 1.5 to 1.75 um | 0.23, -0.48, -0.19 | -0.40, -0.74, -0.52 | 0.90, 0.32, -0.01 |
| xdld pull-down 1.5 to 1.25 um | 0.14, -0.78, -0.51 | -1.04, -1.31, -1.10 | 0.83, 0.06, -0.29 |
| No coupling left from nu to sp2 and from nd to sn2 | 0.87, 0.41, 0.83 | 0.29, 0.51, 0.81 | 1.25, 0.86, 0.70 |
| 80 % of the wiring on nu and nv | 0.90, 0.42, 0.72 | 1.15, 1.49, 2.40 | 1.21, 0.82, 0.50 |
| 80 % of the wiring on nd and ne | 0.80, 0.35, 0.67 | -0.04, 0.26, 0.54 | 1.31, 0.91, 0.64 |
| No coupling from nu to nv (3.23 fF) or from nd to ne (2.98 fF) | 0.65, 0.18, 0.51 | 0.91, 1.19, 2.17 | 1.15, 0.76, 0.44 |

The xdlu change would keep the row at every corner in these runs, but its worst corner (tt, where the charge changes sign and reaches 0.48 fC, 96 %) is worse than attempt 1's (ff, 92 % in the same runs and 80 % on the bench), so the delays stay as they were. The coupling that is left after attempt 1 moves the charge by 0.15 fC or less, and lighter wiring on one side's pulse nets, or less coupling between the two pulse runs of a side, either raises ss or leaves ff where it is, so no further layout change of those runs was made.

What is left is the balance itself. The make-before-break timing of each side still depends on about 30 fF of wiring on each of nu, nv, nd and ne, and at ff the charge at 0.4 V (1.20 fC) uses 80 % of the bound. A pump whose final stages see less of the pulse runs' wiring, or whose two switch edges of a side are timed from one net, would make the charge less sensitive to the drawing.

## Design notes

### Rail-to-rail switching and the dump follower

Drivers, first sizes. With the first gate sizes the DN switch gates' pulse was 55 ps wider than UP's at mid-rail, and the DN pair overlapped for 87 to 99 ps, because the first NOR stage rose slowly into eight final stages (scratch transient, tt, 0.9 V, schematic). Faster delay inverters and 8 um PMOS in the first NOR brought the DN overlap to 47 ps. The UP delay inverter's pull-up (1.2 um) then sets UP's width against DN's.

Lock charge over the window. With 2.5 um PMOS and 1 um NMOS switches and the first follower, a lock cycle gave 0.98, 0.22 and -0.79 fC at 0.4, 0.9 and 1.4 V (cp testbench, direct ngspice, tt, schematic). With an ideal 100 Ohm follower in its place (diagnosis only) 0.4 V still gave 1.07 fC, so the spread is the switches' own. Narrower switches carry less channel charge: 1.5 um PMOS and 0.6 um NMOS switches gave 0.17, -0.19 and -0.33 fC at tt, but 1.16 fC at 1.4 V at ss, where the sources ran out of headroom (icp_spread_pct 9.6 at ss). 2.5 um PMOS switches gave 0.42, 0.01 and -0.44 fC at tt and 0.45 fC at 0.4 V at ff (lock-cycle scratch runs, schematic). The switches are now 2 um (PMOS) and 0.6 um (NMOS).

Follower, first form. The first follower had a 1 pF bypass, 6/0.15 and 3/0.15 standard-threshold outputs and two standard-threshold diodes in each class-AB stack. The PMOS stack needs about 2 V at sky130's PMOS threshold, so the control was off and the outputs idled at 8 to 22 uA. A lone 1 ns UP pulse at 0.4 V pulled the dump down by 110 mV, it recovered over about 5 ns, the lone-pulse shares at 0.4 V fell to 87 to 94 % and the lock cycle after a pulse carried up to 8 fC (cp testbench, direct ngspice, tt, schematic). Every device of the stacks and outputs is now low-threshold.

Follower compensation. Miller capacitors fed into the cascode sources gave an inductive output, whose impedance peaked at 1.24 kOhm at 252 MHz with the bypass and rang for several cycles after a 15 uA step (follower alone with 2 pF, ac and transient, tt, schematic). Miller capacitors onto the output gates with 2 kOhm nulling resistors and a 3 pF bypass give a peak of about 610 Ohm at 50 MHz, a crossover of 16 to 29 MHz and 66 to 78 degrees of loop margin over the window (follower alone with its 3 pF, ac, tt, schematic, commit cd867eb).

Follower offset, systematic. With 0.15 um outputs the PMOS output's current followed the dump voltage, its gate rose to 1.19 V at 0.4 V and the output-side cascode left saturation, which gave 2.6 mV of offset there. With 0.35 um low-threshold outputs the gate rose to 1.42 V, and with the class-AB control in the output branch alone the two halves of the folded cascode sat at different voltages, which gave 2.5 to 6.8 mV at 0.4 V. The control now sits in both branches, and the systematic offset is under 0.6 mV at tt. At ss, 0.4 V and 1.71 V the dump still sits 2.9 mV below vctrl in lock (dump_lock_04_mv), against the 2 mV that the follower should hold, and this is open.

Follower offset, random (three attempts, unmet). The follower's offset under mismatch was checked with the tt_mm runs of Mismatch above, 20 seeds each.

| Attempt | Sigma at 0.4, 0.9 and 1.4 V | Load on vctrl at tt (fF) |
| --- | --- | --- |
| Folding sources 15/1 and sinks 5/1 (W/L as the replica amplifier's) | 12.2, 6.0 and 8.5 mV | 61 |
| 1. Folding sources 48/8 from their own bias line, sinks 4/4 and a 20 uA PMOS tail, with 16/2 input pairs | 2.4, 1.6 and 1.6 mV | 220 (cp testbench) |
| 2. The same with 4/3 input pairs | 3.6, 2.3 and 2.7 mV | 80 to 115 |
| 3. The same with 8/1 input pairs (kept) | 4.7, 2.9 and 2.8 mV | 65 |

The folding devices set most of the first offset: doubling their length and width alone halved it. Sinks of 8/8 took no more off (2.3 mV at 0.4 V) and put a mirror pole near 20 MHz. The input pairs then set the rest. In weak inversion their gate capacitance to the body is not bootstrapped by the follower, so larger pairs load node P. Attempt 1 meets 6 mV (3 sigma) at 0.9 and 1.4 V but puts 190 to 236 fF on node P over the window (scratch ac runs, tt, schematic), which node P's 0.45 pF does not hold beside the oscillator's 230 to 300 fF. Attempt 3 is kept. Its best figure is 8.5 mV (3 sigma) at 1.4 V, 14 mV at 0.4 V. A follower whose pairs run in strong inversion with their folding devices scaled to match, or a low-offset output correction, would be needed to meet both.

Detector outputs loaded unevenly. With the first drivers up and upb carried 6 fF and dn 17 fF. The detector's UP edges ran early, the lock detector's thresholds at ff moved from about 97 and -96 ps to 80 ps and somewhere between -104 and -121 ps, and the model bench at ff stopped because the flags did not rise monotonically there (signoff sim, bench model, ff, schematic, commit cd867eb). The tree before the pump's change (commit ccac1c1) gives 97 and -96 ps on the same bench. A dummy inverter on each of up and upb brings their loads to 11 to 12 fF, and the model bench runs at ff again (Results).

Passive gear at tt short of settled. With the first drivers (commit cd867eb) the passive gear's settling run at tt missed settle_pass with 9.26 ps peak to peak over its last window of 48 cycles, after 8.38 ps (signoff sim, bench loop, tt, schematic, 1087 s). The phase error settled to about -39 ps after the step and then crept towards zero while node X relaxed through RX (RX times C is about 0.43 us), because the lock voltage lay 7 mV above the preset. With the dummy loads the same run meets the row with 4.45 ps after 8.14 ps. The margin is small, and the tail comes from node X, which the pump does not set.

Lone pulses leave charge in the next cycle. After a lone 1 ns pulse the dump is still 2 to 9 mV off vctrl 1 ns before the next cycle's pulses (dump_left), and the next lock cycle carries up to 1.0 fC at tt and ff (qafter), about 0.7 % of the pulse's charge. The follower's crossover is 16 to 29 MHz, which its output stage's 1.5 to 2 mS against the 3 pF bypass limits. A faster follower needs more idle current than the pump's 0.6 mA budget allows.

### Earlier designs

The notes below are kept from earlier forms of the pump, in the order they were met. Most applied to the pump with saturated switches at cascode levels (vlowp and vonn), transmission gates and two diode dumps, which the present design replaced. Slow ring of the passive loop and Long pulses applied to the shared dump with its small follower before that. Where a note says now, it describes the pump of its time.

Sink gate switches wired wrong. The first netlist swapped gate and source on the NMOS switches that connect the unit gates to iref, so the sinks were biased at 0.58 V and carried a few uA (scratch DC run, tt, schematic). The port order was corrected.

Shared switches mismatched at code 1. With one steering pair shared by all units and sized for code 2, the switch drop at code 1 was smaller than the replica's, and the up current ran 2 % high (mismatch_pct_c1 = 2.03 at tt, cp testbench, schematic). Each unit now has its own switch pair at the replica's size, which brought the mismatch to 0.14 %.

Leakage with low-threshold sources. With pfet_01v8_lvt sources switched off at their gates, 352 nA still reached vctrl at ss with up held on (cp testbench, schematic). The sources are now pfet_01v8, so the switches that connect code units to vbp, which now sits near 0.5 to 0.7 V, are NMOS.

Random mismatch too large. The first tt_mm samples gave 3.1 % sigma. Part of that came from setting the unit multiplier with m alone, because the kit's mismatch model reads mult, so every multiplied device now carries mult equal to m. With mult set, the one-unit replica and units of 20 um2 (PMOS) and 10 um2 (NMOS) still gave 1.6 % sigma (4.8 % at 3 sigma). The units are now 80 um2 (PMOS, L = 1 um) and 28 um2 (NMOS, L = 2 um) and the replica has two units, which gave 0.62 % sigma. The cost is 50 uA more supply current and about 5 pF on vbp, with the Miller capacitor raised to 1.8 pF.

Slow recovery after enable. The first enable switched the unit gates to the rails. Reconnecting them pulled vbp up by 0.3 V and the current took about 100 ns to settle, with a 12 % overshoot (scratch step run, 1.71 V, tt, schematic). Gating up and dn with a NAND and a NOR was rejected, because their unequal rise and fall delays would skew the pulse widths by tens of ps. The transmission gates steer the units to the dump instead, and the sources stay biased.

Slow ring of the passive loop at ss (the design review's L5). The replica amplifier followed vctrl at the loop's frequencies, so vbp moved and pushed the idle units' current into the dump node, and the 0.8 pF dump capacitor held the follower to 10 MHz. The dump response peaked at 1.72 near 7.9 MHz at ss, and the 230 fF of unit drains that meet vctrl at each pulse turned the dump error into a negative conductance of about 19 uS on node P at 4.3 MHz (direct ngspice at ss with pfd, pump and filter, see the notes on the loop at ss). The replica amplifier now sees vctrl through a 160 kHz low-pass, the dump capacitor is gone and the follower runs at 1.5 times the current. The dump response no longer peaks, and its -3 dB point is 50 MHz at ss. The pump still has memory after a phase step (about half of its settled charge in the first cycle at ss, recovering over about 6 cycles), part of it from the follower's 7.2 kOhm output resistance and part not traced, as the notes on the loop at ss give. net_ua_lock at ss moved from -0.037 to -0.097 uA and the supply current from 362 to 379 uA at tt (cp bench). The follower was later removed, with the dump node itself (see Long pulses delivered half the DC current).

Code change on the gear edge moved node P (shift bench, ff, 5.35 mV at the 0.9 V preset, 1.5 ns after the edge). Switching the unit gates between the bias lines and the rails kicks vbp, the reference diode and the amplifiers, and their input devices couple the kick into vctrl while the node still floats at about 0.35 pF. The code now passes a 30 ns RC delay, so the kick lands while the filter holds P through its Cp segments. In the one-lane run at ff and 0.9 V the peak near 1.5 ns is gone and the largest excursion, 4.61 mV at 19 ns, comes from the filter's own Cp switches (direct ngspice, ff, schematic).

Long pulses delivered half the DC current. Driven through the detector with P held at the lock voltage (code 2, a 20 uA reference, a run outside the benches at tt, schematic), a 500 ps UP-alone pulse delivered 43 fC against the 75 fC that 149 uA gives, and a 1000 ps pulse 79 fC. The transistor loop therefore slewed after a 0.5 ns step (see the notes on the loop). The cause was the dump follower, which can source or sink only about 22 uA. On a one-sided pulse the idle side's units pulled the dump away from vctrl (to 0.34 V within 500 ps of UP alone), and their drains, left at the dump voltage, shared their charge with vctrl when they were steered onto it. With the dump held on vctrl by an ideal source (diagnosis only) the same pulse delivered 81 fC. The switches now run saturated at cascode levels, so a unit's drain no longer moves with the dump, and the follower is gone. The dumps are diodes near the middle of the window. On the cp testbench a 0.5 ns UP-alone pulse now delivers 101.9 % of the DC charge and a DN-alone pulse 99.7 % at tt (`pulse_up_pct`, `pulse_dn_pct`).

Driver edges pumped the cascode levels. The first levels ran at 10 uA. Every driver edge that turns a switch on empties its gate charge into the level, about 20 uA on average at 156 MHz, so vlowp rose from 0.47 to 0.65 V within a few hundred ns and the sinks left saturation (scratch transient, tt, schematic). Each level now runs at 100 uA with 2 pF across it.

Both switches of a pair off at the start of a pulse. With rail-to-rail gate swings the PMOS switch turned off early in its gate's rise and its partner turned on late in its gate's fall, because vlowp lies only about 0.2 V beyond the switch threshold. For some tens of ps neither switch conducted, the unit drain rose by 55 mV, and its recovery over about 0.5 ns made a 10 ps offset deliver about 1.3 times the DC current (scratch run through the detector, tt, schematic). The drivers now stop short of the rails, through a diode each, and the switches of a pair overlap. The first 25 ps of a one-sided pulse then deliver 1.11 (UP) and 1.05 (DN) times the DC current at tt, in the block run for the model.

Lock charge at ss. With the first diode-limited drivers a lock cycle put 12.4 fC into P at ss (code 2, P at 0.8 V, bias-cell reference, block run for the model), about 100 ps of static error at the 117 uA that the pump gives there. The PMOS-switch drivers' turn-off devices and the NMOS-switch drivers' turn-on devices were made stronger, which gives 1.1, 2.0 and 3.4 fC at tt, ss and ff. The lock charge does not scale with the code, so the static error differs between the gears' codes. At the lock voltage at tt it is -1.09 fC at code 2 and -1.17 fC at code 1, 7.6 and 12.2 ps of static error, and the model's gear shift now shows that difference (`shift_hit` 4.65 ps at tt, bench model, and 0.29 ps from the same parameters with the lock charge set to zero). A pump whose lock charge is nearer zero, or in proportion to its current, would remove it.

Random mismatch of the pump current before the saturated switches was 0.62 % sigma at 0.9 V (tt_mm, 20 seeds, up and dn both on), and the crossings at ss with -40 C and at ff with 1.71 V and 125 C gave 0.051 % and 0.52 % of systematic mismatch. Neither run was repeated on the later designs.

Passive loop creeping after a phase step. The replica amplifier sees vctrl through a 160 kHz low-pass, kept from the shared-dump design after the dump became two diodes, so the match of the up and down units lags node P by about 1 us. After a phase step the passive gear's static error then crept at about 0.28 ps a cycle to the end of its settling run at ff (CI run's deck of commit e467037 at a 20 ps step). A 1.6 MHz low-pass settled the passive gear at every corner but left the multiplier gear creeping at ss (the loop note, Passive ripple at ss, attempts 5 and 6), so the pump keeps the 160 kHz low-pass. This is open.

## Cost of the bench

The bench takes 158 to 180 s of CPU a corner (Results). Its four DC sweeps take 0.1 V steps (11 points each, the mid-window point and both ends among them), and the codes, pump states and pulses are set by altering the sources in place, with no reset. The pulse charges come from one transient a voltage of 19 reference cycles, whose UP and DN drivers each have a second source in series that moves their rising edge earlier in the lone-pulse cycles. The input capacitances are read through small sources in series with the driven pins, so the testbench no longer carries a second pump, and the recovery after enable is a short transient of its own at the end.

The deck now solves with KLU, skips the plain Newton attempt that each of its operating points fails, and takes its supply, its quiescent current and the currents of codes 1 and 2 from runs it already makes. With every figure unchanged, that took its CPU from 283, 229 and 284 s to 232, 189 and 235 s at tt, ss and ff (signoff sim, extracted cell, both decks side by side on a loaded machine).
