* ARTLE2 Q bench
.include spice/artle2.spice
.include benches/fixture.spice
.include benches/settings_artle2.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4

* Settings for the control loop
.csparam coarse_50hz={coarse_50hz}
.csparam fine_50hz={fine_50hz}
.csparam select_50hz={select_50hz}
.csparam coarse_1khz={coarse_1khz}
.csparam fine_1khz={fine_1khz}
.csparam select_1khz={select_1khz}

* Supply, source and filter
.param coarse={coarse_1hz} fine={fine_1hz} select={select_1hz}
Vsupply vdd 0 {vdd}
Vsource source 0 dc 0.4 ac 1
Xfixture vdd 0 source vin vout ibias artle_fixture
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse={coarse} fine={fine} select={select}
Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle2

.control
set num_threads=1
set numdgt=15

* Each sweep starts at half a hundredth of its setting's cutoff, so that its first decade
* stays flat within 0.1 dB at a slow corner too, and ends at ten times the cutoff, or
* at 1 MHz for the highest one

* 1 Hz setting
op
ac dec 20 5m 10
wrdata q_1hz.txt v(vout)

* 50 Hz setting
alterparam coarse=$&coarse_50hz
alterparam fine=$&fine_50hz
alterparam select=$&select_50hz
reset
op
ac dec 20 250m 500
wrdata q_50hz.txt v(vout)

* 1 kHz setting
alterparam coarse=$&coarse_1khz
alterparam fine=$&fine_1khz
alterparam select=$&select_1khz
reset
op
ac dec 20 5 10k
wrdata q_1khz.txt v(vout)

* Highest cutoff
alterparam coarse=63
alterparam fine=31
alterparam select=0
reset
op
ac dec 20 100 1meg
wrdata q_top.txt v(vout)
.endc
.end
