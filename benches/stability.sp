* ARTLE stability bench
.include spice/artle.spice
.include benches/fixture.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4

* Supply, source and the core with its loop opened for AC at the feedback pin
Vsupply vdd 0 {vdd}
Vsource source 0 dc 0.4 ac 0
Vinject vfb vout dc 0 ac 1
Xfixture vdd 0 source vin vout ibias artle_fixture
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse=63 fine=31 select=0
Xcore vdd 0 vin vfb vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_core

.control
set num_threads=1
set numdgt=15

* Loop gain, highest cutoff, 5 pF
op
ac dec 40 10 100meg
let loop = -v(vout)/v(vfb)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
meas ac crossover when loopmag=1 fall=1
meas ac phase find loopphase at=crossover
let margin = 180 + phase
echo "pm_deg = $&margin"
echo "crossover_hz = $&crossover"

* Closed-loop response
alter @Vinject[acmag] = 0
alter @Vsource[acmag] = 1
ac dec 20 100 10meg
wrdata stability_ac.txt vm(vout)
.endc
.end
