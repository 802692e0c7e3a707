* lakcap LC oscillator

.subckt vco outp outn vctrl b3 b2 b1 b0 ibias vdd vss

* coil, centre tap fed through a resistor
* The drop of about 0.6 V keeps the tank peak under the 1.95 V rating at ff and still leaves the tail 0.3 V at ss.
lhalfp outp tapp 0.5n
rhalfp tapp ctap 1.55
lhalfn outn tapn 0.5n
rhalfn tapn ctap 1.55
csubp outp subp 30f
rsubp subp vss 300
csubn outn subn 30f
rsubn subn vss 300
xrtap vdd ctap vss sky130_fd_pr__res_high_po w=4.1 l=0.5 $ about 110 Ohm
xctap ctap vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* cross-coupled pair
xm1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=32 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt lifts the tail off the mirror at ss
xm2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=32 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tail, 20 uA to 4.4 mA
* A cascode left the mirror in triode at ss with the lower common mode.
xm3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=220 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ratio 220, sets the ff swing
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ shorts the second harmonic

* band bank, binary
* The units are scaled inside vco_band because m on a subcircuit instance is ignored with the sign-off model set.
xband0 outp outn b0 vlev1 vdd vss vco_band units=1
xband1 outp outn b1 vlev1 vdd vss vco_band units=2
xband2 outp outn b2 vlev1 vdd vss vco_band units=4
xband3 outp outn b3 vlev1 vdd vss vco_band units=8

* fixed tank capacitance
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=17.25 l=17.25 $ centres the bands on 5.0 GHz between ss and ff

* control varactor levels
* Three gate levels spread the tuning over the window.
xl1p outp g1p vctrl vlev1 vss vco_level count=4
xl1n outn g1n vctrl vlev1 vss vco_level count=4
xl2p outp g2p vctrl vlev2 vss vco_level count=4
xl2n outn g2n vctrl vlev2 vss vco_level count=4
xl3p outp g3p vctrl vlev3 vss vco_level count=5
xl3n outn g3n vctrl vlev3 vss vco_level count=5

* temperature varactors
* The tank common mode falls about 0.3 V from -40 to 125 C as the tail current rises, so varactors between the tank
* and a fixed node lose capacitance as it warms. That cancels the fall of the other tank capacitance with temperature.
* Four groups on four nodes spread the correction, so the varactor's threshold at the process corners moves it little.
xvtap outp vtemp vss sky130_fd_pr__cap_var_lvt w=4 l=0.3 m=5 $ strongest when hot
xvtan outn vtemp vss sky130_fd_pr__cap_var_lvt w=4 l=0.3 m=5
xvtbp outp vtref1 vss sky130_fd_pr__cap_var_lvt w=4 l=0.3 m=3
xvtbn outn vtref1 vss sky130_fd_pr__cap_var_lvt w=4 l=0.3 m=3
xvtcp outp vtref2 vss sky130_fd_pr__cap_var_lvt w=4 l=0.3 m=5
xvtcn outn vtref2 vss sky130_fd_pr__cap_var_lvt w=4 l=0.3 m=5
xvtdp outp vtref3 vss sky130_fd_pr__cap_var_lvt w=4 l=0.3 m=4 $ strongest when cold at ff
xvtdn outn vtref3 vss sky130_fd_pr__cap_var_lvt w=4 l=0.3 m=4

* level ladder, about 36 uA
* The diode runs near its zero temperature coefficient, so the control levels hardly move with temperature.
xrl3 vdd vlev3 vss sky130_fd_pr__res_high_po_0p69 l=24.5
xrl2 vlev3 vlev2 vss sky130_fd_pr__res_high_po_0p69 l=9.3 $ 0.16 V, the top level held under the gate rating
xrl1 vlev2 vlev1 vss sky130_fd_pr__res_high_po_0p69 l=15.3 $ 0.26 V
xmlev vlev1 vlev1 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=2 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ vlev1 near 0.95 V
xcl1 vlev1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcl2 vlev2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcl3 vlev3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* temperature varactor ladder
* A copy of the level ladder with a tap below its diode node, so the temperature groups keep their own bias points.
xrt3 vdd vtref3 vss sky130_fd_pr__res_high_po_0p69 l=24.5
xrt2 vtref3 vtref2 vss sky130_fd_pr__res_high_po_0p69 l=15.3
xrt1 vtref2 vtref1 vss sky130_fd_pr__res_high_po_0p69 l=15.3
xmtref vtref1 vtref1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrt0 vtref1 vtemp vss sky130_fd_pr__res_high_po_0p69 l=30 $ vtemp at 0.7 of vtref1
xrtb vtemp vss vss sky130_fd_pr__res_high_po_0p69 l=70
xctr1 vtref1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xctr2 vtref2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xctr3 vtref3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xctt vtemp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire loads
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_ctap ctap vss 5f
cw_tail tail vss 5f
cw_vctrl vctrl vss 5f
cw_ibias ibias vss 5f
cw_vlev1 vlev1 vss 5f
cw_vlev2 vlev2 vss 2f
cw_vlev3 vlev3 vss 2f
cw_vtemp vtemp vss 2f
cw_vtref1 vtref1 vss 2f
cw_vtref2 vtref2 vss 2f
cw_vtref3 vtref3 vss 2f

.ends vco

* one control varactor level, AC-coupled
* The coupling capacitor is only about 7.5 times the varactor, so the MIM corner, which runs against the varactor's
* own capacitance corner, narrows the spread of Kvco between ss and ff.
.subckt vco_level tank gate vctrl bias vss count=1
xcc tank gate sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 m={count} $ 80 fF a varactor
xrb gate bias vss sky130_fd_pr__res_high_po_0p69 l=10 $ about 5 k, settles in about 2 ns
xvar gate vctrl vss sky130_fd_pr__cap_var_lvt w=4 l=0.3 m={count} $ 0.3 um for the capacitance ratio at a Q above 5
cw_gate gate vss 2f
.ends vco_level

* one band bit, MIM pairs switched across the tank
* The open switch's nodes are pulled to vlev1, so their swing stays between about 0.3 and 1.6 V. The pull-ups are
* short lvt devices, which settle in a few ns. A long PMOS with its gate drive just above threshold rectifies the
* swing and takes over a microsecond to settle, which moves the band by about 10 MHz after each switch.
.subckt vco_band outp outn bit bias vdd vss units=1
xcp outp sp sky130_fd_pr__cap_mim_m3_1 w=4.31 l=4.31 m={units} $ least step near 45 MHz
xcn outn sn sky130_fd_pr__cap_mim_m3_1 w=4.31 l=4.31 m={units}
xsw sp bit sn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m={units} ad=1.74 as=1.74 pd=12.58 ps=12.58
xdp sp bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={units} ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn sn bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={units} ad=0.12 as=0.12 pd=1.42 ps=1.42
xup sp bit bias vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m={units} ad=0.12 as=0.12 pd=1.42 ps=1.42
xun sn bit bias vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m={units} ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_sp sp vss {units*1f}
cw_sn sn vss {units*1f}
.ends vco_band
