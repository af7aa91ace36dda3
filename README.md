# ARTLE

ARTLE is a tunable first-order Gm-C low-pass filter on SKY130 (sky130A). It extracts the DC
result of a lock-in readout in an electrochemical gas-sensor chip. Its cutoff is set by pins
from about 0.1 Hz to about 19 kHz, on one 1.7 to 1.9 V supply, at about 2.6 uW, and holds a
code's cutoff over that supply range and from 0 to 70 C.

A degenerated OTA in unity feedback charges a switched MIM load. The OTA's core bias is
fixed at every code, so offset, swing and noise stay those of a normally biased OTA at the
lowest cutoffs. Two controls set what share of the core current reaches the load:

- coarse tuning splits each PMOS output mirror into a kept and a dumped half, steered by
  Vgc from a 6-bit string DAC, which gives about 20 % of cutoff a code;
- fine tuning pushes the cascodes of the NMOS mirrors into triode by Vt2 against Vt1, from
  a 5-bit string DAC hung below a replica of the mirror stack, which gives about 3 % a code.

The cutoff is fc = a · s · Gm / (2π · C), where Gm is the core transconductance, a the
incremental copy factor of the NMOS mirrors, s the kept share and C the bank (5 or 50 pF)
plus the 2 pF sampling load of the next stage's ADC.

The datasheet, `doc/datasheet.md`, gives the pins, operating conditions and electrical
characteristics over the corners, the typical curves, the tuning procedure and what was not
verified. Its tables are written from the same records as the tables below.

## artle2, the second-order version

artle2 (`spice/artle2.spice`) is two ARTLE sections in cascade for the lock-in's quadrature
channel, with the pins of artle in the same order, so you can swap one for the other. Core 1
follows vin onto bank 1 at the middle node v1; core 2 follows v1 onto bank 2 and the ADC's
2 pF. One bias, one string bias and one pair of DACs drive both cores, and csel switches
both banks. The cascade's Q, √(τ1·τ2)/(τ1 + τ2), cannot exceed 0.5, and its −3 dB point is
0.644 times a section's cutoff at equal time constants.

```
 vin --> inp +--------+ v1                   inp +--------+
    +--> inn | core 1 |--+-------+-------------->| core 2 |--+--+--> vout
    |        +--------+  |       |          +--> inn        |  |  |
    +--------------------+      C1          |    +--------+  |  C2 + 2 pF ADC
                            (bank 1)        +----------------+  (bank 2)
```

The sizes below come from the port runs and the sweep of both banks' sides at the four
corners (`make sizing`, `runs/sizing/summary.txt`).

| Part | Size | Why |
|---|---|---|
| bank 1, fixed | four MIM units of 27.4 um, 6.1 pF at tt | section 1's whole small load, 6.4 pF, holds 62.5 deg of margin at ff_hot |
| bank 2, fixed | three MIM units of 25.7 um, 4.0 pF at tt | with the ADC's 2 pF, 6.1 pF, the same margin; cascade −3 dB 10.8 kHz at ss_cold |
| each bank, switched | 27 units of 28.72 um, 45 pF | about 52 pF a section at the large load |

`signoff/artle2.toml` holds artle2 to every row of the specification at the four corners on
the extracted cores, and adds its own rows: Q at the three settings (0.45 to 0.75), the
peaking at the highest cutoff (at most 0.5 dB) and the ripple at ten times the 1 Hz setting
(at least 30 dB at tt). Its decks are artle's with artle2's top and settings, written by
`tools/decks.py` into `build/decks/artle2` at `make build`, plus its own stability and Q
benches; every one of them stops after any .op that leaves a section more than 50 mV from
its input or a DAC node outside the supply. Its settings come from its own code map
(`runs/codemap/artle2/`, `benches/settings_artle2.spice`). What artle2 does not meet yet, or
does not have yet (its model and tuning), stands in `signoff/pending`.

## Block diagram

```
                 ibias (50 nA drawn from the pin, on the PMOS diode in artle_bias)
                          |
                          +-------------------------------------------+ ibias, as vbp
                          |                                           |
                    +------------+  vt1, vbn (fine string bias), vcasp|
                    | artle_bias |-------------------------------+    |
                    +------------+                               |    |
                          | ibias, vt1                           |    |
                 +-------------------+  vsink, vsource           |    |
                 | artle_string_bias |---------+                 |    |
                 +-------------------+         v                 |    |
 coarse[5:0] --> +------------------+  vkeep, vdump (below vdd)  |    |
                 | artle_coarse_dac |----------------+           |    |
                 +------------------+                |           |    |
 fine[4:0] ----> +------------------+  vt2 below vt1 |           |    |
                 | artle_fine_dac   |----------+     |           |    |
                 +------------------+          v     v           v    v
 vin (10 kohm source) --------------------> inp +----------------------+
                                       +--> inn |      artle_ota       |out--+--> vout (2 pF ADC load)
                                       |        +----------------------+     |
                                       +-------------------------------------+
 csel ------------------------------------> artle_cap_bank (5 pF, plus 45 pF by a transmission gate) on vout
```

Each block is one hand-written subcircuit in `spice/`, sized from the gm/ID tables in
`runs/gmid/`. The two DAC netlists are typed out by `tools/make_dacs.py`, which is committed
beside them.

The coarse string hangs from vdd under a PMOS replica of the mirror unit and steering device
that sit above the steering gates, so the gates' centre stays about 1.14 V below vdd at every
supply. Its keep half and dump half are 63 taps each, joined by a gap resistor. The string
current comes from `artle_string_bias`, a PTAT loop whose resistor is of the string's own type
(res_xhigh_po, 1.41 um), and from an lvt branch whose Vgs difference to the loop's diode falls
on a flat resistor of the same type. Every tap voltage is therefore a transistor voltage times
a resistor ratio. The gap carries twice the loop current less the string current, so the tap
pitch and the gap together move Vgc by 0.58 of a PTAT step about Vgc = 64 mV, the law that
holds each code's cutoff from 0 to 70 C (see Cutoff over supply and temperature, below). `doc/design_review.rst` keeps the review findings and the runs that cover them,
and `doc/design_notes.rst` keeps the failures met while designing.

## Results

Every figure below comes from the OTA core as Magic extracts it from its layout, with its
wiring capacitance (see Layout of the OTA core), and from the schematic netlists of the other
blocks, every device a kit transistor, resistor or capacitor with its junction areas, and
each of those blocks with its estimated wire loads. The tt column is the run of `make`
(`runs/typical/results_tt.csv`). The corner columns are the runs of `make corners`
(`runs/corners/results_CORNER.csv`), which run each bench by `signoff sim --corner` with
the settings chosen at tt. Offset rows use 30 mismatch samples. The status column of those
files says whether a row was met or missed and where the OTA core came from, as in "met,
extracted core" or "missed, schematic core". `tools/results.py` reads the core's source from
the line of each bench's `signoff sim` log that names the blocks taken from their
schematics, and writes no table when that line is missing or cannot be read. Every row of
these runs says "extracted core".

| Row | Specification | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Lowest cutoff, 50 pF, codes 0 (fc_min_50p) | at most 1 Hz | 0.106 Hz | 0.0836 Hz | 0.128 Hz | 0.154 Hz |
| Highest cutoff, 5 pF, codes 63 and 31 (fc_max_5p) | at least 10 kHz | 18.7 kHz | 13.8 kHz | 17.0 kHz | 26.8 kHz |
| Gain error, 1 Hz setting (gain_1hz) | within ±0.5 dB | −0.016 dB | −0.011 dB | −0.013 dB | −0.027 dB |
| Gain error, 50 Hz setting (gain_50hz) | within ±0.5 dB | −0.007 dB | −0.008 dB | −0.007 dB | −0.006 dB |
| Gain error, 1 kHz setting (gain_1khz) | within ±0.5 dB | −0.006 dB | −0.008 dB | −0.007 dB | −0.006 dB |
| Offset sigma, 1 Hz setting (offset_1hz) | at most 3 mV | 2.48 mV | 2.72 mV | 2.62 mV | 2.28 mV |
| Offset sigma, 1 kHz setting (offset_1khz) | at most 3 mV | 2.52 mV | 2.79 mV | 2.62 mV | 2.26 mV |
| 1 % THD input, 50 Hz setting (thd_50hz) | at least 0.4 Vpp | 0.72 Vpp | 0.72 Vpp | 0.69 Vpp | 0.70 Vpp |
| Integrated output noise over the passband gain, 10 mHz to 10 kHz, 50 Hz setting (noise_50hz) | at most 200 uVrms | 33.7 uVrms | 34.2 uVrms | 36.1 uVrms | 34.6 uVrms |
| Supply power, worst code (power) | at most 10 uW | 2.60 uW | 2.37 uW | 2.44 uW | 2.89 uW |
| Ripple attenuation at 10 Hz, 1 Hz setting (function_tt) | at least 17 dB | 20.2 dB | 19.0 dB | 19.6 dB | 20.2 dB |
| DC error after power-up, 1 Hz setting (function) | within ±5 mV | −0.11 mV | −0.10 mV | −0.75 mV | −0.89 mV |
| DC error, rectified ripple, 1 Hz setting (function_rectified) | within ±5 mV | 1.40 mV | 1.23 mV | 0.23 mV | 0.82 mV |
| Loop phase margin, highest cutoff (stability) | at least 60 deg | 72.6 deg | 76.9 deg | 73.5 deg | 66.0 deg |
| Cutoff change over 1.7 to 1.9 V, three settings (spread_vdd) | at most 10 % | 0.89 % | 0.96 % | 0.96 % | 0.93 % |
| Cutoff change over 0 to 70 C, three settings (spread_temp) | at most 20 % | 7.29 % | 7.79 % | 7.79 % | 7.84 % |
| String bias start-up, points outside 5 % (startup) | at most 0 | 0 | 0 | 0 | 0 |
| Dynamic range, 1 % THD rms divided by the same noise figure, 50 Hz setting (dr_50hz, stretch) | at least 70 dB | 77.5 dB | 77.5 dB | 76.6 dB | 77.1 dB |
| Offset sigma, both settings (stretch) | at most 1.5 mV | missed, 2.52 mV | | | |

The specification states offset, power and the ripple attenuation at tt alone, and
`signoff run` holds them there. Their corner figures are given for information. The fixed
1 Hz setting lies between 1.00 and 1.15 Hz at the four corners (gain bench), so its ripple
at 10 Hz is attenuated by 19.0 to 20.2 dB at every corner; the row is judged at tt only, as
the specification states it. The stretch offset row is missed. It needs mirror and steering devices of 400 to 560 um², which lower the mirror
pole toward the loop crossover.

The design target for the phase margin after extraction is 65 deg at ff_hot, 5 deg above
the specification's 60. The extracted core gives 66.0 deg there. Two 0.5 pF MIM capacitors
across the degeneration add a zero at 147 kHz to the pair's transconductance, which took
the margin from 64.3 deg to 67.4 deg on the string that ran from vdd to vss, at the cost of about 8 % of the top cutoff
(`doc/design_notes.rst`, Phase margin below its target at ff_hot).

The model's agreement with the transistors (model_fc, at most 5 % over the sweep) is 1.97 %
at tt, 1.73 % at ss_cold, 2.37 % at ss_hot and 3.31 % at ff_hot (`make model-record`,
`runs/model/bench_CORNER.txt`), with the benches' mirror reference on ibias. Behavioural
model and Tuning below say how that figure and the project's rows on the model and the
tuning routine are made.

### Crossings

The locked corners hold process, supply, temperature and passives together. `make crossings`
runs the benches that show each block's behaviour (reach, gain, stability, thd, noise,
function, rectified and a headroom bench) at the crossings that the specification's ranges
also allow, with the settings chosen at tt, and maps every fine code at coarse 21 there
(`runs/crossings/summary.txt`, from `benches/crossings.toml`, which CI does not run). The
benches simulate the OTA core extracted from its layout; the fine-code maps, made by
`tools/codemap.py`, still simulate its schematic. Every row of the specification is met at
every crossing. The ripple row is judged at tt alone, as above; its figures here are 19.0,
20.3, 15.8 and 23.3 dB.

| Figure | ss, 1.7 V, 0 C, slow passives (ss_cold) | ff, 1.7 V, 70 C, fast passives | ss, 1.7 V, 0 C, fast passives | ff, 1.9 V, 70 C, slow passives |
|---|---|---|---|---|
| Lowest cutoff, 50 pF (at most 1 Hz) | 0.084 Hz | 0.151 Hz | 0.216 Hz | 0.070 Hz |
| Highest cutoff, 5 pF (at least 10 kHz) | 13.8 kHz | 26.4 kHz | 24.2 kHz | 15.3 kHz |
| 1 % THD input, 50 Hz setting (at least 0.4 Vpp) | 0.72 Vpp | 0.70 Vpp | 0.73 Vpp | 0.69 Vpp |
| Integrated output noise over the passband gain, 50 Hz setting (at most 200 uVrms) | 34.2 uVrms | 34.5 uVrms | 31.5 uVrms | 37.2 uVrms |
| Loop phase margin (at least 60 deg) | 76.9 deg | 66.2 deg | 68.8 deg | 75.3 deg |
| DC error after power-up, 1 Hz setting (within ±5 mV) | −0.10 mV | −1.04 mV | −0.09 mV | −1.01 mV |
| DC error, rectified ripple (within ±5 mV) | 1.23 mV | 0.64 mV | 2.27 mV | −0.19 mV |
| Sink diode above 3 UT, least | 2.9 mV | −0.49 mV | 3.2 mV | −1.15 mV |
| Sink output cascode above 4 UT, least | −18 mV | −68 mV | −18 mV | −68 mV |
| Fine range at coarse 21, 50 pF | 3.57 times | 1.89 times | 2.03 times | 3.09 times |
| Largest fine step at coarse 21 | 4.8 % | 2.4 % | 2.5 % | 4.0 % |

Every branch of the OTA, the bias block and the DACs but the sink keeps at least 91 mV above
4 UT. The sink diode falls below 3 UT at both ff crossings, by 0.49 mV (1.7 V, fast passives)
and 1.15 mV (1.9 V, slow passives), the least over the headroom bench's five codes; the
string that ran from vdd to vss left it 0.05 mV below at the second and 4.7 mV above at the
first. At the 1 Hz setting the function bench keeps it 77 to 95 mV above 0 V at the locked
corners, which is above 3 UT at each. The sink carries a few pA at the lowest codes at 70 C,
so the drawn junctions' leakage sets its point; why the held string lowered it further was
not isolated. The sink output cascode does not keep its 4 UT: at the highest code (150 nA
kept) with vout at 0.2 V, the self-biased sink holds its bottom stack's drain too high for
the cascode, which drops into triode, so vout − vin grows to 1.4 mV there at worst.
`signoff/pending` lists both, and `doc/design_notes.rst` gives the reason the cascode stays.
At code 0, vout − vin reaches −11.2 mV at the ends of the input range at ff, 1.9 V, 70 C with
slow passives, where the kept current is smallest; the 1 Hz setting stays within 1.3 mV.

### Cutoff over supply and temperature

A code holds its cutoff over the whole operating range. The coarse string hangs from vdd,
and its tap pitch is a transistor voltage times a ratio of resistors of one type, moving by
0.58 of a PTAT step about Vgc = 64 mV (see the block diagram above and the design notes
The temperature law in transistors). The spread bench (`benches/spread.sp`) runs each
setting at 1.8 V and 27 C, at 1.7 and 1.9 V (27 C), and at 0 and 70 C (1.8 V), at the process
and passives of each locked corner, on the extracted core. It is a bench of the sign-off, with
the project's rows spread_vdd (at most 10 %) and spread_temp (at most 20 %) at every corner.
`make spread` records it at the four corners (`runs/spread/summary.txt`). The table gives tt
and ff_hot, the corner with the largest change over temperature. ss_cold and ss_hot share
their process and passives, so the bench gives them the same figures.

| Setting | Corner | 1.7 V | 1.8 V, 27 C | 1.9 V | 0 C | 70 C |
|---|---|---|---|---|---|---|
| 1 Hz | tt | 0.993 Hz (−0.9 %) | 1.00 Hz | 1.01 Hz (+0.9 %) | 1.06 Hz (+6.0 %) | 1.02 Hz (+2.1 %) |
| 1 Hz | ff_hot | 0.941 Hz (−0.8 %) | 0.949 Hz | 0.958 Hz (+0.9 %) | 0.996 Hz (+4.9 %) | 0.991 Hz (+4.5 %) |
| 50 Hz | tt | 49.5 Hz (−0.8 %) | 49.9 Hz | 50.3 Hz (+0.8 %) | 53.6 Hz (+7.3 %) | 47.1 Hz (−5.6 %) |
| 50 Hz | ff_hot | 53.4 Hz (−0.8 %) | 53.8 Hz | 54.2 Hz (+0.8 %) | 58.0 Hz (+7.8 %) | 51.0 Hz (−5.2 %) |
| 1 kHz | tt | 964 Hz (−0.9 %) | 972 Hz | 980 Hz (+0.8 %) | 1003 Hz (+3.2 %) | 936 Hz (−3.8 %) |
| 1 kHz | ff_hot | 1044 Hz (−0.9 %) | 1053 Hz | 1062 Hz (+0.8 %) | 1092 Hz (+3.6 %) | 1014 Hz (−3.7 %) |

The worst change over the two supply ends and the three settings is 0.89 % at tt and at most
0.96 % at any corner, against the design target of 3 %. Over the two temperature ends it is
7.3 % at tt and at most 7.8 % at any corner, against the target of 10 %. Before the string
was held from vdd the same bench gave 73.5 % and 63.2 %.

ngspice applies no temperature coefficient to the body of res_xhigh_po, which the kit draws as
a voltage-dependent behavioural resistor, while silicon has about −0.15 %/K. `make plain-string` runs the spread bench at tt with every resistor
of the string and its bias as a plain resistor carrying the kit body's tc1 and tc2, and
records the cutoffs beside the kit string's (`runs/spread/plain_tempco_tt.txt`).

![1 Hz setting against temperature](doc/spread_1hz.png)

The figure shows the 1 Hz setting's cutoff from 0 to 70 C at 1.7, 1.8 and 1.9 V at tt
(bench spread_temperature of `make spread`, `runs/spread/spread.csv`).

### Settings

The three settings are chosen on the tt code map (`runs/codemap/`) by
`tools/settings.py`, coarse code first with fine at 31, then fine downward, and are kept in
`benches/settings.spice`. Every bench uses the same codes at every corner. The code map
simulates the OTA core's schematic, while the benches above run the same codes on the
extracted core.

| Setting | csel | Coarse | Fine | Cutoff at tt, schematic core (code map) | Cutoff at tt, extracted core (gain bench) |
|---|---|---|---|---|---|
| 1 Hz | 1 (50 pF) | 7 | 29 | 1.009 Hz | 1.002 Hz |
| 50 Hz | 1 (50 pF) | 30 | 26 | 50.5 Hz | 49.9 Hz |
| 1 kHz | 0 (5 pF) | 36 | 27 | 986 Hz | 972 Hz |

The extracted core's cutoffs are those of `make figures-record` (`runs/figures/responses_tt.csv`).

## Behavioural model

`model/artle.va` is a Verilog-A model of the whole filter with the pins of `artle`, which
OpenVAF compiles into `build/model/artle.osdi` (`make model`). It reads each code pin as a
level against vdd/2 and computes, from the codes and its coefficients,

- vkeep and vdump as straight lines in the coarse code, and vt1 − vt2 as the fine string's
  design offsets times a fitted scale,
- the low-frequency transconductance G = gm0 · s(Vgc) · a(vt1 − vt2), with the share s a
  logistic in 2 Vgc and the incremental copy factor a a cubic in ln a, each with a squeeze
  term that sets in as the kept share rises (see Design notes, Share and copy factor that do
  not separate),
- the output current G · (pair_v + degeneration_v) · x, where x = tanh((vin − vout − vos −
  degeneration_v · x) / pair_v) is the degenerated pair's large-signal characteristic, solved
  on an internal node, so the model carries the pair's distortion,
- four first-order lags on internal nodes with `ddt`: a fixed NMOS mirror pole, a PMOS mirror
  pole that scales with the mirrors' current ratio, and a keep-cascode and a sink-mirror pole
  that scale with the kept current, the sink pole on the half of the signal that passes the
  sink mirror,
- a factor on G that is quadratic in the common-mode level (vin + vout)/2 about 0.4 V, and
  the sink's share of the kept current times 1/(1 + exp((knee − vout)/width)), with the knee
  rising with the kept current, so that the sink leaves its share to the source side when
  vout falls toward ground and holds the output up (see Design notes, Model THD far below
  the transistors'),
- the output conductance against the kept current, the output capacitance (with the inn gate
  that the loop hangs on vout), the bank's 5 or 50 pF and the top level's wire load on vout,
- the supply current, a diode-like load on ibias, and the input-referred white and flicker
  noise as a noise voltage in series with vin.

The 2 pF ADC load and the 10 kohm source stay in your deck. Every coefficient is fitted by
`artle/fit.py` from block runs at one corner (`artle/blocks.py`):

| Coefficients | Block run |
|---|---|
| keep_drop, keep_step, dump_drop, dump_step | the coarse DAC alone with its string bias, every code, `.op`; vkeep and vdump as drops below vdd, since the string hangs from vdd |
| vt1, fine_scale | the fine DAC with its bias block, every code, `.op` |
| gm0, share, copy and squeeze terms | the OTA alone with its bias, output held at 0.4 V, `.ac` at 10 mHz at 68 points: every fine code at coarse 0, 17 coarse codes at fine 31, and 20 points between |
| pole_nmos, pole_pmos, pole_keep, pole_sink | the same runs from 10 mHz to 10 MHz at 41 of the points, up to six times each point's 5 pF cutoff |
| gout_top, gout_power, cout | the OTA alone with inn tied to out and inp moving with them, `.ac`, 6 points |
| vos, ileak | the OTA's output current at zero input, at the same 68 points |
| pair_v, degeneration_v | a DC sweep of vin − vout over ±0.25 V at coarse 28, fine 31 |
| sink_knee, sink_knee_top, sink_width | the OTA alone with its inputs at 0.4 V, out swept from 0 to 0.5 V in 25 mV steps at coarse 0 and fine 0, coarse 28 and fine 31, coarse 63 and fine 31 |
| common_slope, common_curve | the OTA alone at coarse 28, fine 31, inputs and output together at 0.2 to 0.7 V, `.ac` at 10 mHz |
| cbank5, cbank50 | the bank alone, `.ac`, both selects |
| noise_white, noise_flicker | `.noise` of the whole filter at the 50 Hz setting, as the noise bench runs it |
| isupply, isupply_ratio, vsg_ref | the supply currents and the ibias pin of the runs above |

The model bench (`benches/model.py`, bench model of `signoff/artle.toml`) makes these runs
through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` at each corner, fits, writes the card, and
then simulates the compiled model and the whole filter on transistors, with the OTA core
extracted, at 35 code triples: both loads, coarse codes from 0 to 63 at fine 31 and 0, fine
codes across coarse 21, 42 and 63, and the top 5 pF codes 58, 60, 62 and 63. Each cutoff
comes from an `.ac` run in the bench fixture. The block runs and the 35 triples draw ibias
through the fixture's reference, an NMOS mirror (W 2 um, L 8 um) fed by an ideal 50 nA
source, whose output current rises with the pin's voltage, so it draws slightly more than
50 nA at the fast, hot corner. The figures below hold for that reference; with exactly 50 nA
drawn from ibias, the model agrees less closely. The bench prints the worst error over the
triples as fc_err_pct and exits non-zero if a simulation or a fit fails. It also runs the
compiled model over all 4096 triples and the transistors at the triples that the tuning
routine picks (see Tuning). The short bench model_budget (`benches/model.py --budget`) makes
only the block runs that set the cutoff, with no differential sweep, noise run or transistor
sweep, and prints the model's fine range at coarse 21 and its reach, so that a fault in a
block that moves the model shows in its own figures. `make model-record` runs both benches
at the four locked corners and records each corner's card, code map and bench lines in
`runs/model/` (25.6 min with three runs side by side on a shared machine).

| Figure (runs/model/bench_CORNER.txt) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Worst cutoff error, 35 triples (fc_err_pct) | 1.97 % | 1.73 % | 2.37 % | 3.31 % |
| Worst at 50 pF | −0.73 % | +0.33 % | +0.26 % | −1.11 % |
| Worst at the top 5 pF codes (coarse 58 to 63) | −0.98 % | −0.67 % | −1.18 % | −2.73 % |
| Triple of the worst error | 5 pF, 0, 31 | 5 pF, 0, 31 | 5 pF, 0, 31 | 5 pF, 0, 31 |
| Fine range at coarse 21, smaller load (model_fine_range, at least 1.6) | 2.72 | 3.83 | 2.62 | 1.94 |
| Lowest cutoff, 50 pF (model_fc_min_50p, at most 1 Hz) | 0.105 Hz | 0.082 Hz | 0.127 Hz | 0.151 Hz |
| Highest cutoff, 5 pF (model_fc_max_5p, at least 10 kHz) | 18.7 kHz | 13.8 kHz | 17.1 kHz | 26.2 kHz |

The largest errors sit at the lowest 5 pF codes, where the kept current is a few
picoamperes, and the model's cutoff is the higher one there at every corner. The cause has
not been isolated. The fit's residuals are printed in each record: the DACs are within 12 uV of their
lines, and the low-frequency transconductance within 0.4 % at every point.

To use the model in your own deck, load the compiled model and a corner's card, and place it
as an N instance with the pins of `artle`:

    .control
    pre_osdi build/model/artle.osdi
    .endc
    .include runs/model/artle_tt.lib
    Nfilter vdd vss vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_tt

The card holds the coefficients of one corner, fitted at that corner's temperature, and the
model's thermal voltage follows the simulator's temperature, so keep to the card's corner.
The model assumes the 50 nA reference. It makes no junction leakage beyond the fitted
ileak, and its noise is fitted at the 50 Hz setting. If you simulate the transistor netlists
in your own deck rather than the model, `.option noopiter` is no longer needed: on the string
that ran from vdd to vss, ngspice's first Newton step overflowed in its res_xhigh_po and the
power bench printed "out of range for ^" at tt, while with the string held from vdd the reach
and power benches without the option print no such error at the four locked corners (`make
first-newton`, `runs/first_newton/summary.txt`). The benches keep the option. A deck of its
own is not a bench, so a first Newton step that overflows there is still possible.

## Tuning

`artle/tune.py` finds the code triple for a target cutoff from the model at one corner. You
run it with the target in hertz and a locked corner:

    make tune TARGET=37 CORNER=tt

It loads the corner's card from `runs/model/`, runs the compiled model in the bench fixture
(10 kohm source, 2 pF ADC load), and chooses in three steps:

1. the load, 50 pF below 500 Hz and 5 pF from 500 Hz up;
2. among the coarse codes whose fine range (fine 0 to 31 at that code) holds the target, the
   one whose middle, the geometric mean of its fine 0 and fine 31 cutoffs, lies nearest the
   target in log frequency, a tie going to the lower code;
3. the fine code nearest the target in log frequency, a tie going to the higher code.

For 37 Hz at tt it prints `select 1 (50 pF), coarse 30, fine 16, model cutoff 36.639 Hz
(−0.97 %)`. A target outside the corner's range is refused with the range (0.1047 Hz to
18683 Hz at tt), and so is a target or corner that cannot be read (`make tune-record`,
`runs/tune/targets.txt`). The 500 Hz crossover (figures from the model's code maps,
`runs/model/codemap_CORNER.csv`) keeps the 50 pF bank, with its lower noise, up to where its
highest cutoff (1.41 kHz at ss_cold, its lowest corner) still leaves a margin of 2.8 times,
keeps the 5 pF bank's lowest cutoff (at most 1.1 Hz, at ff_hot) far below it, and puts the 1 kHz
setting on 5 pF, as the specification's offset row states it. Two rows of `signoff run`
judge the routine at each corner (`runs/model/bench_CORNER.txt`):

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Largest step between adjacent cutoffs that the routine can give, 1 Hz to 10 kHz (tuning_step) | at most 5 % | 2.62 % | 1.95 % | 2.71 % | 2.01 % |
| The same over the whole reach (step_reach_pct, not judged) | | 3.64 % | 5.06 % | 3.92 % | 2.45 % |
| Worst error of the transistors, extracted core, at the routine's triples for 1, 3, 10, 30, 50, 100, 300 Hz, 1, 3 and 10 kHz (tuning_error) | at most 5 % | 1.22 % | 1.95 % | 1.47 % | 1.06 % |

The step is taken over the model's full code map, with the 50 pF cutoffs below the
crossover and the 5 pF cutoffs from it up, from the cutoff at or below 1 Hz to the one at or
above 10 kHz. At the bottom of the reach at ss_cold only coarse 0 and 1 overlap, and the fine
steps of coarse 0 grow to 5.2 % at 0.1 Hz. The routine works within one coarse code, so its
own rounding is at most half of that code's fine step, not half of the step in the table
(the largest fine step on the model's code map at tt is 4.1 %). The worst
targets are 100 Hz at tt, 3 Hz at ss_cold, 1 kHz at ss_hot and 10 Hz at ff_hot. `make
tune-record` runs the routine at the four corners for 13 targets and two refused ones
(`runs/tune/targets.txt`).

An earlier routine took the lowest coarse code whose fine range holds the target. That put
targets in the top fine codes of a coarse code, where the fine steps are widest, as at
ss_hot, where 7.3 Hz landed on coarse 14, fine 30, at −1.43 %. The middle rule puts it on
coarse 17, fine 16, at −1.27 % (both on the string that then ran from vdd to vss). `make
tune-compare` runs both rules on today's model code maps, and reads the transistors at the
old rule's triples from the model bench records of commit 22d3228, made on the string that ran
from vdd to vss, and at the middle rule's from today's records (`runs/tune/rules.txt`):

| Worst error against the target | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Model, the ten bench targets, lowest coarse code | 1.44 % | 1.89 % | 1.78 % | 0.96 % |
| Model, the ten bench targets, middle rule | 1.29 % | 2.17 % | 1.11 % | 1.03 % |
| Model, 801 targets from 1 Hz to 10 kHz, lowest coarse code | 1.70 % | 2.20 % | 1.82 % | 1.24 % |
| Model, 801 targets from 1 Hz to 10 kHz, middle rule | 1.68 % | 2.27 % | 1.62 % | 1.12 % |
| Transistors, the ten bench targets, lowest coarse code, string from vdd to vss | 1.78 % | 2.09 % | 2.16 % | 1.63 % |
| Transistors, the ten bench targets, middle rule (tuning_error) | 1.22 % | 1.95 % | 1.47 % | 1.06 % |

On the model the middle rule lowers the worst error at tt and ss_hot. At ss_cold the model's
own worst error rises by 0.07 to 0.28 points, because there the lowest fine codes have the
widest steps, and at ff_hot it rises by 0.07 points over the bench targets. The transistors'
worst error is lower at every corner, but that row also compares two strings.

At tt the routine does not give the committed settings' codes. For 1 Hz, 50 Hz and 1 kHz
it picks coarse 9 and fine 18, coarse 32 and fine 16, and coarse 39 and fine 14, where the
committed settings, chosen on the code map with fine 31 first, hold coarse 7, 30 and 36 with
fine 29, 26 and 27. The settings stay as they are, because every bench and record uses them.

## Long records through the model

`make spectra` (`tools/spectra.py`) runs the records that the transistors cannot run in CI
through the compiled model at each corner's card, at the three settings, in the bench
fixture, and records them in `runs/spectra/` (90 s on 2 workers):

- THD against input amplitude at fin = fc/5, with 64 periods analysed after 4 to settle and
  128 points a period, at the 28 amplitudes from 0.2 to 1.6 Vpp of the thd bench's reference
  run (`thd.csv`);
- the lock-in case, a full-wave rectified carrier 0.2 V + 0.4 V · abs(sin) at five times the
  setting's nominal cutoff, from the operating point at 0.2 V over 100 time constants of the
  model's cutoff at that corner, with the DC error and the ripple over the last ten ripple
  periods and the time until the mean over one ripple period stays within 1 mV of its final
  value (`rectified.csv`).

| Figure (runs/spectra/summary.txt) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 1 % THD input, 1 Hz setting | 0.703 Vpp | 0.711 Vpp | 0.645 Vpp | 0.654 Vpp |
| 1 % THD input, 50 Hz setting | 0.701 Vpp | 0.709 Vpp | 0.644 Vpp | 0.653 Vpp |
| 1 % THD input, 1 kHz setting | 0.698 Vpp | 0.706 Vpp | 0.643 Vpp | 0.652 Vpp |
| Lock-in DC error, 1 Hz setting | +1.47 mV | +1.66 mV | +0.86 mV | +1.48 mV |
| Lock-in DC error, 50 Hz setting | +1.52 mV | +1.70 mV | +1.00 mV | +1.73 mV |
| Lock-in DC error, 1 kHz setting | +1.86 mV | +1.94 mV | +1.27 mV | +2.11 mV |
| Lock-in ripple attenuation, 1 Hz setting | 20.5 dB | 19.3 dB | 19.9 dB | 20.6 dB |
| Lock-in settling to 1 mV, 1 Hz setting | 1.02 s | 0.90 s | 0.94 s | 1.03 s |

The model's THD was checked once against the transistors' thd bench at tt and the 50 Hz
setting (`make thd-reference`, `runs/thd/reference_tt.txt`, extracted core, 0.01 Vpp steps,
3 periods to settle and 5 analysed), a run made on the string that ran from vdd to vss and at
that string's 50 Hz setting (coarse 29, fine 28). Against it, the model's 1 % point is
0.701 Vpp against 0.720 Vpp, 2.6 % lower. Its THD is 1.05 times the transistors' at 0.2 Vpp
(0.036 against 0.034 %), up to 1.35 times between 0.6 and 0.7 Vpp, and 0.86 times at
1.6 Vpp (14.8 against 17.3 %). The thd bench of `make` gives 0.718 Vpp at the held string's
50 Hz setting. At the 1 Hz setting the transistors' rectified bench gives a DC error of
1.40 mV at tt (runs/typical/results_tt.csv), and the model 1.47 mV with the carrier started from 0.2 V instead of a
power-up. The 1 Hz setting now lies between 1.00 and 1.15 Hz at the four corners, so the
model's ripple attenuation at ss_hot (19.9 dB) no longer falls as it did at 2.2 Hz.

## Layout of the OTA core

![OTA core layout](doc/artle_ota_layout.png)

The OTA core is drawn by `layout/artle_ota.py`, one gdstk script with a few helpers (a MOS
strip with shared diffusion, the resistor array, a tap ring, a channel of tracks) and
explicit placement. `make gds` writes `build/gds/artle_ota.gds`, and `make build`, which CI
runs before `signoff run`, includes it; the GDS is never committed. The picture is drawn
by the same script with Matplotlib (`make layout-picture`). The other blocks are not drawn.

From the bottom up:

| Rows | Devices | Matching |
|---|---|---|
| Degeneration | ten res_high_po pieces of 0.35 by 110 um, side by side, in series | a dummy piece at each end, both heads on vss |
| Bypass capacitors | two MIM capacitors of 15.7 by 15.7 um (0.5 pF each) between sl and sr, one each way | one on each side of the input pair, mirrored about the centre line, so sl and sr each carry one bottom plate |
| Input pair | 14 fingers of 10 um for each device, in two rows | common centroid (left device bottom left and top right), a dummy finger at each row end, n-tap guard ring |
| Tails | 18 units of 6/16 um in six stacks of three | left and right stacks interdigitated, L R L over R L R |
| NMOS mirrors | each 4-stack of 2.5/20 um as two stacks of two | each half's input and output stacks cross-coupled over two rows, halves mirrored about the centre line |
| Cascodes, dump diode | each cascode as four 4 um fingers | halves mirrored |
| Sink mirror | each 4-stack of 3.2/16 um as two stacks of two | input and output interdigitated, A B B A |
| PMOS mirrors | 12 units of 6/16 um | each half's units in the order in, out, out, in, in, out; halves mirrored |
| Steering pairs, keep cascodes | each steering device 10 fingers of 20/3 um | keep and dump fingers K D D K K D D K K D in each pair, pairs left, right, right, left |

The NMOS rows lie in one p-tap ring on vss, the only net that taps the substrate, and the
PMOS rows in two n-wells, each in an n-tap ring on vdd. Each ring has a tap rung between
every two rows, which keeps every diffusion within 15 um of a tap. Every contact rises on
met1 to a met2 track in the channel below or above its row, and a net with tracks in more
than one channel joins them on one met3 trunk. The bypass capacitors reach the sl and sr
trunks by two met4 lines. Every port is labelled with its schematic name on its trunk or
track.

`make layout-record` runs `signoff run signoff/artle_ota.toml` and keeps its output in
`runs/layout/artle_ota.txt`:

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no errors |
| LVS, netgen | match |
| Extraction (capacitance only) | 4510 fF of wiring capacitance, 3160 fF of it between vdd and vss |
| Highest cutoff on the extracted core (fc_max_5p, at least 10 kHz) | 18.7 kHz tt, 14.7 kHz ss_cold, 14.7 kHz ss_hot, 24.6 kHz ff_hot |
| Planted layout fault: the inner drain finger of the left input device wired to ar | caught by LVS |
| Verdict | SIGNOFF PASS |

The core's area (artle_ota.area_um2) is 45,970 um², 0.046 mm², in a drawn core of 215 by
213 um that holds its degeneration resistor, tap rings and routing, and not the bias block,
the DACs or the capacitor bank. Table III of "A 1.8 V Gm-C Highly Tunable Low Pass Filter
for Sensing Applications" gives 0.0156 mm² as the total active area of its Gm-C structure
in 180 nm CMOS, with no breakdown; at 1 to 2 fF/um² of MIM capacitor, its 50 pF alone would
take more, so that figure holds no load capacitor. ARTLE's core is about three times as
large. Its eight steering devices alone hold 4800 um² of gate, sized so that their mismatch
stays inside the offset budget, and the n-well around the narrow input pair leaves
room beside it unused.

Both configurations simulate the core as Magic extracts it from this layout, with its
wiring capacitance, and the other blocks from their schematics. Magic names each
degeneration piece res_high_po_0p35. In the kit's combined model set, which `signoff`
simulates, that name is the general res_high_po at w = 0.35 um, so the extracted pieces
keep the schematic's 110.4 kohm and thermal noise at tt. In the kit's ngspice library
(`sky130.lib.spice`) the same name is a separately fitted model with 14 % more resistance
and no noise in `.noise` (`make degeneration-models`, `runs/degeneration/models_tt.txt`),
so simulate the extracted core with the combined set.

## Pins

| Pin | Kind | Use |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| vin | analog input | 0.2 to 0.6 V about 0.4 V, from a source of up to 10 kohm |
| vout | analog output | follows vin below the cutoff, drives a 2 pF sampling load |
| ibias | bias input | 50 nA drawn from the pin to vss by your reference |
| coarse0 to coarse5 | static digital input | coarse code 0 to 63, a larger code gives a higher cutoff |
| fine0 to fine4 | static digital input | fine code 0 to 31, code 31 gives the highest cutoff of a coarse code |
| csel | static digital input | 1 selects 50 pF, 0 selects 5 pF |

The subcircuit is `artle` in `spice/artle.spice`, with its pins in the order vdd vss vin
vout ibias coarse0 to coarse5 fine0 to fine4 csel. Code pins are full-swing levels held
still while the filter runs. There is no logic: the DACs and the bank hold their own bit
inverters.

## Set-up and use

Before the two commands below, you must have ngspice 45, OpenVAF and `signoff` on `PATH`, `PDK_ROOT`
set to a folder that holds `sky130A`, and Python 3.11 or later with pip. On a fresh machine,
the first command installs the Python packages (and make and patch by apt-get, where they are
missing), checks the rest, and runs the main job. The second runs the tests and the sign-off
of each configuration in `signoff/`, which is what CI runs.

    bash .ci/setup && make
    make test

`make` first builds what the configurations in `signoff/` load, which is the two DAC
netlists (`make dacs`), the OTA core's layout (`make gds`) and the compiled model
(`make model`). It then runs every bench of `signoff/artle.toml` at tt through
`signoff sim`, which extracts the core from that layout, and writes the results table
`runs/typical/results_tt.csv`. A missed row stands in the table as missed, and `make` still
succeeds. A bench that cannot run, or a log whose netlist line cannot be read, stops it with
no table. `make` uses at most `WORKERS` cores at once, which is the machine's core count
(`nproc`) unless you set it. On a machine that you share, set it to your share, as in
`make WORKERS=3`. The offset bench, whose 30 mismatch samples run side by side, starts first
on all of them, and the other benches then take one core each.

Both commands run in the same order in CI (`.ci/run`), with an empty home and the default
`WORKERS`. CI fails if either command fails, and prints `signoff/pending` at the end.

| Run | Wall time |
|---|---|
| `bash .ci/setup && make WORKERS=3` with an empty home, in a copy of the tree without `build/` or `.git` | 1316 s (22 min) |
| the benches within it (`build/results/tt/bench_times_tt.csv`) | 1310 s |
| the model bench within it, on one core | 696 s |
| the offset bench within it, on 3 cores | 428 s |
| the benches of `make` within the last CI run, 8 workers on 8 cores (`runs/timing/ci_run.txt`) | 376 s |
| the whole CI run, both commands, with artle and artle2 (`runs/timing/ci_run.txt`) | 1563 s (26 min) |

Other runs shared the machine's 8 cores during that run. The model bench starts after the
offset bench and the short benches, so it sets the wall time. Each bench's log and
`signoff sim` folder, and the bench times (`bench_times_tt.csv`), go to `build/results/tt/`.
`make corners` writes the same under `build/results/CORNER/`.

Other targets record longer runs under `runs/`. Some records were made before the coarse
string was held from vdd and have not been run again since: `runs/r2/` (`make dc-sweep`),
`runs/thd/reference_tt.txt` (`make thd-reference`), `runs/noise_replica/`, `runs/held/`,
`runs/degeneration/`, `runs/gmid/` and `runs/layout/` (the drawn core did not change).
Their figures hold for the string that ran from vdd to vss.

| Target | Run | Where |
|---|---|---|
| `make gmid` | gm/ID tables of nfet_01v8 and pfet_01v8 | `runs/gmid/` |
| `make codemap` | cutoff over every coarse code at fine 0, 15 and 31, and every fine code at coarse 0, 21, 42 and 63, both loads, tt (about 17 min on 7 cores) | `runs/codemap/` |
| `make settings` | the three settings from the code map | `benches/settings.spice` |
| `make codemap-artle2` | artle2's cascade −3 dB over the same points as `make codemap`, tt, each point stopped if its .op leaves a section more than 50 mV from its input or a DAC node outside −0.1 to 2.0 V; the recorded map was made before the node check, with the 50 mV check alone (about 26 min on 3 cores) | `runs/codemap/artle2/` |
| `make settings-artle2` | artle2's three settings from its code map | `benches/settings_artle2.spice` |
| `make sizing` | artle2's port capacitances and the bank-side sweep, four corners (about 5 min on 2 cores) | `runs/sizing/` |
| `make decks` | artle2's decks from artle's shared benches and its own, each with its operating point checks | `build/decks/artle2/` |
| `make fine-range` | every fine code at coarse 21 at ss_cold and ff_hot | `runs/codemap/` |
| `make corners` | every bench at ss_cold, ss_hot and ff_hot, one corner after another (24 to 27 min a corner on 2 cores when the three ran side by side as `tools/results.py` for the present runs/corners; not timed as one make call) | `runs/corners/` |
| `make crossings` | chosen benches, a headroom bench and the fine range at the four crossings (about 24 min on 8 cores for the present runs/crossings, whose summary gives each crossing's bench and fine-range times) | `runs/crossings/` |
| `make thd-reference` | the thd bench with 0.01 Vpp steps and longer records, tt (about 12 min on 1 core) | `runs/thd/` |
| `make degeneration-models` | one degeneration piece under res_high_po and res_high_po_0p35, in the kit's ngspice library and in the combined model set that `signoff` uses, tt | `runs/degeneration/` |
| `make noise-replica` | the noise bench with the coarse string as plain resistors, tt; made on the string that ran from vdd to vss, and it refuses today's string (run it in a worktree at commit 3e32df7) | `runs/noise_replica/` |
| `make dc-sweep` | vin from 0.2 to 0.6 V at the 1 Hz setting and code 0, with vout − vin, the sink diode and the input tail | `runs/r2/` |
| `make model` | the compiled model | `build/model/artle.osdi` |
| `make model-record` | the model bench and model_budget at the four locked corners, with each corner's card and full code map from the model | `runs/model/` |
| `make tune TARGET=HZ CORNER=tt` | the code triple for a target cutoff from a corner's recorded card | printed |
| `make tune-record` | the tuning routine at the four corners for 13 targets and two out of range | `runs/tune/` |
| `make tune-compare` | the tuning routine's earlier rule and its middle rule on the model's code maps, with the transistors' errors from the model bench records of commit 22d3228 and of today | `runs/tune/rules.txt` |
| `make spectra` | THD against amplitude and the rectified lock-in case through the model, four corners, three settings | `runs/spectra/` |
| `make system` | supply rejection, step settling and the DC error over the input range on the transistors, four corners (about 9 min on 2 cores) | `runs/system/` |
| `make spread` | each setting's cutoff at 1.7 and 1.9 V and at 0 and 70 C, and the 1 Hz setting from 0 to 70 C at three supplies, four corners (about 9 min on 4 cores) | `runs/spread/` |
| `make plain-string` | the spread bench at tt with the string's resistors plain and carrying the kit body's tc1 and tc2 (about 4 min on 1 core) | `runs/spread/plain_tempco_tt.txt` |
| `make string-mismatch` | the coarse DAC and its string bias with the kit's mismatch models, 30 samples at tt | `runs/spread/string_mismatch_tt.txt` |
| `make headroom-range` | the headroom bench at tt, ss and ff, 1.7 and 1.9 V, 0 and 70 C, with vdd − Vc and vcasp | `runs/crossings/headroom_range.txt` |
| `make held-law` | the OTA's kept share at 0, 27 and 70 C and the spread bench with the coarse string hung from vdd on ideal feeds, tt, a diagnostic (about 20 min on 2 cores); made on the string that ran from vdd to vss, and it refuses today's tree (run it in a worktree at commit 3e32df7) | `runs/held/` |
| `make first-newton` | the reach and power benches without `noopiter`, four corners | `runs/first_newton/` |
| `make figures-record` | the gain, noise and offset benches at tt for the datasheet's curves (about 6.5 min on 2 cores) | `runs/figures/` |
| `make figures` | the datasheet's curves from the records | `doc/*.png` |
| `make datasheet` | the datasheet's tables from the records | `doc/datasheet.md` |
| `make dacs` | the two DAC netlists | `spice/` |
| `make gds` | the OTA core's layout | `build/gds/` |
| `make layout-picture` | the layout and its picture | `doc/artle_ota_layout.png` |
| `make layout-record` | `signoff run signoff/artle_ota.toml`, the drawn core's sign-off | `runs/layout/` |

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| SKY130 (sky130A) under `$PDK_ROOT` | models of nfet_01v8, pfet_01v8, res_high_po, res_xhigh_po and cap_mim_m3_1 |
| Python 3.11 with NumPy, SciPy, Matplotlib and pytest | measurements, code map, settings, the model fit and tests |
| OpenVAF | compiles the Verilog-A model for ngspice |
| gdstk | draws the OTA core |
| Magic, netgen and KLayout, run by `signoff` | DRC, LVS and extraction of the OTA core |
| `signoff` | the project's sign-off |

`signoff run signoff/NAME.toml` runs the benches at the locked corners and holds each
figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, which CI
prints at the end. Planted faults are patches under `tests/faults/` that `signoff run`
applies to a copy, and each must fail its check. In `signoff/artle.toml`, four circuit faults
each fail a row: swapped coarse DAC outputs (fc_min_50p), a degeneration cut to D = 1.4
(function_rectified), a fine string fed by one current unit instead of two, rebuilt by
`make dacs`, which moves the model's own fine range (model_fine_range), and the coarse string
hung from vdd to vss again, rebuilt by `make dacs` (spread_vdd). In `signoff/artle2.toml`, two faults each fail a Q row: core 1 fed back from vout, which makes the coupled loop (q_50hz), and csel reaching bank 1 only (q_1hz). In `signoff/artle_ota.toml`, a layout fault (a finger of the input
pair wired to the other side, rebuilt by `make gds`) fails LVS. The specification's
planted logic fault does not apply to ARTLE, because ARTLE has no logic.
