# Dividers

The feedback divider is a CML divide-by-2 (div2) followed by a CMOS divide-by-16 (div16), for a total ratio of 32. div2 is a master-slave pair of CML latches clocked directly by the tank swing. Each latch has res_high_po loads of about 1.2 kOhm and a 0.48 mA tail mirrored from the 20 uA ibias input. div16 couples the div2 outputs through 50 fF MIM capacitors into self-biased inverters with lvt pull-downs, squares the clock up with a second inverter, divides it in four TSPC toggle stages and drives fb from a kit inv_2. Every figure below is from the schematic.

## Ports

| Cell | Port | Level |
| --- | --- | --- |
| div2 | inp, inn | Tank swing, 0.4 to 0.6 V peak a side on a 1.4 V common mode |
| div2 | outp, outn | CML, about 0.5 V swing below vdd, into div16 only |
| div2, div16 | ibias | 20 uA sourced into an NMOS diode (div16 only terminates it) |
| div16 | fb | Rail-to-rail clock at f_in/16, about 50% duty cycle |

## Results

The div bench drives div2 at 5.6 GHz, which is above the highest band at ff, through 50 Ohm and 20 fF a side with 0.5 V peak on 1.4 V. fb is loaded with a kit inv_2, 20 fF of wire and a kit flip-flop. The bench prints the ratio of the worst of four fb periods, so a single skipped edge shows. The delay runs from the input zero crossing that opens the div2 slave to the fb rising edge it produces, traced back stage by stage.

| Run (div bench) | tt | ss | ff |
| --- | --- | --- | --- |
| ratio at 5.6 GHz | 32 | 32 | 32 |
| delay_ns at 5.6 GHz | 0.714 | 0.894 | 0.577 |
| idd_div2_ma at 5.6 GHz | 1.076 | 1.006 | 1.062 |
| idd_div16_ma at 5.6 GHz | 0.437 | 0.406 | 0.493 |

The following runs are a swept copy of the div bench, outside CI.

| Run | tt | ss | ff |
| --- | --- | --- | --- |
| ratio at 5.0 GHz | 32 | 32 | 32 |
| delay_ns at 5.0 GHz | 0.713 | 0.900 | 0.579 |
| idd_div2_ma, idd_div16_ma at 5.0 GHz | 1.076, 0.400 | 1.009, 0.377 | 1.063, 0.453 |
| Highest input with ratio 32 (GHz) | 10.0 (fails at 11.0) | 8.0 (fails at 8.5) | 12.5 (fails at 13.5) |

At 5.6 GHz the ratio is also 32 at these crossings: ss at -40 C and 1.71 V with high res and cap (the slowest case, still 32 at 6.5 GHz and failing at 7.0 GHz), ss at 125 C with low res and cap, ff at 125 C and 1.71 V with low res and cap, and ff at -40 C with high res and cap. With 0.4 V peak a side the ratio is 32 at tt, ss and ss at -40 C. The lowest input tried is 3.0 GHz at tt and 4.0 GHz at ss and at ff, 125 C, 1.71 V, and all divide by 32.

The input capacitance of div2 is 10.8 fF a side, from the 5 GHz component of the input current at tt with 0.5 V peak (a scratch run without the 20 fF bench capacitor).

## Using the dividers in the loop

You must feed div2 from the tank directly, because its clock pair works as a switch on the large swing and needs no bias of its own. The two ibias pins each take 20 uA from the bias cell. The dividers draw about 1.5 mA at tt in all.

To start a transient in a known state, preset div2 and the TSPC outputs with .ic. The bench uses the first line below, and the second line was checked at tt. Use the net names of your top level for outp and outn of div2.

```
.ic v(d2p)=1.7 v(d2n)=1.25 v(xdiv2.qmp)=1.25 v(xdiv2.qmn)=1.7
.ic v(xdiv16.q1)=0 v(xdiv16.q2)=0 v(xdiv16.q3)=0 v(xdiv16.q4)=1.8
```

The AC coupling in div16 settles within about 10 ns from a cold start. Starting from an operating point, with these presets, it is already settled.

## Design notes

The first div2 used 3 um hold and sense pairs. In a swept copy of the div bench at ff, 125 C and 1.71 V with low res and cap, it stopped dividing below about 5 GHz and at 5.6 GHz. The hold pair had a gm of 0.9 mS against a 1.08 kOhm load, so the loop gain of the latch was below 1 and the stored state decayed while the clock was low. Widening the hold pair to 8 um and the sense pair to 4 um restored it, and div2 alone then divides from 1 GHz upward at that corner.

The first CML-to-CMOS stage used regular-threshold self-biased inverters. At ss, -40 C and 1.71 V its output swung only from 0.5 to 0.98 V and the first TSPC stage never toggled, and at ss (125 C) the ratio was 40 at 6.0 GHz. Both inverters sat near threshold with about 0.1 V of overdrive. lvt pull-downs, a 3 to 1 pull-up and wider devices give a full swing at that crossing.

The first div16 ended in a kit flip-flop, which gave 0.95 ns of delay at tt (0.42 ns of it from clock to Q under the fb load). A fourth TSPC stage and a kit inverter in its place brought the delay at tt to 0.71 ns.
