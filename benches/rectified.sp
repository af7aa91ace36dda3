* ARTLE rectified ripple bench
.include spice/artle.spice
.include benches/fixture.spice
.include benches/settings.spice
* Integrate with gear, because trapezoidal steps stall just after the supply ramp at ss_cold
* rshunt puts 1e15 ohm from every node to ground, under 1 fA at these levels: without it, a
* netlist with the degeneration shorted stopped at ss_cold with a step too small at 0.115 s
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear rshunt=1e15

* Supply ramp, full-wave rectified source and filter at the 1 Hz setting
Vsupply vdd 0 dc {vdd} pwl(0 0 1m {vdd})
Bsource rectified 0 V = 0.2 + 0.4*abs(sin(2*pi*5*time))
Vsource source rectified dc 0 ac 1
Xfixture vdd 0 source vin vout ibias artle_fixture
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse={coarse_1hz} fine={fine_1hz} select={select_1hz}
Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle

.control
set num_threads=1
set numdgt=15

* Cutoff at this corner
op
ac dec 20 1m 1k
wrdata rectified_ac.txt vm(vout)

* Power-up with every node at zero
tran 1m 4 0 2m uic
linearize v(vin) v(vout)
wrdata rectified_tran.txt v(vin) v(vout)
.endc
.end
