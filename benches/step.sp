* ARTLE step response bench
.include spice/artle.spice
.include benches/fixture.spice
.include benches/settings.spice
* noopiter goes straight to gmin stepping, because a direct Newton step can overflow a
* res_xhigh_po body in the coarse DAC
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 noopiter method=gear

* Settings for the control loop
.csparam coarse_1hz={coarse_1hz}
.csparam fine_1hz={fine_1hz}
.csparam select_1hz={select_1hz}
.csparam coarse_50hz={coarse_50hz}
.csparam fine_50hz={fine_50hz}
.csparam select_50hz={select_50hz}
.csparam coarse_1khz={coarse_1khz}
.csparam fine_1khz={fine_1khz}
.csparam select_1khz={select_1khz}

* Source stepped from 0.35 to 0.45 V in 1 us, and filter
.param coarse=0 fine=0 select=1 edge=50m
Vsupply vdd 0 {vdd}
Vsource source 0 dc 0.35 pwl(0 0.35 {edge} 0.35 {edge+1u} 0.45)
Xfixture vdd 0 source vin vout ibias artle_fixture
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse={coarse} fine={fine} select={select}
Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle

.control
set num_threads=1
set numdgt=15

* Each setting from its .op at 0.35 V, timed in periods of its nominal cutoff: the edge at 0.05,
* the record 3 beyond it and the step at most 1/1000
save v(vin) v(vout)
foreach setting 1 2 3
  if $setting = 1
    set name = "1hz"
    set nominal = 1
    alterparam coarse=$&coarse_1hz
    alterparam fine=$&fine_1hz
    alterparam select=$&select_1hz
  end
  if $setting = 2
    set name = "50hz"
    set nominal = 50
    alterparam coarse=$&coarse_50hz
    alterparam fine=$&fine_50hz
    alterparam select=$&select_50hz
  end
  if $setting = 3
    set name = "1khz"
    set nominal = 1000
    alterparam coarse=$&coarse_1khz
    alterparam fine=$&fine_1khz
    alterparam select=$&select_1khz
  end
  let edge = 0.05/$nominal
  let stop = edge + 3/$nominal
  let step = 1/(1000*$nominal)
  set edgevalue = "$&edge"
  set stopvalue = "$&stop"
  set stepvalue = "$&step"
  alterparam edge=$edgevalue
  reset
  tran $stepvalue $stopvalue 0 $stepvalue
  wrdata step_{$name}.txt v(vin) v(vout)
  echo "$edgevalue" > step_{$name}_edge.txt
  destroy all
end
.endc
.end
