* ARTLE2 filter top
.subckt artle2_core vdd vss vin vfb1 v1 vfb2 vout ibias coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 csel middle_side=27.4 output_side=25.7

* Shared bias and DACs, so both cores take the same vkeep, vdump, vt2 and vcasp
Xbias vdd vss ibias vt1 vbn vcasp artle_bias
Xstring vdd vss ibias vt1 vsink vsource artle_string_bias
Xcoarse vdd vss coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 vkeep vdump ibias vt1 vsink vsource artle_coarse_dac
Xfine vdd vss fine0 fine1 fine2 fine3 fine4 vt1 vt2 vbn artle_fine_dac

* Section 1, core 1 following vin onto bank 1
* Four fixed units: three under the 30 um side can't reach the 5.9 pF that the margin at ff_hot
* needs. The side sets each section's small load, sized by the bank sweep at ff_hot (margin) and
* ss_cold (cascade -3 dB); see the design notes.
Xota1 vdd vss vin vfb1 v1 ibias vkeep vdump vt1 vt2 vcasp artle_ota
Xbank1 vdd vss v1 csel artle_cap_bank fixed_side={middle_side} switched_side=28.72 $ 4.5 pF fixed, 45 pF switched at tt
XCfourth v1 vss sky130_fd_pr__cap_mim_m3_1 w={middle_side} l={middle_side} $ fourth fixed unit, 1.5 pF at tt

* Section 2, core 2 following v1 onto bank 2 and the ADC
Xota2 vdd vss v1 vfb2 vout ibias vkeep vdump vt1 vt2 vcasp artle_ota
Xbank2 vdd vss vout csel artle_cap_bank fixed_side={output_side} switched_side=28.72 $ 4.0 pF fixed beside the ADC's 2 pF, 45 pF switched

* Wire loads between blocks, met1 at about 0.04 fF/um; the DAC and bias lines reach both cores
CWKEEP vkeep vss 16f
CWDUMP vdump vss 16f
CWCASP vcasp vss 16f
CWT1 vt1 vss 8f
CWT2 vt2 vss 16f
CWBIAS ibias vss 8f
CWMIDDLE v1 vss 16f
CWOUT vout vss 16f
.ends artle2_core

* Two sections in cascade, each core in unity feedback, the view every user instantiates
.subckt artle2 vdd vss vin vout ibias coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 csel
Xcore vdd vss vin v1 v1 vout vout ibias coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 csel artle2_core
.ends artle2
