* ARTLE2 bank sweep bench
.include spice/artle2.spice
.include benches/fixture.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4

* Bank sides in um, set in turn below
.param middle=27.4 output=25.7

* Supply, source and both cores, each loop opened for AC at its feedback pin
Vsupply vdd 0 {vdd}
Vsource source 0 dc 0.4 ac 0
Vinject1 vfb1 v1 dc 0 ac 0
Vinject2 vfb2 vout dc 0 ac 0
Xfixture vdd 0 source vin vout ibias artle_fixture
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse=63 fine=31 select=0
Xcore vdd 0 vin vfb1 v1 vfb2 vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle2_core
+ middle_side={middle} output_side={output}

.control
set num_threads=1
set numdgt=15

* Side pairs, bank 1 on v1 and bank 2 on vout
set middles = ( 26 27 27.2 27.4 27.6 28 )
set outputs = ( 24.5 25.2 26 25.7 25.4 26 )
foreach pair 1 2 3 4 5 6
  alterparam middle=$middles[$pair]
  alterparam output=$outputs[$pair]
  reset
  echo "bank sweep: pair $pair of 6, sides $middles[$pair] and $outputs[$pair] um"

  * Sections on their own inputs after .op
  op
  let split_middle = abs(v(v1) - v(vin))
  let split_output = abs(v(vout) - v(v1))
  if split_middle <= 0.05
  else
    echo "stop: v1 - vin is $&split_middle V after .op, outside 50 mV"
    quit 1
  end
  if split_output <= 0.05
  else
    echo "stop: vout - v1 is $&split_output V after .op, outside 50 mV"
    quit 1
  end

  * Loop gain of core 1; the crossovers lie near 17 kHz
  alter @Vsource[acmag] = 0
  alter @Vinject1[acmag] = 1
  alter @Vinject2[acmag] = 0
  ac dec 20 1k 100k
  let loop = -v(v1)/v(vfb1)
  let loopmag = mag(loop)
  let loopphase = 180/pi*cph(loop)
  meas ac crossover1 when loopmag=1 fall=1
  meas ac phase1 find loopphase at=crossover1
  let margin1 = 180 + phase1
  set margin1 = "$&margin1"

  * Loop gain of core 2
  alter @Vinject1[acmag] = 0
  alter @Vinject2[acmag] = 1
  ac dec 20 1k 100k
  let loop = -v(vout)/v(vfb2)
  let loopmag = mag(loop)
  let loopphase = 180/pi*cph(loop)
  meas ac crossover2 when loopmag=1 fall=1
  meas ac phase2 find loopphase at=crossover2
  let margin2 = 180 + phase2
  echo "$middles[$pair] $outputs[$pair] $margin1 $&margin2" > bank_sweep_margins_{$pair}.txt
  echo "bank sweep: pair $pair margins $margin1 and $&margin2 deg"

  * Closed-loop response, from 100 Hz as in the reach bench
  alter @Vinject2[acmag] = 0
  alter @Vsource[acmag] = 1
  ac dec 20 100 100k
  wrdata bank_sweep_{$pair}.txt vm(vout)
end
.endc
.end
