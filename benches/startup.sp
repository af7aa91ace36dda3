* ARTLE start-up bench
.include spice/artle.spice
.include benches/fixture.spice
.include benches/settings.spice
* noopiter goes straight to gmin stepping: from zero, the first Newton step can overflow in
* the coarse string's res_xhigh_po on the extracted core, and ngspice prints it as an error
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 noopiter

* Supply ramp, source and filter at the 1 Hz setting, the one that the filter powers up into
.param ramp=10u
Vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vsource source 0 dc 0.45
Xfixture vdd 0 source vin vout ibias artle_fixture
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse={coarse_1hz} fine={fine_1hz} select={select_1hz}
Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle

.control
set num_threads=1
set numdgt=15

* Final loop voltage at full supply
op
echo "$&v(xfilter.xcore.xstring.r1)" > startup_final.txt

* Each run starts from a DC point at 0 V and stops 1 ms after its ramp, 400 us to settle
* and 600 us to judge. After the 10 us ramp the loop waits about 150 us for the reference
* to pull ibias down from the supply, then rings; the 10 ms ramp is settled at its end.
* The maximum step is the record's step, and linearize puts the points on that grid, so each
* run judges a fixed number of points.

* 10 us ramp, 1 us points
tran 1u 1.01m 0 1u
linearize v(vdd) v(xfilter.xcore.xstring.r1)
wrdata startup_10us.txt v(vdd) v(xfilter.xcore.xstring.r1)

* 10 ms ramp, 5 us points
alterparam ramp=10m
reset
tran 5u 11m 0 5u
linearize v(vdd) v(xfilter.xcore.xstring.r1)
wrdata startup_10ms.txt v(vdd) v(xfilter.xcore.xstring.r1)
.endc
.end
