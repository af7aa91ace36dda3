# ARTLE tunable low-pass filter

ARTLE is a first-order Gm-C low-pass filter on SKY130 (sky130A) whose cutoff you set by pins
from about 0.1 Hz to about 19 kHz. It runs on one 1.7 to 1.9 V supply at about 2.6 uW and
keeps its core bias fixed at every code, so offset, noise and swing at a 1 Hz cutoff are
those of a normally biased OTA. A degenerated OTA in unity feedback charges a 5 or 50 pF MIM
bank. A 6-bit coarse code steers a share of each PMOS output mirror away from the load, and
a 5-bit fine code pushes the cascodes of the NMOS mirrors into triode, which lowers their
incremental copy factor. The cutoff is

    fc = a · s · Gm / (2π · C)

where Gm is the core transconductance, s the kept share, a the copy factor and C the bank
plus the 2 pF sampling load of the next stage's ADC.

## Applications

ARTLE is built as the DC extractor of a lock-in readout in an electrochemical gas-sensor
chip. After the demodulator, the signal is a full-wave rectified carrier whose mean holds the
result. ARTLE removes the ripple and hands the mean to an ADC, with a cutoff chosen for the
carrier and the settling time that the measurement allows. It suits any slow sensor channel
that needs a programmable bandwidth from below 1 Hz to the audio range.

## Features

- Cutoff from 0.11 Hz to 18.7 kHz at tt, and at most 0.16 Hz and at least 13.8 kHz at every
  locked corner, by a 6-bit coarse code, a 5-bit fine code and a 5 or 50 pF bank
- Adjacent cutoffs at most 2.8 % apart from 1 Hz to 10 kHz at every corner
- A code's cutoff within 1 % over 1.7 to 1.9 V and within 8 % over 0 to 70 C at every corner
- Fixed core bias of 50 nA from one reference pin, 2.4 to 2.9 uW
- 34 to 37 uVrms of noise from 10 mHz to 10 kHz at the 50 Hz setting, as integrated output
  noise over the passband gain
- 0.69 to 0.72 Vpp input for 1 % THD at the 50 Hz setting, and 77 to 78 dB of dynamic range
  against that noise figure
- 2.5 mV offset sigma untrimmed at tt
- No logic and no clock: codes are static pins
- A Verilog-A model fitted at each corner and a tuning routine that picks the codes for a
  target cutoff

Each figure of this list comes from the tables under Electrical characteristics, which name
their runs.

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

The coarse DAC's string hangs from vdd under a PMOS replica of the mirror and steering devices
above the steering gates, and `artle_string_bias` feeds it from a PTAT loop and a flat lvt
branch, each a transistor voltage over a resistor of the string's own type. A code therefore
keeps its cutoff over the supply and temperature range (Cutoff over supply and temperature).
The string bias is a self-biased loop with its own start-up.

## Pins

| Pin | Kind | Range | Use |
|---|---|---|---|
| vdd | supply | 1.7 to 1.9 V | supply |
| vss | supply | 0 V | ground and substrate |
| vin | analog input | 0.2 to 0.6 V | filter input, from a source of up to 10 kohm |
| vout | analog output | 0.2 to 0.6 V | follows vin below the cutoff, drives a 2 pF sampling load |
| ibias | bias input | 50 nA | drawn from the pin to vss by your reference, pin at about vdd − 1.1 V (vsg_ref of `runs/model/artle_tt.lib`) |
| coarse0 to coarse5 | static digital input | 0 or vdd | coarse code 0 to 63, a larger code gives a higher cutoff |
| fine0 to fine4 | static digital input | 0 or vdd | fine code 0 to 31, code 31 gives the highest cutoff of a coarse code |
| csel | static digital input | 0 or vdd | 1 selects 50 pF, 0 selects 5 pF |

The subcircuit is `artle` in `spice/artle.spice`, with its pins in the order vdd vss vin
vout ibias coarse0 to coarse5 fine0 to fine4 csel. Each code pin is read against vdd/2 by
the bit inverters that the DACs and the bank hold.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | 0 to 70 C |
| Input level | 0.2 to 0.6 V, centred at 0.4 V |
| Source resistance | 10 kohm or less |
| Load on vout | 2 pF (it counts in every cutoff) |
| Reference current | 50 nA into the reference's sink |

The figures below are taken at four locked corners, which hold process, supply, temperature
and passives together:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.7 V | 0 C | high |
| ss_hot | slow | 1.7 V | 70 C | high |
| ff_hot | fast | 1.9 V | 70 C | low |

## Electrical characteristics

Min and max are the lowest and highest of the four corners, and typ is tt. A signed figure
keeps its sign, so min and max of a gain error are its two extremes. The source column says
whether a figure comes from the transistors (the whole filter, with the OTA core as Magic
extracts it from its layout and the other blocks from their schematics) or from the model,
and the line under each table names the make target and the records that made it. The
specification column gives the
specification's limit, where it has one. The three settings are the committed codes of
`benches/settings.spice`:

| Setting | csel | Coarse | Fine | Cutoff at tt, transistors, extracted core |
|---|---|---|---|---|
| 1 Hz | 1 (50 pF) | 7 | 29 | 1.002 Hz |
| 50 Hz | 1 (50 pF) | 30 | 26 | 49.9 Hz |
| 1 kHz | 0 (5 pF) | 36 | 27 | 972 Hz |

The cutoffs are those of the gain bench at tt (`make figures-record`,
`runs/figures/responses_tt.csv`).

The settings hold their codes at every corner, so their cutoffs move with the process (the
1 Hz setting gives 1.00 to 1.15 Hz and the 1 kHz setting 874 to 1022 Hz over the four corners,
gain bench of `make` and `make corners`). The four tables are written by `tools/datasheet.py`
(`make datasheet`) from the records named in their source columns, and a test fails when
they differ from those records.

### Rows of the specification

<!-- table characteristics: generated by tools/datasheet.py from the records it names; run make datasheet -->
| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Specification | Source |
|---|---|---|---|---|---|---|---|
| Lowest cutoff | 50 pF, coarse 0, fine 0 | 0.0836 | 0.106 | 0.154 | Hz | at most 1 Hz | transistors, extracted core |
| Highest cutoff | 5 pF, coarse 63, fine 31 | 13.8 | 18.7 | 26.8 | kHz | at least 10 kHz | transistors, extracted core |
| Passband gain error | 1 Hz setting, at fc/100 | −0.0273 | −0.0164 | −0.0113 | dB | within ±0.5 dB | transistors, extracted core |
| Passband gain error | 50 Hz setting, at fc/100 | −0.00752 | −0.00657 | −0.00598 | dB | within ±0.5 dB | transistors, extracted core |
| Passband gain error | 1 kHz setting, at fc/100 | −0.00753 | −0.00637 | −0.00556 | dB | within ±0.5 dB | transistors, extracted core |
| Output offset, sigma | 1 Hz setting, 30 mismatch samples | 2.28 | 2.48 | 2.72 | mV | at most 3 mV at tt | transistors, extracted core |
| Output offset, sigma | 1 kHz setting, 30 mismatch samples | 2.26 | 2.52 | 2.79 | mV | at most 3 mV at tt | transistors, extracted core |
| Input for 1 % THD | 50 Hz setting, fin = fc/5, about 0.4 V | 0.688 | 0.718 | 0.722 | Vpp | at least 0.4 Vpp | transistors, extracted core |
| Input-referred noise | integrated output noise over the passband gain, 10 mHz to 10 kHz, 50 Hz setting | 33.7 | 33.7 | 36.1 | uVrms | at most 200 uVrms | transistors, extracted core |
| Dynamic range | 1 % THD rms divided by the integrated output noise over the passband gain, 50 Hz setting | 76.6 | 77.5 | 77.5 | dB | at least 70 dB (stretch) | transistors, extracted core |
| Supply power | worst code | 2.37 | 2.60 | 2.89 | uW | at most 10 uW at tt | transistors, extracted core |
| Ripple attenuation | 1 Hz setting, 100 mVpp at 10 Hz on 0.45 V | 19.0 | 20.2 | 20.2 | dB | at least 17 dB at tt | transistors, extracted core |
| DC error after power-up | 1 Hz setting, vout − vin means | −0.885 | −0.113 | −0.0984 | mV | within ±5 mV | transistors, extracted core |
| DC error, rectified input | 1 Hz setting, 0.2 V + 0.4 V · abs(sin) at 5 Hz | 0.234 | 1.40 | 1.40 | mV | within ±5 mV | transistors, extracted core |
| Loop phase margin | highest cutoff, 5 pF | 66.0 | 72.6 | 76.9 | deg | at least 60 deg | transistors, extracted core |

The figures of this table come from `make` at tt and `make corners` at the other corners (runs/typical/results_tt.csv, runs/corners/results_CORNER.csv).
<!-- end of table characteristics -->

### Supply rejection, DC error and settling

Supply rejection is 20 log10 of vdd over vout, from `.ac` with the source on the supply and
the input held, read at 1 mHz for DC. The DC error is the worst vout − vin over vin from 0.2 to 0.6 V in 0.1 V steps. Settling is
timed from the edge of a 0.1 V input step until vout stays within 1 % or 0.1 % of the step
of its final value.

<!-- table system: generated by tools/datasheet.py from the records it names; run make datasheet -->
| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Specification | Source |
|---|---|---|---|---|---|---|---|
| Supply rejection | 1 Hz setting, at DC | 53.1 | 59.5 | 67.9 | dB |  | transistors, extracted core |
| Supply rejection | 1 Hz setting, at 50 Hz | 46.4 | 47.1 | 48.5 | dB |  | transistors, extracted core |
| Supply rejection | 1 Hz setting, at 1 kHz | 44.5 | 45.1 | 45.6 | dB |  | transistors, extracted core |
| Supply rejection | 50 Hz setting, at DC | 87.0 | 92.6 | 99.2 | dB |  | transistors, extracted core |
| Supply rejection | 50 Hz setting, at 50 Hz | 50.6 | 51.1 | 51.7 | dB |  | transistors, extracted core |
| Supply rejection | 50 Hz setting, at 1 kHz | 48.0 | 49.1 | 50.4 | dB |  | transistors, extracted core |
| Supply rejection | 1 kHz setting, at DC | 95.0 | 99.6 | 107 | dB |  | transistors, extracted core |
| Supply rejection | 1 kHz setting, at 50 Hz | 56.1 | 56.3 | 56.3 | dB |  | transistors, extracted core |
| Supply rejection | 1 kHz setting, at 1 kHz | 33.5 | 33.9 | 34.4 | dB |  | transistors, extracted core |
| DC error, vout − vin | lowest code (0, 0, 50 pF), vin 0.2 to 0.6 V, worst | −6.18 | 5.95 | 5.95 | mV |  | transistors, extracted core |
| DC error, vout − vin | 1 Hz setting, vin 0.2 to 0.6 V, worst | −1.07 | 0.766 | 0.766 | mV |  | transistors, extracted core |
| Settling to 1 % | 1 Hz setting, 0.35 to 0.45 V step | 643 | 736 | 737 | ms |  | transistors, extracted core |
| Settling to 0.1 % | 1 Hz setting, 0.35 to 0.45 V step | 963 | 1103 | 1105 | ms |  | transistors, extracted core |
| Settling to 1 % | 50 Hz setting, 0.35 to 0.45 V step | 14.3 | 14.8 | 16.7 | ms |  | transistors, extracted core |
| Settling to 0.1 % | 50 Hz setting, 0.35 to 0.45 V step | 21.5 | 22.1 | 25.0 | ms |  | transistors, extracted core |
| Settling to 1 % | 1 kHz setting, 0.35 to 0.45 V step | 0.723 | 0.762 | 0.848 | ms |  | transistors, extracted core |
| Settling to 0.1 % | 1 kHz setting, 0.35 to 0.45 V step | 1.07 | 1.13 | 1.26 | ms |  | transistors, extracted core |

The figures of this table come from `make system` (runs/system/system.csv).
<!-- end of table system -->

### Cutoff over supply and temperature

A code holds the cutoff you choose at 1.8 V and 27 C over the whole operating range. The
coarse DAC's string hangs from vdd, so the steering gates keep their place below the supply,
and its currents are transistor voltages over resistors of its own type, so the tap pitch
does not follow the resistor's sheet value or temperature coefficient. The pitch moves by 0.58
of a PTAT step about Vgc = 64 mV, the temperature law that the OTA's kept share asks for. The
table gives the change of each setting's cutoff at one end of the range against its value at
1.8 V and 27 C, at the process and passives of each corner. The two worst rows are the
project's spread_vdd and spread_temp rows of the sign-off, at most 10 % and 20 %.

<!-- table spread: generated by tools/datasheet.py from the records it names; run make datasheet -->
| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Specification | Source |
|---|---|---|---|---|---|---|---|
| Cutoff change with supply | 1 Hz setting, 1.7 V against 1.8 V, 27 C | −0.884 | −0.884 | −0.833 | % |  | transistors, extracted core |
| Cutoff change with supply | 1 Hz setting, 1.9 V against 1.8 V, 27 C | 0.888 | 0.888 | 0.963 | % |  | transistors, extracted core |
| Cutoff change with temperature | 1 Hz setting, 0 C against 27 C, 1.8 V | 4.91 | 6.02 | 7.79 | % |  | transistors, extracted core |
| Cutoff change with temperature | 1 Hz setting, 70 C against 27 C, 1.8 V | −0.118 | 2.08 | 4.48 | % |  | transistors, extracted core |
| Cutoff change with supply | 50 Hz setting, 1.7 V against 1.8 V, 27 C | −0.838 | −0.838 | −0.778 | % |  | transistors, extracted core |
| Cutoff change with supply | 50 Hz setting, 1.9 V against 1.8 V, 27 C | 0.746 | 0.767 | 0.797 | % |  | transistors, extracted core |
| Cutoff change with temperature | 50 Hz setting, 0 C against 27 C, 1.8 V | 7.26 | 7.29 | 7.84 | % |  | transistors, extracted core |
| Cutoff change with temperature | 50 Hz setting, 70 C against 27 C, 1.8 V | −5.71 | −5.65 | −5.21 | % |  | transistors, extracted core |
| Cutoff change with supply | 1 kHz setting, 1.7 V against 1.8 V, 27 C | −0.890 | −0.890 | −0.820 | % |  | transistors, extracted core |
| Cutoff change with supply | 1 kHz setting, 1.9 V against 1.8 V, 27 C | 0.772 | 0.845 | 0.845 | % |  | transistors, extracted core |
| Cutoff change with temperature | 1 kHz setting, 0 C against 27 C, 1.8 V | 2.57 | 3.17 | 3.63 | % |  | transistors, extracted core |
| Cutoff change with temperature | 1 kHz setting, 70 C against 27 C, 1.8 V | −3.77 | −3.77 | −3.66 | % |  | transistors, extracted core |
| Worst cutoff change with supply | three settings, 1.7 and 1.9 V against 1.8 V, 27 C | 0.890 | 0.890 | 0.963 | % | at most 10 % | transistors, extracted core |
| Worst cutoff change with temperature | three settings, 0 and 70 C against 27 C, 1.8 V | 7.29 | 7.29 | 7.84 | % | at most 20 % | transistors, extracted core |

The figures of this table come from `make spread` (runs/spread/spread.csv).
<!-- end of table spread -->

### Model and tuning

The model's cards are fitted, and its cutoff is compared with the transistors, with the
benches' reference on ibias: an NMOS mirror (W 2 um, L 8 um) fed by an ideal 50 nA source.
The mirror's output current rises with the pin's voltage, so it draws slightly more than
50 nA at the fast, hot corner. With exactly 50 nA drawn from ibias, the model agrees less
closely than the first row gives.

<!-- table model: generated by tools/datasheet.py from the records it names; run make datasheet -->
| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Specification | Source |
|---|---|---|---|---|---|---|---|
| Model cutoff against the transistors | 35 code triples, both loads, worst, the benches' mirror reference | 1.73 | 1.97 | 3.31 | % | at most 5 % | model and transistors |
| Largest step between adjacent cutoffs | tuning routine, 1 Hz to 10 kHz | 1.95 | 2.62 | 2.71 | % | at most 5 % | model |
| Cutoff error at the routine's codes | ten targets, 1 Hz to 10 kHz, worst | 1.06 | 1.22 | 1.95 | % | at most 5 % | transistors, extracted core |
| Fine range at coarse 21 | fine 31 over fine 0, smaller of the two loads | 1.94 | 2.72 | 3.83 |  | at least 1.6 | model |

The figures of this table come from `make model-record` (runs/model/bench_CORNER.txt).
<!-- end of table model -->

### Long records through the model

These records are too long for the transistors in CI, so the model runs them at each
corner's card. THD comes from 64 periods at fc/5 after 4 periods to settle, at the
amplitudes of the thd bench's reference run. The lock-in case is a carrier of 0.2 V plus
0.4 V · abs(sin) at five times the setting, so its ripple lies at ten times the setting,
started from the operating point at 0.2 V and run for 100 time constants of that corner's
cutoff. Its DC error and ripple are taken over the last ten ripple periods, and its settling
is the time until the mean over one ripple period stays within 1 mV of its final value.

<!-- table long: generated by tools/datasheet.py from the records it names; run make datasheet -->
| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Specification | Source |
|---|---|---|---|---|---|---|---|
| Input for 1 % THD | 1 Hz setting, fin = fc/5, 64 periods | 0.645 | 0.703 | 0.711 | Vpp |  | model |
| Input for 1 % THD | 50 Hz setting, fin = fc/5, 64 periods | 0.644 | 0.701 | 0.709 | Vpp |  | model |
| Input for 1 % THD | 1 kHz setting, fin = fc/5, 64 periods | 0.643 | 0.698 | 0.705 | Vpp |  | model |
| Lock-in DC error | 1 Hz setting, rectified carrier at 5 × 1 Hz | 0.860 | 1.47 | 1.66 | mV |  | model |
| Lock-in DC error | 50 Hz setting, rectified carrier at 5 × 50 Hz | 0.997 | 1.52 | 1.73 | mV |  | model |
| Lock-in DC error | 1 kHz setting, rectified carrier at 5 × 1 kHz | 1.27 | 1.86 | 2.11 | mV |  | model |
| Lock-in ripple attenuation | 1 Hz setting, ripple at 10 × 1 Hz | 19.3 | 20.5 | 20.6 | dB |  | model |
| Lock-in ripple attenuation | 50 Hz setting, ripple at 10 × 50 Hz | 20.3 | 20.5 | 21.5 | dB |  | model |
| Lock-in ripple attenuation | 1 kHz setting, ripple at 10 × 1 kHz | 22.7 | 22.8 | 23.2 | dB |  | model |
| Lock-in settling to 1 mV | 1 Hz setting, from 0.2 V | 897 | 1022 | 1031 | ms |  | model |
| Lock-in settling to 1 mV | 50 Hz setting, from 0.2 V | 20.0 | 20.5 | 22.5 | ms |  | model |
| Lock-in settling to 1 mV | 1 kHz setting, from 0.2 V | 1.05 | 1.08 | 1.16 | ms |  | model |

The figures of this table come from `make spectra` (runs/spectra/thd.csv and rectified.csv).
<!-- end of table long -->

## Typical curves

![Code map](codemap.png)

Cutoff against the coarse code at fine 0 and 31 for both loads, from the model's full code
map at tt, with the lowest and highest of the four corners shaded (`tools/figures.py plot`,
from `runs/model/codemap_CORNER.csv` of `make model-record`).

![Responses](responses.png)

Response at the three settings, tt, transistors (`tools/figures.py plot`, from
`runs/figures/responses_tt.csv` of `make figures-record`). At the 1 kHz setting the
response flattens at about −45 dB above 50 kHz, where the signal reaches vout around the
OTA through its capacitances.

![THD against input amplitude](thd.png)

THD against input amplitude at fc/5, model at the three settings and transistors at the
50 Hz setting, tt (`tools/figures.py plot`, from `runs/spectra/thd.csv` of `make spectra`
and `runs/thd/reference_tt.txt` of `make thd-reference`).

![Output noise](noise.png)

Output noise density at the 50 Hz setting, tt, transistors (`tools/figures.py plot`, from
`runs/figures/noise_50hz_tt.csv` of `make figures-record`).

![Offset](offset.png)

Output offset of the 30 mismatch samples at the 1 Hz and 1 kHz settings, tt, transistors
(`tools/figures.py plot`, from `runs/figures/offset_tt.csv` of `make figures-record`).

![1 Hz setting against temperature](spread_1hz.png)

Cutoff of the 1 Hz setting from 0 to 70 C at 1.7, 1.8 and 1.9 V, tt, transistors
(`tools/figures.py plot`, from `runs/spread/spread.csv` of `make spread`).

## Setting the cutoff

The tuning routine `artle/tune.py` picks the code triple for a target cutoff from the model
at one corner:

1. the load, 50 pF below 500 Hz and 5 pF from 500 Hz up;
2. among the coarse codes whose fine range (fine 0 to 31) holds the target, the one whose
   middle in log frequency lies nearest the target;
3. the fine code nearest the target in log frequency.

For 37 Hz at tt, run

    make tune TARGET=37 CORNER=tt

which prints `select 1 (50 pF), coarse 30, fine 16, model cutoff 36.639 Hz (−0.97 %)`. Set
csel to 1, coarse0 to coarse5 to 30 (binary 011110, coarse0 first: 0 1 1 1 1 0) and fine0
to fine4 to 16 (0 0 0 0 1). A target outside the corner's range is refused with the range.
On the transistors, the routine's codes land within 1.95 % of the target at every corner for
ten targets from 1 Hz to 10 kHz (the cutoff error row above).

The cutoff of one code moves with process: at codes 0 with 50 pF it lies between 0.084 and
0.154 Hz over the corners, and the 1 Hz setting between 1.00 and 1.15 Hz. Over the supply and
temperature range at one process it moves by at most 1 % and 8 % (Cutoff over supply and
temperature), and mismatch in the string bias moves a code by about 2 coarse codes sigma at
the 1 Hz setting (What was not verified). The model tells you where a code lands at a
corner, not on your chip. To hold a cutoff on
silicon, measure it (from the step response, whose 1 % settling takes 4.6 time constants)
and move the fine code. One fine code moves the
cutoff by about 3 %, one coarse code by about 20 %.

## What you must not do

- Never change a code or csel while the output is in use. A new code moves the DAC
  voltages and the kept current at once, and the bank switch moves charge onto vout, so the
  output makes a transient and then settles with the new time constant. Discard the output
  for at least 7 time constants of the slower of the two settings (1.1 s at the 1 Hz setting).
  This transient has not been simulated.
- Keep vin and vout between 0.2 and 0.6 V. Below about 0.12 V the sink's output devices
  leave saturation, the output is held up, and THD rises steeply (the sink knee of the model
  cards in `runs/model/`, fitted from the OTA alone). At the 50 Hz setting the 1 % THD point
  of 0.72 Vpp is where vin reaches down to 0.04 V.
- Keep the load on vout at 2 pF, or tune with your load in the deck. Every cutoff counts
  it, so 1 pF more lowers a 5 pF cutoff by about 12 % and a 50 pF cutoff by about 2 % (from
  the loads of `runs/model/artle_tt.lib`, 7.3 and 52.3 pF with the 2 pF load).
- Keep the source below 10 kohm, and draw exactly 50 nA from ibias. The core current, and
  with it every cutoff, scales with the reference.
- Do not expect a code to hold its cutoff from one chip to the next. Supply and temperature
  move the three settings by at most 1.0 % and 7.8 % (Cutoff over supply and temperature),
  but process moves them by tens of percent, and mismatch in the string bias moves the 1 Hz
  setting's Vgc by about 2 coarse codes sigma (What was not verified).
- Do not leave a code pin floating. It is read against vdd/2 and has no pull.

## Using the model

`model/artle.va` is a Verilog-A model of the whole filter with the pins of `artle`.
OpenVAF compiles it (`make model` writes `build/model/artle.osdi`). Load it and a corner's
card, and place it as an N instance:

    .control
    pre_osdi build/model/artle.osdi
    .endc
    .include runs/model/artle_tt.lib
    Nfilter vdd vss vin vout ibias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 sel artle_tt

The 2 pF ADC load and your source impedance stay in your deck. Each card holds the
coefficients of one corner (`runs/model/artle_tt.lib`, `artle_ss_cold.lib`,
`artle_ss_hot.lib`, `artle_ff_hot.lib`), fitted at that corner's temperature, so keep the
simulator at the card's temperature. The model carries the code map, the mirror poles, the
pair's large-signal curve, the common-mode slope of its transconductance and the sink's
headroom at low output, the DC gain, offset, supply current and input-referred white and
flicker noise. Its cutoff is within 3.4 % of the transistors over 35 code triples at every
corner (`make model-record`), with the benches' mirror reference on ibias, which draws
slightly more than 50 nA at the fast, hot corner (Model and tuning); with exactly 50 nA the
model agrees less closely. Its THD at the 50 Hz setting is within a factor of 1.35 of the
transistors' from 0.2 to 1.6 Vpp at tt, its 1 % point 0.701 Vpp against 0.720 Vpp
(`make spectra`, `runs/spectra/summary.txt`; the transistors' run was made on the string that
ran from vdd to vss, whose 50 Hz setting was one coarse code lower). It makes no junction leakage beyond one fitted current, no
mismatch, and no DAC or switch transients, and its noise is fitted at the 50 Hz setting.

If you simulate the transistor netlists in your own deck instead of the model, you no longer
need `.option noopiter`. With the coarse string held from vdd, the reach and power benches
run without the option print no overflow at the four locked corners (`make first-newton`,
`runs/first_newton/summary.txt`), where the string that ran from vdd to vss made the power
bench print "Error: ... out of range for ^" at tt. The benches keep the option. If your own
deck prints that error on its first Newton step, set the option: it sends every `.op`
straight to gmin stepping, but it does not cover the first point of a `dc` sweep, so step a
code with `alter` and one `.op` a code instead.

## Layout

![OTA core layout](artle_ota_layout.png)

The OTA core is drawn by `layout/artle_ota.py` (`make layout-picture`). It holds the input
pair in common centroid, interdigitated split mirrors and steering pairs, the degeneration
resistor, two bypass capacitors, tap rings and routing, in 215.5 by 213.4 um. Its area
(artle_ota.area_um2 of `signoff run signoff/artle_ota.toml`, `runs/layout/artle_ota.txt`) is
45,973 um². It passes DRC in Magic and KLayout and LVS in netgen, and every transistor figure
above simulates it as Magic extracts it.

## What was not verified

- The bias block, the two DACs and the capacitor bank are not drawn. Their figures come from
  schematics with junction areas and estimated wire loads.
- `.noise` leaves the body of the coarse string's res_xhigh_po silent, because the kit draws
  it as a voltage-dependent behavioural resistor. On the string that ran from vdd to vss, the
  same string as plain resistors moved the noise row by 0.0004 uVrms at tt (`make
  noise-replica`, `runs/noise_replica/summary.txt`). That run has not been repeated on the
  string held from vdd, whose resistors are 7.7 times larger in all and carry 50 nA.
- Mismatch in the string bias and the string moves a code's Vgc from chip to chip by
  5.8 mV sigma at the 1 Hz setting, about 2 coarse codes, and by 3.7 and 3.2 mV at the 50 Hz
  and 1 kHz settings (30 samples of the DAC and its bias at tt, `make string-mismatch`,
  `runs/spread/string_mismatch_tt.txt`). The filter's cutoff under mismatch was not run.
  Calibrate the code on your chip (Setting the cutoff).
- Offset is taken from 30 mismatch samples. Offset and power are judged at tt alone, as the
  specification states them, and their corner figures are given for information.
- Two branch margins miss at the crossings of the specification's ranges: the sink output
  cascode drops into triode at the highest code with vout at 0.2 V, and the sink diode sits
  up to 1.15 mV below 3 UT at the ff crossings at 70 C (README, Crossings).
- The stretch row of 1.5 mV offset sigma is missed (2.52 mV).
- A code change, a power-down and the bank switch in operation have not been simulated as
  transients.
- The cutoff over supply and temperature is taken one end at a time for the three settings,
  at the process and passives of each corner. Only the 1 Hz setting is run at both supply
  ends over 0 to 70 C together (the figure above).
- The model is compared with the transistors on cutoff at every corner and on THD once, at
  tt and the 50 Hz setting. Its rectified-carrier figures have no transistor run beside
  them except the rectified bench at the 1 Hz setting.
