# Bias (bias)

The bias cell has two parts. A beta multiplier (K = 4 with a res_high_po source resistor) runs 10 uA a branch, and five PMOS mirrors copy it at twice that value to the VCO, the dividers, the buffer and the output buffer. The pump reference is separate. A res_high_po divider makes vdd/2, an amplifier holds that voltage across a 90 kOhm res_high_po resistor fed by a PMOS source, and the source is mirrored twice to iref_cp. The pump current is therefore vdd/2 divided by a resistor of the same kind as RX, and the product of pump current and RX follows the supply alone. It does not follow 1/mobility as the beta multiplier does.

A weak long PMOS holds the start-up node high until the core's NMOS gate rises, and meanwhile an NMOS pushes current from the PMOS gate line into the NMOS diode. When en is low the core gates, the amplifier output and the divider are pulled off, and the cell drew 0.17 nA at tt (scratch DC run, schematic).

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| en | in | High turns the bias on |
| iref_cp | out | 20 uA V/R reference for the pump |
| ibias_buf, ibias_vco, ibias_div2, ibias_div16, ibias_out | out | 20 uA each from the beta multiplier |
| vdd, vss | supply | |

Every output sources current into the consumer's grounded NMOS diode. The mirrors have L = 2 um and about 0.4 V of overdrive, so they need roughly 0.4 V of headroom. The testbench's diode loads sit near 0.87 V at tt, and higher diode voltages were not swept.

## Results

All figures are from the schematic, on the bias testbench (benches/bias.sp), with each output into an nfet_01v8 diode (W = 2 um, L = 1 um). startup_ok is 1 when every output is within 20 % of its settled value 2 us after a 1 us supply ramp from zero. iref_rx_drift_pct is the change of iref_cp times a 40 kOhm-class res_high_po resistor between -40 C and 125 C at the corner's process and supply.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| iref_cp_ua | 19.81 | 16.10 | 24.29 |
| other outputs (uA, each) | 19.79 | 21.07 | 19.51 |
| idd_bias_ua | 162.9 | 163.2 | 170.7 |
| iref_cp_ua at -40 C / 125 C | 20.38 / 18.68 | 17.54 / 16.10 | 24.29 / 22.24 |
| iref_rx_drift_pct | 0.007 | 0.10 | 0.10 |
| startup_ok | 1 | 1 | 1 |

iref_cp moves with the resistor corner (about 14 %) and with the supply, as intended. The product iref_cp times R was 0.808 V at tt, 0.766 V at ss and 0.849 V at ff, which is the supply ratio to within 0.1 %.

Two crossings were run once outside signoff with the same deck, on the kit's combined corner library. At ss, 1.71 V and -40 C the bias started, iref_cp was 19.96 uA and the cell drew 141 uA. At ff, 1.71 V and 125 C it started, iref_cp was 17.12 uA, the other outputs were 23.0 uA and the cell drew 178 uA.

With the start-up device removed, the testbench gave startup_ok = 0 at tt (scratch run, schematic), so the check does catch a core that stays off.

## Design notes

V/R follower out of range. The first pump reference used an NMOS follower driven by the amplifier. Its gate needed 1.6 V at tt with body effect, close to the top of the amplifier's output range at 1.71 V, and iref_cp came out at 19.2 uA with 16 mV of error (scratch DC run, tt, schematic). A PMOS source with Miller compensation across it replaced the follower, and its gate is also the mirror line for iref_cp.

Divider switch drop. A PMOS enable switch at the top of the divider dropped 17 mV and set vh to 0.884 V at 1.8 V. The switch is now an NMOS at the bottom, and vh is 0.901 V.
