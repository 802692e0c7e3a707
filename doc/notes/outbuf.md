# Output buffer notes

The output buffer is one CML stage. A low-threshold NMOS pair (9 um a side) switches a 4 mA tail, mirrored 1:200 from the 20 uA bias input, into res_high_po loads of about 130 Ohm a side. Every figure below is from the schematic, on the outbuf bench, which drives the inputs through 50 Ohm a side and loads each output with 100 Ohm and 250 fF.

## Results

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| Swing at the far end, 0.8 V peak drive (mV, differential peak-to-peak) | 612 | 572 | 598 |
| Swing at the far end, 0.5 V peak drive (mV) | 472 | 418 | 482 |
| 20 to 80 % rise time (ps) | 41.7 | 42.5 | 40.8 |
| Supply current (mA) | 3.82 | 3.37 | 4.06 |
| Input capacitance a side, 0.8 V peak drive (fF) | 16.2 | 16.2 | 16.0 |
| Tail node, average (V) | 0.35 | 0.17 | 0.54 |

The swing rows take the bench's 0.8 V and 0.5 V peak drives through 50 Ohm a side. On the oscillator's own swing at the top of the control window (1.4 V, lock band), with the same 100 Ohm and 250 fF a side, the far-end swing falls below 400 mV at tt and ss; the outbuf bench does not drive the buffer from the oscillator.

The tank common mode is taken as the supply less 0.4 V, so 1.31 V at ss.

## Design failures

The first cut had a 16 um standard-threshold pair. It gave 24 fF of input capacitance a side (outbuf bench, tt), over the 20 fF the oscillator can carry. The pair was cut to 9 um.

The narrower standard-threshold pair needed more gate drive, which pulled the tail node down to 0.26 V (outbuf bench, tt). The tail then left saturation, and the current fell to 3.6 mA. The pair was changed to low-threshold devices and the mirror unit widened from 1 to 2 um, which raised the tail node to 0.35 V and the current to 3.82 mA.

A mirror length of 0.18 um was tried to gain tail headroom. The Vds difference between the diode and the tail then cost more current than the headroom gave back (3.44 mA at tt, 3.19 mA at ss), so the length was returned to 0.3 um.

## Open points

At ss the tail node sits at 0.17 V, so the tail is in triode and the current follows the tank common mode (3.37 mA against 3.82 mA at tt). The swing still clears its bound there. A lower tank common mode than 1.31 V at ss would cut the current further, so the oscillator's common mode at ss must be checked against this bench once the oscillator exists.
