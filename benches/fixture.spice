* ARTLE testbench fixture

* Reference, a mirror output that sinks 50 nA from the ibias pin
.subckt artle_reference vdd vss ibias
Iref vdd refdiode 50n
XMref refdiode refdiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMout ibias refdiode vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends artle_reference

* Source impedance, ADC load and reference for one filter
.subckt artle_fixture vdd vss source vin vout ibias
Rsource source vin 10k
Cadc vout vss 2p
Xreference vdd vss ibias artle_reference
.ends artle_fixture

* Code pins, each a full-swing level that follows the supply
.subckt artle_codes vdd vss coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 csel params: coarse=0 fine=0 select=0
Ec0 coarse0 vss vdd vss {floor(coarse/1)-2*floor(coarse/2)}
Ec1 coarse1 vss vdd vss {floor(coarse/2)-2*floor(coarse/4)}
Ec2 coarse2 vss vdd vss {floor(coarse/4)-2*floor(coarse/8)}
Ec3 coarse3 vss vdd vss {floor(coarse/8)-2*floor(coarse/16)}
Ec4 coarse4 vss vdd vss {floor(coarse/16)-2*floor(coarse/32)}
Ec5 coarse5 vss vdd vss {floor(coarse/32)-2*floor(coarse/64)}
Ef0 fine0 vss vdd vss {floor(fine/1)-2*floor(fine/2)}
Ef1 fine1 vss vdd vss {floor(fine/2)-2*floor(fine/4)}
Ef2 fine2 vss vdd vss {floor(fine/4)-2*floor(fine/8)}
Ef3 fine3 vss vdd vss {floor(fine/8)-2*floor(fine/16)}
Ef4 fine4 vss vdd vss {floor(fine/16)-2*floor(fine/32)}
Esel csel vss vdd vss {select}
.ends artle_codes
