* ARTLE filter top
.subckt artle_core vdd vss vin vfb vout ibias coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 csel

* Blocks
Xbias vdd vss ibias vt1 vbn vcasp artle_bias
Xstring vdd vss ibias vt1 vsink vsource artle_string_bias
Xcoarse vdd vss coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 vkeep vdump ibias vt1 vsink vsource artle_coarse_dac
Xfine vdd vss fine0 fine1 fine2 fine3 fine4 vt1 vt2 vbn artle_fine_dac
Xota vdd vss vin vfb vout ibias vkeep vdump vt1 vt2 vcasp artle_ota
Xbank vdd vss vout csel artle_cap_bank

* Wire loads between blocks, met1 at about 0.04 fF/um
CWKEEP vkeep vss 8f
CWDUMP vdump vss 8f
CWCASP vcasp vss 8f
CWT2 vt2 vss 8f
CWOUT vout vss 16f
.ends artle_core

* Filter in unity feedback, the view every user instantiates
.subckt artle vdd vss vin vout ibias coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 csel
Xcore vdd vss vin vout vout ibias coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 csel artle_core
.ends artle
