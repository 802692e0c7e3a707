# Dividers

The feedback divider is a CML divide-by-2 (div2) followed by a CMOS divide-by-16 (div16), for a total ratio of 32. div2 is a master-slave pair of CML latches clocked directly by the tank swing. Each latch has res_high_po loads of about 1.2 kOhm and a 0.48 mA tail mirrored from the 20 uA ibias input. div16 couples the div2 outputs through 50 fF MIM capacitors into self-biased inverters with lvt pull-downs, squares the clock up with a second inverter, divides it in four TSPC toggle stages and drives fb from a kit inv_2. A kit buf_2 on the third stage's output drives tap, at f_vco/16 (312.5 MHz in lock), for the band search's counter. Every figure below is from the schematic.

div16 also holds and restarts the count. restart clears a dfrtp_1 clocked by ref (the reference after its buffer, the net that drives the pfd), whose output run feeds a wide device at the foot of the first TSPC stage's evaluate stack. While run is low that stage cannot evaluate, so q1 stays low and every later clock stops, and small preset devices put q2 and q3 low and q4 high. With q1 also low this is the count one input edge before fb rises. Once restart is low, the next rising ref edge sets the flip-flop, and the first divided-clock edge after that ripples straight through to a rising fb. The loop therefore restarts with the flip-flop's clock-to-Q, the wait for the next divided-clock edge and the ripple delay as its phase error, 0.7 to 1.4 ns over the corners.

## Ports

| Cell | Port | Level |
| --- | --- | --- |
| div2 | inp, inn | Tank swing, 0.4 to 0.6 V peak a side on a 1.4 V common mode |
| div2 | outp, outn | CML, about 0.5 V swing below vdd, into div16 only |
| div2, div16 | ibias | 20 uA sourced into an NMOS diode (div16 only terminates it) |
| div16 | fb | Rail-to-rail clock at f_in/16, about 50% duty cycle, low while held |
| div16 | tap | Rail-to-rail clock at f_in/8 (f_vco/16), low while held, for one dfxtp_1 clock pin and about 20 fF of wire |
| div16 | restart | Logic level. High holds the divider at once. The divider is released on the first rising ref edge after it falls |
| div16 | ref | The buffered reference, one dfrtp_1 clock pin |

## Results

The div bench drives div2 at 6.0 GHz, above the highest band that the vco bench shows at any corner, through 50 Ohm and 20 fF a side with 0.5 V peak on 1.4 V. fb is loaded with the pfd's input inverter (2 and 4 um), 20 fF of wire, the half cell's flip-flop and the lock detector's dfxtp_1 clock pin, and tap with a dfxtp_1 clock pin and 20 fF. ref comes from a kit inv_2 into 20 fF, the pfd's input inverter and a flip-flop clock, and restart from a kit inv_1. The divider is held from the start and released at five reference edges that meet the divided clock at phases a fifth of its cycle apart. The first release runs free for five fb periods. Before the detector's own cells, fb and ref carried a kit inv_1 as the pfd input and fb no lock detector pin. With the present loads div_restart reads 891 to 1103, 1191 to 1404 and 715 to 907 ps at tt, ss and ff (signoff sim, bench div, schematic, 34, 31 and 35 CPU seconds), against 861 to 1138, 1156 to 1384 and 687 to 882 ps before (CI run of commit 387a094), and div_ratio and div_tap are unchanged.

The bench prints the ratio of the worst of four fb periods, so a single skipped edge shows, and the worst of six spans of two tap periods, as input cycles a tap period. Both count from the second edge after the release. The delay runs from the input zero crossing that opens the div2 slave to the fb rising edge it produces, traced back stage by stage. restart_delay_ps runs from each releasing ref edge to the first fb rising edge after it, and an fb edge while held would read negative.

| Run (div bench, 6.0 GHz) | tt | ss | ff | ss, -40 C, 1.71 V, low res and cap |
| --- | --- | --- | --- | --- |
| ratio | 32 | 32 | 32 | 32 |
| tap_ratio | 16 | 16 | 16 | 16 |
| restart_delay_ps, five releases | 861 to 1135 | 1156 to 1383 | 687 to 882 | 1248 to 1821 |
| delay_ns | 0.716 | 0.897 | 0.576 | 0.961 |
| idd_div2_ma | 1.075 | 1.000 | 1.062 | 1.148 |
| idd_div16_ma | 0.560 | 0.521 | 0.650 | 0.376 |

The last column is the crossing of slow transistors with low capacitance, where the fastest tank meets the slowest logic (the design review, R11). A row can't hold it, because the corners of the limits file set res and cap together with the process and the `at` key reaches only temperature, supply and bench parameters. It was run once on a copy of the ss deck with the kit's ss transistor, low resistor and low capacitor models, at -40 C and 1.71 V. Its first release reads about one divided-clock period above the other four, which fits a release that met the end of a clock high phase and waited for the next edge. The ss corner at -40 C with its own high res and cap, which `signoff sim` reaches with `--at temp=-40`, gives a ratio of 32, tap_ratio 16, restart delays of 1225 to 1424 ps and 0.955 ns of delay.

The row div_restart holds every release within 0.5 to 2.0 ns. The lower bound fails a divider that lets an fb edge through while held or that runs before the reference edge. The upper bound is the slowest sum of the release flip-flop (about 0.6 ns at ss), one divided-clock period at the lowest band (0.41 ns) and the divider's own ripple, with margin, and it keeps the restart error near the divider delay that the relock budget assumes (the architecture, Budgets). A bench run costs about 2.3 CPU-minutes a corner.

The following runs are a swept copy of the div bench, outside CI, made on div16 before the restart and the tap were added and its input inverters widened (its delay was then about 20 ps shorter at tt).

| Run | tt | ss | ff |
| --- | --- | --- | --- |
| ratio at 5.0 GHz | 32 | 32 | 32 |
| delay_ns at 5.0 GHz | 0.713 | 0.900 | 0.579 |
| idd_div2_ma, idd_div16_ma at 5.0 GHz | 1.076, 0.400 | 1.009, 0.377 | 1.063, 0.453 |
| Highest input with ratio 32 (GHz) | 10.0 (fails at 11.0) | 8.0 (fails at 8.5) | 12.5 (fails at 13.5) |

On that earlier div16, at 5.6 GHz the ratio is also 32 at these crossings: ss at -40 C and 1.71 V with high res and cap (the slowest case, still 32 at 6.5 GHz and failing at 7.0 GHz), ss at 125 C with low res and cap, ff at 125 C and 1.71 V with low res and cap, and ff at -40 C with high res and cap. With 0.4 V peak a side the ratio is 32 at tt, ss and ss at -40 C. The lowest input tried is 3.0 GHz at tt and 4.0 GHz at ss and at ff, 125 C, 1.71 V, and all divide by 32.

The input capacitance of div2 is 10.8 fF a side, from the 5 GHz component of the input current at tt with 0.5 V peak (a scratch run without the 20 fF bench capacitor).

## Using the dividers in the loop

You must feed div2 from the tank directly, because its clock pair works as a switch on the large swing and needs no bias of its own. The two ibias pins each take 20 uA from the bias cell. The dividers draw about 1.5 mA at tt in all.

restart must be driven, and it is held low while the loop runs. The release flip-flop has no preset of its own, so a transient that starts from an operating point may find it clear, and the divider then waits for the first ref edge. To start a transient in a known, running state, preset div2, the TSPC outputs and the flip-flop with .ic. The bench uses the first line below. The other lines were checked at tt on div16 alone at 2.5 GHz with restart low and no ref edge, where fb rose 1.45 ns in. Use the net names of your top level for outp and outn of div2.

```
.ic v(d2p)=1.7 v(d2n)=1.25 v(xdiv2.qmp)=1.25 v(xdiv2.qmn)=1.7
.ic v(xdiv16.q1)=0 v(xdiv16.q2)=1.8 v(xdiv16.q3)=1.8 v(xdiv16.q4)=1.8
.ic v(xdiv16.run)=1.8 v(xdiv16.hold)=0 v(xdiv16.xrun.a_1108_47#)=1.8 v(xdiv16.xrun.a_1283_21#)=0
```

The AC coupling in div16 settles within about 10 ns from a cold start. Starting from an operating point, with these presets, it is already settled.

## Design notes

The first div2 used 3 um hold and sense pairs. In a swept copy of the div bench at ff, 125 C and 1.71 V with low res and cap, it stopped dividing below about 5 GHz and at 5.6 GHz. The hold pair had a gm of 0.9 mS against a 1.08 kOhm load, so the loop gain of the latch was below 1 and the stored state decayed while the clock was low. Widening the hold pair to 8 um and the sense pair to 4 um restored it, and div2 alone then divides from 1 GHz upward at that corner.

The first CML-to-CMOS stage used regular-threshold self-biased inverters. At ss, -40 C and 1.71 V its output swung only from 0.5 to 0.98 V and the first TSPC stage never toggled, and at ss (125 C) the ratio was 40 at 6.0 GHz. Both inverters sat near threshold with about 0.1 V of overdrive. lvt pull-downs, a 3 to 1 pull-up and wider devices give a full swing at that crossing.

The first div16 ended in a kit flip-flop, which gave 0.95 ns of delay at tt (0.42 ns of it from clock to Q under the fb load). A fourth TSPC stage and a kit inverter in its place brought the delay at tt to 0.71 ns.

The first restart gated the CMOS clock with a NOR gate, a header device in series with the second inverter's pull-up. In a copy of the div bench at ss, -40 C and 1.71 V with low res and cap, the clock then peaked at 1.09 V at 5.6 GHz and the first TSPC stage never toggled. The hold now acts at the foot of the first stage's evaluate stack, off the clock path, and the clock inverter is as it was.

That crossing then divided by 32 at 5.6 GHz but not at 6.0 GHz, where the first inverter swung only from 0.39 to 1.10 V and the clock peaked at 1.20 V. The vco bench shows 5.81 GHz at ff, above the 5.6 GHz the div bench used, and low capacitance makes the tank at this crossing about as fast as at ff. Widening the second inverter alone made it worse (clock peak 1.17 V), because its gate loaded the first. Both inverters 1.4 times wider give a 1.54 V clock peak and a ratio of 32 at 6.0 GHz there, for about 0.1 mA more at tt. The div bench now runs at 6.0 GHz.

The first restart check read a ratio of 31.95 at tt. The first fb period after a release starts from the moment the gate opens, not from an input edge, so it is not a whole number of input cycles. The bench now counts from the second fb edge. The tap check first read 15.97 for the same reason and because alternate tap edges move by a few ps with the fourth stage's state, which changes the load on q3. It now times spans of two tap periods.
