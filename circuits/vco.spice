* lakcap LC oscillator

.subckt vco outp outn vctrl b3 b2 b1 b0 ibias vdd vss

* coil, centre tap fed through a small resistor
* The drop of about 0.2 V keeps the tank peak near 2.05 V at 0.5 V swing.
lhalfp outp tapp 0.5n
rhalfp tapp ctap 1.55
lhalfn outn tapn 0.5n
rhalfn tapn ctap 1.55
csubp outp subp 30f
rsubp subp vss 300
csubn outn subn 30f
rsubn subn vss 300
xrtap vdd ctap vss sky130_fd_pr__res_high_po w=17 l=0.5 $ 36 Ohm
xctap ctap vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* cross-coupled pair
xm1 outp outn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=32 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ body effect at 0.65 V source
xm2 outn outp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=32 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tail, 20 uA to 6.2 mA
* The cascode and the tail capacitor keep the start-up step on the tail node off the mirror gate line, which settles slowly.
xm3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 tmid ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=310 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ratio 310
xm5 tail vcas tmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=100 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ shorts the second harmonic, about 30 % more swing

* cascode gate near 1.0 V
xrcas1 vdd vcas vss sky130_fd_pr__res_high_po_0p69 l=30
xrcas2 vcas vss vss sky130_fd_pr__res_high_po_0p69 l=44
xmcas vss vcas vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ decoupling

* band bank, binary
* The units are scaled inside vco_band because m on a subcircuit instance is ignored with the sign-off model set.
xband0 outp outn b0 vdd vss vco_band units=1
xband1 outp outn b1 vdd vss vco_band units=2
xband2 outp outn b2 vdd vss vco_band units=4
xband3 outp outn b3 vdd vss vco_band units=8

* fixed tank capacitance
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=15.4 l=15.4 $ puts band 8 near 5.0 GHz

* top varactor level, gates on the tank
* Short devices trade some node P capacitance for about 25 % less varactor loss.
xvarp outp vctrl vss sky130_fd_pr__cap_var_lvt w=4 l=0.22 m=14
xvarn outn vctrl vss sky130_fd_pr__cap_var_lvt w=4 l=0.22 m=14

* lower levels at 0.65 and 0.31 of the tank common mode
* Each gate is fed from its own tank node, so its bias resistor carries no signal and can be low enough to settle within a few ns.
xmidp outp gmidp vctrl vss vco_level count=14 side=13 upper=13.1 lower=25
xmidn outn gmidn vctrl vss vco_level count=14 side=13 upper=13.1 lower=25
xlowp outp glowp vctrl vss vco_level count=15 side=13.8 upper=54.4 lower=25
xlown outn glown vctrl vss vco_level count=15 side=13.8 upper=54.4 lower=25

* wire loads
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_ctap ctap vss 5f
cw_tail tail vss 5f
cw_tmid tmid vss 5f
cw_vcas vcas vss 2f
cw_vctrl vctrl vss 5f
cw_ibias ibias vss 5f

.ends vco

* one varactor level, AC-coupled and biased by a divider from its tank node
.subckt vco_level tank gate vctrl vss count=1 side=10 upper=10 lower=10
xcc tank gate sky130_fd_pr__cap_mim_m3_1 w={side} l={side} $ about 3 times the varactor
xrup tank gate vss sky130_fd_pr__res_high_po_0p69 l={upper}
xrdown gate vss vss sky130_fd_pr__res_high_po_0p69 l={lower} $ 12 k, sets the loss
xvar gate vctrl vss sky130_fd_pr__cap_var_lvt w=4 l=0.22 m={count}
cw_gate gate vss 2f
.ends vco_level

* one band bit, MIM pairs switched across the tank
* The open switch's nodes are pulled to vdd through long PMOS to reverse-bias its junctions without loading the tank.
.subckt vco_band outp outn bit vdd vss units=1
xcp outp sp sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m={units}
xcn outn sn sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m={units}
xsw sp bit sn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m={units} ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Q near 15 on the unit
xdp sp bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={units} ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn sn bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={units} ad=0.12 as=0.12 pd=1.42 ps=1.42
xup sp bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m={units} ad=0.12 as=0.12 pd=1.42 ps=1.42
xun sn bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m={units} ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_sp sp vss {units*1f}
cw_sn sn vss {units*1f}
.ends vco_band
