Design notes
============

Each entry below is a failure met while building ARTLE, with its cause and the fix that the
netlists now carry, or the reason it stays. Figures are at tt unless a corner is named.

Phase margin of 50 degrees with weak-inversion mirrors
------------------------------------------------------

The first OTA ran its NMOS and PMOS mirrors in weak inversion at gm/ID near 20. Sized for
offset, their gate areas put the mirror poles close to the loop's crossover at the highest
cutoff, and the stability bench read about 50 degrees against the specification's 60.
The mirrors now run at gm/ID 10 (W/L 1/32 for the NMOS stacks, 6/48 for the PMOS stacks),
which moves the poles out by the ratio of gm to gate capacitance. The stability bench reads
69.5 degrees (``signoff sim signoff/artle.toml stability --corner tt``).

Steering pair in moderate inversion
-----------------------------------

The first steering pair had a smaller W/L and ran in moderate inversion, where the share
no longer follows Vgc exponentially, so the coarse DAC's even voltage steps no longer gave
even ratio steps in the cutoff. The pair is now W/L 67 (200/3 um), which keeps it in weak
inversion at 150 nA.

Slow benches from a coarse string of 456 pieces
------------------------------------------------

The first coarse DAC drew its whole res_xhigh_po string as 456 equal pieces, and each
bench took about 40 s at tt. Only the tapped section needs one piece per tap pitch. The
generator now draws each untapped section (above the taps, between tap 0 and vcasp, below
vcasp) as one long piece, which leaves 125 pieces, and the reach bench takes about 10 s.
The long pieces are sized through the model's own end and body terms, so the taps stay on
their grid.

False operating point in the fine DAC
-------------------------------------

With the fine string in res_xhigh_po, ``.op`` settled at a point with string nodes near
35 V, because that resistor's voltage term lets the solver find a second solution. The
fine string is now res_high_po (w = 0.35 um), which has no voltage term, and the reach
bench checks after each ``.op`` that every DAC output lies between the rails.

Offset of 4.1 mV at a degeneration of 4
---------------------------------------

With D near 4, the mirror, steering and sink errors reach the input multiplied by D, and
the offset bench gave 4.1 mV sigma against the specification's 3 mV. The degeneration
resistor was cut to 1.1 Mohm (D = 2.8 at 3.3 uS), and the offset bench now gives 2.12 mV
at the 1 Hz setting and 2.07 mV at the 1 kHz setting over 30 samples.

DC error from asymmetric ripple
-------------------------------

A lock-in demodulator delivers a full-wave rectified sine, not a symmetric one. Above the
cutoff the OTA sees the whole ripple, and a pair that saturates at a small input turns the
ripple's asymmetry into a DC shift at the output. At D = 1.4 the hand estimate for a
rectified sine over 0.2 to 0.6 V is about 17 mV, against the 5 mV of the function row. A
copy with the degeneration cut to 242 kohm, which is the planted fault
``tests/faults/short_degeneration.patch``, reads 10.9 mV on the rectified bench at tt
(``signoff sim signoff/artle.toml rectified --corner tt`` in the patched copy). At D = 2.8
the pair stays linear over a wider input, and the rectified bench, which is a project row
held to the same 5 mV, reads 1.24 mV at tt (``make``) and at most 1.04 mV at the other
corners (``make corners``). This is why D is 2.8 and not 1.3 to 1.5. The larger D
multiplies the mirror, steering and sink errors at the input, and the offset rows still
hold at about 2.1 mV.

Power-up transient stalls at ss_cold
------------------------------------

At ss_cold the function bench stopped 0.17 ms after the end of the 1 ms supply ramp with
"Timestep too small", under the start-up file that ``signoff`` writes for SKY130. The same
deck ran to the end outside it, so the failure was numerical and not the circuit's. The
function and rectified benches now integrate with gear, and both run to 4 s at every
locked corner (``signoff sim signoff/artle.toml function rectified --corner
tt,ss_cold,ss_hot,ff_hot``).

Noise that .noise leaves out
----------------------------

The kit's res_xhigh_po draws its body as a voltage-dependent behavioural resistor, and
ngspice's ``.noise`` gives such a resistor no thermal noise; only its two contact heads
count. The coarse string is res_xhigh_po, so its noise was missing from the noise row. A
copy of the coarse DAC with every piece a plain resistor of the same value
(``tools/make_dacs.py --ideal-coarse``) shows the missing share: 156 nVrms at the input
against 32 nVrms from the heads, and the noise bench on the schematic core moves from
32.0770 to 32.0774 uVrms at tt (``make noise-replica``). The degeneration (1.45 uVrms) and
the fine string (9.1 nVrms) are res_high_po, whose noise ``.noise`` does count. No netlist
changed; the noise bench says this beside its ``.noise`` line.

1 % THD point read high on a coarse grid
----------------------------------------

The thd bench stepped its amplitude 0.6, 0.8, 1.0 Vpp and interpolated log THD linearly in
amplitude. Because THD rises about as the amplitude cubed there, the straight line read the
1 % point about 0.01 Vpp high. The bench now steps 0.05 Vpp from 0.6 to 0.9 Vpp and
interpolates in log amplitude as well, and a run with 0.01 Vpp steps and longer records
(``make thd-reference``, 0.7197 Vpp at tt) stands as its reference.

Sink output cascode in triode at the highest code
-------------------------------------------------

Not mended. The headroom bench of ``make crossings`` sweeps vin from 0.2 to 0.6 V at the
lowest code, the three settings and the highest code, and prints each branch's margin above
the voltage it needs. At the highest code the right half keeps its whole 150 nA, and the
self-biased stacked diode of the sink mirror puts the bottom stack's drain well above
0.1 V. With vout at 0.2 V the output cascode is then below 4 UT: its margin is −19 mV at
ss_cold and −67 mV at ff, 1.9 V, 70 C with slow passives (``runs/crossings/summary.txt``). The two keep halves then drain into different voltages,
as in R2 of the design review, and vout − vin at vin = 0.2 V grows to 1.3 mV there, against
about 0.3 mV at the settings. No row of the specification misses.

The cause is the sink mirror's W/L of 0.05, which it needs so that its leakage stays small
against the 25 pA of the 1 Hz setting at 70 C (R3). At 150 nA that small W/L runs the
bottom stack near strong inversion, and no self-biased cascode can hold both the bottom and
the cascode in saturation under 0.2 V. A fixed cascode gate would have to serve five decades
of current. The case stays a row of the crossing configuration (headroom_sink_cascode) and
an open item in ``signoff/pending``.

DC error at code 0 with slow passives and fast transistors
----------------------------------------------------------

Not mended, because no setting uses code 0. At ff, 1.9 V, 70 C with slow passives the
lowest code keeps the least current of any crossing (cutoff 0.093 Hz), and leakage in the
sink and steering devices is a larger share of it. vout − vin reaches −8.6 mV at the ends
of the input range there, against −1.2 mV at the 1 Hz setting
(``runs/crossings/summary.txt``, headroom bench).

Input pair dummies kept by LVS
------------------------------

The first drawn core gave each row of the input pair a dummy finger at each end, with its
gate on vdd and both diffusions on the pair's source net. LVS counted 44 pfet_01v8 in the
layout against 42 in the schematic, because a dummy whose gate is on another net is not
dropped. Each dummy's gate is now on its own source net, so gate, source and drain share
one net, and LVS drops it (``signoff extract signoff/artle_ota.toml artle_ota``).

Diffusion too far from a tap
----------------------------

With tap rings only at the edges of each well, Magic's full rules found 154 places of p
diffusion more than 15 um from an n tap (LU.3) and 36 of n diffusion more than 15 um from
a p tap (LU.2), in the middle of the wide rows. Each ring is now a ladder, with a tap rung
between every two rows, and both DRC decks pass.

Overflow in the coarse string on the extracted core
---------------------------------------------------

With the extracted core, the reach bench at ss_cold printed
``Error: 4.78791e+215, 2 out of range for ^`` in a body of the coarse DAC's res_xhigh_po
string. ngspice's first Newton step from zero had overflowed in that resistor's voltage
term; gmin stepping then found the right point, but signoff counts the error, and the
row had no figure. The schematic core had reached the same point without the error, so
the order of the extracted netlist was enough to change the first step. The reach bench
now sets ``noopiter``, which goes straight to gmin stepping, and still checks after each
``.op`` that every DAC output lies between the rails. Once the whole filter ran on the
extracted core, the power bench met the same error at tt and sets the same option.

Power-up stalled at one crossing on the extracted core
------------------------------------------------------

With the whole filter on the extracted core, the function bench's power-up transient at
ss, 1.7 V, 0 C with fast passives stopped at 12.7 ms with "Timestep too small"
(``make crossings``). The bench set abstol to 1 fA, far below the smallest current that
matters (the sink's 25 pA). It now sets 10 fA and passes at the four locked corners and the
three other crossings, with DC errors within 0.002 mV of the earlier runs. A maximum step of
0.5 ms instead of 2 ms also passed, at twice the run time.

One degeneration model name with two meanings
----------------------------------------------

Magic extracts each 0.35 by 110 um degeneration piece as res_high_po_0p35, while the
schematic names the general res_high_po at w = 0.35 um. A first deck loaded the kit's ngspice
library, in which res_high_po_0p35 is a model of its own, fitted at that width: 122.9 kohm
against 107.8 kohm a piece at tt (D near 3.05 for 2.8), and silent in ``.noise`` because its
body and ends are voltage-dependent expressions. The pieces were then shortened to 96.46 um
to keep 1.08 Mohm. The whole filter on the extracted core at those lengths read a lower
phase margin at ff_hot (62.0 deg) and a higher top cutoff, because signoff simulates with
the kit's combined model set, in which res_high_po_0p35 is only a legacy wrapper of
res_high_po at w = 0.35 um, so the shorter pieces gave 10 % less resistance. The pieces are
back at 110 um, and the deck (``make degeneration-models``, ``runs/degeneration/models_tt.txt``)
now runs under both model sets. Under the combined set, which every bench uses, both names
give 110.4 kohm and 42.8 nV/√Hz at tt, so the extracted core keeps the schematic's D and
its degeneration noise. If you simulate the extracted core with the ngspice library instead,
expect D near 3.05 and no degeneration noise in ``.noise``.

Phase margin below its target at ff_hot
---------------------------------------

The design target for the loop's phase margin at the highest cutoff is 65 deg at ff_hot
after extraction. The schematic read 64.6 deg and the extracted core 64.3 deg
(``signoff sim signoff/artle.toml stability --corner ff_hot``), with the NMOS and PMOS
mirror poles near the crossover. Smaller mirrors would move those poles out, but the offset
sigma (2.0 mV against the specification's 3 mV) would grow. Two 0.5 pF MIM capacitors now
sit across the degeneration, one each way so that sl and sr each carry one bottom plate.
Their 1 pF across 1.08 Mohm puts a zero in the pair's transconductance at 147 kHz, and the
extracted core reads 67.4 deg at ff_hot. Copies of the schematic with one capacitor of
0.5, 1 or 2 pF there gave 66.3, 68.0 and 71.1 deg at ff_hot (``signoff sim`` of the
stability bench; the copies are not kept). With more margin the closed loop rises less above the crossover, so the top
cutoff falls by about 8 % (20.4 to 18.7 kHz at tt, 14.7 kHz at ss_cold against the
specification's 10 kHz). The capacitors are drawn beside the input pair, on met3 and met4
over the n-well, and join the sl and sr trunks by met4 lines.

Share and copy factor that do not separate
------------------------------------------

The first model took the transconductance as gm0 · s(Vgc) · a(Vt2), with the share read
from the coarse code alone and the copy factor from the fine code alone. The OTA alone at
tt does not follow it: the transconductance at fine 0 over that at fine 31 is 0.357 at
coarse 0 and 0.454 at coarse 63, so a separable model would be up to 27 % off at the top
codes. The DC node voltages of the PMOS mirror input do not move with the coarse code
(pl within 0.1 mV from coarse 0 to 20), and the mechanism has not been isolated. The
interaction is close to one product: ln G less its best additive fit in coarse and fine
leaves a second singular value 130 times below the first. The model now carries two
squeeze terms that set in as the kept share rises, one on the share and one that scales
with (−ln a)^p. The 13-coefficient fit leaves at most 0.4 % at the 68 OTA points of each
locked corner (``runs/model/bench_CORNER.txt``), and a plain logistic share alone left 16 %.

Output admittance without the inn gate
--------------------------------------

The first output run of the OTA alone held inn at a source, so it missed the inn gate
capacitance that the loop hangs on vout. The model then read every 5 pF cutoff about 3 %
high at tt, at low codes as at high ones, while the 50 pF cutoffs agreed within 0.7 %. The
run now ties inn to out through a 0 V source and moves inp with them, so no differential
signal reaches the pair, and the capacitance it returns at tt is 0.25 pF instead of
0.04 pF.

Roll-off poles fitted in radians a second
------------------------------------------

The roll-off fit divided s = 2πjf by pole values that the model then read in hertz, so the
compiled model put its poles 6.3 times higher than the fit did, and its top 5 pF cutoff at
tt read 13.3 kHz against 19.6 kHz from the fit's own closed loop. The fit now divides jf by
the poles in hertz. ``tests/test_model.py`` checks the compiled model against the
second-order answer for one pole at three times the unity-gain frequency.

Coarse DAC sweep that noopiter does not cover
---------------------------------------------

A DC sweep of the coarse code through the DAC alone stopped at ff_hot with the
res_xhigh_po overflow message ("out of range for ^") although the deck set noopiter, which
acts on ``.op`` and not on the first point of a ``dc`` sweep. The run now sets each code
with ``alter`` and makes one ``.op`` a code (about 10 s for 64 codes). Each ``.op`` starts
afresh from ngspice's initial junction voltages rather than from the last solution, and
noopiter sends it straight to gmin stepping, which is what keeps it clear of the overflow.

Slow DC sweeps under the simulator set-up of signoff
----------------------------------------------------

The differential sweep of the OTA alone took 88 s inside the model bench and 4 s as a plain
ngspice run of the same deck. The ``.spiceinit`` that signoff gives every run sets
ngbehavior=hsa, and with it each of the 201 sweep points went through gmin stepping. The
sweep now has 41 points of 12.5 mV, which the three-coefficient fit of the pair needs no
more than. The transistor sweep of the model bench runs at the same speed with or without
that setting, so it keeps signoff's set-up, the one every plain bench runs under.


Fine steps above 5 % at the bottom of the reach
-----------------------------------------------

Over the model's whole reach at ss_cold, the largest step between adjacent cutoffs that the
tuning routine can give is 5.17 %, above the 5 % that the tuning_step row holds. It lies at
0.10 Hz, between fine 2 and 3 of coarse 0 at 50 pF, where only coarse 0 and 1 overlap. At
0 C the copy curve is steeper, so the fine range at coarse 0 is 4.1 times and its first
steps exceed 5 %. The row is judged from the cutoff at or below 1 Hz to the one at or above
10 kHz, the specification's range, where the largest step is 1.98 % at ss_cold. The bench
prints the whole-reach figure as step_reach_pct, and it is not judged (``make model-record``,
``runs/model/bench_ss_cold.txt`` and ``runs/model/codemap_ss_cold.csv``).

Model THD far below the transistors'
------------------------------------

The first model carried only the degenerated pair's tanh. At the 50 Hz setting, fin = fc/5
and tt, its THD was 0.038 % at 0.72 Vpp, where the thd bench gives 1.0 % on the transistors,
and 0.003 % at 0.2 Vpp against 0.034 % (one run of that model card in the bench fixture, not
recorded, against ``runs/thd/reference_tt.txt``). In the loop the OTA sees about a fifth of
the input as a differential signal at fc/5, so the pair's own curvature adds little. The
transistors' distortion comes from the level that vin and vout move through together. The
OTA's transconductance falls by 2.1 % from 0.2 to 0.7 V of common mode, which makes the
second harmonic at small amplitudes. Below about 0.12 V on vout the sink's output devices
leave saturation and the sink takes less than its share of the kept current, which sets the
steep rise near 0.72 Vpp, where vin reaches down to 0.04 V. Both figures come from the
fitted terms of ``runs/model/artle_tt.lib`` (``make model-record``): the common-mode slope
and curve, and a knee at which the sink still misses 1 % of its share. The model now
multiplies G by a quadratic in the common-mode level, and takes the sink half's current
times 1/(1 + exp((knee − vout)/width)), with the knee rising with the kept current (13 mV at
coarse 28, 40 mV at coarse 63 at tt). Both are fitted from the OTA alone: output sweeps from
0 to 0.5 V at zero input at three codes, and the transconductance at six common-mode levels.
The model's 1 % point at tt is now 0.701 Vpp against the transistors' 0.720 Vpp, and its THD
stays within a factor of 1.35 of theirs from 0.2 to 1.6 Vpp (``make spectra``,
``runs/spectra/summary.txt``). At 0.4 V both terms are close to one, and model_fc moved by
0.002 percentage points at most (``make model-record``).

A code's cutoff follows the supply
----------------------------------

The coarse string runs from vdd to vss, and every corner is judged at its own supply, so no
row saw that a code chosen at 1.8 V and 27 C gives another filter at 1.7 V. The spread bench
(``make spread``, ``runs/spread/summary.txt``) reads the 1 Hz setting at 1.70, 0.981 and
0.565 Hz at 1.7, 1.8 and 1.9 V at tt, and at 0.744 and 1.60 Hz at 0 and 70 C. Each tap step
and the string's common level scale with vdd, and the kept share is exponential in Vgc, so
5.6 % of supply becomes +73 / −42 % of cutoff. The fix hangs the string from vdd under a
replica of the PMOS mirror and steering devices and feeds it from currents that are
transistor voltages over resistors of the string's own type (The temperature law in
transistors, below).

A user's deck that overflows on its first Newton step
-----------------------------------------------------

The reach and power benches set ``noopiter`` after the extracted core made ngspice's first
Newton step overflow in the coarse string (Overflow in the coarse string on the extracted
core, above). With the option taken out again, the power bench printed "Error: 2.26818e+225, 2 out
of range for ^" at tt, and the reach bench, which first showed it at ss_cold, now passes at
the four locked corners without it (``make first-newton``, ``runs/first_newton/summary.txt``).
Which run overflows changes with the netlist and the deck, and a user's own deck cannot be
checked here. With the string held from vdd, the same runs print no overflow at any of the
four corners, so the datasheet and the README no longer ask for the option, and tell you to
set it if your own deck shows the error.

Temperature law of the coarse step
----------------------------------

A string hung from vdd and fed by a current V / Rb keeps its steps over the supply, but V
still needs a temperature law. The textbook share, a logistic in Vgc over n·UT, asks for a
PTAT step. The share of the extracted OTA alone was measured at 0, 27 and 70 C at tt, as G
at fine 31 over G with the whole current kept, over Vgc from −100 to 220 mV (``make
held-law``, ``runs/held/share_tt.txt``). The Vgc that holds a code's 27 C share moves by 0.28
to 0.44 of a PTAT step at codes 0 to 6 and by less than 0.05 of one at codes 35 to 42, so no
single law about Vgc = 0 holds every code. The spread bench with the string hung from vdd and
an ideal feed (``runs/held/spread_tt.txt``) shows the consequences:

.. list-table::
   :header-rows: 1

   * - Feed of the string
     - spread_vdd_pct
     - spread_temp_pct
     - Worst share error over 64 codes, from the share runs
   * - today's string from vdd to vss
     - 73.0
     - 62.9
     -
   * - flat current
     - 1.4
     - 63.5
     - 85.6 %
   * - PTAT current
     - 1.4
     - 102.3
     - 105.3 %
   * - 0.33 of a PTAT move about Vgc = 0 (best blend)
     - not run
     - not run
     - 16.3 %
   * - 0.58 of a PTAT move about Vgc = 64 mV
     - 1.4
     - 7.2
     - 10.4 %

A flat step leaves the temperature spread where it is, and a PTAT step alone drives the 1 Hz
setting to +102 % at 0 C and −56 % at 70 C. The step chosen for the new string moves by 0.58
of a PTAT step about Vgc = 64 mV (near code 39), which is a 0.58-PTAT step plus a Vgc offset
of −0.124 mV/K from 27 C. It holds the three settings within +6.9 / +3.7 %, +7.2 / −4.2 % and
+3.3 / −3.0 % at 0 / 70 C. These runs are at tt with ideal feeds; the next note builds the
law in transistors and checks it at every corner.

The model bench's free share fit is no guide to this drift. From one temperature to the next
it trades gm0 against the squeeze terms (gm0 is 52 uS at 27 C and 124 uS at 70 C), so its
share_v0 (−33, −53 and −119 mV at 0, 27 and 70 C) moves for that reason too. The share_v0
of the ss_cold and ss_hot cards come from the same fit.

The temperature law in transistors
----------------------------------

The pivot law splits into a step that moves by 0.58 of a PTAT step and a constant Vgc of
64 mV at which the step pivots. A string with one current can only scale every Vgc, so the
constant needs a second current. ``artle_string_bias`` is a PTAT loop: XN2, eight units of
XN1, puts n UT ln 8 on the 2.41 Mohm res_xhigh_po XR1, 26.5 nA at tt. The string's bottom
sink adds to a copy of that current an lvt branch whose gate sits on the loop's svt diode:
their Vgs difference, about 106 mV and falling 0.28 mV/K, over a 3.6 Mohm resistor of the same
type gives a current that stays within 1 % from 0 to 70 C. The sum moves by 0.58 of a PTAT
step. Twice the loop current is sourced at the dump half's top and sunk at the keep half's
bottom, so the gap between the halves carries that current less the string current, upward,
and holds the keep half's last tap 10.9 mV below the dump half's at 27 C, falling 0.27 mV/K.
That is the law's constant written as a PTAT current less a blend current. The flat resistor
(3.6 Mohm) and the gap (3.0 Mohm) came from a grid over a copy of the bias with ideal
resistors at tt: the law's Vgc was met within 0.26 mV at codes 0 to 42 at 0 and 70 C, and
within 0.46 mV at ss_cold and ff_hot.

Four attempts failed on the way:

- Without cascodes the loop current moved 1.5 % from 1.7 to 1.9 V, because XP1 and XN2 see
  the supply on their drains while their partners are diodes. At the 1 Hz setting that is
  about 15 % of cutoff. Both mirrors now sit under cascodes, and the loop current moves by
  0.06 %; Vgc at coarse 6 moves by −0.06 and +0.03 mV over the supply.
- Cascode gates made inside the loop, a PMOS diode fed by a copy of XN1 and the start-up
  pulling it down, latched in a second state: the mirror's gate at 40 mV, its devices in
  triode and the current set by the cascodes alone. The cascode gates now come from ibias (the
  PMOS side) and vt1 (the NMOS side), which hold whether the loop runs or not.
- Mirror copies scaled by width (6.548 um against 4 um) gave 1.78 times the loop current in
  place of 1.64, because the kit fits its models in width bins. Every ratio is now a count of
  equal units.
- A 0.42 um wide, 20 um long PMOS pull-up for the start-up stopped the ss run with "Pclm is
  not positive" in the kit's model check. The pull-up is three 1 um wide units in series.

The replica above the string began as the mirror unit at its density in the core, 2 um wide,
with the steering device at its density below it. It held vdd − Vc at 1.185 V at tt and 27 C,
50 mV above the 1.13 V that the steering and keep devices were designed around at 1.7 V.
Twice that width holds 1.141 V, and 1.178 and 1.082 V at 0 and 70 C, following the
steering device's Vsg.

The coarse DAC's block run for the model took vt1 from the bias block without the fine string
that loads it in the filter. vt1 sat at 0.811 V in place of 0.748 V. The string's cascodes
sit on vt1, so the run's taps were 1.4 % wider apart than the filter's. The block run now
loads vt1 with the fine string at code 31, as the OTA's block runs do.

vcasp comes from its own driver
-------------------------------

On the vdd-hung string vcasp can no longer be a tap. Its window was found by sweeping an
ideal vcasp through the whole filter: at 1.7 V the floor (the keep cascode at the lowest code
with vout at 0.6 V) rises 1.9 mV/K, the ceiling (the steering device at code 63) falls
0.5 mV/K, and the window is narrowest at 1.7 V and 70 C, about 0.18 to 0.25 V. A PMOS
replica of the keep cascode on two NMOS diodes spread vcasp from 0.173 to 0.247 V over
process at 70 C and left the keep margin at 67.7 mV at ff, 1.7 V, 70 C. The driver is an
NMOS follower from vt1 on a quarter of the 50 nA unit: both voltages are NMOS, so process
cancels, and vcasp stays within 0.187 to 0.223 V over the operating range for 13.6 nA.

A loop that rings after a fast supply ramp
------------------------------------------

After a 10 us supply ramp the string bias waits about 150 us for the reference to pull ibias
down, because its start-up pull-up and its PMOS cascodes take their gates from ibias. It then
overshoots by 39 to 73 %, falls to zero for a few microseconds and rises again, and is within
5 % of its final current 165 to 204 us after the ramp at the four corners (start-up bench).
After a 10 ms ramp it is within 5 % from a supply of about 1.1 V on. The cause of the single
ring was not isolated; the start-up bench judges 600 us after a 400 us allowance and counts
no point outside 5 % at any corner.

A code's cutoff from one chip to the next
-----------------------------------------

The string that ran from vdd to vss made every tap a resistor ratio of the supply, so
mismatch moved a code's Vgc only through the resistors. The held string makes every tap a
transistor voltage times a resistor ratio, and mismatch reaches it through the loop's pair,
the lvt branch, the mirrors and the copies of the gap current. With the kit's mismatch models
(30 samples at tt, ``make string-mismatch``, ``runs/spread/string_mismatch_tt.txt``),
Vgc at the 1 Hz setting's coarse code spreads by 5.8 mV sigma, 2.0 coarse codes, and by
3.7 and 3.2 mV at the 50 Hz and 1 kHz settings. Most of it comes from the keep half (8.0 mV
sigma over its 63 taps), whose current is the string current plus the gap sink's less the gap
source's: a 1 % mismatch of those two 54 nA copies moves the keep half by 1 %. The law asks
for a gap current close to the string current, so the gap's two copies cannot be made small.
No row of the specification judges this spread, and the datasheet tells you to calibrate a
code on your chip; the fine range of 2.6 times covers about 4 coarse codes. Larger pairs
and copies, or one floating gap source in place of a source and a sink, would reduce it and
have not been tried.

A power-up that stalled at a false point
----------------------------------------

The function bench powers the filter up from every node at zero and integrates 4 s with gear
steps of up to 2 ms. With the held string it read −337 mV of DC error at tt while the
operating point, the start-up bench and the other corners were clean. The probe of the run
showed the string bias and the taps settled by 1 ms, then at 2.6 ms the replica's node keep0
rising above vdd within one step, the steering gates following, and vout stalling near
0.08 V. Run with 10 us steps, the same power-up held keep0 at 0.835 V. With steps of 1 ms and
0.5 ms it failed the same way, and a 1 pF capacitor across the keep half moved the failure to
a "timestep too small" stop in the dump tree at tt and ss_cold. The tree's unselected
branches leave nodes that only junctions hold, and the replica's gate sits at the bottom of
the 3.6 Mohm keep half, so a long step has little to anchor those nodes. The bench now sets
``rshunt=1e15``, a 1e15 ohm path from every node to ground that carries under 1 fA, and reads
−0.11, −0.10, −0.75 and −0.89 mV at tt, ss_cold, ss_hot and ff_hot, against −0.09, −0.09,
−0.42 and −0.75 mV on the string that ran from vdd to vss. The cutoff of the run moved by
0.006 % at tt with the option.

The rectified bench stopped on the degeneration fault
-----------------------------------------------------

With the degeneration pieces shortened (the planted fault ``short_degeneration``), the
rectified bench stopped at ss_cold with "timestep too small" at 0.115 s in the code levels'
branch, so its row read an error at that corner and the fault counted as not caught, though
the other three corners read 9.4 to 11.1 mV against ±5 mV. The rectified bench now sets the
same ``rshunt=1e15`` as the function bench; on the faulted netlist it then runs through and
reads 10.5 mV at ss_cold (``signoff sim signoff/artle.toml rectified --corner ss_cold`` on a
patched copy). On the design the row moved by at most 0.02 mV: 1.40, 1.23, 0.23 and 0.82 mV
at tt, ss_cold, ss_hot and ff_hot (runs/typical, runs/corners), against 1.43, 1.25, 0.24 and
0.84 mV before.

Offset sigma after the held string
----------------------------------

The offset bench (30 mismatch samples, tt) gave 2.03 and 2.01 mV at the 1 Hz and 1 kHz
settings on the string that ran from vdd to vss, and gives 2.48 and 2.52 mV with the held
string (``make``, ``runs/typical/results_tt.csv``), within the specification's 3 mV. Three
things changed together: the steering gates' centre moved from 0.60 to 0.66 V at 1.8 V,
vcasp from 0.30 to 0.20 V, and the settings by one coarse code. The vkeep, vdump and vcasp
lines are shared by both halves of the OTA, so the string's own mismatch should not reach the
offset; which of the three raised it was not isolated. The stretch row of 1.5 mV was missed
before and stays missed.

A coupled second-order loop that lost its margin
------------------------------------------------

The second-order version was first planned as a coupled biquad: core 1 integrating
vin − vout onto C1 and core 2 following v1 onto C2. Core 2's own loop then crosses at ω0/Q
for any ratio of Gm and C, twice ω0 at Q = 0.5, where the core's mirror poles take about
45 degrees at ff_hot. Runs of that version on the extracted core, which are not kept, gave
phase margins of 42, 49, 42 and 33 deg at tt, ss_cold, ss_hot and ff_hot and Q up to 1.55 at
the highest code. artle2 is instead two ARTLE sections in cascade. Each core's loop is an
ARTLE loop that crosses near its own pole, and the cascade's Q, √(τ1·τ2)/(τ1 + τ2), cannot
exceed 0.5 whatever the corner, mismatch or capacitor ratio. The planted fault
``tests/faults/artle2_coupled_loop.patch`` puts the coupled loop back, and the Q bench
catches it.

Bank sizes between the top cutoff and the margin
------------------------------------------------

Each section's small load sets both the cascade's highest cutoff at ss_cold and each loop's
margin at ff_hot, and bank 1 is nearly all MIM, which moves about ±12 % with the capacitor
corner while the ADC's 2 pF on bank 2 does not. A first cut with three fixed units of
28.72 um on bank 1 and three of 20 um on bank 2 gave margins of 57.8 and 54.9 deg at ff_hot
(``signoff sim`` of the stability bench on a copy, not kept). Three units under the 30 um
side cannot carry the 5.9 pF that section 1 needs, so bank 1 has a fourth fixed unit.
The sweep of the two sides (``make sizing``, ``runs/sizing/summary.txt``) gave:

=================  ====================  =====================
Sides, bank 1/2    Margins at ff_hot     Cascade −3 dB, ss_cold
=================  ====================  =====================
26 / 24.5 um       60.0 / 61.0 deg       12.22 kHz
27 / 25.2 um       61.9 / 61.9 deg       11.24 kHz
27.2 / 26 um       62.2 / 62.8 deg       10.75 kHz
27.4 / 25.7 um     62.5 / 62.5 deg       10.76 kHz
27.6 / 25.4 um     62.9 / 62.1 deg       10.76 kHz
28 / 26 um         63.5 / 62.8 deg       10.30 kHz
=================  ====================  =====================

27.4 and 25.7 um meet both design targets (62 deg, 10.3 kHz) with the two margins equal.
The port runs of the same record give each section's whole small load: 6.36 and 6.09 pF at
tt, 7.11 and 6.58 pF at ss_cold, 5.64 and 5.62 pF at ff_hot, with core 2's input at 0.20 to
0.23 pF and each core's output at 0.04 pF.

False operating point of the coarse tree at 70 C
------------------------------------------------

With artle's settings copied for a first run, artle2's spread bench read the 50 Hz setting
(coarse 30, fine 26, large load) at 1882 Hz at 70 C against 32.6 Hz at 27 C, at tt. Its
operating point held nodes of the coarse DAC's selection tree at 8.9 V and swapped vkeep
and vdump. Nodes of resistors and pass gates fed from 1.8 V cannot sit at 8.9 V, so this is
a false solution of the simulator, and it follows the convergence path: the same netlist run
by hand found the true point without the HSPICE compatibility mode that ``signoff`` sets,
and with that mode found other false points at other gmin values (up to 176 V); those runs
are not kept. Every artle2 deck now checks, after
each .op, that v1 − vin and vout − v1 lie within 50 mV and that every inner node of the two
DACs and the string bias lies between −0.1 and 2.0 V, and stops otherwise; the tests are
written so that a missing or NaN value stops too. The checks are added by
``tools/decks.py``, which writes artle2's decks into ``build/decks/artle2``. With artle2's
own settings (coarse 32, fine 30) the spread bench meets its rows at tt. artle's decks do not
carry these checks.

Q read at −90 degrees at the small load
---------------------------------------

The Q rows read the gain at the frequency where the phase reaches −90 degrees, over the DC
gain. At the large load this reads 0.506 and 0.511 at the 1 Hz and 50 Hz settings at tt;
at the 1 kHz setting, on the small load, it reads 0.601 (``signoff sim
signoff/artle2.toml q --corner tt``). There the kept current is larger, and the poles of the
kept-current path add phase that two real poles would not have: the phase passes −180
degrees within a decade above the cutoff. That lag moves the −90 degree point down and raises
the reading, while the magnitude barely changes. At the highest code the same lag makes each
section a second-order loop of its own, so Q is not judged there; peak_top holds the
peaking instead.
