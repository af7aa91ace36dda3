* ARTLE bias
.subckt artle_bias vdd vss ibias vt1 vbn vcasp

* Reference diode, the unit that every tail and feed copies
XPD1 pd1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD2 pd2 ibias pd1 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD3 ibias ibias pd2 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Replica feed, five units: 150 nA for the replica and 100 nA that the fine string draws from vt1
XPFA1 pfa1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPFA2 pfa2 ibias pfa1 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPFA3 vt1 ibias pfa2 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPFB1 pfb1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPFB2 pfb2 ibias pfb1 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPFB3 vt1 ibias pfb2 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPFC1 pfc1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPFC2 pfc2 ibias pfc1 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPFC3 vt1 ibias pfc2 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPFD1 pfd1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPFD2 pfd2 ibias pfd1 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPFD3 vt1 ibias pfd2 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPFE1 pfe1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPFE2 pfe2 ibias pfe1 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPFE3 vt1 ibias pfe2 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Replica of the core's NMOS mirror input at 150 nA, cascode gate on its own drain, so vt1 equals the mirror's gate voltage
XRB1 rb1 vt1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRB2 rb2 vt1 rb1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRB3 rb3 vt1 rb2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRB4 rx vt1 rb3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRC vt1 vt1 rx vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Fine string sink bias, one unit into the diode that the fine DAC's sink doubles
XPN1 pn1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPN2 pn2 ibias pn1 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPN3 vbn ibias pn2 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XND vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Keep cascode gate, a follower from vt1
* vt1 and the follower's Vgs are both NMOS, so process cancels and vcasp stays within 0.185 to 0.225 V over 0 to 70 C
* and 1.7 to 1.9 V: the middle of the keep cascodes' window at 1.7 V and 70 C, where that window is narrowest.
XFOLLOWER vdd vt1 vcasp vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ W/L 1/8 sets Vgs 0.55 V at 13.6 nA, so vcasp is 0.20 V at tt
XSINK1 sink1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the vbn diode's own unit, so the stack matches it
XSINK2 sink2 vbn sink1 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit; four in series copy a quarter of its 50 nA
XSINK3 sink3 vbn sink2 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit, third in series
XSINK4 vcasp vbn sink3 vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit, top of the stack: 13.6 nA at tt, 24 nW

* Wire loads, about 200 um of met1 to the blocks that each bias feeds
CWBP ibias vss 8f
CWT1 vt1 vss 8f
CWBN vbn vss 4f
.ends artle_bias
