* ARTLE function bench
.include spice/artle.spice
.include benches/fixture.spice
.include benches/settings.spice
* Integrate with gear, because trapezoidal steps stall just after the supply ramp at ss_cold
* abstol is 10 fA, not 1 fA: with 1 fA the power-up of the extracted core stalled at 12.7 ms
* at ss, 1.7 V, 0 C with fast passives, and the smallest current that matters is 25 pA
* rshunt puts 1e15 ohm from every node to ground, under 1 fA at these levels: without it, the
* steps of 2 ms after the ramp left the coarse string's replica at a false point at tt (keep0
* above vdd), and the run went on from there
.option gmin=1e-15 abstol=1e-14 reltol=1e-4 method=gear rshunt=1e15

* Supply ramp, rippled source and filter at the 1 Hz setting
Vsupply vdd 0 dc {vdd} pwl(0 0 1m {vdd})
Vsource source 0 dc 0.45 ac 1 sin(0.45 0.05 10)
Xfixture vdd 0 source vin vout ibias artle_fixture
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse={coarse_1hz} fine={fine_1hz} select={select_1hz}
Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle

.control
set num_threads=1
set numdgt=15

* Cutoff and sink diode at this corner
op
echo "sink_gate_v = $&v(xfilter.xcore.xota.sn)"
echo "sink_diode_vds_v = $&v(xfilter.xcore.xota.sx)"
ac dec 20 1m 1k
wrdata function_ac.txt vm(vout)

* Power-up with every node at zero
tran 1m 4 0 2m uic
linearize v(vin) v(vout)
wrdata function_tran.txt v(vin) v(vout)
.endc
.end
