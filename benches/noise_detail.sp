* ARTLE noise bench with its operating point and each device's share
.include spice/artle.spice
.include benches/fixture.spice
.include benches/settings.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4

* Supply, source and filter at the 50 Hz setting, as in benches/noise.sp
Vsupply vdd 0 {vdd}
Vsource source 0 dc 0.4 ac 1
Xfixture vdd 0 source vin vout ibias artle_fixture
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse={coarse_50hz} fine={fine_50hz} select={select_50hz}
Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle

.control
set num_threads=1
set numdgt=15

* Operating point, with every coarse tap
op
print all > detail_op.txt

* Response
ac dec 20 10m 100k
meas ac passband find vm(vout) at=0.01
set gainvalue = "$&passband"

* Output noise with each generator's integral
noise v(vout) Vsource dec 20 10m 10k 1
setplot noise2
let vn = 1e6*onoise_total/$gainvalue
echo "vn_uvrms = $&vn"
print all > detail_noise.txt
.endc
.end
