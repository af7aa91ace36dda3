* ARTLE spread over temperature
.include spice/artle.spice
.include benches/fixture.spice
.include benches/settings.spice
* noopiter goes straight to gmin stepping, as in the reach bench
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 noopiter

* Supply, source and filter at the 1 Hz setting
* The bench sets its own supply and temperature, and takes only process and passives from the corner.
Vsupply vdd 0 1.8
Vsource source 0 dc 0.4 ac 1
Xfixture vdd 0 source vin vout ibias artle_fixture
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse={coarse_1hz} fine={fine_1hz} select={select_1hz}
Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle

.control
set num_threads=1
set numdgt=15

* Temperature from 0 to 70 C at each supply end and at 1.8 V
foreach supply 1.7 1.8 1.9
alter vsupply dc=$supply
foreach temperature 0 10 20 27 40 50 60 70
option temp=$temperature
op
echo "$&v(vdd) $&v(xfilter.xcore.vkeep) $&v(xfilter.xcore.vdump) $&v(xfilter.xcore.vcasp)" > spread_taps_{$supply}v_{$temperature}c.txt
ac dec 20 1m 1k
wrdata spread_{$supply}v_{$temperature}c.txt vm(vout)
end
end
.endc
.end
