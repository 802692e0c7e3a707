* Tri-state phase detector

.subckt pfd ref fb up upb dn dnb vdd vss

* square up ref
xinun inu ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide for matching, the first stage sees the slowest edge
xinup inu ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for a mid-rail threshold
xclkun clku inu vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the set stack and the arm gate
xclkup clku inu vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ sharp rising clock into the set stack

* arm while ref is low and reset is off
* The arm node is the master latch of a D flip-flop with D held high. It is
* cleared by reset and set again only once the clock is low, so a clock that
* is still high after reset cannot set the state twice. The clock cuts the
* keeper's pull-down while it is low, so the series pfets set arm with no
* ratioed fight, which slow and cold pfets would lose.
xarmrup apu rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off during reset
xarmcup armu clku apu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets arm while the clock is low
xarmrun armu rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clears arm within the reset pulse
xarmiun armbu armu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper sense, smallest
xarmiup armbu armu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper sense, smallest
xarmkun armu armbu kau vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long weak keeper, holds arm low while the clock is high
xarmkup armu armbu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long weak keeper, yields to xarmrun
xarmgun kau clku vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest, off while the clock is low

* set on the rising ref edge, clear on reset
* The clock gate sits at the top of the stack, so the set edge sees one
* device switching and the rest of the stack already on.
xsetcun qbu clku sau vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clock device, the matched part of the path
xsetaun sau armu sbu vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on while armed, sized with xsetcun
xsetrun sbu rstn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cuts the stack during reset, no fight with xrstup
xrstup qbu rstn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ wide, its mismatch sets the pulse-width difference
xqun qup qbu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ state to the reset gate and keeper
xqup qup qbu vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ state to the reset gate and keeper
xqkun qbu qup vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long weak keeper, yields to the set stack
xqkup qbu qup vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long weak keeper, yields to xrstup

* drive up and its complement
* up leaves through an always-on pass gate and one inverter, upb through two
* inverters, so both see two stages and cross within a few ps.
xpassun qbu vdd tu vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay matched to xmidun and xmidup
xpassup qbu vss tu vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay matched to xmidun and xmidup
xoutun up tu vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ about 35 fF of switch drivers, lock detector and wire
xoutup up tu vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.57 as=1.57 pd=11.4 ps=11.4 $ rise matched to the fall
xmidun mu qbu vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load on qb as the pass gate
xmidup mu qbu vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ sets the crossing on the set edge
xoutbun upb mu vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ same load as up
xoutbup upb mu vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.57 as=1.57 pd=11.4 ps=11.4 $ same load as up

* square up fb
xindn ind fb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xinun
xindp ind fb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xinup
xclkdn clkd ind vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xclkun
xclkdp clkd ind vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ as xclkup

* arm while fb is low and reset is off
xarmrdp apd rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xarmrup
xarmcdp armd clkd apd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xarmcup
xarmrdn armd rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xarmrun
xarmidn armbd armd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xarmiun
xarmidp armbd armd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xarmiup
xarmkdn armd armbd kad vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xarmkun
xarmkdp armd armbd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xarmkup
xarmgdn kad clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xarmgun

* set on the rising fb edge, clear on reset
xsetcdn qbd clkd sad vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsetcun
xsetadn sad armd sbd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsetaun
xsetrdn sbd rstn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xsetrun
xrstdp qbd rstn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ as xrstup
xqdn qdn qbd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xqun
xqdp qdn qbd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as xqup
xqkdn qbd qdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xqkun
xqkdp qbd qdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xqkup

* drive dn and its complement
xpassdn qbd vdd td vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpassun
xpassdp qbd vss td vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpassup
xoutdn dn td vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ as xoutun
xoutdp dn td vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.57 as=1.57 pd=11.4 ps=11.4 $ as xoutup
xmiddn md qbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmidun
xmiddp md qbd vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ as xmidup
xoutbdn dnb md vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ as xoutbun
xoutbdp dnb md vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.57 as=1.57 pd=11.4 ps=11.4 $ as xoutbup

* copy the lock detector's load onto upb and dnb
* The lock detector and its wire load up and dn alone. Without the same load on
* the complements each pair crossed late and the pump's lock cycle gained 1 to
* 2 fC. The third pair stands for the 2 fF of wire to the lock detector, and on
* dnb also for the missing-edge flip-flop's D pin.
xdummyun1 du1 upb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as the lock detector's first delay stage
xdummyup1 du1 upb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as the lock detector's first delay stage
xdummyun2 du2 upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the lock detector's sampler input
xdummyup2 du2 upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the lock detector's sampler input
xdummyun3 du3 upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 2 fF, as the wire to the lock detector
xdummyup3 du3 upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ about 2 fF, as the wire to the lock detector
xdummydn1 dd1 dnb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xdummyun1
xdummydp1 dd1 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as xdummyup1
xdummydn2 dd2 dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xdummyun2
xdummydp2 dd2 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xdummyup2
xdummydn3 dd3 dnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ about 4 fF, as the wire and the D pin on dn
xdummydp3 dd3 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ about 4 fF, as the wire and the D pin on dn

* reset when both states are set
* Four inverters stretch the reset so that the overlap stays above the pump's
* dead zone at ff. Their mismatch is common to both sides and moves no edge
* of up against dn.
xgateun rstd qup rsts vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series, each twice the pfets
xgatedn rsts qdn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xgateun
xgateup rstd qup vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on qup
xgatedp rstd qdn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on qdn
xdly1n rd1 rstd vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ delay stage
xdly1p rd1 rstd vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ delay stage
xdly2n rd2 rd1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xdly1n
xdly2p rd2 rd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as xdly1p
xdly3n rd3 rd2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xdly1n
xdly3p rd3 rd2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as xdly1p
xdly4n rd4 rd3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as xdly1n
xdly4p rd4 rd3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as xdly1p
xrstin rst rd4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears both arm nodes
xrstip rst rd4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives xrstnn and xrstnp
xrstnn rstn rst vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharp edge into xrstup and xrstdp
xrstnp rstn rst vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ releases the set stacks together

* wire loads
cw_inu inu vss 1f
cw_clku clku vss 2f
cw_qbu qbu vss 2f
cw_qup qup vss 2f
cw_tu tu vss 1f
cw_mu mu vss 1f
cw_ind ind vss 1f
cw_clkd clkd vss 2f
cw_qbd qbd vss 2f
cw_qdn qdn vss 2f
cw_td td vss 1f
cw_md md vss 1f
cw_rstd rstd vss 1f
cw_rst rst vss 2f
cw_rstn rstn vss 3f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
.ends
