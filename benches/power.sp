* ARTLE power bench
.include spice/artle.spice
.include benches/fixture.spice
* noopiter goes straight to gmin stepping: from zero, the first Newton step can overflow in
* the coarse string's res_xhigh_po on the extracted core, and ngspice prints it as an error
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 noopiter

* Supply through a meter, source and filter
.param coarse=0 fine=0 select=1
Vsupply vdd 0 {vdd}
Vmeter vdd vddfilter 0
Vsource source 0 dc 0.4 ac 1 sin(0.4 0.1 1k)
Xfixture vdd 0 source vin vout ibias artle_fixture
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse={coarse} fine={fine} select={select}
Xfilter vddfilter 0 vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle

.control
set num_threads=1
set numdgt=15

* String current: the replica feeds the keep half and the gap source the dump half
save all @m.xfilter.xcore.xcoarse.xreplica_steering.msky130_fd_pr__pfet_01v8[id]
+ @m.xfilter.xcore.xcoarse.xgap_source.msky130_fd_pr__pfet_01v8[id]

* Extreme codes on both loads
foreach code 0 1 2 3
  if $code = 0
    alterparam coarse=0
    alterparam fine=0
    alterparam select=1
  end
  if $code = 1
    alterparam select=0
  end
  if $code = 2
    alterparam coarse=63
    alterparam fine=31
    alterparam select=1
  end
  if $code = 3
    alterparam select=0
  end
  reset
  op
  let string = 1e9*(@m.xfilter.xcore.xcoarse.xreplica_steering.msky130_fd_pr__pfet_01v8[id]
+ + @m.xfilter.xcore.xcoarse.xgap_source.msky130_fd_pr__pfet_01v8[id])
  echo "$&string" > power_string_{$code}.txt
  ac dec 20 10m 10meg
  wrdata power_ac_{$code}.txt vm(vout)
  tran 10u 2m
  meas tran current avg i(Vmeter) from=0 to=2m
  meas tran supply avg v(vdd) from=0 to=2m
  let power = 1e6*current*supply
  echo "p_uw_$code = $&power"
  echo "$&power" > power_{$code}.txt
end
.endc
.end
