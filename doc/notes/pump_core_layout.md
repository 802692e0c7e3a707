# Pump core layout

The cell cp_core holds every device of the pump (subcircuit cp in circuits/cpbuf.spice) that carries the pump's current or switches it: the make-before-break delays and dummy loads, the four first gate stages, the 32 final stages, the 16 steering switches and the replica's switches, the unit sources and sinks, and the twelve code switches. It is one of the three parts of the drawn pump (cp_logic to the west, cp_core, cp_amp to the east), and it is drawn by layout/pump_core.tcl. Every device comes from the kit's Magic generators, one finger per generated device, and every wire is written out in the script as a short run between neighbouring terminals.

You build it from the project's root:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pump_core.tcl < /dev/null

The script writes build/layout/cp_core.mag, cp_core.gds, cp_core.pins and the generated device cells beside them, and takes about 2 s. A Tcl error still ends Magic with exit code 0, so check that cp_core.gds was written.

## Floorplan

The steering section lies about a centre line (y = 42.06 um). The PMOS half is drawn above it and the NMOS half below it, as mirror images. From the centre line outwards each half holds:

1. the switch row (the PMOS or NMOS steering switches),
2. the taps of the switch row and the N row,
3. the N row of the final stages, with its gates facing out,
4. two jog runs that join each stage's P and N outputs,
5. the P row of the final stages and its n-tap,
6. the input channel of eleven tracks (two pulse runs one track apart, then the four selects and their complements).

Between the two switch rows run vctrl (on the PMOS side of the centre line) and the dump (on the NMOS side), 0.5 um apart. The source rows stand above the PMOS half and the sink row below the NMOS half.

The section is a row of nine slices, 5.12 um wide, with four device columns on a 1.28 um pitch. Each slice holds one unit: its switch pair on the two middle lanes of the slice, and its four final stages in the columns around the pair. The units stand in the order b, 0, 1a, 1b, 2a, 2b, 2c, 2d, with the replica's switches as a ninth slice at the east end. Each column's P and N gate are joined on met3 over the P row, and each stage output leaves on a met2 lane between columns. A group's units share one gate net and one drain node, so the jog runs and the met3 run of the shared drain reach into the next slice of the same group.

| Side | Column 0 | Column 1 | Column 2 | Column 3 | Switch on lane 2 | Switch on lane 3 |
| --- | --- | --- | --- | --- | --- | --- |
| PMOS half | xfu* select | xfu* nu | xfv* select | xfv* nv | xmsu* (gu) | xmsv* (gv) |
| NMOS half | xfd* select | xfd* nd | xfe* select | xfe* ne | xmsd* (gd) | xmse* (ge) |

vctrl meets the outer strip of the lane 2 switches and the dump the outer strip of the lane 3 switches, on one met2 drop per slice that crosses from the PMOS switch row to the NMOS one. Each run is therefore crossed once per unit by the other's drop, and the two runs have the same width, neighbours and nearly the same length. East of the last unit, vctrl and the dump rise to met3 and run to their pins with rep between them.

The slices end 2 um west of the vss spine, so the replica's slice and the ends of vctrl and the dump stand beside their pins on the east edge. The pulse drivers (six inverters and the four first stages) stand west of the first slice, at the height of the steering section: the UP drivers above the centre line and the DN drivers below it, each as a P row and an N row facing a four-track channel. The pulse pins are at the north edge above them and drop on met3 over the source rows, which carry no met3, into those channels. nu, nv, nd and ne leave the drivers on met2 and run east along the innermost input tracks to every final stage. Eight met2 risers between the drivers and the slices carry the selects from the west pins to both input channels. Each slice's shared drain leaves the switch pair on a short met3 jog, rises to met4 to cross the final stages and the input channel, and returns to met3 and met2 1 um from the drain run of its source or sink row. On met3 the drop ran 0.31 um beside the gate join of the nu (nd) column and coupled that pulse into the unit drain, which unbalanced the lock cycle (the pump note, Lock charge on the drawn pump).

The switches of the sink gates (xmgn*, xmgo*) stand at the west end of the sink gate runs, under the west pins. The switches of the source gates (xmgp*, xmgq*) stand west of the source rows, beside the west ends of the runs of gp0 to gp2 and vbp, and seven risers west of the source rows carry vbp, gp0 to gp2 and e0 to e2 to them. The vdd and vss spines run down the east side, beside the east pins, and two narrow spines on the west side feed the drivers and code switches. The area west of the drivers, between the two groups of code switches, holds only risers and the select and supply runs, and is left for a later compaction.

## Matching

| Group | Arrangement | Reason |
| --- | --- | --- |
| Up sources xmub, xmu0, xmu1, xmu2, xmrp (80 fingers of 10/1) | Two equal rows of 40, each reading the same both ways and holding half of every group, one dummy at each row end | Linear gradients in x and y cancel for every group and the replica alike |
| Down sinks xmdb, xmd0, xmd1, xmd2, xmrn (10 fingers of 14/2) | One row, mirror-symmetric, dummy at each end, the base and code-0 units in the two centre places | Linear gradient along the row |
| Steering slices | Every unit drawn alike, its stages beside its own pair, the units of a group side by side | Every switch sees the same gate wiring and the same vctrl and dump wiring |
| vctrl and dump | Mirror images about the centre line, each crossed once a unit by the other's drop | Every switch sees the same wiring on either side |

## Drawn forms

LVS merges parallel devices, so a device drawn as fingers matches its schematic line when the widths add up.

| Device | Schematic | Drawn |
| --- | --- | --- |
| xmub, xmu0, xmu1, xmu2, xmrp | w=10 l=1, m = 8, 8, 16, 32, 16 | as many fingers of 10/1, half in each source row |
| xmdb, xmd0, xmd1, xmd2, xmrn | w=14 l=2, m = 1, 1, 2, 4, 2 | as many fingers of 14/2 in the sink row |
| xmsu1, xmsv1, xmsd1, xmse1 | m=2 | one finger in each of slices 1a and 1b |
| xmsu2, xmsv2, xmsd2, xmse2 | m=4 | one finger in each of slices 2a to 2d |
| xmrsp, xmrsn | m=2 | two fingers in the replica slice |
| Dummies | none | two 10/1 fingers in each source row and two 14/2 fingers in the sink row, with gate, source and drain on their rail, which LVS drops as shorted devices |

Every other device is one finger at its schematic size, including the 8 um PMOS of the two NOR first stages (xgd, xge).

The two switches of a pair are separate generated devices, joined by a met1 strap between their inner strips, rather than one diffusion shared by two gates. The kit's generator draws one gate net per device, and the strap is 0.9 um long. The replica's two fingers of each switch (xmrsp, xmrsn) take the two switch lanes of one slice, in the place of a unit's pair, because the replica has no gate stages.

## Pins

Every pin is a met3 rectangle on the cell's edge, labelled and made a port. build/layout/cp_core.pins is written by the script and is the reference (um, cell origin at the lower-left corner of the bounding box).

| Pin | Edge | x1, y1 to x2, y2 |
| --- | --- | --- |
| vdd | north | 114.98, 95.54 to 117.98, 96.54 |
| up | north | 50.43, 95.74 to 51.03, 96.54 |
| dn | north | 47.87, 95.74 to 48.47, 96.54 |
| upb | north | 45.31, 95.74 to 45.91, 96.54 |
| dnb | north | 42.75, 95.74 to 43.35, 96.54 |
| vss | south | 113.48, 0.00 to 116.48, 1.00 |
| e0 | west | 0.00, 8.70 to 0.80, 9.30 |
| e1 | west | 0.00, 9.90 to 0.80, 10.50 |
| e2 | west | 0.00, 11.10 to 0.80, 11.70 |
| e0b | west | 0.00, 12.30 to 0.80, 12.90 |
| e1b | west | 0.00, 13.50 to 0.80, 14.10 |
| e2b | west | 0.00, 14.70 to 0.80, 15.30 |
| eb | west | 0.00, 15.90 to 0.80, 16.50 |
| s0 | west | 0.00, 17.10 to 0.80, 17.70 |
| s1 | west | 0.00, 18.30 to 0.80, 18.90 |
| s2 | west | 0.00, 19.50 to 0.80, 20.10 |
| enb | west | 0.00, 20.70 to 0.80, 21.30 |
| s0b | west | 0.00, 21.90 to 0.80, 22.50 |
| s1b | west | 0.00, 23.10 to 0.80, 23.70 |
| s2b | west | 0.00, 24.30 to 0.80, 24.90 |
| dump | east | 117.98, 40.56 to 119.48, 41.16 |
| rep | east | 117.98, 41.76 to 119.48, 42.36 |
| vctrl | east | 117.98, 42.96 to 119.48, 43.56 |
| vbp | east | 117.98, 76.72 to 119.48, 77.32 |
| iref | east | 117.98, 2.78 to 119.48, 3.38 |

Pins on one edge stand at least 1.2 um apart, centre to centre. No other met3 lies within 0.6 um of the edges, the only met4 is the drain drops inside the steering section, the cell has no met5, and every well stays at least 0.7 um inside the bounding box. Every body is tied inside the cell.

## Results

The cell is checked alone against a schematic of its own (a subcircuit cp_core with the part's nets as ports, holding the devices of cp listed above and the cp_* subcircuits they use), with a configuration that includes signoff/cpbuf.limits.toml and lists the one cell cp_core. Both are scratch files under build/ and are not part of the project. The wiring of a net is the sum of every capacitor of the extracted netlist that touches the net, to ground and to other nets alike, and includes the net's pin.

| Figure | Value | Run |
| --- | --- | --- |
| Size | 119.48 by 96.54 um | layout/pump_core.tcl, bounding box |
| Area | 11,535 um2 | `signoff run`, checks drc and lvs, cp_core.area_um2 |
| DRC, KLayout deck and Magic full rules | 0 errors | the same run |
| LVS | match | the same run |
| Wiring of up, upb, dn, dnb | 10.30, 11.43, 10.14, 11.21 fF | `signoff extract`, cp_core alone, extracted layout |
| Wiring of vctrl | 16.27 fF, 5.70 fF of it to the dump | the same run |
| Wiring of dump | 15.99 fF | the same run |
| Wiring of rep | 3.40 fF | the same run |
| Wiring of nu, nv, nd, ne | 28.65, 27.69, 32.01, 29.35 fF | the same run |
| Wiring of the cell | 1,498 fF | the same run |

The figures above were taken before the drain drops moved to met4. After the move the whole extracted cpbuf (`python3 -m lakcap.wiring build/extracted/cpbuf.spice`, commit dd602b5, extracted layout) gives 27.32, 27.45, 30.54 and 29.40 fF on nu, nv, nd and ne, 0.66 fF from nu to sp2 (2.54 fF before) and 0.71 fF from nd to sn2 (2.65 fF before). The pulse inputs and vctrl did not change.

The limits for the pump's part are at most 15 fF on each pulse input and at most 30 fF on vctrl, so all of them are met. The pulse inputs drop from the north edge on met3, 2.56 um apart and in the order up, dn, upb, dnb. up and dn, and upb and dnb, switch together in lock, so only one neighbouring pair (dn and upb) switches in opposite directions. The largest couplings between them are 1.4 fF (up to dn, upb to dn and upb to dnb), and up to upb and dn to dnb are 1.1 fF each. The two pulse runs of one side couple by 3.2 fF (nu to nv) and 3.0 fF (nd to ne). The extracted cell is simulated in every bench of signoff/lakcap.toml as part of cpbuf (the pump note, Lock charge on the drawn pump).

The first arrangement had the slices next to the drivers at the west end of the source rows, and vctrl, the dump and rep ran about 48 um east on met3 to their pins. It gave 20.21 fF on vctrl, 20.14 fF on the dump and 7.57 fF on rep (the same run, commit 7ef2195). Moving the slices beside the east pins took vctrl and the dump down by about 4 fF, and the pulse inputs up by 0.9 fF or less, because their drops now cross the source rows. With the four drops 1.28 um apart in the order up, upb, dn, dnb the pulse inputs carried 11.11, 12.62, 11.98 and 11.90 fF, with 3.8 fF from up to upb, 4.2 fF from dn to dnb and 2.8 fF from upb to dn (the same run, commit 85d0308).

The planted fault tests/faults/pump_switch_swap.patch cross-wires the base unit's PMOS switches, so the switch to vctrl takes gvb and the switch to the dump takes gub. On a patched copy, `signoff run` with checks drc and lvs passes DRC and fails LVS with gub and gvb wired differently. It is the layout fault of signoff/cpbuf.toml, whose build (`make layout`) draws cp_core and the pump's top layout/pump.tcl.

## Failures met

Ports shorted to vdd. The first build shorted rep and vbp to vdd, because the via stacks under their east pins landed on the vdd spine. The stacks now stand east of the spine.

Open runs. LVS then found iref and the sink gates apart (a 0.7 um gap between the sink gate run and the run to the pin), the NMOS half's s2b gates unconnected (its riser started at the pin, above its track), the source rows' wells floating (a 0.18 um gap between each n-tap and its run to the spine) and the replica's rn node off the sinks (the replica's drop lay east of the end of the sink drain runs). Each run now overlaps its neighbour by 1 um, the risers span from the lowest of their pin and tracks, and the sink drain runs reach the replica. After the slices moved east, the first slice's drop to snb lay west of the start of the sink drain runs, and LVS found snb split. The runs now start at the first slice.

Floating gates in two slices. With a column pitch of 1.275 um the column centres fell on a 2.5 nm half grid. Rounding each edge to Magic's 5 nm grid made the gate vias of column 3 in the first and last slice 0.255 um wide, and Magic wrote no via1 cut for them, so those eight gates floated. The pitch is now 1.28 um. At the same time via1 and via2 were kept 0.45 um apart on met2 wherever both meet, which was not shown to be needed.

DRC. The first LVS-clean cell failed the rules of the first four rows below, and a later change those of the last row. All were fixed in the script.

| Rule | Count | Cause | Fix |
| --- | --- | --- | --- |
| nwell.2a (both decks), hvi.5 (Magic) | 9, 9 and 18 | The drawn well under the PMOS switch row ended 0.01 um above the generator's own wells, leaving notches | The drawn well starts 0.1 um from the centre line, below the generator's wells |
| diff/tap.10 (Magic) | 16 | The drivers' n-taps lay 0.1 um inside their well | The well reaches 0.3 um past the taps |
| m2.2 (both decks) | 2 and 15 | The joins between the two source rows stood 0.09 um from the base unit's drop | The joins moved west of the slices |
| m3.2 (both decks) | 10 and 32 | Notches where a 0.3 um met3 run met a 0.33 um via2 pad, and where a run met its pin | Runs are as wide as the pads, and each east pin reaches from its via to the edge |
| m1.2 (both decks), and vbp shorted to e1 | 6 and 24 | Lowering the steering section brought the gate runs of the lower source row onto the runs of the source gate switches | The source gate switches are placed from the lower source row's height |
