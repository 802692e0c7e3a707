* lakcap LC oscillator

.subckt vco outp outn vctrl b3 b2 b1 b0 ibias vdd vss

* coil, two halves with the centre tap on vdd
* Series R of 1.55 Ohm a half gives Q 10 at 5 GHz for the whole 1 nH.
lhalfp outp tapp 0.5n
rhalfp tapp vdd 1.55
lhalfn outn tapn 0.5n
rhalfn tapn vdd 1.55
csubp outp subp 30f
rsubp subp vss 300
csubn outn subn 30f
rsubn subn vss 300

* cross-coupled pair
* Wide because the source sits near 0.9 V and body effect lifts the threshold.
xm1 outp outn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=24 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2 outn outp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=24 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tail mirror, 20 uA to 3 mA
xm3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode near 0.7 V
xm4 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 m=150 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ratio 150

* band bank, binary
xband0 outp outn b0 vdd vss vco_band m=1
xband1 outp outn b1 vdd vss vco_band m=2
xband2 outp outn b2 vdd vss vco_band m=4
xband3 outp outn b3 vdd vss vco_band m=8

* fixed tank capacitance
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3 $ puts band 8 near 5.0 GHz

* varactor bias ladder, 0.3 V steps from vdd
xr5 vdd vb4 vss sky130_fd_pr__res_high_po_0p35 l=15 $ 15 k a step, 20 uA
xr4 vb4 vb3 vss sky130_fd_pr__res_high_po_0p35 l=15
xr3 vb3 vb2 vss sky130_fd_pr__res_high_po_0p35 l=15
xr2 vb2 vb1 vss sky130_fd_pr__res_high_po_0p35 l=15
xr1 vb1 vss vss sky130_fd_pr__res_high_po_0p35 l=30.5 $ 0.6 V at the bottom
cbias1 vb1 vss 2f
cbias2 vb2 vss 2f
cbias3 vb3 vss 2f
cbias4 vb4 vss 2f

* varactors with staggered gate bias
* Each level turns over about 0.3 V below its bias, so the five levels spread Kvco over the window.
xvar1 outp outn vctrl vb1 vss vco_var count=5
xvar2 outp outn vctrl vb2 vss vco_var count=4
xvar3 outp outn vctrl vb3 vss vco_var count=4
xvar4 outp outn vctrl vb4 vss vco_var count=4
xvar5 outp outn vctrl vdd vss vco_var count=3

* wire loads
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_tail tail vss 5f
cw_vctrl vctrl vss 5f
cw_ibias ibias vss 5f

.ends vco

* one band unit, a MIM pair switched across the tank
* The open switch's nodes are pulled to vdd through long PMOS to reverse-bias its junctions without loading the tank.
.subckt vco_band outp outn bit vdd vss
xcp outp sp sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcn outn sn sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xsw sp bit sn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Q near 15 on the unit
xdp sp bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn sn bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xup sp bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xun sn bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_sp sp vss 1f
cw_sn sn vss 1f
.ends vco_band

* one varactor level, AC-coupled to the tank
.subckt vco_var outp outn vctrl vb vss count=1
xcp outp gp sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m={count} $ 17 times the varactor
xcn outn gn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m={count}
xvp gp vctrl vss sky130_fd_pr__cap_var_lvt w=5 l=0.3 m={count} $ short for Q
xvn gn vctrl vss sky130_fd_pr__cap_var_lvt w=5 l=0.3 m={count}
xrp gp vb vss sky130_fd_pr__res_high_po_0p35 l=100
xrn gn vb vss sky130_fd_pr__res_high_po_0p35 l=100
cw_gp gp vss 2f
cw_gn gn vss 2f
.ends vco_var
