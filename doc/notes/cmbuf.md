# cmbuf design notes

cmbuf is a two-stage Miller op-amp wired as a unity-gain follower. The input stage has an lvt PMOS pair and an lvt NMOS pair on one 25 uA tail. A PMOS steering transistor, with its gate at a 0.7 V reference, hands the tail from the PMOS pair to the NMOS pair as the common mode rises, so one pair always conducts over 0.4 to 1.4 V. The pairs fold into a cascoded summing stage with 30 uA top sources and an NMOS mirror, and a PMOS common-source stage with a 70 uA sink drives the output. The output is tied to the inverting inputs on the mirror side of the summing stage. The Miller capacitor (about 0.72 pF) has a 7.3 k resistor in series, which puts a zero well below the crossover and gives the margin.

Every device is written in the schematic as it is drawn: the finger's width as w and the number of fingers as m. The kit's models are binned in width, so each mirror draws its reference and its outputs with one finger width. The PMOS reference, the tail and the top sources are fingers of 4.25 um by 4 um, and the bias diode, its 10 uA copy and the output sink are fingers of 4 um by 2 um.

The PMOS input pair has its well on vdd, not on the tail node. When en is low, every bias line is parked at the rail that turns its devices off, the tail node is pulled low and the output PMOS gate is pulled to vdd, so the output floats. The diodes that hold the steering reference (xmnrf) and the PMOS cascode gate (xmpcb) each have a switch in series, open while en is low, so that their parked lines draw no current. The NMOS cascode gate is parked low, which keeps the parked output gate from driving current through the summing stage. The disabled cell then draws only leakage (Design failures met, Disabled buffer drawing 68 uA).

## Results

The figures below are from signoff sim on the extracted layout of cpbuf with the redrawn buffer (cmbuf bench, a scratch copy of the configuration with cpbuf's layout key, `--out` folder per run), with the filter on its 10 pF ladder and RY at code 7. The supply current includes the 20 uA bias input. The bench biases the pump inside cpbuf and holds node P at 0.9 V, because the rebuilt pump, left unbiased, drew 28 uA at ff through its floating source gates (the CI run of commit 0faa61f read 219.6 uA at ff that way). It takes off the current of a second cpbuf whose pump is biased the same way and whose buffer is disabled, so the difference is the enabled buffer's own current. idd_off_ua is the supply current of a third cpbuf with both parts disabled and the pump unbiased with P at vdd, where the pump draws 6.2 nA at tt, 139 nA at ss and 2.4 nA at ff (direct ngspice of the pump alone, schematic). With P at 0 it drew 28.8 uA at ff.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| follow_err_mv | 0.257 | 1.003 | 0.058 |
| gbw_mhz | 69.1 | 49.3 | 86.7 |
| pm_deg | 70.2 | 73.7 | 68.7 |
| idd_ua | 190.30 | 189.90 | 190.98 |
| idd_off_ua | 0.0074 | 0.158 | 0.0034 |
| off_leak_na | 0.0058 | 0.067 | 0.0043 |
| CPU of the run (s) | 265 | 226 | 243 |

The schematic in its drawn form (signoff sim, bench cmbuf, schematic) gives the following.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| follow_err_mv | 0.260 | 1.009 | 0.059 |
| gbw_mhz | 70.5 | 51.2 | 88.6 |
| pm_deg | 81.1 | 83.3 | 79.1 |
| idd_ua | 190.28 | 189.88 | 190.96 |
| idd_off_ua | 0.0066 | 0.149 | 0.0025 |
| CPU of the run (s) | 230 | 191 | 223 |

Before the off-current fix the schematic gave 0.26 mV, 70.6 MHz, 80.9 degrees and 190.28 uA at tt (the same bench), so the enabled buffer is unchanged. The margin on the extracted cell is 4 to 5 degrees higher than on the first drawing (65.8, 69.2 and 64.6 degrees at tt, ss and ff), with 26.7 fF of wiring on o1 against 40 fF. The bench reads the loop at 0.4, 0.6, 0.8, 1.0, 1.2 and 1.4 V. Between those points the margin dips where both pairs conduct and the crossover peaks. On the first drawing it was lowest at 0.7 V, 64.3 degrees at tt and 63.3 at ff (direct ngspice on the bench's deck, extracted netlist of the first drawing). On the redrawn cell it is lowest at 0.75 V, 69.1 degrees at tt and 67.4 at ff, with the crossover at 89 and 107 MHz (direct ngspice on the bench's deck from the runs above, the loop alone at 0.6 to 0.8 V in 50 mV steps, 128 and 119 s of CPU).

The input offset was estimated outside signoff with direct ngspice runs of the kit's mismatch models (MC_MM_SWITCH=1 on the tt models, seeds 1 to 20, follower with the cmbuf bench's load) on the extracted netlist, where every finger is a device of its own and draws its own mismatch. The runs used the netlist of attempt 14 below (the first drawing), whose DC circuit is the design's less the off-current switches, which are open only while disabled. The 3 sigma offset is 4.2 mV at 0.4 V and 6.0 mV at 1.1 V, the largest over 0.4, 0.7, 0.9, 1.1 and 1.4 V, with means between -0.43 and +0.13 mV, against the 8 mV budget. Twenty seeds give the sigma to about 15 %.

The enable was checked on the first drawing with a deck of its own (direct ngspice, extracted netlist): X on 8 pF, the output from 0 V into 0.6 pF, en through a kit inverter. The output comes within 5 mV of X 67, 69 and 96 ns after enable at 0.5, 0.9 and 1.3 V at tt, 96, 94 and 130 ns at ss, and 47, 51 and 69 ns at ff. The cell before the re-sizing gives 56, 65 and 79 ns at tt, 92, 91 and 114 ns at ss, and 40, 50 and 60 ns at ff on the same deck, so the larger Miller capacitor adds up to 17 ns at tt and 16 ns at ss, well inside the 205 ns precharge. X moves by at most -4.7 mV at tt and -5.3 mV at ss, as before.

## Design failures met

Bias mirrors in triode. The first sizing ran the 20 uA diode and the PMOS mirrors at 0.4 V or more of overdrive, so the 10 uA and 5 uA copies sat in triode and the tail came out at 14 uA (direct ngspice, tt). The diode and mirrors were widened to about 0.2 V of overdrive.

Offset above budget. With a 60 um2 lvt PMOS pair, the 3 sigma offset was 9.2 mV in the PMOS region (tt_mm, 23 seeds). The lvt PMOS has about twice the threshold mismatch of the standard device. The pair was raised to 120 um2 and the NMOS pair to 42 um2, and the summing mirror was lengthened.

Phase margin falling to 36 to 48 degrees at high common mode (ac in the follower, tt). The output must sit on the non-diode side of the summing mirror, so the inverting input is on the mirror side and the mirror pole lies inside the feedback loop. At high common mode the mirror carries only the top current less half the tail, and its pole drops. The top sources were raised from 20 to 28 uA, so the mirror keeps 16 uA there.

Offset back above budget after shortening the sources. With 2 um long top sources the 3 sigma offset rose to 9.2 mV (tt_mm, 20 seeds). The two top sources went back to 4 um and 102 um2 each, which gave 7.2 mV. They add little to the start-up time because the kick transistor below does the large-signal slewing.

Slow power-up. From en high, the output took about 200 ns to reach the input with 0.6 pF on it (transient of the cell alone, tt), longer than the 16-cycle precharge of the gear shift. The PMOS sources were shortened to 2 um, a kick transistor pulls the PMOS line down while it is above about 0.6 V, and the cascode and reference lines are parked at the side they settle from.

Phase margin of 49 to 57 degrees (cmbuf bench, all corners), worst at ff near 0.9 V. The summing mirror's pole sits inside the loop. A faster mirror (10 um by 1.5 um) reached 62 degrees but raised the 3 sigma offset to 10.4 mV (tt_mm, 20 seeds), because the mirror then dominates the offset. The mirror was kept at 5 um by 3 um, and the Miller capacitor went from 0.4 to 0.5 pF with the zero resistor from 4.7 to 6.6 k, which gives 65 degrees or more.

Supply current of 207 to 215 uA (cmbuf bench, all corners). The output sink went from 90 to 75 uA and the three 5 uA bias lines to 2.5 uA. Halving the 10 uA PMOS reference as well made its narrower diode drift, and the tail fell to 16 uA, so it was kept. The NMOS pair went from 14 um by 3 um to 21 um by 2 um at the same area, which keeps the crossover above 45 MHz at ss when the tail has moved to the NMOS pair.

Charge into node X at enable of +31 mV at 1.3 V and +8 to +20 mV lower in the window (direct ngspice, tt, X on 8 pF). The PMOS pair's well was tied to the tail, which rises by about 0.8 V at enable, and the gate-to-well charge of the 120 um2 pair went into X. With the wells on vdd the figure fell to -2 to -5 mV, and the follow error, margin and offset stayed within their rows. The tail node then had no DC path while disabled, so an NMOS now parks it low.

Supply current of 207.6 uA and margin of 55.0 degrees on the extracted cell (cmbuf bench, tt, extracted layout of commit 7a282de, against 188.4 uA and 70.8 degrees on the schematic). The current came from the drawn fingers. The kit's models are binned in width, and the 30 um sink drawn as four 7.5 um fingers no longer carried 3.75 times the current of the bias diode drawn as two 4 um fingers. The margin came from wiring capacitance on o1 (about 25 fF) and from 5.3 fF between the output and o1. At ss the crossover fell to 48.3 MHz and at ff the margin fell to 48.9 degrees at 0.7 V, a common mode between the bench's points where both pairs conduct and the crossover peaks. The fix writes every device in its drawn form, draws each mirror with one finger width, shortens the output device and re-tunes the compensation. The attempts below are direct ngspice runs of the cmbuf bench's deck on the extracted netlist, reduced to the operating point and the loop gain at the common modes shown. Values that the layout did not yet carry (Miller capacitor, zero resistor, output device, a tail or sink finger) were edited in the extracted netlist. The crossover is the smallest over 0.4, 1.0 and 1.4 V at ss, and the margin the smallest over 0.6, 0.7 and 0.8 V.

| Attempt | Change | ss crossover (MHz) | tt margin (deg) | ff margin (deg) | Current at tt (uA) |
| --- | --- | --- | --- | --- | --- |
| 1 | as drawn, 0.5 pF and 6.6 k | 48.3 | 54.3 | 48.9 | 207.6 |
| 2 | zero resistor 4.7 k | 37.5 | | 54.9 | 207.6 |
| 3 | zero resistor 9.4 k | | | 14.0 | 207.6 |
| 4 | 0.65 pF with 4.7 k | 32.2 | | 66.4 | 207.6 |
| 5 | output device 20 um by 0.15 um | 41.4 | | 66.1 | |
| 6 | as 5 with 8.5 k | 55.0 | | 54.6 | |
| 7 | drawn form with matched fingers, 20 uA tail, 70 uA sink, output as in 5 | 35.4 | | 68.5 | 185.5 |
| 8 | as 7 with 8.5 k | 45.5 | 63.4 | 65.7 | 185.5 |
| 9 | as 7 with 0.58 pF and 8.5 k | 44.1 | 67.4 | 70.3 | 185.5 |
| 10 | as 9 with the output device at 0.18 um | | 59.0 | 58.1 | 185.5 |
| 11 | as 10 with 8.0 k | 44.7 | 64.5 | | 185.5 |
| 12 | as 10 with 1.06 pF and 8.7 k | 46.1 | 66.6 | 67.9 | 185.5 |
| 13 | as 10 with a 25 uA tail and a 60 uA sink, 8.0 k | 50.5 | 53.4 | | 180.2 |
| 14 | as 10 with a 25 uA tail, 1.06 pF and 7.5 k | 45.8 | 69.0 | | 190.3 |
| 15 | as 14 with 0.72 pF and 7.3 k | 46.6 | 64.3 | 63.3 | 190.3 |

Attempt 9 passed every row on the extracted cell at tt (0.125 mV, 57.7 MHz, 68.1 degrees, 185.5 uA, signoff sim), but its 0.15 um output device leaked 0.148 nA at tt and 8.77 nA at ss with the buffer off (leakage deck at ss, extracted), against 0.29 nA at ss before. At 0.18 um it leaks 0.091 nA at ss (0.186 nA at 0.25 um). Attempt 14 passed every row with the most margin (cmbuf bench, extracted: 64.0 MHz and 70.6 degrees at tt, 46.0 MHz and 74.8 degrees at ss, 78.5 MHz and 71.0 degrees at ff), but its 1.06 pF capacitor slowed the enable. The output slews at the summing stage's current divided by the Miller capacitor, and at ss with the input at 1.3 V it came within 5 mV of the input 179 ns after enable, against 114 ns before (the enable deck under Results). Attempt 15 is the design. Between attempts 11 and 15 the capacitor was also tried at 0.88 pF and the resistor from 7.3 to 8.9 k. Along each of these lines every MHz gained at ss cost about 1.3 degrees at tt, and a larger capacitor raised the line by 2 to 4 degrees. A 10 uA smaller sink lowered it by about 3 degrees. The tail made no difference to the trade, but the 25 uA tail brings the largest 3 sigma offset over the window down from 7.2 mV (0.4 V) to 6.0 mV (1.1 V), 20 seeds each.

Gear-shift step above 5 mV on the extracted cell (shift bench, signoff sim, extracted: 6.10 mV at tt, 5.16 mV at ss, 5.87 mV at ff, worst at P = 1.3 V). The cause lies in the pump's wiring, not in the buffer. The figures below are direct ngspice runs of the shift bench's deck at tt, with capacitors removed from the extracted netlist of the design.

| Run | step_max_mv |
| --- | --- |
| cpbuf schematic with this cmbuf | 2.98 |
| extracted, before the re-sizing | 6.22 |
| extracted, the design | 6.10 |
| the design without the buffer's wiring capacitance (every capacitor on a buffer net, x or bo) | 6.16 |
| the design without the pump's wiring capacitance (every capacitor on a pump net or p) | 3.15 |
| the design without the 116 fF on p alone | 3.18 |
| the design without the 44.6 fF from p to the pump's switch nodes sn0 to sn2 and sp0 to sp2 | 4.08 |

The pump's code moves at the gear edge (from 150 uA to 100 uA), and its switch nodes swing and couple charge into P through the wiring. The buffer before the re-sizing and the design differ in compensation, output stage and currents, yet their steps differ by 0.12 mV, so the buffer has little hold on this figure. The fix belongs to the pump's layout, which must keep P's wiring away from the switch nodes or shield it.

With the rebuilt pump (drawn from its table, 7.3 pF of wiring in cpbuf) and the redrawn buffer, the extracted cell gives 15.28 mV at tt (signoff sim, bench shift, tt, extracted, 58 s of CPU), against 3.00 mV on the schematic (the same bench, schematic, 88 s). Direct ngspice on that run's deck gives 15.28 mV without the buffer's wiring capacitance (every capacitor on a buffer net, x or bo, 90 of the reduced netlist's 921) and 3.10 mV without the pump's (every capacitor on a pump net or p, 773), about a minute of CPU each. The miss still lies in the pump's wiring. ss and ff have not been run with this drawing.

Disabled buffer drawing 68 uA. With en low and its input and output held at 0.9 V the buffer drew 68.2 uA at tt, 48.7 uA at ss and 97.1 uA at ff (direct ngspice of cmbuf alone, en low, its bias pin fed from a kit mirror, schematic). Each parking device pulled a diode-connected bias line to the rail that its diode holds it away from: at tt 53.6 uA ran through xmvref_off into xmnrf, 7.7 uA through xmvbn_off into xmncb and 6.9 uA through xmvbp_off into xmpcb. The passive gear runs with the buffer disabled, so all of it was lost there.

A switch in series with each of the three diodes, open while en is low, brought the figure at 0.9 V down to 0.091 uA at tt. With the input and output at 0.4 and 1.4 V the cell still drew 3.2 and 10.6 uA at tt, 4.8 and 13.5 uA at ss and 3.5 and 8.7 uA at ff (the same deck). The output gate o1 is parked at vdd, and with both cascode gates parked on, current ran from it through xmn8 into the feedback mirror, and through xmp6, the NMOS pair and xmp5 into a1, which turned the mirror on. A further switch parking the NMOS tail gate sw changed nothing, because the current does not pass the tail. The NMOS cascode gate vbn is therefore parked low through an NMOS switch instead of high, which turns xmn7 and xmn8 off and cuts both paths, and xmncb, whose gate is then at 0 V, needs no switch. The disabled buffer now draws 0.35, 0.35 and 0.36 nA at 0.4, 0.9 and 1.4 V at tt, 8.5, 8.4 and 8.4 nA at ss and 0.14 nA at ff (the same deck, under a second of CPU each).

vbn now restarts from below, against the choice recorded under Slow power-up, so the enable was compared on one deck (direct ngspice, schematic, X on 8 pF, the output from 0 V into 0.6 pF, an ideal 20 uA bias source, about 4.5 s of CPU a run). The output comes within 5 mV of X 82.6, 90.4 and 100.8 ns after enable at 0.5, 0.9 and 1.3 V at tt, against 82.1, 90.7 and 101.5 ns with vbn parked high, and 79.3, 84.9 and 93.9 ns at ss, against 79.3, 85.2 and 94.9 ns. The ideal bias source lifts the bias pin while the buffer is off, so these times run longer than the enable check under Results, and only their comparison is meant. The bench's disabled copy now reads idd_off_ua of 0.0074, 0.158 and 0.0034 uA on the extracted cell, most of it the unbiased pump's leakage (Results).

## Open items

The cmbuf bench took 13 CPU-minutes at tt (signoff sim, bench cmbuf, 801 s of CPU before it was stopped, with other runs on the machine). Its DC sweep of the follower in 5 mV steps fell back on dynamic gmin stepping at almost every one of its 201 points. In 20 mV steps (51 points) the sweep converges from one point to the next, takes about 10 s, and gives the same following error (0.360 mV at tt, against 0.36 in the CI run of f6d9b75), and the whole deck takes 29 s with the same crossover and margin at every common-mode voltage (direct ngspice on the bench's own deck, tt). The error is a smooth function of the input over the window, so 20 mV steps resolve its largest value.

That figure was taken without the simulator settings that signoff gives its runs. Under them (the HSPICE compatibility mode of ngspice among them) the same deck falls back on gmin stepping at most of the 51 points and takes 204 s at tt, against 21 s without them (direct ngspice on the bench's deck with and without signoff's start-up file). In 0.1 V steps (11 points) it takes 52 s and gives the same following error, supply current, crossover and margin to every printed digit (0.3604 mV, 188.39 uA, 65.11 MHz, 69.61 deg at tt). The sweep now takes 0.1 V steps.

The margin leans on the zero resistor, so it falls where the resistor runs high and the devices fast. At ff with high R and C (the ff_highrc crossing, -40 C and 1.89 V) the design gives 41.6 degrees at 0.6 V and 35.5 at 0.7 V, against 31.7 and 27.2 for the cell before the re-sizing (direct ngspice on the cmbuf bench's deck, extracted). The crossing's row stays open.

The body effect on the PMOS pair raises its threshold by about 0.15 V. The follow error stays below 1.2 mV over 0.3 to 1.5 V at every corner, so both pairs still cover the window, but the crossings (ss with fast PMOS, for example) have not been run.

On the first drawing's extracted cell the cmbuf bench took 131 s of CPU at tt, 248 s at ss and 186 s at ff, and the shift bench 175 s at tt, 147 s at ss and 199 s at ff (signoff sim, with other runs on the machine). With the bench's third cpbuf and the redrawn cell it takes 265, 226 and 243 s (Results).

The bench now reads the follower's error at the loop-gain runs' own operating points and at the five inputs between them, in place of a dc sweep that signoff's HSPICE mode solves point by point from the start, and it solves with KLU. With every figure unchanged, that took its CPU from 310, 288 and 403 s to 106, 114 and 145 s at tt, ss and ff (signoff sim, extracted cell, both decks side by side on a loaded machine).
