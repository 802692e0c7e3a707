# cpbuf layout

cpbuf is drawn as two Magic cells side by side: the charge pump cp to the west and the filter buffer cmbuf to the east, 4 um apart with their bottoms aligned. The pump is itself three parts, cp_logic, cp_core and cp_amp, which its top script places and joins. Every device comes from the kit's Magic generators (sky130::sky130_fd_pr__* through magic::gencell_makecell) or is a kit standard cell, so the extracted sizes are the kit's own, and every wire is written out in the scripts as a short run between neighbouring terminals.

`make layout` runs the scripts in this order from the project's root, each as `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc SCRIPT < /dev/null`:

| Script | Cell | Note |
| --- | --- | --- |
| layout/pump_logic.tcl | cp_logic | the pump logic layout note |
| layout/pump_core.tcl | cp_core | the pump core layout note |
| layout/pump_amp.tcl | cp_amp | the pump amplifier layout note |
| layout/pump.tcl | cp | below |
| layout/buffer.tcl | cmbuf | below |
| layout/cpbuf.tcl | cpbuf | below |

A Tcl error ends Magic with exit code 0, so the target fails on a missing build/layout/cpbuf.gds instead. Everything lands in build/layout: each cell as .mag and .gds, the generated device cells, and a pin table for each cell (one line a pin: name, layer, x1 y1 x2 y2 in um). The scripts take about 10 s together. `make layout-png` draws doc/cpbuf_layout.png from build/layout/cpbuf.gds with a Python that has the klayout module, and `make filter-area` prints the filter's area in the multiplier gear against a passive filter of the same response.

## Pump cell

layout/pump.tcl places the three parts west to east, cp_logic, cp_core and cp_amp, 16 and 7 um apart, over a 3 um met3 vss rail along the bottom and under a 3 um met3 vdd rail along the top. Each part's vss pin on its south edge and vdd pin on its north edge is strapped straight to its rail. cp_amp is raised so that its vctrl pin faces the core's, and node P crosses the 7 um gap as one straight met4 run between the two pins.

Every other net between two parts is joined in the gap between them by three runs: met2 east from just outside the left part's pin to the net's own column, met3 up or down the column, and met4 east onto the right part's pin. Each metal runs one way only in a gap, so no two joins can touch, whatever the heights of the pins. The columns are 0.9 um apart. The gap between cp_logic and cp_core carries the fourteen selects and code enables, the gap between cp_core and cp_amp the dump, rep, vbp and iref.

| cp port | Part pin |
| --- | --- |
| up, upb, dn, dnb | cp_core, north edge, over the pulse drivers |
| vctrl | cp_core, east edge |
| en, i2, i1, i0 | cp_logic, north edge |
| iref | cp_amp, west edge |
| vdd, vss | east ends of the rails |

The pulse pins lie 2 um under the vdd rail, so a cell above reaches them on met4.

## Buffer cell

cmbuf is drawn in six abutted rows of bare kit devices (generator cells with no guard ring), with the Miller capacitor over the west end of the two top rows. Each matched group stands in one diffusion with its dummies and one guard ring. The wiring is written out run by run in layout/buffer.tcl between neighbouring terminals, so no net has a track of its own.

| Row, from the bottom | Contents | Body tie |
| --- | --- | --- |
| F | NMOS enable and parking switches, the kick pull-down, the weak bias devices xmnr2, xmncb and xmnrf, and xmnrf's series switch | p tap strip below |
| E | PMOS enable and parking switches, xmks1, xmpcn and xmprf, xmpcb with its series switch, the reference xmpb with the tail xmpt, the cascodes xmp5 and xmp6 | n tap strip above, shared with row D |
| D | summing-stage sources xmp3 and xmp4 | guard ring |
| C | NMOS input pair, then the tail mirror xmns and xmnt | guard ring around the pair, p tap strip below |
| B | output sink xmno with the bias diode xmnb and xmnr1, the feedback mirror xmn5 and xmn6, the NMOS cascodes xmn7 and xmn8 | guard ring around the mirror, p tap strip below |
| A | PMOS input pair, output device xmpo, steering device xmps | guard ring around the pair, xmps in a well and ring of its own on tp |

The zero resistor xrz stands upright at the west end of rows A and B, under the capacitor, and a p tap strip runs along the top edge. Rows F and E face each other with their gate contacts, so that en, enb, pb, pbl and kick join the gates of both rows on metal2 runs between them. The capacitor is mirrored so that its bottom-plate contact strip lies over the resistor's top end, which joins it with one via stack.

The layers are used as follows. Each strip of drain or source carries metal1 over its diffusion, and a rail strip runs on into the row's tap strip. Gate pads are joined by metal1 bars and rise on metal1 to metal2. Metal2 runs horizontally over the diffusion (one height for each net of the group) and between the rows, and metal3 runs vertically from row to row. Under the capacitor's metal3 plate only li1, metal1 and metal2 are drawn, so every net of the two rows beneath it leaves eastward on metal2 before it turns onto metal3. The top plate reaches out on metal4. vss runs on a metal1 spine and vdd on a metal2 spine at the west edge.

The ports are metal3 pins on the west edge, facing the pump, and are listed in build/layout/cmbuf.pins, which the script writes.

| Port | Layer | x1, y1 to x2, y2 (um, cell origin) |
| --- | --- | --- |
| inp | met3 | 0.00, 33.43 to 1.00, 33.77 |
| out | met3 | 0.00, 32.53 to 1.00, 32.87 |
| en | met3 | 0.00, 6.23 to 1.00, 6.57 |
| ibias | met3 | 0.00, 2.88 to 1.00, 3.22 |
| vdd | met3 | 0.00, 20.00 to 1.00, 22.00 |
| vss | met3 | 0.00, 12.00 to 1.00, 14.00 |

No other metal3 or metal4 lies within 0.6 um of the cell's bounding box, and the wells lie at least 0.7 um inside it.

### Matching

| Group | Placement | Reason |
| --- | --- | --- |
| Input pairs xmp1/xmp2 and xmn1/xmn2 | each in one diffusion, four blocks A B B A sharing their tail strips, a dummy finger at each end, one guard ring | Both halves share one centroid, so a linear gradient cancels. The dummies give the outer blocks the same neighbours as the inner ones. |
| Summing-stage sources xmp3/xmp4 | one diffusion, A B B A blocks of three fingers sharing their vdd strips, end dummies, one guard ring | They carry the pairs' current, so their mismatch enters the offset directly. |
| Feedback mirror xmn5/xmn6 | one diffusion of four single fingers A B B A, end dummies, one guard ring | After the pairs it is the largest share of the offset. |

The dummies stand in their own diffusion, 0.5 um from the group, with gate, source, drain and body on their rail, and the LVS drops them as shorted devices.

### Drawn forms

Every device of cmbuf is written in the schematic as it is drawn, with the finger's width as w and the number of fingers as m, so the schematic simulates the drawn cell. The kit's models are binned in width, so a mirror keeps its ratio only when its reference and its outputs use one finger width. LVS merges parallel devices, so fingers that share a diffusion with another device match their schematic line exactly.

| Device | Drawn | Diffusion shared with |
| --- | --- | --- |
| xmp1, xmp2 | 2 blocks of 4 fingers each, w=12.5 l=1.2 (m=8) | each other |
| xmn1, xmn2 | 2 blocks of 2 fingers each, w=5.25 l=2 (m=4) | each other |
| xmp3, xmp4 | 2 blocks of 3 fingers each, w=4.25 l=4 (m=6) | each other |
| xmn5, xmn6 | 2 single fingers each, w=2.5 l=3 (m=2) | each other |
| xmpb, xmpt | 2 and 5 fingers, w=4.25 l=4 | each other |
| xmno, xmnb, xmnr1 | 7, 2 and 1 fingers, w=4 l=2 | each other |
| xmns, xmnt | 2 fingers each, w=4.8 l=2 | each other |
| xmpcn, xmprf | 1 finger each, w=0.875 l=2 | each other |
| xmps | 5 fingers, w=8 l=1.2 | |
| xmp5, xmp6 | 2 fingers each, w=5 l=0.5 | |
| xmpo | 2 devices of 1 finger, w=10 l=0.18 | |
| xcc | MIM, 19 x 19 um | |
| xrz | res_high_po_0p69, l=15.5, with its own guard ring | |

Devices shorter than 0.26 um keep one finger, because below that length the generator alternates the gate contacts of its fingers between top and bottom. The enable switches, the kick devices and xmpo are therefore single fingers, each in its own diffusion. The three 2.5 uA bias lines (xmnr2, xmpcn, xmprf) and every other device are drawn at the schematic's size.

### Size and wiring

cmbuf measures 68.08 by 58.96 um, and `cmbuf.area_um2` reads 4,013.7 um2 against the 6,000 um2 allowed (signoff run of a scratch configuration with the one cell cmbuf, checks drc, lvs and pex, extracted layout). The same run gives 544.6 fF of wiring in all. The first drawing measured 14,169 um2 with 922 fF before its re-sizing, and after it carried 39 fF on inp, 114 fF on out, 40 fF on o1 and 46 to 50 fF on each of fn1, fn2, fp1 and fp2. The nets that set the buffer's speed and offset carry the following wiring capacitance, each the sum of every capacitor of the extracted netlist that touches the net.

| Net | Route | Wiring (fF) |
| --- | --- | --- |
| inp | pin to a metal3 run east of the capacitor, which joins the gate runs above row C and row A | 38.2 |
| out | pin and the metal3 run beside inp, the sink strips in row B, the output device in row A, the top plate on metal4 | 85.5 |
| o1 | resistor bottom end on metal2 under the capacitor to a metal3 run at the east end, which joins xmn8 (row B), xmp6 and xmpo_off (row E) and xmpo's gates (row A) | 26.7 |
| fn1, fn2 | PMOS pair strips in row A, one metal3 run each down to the mirror and cascodes in row B | 26.2, 24.7 |
| fp1, fp2 | NMOS pair strips in row C, one metal3 run each up to the sources in row D, and on to the cascodes in row E | 20.9, 17.5 |

out couples 8.0 fF to inp, mostly where their metal3 runs lie side by side, and 0.74 fF to o1. 35.0 fF lie between out and cz in the capacitor's own fringe, beside its 0.72 pF. The figures are from `signoff extract` on the same scratch configuration.

With this buffer, cpbuf measures 311.93 by 297.83 um, `cpbuf.area_um2` 92,978 um2 with 7,317 fF of wiring (signoff run of signoff/cpbuf.toml, checks drc, lvs and pex, after `make extracted`).

### Failures met

Half-sized devices. The script reads each generated device back from its .mag file for the positions of its strips and pads. Magic writes a file at the coarsest scale that holds its shapes, so some devices were read at half their size and placed over their neighbours. The scale is now read from the file's magscale line.

Wells too close (Magic DRC, nwell.2a). The steering device's well stood 1.1 um from the pair's well against 1.27 um. It now stands 1.4 um away.

Strips too close to the gate bars (Magic DRC, 128 errors of met1.2). The gate pads were taken 0.06 um taller than the generator draws them, so the bars that join them came within 0.13 um of the strips' ends. The pads are now read as drawn, 0.03 um beyond the poly contact.

Guard ring against the gate contacts (Magic DRC, 112 errors of licon.14 and 49 of licon.9). A ring's top side 1 um above the diffusion came within 0.19 um of the poly contacts. The top sides now stand 1.3 um above the diffusion.

inp and out too close to the capacitor (Magic DRC, 8 errors of capm.11). Their metal3 runs stood 1.17 um from the capacitor's edge against the 1.34 um that Magic's rule asks. They now stand 1.47 um from it.

cpbuf not written. The capacitor and the resistor were made but not saved, so the top cell could not read cmbuf's subtree and wrote no GDS. Both cells are now written when they are made.

A short between nb and enb (LVS, 26 nets in the layout against 27 in the schematic). When xmvbn_off moved from row E to row F, row E shifted west and the gate riser of xmkn2 came down onto the riser of xmnr2. xmnr2's riser now stands off the centre of its wide gate pad.

Metal3 at the cell's edge. The pin runs started 0.17 um west of the pins, and the inp run over row A ended 0.02 um from the top edge. The runs now start at the edge, and a p tap strip along the top edge holds the metal3 and the capacitor more than 0.6 um inside the cell.

With these fixes the first redraw met the area. `signoff run signoff/cpbuf.toml --only drc,lvs` passes DRC (the kit's KLayout deck and Magic's full rules) and LVS with it.

## Top cell

cpbuf.tcl reads both pin tables, places cp at the origin and cmbuf 4 um east of it, and joins the supplies in that gap. The pump's vss rail runs east and up a met3 strap onto the buffer's vss pin, and its vdd rail runs east and down a met4 strap onto the buffer's vdd pin, so the two straps cross each other's stubs on different metals. Each of the sixteen ports is a rectangle on the part's pin layer, drawn in the top cell over that pin, with its label.

| cpbuf port | Part pin |
| --- | --- |
| up, upb, dn, dnb, i2, i1, i0 | cp, same name (met3) |
| p | cp vctrl |
| cp_en | cp en |
| iref_cp | cp iref |
| x | cmbuf inp |
| bo | cmbuf out |
| buf_en | cmbuf en |
| ibias_buf | cmbuf ibias |
| vdd, vss | cmbuf vdd, vss (met3) |

## Results

The figures below come from the layout of commit 9102f83, through `make extracted` and `signoff run signoff/cpbuf.toml --only drc,lvs,pex`, with the bounding boxes read from build/layout/cpbuf.gds and the wiring of single nets from `python3 -m lakcap.wiring build/extracted/cpbuf.spice NET...` (all capacitors touching the net, to ground and to other nets).

| Figure | Value |
| --- | --- |
| cp (cp_logic, cp_core, cp_amp and their joins) | 270.08 x 106.54 um, 28,775 um2 |
| cp_logic, cp_core, cp_amp | 738, 11,535 and 5,403 um2 |
| cmbuf | 68.08 x 58.96 um, 4,014 um2 |
| cpbuf | 342.04 x 106.67 um |
| cpbuf.area_um2 | 36,483 |
| cpbuf.wiring_fF | 3,686 |
| Wiring of up, upb, dn, dnb | 10.30, 11.43, 10.14, 11.21 fF |
| Wiring of node P (p) | 28.69 fF |
| Wiring of x and bo | 38.18 and 85.49 fF |

cpbuf has zero DRC errors in the kit's KLayout deck and in Magic's full rules, and matches its schematic in the same run. The pulse inputs are held to at most 20 fF of wiring and node P to at most 50 fF.

The pump's first drawing, from one table-driven script with one track a net, measured 241.68 x 297.83 um, and cpbuf 336.46 x 297.83 um, 100,210 um2 with 7,713 fF of wiring (commit 2a5a22b). With the saturated-switch pump of commit 1f77706 cpbuf was 44,543 um2 with 4,538 fF, and before the buffer's re-sizing 43,496 um2 with 5,026 fF.

Before the re-sizing, cmbuf alone measured 14,169 um2 with 922 fF of wiring (a scratch configuration with the one cell cmbuf, `--only drc,lvs,pex`), and cpbuf 43,496 um2 with 5,026 fF.

To check while you draw, `signoff extract signoff/cpbuf.toml cpbuf` runs the match in seconds and writes build/extracted/cpbuf.spice.

## Failures met

Lost instances. The first buffer script generated every device at the origin and moved it afterwards. Magic refuses a second use of the same cell at the same place, so devices of equal size vanished and the cell had 30 of its 62 instances. Each device is now made once with magic::gencell_makecell and placed straight at its own position.

cpbuf LVS against the stand-in. Before the pump's script existed, the top cell was built against a stand-in cp with pins and no devices, and `signoff run signoff/cpbuf.toml --only drc,lvs` failed LVS on every pump device, as it had to. The stand-in was kept in build/ and dropped once layout/pump.tcl landed. The same run with the pump of commit c404ef9 matches.

cpbuf DRC inside the pump. `signoff run signoff/cpbuf.toml --only drc,lvs` with the pump of commit c404ef9 fails 8 DRC items, all inside cp at x below 86 um: li.5, capm.11 and capm.2b_a, via3.5 and met3.6 around its MIM capacitors and diffusion contacts. None lies in cmbuf, the straps or the pins, and cmbuf alone is clean. They were fixed in the pump's script, and the same run with the pump of commit 1f77706 passes DRC and LVS.

Resistor join shorted to vss. With the Miller capacitor at 23 um by 23 um the plate stood taller than the zero resistor, and the metal2 run from the resistor's top end to 1 um below the plate's top crossed the stub of the resistor's guard ring. `signoff extract signoff/cpbuf.toml cpbuf` found cz merged into vss. The run now stays at the height of the resistor's end whenever that is lower, and the same check matches with the 23 um and the 19 um plate.

Pump devices for the new switching. The rail-to-rail switching and the dump follower added 196 devices to the pump and removed 32, the cascode levels, the drivers, the pass gates and the dump diodes. The script draws them from its device table with no floorplan work: two rows for the make-before-break delays, the dummy loads on up and upb and the gate stages (one final stage for each switch, in the order of the steering rows), one NMOS and one PMOS row for the follower with its input pairs interleaved ABBA, the follower's two 2 um nulling resistors upright in the resistor row, its two Miller capacitors and the 3 pF dump bypass in the capacitor stack, and the three group-select NAND gates (nand2_1) in the cell row. A kit cell's pins are contacted at points listed once for each cell type, each in its own column. The generator already puts contacts and metal1 on the ends of a one-leg resistor, and a second contact drawn over them broke the mcon spacing rule (Magic and KLayout, 20 and 8 errors), so only a metal1 pad goes under the via there. `signoff run signoff/cpbuf.toml --only drc,lvs` then passes, and the planted fault pump_gate_swap, moved to the new gate nets of the base unit's UP pair, fails LVS on a patched copy.

Node P shorted to vbp. In the first build of the pump's top, vctrl crossed the gap between cp_core and cp_amp as a straight met3 run, and the met3 column that carries vbp down the same gap cut across it. `signoff extract` on a scratch configuration with the cell cp found vctrl joined to the vbp net (the Miller capacitor's top plate, the code switches xmgp* and the source gates). The straight run is now met4, which no column uses.

Crossing joins. The joins between parts were first planned on two metals, met3 out of the left part and met4 into the right one, with the columns on met2. A met3 run could then pass another net's contact stack within a spacing, and with pins on both edges at a 1.2 um pitch the order of columns that avoids it had cycles (e0, e1b, e1 and e2 between cp_logic and cp_core). Each metal now runs one way only in a gap (met2 east, met3 along the column, met4 east), so the joins never meet whatever the pin heights.

Kit cells rewritten. `writeall force`, which the first pump script ended with, also rewrites the kit's standard cells that the pump loads (inv_1, nand2_1, tapvpwrvgnd_1) inside the PDK's own folder. The top and logic scripts save only their own cell and generated devices; cp_core and cp_amp load no kit cell.
