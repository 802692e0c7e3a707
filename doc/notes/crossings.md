# Crossings of the ranges

The specification's ranges are a supply of 1.8 V plus or minus 5%, -40 to 125 C, every process corner and the resistor and capacitor corners. The three sign-off corners pair slow transistors with 125 C, 1.71 V and high resistance and capacitance, and fast transistors with -40 C, 1.89 V and low resistance and capacitance. The ranges also allow the four crossings below, and each block's shortest bench is run once at each of them, outside CI.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
| --- | --- | --- | --- | --- |
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| ss_lowrc | ss | 1.71 | 125 | low |
| ff_highrc | ff | 1.89 | -40 | high |

crossings/crossings.toml holds these corners with the same kit, cells, schematics, benches and block rows as the sign-off configuration. Its limits are the specification's, copied unchanged. It lies outside signoff/, so CI never runs it. To run every block bench at every crossing, use `make crossings`. Each run is `signoff sim crossings/crossings.toml BENCH --corner CROSSING`. The target prints every row, goes on past a missed row, and fails at the end when a bench crashed or left a row without a figure. It writes each run's summary, its CPU time and its full ngspice log under build/crossings/. You can run a subset, for example `make crossings BLOCKS="div outbuf"`. The loop, model, logic and reset benches are not part of it.

## Sources of each run

Every run is on the schematics with their estimated wire loads, through `make crossings` with the BLOCKS of each group. The detector's benches (pfd, pfdskew and lockdet) ran on commit f7d5162, with the detector's arm keeper clocked, each as `signoff sim crossings/crossings.toml BENCH --corner CROSSING`. bias, div (div2 and div16) and outbuf ran on commit a4177b6. cp, cmbuf and shift ran on the same tree with the pump, filter, buffer, their benches and the gear codes taken from commit 99337d3 (circuits/lf.spice, cp.spice, cmbuf.spice, cpbuf.spice, benches/shift.sp, cp.sp, cmbuf.sp and lakcap/gears.py). vco ran with those files and with circuits/vco.spice, benches/vco.sp, benches/vco_post.py and lakcap/tuning.py from commit d8106af, whose configuration adds the rows vco_cnode, vco_stress and vco_drift that crossings/crossings.toml also holds. The scratch runs of the bias section ran on the tree of the vco runs. CPU time is user time of the whole run, on a loaded machine.

## Results

Every row of bias, of the detector's three benches, and of div, outbuf and cp is met at every crossing. shift_step is missed at ss_cold, ff_hot_low and ff_highrc, cmbuf_margin at ff_highrc, and vco_high and vco_drift at ff_highrc, and the vco bench gave no figure at ss_lowrc. Figures without a row are printed by the benches and given for comparison with the sign-off corners.

### bias

| Figure | ss_cold | ff_hot_low | ss_lowrc | ff_highrc |
| --- | --- | --- | --- | --- |
| startup_ok (row bias_startup, at least 1) | 1, met | 1, met | 1, met | 1, met |
| iref_cp_ua | 17.54 | 20.07 | 21.45 | 18.21 |
| Each beta-multiplier output (uA) | 13.11 | 31.44 | 37.02 | 12.06 |
| idd_bias_ua | 116.4 | 236.3 | 272.5 | 112.4 |
| iref_rx_drift_pct | 0.096 | 0.087 | 0.001 | 0.162 |
| CPU (s) | 3.0 | 3.3 | 2.7 | 2.6 |

### pfd, pfdskew and lockdet

The pfdskew row takes 20 mismatch samples at each crossing under `signoff sim`, and the other figures are nominal.

| Figure | ss_cold | ff_hot_low | ss_lowrc | ff_highrc |
| --- | --- | --- | --- | --- |
| pairs_per_edge (row pfd_pairs, exactly 1) | 1, met | 1, met | 1, met | 1, met |
| overlap_ps (row pfd_overlap, 270 to 530) | 510.3, met | 374.1, met | 492.2, met | 307.0, met |
| lockdet_false (at most 0) | 0, met | 0, met | 0, met | 0, met |
| lockdet_missed (at most 0) | 0, met | 0, met | 0, met | 0, met |
| refmiss_false (at most 0) | 0, met | 0, met | 0, met | 0, met |
| skew_ps, sigma of 20 samples (row pfd_skew, at most 6) | 4.44, met | 2.78, met | 3.66, met | 2.19, met |
| lockdet_offfreq (at least 4) | 14, met | 15, met | 14, met | 15, met |
| refmiss_slip (at most 0) | 0, met | 0, met | 0, met | 0, met |
| refmiss_missed (at most 0) | 0, met | 0, met | 0, met | 0, met |
| lockdet_tau_ps | 179.3 | 130.4 | 179.7 | 101.6 |
| Flags at +150, -150 ps (of 8 each) | 0, 0 | 8, 0 | 0, 0 | 8, 8 |
| Pulse-width difference, sigma of 20 samples (ps) | 9.10 | 3.67 | 5.68 | 3.47 |
| Supply current, pfd, lockdet, half (uA) | 144, 29, 9 | 164, 33, 11 | 154, 32, 10 | 162, 32, 11 |
| CPU (s), pfd, lockdet, pfdskew with 20 samples | 19, 30, 100 | 17, 25, 79 | 17, 27, 75 | 26, 43, 83 |

ss_lowrc and ff_highrc differ from the sign-off corners ss and ff only in the passives, which these cells do not use, so their figures are the corners' own. Before the arm keeper was clocked, the detector gave one UP/DN pair in nine reference edges at ss_cold and no overlap (the detector note).

### div

| Figure | ss_cold | ff_hot_low | ss_lowrc | ff_highrc |
| --- | --- | --- | --- | --- |
| ratio (row div_ratio, exactly 32) | 32, met | 32, met | 32, met | 32, met |
| restart_delay_ps, five releases (row div_restart, 500 to 2000) | 1225 to 1424, met | 832 to 1381, met | 1152 to 1364, met | 687 to 1237, met |
| tap_ratio (row div_tap, exactly 16) | 16, met | 16, met | 16, met | 16, met |
| delay_ns | 0.955 | 0.689 | 0.889 | 0.584 |
| idd_div2_ma, idd_div16_ma | 1.138, 0.408 | 0.985, 0.722 | 1.024, 0.515 | 1.059, 0.639 |
| CPU (s) | 106 | 108 | 97 | 119 |

### outbuf

| Figure | ss_cold | ff_hot_low | ss_lowrc | ff_highrc |
| --- | --- | --- | --- | --- |
| swing_mv (row outbuf_swing, at least 400) | 646, met | 544, met | 494, met | 699, met |
| idd_ma (row outbuf_current, at most 5.0) | 3.70, met | 3.76, met | 3.38, met | 4.04, met |
| cin_ff (row outbuf_cin, at most 20) | 15.9, met | 16.5, met | 16.2, met | 16.1, met |
| swing_weak_mv, 0.5 V peak drive | 509 | 400 | 362 | 560 |
| Tail node (V) | 0.24 | 0.31 | 0.18 | 0.53 |
| CPU (s) | 2.4 | 2.4 | 2.0 | 2.5 |

### cp

| Figure | ss_cold | ff_hot_low | ss_lowrc | ff_highrc |
| --- | --- | --- | --- | --- |
| mismatch_pct (row cp_mismatch, at most 1) | 0.049, met | 0.365, met | 0.013, met | 0.014, met |
| iup_ua_c2 (row cp_current, 135 to 165) | 150.2, met | 147.1, met | 148.5, met | 149.7, met |
| idn_ua_c2 | 150.2 | 147.0 | 148.5 | 149.7 |
| icp_spread_pct | 2.43 | 4.16 | 4.68 | 3.72 |
| idd_ua | 367 | 384 | 380 | 379 |
| CPU (s) | 166 | 201 | 161 | 166 |

### cmbuf

| Figure | ss_cold | ff_hot_low | ss_lowrc | ff_highrc |
| --- | --- | --- | --- | --- |
| follow_err_mv (row cmbuf_follow, at most 10) | 0.69, met | 0.72, met | 1.14, met | 0.23, met |
| gbw_mhz (row cmbuf_gbw, at least 40) | 69.7, met | 50.2, met | 48.1, met | 103.8, met |
| pm_deg (row cmbuf_margin, at least 60) | 76.9, met | 60.4, met | 61.5, met | 51.1, missed |
| idd_ua (row cmbuf_current, at most 200) | 180.0, met | 194.5, met | 193.3, met | 185.4, met |
| Input at the smallest margin (V) | 0.6 | 0.6 | 0.8 | 0.6 |
| CPU (s) | 615 | 454 | 541 | 615 |

### shift

| Figure | ss_cold | ff_hot_low | ss_lowrc | ff_highrc |
| --- | --- | --- | --- | --- |
| step_max_mv (row shift_step, at most 5) | 8.16, missed | 7.76, missed | 4.57, met | 6.72, missed |
| step_p05_mv, step_p09_mv, step_p13_mv | 6.77, 7.70, 8.16 | 4.67, 2.29, 7.76 | 4.52, 4.45, 4.57 | 4.02, 3.00, 6.72 |
| Time of the largest excursion after the edge (ns) | 76 (1.3 V, down) | 28 (1.3 V, down) | 31 (1.3 V, down) | 77 (1.3 V, down) |
| CPU (s) | 341 | 369 | 383 | 358 |

### vco

The vco bench feeds the oscillator and its loads (div2, div16, outbuf and the trunk) from the bias cell, so these runs include the bias current of each crossing.

| Figure | ss_cold | ff_hot_low | ss_lowrc | ff_highrc |
| --- | --- | --- | --- | --- |
| f_low_ghz (row vco_low, at most 4.9) | 4.425, met | 4.841, met | no figure (4.935) | 4.340, met |
| f_high_ghz (row vco_high, at least 5.1) | 5.155, met | 5.486, met | no figure (5.561) | 5.063, missed |
| overlap_min (row vco_overlap, at least 0.25) | 0.491, met | 0.700, met | no figure (0.597) | 0.597, met |
| cnode_max_ff (row vco_cnode, at most 330) | 237.4, met | 321.9, met | no figure (243.0) | 316.5, met |
| stress_v (row vco_stress, at most 1.95) | 1.726, met | 1.873, met | no figure (1.973) | 1.900, met |
| drift_mhz (row vco_drift, at most 10) | 4.32, met | 5.08, met | no figure (6.8 from -40 to 27 C, 125 C not read) | 18.58, missed |
| kvco_b0 (MHz/V) | 101.5 | 131.6 | 99.7 | 121.4 |
| CPU (s) | 781 | 833 | 791 | 875 |

### vco at ss_lowrc

ngspice reported 42 errors of the form "2075.72 out of range for cosh" in the line b.xdut.xvtan.bcg, a behavioural source inside the varactor model of one temperature varactor (xvtan), at 125 C. A run with an ngspice error is void, so signoff gave no figure for any of the six rows, and `make crossings` reports the bench as broken. ff_hot_low, also at 125 C, ran without it.

The figures in parentheses are from the tables that the run left in its folder, put through benches/vco_post.py by hand. They count for nothing, but they show two rows that would be missed even without the errors. The lowest band reaches only 4.935 GHz at 0.4 V against 4.9, because low capacitance speeds the tank up, and the band nearest 5.0 GHz at 0.9 V is band 15, the last one (lock near 1.04 V). The top varactor level's gate reaches 1.973 V above ground in band 0, against 1.95 V. The bench draws 9.76 mA from the supply (oscillator, dividers, output buffer and bias cell), against 6.30 mA at ss_cold and 10.63 mA at ff_hot_low, because the bias cell delivers 37.0 uA at this crossing and the oscillator's tail mirrors it 220 times, so the swing and the stress grow with it. The oscillator was not changed, and the crossing stands as an open item.

### vco at ff_highrc

The highest band reaches 5.063 GHz against 5.1, and the band nearest 5.0 GHz at 0.9 V is band 0, the first one (lock near 0.98 V). That band moves by 18.58 MHz from -40 to 125 C (4.987, 4.997 and 5.006 GHz), against 10 MHz. The bias cell delivers 12.06 uA at this crossing, so the tail carries about 2.7 mA, the tank swings only 0.256 V peak on a 1.45 V common mode and the bench draws 6.35 mA. High capacitance slows the tank and puts the whole tuning range low. The temperature varactors were likely set for the common-mode fall at the normal bias current, so with this smaller tail they no longer cancel the drift. These causes are read from the figures and were not isolated by separate runs. The oscillator was not changed, and both rows stand as open items at ff_highrc.

## Missed rows

### Gear shift at ss_cold, ff_hot_low and ff_highrc (shift_step)

The shift moves node P by 8.16 mV at ss_cold, 7.76 mV at ff_hot_low and 6.72 mV at ff_highrc, against the 5 mV of the row. Every peak is a downward excursion at the 1.3 V preset. The filter notes give 3.60 mV at ss and 3.97 mV at ff for the same pump and filter, and ss_lowrc reads 4.57 mV here. At the two cold crossings with high resistance and capacitance (ss_cold and ff_highrc) the 1.3 V peak comes 76 to 77 ns after the edge, and at ss_cold the 0.5 and 0.9 V presets also rise by 6.8 and 7.7 mV. That is well after the Cp switches close (about 20 ns) and the pump's code delay (about 30 ns, longer with high resistance and capacitance), so it looks like a slow settling of the buffer or pump rather than switch charge. At ff_hot_low the peak comes 28 ns after the edge, near the time when the pump's delayed code change lands. Neither cause was isolated by a separate run, and the pump and filter were not changed. The row stands as an open item at these three crossings.

### Buffer phase margin at ff_highrc (cmbuf_margin)

The follower's margin is 51.1 degrees at a 0.6 V input, against 60, with the crossover at 130 MHz there (57.5 degrees at 0.8 V). At ff, which differs only in the resistor and capacitor corner, the margin is 65.9 degrees at 82 MHz. The likely cause is the zero resistor of the Miller compensation (res_high_po, about 6.6 kOhm), which rises by about 14 % and moves the zero down, so the loop gain above it lifts the crossover toward the summing mirror's pole and the output load. This was not confirmed by a separate run. ff_hot_low (60.4 degrees) and ss_lowrc (61.5 degrees) clear the row by little. The buffer was not changed, and the row stands as an open item at ff_highrc.

## Bias current at the crossings

The beta multiplier's outputs range from 12.1 to 37.0 uA over the crossings, against 19.5 to 21.1 uA at the sign-off corners (bias notes). Its current goes as 1/(mobility times R squared). The sign-off corners pair high resistance with 125 C and low resistance with -40 C, so the two effects cancel, and the crossings pair them the other way. No row holds these currents, so none is missed, but every block bench except vco feeds its bias pin from an ideal 20 uA source and does not see the spread. The vco bench takes its bias from the bias cell, so its rows above include it.

Scratch runs show what the spread does to the other users. They are copies of the outbuf, cmbuf and div decks under build/ with each bench's 20 uA source replaced by a parameter, run with `signoff sim` on a copy of crossings/crossings.toml and `--at ibias=` the bias cell's output at that crossing. They are not part of the project.

| Scratch run, bias cell's current | ss_cold, 13.11 uA | ff_hot_low, 31.44 uA | ss_lowrc, 37.02 uA | ff_highrc, 12.06 uA |
| --- | --- | --- | --- | --- |
| outbuf swing_mv (row at least 400) | 508, met | 616, met | 531, met | 519, met |
| outbuf idd_ma (row at most 5.0) | 2.72, met | 4.72, met | 3.84, met | 2.79, met |
| outbuf cin_ff (row at most 20) | 15.2, met | 16.8, met | 16.3, met | 15.2, met |
| outbuf swing_weak_mv, 0.5 V peak drive | 416 | 417 | 374 | 429 |
| cmbuf gbw_mhz (row at least 40) | not run | not run | 58.9, met | 36.7, missed |
| cmbuf pm_deg (row at least 60) | not run | not run | 64.9, met | 81.5, met |
| cmbuf idd_ua (row at most 200) | not run | not run | 340.4, missed | 110.2, met |
| cmbuf follow_err_mv (row at most 10) | not run | not run | 33.2, missed | 0.07, met |
| div ratio, tap_ratio (rows exactly 32 and 16) | 32, 16, met | 32, 16, met | 32, 16, met | 32, 16, met |
| div restart_delay_ps (row 500 to 2000) | 1523 to 2178, missed | 830 to 1059, met | 1147 to 1359, met | 688 to 859, met |
| div delay_ns | 0.999 | 0.680 | 0.880 | 0.597 |
| div idd_div2_ma | 0.806 | 1.350 | 1.325 | 0.664 |

The output buffer meets its rows with the real bias at every crossing. The dividers still divide by 32 and 16 everywhere, but at ss_cold the smaller div2 tail (0.81 mA) slows the divider to 1.0 ns, and one release takes 2178 ps against the 2000 ps of div_restart. Its tail leaves saturation at ss_lowrc (tail node 0.10 V), so the extra bias current buys little there. The buffer's margin at ff_highrc recovers with the real bias (81.5 degrees), but its crossover falls to 36.7 MHz, under the 40 MHz of cmbuf_gbw, so in the loop at that crossing the buffer misses a row either way. At ss_lowrc the real bias of 37.0 uA raises the buffer's current to 340 uA against 200 uA, and its following error to 33.2 mV against 10 mV. The bias cell was not changed. The spread stands as an open item, and the bias outputs at the crossings are a case for the bias cell and for every bench that feeds a block from an ideal source.

## Other observations

At ss_cold and ss_lowrc, as at ss, the lock detector's tau is about 179 ps and fb 150 ps early or late is not flagged (0 of 8 each way). At ff_hot_low only fb 150 ps late is flagged. The rows ask for no flag at 60 ps and a flag at 400 ps, and both hold. The detector's pulse-width difference, its share of the static phase error, has a sigma of 9.10 ps at ss_cold against 4.43 ps at tt, and no static phase row is taken there.

At ff_hot_low the pump's systematic mismatch is 0.37 %, against 0.01 to 0.05 % elsewhere, still inside 1 %.

The output buffer's swing with the weakest tank drive (0.5 V peak) is 362 mV at ss_lowrc and 400 mV at ff_hot_low. The row is taken at 0.8 V peak drive, where it is met.

## Open cases

These cases were not mended here, and each stands open until its block is mended and the case kept as a row of the project's configuration.

| Case | Block | Figure against limit | Run |
| --- | --- | --- | --- |
| shift_step at ss_cold, ff_hot_low, ff_highrc | pump, filter, buffer | 8.16, 7.76, 6.72 mV against 5 mV | shift bench, schematic |
| cmbuf_margin at ff_highrc | cmbuf | 51.1 against 60 degrees | cmbuf bench, schematic |
| vco at ss_lowrc | vco | no figure (ngspice cosh errors in a varactor), and from its tables f_low 4.935 GHz against 4.9 and stress 1.973 V against 1.95 V | vco bench, schematic |
| vco_high and vco_drift at ff_highrc | vco, bias | 5.063 against 5.1 GHz, 18.58 against 10 MHz | vco bench, schematic |
| Bias outputs of 12.1 to 37.0 uA at the crossings | bias and its users | no row; with it, cmbuf_gbw 36.7 against 40 MHz at ff_highrc, cmbuf_current 340 against 200 uA and cmbuf_follow 33.2 against 10 mV at ss_lowrc, and div_restart 2178 against 2000 ps at ss_cold | bias bench, and scratch copies of the cmbuf and div benches, schematic |

