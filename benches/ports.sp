* ARTLE2 port bench
.include spice/artle2.spice
.include benches/fixture.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4

* Bank sides as in artle2_core; the in-place loads below fail the post check if they drift
.param middle=27.4 output=25.7

* Shared bias and DACs wired as in artle2_core, with its reference; each measured part has its own
* set, so that no AC current crosses between parts through the bias lines
.subckt artle2_port_bias vdd vss coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 ibias vkeep vdump vt1 vt2 vcasp
Xreference vdd vss ibias artle_reference
Xbias vdd vss ibias vt1 vbn vcasp artle_bias
Xstring vdd vss ibias vt1 vsink vsource artle_string_bias
Xcoarse vdd vss coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 vkeep vdump ibias vt1 vsink vsource artle_coarse_dac
Xfine vdd vss fine0 fine1 fine2 fine3 fine4 vt1 vt2 vbn artle_fine_dac
CWKEEP vkeep vss 16f
CWDUMP vdump vss 16f
CWCASP vcasp vss 16f
CWT1 vt1 vss 8f
CWT2 vt2 vss 16f
CWBIAS ibias vss 8f
.ends artle2_port_bias

* Supply, hold level and the highest code
* Every held pin sits on Vhold, the filter's 0.4 V input level: an ideal source, so an AC ground
* that no two parts share any current through
Vsupply vdd 0 {vdd}
Vhold hold 0 dc 0.4
Xcodes vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_codes coarse=63 fine=31 select=0

* Core output
* Both inputs held at 0.4 V, so the Gm draws no AC current and the meter reads the output's own
* capacitance. Both cores are this cell on the same bias, so one part stands for either.
Xbias_output vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 ibias_output keep_output dump_output t1_output t2_output
+ casp_output artle2_port_bias
Xcore_output vdd 0 hold hold core_output ibias_output keep_output dump_output t1_output t2_output casp_output
+ artle_ota
Vdrive_output drive_output 0 dc 0.4 ac 1
Vmeter_output drive_output core_output dc 0

* Core 2's input as it loads v1
* Core 2 in unity feedback onto bank 2, its wire and the ADC's 2 pF, as in the filter: its input
* pair's source follows the gate, so the gate capacitance is partly bootstrapped
Xbias_input vdd 0 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 ibias_input keep_input dump_input t1_input t2_input
+ casp_input artle2_port_bias
Xcore_input vdd 0 core_input follower follower ibias_input keep_input dump_input t1_input t2_input casp_input
+ artle_ota
Xbank_follower vdd 0 follower sel artle_cap_bank fixed_side={output} switched_side=28.72
CWOUT follower 0 16f
Cadc follower 0 2p
Vdrive_input drive_input 0 dc 0.4 ac 1
Vmeter_input drive_input core_input dc 0

* Bank 1's fixed part
* Three units in the bank and the fourth beside it, the switched part behind its open switches
Xbank_middle vdd 0 bank_middle sel artle_cap_bank fixed_side={middle} switched_side=28.72
XCfourth bank_middle 0 sky130_fd_pr__cap_mim_m3_1 w={middle} l={middle}
Vdrive_middle drive_middle 0 dc 0.4 ac 1
Vmeter_middle drive_middle bank_middle dc 0

* Bank 2's fixed part
Xbank_output vdd 0 bank_output sel artle_cap_bank fixed_side={output} switched_side=28.72
Vdrive_bank_output drive_bank_output 0 dc 0.4 ac 1
Vmeter_bank_output drive_bank_output bank_output dc 0

* Whole load on v1, in place
* artle2_core with its own sides: core 1's inputs held, core 2 following v1 onto vout and the ADC
Xreference_middle vdd 0 ibias_middle artle_reference
Xplace_middle vdd 0 hold hold place_middle place_follower place_follower ibias_middle c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 sel artle2_core
Cadc_middle place_follower 0 2p
Vdrive_place_middle drive_place_middle 0 dc 0.4 ac 1
Vmeter_place_middle drive_place_middle place_middle dc 0

* Whole load on vout, in place
* Core 2's inputs held (v1 and its feedback pin), the ADC's 2 pF on vout; core 1 drives the held v1
Xreference_output vdd 0 ibias_place_output artle_reference
Xplace_output vdd 0 hold hold hold hold place_output ibias_place_output c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 sel artle2_core
Cadc_output place_output 0 2p
Vdrive_place_output drive_place_output 0 dc 0.4 ac 1
Vmeter_place_output drive_place_output place_output dc 0

.control
set num_threads=1
set numdgt=15

* Followers on their inputs after .op
op
let split_input = abs(v(follower) - v(core_input))
let split_place = abs(v(place_follower) - v(place_middle))
echo "ports: core 2 alone follows 0.4 V within $&split_input V, in place within $&split_place V"
if split_input <= 0.05
else
  echo "stop: core 2's output is $&split_input V from its input after .op, outside 50 mV"
  quit 1
end
if split_place <= 0.05
else
  echo "stop: vout - v1 in place is $&split_place V after .op, outside 50 mV"
  quit 1
end
* The held outputs carry the core's own offset current
echo "ports: held core output carries $&i(vmeter_output) A at 0.4 V"

* Admittance of each port at 1 and 10 kHz
ac dec 1 1k 10k
let admittance_output = i(vmeter_output)/v(core_output)
let admittance_input = i(vmeter_input)/v(core_input)
let admittance_middle = i(vmeter_middle)/v(bank_middle)
let admittance_bank_output = i(vmeter_bank_output)/v(bank_output)
let admittance_place_middle = i(vmeter_place_middle)/v(place_middle)
let admittance_place_output = i(vmeter_place_output)/v(place_output)
wrdata ports_output.txt admittance_output
wrdata ports_input.txt admittance_input
wrdata ports_bank_middle.txt admittance_middle
wrdata ports_bank_output.txt admittance_bank_output
wrdata ports_place_middle.txt admittance_place_middle
wrdata ports_place_output.txt admittance_place_output
echo "ports: admittances written"
.endc
.end
