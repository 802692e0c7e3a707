# cpbuf layout

cpbuf is drawn as two Magic cells side by side: the charge pump cp to the west and the filter buffer cmbuf to the east, 2 um apart with their bottoms aligned. The top cell adds only the supply joins and the sixteen port pins. Each part has its own script, and every device comes from the kit's Magic generators (sky130::sky130_fd_pr__* through magic::gencell_makecell), so the extracted sizes are the kit's own.

You build the layout from the project's root:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pump.tcl
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/buffer.tcl
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cpbuf.tcl
```

The last script runs either of the first two itself when its output is missing. Everything lands in build/layout: cp, cmbuf and cpbuf as .mag and .gds, the generated device cells, and a pin table for each part (one line a pin: name, layer, x1 y1 x2 y2 in um). The three scripts take about 6 s together. `$PYTHON_EXE scripts/layout_png.py` (a Python with the klayout module) draws doc/cpbuf_layout.png from build/layout/cpbuf.gds, and fails when the GDS is missing.

## Buffer cell

The 44 transistors of cmbuf stand in rows. Each device has the generator's guard ring, which is its body tap, and the ring is wired to its net like any other terminal (vdd or vss, and tp for the steering device xmps, whose well sits on the tail). Consecutive PMOS on vdd share one merged well. Every row has two channels of metal3 tracks, one track per net. Sources, drains and rings go up on metal2 stubs to the channel above the row, and gates go down to the channel below. A net with tracks in more than one channel is joined by a metal2 riser west of the rows. Supplies get 1.2 um tracks and signals 0.4 um tracks.

The rows are filled group by group up to a width of 65 um, and a group (a matched array, or the enable switches of one type) is never split. The Miller capacitor and the zero resistor take the last row. The resistor's top end reaches the capacitor's bottom plate on metal2 beside the plate's edge, at the height of the resistor's end or 1 um below the plate's top, whichever is lower, and the top plate rises on metal4 to the out track. A plate taller than the resistor would otherwise bring that metal2 run over the resistor's ring stub, which shorts cz to vss.

The ports are metal3 pins on the west edge, facing the pump.

| Port | Layer | x1, y1 to x2, y2 (um, cell origin) |
| --- | --- | --- |
| inp | met3 | -19.40, 79.86 to -18.40, 80.26 |
| out | met3 | -19.40, 72.26 to -18.40, 72.66 |
| en | met3 | -19.40, 2.80 to -18.40, 3.20 |
| ibias | met3 | -19.40, 49.87 to -18.40, 50.27 |
| vdd | met3 | -19.40, 13.84 to -18.40, 15.04 |
| vss | met3 | -19.40, 57.07 to -18.40, 58.27 |

The pin table build/layout/cmbuf.pins is written by the script and is the reference. Positions move when the device table changes.

### Matching

| Group | Placement | Reason |
| --- | --- | --- |
| Input pairs xmp1/xmp2 and xmn1/xmn2 | four blocks A B B A, a dummy of the same device at each end | Both halves share one centroid, so a linear gradient cancels. The dummies give the outer blocks the same neighbours as the inner ones. |
| Summing-stage sources xmp3/xmp4 | A B B A with end dummies | They carry the pairs' current, so their mismatch enters the offset directly. |
| Feedback mirror xmn5/xmn6 | A B B A with end dummies | After the pairs it is the largest share of the offset. |

The dummies have gate, source, drain and body on their rail, and the LVS drops them as shorted devices.

### Drawn forms

Every device of cmbuf is written in the schematic as it is drawn, with the finger's width as w and the number of fingers as m, so the schematic simulates the drawn cell. The kit's models are binned in width, so a mirror keeps its ratio only when its reference and its outputs use one finger width. LVS merges parallel devices, so a device that was split into blocks matches its schematic line exactly.

| Device | Drawn | Reference it matches |
| --- | --- | --- |
| xmp1, xmp2 | 2 blocks of 4 fingers, w=12.5 l=1.2 (m=8) | the pair |
| xmn1, xmn2 | 2 blocks of 2 fingers, w=5.25 l=2 (m=4) | the pair |
| xmp3, xmp4 | 2 blocks of 3 fingers, w=4.25 l=4 (m=6) | xmpb |
| xmn5, xmn6 | 2 blocks of 1 finger, w=2.5 l=3 (m=2) | each other |
| xmpb | 2 fingers, w=4.25 l=4 | |
| xmpt | 5 fingers, w=4.25 l=4 | xmpb |
| xmnb | 2 fingers, w=4 l=2 | |
| xmnr1 | 1 finger, w=4 l=2 | xmnb |
| xmno | 7 fingers, w=4 l=2 | xmnb |
| xmns, xmnt | 2 fingers each, w=4.8 l=2 | each other |
| xmps | 5 fingers, w=8 l=1.2 | |
| xmp5, xmp6 | 2 fingers each, w=5 l=0.5 | |
| xmpo | 2 devices of 1 finger, w=10 l=0.18 | |
| xcc | MIM, 23 x 23 um | |
| xrz | res_high_po_0p69, l=16 | |

Devices shorter than 0.26 um keep one finger, because below that length the generator alternates the gate contacts of its fingers between top and bottom, and the gate channel is below the row. xmpo is therefore drawn as two separate single-finger devices. The three 2.5 uA bias lines (xmnr2, xmpcn, xmprf) and every other device are drawn as one finger at the schematic's size.

## Top cell

cpbuf.tcl reads both pin tables, places cp at the origin and cmbuf 2 um east of it, and joins the supplies. The pump's vdd and vss are metal2 trunks along its east edge, and a metal3 strap from each of the buffer's rail pins runs west onto its trunk with a column of via2 contacts. The script stops with a message if a rail pin lies outside its trunk. Each of the sixteen ports is a rectangle on the part's pin layer, drawn in the top cell over that pin, with its label.

| cpbuf port | Part pin |
| --- | --- |
| up, upb, dn, dnb, i2, i1, i0 | cp, same name (met2, north edge) |
| p | cp vctrl |
| cp_en | cp en |
| iref_cp | cp iref |
| x | cmbuf inp |
| bo | cmbuf out |
| buf_en | cmbuf en |
| ibias_buf | cmbuf ibias |
| vdd, vss | cmbuf vdd, vss (met3, on the strap) |

## Results

The figures below come from signoff on the extracted layout, with the pump drawn by layout/pump.tcl for its rail-to-rail switching and dump follower, and the buffer re-sized in its drawn form (the cmbuf design notes, Design failures met).

| Figure | Value | Run |
| --- | --- | --- |
| cp size | 241.68 x 297.83 um | layout/pump.tcl |
| cmbuf size | 92.48 x 162.65 um | layout/buffer.tcl |
| cpbuf size | 336.46 x 297.83 um | layout/cpbuf.tcl |
| cpbuf.area_um2 | 100,210 | `signoff run signoff/cpbuf.toml --only drc,lvs,pex`, after `make extracted` |
| cpbuf.wiring_fF | 7,713 | the same run |

cpbuf has zero DRC errors in the kit's KLayout deck and in Magic's full rules, and matches its schematic in the same run. The pump is not floorplanned for its new switching yet. Its new devices stand in rows of the same table-driven script, wired one track a net through the channels, which is the wiring that left a lone UP pulse without charge on the first drawing (cpbuf-extracted on the open list). Until the pump is redrawn, the extracted cell's static phase error (row static_phase_drawn) stays open.

With the saturated-switch pump of commit 1f77706 the pump measured 125.98 x 201.77 um and cpbuf 220.76 x 201.77 um, 44,543 um2 with 4,538 fF of wiring. The buffer's wiring adds 46 to 50 fF to each of fn1, fn2, fp1 and fp2, 114 fF to out, 40 fF to o1 and 39 fF to inp, and couples 1.6 fF from out to o1 (5.3 fF before the re-sizing).

Before the re-sizing, cmbuf alone measured 14,169 um2 with 922 fF of wiring (a scratch configuration with the one cell cmbuf, `--only drc,lvs,pex`), and cpbuf 43,496 um2 with 5,026 fF.

To check while you draw, `signoff extract signoff/cpbuf.toml cpbuf` runs the match in seconds and writes build/extracted/cpbuf.spice.

## Failures met

Lost instances. The first buffer script generated every device at the origin and moved it afterwards. Magic refuses a second use of the same cell at the same place, so devices of equal size vanished and the cell had 30 of its 62 instances. Each device is now made once with magic::gencell_makecell and placed straight at its own position.

cpbuf LVS against the stand-in. Before the pump's script existed, the top cell was built against a stand-in cp with pins and no devices, and `signoff run signoff/cpbuf.toml --only drc,lvs` failed LVS on every pump device, as it had to. The stand-in was kept in build/ and dropped once layout/pump.tcl landed. The same run with the pump of commit c404ef9 matches.

cpbuf DRC inside the pump. `signoff run signoff/cpbuf.toml --only drc,lvs` with the pump of commit c404ef9 fails 8 DRC items, all inside cp at x below 86 um: li.5, capm.11 and capm.2b_a, via3.5 and met3.6 around its MIM capacitors and diffusion contacts. None lies in cmbuf, the straps or the pins, and cmbuf alone is clean. They were fixed in the pump's script, and the same run with the pump of commit 1f77706 passes DRC and LVS.

Resistor join shorted to vss. With the Miller capacitor at 23 um by 23 um the plate stood taller than the zero resistor, and the metal2 run from the resistor's top end to 1 um below the plate's top crossed the stub of the resistor's guard ring. `signoff extract signoff/cpbuf.toml cpbuf` found cz merged into vss. The run now stays at the height of the resistor's end whenever that is lower, and the same check matches with the 23 um and the 19 um plate.

Pump devices for the new switching. The rail-to-rail switching and the dump follower added 196 devices to the pump and removed 32, the cascode levels, the drivers, the pass gates and the dump diodes. The script draws them from its device table with no floorplan work: two rows for the make-before-break delays, the dummy loads on up and upb and the gate stages (one final stage for each switch, in the order of the steering rows), one NMOS and one PMOS row for the follower with its input pairs interleaved ABBA, the follower's two 2 um nulling resistors upright in the resistor row, its two Miller capacitors and the 3 pF dump bypass in the capacitor stack, and the three group-select NAND gates (nand2_1) in the cell row. A kit cell's pins are contacted at points listed once for each cell type, each in its own column. The generator already puts contacts and metal1 on the ends of a one-leg resistor, and a second contact drawn over them broke the mcon spacing rule (Magic and KLayout, 20 and 8 errors), so only a metal1 pad goes under the via there. `signoff run signoff/cpbuf.toml --only drc,lvs` then passes, and the planted fault pump_gate_swap, moved to the new gate nets of the base unit's UP pair, fails LVS on a patched copy.
