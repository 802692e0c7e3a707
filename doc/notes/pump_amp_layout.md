# Pump amplifier layout

cp_amp is the part of the pump that holds its bias, the dump follower (cp_fol), the replica amplifier (cp_ota) and the pump's MIM capacitors. It is drawn by layout/pump_amp.tcl and placed east of cp_core, which it meets on its west edge. You build it from the project's root:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pump_amp.tcl < /dev/null
```

The script writes build/layout/cp_amp.mag, cp_amp.gds, cp_amp.pins, the generated device cells and cp_amp.stubs (the stubs of channel A, below). It prints the cell's size and lower-left corner. Before it writes anything it checks its own wiring, and it stops with an error when met2 of two nets comes closer than 0.14 um or two runs share a lane. Magic exits 0 after a Tcl error, so check that the GDS was written.

## Floorplan

The devices stand in three rows, each device one finger from the kit's generator, and the capacitors stand over them in two rows.

| Band, from the south | Contents |
| --- | --- |
| Row A tap | substrate tap strip, vss |
| Row A | every NMOS, with its wires going up: follower, replica amplifier, then the reference diode and its mirrors at the east end |
| Channel A | met1 lanes joining rows A and B, met2 stubs from both rows |
| Row B | the short PMOS, with their wires going down: follower, replica amplifier, bias |
| Row B tap | n tap strip, vdd |
| Channel C | the follower's folding-source lines and the capacitor lines |
| Row C | the follower's long folding sources and xmfp, wires down, with n tap columns between the fingers |
| Row C tap | n tap strip, vdd, and the vdd pin |

The replica low-pass resistor xrslow stands west of rows B and C, with both ends just above channel A, and the follower's two nulling resistors stand upright above it. The columns over xrslow carry the capacitor lines from channel C down to channel A and the hp and hn lines from the nulling resistors down to channel A. The other end of each nulling resistor steps west on met1 and drops to its lane in channel C.

Every stub is a straight met2 line from a device contact to its lane, with a via1 at each end. Source and drain stubs keep to the outer edge of their contact and gate stubs are 0.14 um wide, so a gate stub passes its own source and drain contacts on devices of 0.5 um and longer. The PMOS of row B bring their gates down through the device for that reason. The two gates of 0.35 um length in row B are joined otherwise: the three gates of xmop share a met1 bar that drops at a gap east of them, and xmbp1's gate meets the top of its drain on met2. The vctrl gates of each follower pair share a met1 bar and one stub.

The lane of each net in channel A is listed in the script. `python3 -m lakcap.lanes build/layout/cp_amp.stubs iref vctrl dump rep vbp --quiet vctrl` finds it from the stubs that the script writes. A stub rising from row A must end below every stub falling from row B within 0.42 um of it, runs share a lane where they stand 0.6 um apart, the pins' lanes stand three lanes (1.38 um) apart, and the lanes on either side of vctrl hold no run over vctrl's span. When a device moves, rerun the script, run the command and paste its lanes into the script. If it reports stubs that no order can keep apart, move one of the devices named. Channel A has room for 22 lanes, the first 0.8 um above row A and the last 0.5 um under row B, and uses all 22.

The capacitors stand in two rows with a band between them over channel C. Each top plate leaves on met4 and each bottom plate on a met3 tab into the band, where a via2 (and a via3) lands it on a met2 line down or up to its lane in channel C. The landings stand clear of the stubs of row C. The lower row (xcdumpa, xcdumpb, xccn) lies over rows A and B, and the upper row (xcc, xcslow, xccp) over row C. The two rows set the cell's height, and the band's place sets the height of channel A. The vss plates of the lower row step down from their east margins onto the row A tap, and xcslow joins xcdumpb across the band.

## Matching

Each matched group is interleaved and flanked by two devices of one size, so both halves have the same neighbours. No dummies are drawn: dummies at the ends of the four input-pair groups made rows A and B 7 um wider (Failures met).

| Group | Placement | Reason |
| --- | --- | --- |
| Follower NMOS pair xmn1/xmn2 | two fingers each, A B B A, between xmnb and xmna | A linear gradient across the pair cancels, and the outer fingers see one size of neighbour. |
| Follower PMOS pair xmp1/xmp2 | two fingers each, A B B A, between xmap and xmapm | As the NMOS pair. xmap also stands between the pair and the well's west edge. |
| Follower folding sources xmta/xmtb | two fingers each of 24/8, A B B A, an n tap column at each end and between the B fingers, 2 um from the well's west edge | They set most of the follower's offset. Each finger has a tap on one side and a finger on the other, mirrored about the centre. |
| Follower folding sinks xmsa/xmsb | two fingers each of 2/4, A B B A, between xmtn and xmbpi (both 2.8/2) | After the folding sources they are the largest share of the offset. |
| Follower PMOS cascodes xmca/xmcb | two fingers each, A B B A, between the two riser gaps | Both halves of the folded cascode drawn alike. |
| Follower NMOS cascodes xmna/xmnb, controls xmap/xmapm and xman/xmanm | xmna/xmnb and xmap/xmapm flank the input pairs, xman/xmanm side by side | Their mismatch reaches the output through the cascodes' gain, and each pair is drawn alike in its row. |
| Replica amplifier pairs xmn1/xmn2 and xmp1/xmp2 | two fingers each, A B B A, between its NMOS cascodes and between two fingers of its PMOS tail | As the follower's pairs. |
| Replica amplifier folding sources xmta/xmtb | two fingers each, A B B A, between xmca and xmcb | They carry the pair's current, so their mismatch enters the amplifier's offset, which moves vbp. |
| Reference diode xmref and the 10 uA mirrors | all 2 um long, xmref among xmfn, xmbn and xmcn | A shared length keeps the ratios. |

The lanes of fa and fb (and of the other half pairs) differ in length. No current flows in them, so they add capacitance but no offset.

## Drawn forms

Every device keeps its schematic size. A device split into fingers keeps w times m, and LVS merges the fingers back into one device.

| Device | Schematic | Drawn |
| --- | --- | --- |
| xfol xmn1, xmn2, xmp1, xmp2 | w=8 l=1 | 2 fingers of 4/1 each |
| xfol xmtp | w=20 l=1 | 4 fingers of 5/1 |
| xfol xmta, xmtb | w=48 l=8 | 2 fingers of 24/8 each |
| xfol xmca, xmcb | w=10 l=0.5 | 2 fingers of 5/0.5 each |
| xfol xmsa, xmsb | w=4 l=4 | 2 fingers of 2/4 each |
| xfol xmbni | w=10 l=1 | 2 fingers of 5/1 |
| xfol xmop | w=12 l=0.35 | 3 fingers of 4/0.35 |
| xfol xmon | w=18 l=0.35 | 4 fingers of 4.5/0.35 |
| xamprep xmn1, xmn2, xmp1, xmp2 | w=4 l=0.5 | 2 fingers of 2/0.5 each |
| xamprep xmtp | w=10 l=1 | 2 fingers of 5/1 |
| xamprep xmta, xmtb | w=15 l=1 | 2 fingers of 7.5/1 each |
| xmbp, xmdp | w=10 l=1 | 2 fingers of 5/1 each |
| xmfp | w=32 l=8 | 2 fingers of 16/8 |
| xrslow | res_xhigh_po_0p35 l=136 | 8 legs of 16.695 um, as the pump's own script draws it |

The kit's models are binned in width, so a finger of a different width from the schematic's single device can simulate slightly differently. The extracted netlist carries the fingers, so the extracted runs include that.

## Pins

| Pin | Layer | x1, y1 to x2, y2 (um, cell origin) | Edge |
| --- | --- | --- | --- |
| iref | met3 | 0.00, 8.45 to 1.20, 9.05 | west |
| vbp | met3 | 0.00, 9.83 to 1.20, 10.43 | west |
| rep | met3 | 0.00, 11.67 to 1.20, 12.27 | west |
| dump | met3 | 0.00, 13.97 to 1.20, 14.57 | west |
| vctrl | met3 | 0.00, 15.81 to 1.20, 16.41 | west |
| vss | met3 | 30.56, 0.00 to 32.96, 0.60 | south |
| vdd | met3 | 40.00, 60.68 to 42.40, 64.40 | north |

build/layout/cp_amp.pins, written by the script, is the reference. The west pins move when the lanes change.

## Results

The figures come from the extracted layout of cp_amp alone, with a scratch configuration that includes signoff/cpbuf.limits.toml and lists the one cell cp_amp against a schematic holding the devices of cp that the part draws. The wiring of a net is the sum of every extracted capacitor that touches it, to ground and to other nets (`python3 -m lakcap.wiring build/extracted/cp_amp.spice vctrl dump rep vbp` after `signoff extract CONFIG cp_amp`).

| Figure | Value | Run |
| --- | --- | --- |
| Size | 83.90 x 64.40 um (Magic's box 83.77 um wide, without the p implant of the row A tap at the east edge) | layout/pump_amp.tcl, GDS bounding box |
| Area | 5,403 um2 (capacitors 3,295 um2) | `signoff run CONFIG --only drc,lvs`, cp_amp.area_um2 |
| DRC, KLayout deck and Magic full rules | clean | the same run |
| LVS | match | the same run |
| Extraction (pex) | passes | `signoff run CONFIG --only drc,lvs,pex` |
| vctrl wiring | 11.49 fF (limit 12 fF) | signoff extract, cp_amp alone |
| dump wiring | 235.8 fF | the same |
| rep wiring | 150.9 fF | the same |
| vbp wiring | 112.1 fF | the same |

Most of the wiring of dump, rep and vbp lies between the two plates of one capacitor: 154.6 fF from dump to vss (xcdumpa and xcdumpb), 18.8 and 18.2 fF from dump to zp and zn (xccp and xccn), and 82.0 fF from rep to vbp (xcc). These are about 5% of each capacitor, and the extraction reports them beside the capacitor devices. Without them dump has 44 fF, rep 69 fF and vbp 30 fF. Of rep's, 13.6 fF couples to pfol, because xcc's bottom plate lies over the gates of the folding sources in row C.

Of vctrl's 11.49 fF, 4.3 fF is to vss (substrate and the xcdumpa plate over channel A), 0.9 fF to vslow and 0.8 fF to the follower's fb.

## Failures met

Stubs in channel A crossing (first drawing). With lanes given by hand, 13 to 15 pairs of stubs of different nets came closer than 0.14 um, each a stub rising from row A to a lane above one falling from row B beside it. The script's own check found them. The lane order now comes from lakcap.lanes, which also names the pairs that no order can separate. Four such pairs were broken by moving devices: the follower's NMOS cascodes swapped (xmnb west of xmna), xman west of xmanm, row B's follower pair moved 0.6 um east, and gaps of 1.0 and 1.8 um in row A after xmtn and before the replica amplifier. The check then reports 0 clashes.

Dump shorted to pfol. The first LVS after the capacitors moved found dump and pfol merged. The landing of xccn and xccp stood 0.23 um from the pfol riser in channel C, and the script's check had reported the clash. The landing moved to x = 73 um.

capm.11 and capm.2b_a. Magic keeps metal3 not part of a plate 1.34 um from the capacitor (capm.11) and KLayout 1.2 um from the plate (capm.2b_a). The west pins were 0.4 um from the first plate, the landing pads 0.8 um, and the tabs of the bottom plates ran out through the 0.2 um margins of their plates. The plates now start 1.3 um from the west pins, the capacitor rows stand 1.55 um from the middle of the band, and every bottom-plate tab leaves through the plate's 1.66 um east margin. When channel A lost lanes, the lower plates moved down to 1.1 um and broke capm.11 at the vss pin, so the lower row now starts at 2.4 um and the band sets channel A's height.

Same-net vias too close (via.2, m1.2, m2.2). A vdd stub of row B and one of row C, and a pbias stub from each row, landed 0.26 to 0.3 um apart on one run. Vias of one net closer than 0.6 um on a run are now one via region.

Via pads at the lanes (m2.2). On 0.5 um devices a gate stub 0.26 um wide passed 0.135 um from the source or drain via at the lane. Gate stubs are now 0.14 um wide and the source and drain vias at the lane sit on their stub's centre.

Nulling resistors beside the row A tap (poly.9, 0.48 um). While the resistors stood at the west end of row A, the tap strip started 1.2 um east of them. They now stand above xrslow.

Latch-up distance in row C (LU.3). The middle of a 24 um finger stood 15.34 um from the taps above and below. n tap columns now stand at both ends of the folding sources, between their B fingers, and at both ends of xmfp.

Landing pads (m3.6, via3.5). A via3 over a via2 left less than 0.24 um2 of met3. Each top-plate landing now has a 0.6 um met3 pad.

vctrl over its limit (two times). The first drawing put 14.37 fF on vctrl, with a stub from every gate of the follower's vctrl side. Each pair's two gates now share a bar and one stub, which gave 11.27 fF, and 11.47 fF after the ABBA folding sinks moved the lanes. Moving the nulling resistors out of row A put vslow on the lane under vctrl and the follower's tp on the lane above it, and vctrl rose to 12.30 fF. lakcap.lanes now keeps the lanes beside vctrl free over its span, which needs 22 lanes, and the first and last lanes moved 0.1 and 0.4 um closer to the rows so that 22 fit. vctrl is 11.56 fF.

Nulling resistors out of row A. With the resistors above xrslow, hn drops at x = 2.9 um beside the dump gate of the follower's first NMOS finger, and dump and hn each had to lie under the other. Row A then started at 2.5 um with a gap of 0.9 um before the replica amplifier, where other values from 0.6 to 3.0 um left one to three such pairs. After the flanking below, the gap is 1.2 um.

Dummies at the input pairs (attempt, not kept). A dummy of the pair's size at each end of the four input-pair groups made rows A and B 89.6 and 90.2 um long and the cell 5,893 um2, 8.5% more (`signoff run CONFIG --only drc,lvs`, before the landings were fixed). Each group is now flanked by two devices of one size from its own amplifier instead, which gives both halves the same neighbours at no area.

Shorts at the capacitor landings. Moving row C 2 um east, clear of the well edge, put three landings (vbp, dump, vslow) onto source stubs of row C, and LVS found dump shorted to vbp and to vdd. The landings are now placed 2 um from the gate of a row C finger. The vdd riser between the row B and row C taps then stood beside the pfol riser and moved into the east tap column of row C, and xccn moved 1 um east to keep its zn tab clear of the pfol riser.

vctrl after the flanking (11.97 fF). With two tail fingers on each side of the follower's PMOS pair, vctrl's lane reached 4.6 um further east. The pair is now flanked by the two class-AB control PMOS (1.54 um each), and vctrl was 11.54 fF. With the flanking, row B no longer needs the 0.6 um offset at its west end that the first drawing took to break a pair of stubs. Without it the lanes were found again (22 of them), row B is 82.4 um long and vctrl is 11.49 fF.

## Open items

The cell's width is set by row A (82.6 um) and its height by the two capacitor rows. Two rows of these capacitors with their band need at least 80.5 um by 64.4 um (5,184 um2), so the cell is within 5% of that. A smaller cell needs another capacitor arrangement, and a three-row arrangement worked out by hand (63 um wide, 82 um tall) comes to the same area.

vctrl is 0.51 fF under its limit, and channel A has no lane to spare. The top script and the join with cp_core add to vctrl outside this cell, and the whole node is judged there.
