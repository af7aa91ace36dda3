* ARTLE headroom bench
.include spice/artle.spice
.include benches/fixture.spice
.include benches/settings.spice
* Start each operating point at gmin stepping, because a direct Newton step at ss_cold overflows
* a res_xhigh_po body in the coarse DAC and ngspice prints an error before it recovers
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 noopiter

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

* Supply, source and filter
.param coarse=0 fine=0 select=1
Vsupply vdd 0 {vdd}
Vsource source 0 dc 0.4
Xfixture vdd 0 source vin vout ibias artle_fixture
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse={coarse} fine={fine} select={select}
Xfilter vdd 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle

.control
set num_threads=1
set numdgt=12
set wr_vecnames
set wr_singlescale

* Lowest code, the three settings and the highest code, vin over the input range
foreach setting 0 1 2 3 4
  if $setting = 0
    set name = lowest
    alterparam coarse=0
    alterparam fine=0
    alterparam select=1
  end
  if $setting = 1
    set name = "1hz"
    alterparam coarse=$&coarse_1hz
    alterparam fine=$&fine_1hz
    alterparam select=$&select_1hz
  end
  if $setting = 2
    set name = "50hz"
    alterparam coarse=$&coarse_50hz
    alterparam fine=$&fine_50hz
    alterparam select=$&select_50hz
  end
  if $setting = 3
    set name = "1khz"
    alterparam coarse=$&coarse_1khz
    alterparam fine=$&fine_1khz
    alterparam select=$&select_1khz
  end
  if $setting = 4
    set name = highest
    alterparam coarse=63
    alterparam fine=31
    alterparam select=0
  end
  reset
  dc Vsource 0.2 0.6 0.1
  wrdata headroom_{$name}.txt v(vdd) v(vin) v(vout) v(ibias)
+ v(xfilter.xcore.vkeep) v(xfilter.xcore.vdump) v(xfilter.xcore.vcasp)
+ v(xfilter.xcore.vt1) v(xfilter.xcore.vt2) v(xfilter.xcore.vbn)
+ v(xfilter.xcore.xbias.rx) v(xfilter.xcore.xfine.tap0)
+ v(xfilter.xcore.xota.sl) v(xfilter.xcore.xota.sr)
+ v(xfilter.xcore.xota.al) v(xfilter.xcore.xota.ar)
+ v(xfilter.xcore.xota.xl) v(xfilter.xcore.xota.xr)
+ v(xfilter.xcore.xota.xol) v(xfilter.xcore.xota.xor)
+ v(xfilter.xcore.xota.pl) v(xfilter.xcore.xota.pr)
+ v(xfilter.xcore.xota.qil) v(xfilter.xcore.xota.qir)
+ v(xfilter.xcore.xota.qol) v(xfilter.xcore.xota.qor)
+ v(xfilter.xcore.xota.kl) v(xfilter.xcore.xota.kr)
+ v(xfilter.xcore.xota.sn) v(xfilter.xcore.xota.sx) v(xfilter.xcore.xota.sxo)
+ v(xfilter.xcore.xota.dump)
  destroy all
end
.endc
.end
