# cmbuf design notes

cmbuf is a two-stage Miller op-amp wired as a unity-gain follower. The input stage has an lvt PMOS pair and an lvt NMOS pair on one 24 uA tail. A PMOS steering transistor, with its gate at a 0.7 V reference, hands the tail from the PMOS pair to the NMOS pair as the common mode rises, so one pair always conducts over 0.4 to 1.4 V. The pairs fold into a cascoded summing stage with an NMOS mirror, and a PMOS common-source stage with a 90 uA sink drives the output. The output is tied to the inverting inputs on the mirror side of the summing stage.

When en is low, every bias line is parked at the rail that turns its devices off and the output PMOS gate is pulled to vdd, so the output floats and the cell draws no supply current.

## Results

All figures are from the schematic.

| Figure | tt | ss | ff | Run |
| --- | --- | --- | --- | --- |
| follow_err_mv | 0.65 | 1.62 | 0.47 | cmbuf bench |
| gbw_mhz | 54.9 | 42.1 | 69.2 | cmbuf bench |
| pm_deg | 55.3 | 57.2 | 49.3 | cmbuf bench |
| idd_ua | 210 | 215 | 207 | cmbuf bench |
| off_leak_na | 0.003 | 0.40 | 0.0001 | cmbuf bench |

The input offset was estimated outside signoff with direct ngspice runs of the kit's mismatch models (tt_mm, 20 seeds, follower with a 26 k load). Its 3 sigma is 6.0 mV at 0.4 V input and at most 7.2 mV over the window (near 1.1 V), with a mean between -0.9 and -0.3 mV, against the 8 mV budget. Twenty seeds give the sigma to about 15 %, so the margin is thin.

## Design failures met

Bias mirrors in triode. The first sizing ran the 20 uA diode and the PMOS mirrors at 0.4 V or more of overdrive, so the 10 uA and 5 uA copies sat in triode and the tail came out at 14 uA (direct ngspice, tt). The diode and mirrors were widened to about 0.2 V of overdrive.

Offset above budget. With a 60 um2 lvt PMOS pair, the 3 sigma offset was 9.2 mV in the PMOS region (tt_mm, 23 seeds). The lvt PMOS has about twice the threshold mismatch of the standard device. The pair was raised to 120 um2 and the NMOS pair to 42 um2, and the summing mirror was lengthened.

Phase margin falling to 36 to 48 degrees at high common mode (ac in the follower, tt). The output must sit on the non-diode side of the summing mirror, so the inverting input is on the mirror side and the mirror pole lies inside the feedback loop. At high common mode the mirror carries only the top current less half the tail, and its pole drops. The top sources were raised from 20 to 28 uA, so the mirror keeps 16 uA there. The margin is now 55 degrees at tt, still short of the 60 degrees aimed for.

Offset back above budget after shortening the sources. With 2 um long top sources the 3 sigma offset rose to 9.2 mV (tt_mm, 20 seeds). The two top sources went back to 4 um and 102 um2 each, which gave 7.2 mV. They add little to the start-up time because the kick transistor below does the large-signal slewing.

Slow power-up. From en high, the output took about 200 ns to reach the input with 0.6 pF on it (transient of the cell alone, tt), longer than the 16-cycle precharge of the gear shift. The 10 uA reference had to slew over 2 pF of long PMOS gates, and the cascode and steering lines floated while disabled and restarted from the wrong side. The PMOS sources were shortened to 2 um, a kick transistor pulls the PMOS line down while it is above about 0.6 V, and the cascode and reference lines are parked at the side they settle from. The output now reaches the input about 100 ns after en rises.

## Open items

At ff the follow error of 0.47 mV is so far below the 10 mV row that signoff takes it for a unit slip and reports cmbuf_follow as not measured. The cmbuf bench entry needs as_printed for follow_err_mv before that row can pass at ff.


Power-up charge onto node X. When cmbuf is enabled, node X moves by about 19 mV at tt (shift bench, P preset to 0.9 V, value before and after the first 100 ns). The tail node swings by over a volt at enable, and the likely path is the gate capacitance of the large PMOS input pair, though this has not been isolated. This disturbs a locked passive loop just before the gear shift. Precharging the tail node while disabled should reduce it, and has not been tried.

The supply current is 210 uA at tt and 215 uA at ss, over the 0.2 mA budget by up to 8 %. Cutting the output sink from 90 to 80 uA would bring it back at some cost in phase margin, and has not been tried.

The phase margin is 49 to 57 degrees over the corners, short of the 60 degrees aimed for. The worst case is ff in the NMOS region.
