* ARTLE noise bench
.include spice/artle.spice
.include benches/fixture.spice
.include benches/settings.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4

* Supply, source and filter at the 50 Hz setting
Vsupply vdd 0 {vdd}
Vsource source 0 dc 0.4 ac 1
Xfixture vdd 0 source vin vout ibias artle_fixture
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse={coarse_50hz} fine={fine_50hz} select={select_50hz}
Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle

.control
set num_threads=1
set numdgt=15

* Response
op
ac dec 20 10m 100k
wrdata noise_ac.txt vm(vout)
meas ac passband find vm(vout) at=0.01
set gainvalue = "$&passband"

* Output noise over the passband gain
* The res_xhigh_po body is a voltage-dependent behavioural resistor, which .noise leaves silent,
* so only the coarse string's contact heads count here (32 nVrms). The string as plain resistors
* gives 156 nVrms and moves vn_uvrms by 0.0004 uVrms at tt (runs/noise_replica/summary.txt).
noise v(vout) Vsource dec 20 10m 10k
wrdata noise_density.txt noise1.onoise_spectrum
setplot noise2
let vn = 1e6*onoise_total/$gainvalue
echo "vn_uvrms = $&vn"
.endc
.end
