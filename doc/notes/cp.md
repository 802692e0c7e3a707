# Charge pump (cp)

The pump is a current-steering design built from 50 uA units. Each unit has a PMOS source, an NMOS sink and its own pair of steering switches, which send the unit's current either to vctrl or to a dump. The base unit is always on and the code adds one, two and four units (i0, i1, i2), so the pump current is 50 uA times (code + 1).

The steering switches run saturated. A switch that is on has its gate at a cascode level instead of a rail (vlowp, about 0.5 V, for the PMOS switches and vonn, about 1.3 V, for the NMOS switches), so the unit's drain sits at that level less the switch's gate voltage (about 1.56 V above the sources' switch and 0.3 V below the sinks') whichever way the unit is steered. The charge that a pulse delivers then does not depend on where the dump sits, and the dumps need no follower. The sources dump into an NMOS diode (dumpp, about 0.88 V with the sources on it) and the sinks draw from a PMOS diode (dumpn, about 1.04 V), which keeps the drain-induced shift of the short switches small. Each level comes from a 100 uA diode with 2 pF across it, because every driver edge that turns a switch on moves its gate charge into the level.

A replica of two units, with its switches held on at the cascode levels, is closed around a rail-to-rail folded-cascode amplifier. The amplifier sets the PMOS gate line (vbp) so that the replica node sits at vctrl, and the up sources then match the down sinks at the present control voltage. The amplifier sees vctrl through a 1 MOhm and 1 pF low-pass (160 kHz), so vbp follows the lock voltage but stays still at the loop's own frequencies (see the notes on the loop at ss).

The switch gates are fed from up, upb, dn and dnb through four identical transmission gates and four drivers. A PMOS switch's driver pulls its gate to vlowp to turn it on and to about vdd - 0.6 V (through an NMOS diode) to turn it off. An NMOS switch's driver pulls to vonn to turn it on and to about 0.25 V (through a PMOS diode) to turn it off. Stopping short of the rails places each switch's threshold nearer the middle of its gate swing, so the two switches of a pair hand the current over without a gap. When en is low the transmission gates open and the driver inputs are parked so that every unit is steered to its dump. The sources stay biased, so the pump is ready as soon as en rises.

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

Drive up/upb and dn/dnb as true complements with kit-cell edges. The transmission gates and the drivers delay the pulses. The UP and DN drivers are sized so that the two sides' switches hold the same effective width, and the net charge that remains in a lock cycle is listed below. The input capacitances are listed below.

The code inputs pass through an RC delay of about 30 ns (150 k res_high_po and 0.3 pF MIM, the kind the filter uses for its own sequence) before they reach the units. A code change switches the unit gates between the bias lines and the rails, which disturbs vbp and the reference diode for a few tens of ns and kicks node P through the amplifiers' inputs. On a gear edge the delay lands that kick while the filter holds node P through its Cp segments (see the lf notes, Gear change inside the cell). In lock the disturbance moves the up and down currents together, so the net charge per cycle barely changes.

The charge a pulse delivers follows its width at close to the DC current, from about 1.1 times it for the first 25 ps to 1.0 beyond 250 ps (the block runs for the model, below). The model carries the table per gear code, with the net charge of a lock cycle, and follows a smooth curve through its measured points (see the notes on the real-number model, Pump).

## Results

All figures are from the schematic, on the cp testbench (benches/cp.sp) with an ideal 20 uA reference, signoff sim at each signoff corner, with the saturated switches. The mismatch and spread are taken over vctrl 0.4 to 1.4 V at codes 1 and 2.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| iup_ua_c2 / idn_ua_c2 (uA, vctrl 0.9 V) | 143.91 / 143.91 | 145.24 / 145.25 | 142.31 / 142.31 |
| iup_ua_c1 / idn_ua_c1 (uA, vctrl 0.9 V) | 95.94 / 95.94 | 96.83 / 96.83 | 94.87 / 94.87 |
| mismatch_pct (worst over window and codes) | 0.025 | 0.031 | 0.011 |
| icp_spread_pct (up current over the window) | 2.8 | 5.8 | 2.3 |
| pulse_up_pct (UP alone for 0.5 ns, share of the DC charge) | 101.9 | 101.5 | 101.1 |
| pulse_dn_pct (DN alone for 0.5 ns) | 99.7 | 101.0 | 99.4 |
| net_ua_lock (code 2, 0.4 ns pulses together) | -0.39 | -0.12 | -0.21 |
| net_ua_lock_c1 (code 1) | -0.32 | -0.19 | -0.20 |
| idd_ua (code 2, both off) | 650 | 650 | 647 |
| cvctrl_ff | 27.1 | 29.0 | 25.2 |
| cin_up_ff / cin_upb_ff | 19.2 / 21.2 | 19.5 / 21.4 | 18.8 / 20.9 |
| cin_dn_ff / cin_dnb_ff | 19.3 / 13.7 | 19.8 / 14.1 | 18.9 / 13.3 |
| leak_na (en low, up and dn low, into vctrl) | 0.00087 | 0.43 | 0.00076 |
| en_settle_ns (to within 3 %, up held on) | 0.62 | 0.95 | 0.47 |

The supply current rose from 379 uA with the dump follower, because the idle sources and sinks now each flow to their own dump, and the two cascode levels take 100 uA each.

The delivered current of every code at 0.9 V (iup_ua_codeN and idn_ua_codeN, uA, up then down):

| Code | tt | ss | ff |
| --- | --- | --- | --- |
| 0 | 47.97 / 47.97 | 48.42 / 48.42 | 47.44 / 47.44 |
| 1 | 95.94 / 95.94 | 96.83 / 96.83 | 94.87 / 94.87 |
| 2 | 143.91 / 143.92 | 145.24 / 145.25 | 142.31 / 142.31 |
| 3 | 191.89 / 191.89 | 193.64 / 193.66 | 189.75 / 189.75 |
| 4 | 239.86 / 239.86 | 242.05 / 242.08 | 237.18 / 237.18 |
| 5 | 287.83 / 287.83 | 290.46 / 290.49 | 284.62 / 284.62 |
| 6 | 335.80 / 335.80 | 338.87 / 338.91 | 332.06 / 332.06 |
| 7 | 383.77 / 383.77 | 387.27 / 387.32 | 379.49 / 379.49 |

Through the detector, with the bias cell's reference and P at the lock voltage, the block runs for the model give the charge of a one-sided pulse over the DC charge, between the widths below (code 2), and the net charge of a lock cycle.

| Corner and P | UP 0-25, 25-250, 250-1000 ps | DN, the same | Lock cycle (fC) |
| --- | --- | --- | --- |
| tt, 0.87 V | 1.10, 1.06, 1.00 | 1.06, 1.02, 0.98 | -1.09 |
| tt, 0.80 V | 1.11, 1.06, 1.00 | 1.05, 1.02, 0.98 | 1.13 |
| ss, 0.80 V | 1.17, 1.02, 0.99 | 1.16, 0.99, 0.98 | 2.01 |
| ff, 0.80 V | 1.28, 1.05, 1.01 | 1.05, 1.03, 0.99 | 3.44 |

The tt row at 0.87 V is from the block runs of the loop bench's scratch copy at its lock voltage, the others from the pulse run alone (lakcap/blocks.py, pulse_charge) at 0.8 V.

Random mismatch was checked once outside signoff with a scratch deck on the kit's tt_mm library: 20 seeds, vctrl at 0.9 V, code 2, with up and dn both on so that the net current is the difference. The standard deviation was 0.62 % of the pump current (3 sigma 1.9 %) and the sample mean was -0.44 %. The cpbuf testbench measures the effect on static phase error with samples.

Two crossings were run once outside signoff with the same deck on the kit's combined corner library (schematic). At ss, 1.71 V and -40 C the worst mismatch was 0.051 % and the up current at 0.9 V was 150.2 uA, but net_ua_lock rose to 0.47 uA at code 2 (0.25 uA at code 1). Over a 6.4 ns cycle that is about 20 ps of equivalent static phase error at 150 uA, and it comes from switching charge rather than from the DC match. At ff, 1.71 V and 125 C the worst mismatch was 0.52 %, the up current at 0.9 V was 147.1 uA and net_ua_lock was 0.014 uA.

## Design notes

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

The random mismatch and crossing runs above were made on the pump before the saturated switches and have not been repeated.

Passive loop creeping after a phase step. The replica amplifier sees vctrl through a 160 kHz low-pass, kept from the shared-dump design after the dump became two diodes, so the match of the up and down units lags node P by about 1 us. After a phase step the passive gear's static error then crept at about 0.28 ps a cycle to the end of its settling run at ff (CI run's deck of commit e467037 at a 20 ps step). A 1.6 MHz low-pass settled the passive gear at every corner but left the multiplier gear creeping at ss (the loop note, Passive ripple at ss, attempts 5 and 6), so the pump keeps the 160 kHz low-pass. This is open.

## Cost of the bench

The bench took 219 s of CPU at tt under signoff. Half of it went into its four DC sweeps, where every one of the 84 points fell back on gmin stepping under the simulator settings that signoff gives its runs, and most of the rest into the parsing of the kit models again after each of its 30 parameter changes. The sweeps now take 0.1 V steps (11 points each, the mid-window point and both ends among them), and the codes, pump states and pulses are set by altering the sources in place, with no reset. Every printed figure at tt is unchanged to its last digit (signoff sim, bench cp, tt), and the bench takes 171 s.
