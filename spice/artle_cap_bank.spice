* ARTLE capacitor bank

.subckt artle_cap_bank vdd vss top csel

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

* Fixed 5 pF, three units of 1.667 pF
XCfixed0 top vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 5 pF over 3 units, under the 30 um limit
XCfixed1 top vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 5 pF over 3 units, under the 30 um limit
XCfixed2 top vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ 5 pF over 3 units, under the 30 um limit

* Switched 45 pF, twenty-seven units
XCswitched0 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched1 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched2 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched3 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched4 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched5 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched6 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched7 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched8 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched9 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched10 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched11 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched12 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched13 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched14 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched15 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched16 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched17 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched18 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched19 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched20 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched21 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched22 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched23 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched24 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched25 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part
XCswitched26 side vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 $ same unit as the fixed part

* Wire load
Cwire_top top vss 20f $ about 200 um of met2 to the OTA output

.ends artle_cap_bank
