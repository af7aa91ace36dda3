Design review
=============

The ARTLE plan was reviewed before design work began, and the first cut, the schematic that
meets every binding row at the locked corners, was reviewed again. Findings R1 to R11 come
from the first review, each with a failing case worked by hand from the kit's model files,
R12 to R14 from the second, R17 from the review of the drawn core's plan, R15, R16
and R18 from the review of the model's plan, and R20 to R23 from the review of the plan to
hold each code's cutoff over the supply and temperature range; R26, R27, R30 and R34 come
from the review of the second-order version, whose rows ``signoff run signoff/artle2.toml``
makes at the same corners. The table
gives the fix that the netlists carry, or the reason for none, and the test or run that
covers it. A run named here is recorded under ``runs/`` or is a row of ``signoff run
signoff/artle.toml``, which CI makes at the four locked corners (tt, ss_cold, ss_hot,
ff_hot). Where a part of a test has not run yet, the last column says so.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 7 28 28 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and what has not run yet
   * - R1
     - high
     - With vt1 a fixed tap of a string from vdd, the knee of the copy curve moves with
       supply, process and temperature. A span sized for tt puts the mirror's bottom device
       in triode at ss_cold. A span sized for every corner gives 17 % steps at tt.
     - vt1 comes from a replica of the NMOS mirror stack in the bias block at the core
       current, and the fine string hangs below vt1 on a current copied from ibias, so each
       step is a current times a resistance. Code 31 connects vt2 to vt1.
     - Fine range at coarse 21 at tt: 2.62 times (50 pF) and 2.67 times (5 pF), largest
       step 3.5 % (``runs/codemap/summary.txt``). The same range at ss_cold and ff_hot is
       in ``runs/codemap/fine_range_ss_cold.txt`` and ``fine_range_ff_hot.txt``. The gain
       and function benches run at ss_cold with the typical settings in CI. ``make
       crossings`` (``runs/crossings/summary.txt``) maps the range at the four crossings:
       1.89 times at ff, 1.7 V, 70 C with fast passives, the least, and 3.57 times at
       ss_cold, the most, with no step above 4.8 % and none out of order. Its headroom bench
       prints the NMOS input bottoms at least 115 mV above 4 UT at every crossing and the
       bias replica at least 120 mV.
   * - R2
     - high
     - At deep steering the two keep halves drain into different voltages (vout and the
       sink diode), so the output settles about 19 mV below the input at the 1 Hz setting.
     - A PMOS cascode on vcasp under each keep half, and a cascoded sink mirror (a stacked
       diode on top of the long mirror).
     - DC sweep of vin from 0.2 to 0.6 V at the 1 Hz setting and at code 0, at tt, ss_cold
       and ff_hot (``runs/r2/summary.txt``). At the 1 Hz setting vout − vin stays within
       −0.97 to +0.77 mV. At code 0 it reaches +5.0 mV at tt and −4.4 mV at ff_hot at the
       ends of the range, where the kept current and the loop gain are lowest. Code 0 is
       below every setting that the rows use. The function bench runs at every corner in CI.
   * - R3
     - medium
     - A small sink mirror cannot carry the 25 pA of the 1 Hz setting at ff_hot, because
       its leakage at Vgs = 0 is of the same order, and its area alone gives about 4 mV of
       offset sigma.
     - The sink mirror is four 3.2/16 um devices in series (W/L 0.05, 205 um²) under a
       stacked-diode cascode. Benches at the 1 Hz setting set gmin and abstol to 1e-15.
     - The function bench prints the sink diode's Vds at every corner: 94 mV at ff_hot
       (3.2 UT at 70 C), 77 mV at ss_cold. The offset bench runs both settings with 30
       samples. The headroom bench of ``make crossings`` keeps the sink diode and output
       above 3 UT at the two ss crossings, by 2.9 mV at least, and finds them 0.49 and
       1.15 mV below at the two ff crossings at 70 C, least over its five codes;
       ``signoff/pending`` lists that. It also finds the sink output cascode below 4 UT at the
       highest code with vout at 0.2 V, by up to 68 mV; the design notes give why it stays,
       and ``signoff/pending`` lists it.
   * - R4
     - medium
     - With the output cascode in triode the cutoff follows the incremental copy factor,
       about the square of the DC ratio. A model fitted from DC ratios is 44 % off at low
       fine codes.
     - The model takes the incremental copy factor from ``.ac`` runs of the OTA alone at
       every fine code's vt2, each read as a transconductance at 10 mHz, never from DC
       current ratios.
     - The model bench at the four locked corners (``runs/model/bench_CORNER.txt``): its
       triples hold fine codes 0, 16 and 31 at 50 pF and 0, 8, 16, 24 and 31 at 5 pF, and the model is within
       3.4 % of the transistors over them. The mirrors' DC current ratio enters the model
       only as the square root of the fitted copy factor, to scale the PMOS mirror pole.
   * - R5
     - medium
     - The plan's offset budget used less mismatch than the kit has, so the 1.5 mV stretch
       row cannot hold with 140 um² devices.
     - The offset bench with the kit's mismatch models replaces the hand budget. The
       binding 3 mV rows hold. The stretch rows are printed as missed and gate nothing.
     - Offset bench, 30 samples at tt: 2.16 mV at the 1 Hz setting and 2.13 mV at the
       1 kHz setting (``runs/typical/results_tt.csv``). Not run yet: the breakdown by
       contributor.
   * - R6
     - medium
     - Offset-sized PMOS mirrors put a pole near the loop's crossover at the highest
       cutoff, so a 75 degree margin cannot hold.
     - The target is 65 degrees before extraction. The mirrors run at gm/ID 10, which
       moves their poles out (see the design notes).
     - Stability bench at every corner: 69.5 degrees at tt and 64.6 degrees at ff_hot, the
       lowest (``runs/typical`` and ``runs/corners``). ff_hot is 0.4 degrees under the
       65 degree target and 4.6 above the specification's 60. Not run yet: the extracted
       core.
   * - R7
     - medium
     - A long input pair leaves the tail 50 to 150 mV at vin = 0.6 V and 1.7 V, so the tail
       sags at the positive peak of the THD test.
     - The input devices are 140/1 um, short and wide.
     - The DC sweep records the tail's Vsd at vin = 0.6 V: 0.21 V at ss_cold, 1.7 V, which
       is 8.9 UT (``runs/r2/summary.txt``). The thd bench runs at ss_cold in CI.
   * - R8
     - low
     - An undegenerated pair reaches 1 % THD near 0.6 Vpp, which leaves the 0.4 Vpp row
       half the margin claimed.
     - The pair is degenerated, but by D = 2.8 and not the 1.3 to 1.5 of the plan. R11
       gives the reason. The core runs at 150 nA a side.
     - The thd bench sweeps 0.2 to 1.6 Vpp and prints the 1 % point and the dynamic range
       at every corner in CI: 0.72 Vpp and 78.0 dB at tt. The reach bench gives 16.2 kHz
       at ss_hot against the 15 kHz target.
   * - R9
     - low
     - The coarse and fine step targets contradicted each other.
     - The fine range covers one coarse step with margin, and each step is kept small.
     - Code map at tt (``runs/codemap/summary.txt``): largest coarse step 20.2 % (budget
       40 %), largest fine step 3.5 % (budget 5 %), fine range 2.6 times at coarse 21
       (budget 1.6 times). The fine range at ss_cold is in
       ``runs/codemap/fine_range_ss_cold.txt``.
   * - R10
     - low
     - The plan's CPU estimate for a whole CI run did not add up.
     - The function bench runs 4 s, and each bench is timed.
     - ``make`` writes each bench's time to ``build/results/tt/bench_times_tt.csv``, and the
       README quotes one whole run. The last CI run's time is in ``runs/timing/ci_run.txt``.
   * - R11
     - high
     - A lock-in demodulator delivers a full-wave rectified sine. At D = 1.4 the pair
       saturates on the ripple's peaks above the cutoff and turns the ripple's asymmetry
       into a DC shift, estimated by hand at about 17 mV for a rectified sine over 0.2 to
       0.6 V at the 1 Hz setting, against the 5 mV of the function row. The function
       bench's symmetric sine hides it, because its error cancels.
     - D = 2.8, which keeps the pair linear over the whole ripple. The offset rows still
       hold with the larger D (R5).
     - The rectified bench (project row function_rectified, held to ±5 mV) at every
       corner: 1.24 mV at tt, 1.04 mV at ss_cold, 0.39 mV at ss_hot, 0.78 mV at ff_hot
       (``make`` and ``make corners``). A copy with the degeneration cut to 242 kohm
       (D about 1.4) reads 10.9 mV on the rectified bench at tt, while the function
       bench's symmetric sine reads −0.05 mV there, so the case holds for the plan's D.
       That copy is the planted fault ``tests/faults/short_degeneration.patch``, which the
       rectified row must catch in every ``signoff run``.
   * - R12
     - low
     - The 1 % THD point was interpolated across the 0.6 to 0.8 Vpp step of the amplitude
       grid, linearly in amplitude, and read about 0.01 Vpp high against a run with finer
       steps near the point.
     - The thd bench steps 0.05 Vpp from 0.6 to 0.9 Vpp, lists the amplitudes it ran in a
       file that the post-processing reads, and interpolates log THD in log amplitude, which
       is exact for a power law. ``signoff sim --at reference=1`` runs 0.01 Vpp steps with
       three periods to settle and five to analyse.
     - ``make thd-reference`` (``runs/thd/reference_tt.txt``): 0.7197 Vpp at tt. The bench's
       grid gives 0.7207 Vpp at tt (``make``), 0.14 % above the reference; the old grid gave
       0.7344 Vpp, 2.0 % above.
       Known-answer tests in ``tests/test_measure.py``: power laws of order 2 and 3 on an
       uneven, falling or shuffled grid are found to 1e-12, the first rising crossing is
       taken, and the bench's grid picked out of the reference run's THD values lies within
       1 % of the reference's point. The post-processing refuses a record whose length is not
       the listed periods, and a list that does not match the records.
   * - R13
     - low
     - In ngspice, res_high_po makes its full thermal noise, but the body of res_xhigh_po is
       a voltage-dependent expression and is silent, so the coarse string's noise is missing
       from ``.noise``.
     - None to the netlists: the missing share is shown to be small. ``tools/make_dacs.py
       --ideal-coarse`` writes a copy of the coarse DAC with each string piece as a plain
       resistor of the same value, and the noise bench's comment says what ``.noise`` leaves
       out.
     - ``make noise-replica`` (``runs/noise_replica/summary.txt``), at tt: the noise row
       reads 32.0770 uVrms with the kit's string and 32.0774 uVrms with the replica. The
       string's share is 156 nVrms as plain resistors against 32 nVrms from the kit's contact
       heads alone, and the replica's taps lie within 0.12 uV of the kit's. Not run: the
       other corners.
   * - R14
     - low
     - The main job needed NumPy 2.0 (``np.trapezoid``) while ``requirements.txt`` allowed
       1.26. ``make`` rewrote a committed file of bench times, so a plain run dirtied the
       tree. ``WORKERS`` did not bound the cores, because the offset bench's 30 samples ran
       side by side inside one ``signoff sim``. The README did not say what ``make`` runs,
       how long it takes, where its logs go, or what you need before the two set-up
       commands.
     - ``requirements.txt`` asks for NumPy 2.0 or later. Bench times and logs go to
       ``build/results/``, and no committed file holds them. ``tools/results.py`` passes
       ``-j`` to each ``signoff sim`` from a pool of ``WORKERS`` cores, the sampled bench
       first. The README's set-up section names the prerequisites, the run, its time and
       its logs.
     - ``tests/test_results.py`` checks the core plan and the pool, which never hands out
       more than ``WORKERS`` cores. A run of ``make WORKERS=2`` on the schematic core
       (360 s on 2 cores) left the tree clean except for ``runs/typical/results_tt.csv``.
   * - R17
     - high
     - The degeneration fault shortened the pieces in the schematic only. With the OTA core
       extracted from its layout, the rows simulate the netlist of the unpatched GDS, so D
       stays at 2.8, the rectified row passes and the fault goes uncaught.
     - ``tests/faults/short_degeneration.patch`` shortens the pieces from 110 to 24.2 um in
       ``spice/artle_ota.spice`` and in ``layout/artle_ota.py`` alike, and its entry in
       ``signoff/artle.toml`` rebuilds the layout (``build = "make gds"``).
     - The faults check of ``signoff run signoff/artle.toml`` with the core extracted: the
       fault is caught by function_rectified (7.7 to 10.9 mV against ±5 mV at the four
       corners), and the swapped coarse outputs are still caught by fc_min_50p. The patched
       layout passes DRC and LVS (``signoff run signoff/artle_ota.toml --only drc,lvs`` on
       a patched copy), so the catch comes from D, not from a broken extraction.
   * - R15
     - high
     - A single-pole model scales the cutoff exactly as 1/C at a fixed code, but on the
       typical code map fc(5 pF)/fc(50 pF) at fine 31 rises from 7.42 at coarse 0 to 11.34
       at coarse 63. The mirror poles lift the 5 pF cutoff by up to 53 % where the 1 to
       10 kHz targets lie, so such a model cannot hold 5 % there.
     - The model carries the OTA's transconductance roll-off as four first-order lags on
       internal nodes with ``ddt``: a fixed NMOS mirror pole, a PMOS mirror pole that scales
       with the mirrors' current ratio, and keep-cascode and sink-mirror poles that scale
       with the kept current. ``artle/fit.py`` fits them at each corner from ``.ac`` runs of
       the OTA alone, 10 mHz to 10 MHz at 41 points.
     - The model bench of ``signoff run signoff/artle.toml`` at the four locked corners,
       whose 35 triples hold coarse 58, 60, 62 and 63 at fine 31 and coarse 63 at fine 0,
       8, 16 and 24, all at 5 pF. ``make model-record`` (``runs/model/bench_CORNER.txt``):
       at those codes the model is within 2.8 % at every corner (−2.73 % at ff_hot, coarse
       63, fine 16), and within 3.4 % over all triples. ``tests/test_model.py`` checks the
       compiled model against the closed-form cutoff of a loop with one pole.
   * - R16
     - medium
     - One MIM unit is 1.67 pF at tt, 1.87 pF at cap high and 1.47 pF at cap low, so the
       loads are 7.06 and 52.2 pF at tt, 7.67 and 58.3 pF at the ss corners and 6.47 and
       46.3 pF at ff_hot. Fixed load values are 8 to 12 % off at three corners.
     - The fit reads both loads from an ``.ac`` run of artle_cap_bank alone at each corner,
       and adds the OTA's output capacitance from an ``.ac`` run of the extracted core with
       inn tied to out, and the top level's wire load on vout.
     - model_fc at the four locked corners (``runs/model/bench_CORNER.txt``): at 50 pF the
       model is within 0.7 % at every corner. The first output run held inn at a source,
       missed the 0.21 pF of the inn gate and read 5 pF cutoffs 3 % high (design notes,
       Output admittance without the inn gate).
   * - R18
     - high
     - The model bench refits from the patched blocks, so model_fc compares a faulty model
       with equally faulty transistors. A fine-string feed at half current takes the fine
       range at ff_hot from 1.91 to about 1.4 times, still above the largest coarse step
       there (about 1.19), so a row on gaps between cutoffs does not fail either, and the
       fault would rerun the costliest bench at four corners.
     - Rows on the model's own figures against the design budget, in the short command
       bench model_budget, which makes only the block runs that set the model's cutoff,
       fits them and runs the compiled model at six triples, with no transistor sweep:
       model_fine_range (the fine range at coarse 21, the smaller of the two loads, at least
       1.6) and model_fc_min_50p and model_fc_max_5p (the model's reach). The planted fault
       ``tests/faults/half_fine_string_feed.patch`` drops one of the two current units under
       the fine string in ``tools/make_dacs.py``, and is aimed at model_fine_range.
     - ``make model-record`` (``runs/model/bench_CORNER.txt``): without the fault the fine
       range at coarse 21 is 2.72 at tt, 3.81 at ss_cold, 2.60 at ss_hot and 1.94 at
       ff_hot. With the patch applied to a copy, model_budget at the four corners gave 1.15,
       1.21, 1.15 and 1.10, lower than the 1.4 estimated here, because ln a is close to
       quadratic in vt1 − vt2, so halving every tap's offset takes away more than half of
       ln a. The faults check of ``signoff run signoff/artle.toml`` reruns model_budget at
       the four corners for this fault. In ``make model-record`` the bench took 64 to 96 s a
       corner, most of it in the 68 operating points of the OTA alone, against 315 to 380 s
       for the model bench.
   * - R20
     - high
     - The coarse string runs from vdd to vss, so its tap step (2.87 mV at 1.8 V) and its
       common level scale with the supply, and the kept share is exponential in Vgc. A code
       chosen at 1.8 V gives another cutoff at 1.7 or 1.9 V. No row of the specification
       sees it, because each corner is judged at its own supply.
     - The string hangs from vdd under a replica top element. Its currents are a PTAT loop's
       n UT ln 8 over a res_xhigh_po and an lvt branch's Vgs difference over another, both
       of the string's type and width, so each step is a transistor voltage times a resistor
       ratio (``spice/artle_string_bias.spice``, ``tools/make_dacs.py``), with the
       temperature law of R21.
     - The spread bench is a bench of the sign-off with the project's rows spread_vdd (at
       most 10 %) and spread_temp (at most 20 %) at the four locked corners, on the
       extracted core. ``make spread`` (``runs/spread/summary.txt``): the worst change over
       the supply is 0.89 % at tt and 0.93 to 0.96 % at the other corners, against 73.0 to
       73.5 % with the string from vdd to vss. The planted fault
       ``tests/faults/string_from_supply.patch`` hangs the string from vdd to vss again and
       fails spread_vdd (112 % at tt in a run of the spread bench on the patched netlist, with the
       settings of that time); the sign-off runs it at the four corners.
       ``make plain-string`` (``runs/spread/plain_tempco_tt.txt``) repeats the bench at tt
       with the string's resistors plain and carrying the kit body's tc1 and tc2.
   * - R21
     - high
     - At fixed steps the 50 Hz and 1 kHz settings move by only −1.0 / +8.0 % and
       +0.5 / +1.4 % over 0 to 70 C, because the kept share's zero point drifts against UT
       (share_v0 −33 mV at ss_cold and −89 mV at ss_hot, share_slope 1.20 at both). A step
       that only tracks UT leaves that drift uncancelled, about +35 to +65 % at 0 C and
       −40 to −46 % at 70 C at those settings.
     - The step moves by 0.58 of a PTAT step about Vgc = 64 mV, chosen from the share of the
       OTA alone at three temperatures. The string current is 0.58 PTAT (the loop's copy)
       and 0.42 flat (the lvt branch), and the gap between the keep and dump halves carries
       twice the loop current less the string current, which gives the law's constant (design
       notes, The temperature law in transistors).
     - The share runs and the spread bench with ideal feeds (``make held-law``,
       ``runs/held/``, run on the string from vdd to vss): a flat feed leaves
       spread_temp_pct at 63.5 %, a PTAT feed raises it to 102.3 %, the chosen law gives
       7.2 %. Built in transistors, the spread bench gives 7.3 % at tt and 7.8 % at the
       other corners (``make spread``), against 62.6 to 63.2 % with the string from vdd to
       vss, and the row spread_temp holds it in CI.
   * - R22
     - medium
     - With a resistor at the top of a string hung from vdd and fed by a PTAT current,
       vdd − Vc grows from 1.09 V at 0 C to 1.37 V at 70 C while the PMOS Vsg falls about
       100 mV, which takes 0.2 to 0.3 V from the steering and keep devices against a least
       margin of 73.7 mV today. vcasp, today the vdd/6 tap of the same string, would sit
       out of place on a string hung from vdd.
     - The top element is a PMOS mirror unit (twice the core's width for its current) over a
       steering device at the core's density, with its gate at the string's centre, so
       vdd − Vc follows the PMOS thresholds: 1.141 V at tt and 27 C. vcasp comes from an
       NMOS follower on vt1 in ``artle_bias`` (design notes, vcasp comes from its own
       driver).
     - The headroom bench at 1.7 and 1.9 V and at 0 and 70 C at tt, ss and ff, printing
       vdd − Vc and vcasp (``make headroom-range``, ``runs/crossings/headroom_range.txt``):
       the least core margin is 91.0 mV at ff, 1.7 V, 70 C, against 73.7 mV with the string
       from vdd to vss; vdd − Vc lies between 1.076 and 1.186 V and vcasp between 0.186 and
       0.223 V.
   * - R23
     - low
     - The power target of 2.5 uW does not add up: without the string's 1 uA, 2.26 uW
       remain at tt, and a current source for the string adds 0.3 to 0.6 uA.
     - Design target 3 uW at tt for the filter with the new string, and 5 uW for the
       second-order version with the reference cell at the low end of its range. The string
       carries about 50 nA, its gap source about 54 nA, and its bias about 62 nA.
     - The power bench prints the string's current (replica and gap source): 103.6 nA at
       tt, with 2.60 uW for the filter at its worst code (``make``,
       ``runs/typical/results_tt.csv``).
   * - R26
     - high
     - In a coupled biquad (core 1 integrating vin − vout onto C1, core 2 following v1 onto
       C2), core 2's own loop crosses at ω0/Q, twice ω0 at Q = 0.5, where the core's mirror
       poles take about 45 degrees at ff_hot; runs of that version, not kept, gave 33 deg at
       ff_hot and Q up to 1.55 at the highest code.
     - artle2 is two ARTLE sections in cascade (``spice/artle2.spice``): each core's loop
       is an ARTLE loop, and Q = √(τ1·τ2)/(τ1 + τ2) cannot exceed 0.5 (design notes, A
       coupled second-order loop that lost its margin).
     - artle2's stability bench breaks each core's loop in turn and prints the smaller
       margin: 62.5 to 74.7 deg over the four corners, the least at ff_hot. The planted fault
       ``tests/faults/artle2_coupled_loop.patch`` feeds core 1 from vout and fails q_50hz;
       both rows and the fault run in ``signoff run signoff/artle2.toml``.
   * - R27
     - high
     - At DC vout = vin + Vos1 + Vos2, so the cascade's offset σ is √2 times a core's.
     - Not fixed here: a core with less offset for both filters is the next stage of work.
       artle2's offset rows stand in ``signoff/pending`` with their figures.
     - The offset bench of artle2, 30 samples at tt: 3.20 and 3.29 mV at the 1 Hz and 1 kHz
       settings against the specification's 3 mV (``signoff run signoff/artle2.toml``). No
       budget by device group has been recorded yet.
   * - R30
     - high
     - At the highest code each section's excess phase makes it a second-order loop, so the
       gain at the cascade's −90 degree frequency reads near 0.9 although the response
       barely peaks.
     - Q is judged at the three settings only (q_1hz, q_50hz, q_1khz, 0.45 to 0.75), and the
       highest cutoff by its peaking (peak_top, at most 0.5 dB) and each loop's margin.
     - artle2's Q bench at the four corners: q 0.505 to 0.507 at 1 Hz, 0.509 to 0.513 at
       50 Hz, 0.584 to 0.622 at 1 kHz, and at most 0.087 dB of peaking at the highest cutoff
       (``signoff run signoff/artle2.toml``). The planted fault
       ``tests/faults/artle2_middle_bank_only.patch`` leaves bank 2 on its small load and
       fails q_1hz.
   * - R34
     - low
     - Section 1 is nearly all MIM and section 2 carries the ADC's 2 pF, which is not MIM,
       so the two sections' loads are equal at tt only.
     - Each bank sized from port runs and a sweep of both sides at ss_cold and ff_hot: bank 1
       four units of 27.4 um, bank 2 three units of 25.7 um (design notes, Bank sizes
       between the top cutoff and the margin).
     - ``make sizing`` (``runs/sizing/summary.txt``): sections of 7.11 and 6.58 pF at
       ss_cold and 5.64 and 5.62 pF at ff_hot; in the sign-off, the cascade −3 dB is
       10.76 kHz at ss_cold and the smaller margin 62.5 deg at ff_hot.
