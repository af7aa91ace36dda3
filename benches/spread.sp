* ARTLE spread bench
.include spice/artle.spice
.include benches/fixture.spice
.include benches/settings.spice
* noopiter goes straight to gmin stepping, as in the reach bench
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 noopiter

* Settings for the control loop
.csparam coarse_50hz={coarse_50hz}
.csparam fine_50hz={fine_50hz}
.csparam select_50hz={select_50hz}
.csparam coarse_1khz={coarse_1khz}
.csparam fine_1khz={fine_1khz}
.csparam select_1khz={select_1khz}

* Supply, source and filter
* The bench sets its own supply and temperature, and takes only process and passives from the corner:
* the source starts at the corner's supply and the control section sets 1.8 V before the first run.
.param coarse={coarse_1hz} fine={fine_1hz} select={select_1hz}
Vsupply vdd 0 {vdd}
Vsource source 0 dc 0.4 ac 1
Xfixture vdd 0 source vin vout ibias artle_fixture
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse={coarse} fine={fine} select={select}
Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle

.control
set num_threads=1
set numdgt=15

* 1 Hz setting
* Nominal, 1.8 V and 27 C
alter vsupply dc=1.8
option temp=27
op
echo "$&v(vdd) $&v(xfilter.xcore.vkeep) $&v(xfilter.xcore.vdump) $&v(xfilter.xcore.vcasp)" > spread_taps_1hz_nominal.txt
ac dec 20 1m 1k
wrdata spread_1hz_nominal.txt vm(vout)
* Supply ends at 27 C
foreach supply 1.7 1.9
alter vsupply dc=$supply
op
echo "$&v(vdd) $&v(xfilter.xcore.vkeep) $&v(xfilter.xcore.vdump) $&v(xfilter.xcore.vcasp)" > spread_taps_1hz_{$supply}v.txt
ac dec 20 1m 1k
wrdata spread_1hz_{$supply}v.txt vm(vout)
end
* Temperature ends at 1.8 V
alter vsupply dc=1.8
foreach temperature 0 70
option temp=$temperature
op
echo "$&v(vdd) $&v(xfilter.xcore.vkeep) $&v(xfilter.xcore.vdump) $&v(xfilter.xcore.vcasp)" > spread_taps_1hz_{$temperature}c.txt
ac dec 20 1m 1k
wrdata spread_1hz_{$temperature}c.txt vm(vout)
end

* 50 Hz setting
alterparam coarse=$&coarse_50hz
alterparam fine=$&fine_50hz
alterparam select=$&select_50hz
reset
* Nominal, 1.8 V and 27 C
alter vsupply dc=1.8
option temp=27
op
echo "$&v(vdd) $&v(xfilter.xcore.vkeep) $&v(xfilter.xcore.vdump) $&v(xfilter.xcore.vcasp)" > spread_taps_50hz_nominal.txt
ac dec 20 10m 100k
wrdata spread_50hz_nominal.txt vm(vout)
* Supply ends at 27 C
foreach supply 1.7 1.9
alter vsupply dc=$supply
op
echo "$&v(vdd) $&v(xfilter.xcore.vkeep) $&v(xfilter.xcore.vdump) $&v(xfilter.xcore.vcasp)" > spread_taps_50hz_{$supply}v.txt
ac dec 20 10m 100k
wrdata spread_50hz_{$supply}v.txt vm(vout)
end
* Temperature ends at 1.8 V
alter vsupply dc=1.8
foreach temperature 0 70
option temp=$temperature
op
echo "$&v(vdd) $&v(xfilter.xcore.vkeep) $&v(xfilter.xcore.vdump) $&v(xfilter.xcore.vcasp)" > spread_taps_50hz_{$temperature}c.txt
ac dec 20 10m 100k
wrdata spread_50hz_{$temperature}c.txt vm(vout)
end

* 1 kHz setting
alterparam coarse=$&coarse_1khz
alterparam fine=$&fine_1khz
alterparam select=$&select_1khz
reset
* Nominal, 1.8 V and 27 C
alter vsupply dc=1.8
option temp=27
op
echo "$&v(vdd) $&v(xfilter.xcore.vkeep) $&v(xfilter.xcore.vdump) $&v(xfilter.xcore.vcasp)" > spread_taps_1khz_nominal.txt
ac dec 20 1 10meg
wrdata spread_1khz_nominal.txt vm(vout)
* Supply ends at 27 C
foreach supply 1.7 1.9
alter vsupply dc=$supply
op
echo "$&v(vdd) $&v(xfilter.xcore.vkeep) $&v(xfilter.xcore.vdump) $&v(xfilter.xcore.vcasp)" > spread_taps_1khz_{$supply}v.txt
ac dec 20 1 10meg
wrdata spread_1khz_{$supply}v.txt vm(vout)
end
* Temperature ends at 1.8 V
alter vsupply dc=1.8
foreach temperature 0 70
option temp=$temperature
op
echo "$&v(vdd) $&v(xfilter.xcore.vkeep) $&v(xfilter.xcore.vdump) $&v(xfilter.xcore.vcasp)" > spread_taps_1khz_{$temperature}c.txt
ac dec 20 1 10meg
wrdata spread_1khz_{$temperature}c.txt vm(vout)
end
.endc
.end
