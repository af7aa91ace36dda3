* ARTLE thd bench
.include spice/artle.spice
.include benches/fixture.spice
.include benches/settings.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4

* Supply, source and filter at the 50 Hz setting
.param amplitude=0.1 fin=10 reference=0
.csparam reference={reference}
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
let gain = 10^(passband/20)
set gainvalue = "$&gain"

* Amplitudes in Vpp and periods, 0.05 Vpp steps about the 1 % point
* Set reference=1 (signoff sim --at reference=1) for 0.01 Vpp steps and longer records.
if reference > 0.5
  set amplitudes = ( 0.2 0.4 0.60 0.61 0.62 0.63 0.64 0.65 0.66 0.67 0.68 0.69 0.70 0.71 0.72 0.73 0.74 0.75 0.76 0.77 0.78 0.79 0.80 0.85 0.9 1.0 1.2 1.6 )
  set settle = 3
  set analysed = 5
else
  set amplitudes = ( 0.2 0.4 0.6 0.65 0.7 0.75 0.8 0.85 0.9 1.0 1.2 1.6 )
  set settle = 1
  set analysed = 2
end
echo "$settle $analysed" > thd_periods.txt

* Sine at fc/5, 128 points a period
let fin = fc/5
let step = 1/(128*fin)
let stop = ($settle + $analysed)/fin
set finvalue = "$&fin"
set stepvalue = "$&step"
set stopvalue = "$&stop"
echo "$finvalue" > thd_fin.txt

* Output noise over the passband gain, for the dynamic range
noise v(vout) Vsource dec 20 10m 10k
setplot noise2
let vn = onoise_total/$gainvalue
echo "$&vn" > thd_noise.txt

* One record per amplitude, listed once written
alterparam fin=$finvalue
echo "" > thd_amplitudes.txt
set index = 0
foreach vpp $amplitudes
  let amplitude = $vpp/2
  alterparam amplitude=$&amplitude
  reset
  tran $stepvalue $stopvalue 0 $stepvalue
  linearize v(vout)
  wrdata thd_{$index}.txt v(vout)
  echo "$vpp" >> thd_amplitudes.txt
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
