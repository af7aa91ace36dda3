* ARTLE OTA core
.subckt artle_ota vdd vss inp inn out vbp vkeep vdump vt1 vt2 vcasp

* Names: T tail, IN input, MB and MO NMOS mirror input and output bottoms, MC and MT their cascodes, PI and PO PMOS mirror,
* SKI SDI SKO SDO steering keep and dump (input, output), KC keep cascode, SB SC sink and its cascode, RD degeneration, CD bypass capacitors; L and R halves.

* Left half: inn drives it, so its kept current sources into out

* Tail, three units of the bias diode for 150 nA; long units keep tail mismatch (gm/ID 12) small
XTLA1 tla1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTLA2 tla2 vbp tla1 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTLA3 sl vbp tla2 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTLB1 tlb1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTLB2 tlb2 vbp tlb1 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTLB3 sl vbp tlb2 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTLC1 tlc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTLC2 tlc2 vbp tlc1 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTLC3 sl vbp tlc2 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Input device, short and wide: deep weak inversion (gm/ID 22) and 0.1 V less Vsg for headroom at vin = 0.6 V
XINL al inn sl vdd sky130_fd_pr__pfet_01v8 w=140 l=1 ad=40.6 as=40.6 pd=280.6 ps=280.6

* NMOS mirror input, bottom at W/L 1/32 (gm/ID 10) so its mismatch counts a third as much as a weak-inversion pair
XMBL1 mbl1 al vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMBL2 mbl2 al mbl1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMBL3 mbl3 al mbl2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMBL4 xl al mbl3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
* Input cascode at 128 times the bottom W/L, copied by the replica to hold the bottom at the knee
XMCL al vt1 xl vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* NMOS mirror output, cascode gate on vt2 for the copy factor
XMOL1 mol1 al vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMOL2 mol2 al mol1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMOL3 mol3 al mol2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMOL4 xol al mol3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMTL pl vt2 xol vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS mirror input, 288 um2 at gm/ID 10
XPIL1 pil1 pl vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPIL2 pil2 pl pil1 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPIL3 qil pl pil2 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Input steering pair, both halves into the diode so the input branch sees the output branch's Vds
XSKIL pl vkeep qil vdd sky130_fd_pr__pfet_01v8 w=200 l=3 ad=58 as=58 pd=400.6 ps=400.6
XSDIL pl vdump qil vdd sky130_fd_pr__pfet_01v8 w=200 l=3 ad=58 as=58 pd=400.6 ps=400.6

* PMOS mirror output
XPOL1 pol1 pl vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPOL2 pol2 pl pol1 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPOL3 qol pl pol2 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Output steering pair, W/L 67 for exponential steering; 600 um2 because its mismatch reaches the input one to one
XSKOL kl vkeep qol vdd sky130_fd_pr__pfet_01v8 w=200 l=3 ad=58 as=58 pd=400.6 ps=400.6
XSDOL dump vdump qol vdd sky130_fd_pr__pfet_01v8 w=200 l=3 ad=58 as=58 pd=400.6 ps=400.6
* Keep cascode, wide for low Vsg at 150 nA
XKCL out vcasp kl vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Right half: inp drives it, so its kept current sinks from out

* Tail
XTRA1 tra1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTRA2 tra2 vbp tra1 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTRA3 sr vbp tra2 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTRB1 trb1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTRB2 trb2 vbp trb1 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTRB3 sr vbp trb2 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTRC1 trc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTRC2 trc2 vbp trc1 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTRC3 sr vbp trc2 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Input device
XINR ar inp sr vdd sky130_fd_pr__pfet_01v8 w=140 l=1 ad=40.6 as=40.6 pd=280.6 ps=280.6

* NMOS mirror input
XMBR1 mbr1 ar vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMBR2 mbr2 ar mbr1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMBR3 mbr3 ar mbr2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMBR4 xr ar mbr3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMCR ar vt1 xr vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* NMOS mirror output
XMOR1 mor1 ar vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMOR2 mor2 ar mor1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMOR3 mor3 ar mor2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMOR4 xor ar mor3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMTR pr vt2 xor vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS mirror input
XPIR1 pir1 pr vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPIR2 pir2 pr pir1 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPIR3 qir pr pir2 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSKIR pr vkeep qir vdd sky130_fd_pr__pfet_01v8 w=200 l=3 ad=58 as=58 pd=400.6 ps=400.6
XSDIR pr vdump qir vdd sky130_fd_pr__pfet_01v8 w=200 l=3 ad=58 as=58 pd=400.6 ps=400.6

* PMOS mirror output
XPOR1 por1 pr vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPOR2 por2 pr por1 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPOR3 qor pr por2 vdd sky130_fd_pr__pfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSKOR kr vkeep qor vdd sky130_fd_pr__pfet_01v8 w=200 l=3 ad=58 as=58 pd=400.6 ps=400.6
XSDOR dump vdump qor vdd sky130_fd_pr__pfet_01v8 w=200 l=3 ad=58 as=58 pd=400.6 ps=400.6
XKCR sn vcasp kr vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Sink mirror input, W/L 1/20 over 205 um2 so the diode keeps Vds above 3 UT at 25 pA and 70 C
XSBI1 sbi1 sn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
XSBI2 sbi2 sn sbi1 vss sky130_fd_pr__nfet_01v8 w=3.2 l=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
XSBI3 sbi3 sn sbi2 vss sky130_fd_pr__nfet_01v8 w=3.2 l=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
XSBI4 sx sn sbi3 vss sky130_fd_pr__nfet_01v8 w=3.2 l=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
* Stacked-diode cascode, self-biased over five decades of kept current
XSCI sn sn sx vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sink mirror output
XSBO1 sbo1 sn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
XSBO2 sbo2 sn sbo1 vss sky130_fd_pr__nfet_01v8 w=3.2 l=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
XSBO3 sbo3 sn sbo2 vss sky130_fd_pr__nfet_01v8 w=3.2 l=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
XSBO4 sxo sn sbo3 vss sky130_fd_pr__nfet_01v8 w=3.2 l=16 ad=0.928 as=0.928 pd=6.98 ps=6.98
XSCO out sn sxo vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Degeneration, 1.1 Mohm for D = 2.8 at gm = 3.3 uS
XRD1 sl rd1 vss sky130_fd_pr__res_high_po w=0.35 l=110
XRD2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.35 l=110
XRD3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.35 l=110
XRD4 rd3 rd4 vss sky130_fd_pr__res_high_po w=0.35 l=110
XRD5 rd4 rd5 vss sky130_fd_pr__res_high_po w=0.35 l=110
XRD6 rd5 rd6 vss sky130_fd_pr__res_high_po w=0.35 l=110
XRD7 rd6 rd7 vss sky130_fd_pr__res_high_po w=0.35 l=110
XRD8 rd7 rd8 vss sky130_fd_pr__res_high_po w=0.35 l=110
XRD9 rd8 rd9 vss sky130_fd_pr__res_high_po w=0.35 l=110
XRD10 rd9 sr vss sky130_fd_pr__res_high_po w=0.35 l=110

* Bypass capacitors across the degeneration, 1 pF for a zero at 150 kHz and 3 deg more margin at the highest cutoff
* One each way, so sl and sr each carry one bottom plate
XCDL sl sr sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCDR sr sl sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* Dump diode for both steered-away halves
XDMP dump dump vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends artle_ota
