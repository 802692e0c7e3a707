# Reference spur (pfdcp bench)

The pfdcp bench (benches/pfdcp.py) measures the ripple that the detector, pump, buffer and filter leave on node P in lock, and turns it into the reference spur with the oscillator gain measured in the same bench at the same corner. It is a command bench on the schematic netlists of pfd, cpbuf, lf, vco, bias, div2, div16 and outbuf. The rows spur_pass and spur_mult hold the printed spur_pass_dbc and spur_mult_dbc to at most -45 dBc at ss.

## How the bench works

For each gear the bench first finds the static offset at vctrl 0.4, 0.9 and 1.4 V with the static phase search (lakcap/static.py), which holds P and X and finds the fb offset at which a cycle leaves no net charge on P. The voltage whose offset is largest in size is the one that the spur is taken at, and its offset is the one that fb is held at.

At that voltage the oscillator is run with its loads as in the block runs' tuning (bias cell, div2, div16, outbuf, trunk and fb and tap loads). A bounded search finds the band nearest 5.0 GHz there. It counts bands 8 and 9, goes to the band their step points to with its two neighbours, and then to the neighbours of the nearest band found, for at most four rounds. Every point is a transient of its own from the operating point and a current kick, counted from 3 to 5.2 ns. Kvco is the slope between the chosen voltage less and plus 50 mV in that band. The oscillator's load on vctrl is then measured at the chosen voltage in that band with the block runs' settled ramps of both signs, the method that gives the oscillator's share of the model's cnode figure.

The ripple run holds the detector, one cpbuf instance and the filter in the gear's codes (passive: ry_en low and the buffer off, multiplier: ry_en high and the buffer on). Reference and fb come from PWL sources through kit buffers (sky130_fd_sc_hd__buf_2) with fb held at the static offset, and the lock detector's input pins and 10 fF of wire load UP and DN. The pump's and the buffer's references are 20 uA bench currents. Node P is free. It carries the oscillator's measured load as a capacitor and the analog top's wire, because a running oscillator on node P would need 5 ps steps over the whole run. P, X and the buffer output start at the chosen voltage. The run lasts eight reference cycles with steps of at most 10 ps. At 20 ps, with the extracted pump and buffer, the interpolated fb edge at the detector's pins landed 1.01 ps off the offset asked in the multiplier gear at ss (-14.24 against -15.25 ps), which the bench's 1 ps check refused (clean-clone CI run of commit b80c006). At 10 ps the same run gives -15.10 ps, and the passive gear -11.13 against -11.19 ps, at about the same CPU (direct ngspice on that run's decks).

The spur arithmetic is in lakcap/spur.py. Over four whole cycles from 1 ns before the fourth reference edge, P is resampled onto 4096 points a cycle. The drift is the slope of the four cycle means, which a periodic ripple does not move, and it is removed. The amplitude A_n of harmonics 1 to 5 comes from a DFT over exactly those cycles, and each gives a sideband of 20 log10(Kvco A_n / (2 n f_ref)) by narrowband FM. The largest is the spur.

A gear with no static offset at one of the voltages gets no spur figure, which fails its row, and the other gear's runs go on. The bench fails when fb reaches the detector more than 1 ps from the offset, when UP or DN do not pulse once a cycle, or when a cycle mean of P leaves the 50 mV span that Kvco is taken over. At first a gear with no offset failed the whole bench, which at ss voided the passive gear's figure as well (clean-clone CI run of commit 0954602).

## Printed figures

| Figure | Meaning |
| --- | --- |
| offset_GEAR_04_ps, _09_ps, _14_ps | Static offset at 0.4, 0.9 and 1.4 V, fb late positive |
| vctrl_GEAR_v, offset_GEAR_ps | Chosen voltage and its offset |
| offset_GEAR_pins_ps | fb offset at the detector's pins in the ripple run |
| band_GEAR, freq_GEAR_ghz | Band nearest 5.0 GHz at the chosen voltage, and its frequency there |
| kvco_GEAR_mhz_v | Oscillator gain over the chosen voltage plus and minus 50 mV |
| cnode_vco_GEAR_ff | Oscillator load on node P at the chosen voltage |
| ripple_GEAR_hN_uv, spur_GEAR_hN_dbc | Amplitude and sideband of harmonic N |
| drift_GEAR_mv_us | Drift of P removed before the DFT |
| spur_GEAR_harmonic, spur_GEAR_dbc | Worst harmonic and the spur (the rows) |
| cpu_RUN_s, cpu_total_s | CPU seconds of each ngspice run and in all |

## Results

Every figure is from `signoff sim signoff/lakcap.toml pfdcp` on the schematic, unless it is named as a scratch run.

| Figure | tt | ss |
| --- | --- | --- |
| Passive static offset at 0.4, 0.9, 1.4 V (ps) | -201.70, 9.52, 242.61 | -378.82, 4.51, 545.63 |
| Multiplier static offset at 0.4, 0.9, 1.4 V (ps) | -298.65, 14.77, 439.97 | -555.50, 12.73, none |
| Chosen voltage, both gears (V) | 1.4 | 1.4 (passive) |
| Band and frequency at 1.4 V | 8, 4.98900 GHz | 3, 4.99876 GHz |
| Kvco at 1.4 V (MHz/V) | 36.67 | 10.89 |
| Oscillator load on P at 1.4 V (fF) | 94.6 | 75.8 |
| Passive A_1 (mV), spur_pass_dbc | 3.487, -67.76 | 12.934, -66.92 |
| Multiplier A_1 (mV), spur_mult_dbc | 2.081, -72.25 | not measured |
| CPU in all (s) | 167 | 104, the multiplier gear's ripple not run |

The fundamental is the worst harmonic in every case. The passive ripple is a pair of sharp excursions in each cycle, while UP or DN alone and then the overlap run, and it decays through RX and the node capacitance over the rest of the cycle, so its higher harmonics stay near the fundamental's size (at tt 3.49, 1.17, 0.87, 1.50 and 2.14 mV).

At both corners the largest static offset lies at 1.4 V, where the band curves flatten and Kvco is lowest, so the rows are read where the oscillator turns the ripple into the smallest spur. At 0.4 V the passive gear gives -60.07 dBc at ss (scratch ripple run at -384.70 ps, the offset that an earlier version of the static search gave, with band 1, Kvco 78.96 MHz/V and 232.2 fF, as the bench measures them there), which is the larger spur but still inside -45 dBc.

### CPU

The CPU seconds below were taken on a machine shared with other runs, and the same run took up to twice as long when the machine was busy, as it was during the tt run.

| Run | tt | ss |
| --- | --- | --- |
| static_pass, static_mult | 33, 29 | 19, 22 |
| search_14_0, search_14_1 | 9, 6 | 9, 15 |
| kvco_14, node_14 | 10, 10 | 8, 8 |
| ripple_pass, ripple_mult | 36, 35 | 24, not run |

A second chosen voltage adds about 40 s of oscillator runs. With both gears measured at ss the bench should take about 150 s.

### Accuracy

Between the pulses nearly every time point of the ripple run sits at the largest step, so the step sets the run's cost. At ss (the passive ripple deck of the bench, rerun by ngspice) a 10 ps step gives -66.89 dBc, 20 ps gives the same with every harmonic within 0.06 dB in 41 % fewer iterations, 40 ps moves the fifth harmonic by 0.32 dB and 50 ps the spur by 0.14 dB. Analysing the same records from the fourth reference edge in place of the fifth moves the spur by 0.03 dB at ss, and at tt (the passive gear at 20 ps, scratch run of the bench's ripple with nine cycles) by 0.02 dB, with the third harmonic 0.47 dB lower. At tt the 20 ps step moves the passive spur by 0.17 dB and the multiplier spur by 0.01 dB against 10 ps. The bench therefore takes three settling cycles and a largest step of 20 ps. Starting from the third edge moves the passive spur at tt by 0.8 dB, so three settling cycles are the fewest.

## Multiplier gear at ss: no static offset at 1.4 V

At ss the static phase search finds no zero at 1.4 V in the multiplier gear. The charge of a cycle is -72.70 fC with fb 100 ps early, -64.88 fC with fb 100 ps late and -20.12 fC at the search's limit of 800 ps late. The bench then prints no multiplier figures, so spur_mult has no figure at ss.

In a DC operating point of the same deck at 1.4 V the buffer output follows X within 0.15 mV and the pump leaks under 4 nA, so the charge is lost in the pulses. The idle UP units' drains (spb) sit at 1.54 V, only 0.14 V above P, with 1.71 V of supply at 125 C, so the UP sources and switches have little headroom at the top of the window. A scratch run of the held deck with fb later in 200 ps steps (an earlier version of the search's deck, without its warm-up cycle) gave -76.85, -62.35, -45.96, -31.48, -15.13 and 2.43 fC at 0, 200, 400, 600, 800 and 1000 ps, so the zero lies near 985 ps, past the search's limit.

Attempts, all at ss on the schematic:

1. The bench as built (`signoff sim signoff/lakcap.toml pfdcp --corner ss`). No static offset at 1.4 V, so no spur_mult_dbc. The passive gear gives -66.90 dBc.
2. Scratch ripple run of the multiplier gear at 0.4 V, the worst voltage with a static offset (-559.76 ps from the earlier search, against -553.81 ps now), with band 1, Kvco 78.96 MHz/V and 232.2 fF: -67.20 dBc (A_1 1.728 mV). It meets the limit, but it is not the voltage that the row is defined at.
3. Scratch ripple run of the multiplier gear at 1.4 V with fb held at the estimated zero of 985 ps, band 3, Kvco 10.89 MHz/V and 75.8 fF: -75.43 dBc (A_1 4.855 mV). With fb held at 800 ps it gave -78.53 dBc. The ripple itself meets the limit, but a static phase error near 1 ns is far past the lock detector's threshold, so the loop does not count as locked there.

The spur row is therefore held back by the pump's headroom at 1.4 V at ss, not by the ripple. The pump needs its UP units to deliver their charge up to 1.4 V at 1.71 V and 125 C, for example with less drop across the UP sources (a lower overdrive or a low-threshold device) or with an idle UP drain that follows P. A static search whose limit reaches past 1 ns would give the multiplier gear a figure at ss, but with about 1 ns of static phase error.
