* ARTLE2 stability bench
.include spice/artle2.spice
.include benches/fixture.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4

* Supply, source and both cores, each loop opened for AC at its feedback pin
Vsupply vdd 0 {vdd}
Vsource source 0 dc 0.4 ac 0
Vinject1 vfb1 v1 dc 0 ac 1
Vinject2 vfb2 vout dc 0 ac 0
Xfixture vdd 0 source vin vout ibias artle_fixture
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse=63 fine=31 select=0
Xcore vdd 0 vin vfb1 v1 vfb2 vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle2_core

.control
set num_threads=1
set numdgt=15

* Operating point
op

* Loop gain of core 1, highest cutoff, small load
ac dec 40 10 100meg
let loop = -v(v1)/v(vfb1)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
meas ac crossover1 when loopmag=1 fall=1
meas ac phase1 find loopphase at=crossover1
let margin1 = 180 + phase1
echo "pm1_deg = $&margin1"
set pm1 = "$&margin1"
echo "crossover1_hz = $&crossover1"

* Loop gain of core 2
alter @Vinject1[acmag] = 0
alter @Vinject2[acmag] = 1
ac dec 40 10 100meg
let loop = -v(vout)/v(vfb2)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
meas ac crossover2 when loopmag=1 fall=1
meas ac phase2 find loopphase at=crossover2
let margin2 = 180 + phase2
echo "pm2_deg = $&margin2"
echo "crossover2_hz = $&crossover2"
* The smaller margin; margin1 lies in the first sweep's plot, so it is carried as text
let margin = margin2
if $pm1 < margin2
  let margin = $pm1
end
echo "pm_deg = $&margin"

* Closed-loop response
alter @Vinject2[acmag] = 0
alter @Vsource[acmag] = 1
ac dec 20 100 10meg
wrdata stability_ac.txt vm(vout)
.endc
.end
