# cpbuf layout notes

## Pump (cell cp)

The pump is drawn by layout/pump.tcl, which places the kit's devices from Magic's sky130 generators and the kit's own inv_1 and tapvpwrvgnd_1 layouts, and wires them from a net table. You build it from the project's root:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pump.tcl

It writes build/layout/cp.mag (with the generated device cells beside it), build/layout/cp.gds and build/layout/cp.pins. The cell is named cp, like the subcircuit, so it can be matched alone.

Every transistor is drawn as one or more one-finger devices in rows, NMOS and PMOS rows apart. Each row has a tap strip along its lower edge, tied to vss (substrate) or vdd (nwell), so every body reaches its rail through taps. The two off-level diodes of the NMOS switch drivers (xml) have their body on their own source, and each sits in its own well with a generator guard ring. The inverters of the enable path and of the three code delays form one standard-cell row with a well tap at most three cells apart.

Gates are wired up and sources and drains down, on met2 stubs, to met1 tracks in the channel between rows, one track per net and band. A net that leaves its band runs east on its track to a met2 trunk in the spine at the east side of the cell. Trunks whose spans do not overlap share a spine column. The rows are flush with the spine, and the steering switches sit at the east end of their rows with the replica's low-pass resistor in the row above, so the wiring of node P is short. In each band vctrl has an empty track on either side, and complementary nets (au and av, gu and gv, up and upb) are placed two tracks apart. The MIM capacitors are stacked over the west end of the rows (their plates are met3 and met4, and everything under them is on li1, met1 and met2). Each bottom plate runs east on met3 and each top plate leaves north and runs east on met4, so no capacitor wire crosses another capacitor.

### Matching

| Group | Arrangement | What it cancels |
| --- | --- | --- |
| Up sources xmub, xmu0, xmu1, xmu2, xmrp (80 units of 10/1) | Two equal rows of 40, each a palindrome holding half of every group, one dummy at each row end | Linear gradients in x and y, for every code group and the replica alike |
| Down sinks xmdb, xmd0, xmd1, xmd2, xmrn (10 units of 14/2) | One row, mirror-symmetric, dummy at each end. The single base and code-0 units take the two centre places, half a place either side of the centroid | Linear gradient along the row |
| Amplifier input pairs (xmp1/xmp2, xmn1/xmn2, each 2 fingers of 2/0.5) | ABBA | Linear gradient across the pair |

### Drawn forms that differ from the schematic

LVS merges parallel devices and series resistors, so these forms match the schematic's sizes (the resistors within 0.3 %):

| Device | Schematic | Drawn |
| --- | --- | --- |
| xmlp, xmlnp, xmlpn | w=30, 100, 28 | 3, 10 and 2 fingers of 10, 10 and 14 |
| xmdumpn, xmta, xmtb | w=20, 15, 15 | 2 fingers of 10, 7.5 and 7.5 |
| xmn1, xmn2, xmp1, xmp2 | w=4 | 2 fingers of 2 |
| cp_delay xr | res_high_po_0p35 l=162 | 8-segment serpentine PCell, extracted l=161.95 |
| xrslow | res_xhigh_po_0p35 l=136 | 8-segment serpentine PCell, extracted l=136.37 |

The segment lengths (20.65 and 16.695 um) are set so that Magic's extracted length, which counts the bends, lands on the schematic's value. Magic's MIM generator limits a side to 30 um, so the script raises the limit to 32 um for the two 31.6 um capacitors. Both DRC decks accept them.

### Pins

Every port is labelled on met2 at the cell's edge. The signal pins are 0.5 by 0.8 um at the bottom edge. vdd and vss are 3 um wide trunks along the full height at the east edge, vdd outermost, so a cell to the east reaches both directly. build/layout/cp.pins lists one pin a line as `name layer x1 y1 x2 y2`, in um in the cell's own coordinates, in the schematic's port order. Note that the area over the cell is not free on met3 and met4 (capacitors and their wires).

### Results

Layout of commit e7307a6, from `signoff extract` and `signoff run ... --only lvs` and `--only drc` on a scratch configuration of kind analog that includes signoff/cpbuf.limits.toml and lists cell cp alone (schematic circuits/cpbuf.spice, layout build/layout/cp.gds):

| Figure | Value |
| --- | --- |
| Size | 126.3 by 201.8 um (cp.area_um2 = 25480) |
| LVS | match, 124 devices and 12 ports |
| DRC, KLayout deck and Magic full rules | 0 errors |
| Wiring capacitance (cp.wiring_fF, Magic, c only) | 3.6 pF in all, 116 fF on vctrl |
| vctrl to up, upb, dn, dnb | 0.6 to 1.3 fF each |
| Between complementary nets (au av, ad ae, gu gv, gd ge, up upb, dn dnb) | 3.5 to 8.8 fF |

With the planted fault tests/faults/pump_gate_swap.patch applied to a copy, LVS fails with gu and gv wired differently.

### Layout failures met

Overlapping devices. The first build placed the 10/1 source units at half their pitch, and Magic extracted merged devices of l=0.62. Tcl's `expr` divided the integer length 1 by 2 as an integer. Every half length is now divided by 2.0.

vdd shorted to vss. The capacitors were first drawn in their own rows, and a row's depth came from its last capacitor, so the 22.4 um capacitor (bottom plate vss) overlapped xclp (bottom plate vdd). The depth was taken from the deepest capacitor, and the capacitors were later moved into one stack over the rows.

Floating wells. LVS found the bodies of 24 pfet_01v8 and 16 pfet_01v8_lvt devices (after parallel merging) off vdd. A 0.14 um gap was left between the end of each tap strip's met1 and its wire to the vdd trunk. The wire now overlaps the strip by 1 um.

li.5 at the tap strips (both decks). The li1 strip ended flush with the last contact. It now extends 0.08 um past the contacts at each end.

MIM terminal spacing (capm.2b_a in KLayout, capm.11 in Magic), met3 area and via3 enclosure. The via stacks of the capacitor terminals sat 0.74 um from the bottom plates, with a 0.33 um met3 pad. The stacks were moved 1.8 um clear of the plates (the rule is 1.2 um in KLayout and 1.34 um in Magic) on a 0.5 um met3 pad, and are now at the spine.

Pulses coupled onto node P. The first extraction put 10 fF between vctrl and each of upb and dnb, from tracks that sort next to vctrl in their band and from the vctrl trunk beside dnb, and 21 to 32 fF between each pair of complementary nets. vctrl's trunk was moved beside the quiet iref, every band got an empty track on each side of vctrl, and the band order now puts complementary nets two tracks apart. Shield tracks of vss and vdd around vctrl were tried first and dropped, because they put 73 fF from vctrl to vss and 42 fF to vdd, against 23 and 18 fF before. The empty tracks raised the wiring on vctrl from 135 to 156 fF, and moving the rows flush with the spine and the resistor beside the switch rows then took it to 116 fF.

Area. The first complete cell was 160 by 288 um, with the capacitors in their own rows and one spine column a trunk. Stacking the capacitors over the rows gave 137 by 220 um, shared spine columns 122 by 220 um, and one NMOS row for the switches and the amplifier with a 0.46 um track pitch 124 by 199 um. The spacing around vctrl and between complementary nets brought it to 126 by 202 um. The routing channels and the spine still take most of the area.
