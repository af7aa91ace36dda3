* ARTLE supply rejection bench
.include spice/artle.spice
.include benches/fixture.spice
.include benches/settings.spice
* noopiter goes straight to gmin stepping, because a direct Newton step can overflow a
* res_xhigh_po body in the coarse DAC
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 noopiter

* Settings for the control loop
.csparam coarse_50hz={coarse_50hz}
.csparam fine_50hz={fine_50hz}
.csparam select_50hz={select_50hz}
.csparam coarse_1khz={coarse_1khz}
.csparam fine_1khz={fine_1khz}
.csparam select_1khz={select_1khz}

* Rippled supply, quiet source and filter
.param coarse={coarse_1hz} fine={fine_1hz} select={select_1hz}
Vsupply vdd 0 dc {vdd} ac 1
Vsource source 0 dc 0.4 ac 0
Xfixture vdd 0 source vin vout ibias artle_fixture
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse={coarse} fine={fine} select={select}
Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle

.control
set num_threads=1
set numdgt=15

* 1 Hz setting
op
ac dec 20 1m 100k
wrdata psrr_1hz.txt vm(vout)

* 50 Hz setting
alterparam coarse=$&coarse_50hz
alterparam fine=$&fine_50hz
alterparam select=$&select_50hz
reset
op
ac dec 20 1m 100k
wrdata psrr_50hz.txt vm(vout)

* 1 kHz setting
alterparam coarse=$&coarse_1khz
alterparam fine=$&fine_1khz
alterparam select=$&select_1khz
reset
op
ac dec 20 1m 100k
wrdata psrr_1khz.txt vm(vout)
.endc
.end
