# Pump logic layout

The cell cp_logic holds the pump's enable inverters, the three code delays and the three group selects, that is the devices xinven, xinvb, xdl0 to xdl2, xinv0 to xinv2, xnsel0 to xnsel2 and xisel0 to xisel2 of subcircuit cp. It is the westmost of the pump's three drawn parts, and its east edge faces cp_core. You build it from the project's root:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pump_logic.tcl < /dev/null

The script writes build/layout/cp_logic.mag, cp_logic.gds and cp_logic.pins, and the two generated device cells it uses (one resistor, one capacitor) beside them. It saves only those cells. Magic's writeall would also rewrite the kit's inv_1, nand2_1 and tapvpwrvgnd_1 layouts in the PDK directory. Every size is the schematic's own.

## Floorplan

The cell is 43.91 um wide and 16.80 um tall. The height is set by the fourteen east pins at a 1.2 um pitch, the end pins 0.3 um clear of the corners, and the width by the three capacitors side by side.

| Region | x (um) | y (um) | Contents |
| --- | --- | --- | --- |
| Lower resistors | 0 to 43.82 | 0 to 7.08 | xdl0's resistor (ends to the east) and xdl1's (ends to the west), lying on their sides 1.2 um apart |
| Upper resistor | 0 to 21.31 | 8.2 to 15.28 | xdl2's resistor (ends to the east) |
| Standard cells | 25.0 to 38.34 | 9.46 to 15.38 | two rows sharing the vdd rail at y 12.42, the upper row flipped |
| Output turns | 39.0 to 40.5 | 10.2 to 15.7 | the met2 columns of e1b, e0, eb and e0b |
| Capacitors | 0.6 to 42.91 | 0.65 to 13.3 | the three 12.25 um MIM capacitors at a pitch of 14.1 um, standing over the resistors and cells, their bottom plates (all vss) joined |

Each delay resistor is the kit's res_high_po_0p35 as an eight-leg serpentine of 20.65 um legs, the form whose extracted length is 161.95 um for the schematic's 162. On its side it is 21.31 um long including the resistor implant, which reaches 0.46 um past the poly at the contact end and 0.2 um at the far end. The west resistors' implant sets the cell's west edge at x 0. Magic has no layer for the implant, so the script gives the cell the same box as its FIXED_BBOX property.

The lower row holds, from the west, a tap, dl2_out, xinv2, xnsel2, xisel2, xnsel0, xisel0, xnsel1, xisel1 and a tap. The upper row holds a tap, dl0_in, dl1_in, dl2_in, dl0_out, dl1_out, xinven, xinvb, xinv0, xinv1 and a tap. The lower row's outputs whose pins lie below the rows (e2, e2b and the six selects) drop straight down on met2 and run east on met1 at their pin's height. The inputs come straight down from their north pins to the upper row. The resistor ends rise on met2 between the resistors and the rows, and reach their inverters on met1, inside the rows or in the channel above them. The remaining outputs leave the rows on met1 and turn to their pin's height on short met2 columns just east of the rows.

Each slow node reaches its capacitor's top plate through a met4 strap that leaves the plate to the north and lands on a met3 island with a via2. The islands keep 1.34 um from the MIM layer and 1.2 um from the bottom plates.

| Delay | Resistor | Capacitor |
| --- | --- | --- |
| xdl0 | south-west | east |
| xdl1 | south-east | west |
| xdl2 | north-west | middle |

The vss pin joins the bottom plates on met3 and drops to a met2 column in the west tap column, which reaches both vss rails. The vdd pin drops to the shared vdd rail in the upper row's east tap. Every body is tied inside the cell by the rows' tapvpwrvgnd_1 cells, and the resistors sit on the substrate that those taps tie to vss.

## Pins

Every pin is a met3 rectangle on the cell's edge, labelled and made a port. The table below is build/layout/cp_logic.pins, in um from the cell's lower-left corner.

| Pin | Edge | x1 | y1 | x2 | y2 |
| --- | --- | --- | --- | --- | --- |
| i0 | north | 25.605 | 16.200 | 26.205 | 16.800 |
| i1 | north | 26.985 | 16.200 | 27.585 | 16.800 |
| i2 | north | 28.365 | 16.200 | 28.965 | 16.800 |
| en | north | 32.505 | 16.200 | 33.105 | 16.800 |
| vdd | north | 37.110 | 16.200 | 39.110 | 16.800 |
| enb | east | 43.310 | 15.900 | 43.910 | 16.500 |
| eb | east | 43.310 | 14.700 | 43.910 | 15.300 |
| e0 | east | 43.310 | 13.500 | 43.910 | 14.100 |
| e0b | east | 43.310 | 12.300 | 43.910 | 12.900 |
| e1 | east | 43.310 | 11.100 | 43.910 | 11.700 |
| e1b | east | 43.310 | 9.900 | 43.910 | 10.500 |
| e2 | east | 43.310 | 8.700 | 43.910 | 9.300 |
| e2b | east | 43.310 | 7.500 | 43.910 | 8.100 |
| s0 | east | 43.310 | 6.300 | 43.910 | 6.900 |
| s0b | east | 43.310 | 5.100 | 43.910 | 5.700 |
| s1 | east | 43.310 | 3.900 | 43.910 | 4.500 |
| s1b | east | 43.310 | 2.700 | 43.910 | 3.300 |
| s2 | east | 43.310 | 1.500 | 43.910 | 2.100 |
| s2b | east | 43.310 | 0.300 | 43.910 | 0.900 |
| vss | south | 24.230 | 0.000 | 26.230 | 0.800 |

No other met3 or met4 lies within 0.6 um of the cell's box, and the nwell stays 2.9 um or more inside it (shapes of build/layout/cp_logic.gds, read with KLayout).

## Results

| Figure | Value | Run |
| --- | --- | --- |
| Size | 43.91 x 16.80 um | bounding box of build/layout/cp_logic.gds, drawn layout |
| cp_logic.area_um2 | 737.69 | signoff run, a configuration with cp_logic alone, checks drc, lvs and pex |
| cp_logic.wiring_fF | 128.2 | the same run |
| Wiring on each slow node, to vss | 18.3, 18.6 and 18.0 fF (xdl0, xdl1, xdl2) | signoff extract, cp_logic alone |
| Code delay, i0 to s0, rising and falling | 42.7 and 30.3 ns on the schematic, 46.8 and 32.9 ns on the extracted layout | ngspice at tt, 1.8 V, cp_logic alone with en high and i0 stepped, a deck kept outside the project |

The signoff run finds zero DRC errors in the kit's KLayout deck and in Magic's full rules, and an LVS match. The slow nodes' capacitance to vss is nearly equal for the three delays although their runs differ by about 10 um, so most of it comes with the drawn capacitor rather than the wiring. Magic extracts a lone 12.25 um capacitor cell with 14.1 fF from its top plate to its bottom plate beside the device itself. The extra capacitance lengthens the code delay by about 9 % on the extracted layout.

To check the cell alone you need a schematic holding subcircuit cp_logic, with the ports of the pins table and the devices listed above, and cp_delay copied in, and a configuration that includes the pump's limits with cp_logic as its only cell, its schematic pointed at that file and parasitics = "c". `signoff extract CONFIG cp_logic` then matches the layout in about a second.

## Failures and attempts

Resistor ends on the wrong side. Magic's orientation 90 puts the serpentine's contacts on the west, the opposite of what the first script assumed, so the west resistors' implant reached 0.26 um past x 0 (bounding box of the GDS). Orientation 270 now puts the ends of xdl0's and xdl2's resistors to the east.

Capacitor spacing. The first clean-LVS drawing failed DRC (`signoff run`, cp_logic alone, checks drc and lvs): capm.2b_a once in KLayout and capm.11 126 times in Magic, because the top-plate islands stood 0.35 um from the bottom plate and 0.55 um from the MIM layer. The east pins stood 0.37 um from the east plate, under the 0.4 um that met3 wider than 3 um needs (m3.3cd 12 times in KLayout, met3.3d 67 times in Magic). A met1 jog 0.03 um narrower than its track left a notch (m1.2 twice in KLayout, met1.2 six times in Magic). The islands moved north, the cell widened by 0.05 um, and the jog was drawn flush with the track. The same run then passed DRC and LVS at 44.75 by 17.40 um.

Closer resistors and capacitors. With the two lower resistors' implants 0.84 um apart, Magic's GDS output merged them into one region with narrow notches between the resistor ends (rpm.2 twice in KLayout). With the capacitors at a 14.0 um pitch, each plate's met4 strip stood 0.305 um from the next top plate, under the 0.4 um that met4 wider than 3 um needs (m4.5ab twice in KLayout, met4.5b 196 times in Magic). The resistors are kept 1.2 um apart and the capacitors at 14.1 um, which gives the present 43.91 um width.

Lower cell. With the end pins 0.6 um from the corners the cell was 17.40 um tall (764.03 um2 in the same run). The end pins now stand 0.3 um from the corners, and the rows and the channel above them moved down 0.3 um, which gives 16.80 um and 737.69 um2, still clean in DRC and LVS. A height of 16.2 um would put the end pins on the corners, touching the north and south edges as well, so it was not taken.
