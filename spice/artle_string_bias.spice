* ARTLE coarse string bias
.subckt artle_string_bias vdd vss ibias vt1 vsink vsource

* PTAT loop. XN2 is eight times XN1, so R1 carries n UT ln 8 over 2.41 Mohm, 26.5 nA at tt.
* Every current of the coarse string is a copy of it or a voltage over a resistor of the string's
* own type, so no tap voltage rests on the resistor's sheet value or temperature coefficient.

* NMOS pair in weak inversion, units of 4/8
XN1 vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, two units, 64 um2 each against pair mismatch
XN2 x2 vsink r1 vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight times XN1 for n UT ln 8, about 70 mV
XN2C vsource vt1 x2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode on vt1, holds XN2's drain near 0.3 V at any supply
XR1 r1 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=1631.535 $ 2.41 Mohm, the string's type and width

* PMOS mirror, both sides cascoded from the ibias diode, so the loop current moves 0.06 % from 1.7 to 1.9 V
XP1 p1 vsource vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching, Vsd 0.25 V under its cascode
XP1C vsink ibias p1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so its Vsg leaves XP1 0.25 V
XP2 p2 vsource vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XP1
XP2C vsource ibias p2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XP1C; its drain is the mirror's gate

* Start-up: with no loop current, vsink is low, the ibias copy lifts start and XS1 pulls the PMOS gate down
XS1 vsource start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, off once the loop runs
XS2 start vsink vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sinks about 12 times the pull-up at the running vsink
XS3A s3a ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up, a sixth of a bias unit, about 8 nA
XS3B s3b ibias s3a vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, the 0.42 um width fails the ss model check
XS3C start ibias s3b vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked

* Wire loads, about 200 um of met1 to the coarse DAC
CWSINK vsink vss 8f
CWSOURCE vsource vss 8f
.ends artle_string_bias
