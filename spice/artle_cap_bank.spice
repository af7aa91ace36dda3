* ARTLE capacitor bank

.subckt artle_cap_bank vdd vss top csel fixed_side=28.72 switched_side=28.72

* Select complement
Xinv_p csel_n csel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, long to cut hot leakage
Xinv_n csel_n csel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum

* Switch, two gates in series
* An nfet_01v8 at Vgs = 0 leaks 0.5 to 4 pA at ff and 70 C over W = 0.42 to 4 um and
* L = 0.15 to 8 um, so a single gate cannot isolate top. The middle node is pulled to vdd
* when off, which holds the nfet next to top at negative Vgs.
Xtop_n top csel mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair near 7 kohm at ss 0 C, 0.6 V
Xtop_p top csel_n mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sits at Vsg = 0 when off
Xside_n mid csel side vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair near 7 kohm at ss 0 C, 0.6 V
Xside_p mid csel_n side vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sits at Vsg = 0 when off

* Middle node pull-up
Xkeep mid csel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sits at Vsg = 0 on the output when on

* Fixed part, three units; 28.72 um gives 1.667 pF a unit and 5 pF in all
XCfixed0 top vss sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side} $ under the 30 um limit
XCfixed1 top vss sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side} $ under the 30 um limit
XCfixed2 top vss sky130_fd_pr__cap_mim_m3_1 w={fixed_side} l={fixed_side} $ under the 30 um limit

* Switched part, twenty-seven units; 28.72 um gives 45 pF in all
XCswitched0 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched1 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched2 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched3 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched4 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched5 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched6 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched7 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched8 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched9 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched10 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched11 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched12 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched13 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched14 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched15 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched16 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched17 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched18 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched19 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched20 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched21 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched22 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched23 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched24 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched25 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit
XCswitched26 side vss sky130_fd_pr__cap_mim_m3_1 w={switched_side} l={switched_side} $ same side as every switched unit

* Wire load
Cwire_top top vss 20f $ about 200 um of met2 to the OTA output

.ends artle_cap_bank
