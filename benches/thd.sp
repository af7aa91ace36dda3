* ARTLE thd bench
.include spice/artle.spice
.include benches/fixture.spice
.include benches/settings.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4

* Supply, source and filter at the 50 Hz setting
.param amplitude=0.1 fin=10
Vsupply vdd 0 {vdd}
Vsource source 0 dc 0.4 ac 1 sin(0.4 {amplitude} {fin})
Xfixture vdd 0 source vin vout ibias artle_fixture
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse={coarse_50hz} fine={fine_50hz} select={select_50hz}
Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle

.control
set num_threads=1
set numdgt=15

* Cutoff at this corner
op
ac dec 20 10m 100k
wrdata thd_ac.txt vm(vout)
meas ac passband find vdb(vout) at=0.01
let edge = passband - 3.0103
meas ac fc when vdb(vout)=$&edge fall=1
let fin = fc/5
let step = 1/(128*fin)
let stop = 3/fin
let gain = 10^(passband/20)
set finvalue = "$&fin"
set stepvalue = "$&step"
set stopvalue = "$&stop"
set gainvalue = "$&gain"
echo "$finvalue" > thd_fin.txt

* Output noise over the passband gain, for the dynamic range
noise v(vout) Vsource dec 20 10m 10k
setplot noise2
let vn = onoise_total/$gainvalue
echo "$&vn" > thd_noise.txt

* Sine at fc/5, one period to settle and two to analyse, 128 points a period
alterparam fin=$finvalue
foreach vpp 0.2 0.4 0.6 0.8 1.0 1.2 1.6
  let amplitude = $vpp/2
  alterparam amplitude=$&amplitude
  reset
  tran $stepvalue $stopvalue 0 $stepvalue
  linearize v(vout)
  wrdata thd_{$vpp}.txt v(vout)
end
.endc
.end
