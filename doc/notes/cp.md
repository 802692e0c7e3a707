# Charge pump (cp)

The pump is a current-steering design built from 50 uA units. Each unit has a PMOS source, an NMOS sink and its own pair of steering switches, which send the unit's current either to vctrl or to a dump node. The base unit is always on and the code adds one, two and four units (i0, i1, i2), so the pump current is 50 uA times (code + 1).

A replica of two units, with its switches held on, is closed around a rail-to-rail folded-cascode amplifier. The amplifier sets the PMOS gate line (vbp) so that the replica node sits at vctrl, and the up sources then match the down sinks at the present control voltage. The amplifier sees vctrl through a 1 MOhm and 1 pF low-pass (160 kHz), so vbp follows the lock voltage but stays still at the loop's own frequencies. A second copy of the amplifier, wired as a follower, holds the dump node at vctrl so that a unit's drain does not move when it is steered. The dump node has no capacitor of its own and the follower's amplifier runs at 1.5 times the replica amplifier's current, so it tracks vctrl up to 50 MHz at ss. This is the fix recorded under R2 in the lakcap design review, and the slow-ring finding L5 of the same review is described in the notes on the loop at ss.

The switch gates are fed from up, upb, dn and dnb through four identical transmission gates. When en is low the gates open and the switch gates are parked so that every unit is steered to the dump. The sources stay biased, so the pump is ready as soon as en rises.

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

Drive up/upb and dn/dnb as true complements with kit-cell edges. The transmission gates add the same delay to all four paths, so they shift the pulses without changing their widths. The input capacitances are listed below.

The code inputs pass through an RC delay of about 30 ns (150 k res_high_po and 0.3 pF MIM, the kind the filter uses for its own sequence) before they reach the units. A code change switches the unit gates between the bias lines and the rails, which disturbs vbp and the reference diode for a few tens of ns and kicks node P through the amplifiers' inputs. On a gear edge the delay lands that kick while the filter holds node P through its Cp segments (see the lf notes, Gear change inside the cell). In lock the disturbance moves the up and down currents together, so the net charge per cycle barely changes.

The dump follower can supply only about 22 uA. In lock the up and down currents cancel at the dump node, which stays within 4 mV of vctrl at every corner. A one-sided pulse (acquisition, or up held on) pulls the dump node away from vctrl within a few ns, because the node carries only the unit drains, and the follower brings it back. When such a unit is steered back to vctrl its drain steps and couples into vbp, which is what en_settle_ns shows. That figure is measured with up held on, so the dump node starts near 0 V.

The unit drains and their switches carry about 230 fF, and they move from the dump voltage to vctrl at the start of every pulse. Any lag of the dump behind vctrl therefore adds a charge of that capacitance times the lag in each cycle. At the loop's frequencies this acts as about 81, 141 and 63 fF of extra capacitance on node P at tt, ss and ff, which the model carries (see the notes on the loop at ss).

## Results

All figures are from the schematic, on the cp testbench (benches/cp.sp) with an ideal 20 uA reference, signoff sim at each signoff corner, after the replica filter, the dump change and the code delay. The mismatch and spread are taken over vctrl 0.4 to 1.4 V at codes 1 and 2.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| iup_ua_c2 / idn_ua_c2 (uA, vctrl 0.9 V) | 149.37 / 149.37 | 148.52 / 148.53 | 149.71 / 149.71 |
| iup_ua_c1 / idn_ua_c1 (uA, vctrl 0.9 V) | 99.58 / 99.58 | 99.02 / 99.02 | 99.80 / 99.81 |
| mismatch_pct (worst over window and codes) | 0.017 | 0.013 | 0.014 |
| icp_spread_pct (up current over the window) | 3.3 | 4.7 | 3.7 |
| net_ua_lock (code 2, 0.4 ns pulses together) | 0.010 | -0.097 | 0.118 |
| net_ua_lock_c1 (code 1) | -0.032 | -0.102 | 0.037 |
| dump_mv_lock (dump minus vctrl in lock) | 0.32 | 2.10 | -0.30 |
| idd_ua (code 2, both off) | 379 | 380 | 379 |
| cvctrl_ff | 41.9 | 45.8 | 37.9 |
| cin_up_ff / cin_upb_ff | 26.4 / 22.4 | 29.5 / 22.1 | 23.6 / 22.8 |
| cin_dn_ff / cin_dnb_ff | 14.1 / 18.7 | 14.4 / 18.2 | 13.9 / 19.7 |
| leak_na (en low, up and dn low, into vctrl) | 4.2e-06 | 0.074 | 0.00072 |
| ioff_up_na (en low, up held on) | 4.2e-06 | 0.074 | 0.00072 |
| en_settle_ns (to within 3 %, up held on) | 23.4 | 26.9 | 19.5 |

The delivered current of every code at 0.9 V (iup_ua_codeN and idn_ua_codeN, uA, up then down):

| Code | tt | ss | ff |
| --- | --- | --- | --- |
| 0 | 49.79 / 49.79 | 49.52 / 49.51 | 49.90 / 49.90 |
| 1 | 99.58 / 99.58 | 99.02 / 99.02 | 99.80 / 99.81 |
| 2 | 149.37 / 149.37 | 148.52 / 148.53 | 149.71 / 149.71 |
| 3 | 199.16 / 199.16 | 198.02 / 198.03 | 199.61 / 199.61 |
| 4 | 248.95 / 248.95 | 247.53 / 247.54 | 249.51 / 249.51 |
| 5 | 298.74 / 298.74 | 297.03 / 297.05 | 299.41 / 299.42 |
| 6 | 348.53 / 348.53 | 346.53 / 346.56 | 349.31 / 349.32 |
| 7 | 398.32 / 398.32 | 396.03 / 396.07 | 399.22 / 399.22 |

Random mismatch was checked once outside signoff with a scratch deck on the kit's tt_mm library: 20 seeds, vctrl at 0.9 V, code 2, with up and dn both on so that the net current is the difference. The standard deviation was 0.62 % of the pump current (3 sigma 1.9 %) and the sample mean was -0.44 %. The cpbuf testbench measures the effect on static phase error with samples.

Two crossings were run once outside signoff with the same deck on the kit's combined corner library (schematic). At ss, 1.71 V and -40 C the worst mismatch was 0.051 % and the up current at 0.9 V was 150.2 uA, but net_ua_lock rose to 0.47 uA at code 2 (0.25 uA at code 1). Over a 6.4 ns cycle that is about 20 ps of equivalent static phase error at 150 uA, and it comes from switching charge rather than from the DC match. At ff, 1.71 V and 125 C the worst mismatch was 0.52 %, the up current at 0.9 V was 147.1 uA and net_ua_lock was 0.014 uA.

## Design notes

Sink gate switches wired wrong. The first netlist swapped gate and source on the NMOS switches that connect the unit gates to iref, so the sinks were biased at 0.58 V and carried a few uA (scratch DC run, tt, schematic). The port order was corrected.

Shared switches mismatched at code 1. With one steering pair shared by all units and sized for code 2, the switch drop at code 1 was smaller than the replica's, and the up current ran 2 % high (mismatch_pct_c1 = 2.03 at tt, cp testbench, schematic). Each unit now has its own switch pair at the replica's size, which brought the mismatch to 0.14 %.

Leakage with low-threshold sources. With pfet_01v8_lvt sources switched off at their gates, 352 nA still reached vctrl at ss with up held on (cp testbench, schematic). The sources are now pfet_01v8, so the switches that connect code units to vbp, which now sits near 0.5 to 0.7 V, are NMOS.

Random mismatch too large. The first tt_mm samples gave 3.1 % sigma. Part of that came from setting the unit multiplier with m alone, because the kit's mismatch model reads mult, so every multiplied device now carries mult equal to m. With mult set, the one-unit replica and units of 20 um2 (PMOS) and 10 um2 (NMOS) still gave 1.6 % sigma (4.8 % at 3 sigma). The units are now 80 um2 (PMOS, L = 1 um) and 28 um2 (NMOS, L = 2 um) and the replica has two units, which gave 0.62 % sigma. The cost is 50 uA more supply current and about 5 pF on vbp, with the Miller capacitor raised to 1.8 pF.

Slow recovery after enable. The first enable switched the unit gates to the rails. Reconnecting them pulled vbp up by 0.3 V and the current took about 100 ns to settle, with a 12 % overshoot (scratch step run, 1.71 V, tt, schematic). Gating up and dn with a NAND and a NOR was rejected, because their unequal rise and fall delays would skew the pulse widths by tens of ps. The transmission gates steer the units to the dump instead, and the sources stay biased.

Slow ring of the passive loop at ss (the design review's L5). The replica amplifier followed vctrl at the loop's frequencies, so vbp moved and pushed the idle units' current into the dump node, and the 0.8 pF dump capacitor held the follower to 10 MHz. The dump response peaked at 1.72 near 7.9 MHz at ss, and the 230 fF of unit drains that meet vctrl at each pulse turned the dump error into a negative conductance of about 19 uS on node P at 4.3 MHz (direct ngspice at ss with pfd, pump and filter, see the notes on the loop at ss). The replica amplifier now sees vctrl through a 160 kHz low-pass, the dump capacitor is gone and the follower runs at 1.5 times the current. The dump response no longer peaks, and its -3 dB point is 50 MHz at ss. The pump still has memory after a phase step (about half of its settled charge in the first cycle at ss, recovering over about 6 cycles), part of it from the follower's 7.2 kOhm output resistance and part not traced, as the notes on the loop at ss give. net_ua_lock at ss moved from -0.037 to -0.097 uA and the supply current from 362 to 379 uA at tt (cp bench).

Code change on the gear edge moved node P (shift bench, ff, 5.35 mV at the 0.9 V preset, 1.5 ns after the edge). Switching the unit gates between the bias lines and the rails kicks vbp, the reference diode and the amplifiers, and their input devices couple the kick into vctrl while the node still floats at about 0.35 pF. The code now passes a 30 ns RC delay, so the kick lands while the filter holds P through its Cp segments. In the one-lane run at ff and 0.9 V the peak near 1.5 ns is gone and the largest excursion, 4.61 mV at 19 ns, comes from the filter's own Cp switches (direct ngspice, ff, schematic).

