* ARTLE reach bench
.include spice/artle.spice
.include benches/fixture.spice
* noopiter goes straight to gmin stepping: from zero, the first Newton step can overflow in
* the coarse string's res_xhigh_po on the extracted core, and ngspice prints it as an error
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 noopiter

* Supply, source and filter
.param coarse=0 fine=0 select=1
Vsupply vdd 0 {vdd}
Vsource source 0 dc 0.4 ac 1
Xfixture vdd 0 source vin vout ibias artle_fixture
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse={coarse} fine={fine} select={select}
Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle

.control
set num_threads=1
set numdgt=15

* Lowest setting, 50 pF, coarse and fine codes 0
op
echo "vout_low_v = $&v(vout)"
echo "vkeep_low_v = $&v(xfilter.xcore.vkeep)"
echo "vdump_low_v = $&v(xfilter.xcore.vdump)"
echo "$&v(xfilter.xcore.vkeep) $&v(xfilter.xcore.vdump) $&v(xfilter.xcore.vcasp) $&v(xfilter.xcore.vt2)" > reach_taps_low.txt
ac dec 20 10m 1meg
wrdata reach_low.txt vm(vout)

* Highest setting, 5 pF, coarse 63 and fine 31
alterparam coarse=63
alterparam fine=31
alterparam select=0
reset
op
echo "vout_high_v = $&v(vout)"
echo "vkeep_high_v = $&v(xfilter.xcore.vkeep)"
echo "vdump_high_v = $&v(xfilter.xcore.vdump)"
echo "$&v(xfilter.xcore.vkeep) $&v(xfilter.xcore.vdump) $&v(xfilter.xcore.vcasp) $&v(xfilter.xcore.vt2)" > reach_taps_high.txt
ac dec 20 100 10meg
wrdata reach_high.txt vm(vout)
.endc
.end
