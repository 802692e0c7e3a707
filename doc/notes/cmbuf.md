# cmbuf design notes

cmbuf is a two-stage Miller op-amp wired as a unity-gain follower. The input stage has an lvt PMOS pair and an lvt NMOS pair on one 24 uA tail. A PMOS steering transistor, with its gate at a 0.7 V reference, hands the tail from the PMOS pair to the NMOS pair as the common mode rises, so one pair always conducts over 0.4 to 1.4 V. The pairs fold into a cascoded summing stage with an NMOS mirror, and a PMOS common-source stage with a 75 uA sink drives the output. The output is tied to the inverting inputs on the mirror side of the summing stage. The Miller capacitor (about 0.5 pF) has a 6.6 k resistor in series, which puts a zero below the crossover and gives the margin.

The PMOS input pair has its well on vdd, not on the tail node. When en is low, every bias line is parked at the rail that turns its devices off, the tail node is pulled low and the output PMOS gate is pulled to vdd, so the output floats and the cell draws no supply current.

## Results

All figures are from the schematic, cmbuf bench, signoff sim at each corner, with the filter on its 10 pF ladder (RY at code 7 is now 41.8 k at tt, against 26.1 k before). The supply current includes the 20 uA bias input.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| follow_err_mv | 0.36 | 1.14 | 0.23 |
| gbw_mhz | 65.1 | 49.9 | 81.9 |
| pm_deg | 69.6 | 73.7 | 65.2 |
| idd_ua | 188 | 193 | 185 |
| off_leak_na | 0.002 | 0.29 | 0.0001 |

The lighter RY moved the crossover by at most 0.5 MHz and the margin by at most 0.7 degrees against the 8 pF filter's ladder.

The input offset was estimated outside signoff with direct ngspice runs of the kit's mismatch models (tt_mm, 20 seeds, follower with the cmbuf bench's load). Its 3 sigma is 5.8 mV at 0.4 V input and at most 6.2 mV over the window (near 1.1 V), with a mean between -0.5 and -0.35 mV, against the 8 mV budget. Twenty seeds give the sigma to about 15 %.

Enabled with node X on 8 pF and the output starting from 0 V into 0.6 pF, the buffer moves X by -2.1, -4.6 and -4.7 mV at 0.5, 0.9 and 1.3 V (direct ngspice, tt), and by at most -5.2 mV at ss and ff. Its output reaches the input within 140 ns at tt and 148 ns at ss, inside the 205 ns precharge.

## Design failures met

Bias mirrors in triode. The first sizing ran the 20 uA diode and the PMOS mirrors at 0.4 V or more of overdrive, so the 10 uA and 5 uA copies sat in triode and the tail came out at 14 uA (direct ngspice, tt). The diode and mirrors were widened to about 0.2 V of overdrive.

Offset above budget. With a 60 um2 lvt PMOS pair, the 3 sigma offset was 9.2 mV in the PMOS region (tt_mm, 23 seeds). The lvt PMOS has about twice the threshold mismatch of the standard device. The pair was raised to 120 um2 and the NMOS pair to 42 um2, and the summing mirror was lengthened.

Phase margin falling to 36 to 48 degrees at high common mode (ac in the follower, tt). The output must sit on the non-diode side of the summing mirror, so the inverting input is on the mirror side and the mirror pole lies inside the feedback loop. At high common mode the mirror carries only the top current less half the tail, and its pole drops. The top sources were raised from 20 to 28 uA, so the mirror keeps 16 uA there.

Offset back above budget after shortening the sources. With 2 um long top sources the 3 sigma offset rose to 9.2 mV (tt_mm, 20 seeds). The two top sources went back to 4 um and 102 um2 each, which gave 7.2 mV. They add little to the start-up time because the kick transistor below does the large-signal slewing.

Slow power-up. From en high, the output took about 200 ns to reach the input with 0.6 pF on it (transient of the cell alone, tt), longer than the 16-cycle precharge of the gear shift. The PMOS sources were shortened to 2 um, a kick transistor pulls the PMOS line down while it is above about 0.6 V, and the cascode and reference lines are parked at the side they settle from.

Phase margin of 49 to 57 degrees (cmbuf bench, all corners), worst at ff near 0.9 V. The summing mirror's pole sits inside the loop. A faster mirror (10 um by 1.5 um) reached 62 degrees but raised the 3 sigma offset to 10.4 mV (tt_mm, 20 seeds), because the mirror then dominates the offset. The mirror was kept at 5 um by 3 um, and the Miller capacitor went from 0.4 to 0.5 pF with the zero resistor from 4.7 to 6.6 k, which gives 65 degrees or more.

Supply current of 207 to 215 uA (cmbuf bench, all corners). The output sink went from 90 to 75 uA and the three 5 uA bias lines to 2.5 uA. Halving the 10 uA PMOS reference as well made its narrower diode drift, and the tail fell to 16 uA, so it was kept. The NMOS pair went from 14 um by 3 um to 21 um by 2 um at the same area, which keeps the crossover above 45 MHz at ss when the tail has moved to the NMOS pair.

Charge into node X at enable of +31 mV at 1.3 V and +8 to +20 mV lower in the window (direct ngspice, tt, X on 8 pF). The PMOS pair's well was tied to the tail, which rises by about 0.8 V at enable, and the gate-to-well charge of the 120 um2 pair went into X. With the wells on vdd the figure fell to -2 to -5 mV, and the follow error, margin and offset stayed within their rows. The tail node then had no DC path while disabled, so an NMOS now parks it low.

## Open items

The cmbuf bench took 13 CPU-minutes at tt (signoff sim, bench cmbuf, 801 s of CPU before it was stopped, with other runs on the machine). Its DC sweep of the follower in 5 mV steps fell back on dynamic gmin stepping at almost every one of its 201 points. In 20 mV steps (51 points) the sweep converges from one point to the next, takes about 10 s, and gives the same following error (0.360 mV at tt, against 0.36 in the CI run of f6d9b75), and the whole deck takes 29 s with the same crossover and margin at every common-mode voltage (direct ngspice on the bench's own deck, tt). The error is a smooth function of the input over the window, so 20 mV steps resolve its largest value.

That figure was taken without the simulator settings that signoff gives its runs. Under them (the HSPICE compatibility mode of ngspice among them) the same deck falls back on gmin stepping at most of the 51 points and takes 204 s at tt, against 21 s without them (direct ngspice on the bench's deck with and without signoff's start-up file). In 0.1 V steps (11 points) it takes 52 s and gives the same following error, supply current, crossover and margin to every printed digit (0.3604 mV, 188.39 uA, 65.11 MHz, 69.61 deg at tt). The sweep now takes 0.1 V steps.

The body effect on the PMOS pair raises its threshold by about 0.15 V. The follow error stays below 1.2 mV over 0.3 to 1.5 V at every corner, so both pairs still cover the window, but the crossings (ss with fast PMOS, for example) have not been run.
