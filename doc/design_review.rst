====================================
Design review of the filter's plan
====================================

1. Findings
===========

The plan was reviewed before any circuit was sized. Each finding below was
worked as a concrete case against the requirements. The table gives the
failing case, its severity, the fix taken into the design and the bench or
run that covers it now. Figures quoted here come from the schematic runs
named in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 10 32 26 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - critical
     - Triode devices in series between the sources, gated by the adjacent
       inputs, reduce to a plain pair with scaled current, so no ratio
       flattens Gm (core HD3 near -26 dBc).
     - Triode devices in parallel between the sources, one gated by each
       input. Ratio 0.167 chosen from the sweep for the first cut, 0.14 for
       the resized core from the filter's worst HD3 over amplitude.
     - ``make blocks`` (flat, schematic, resized core): parallel -64.6,
       -59.0, -51.1 dBc at ratios 0.12, 0.14, 0.16, series -29.1 to -28.8
       dBc. The planted fault tests/faults/series_triode.patch (design notes,
       section 2.13).
   * - 2
     - critical
     - A unit Gm of 60 uS is out of reach at 15 to 20 uA a side, since
       G = gm1/(2n) for a floating capacitor.
     - G near 50 uS from about 22.5 uA a side, CMFB tails one unit each.
       The resized core gives 51.9 uS at 27 uA on the schematic.
     - ``make blocks`` (sweep) prints G, go/G and F against tail current. The
       noise and power rows.
   * - 3
     - major
     - An HD3 target of -55 dBc had no basis in square law.
     - Targets re-derived from (A G / I)^2/32 and the flat-Gm ratio.
     - hd3 row at every corner against the core sweep's HD3.
   * - 4
     - critical
     - Centring typical at code 8 leaves the slow corner short of range.
     - Typical centred at code 6, DAC ratio x = 0.125 from the code sweep.
     - trim bench prints the cutoff of all 16 codes at every corner.
   * - 5
     - major
     - One core's own CMFB loop opened alone reads T/(1+3T) and never
       crosses 0 dB, so the node's whole loop is never seen.
     - Cores on a node share cmo and cmi, which kgf_ladder brings out. The
       cmfb bench opens each node's whole loop with Tian's probe.
     - cmfb row at every corner, codes 0, 8 and 15. ``make checks`` steps the
       output common mode once at tt, code 8 (0.2% overshoot against 70
       degrees from the probe).
   * - 6
     - major
     - Node 2 carries two cores' output conductance with no termination, so
       the DC gain falls by go/G.
     - go/G near 2% a core, separate bias lines for t1 and t3, and the ladder
       fit absorbs the losses.
     - Core sweep prints go/G. function_typ row.
   * - 7
     - major
     - The 1 dB Chebyshev touches -1 dB at 0.5 MHz, so a first-crossing
       cutoff reads about half the edge.
     - Cutoff is the last falling crossing, from sweeps that reach 5 MHz.
     - pytest cases on the ideal 1.0 dB and a 1.2 dB ladder in both array
       orders.
   * - 8
     - major
     - ngspice's gmin starts a beta multiplier from zero, so a fast-ramp
       start-up bench passes with or without the start-up device.
     - Slow ramp with uic and gmin at 1e-15.
     - startup row at every corner, and the planted start-up fault of
       signoff/filter.toml, which fails the row by value at every corner
       (design notes, section 2.6).
   * - 9
     - critical
     - A fault that halves the triode ratio can't fail hd3, because the trim
       raises the current.
     - The circuit fault that moves the model is the series wiring of
       finding 1.
     - Two [[fault]] entries of signoff/filter.toml apply
       tests/faults/series_triode.patch to schematic and layout. ``signoff
       run signoff/filter.toml``: hd3 reads -38.3 dBc at tt and -23.8 dBc at
       ss_cold, and model_hd3 -38.8 dBc with the signal core's G3 moved from
       2.5 to -56.0 uA/V^3 (design notes, section 2.13).
   * - 10
     - major
     - A kind-analog configuration for the drawn core needs a locked limits
       file of its own, and a placement-only layout fault is invisible to LVS.
     - signoff/core.limits.toml is locked. The layout fault is a triode gate
       drawn to the wrong input.
     - ``signoff validate`` on signoff/core.toml, and its planted layout
       fault, which fails core lvs.
   * - 11
     - minor
     - At 0.9 of the cutoff node 2 swings about twice the input.
     - Recorded, not a row.
     - ``make checks`` at tt, extracted core: node 2 swings 1.64 times the
       input, output HD3 -51.4 dBc at 400 mVpp and 900 kHz (design notes,
       section 2.7). ``make records`` repeats it on the model against
       frequency (section 2.14).
   * - 12
     - minor
     - At ss_cold the source nodes sit near 0.13 V at the negative input
       peak, leaving the tails little saturation margin.
     - Tails of eight 4/2 fingers (Vdsat near 90 mV at ss_cold).
     - ``make blocks`` (headroom, schematic): tail margin 84 mV at
       ss_cold, vd = -200 mV.

2. Cases from the second review
===============================

Two further cases were taken from a second reading of the plan. Each was run
on the schematic and kept as a row of the project's own configuration or of
an existing bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - CMFB tails on an untrimmed bias leave the load current fixed while the
       signal tails follow the code, so the output common mode moves with
       the code.
     - The CMFB tails are units of the tail device on vbias, which the DAC
       trims with vtail. The terminations take their CMFB tails from their
       own lines, so every core keeps load and tail in the same ratio.
     - Own row output_cm (outcm bench): worst distance of the output common
       mode from 0.9 V at codes 0, 8 and 15, at most 50 mV at every corner.
   * - 2
     - Ripple judged at 27 C only would miss a rise at 85 C.
     - ripple_db is the worst of the 27 C, -40 C and 85 C responses at the
       held code, each measured up to its own cutoff.
     - trim bench, ripple row at every corner.

3. Second round
===============

The first landing and the revised plan were read again. The table gives each
finding of that round with its failing case, its severity, the fix taken and
the test or run that covers it now. Figures come from the runs named in the
design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 10 32 26 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 2.1
     - major
     - Block benches and the ladder fit ran ngspice without the kit set-up
       of the sign-off (``set ngbehavior=hsa``), so G read 55.05 uS instead
       of 52.12 uS and every capacitor was 5% off.
     - One .spiceinit (benches/spiceinit) for every own run, found through
       SPICE_USERINIT_DIR, and a refit.
     - The core bench of signoff/core.toml reads g_us = 55.62 uS at tt,
       within 0.1% of the 55.58 uS in the ladder parameters (design notes,
       section 3.8).
   * - 2.2
     - major
     - The window and step rules do not hold together for most bases, and
       the first cut already broke the step rule at ff_hot.
     - The corner spread was cut from about 1.81 to 1.72 by the triode's
       finger shape (design notes, section 3.9). The base stays at 8 units
       and the fit puts typical on code 6.
     - Trim bench at the three corners and six crossings: codes 1 to 14,
       bracketing steps of at most 7.2% (design notes, section 2.5).
   * - 2.3
     - major
     - Two trim searches with different sweeps picked different codes.
     - One search (trim_search.inc) with one sweep from 10 kHz and one
       crossing rule (cutoff.inc), included by every deck and by the trim
       bench.
     - Every bench at the trimmed code prints trim_code, and ``make
       crossings`` shows one code a crossing.
   * - 2.4
     - critical
     - The series-wiring fault cannot reach the extracted core through a
       schematic-only patch.
     - tests/faults/series_triode.patch changes the schematic and
       layout/kgf_core.tcl alike, with the middle node on the triode row's
       spare track, and its build re-netlists and redraws.
     - Both [[fault]] entries (spec:hd3, spec:model_hd3) in ``signoff run
       signoff/filter.toml``. On a patched clone, ``signoff run
       signoff/core.toml`` passed LVS (26 devices and 16 nets a side), so
       both catches are by value (design notes, section 2.13).
   * - 2.5
     - major
     - The start-up fault was caught at ff_hot only, by a timing accident,
       and crashed the measurement elsewhere.
     - pass_db floored at -200 dB for a silent output, record window at 205
       to 235 us between the clean start and the leakage start.
     - The [[fault]] startup_drain_open fails the startup row by value at
       all three corners (design notes, section 2.6).
   * - 2.6
     - major
     - The model bench would compare cutoffs at two temperatures, and the
       fit converted Gt/G to tail currents with the square law.
     - The fit takes G ~ I^0.61 from the core table, then measures Gt1 and
       Gt3 on their own cores biased by the DAC until they agree within
       0.3%. The model bench holds the 27 C code, then measures the
       transistor cutoff and fits the model at the corner's own temperature,
       from the core bench run through kgf_bias and kgf_trim_dac at that
       code for the signal, t1 and t3 tails.
     - ``make fit`` (two rounds, design notes, section 1). model_cutoff at
       the three corners: 0.79, 0.86 and 1.03% (design notes, section
       2.12).
   * - 2.7
     - minor
     - The input pair cannot be drawn as A B B A in one diffusion, since M1
       and M2 share no net.
     - Four diffusion islands in A B B A order, each with its own end
       dummies.
     - Core LVS in ``signoff run signoff/core.toml`` and the layout plot.
   * - 2.8
     - minor
     - Halving the grounded compensation to save MIM would cost about 14
       degrees of CMFB margin.
     - Each node's grounded MIM was cut against its own loop with the
       resized core, to 8.5, 7 and 3.5 pF a side (design notes, section
       2.16.6).
     - cmfb row at codes 0, 8 and 15 at every corner (62.1 degrees worst).
   * - 2.9
     - minor
     - The common-mode nets and the wiring between cores carried no load.
     - Wire loads sized from the drawn core's width and pin places, on each
       node and on cm1 to cm3 (design notes, section 2.11).
     - cmfb row at every corner on the extracted core with those loads.
   * - 2.10
     - minor
     - Output common mode and offset were judged on a matched circuit.
     - output_cm over 20 fixed-seed samples at every corner, and the worst
       offset in the stretch row output_offset (finding 3.10).
     - output_cm row (40.7 mV worst, at ss_cold), offset 25.8 mV worst
       (design notes, section 2.8).

4. Third round
==============

The landed filter was read again, with the core's static curve and one
triode device simulated in 0.5 mV steps, and the plan beyond the
specification (the core's margins, the bias over the supply, the whole
filter drawn) was reviewed. The table gives each finding of that round, the
fix taken and the test or run that covers it. Rows 3.4, 3.6, 3.8 and 3.9
belong to the work on the bias and on the drawn filter, which follows this
one.

.. list-table::
   :header-rows: 1
   :widths: 4 10 32 26 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 3.1
     - major
     - The kit's triode devices have a conductance corner at Vds = 0, so
       the core's Gm has a corner at vd = 0 and the filter's HD3 stayed at
       -57 to -60 dBc from 100 to 400 mVpp.
     - Core resized: the input pair to 2 x 3.5/1 a side at 27 uA, which
       raises the overdrive the triode devices share, the triode devices to
       1.96/4, and the ratio chosen at 0.14 for the lowest worst HD3 over
       amplitude at codes 6 and 7 (design notes, section 2.16).
     - ``make blocks`` (kink, kink_core): the core's jump of dGm/dvd falls
       from 2 x 0.570 to 2 x 0.331 G per volt at tt. Own row hd3_sweep
       (worst of 50 to 400 mVpp at tt, at most -62 dBc) in
       signoff/filter.toml: -64.4 dBc on the extracted core.
   * - 3.2
     - major
     - The core's noise factor was 16.7 against a budget of 8.
     - The noise budget showed the tails, not the loads, as the largest
       share, mostly flicker noise. Tails at 16/4 and lvt loads at 1.5/1
       bring F to 11.5 at 100 kHz. F of 8 and 80 uVrms were not reached.
     - ``make blocks`` (noise) before and after. Stretch row noise_target
       (at most 80 uVrms at tt), listed in signoff/pending.
   * - 3.3
     - major
     - The model's cubic met the transistors at 400 mVpp only.
     - The model takes G vd + Gk vd abs(vd) + G3 vd^3 + G5 vd^5, fitted by
       least squares to each core's static curve. Output-conductance terms
       and a common-mode path were tried as well (design notes, section
       2.12).
     - Own row model_track at every corner, listed in signoff/pending after
       three recorded attempts with its best figure.
   * - 3.4
     - major
     - The bias current moves about 4% over the supply, which a part
       trimmed once at 1.8 V sees as a cutoff shift.
     - Left to the work on the bias (cascoded mirrors). Until then the
       trim code is chosen at the supply the filter runs from (datasheet,
       section 4).
     - Not yet covered. The supply spread is recorded in the crossings
       (design notes, section 2.9).
   * - 3.5
     - critical
     - Loads at a higher Vsdsat on pfet_01v8 would cut off the CMFB's
       vcm-gated devices at ss_cold.
     - Loads and the CMFB diode on pfet_01v8_lvt, at L = 1 rather than 0.75
       (design notes, section 3.16). The headroom table holds every CMFB
       device.
     - ``make blocks`` (headroom): the vcm-gated devices keep 427 mV over
       Vdsat at ss_cold with -200 mV in. cmfb_pm, function and hd3 at
       ss_cold in signoff/filter.toml.
   * - 3.6
     - critical
     - A flat drawn filter would leave the cmfb bench no joint to open.
     - Left to the drawn filter (the ladder keeps its cm pins).
     - Not yet covered.
   * - 3.7
     - major
     - At a fixed G the power target allows only about 18% more tail
       current, short of what the kink needs.
     - The tails went from 8 to 9 units and the input devices narrowed, and
       the triode devices were lengthened, in the plan's order.
     - ``make blocks`` (overdrive): four overdrives with worst HD3, F, power
       and the ss_cold tail margin (design notes, section 2.16.4).
   * - 3.8
     - major
     - Faults in a drawn bias and the wake-up bench at the default gmin.
     - Left to the work on the bias.
     - Not yet covered.
   * - 3.9
     - major
     - Drawn blocks checked only in kind models would see no DRC or LVS.
     - The locked limits of the bias, the DAC, the ladder and the macro are
       copied into signoff/; their configurations come with those blocks.
     - The lock check of ``signoff run``.
   * - 3.10
     - minor
     - output_offset was bounded at 0 mV and missed on every run.
     - Bounded at 20 mV, 5% of the 400 mV differential peak, stretch.
     - Row output_offset at every corner over 20 samples, listed in
       signoff/pending while missed.

5. Fourth round
===============

The kinkless core was read again with the terminations' static curves and
the lossy node equations at every corner, and the plan for every row at
every corner was reviewed. The table gives each finding of that round, the
fix taken and the test or run that covers it. Rows 4.2, 4.5, 4.6 and 4.8
were closed by the second part of that work (the triode ratio for all
corners, the supply path and the tail line).

.. list-table::
   :header-rows: 1
   :widths: 4 10 32 26 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 4.1
     - critical
     - Terminations as identical cores at 0.185 and 1.71 of the signal
       current follow the core's G-I law, so the 100 kHz gain read -1.33 dB
       at ff_hot_rchigh, and t3 at half the overdrive had a static HD3 at
       200 mV peak of -25.9 dBc at ss_cold_rclow.
     - kgf_core_t1 and kgf_core_t3 are the core scaled by geometry on the
       signal tail line. The DAC drives vtail and vbias only. Their G is
       measured on their own extracted netlists and their widths set to
       the fit within 0.5% (design notes, section 2.18).
     - ``make fit`` (Gt1/G and Gt3/G at the five corners and the crossings,
       agreement with the fit). Rows startup and gain_corners at the five
       corners in ``signoff run signoff/filter.toml``; ``make crossings``.
   * - 4.2
     - major
     - The triode ratio was chosen at tt, and the cold corners want a lower
       one.
     - The ratio is 0.1375, chosen from a sweep on the filter at the five
       corners for the lowest worst HD3 at 400 mVpp that keeps tt at
       -63 dBc or below from 50 to 400 mVpp at codes 6 and 7. The first
       sweep (0.13 to 0.145, section 2.19) picked 0.135, and its rerun on
       the four-unit tail diode picked 0.1375 (section 2.22). The three
       cells are redrawn at 1.93, 2.51 and 1.45 um (-49.9 dBc worst,
       -63.4 and -64.4 dBc at tt at codes 6 and 7, section 2.23).
     - ``python3 design/ratio_sweep.py`` (build/ratio/sweep.txt); hd3,
       hd3_corners and hd3_sweep in ``signoff run signoff/filter.toml``;
       ``make crossings``.
   * - 4.3
     - major
     - CI's three corners missed the start-up and HD3 faults that the
       crossings found.
     - The lock adds ss_cold_rclow and ff_hot_rchigh, and every bench and
       script reads its corners from the lock.
     - Every locked row at the five corners in ``signoff run
       signoff/filter.toml``.
   * - 4.4
     - major
     - Multi-finger pfet_01v8_lvt devices can pick a wrong or broken model
       bin.
     - Every multi-finger device of the three cells is simulated alone
       against nf = 1 and against its single fingers at the five corners.
     - ``make blocks`` (step fingers), design notes sections 2.17.1 and
       3.30.
   * - 4.5
     - minor
     - Supply rejection falls at high temperature and low supply.
     - The path is recorded. The loads' output conductance follows their
       Vsd, which carries the whole supply tone, so a node's DC differential
       level (the offset under mismatch) is modulated by the tone. The loads
       sit nearer their saturation edge at ff_hot_rchigh, where the same
       offset costs 10 dB more. No cheap fix exists outside the cores, and
       2 um loads gain only 2.6 dB there (design notes, section 2.20).
     - psrr_corners (stretch) at the five corners; the step psrr_path of
       ``make checks``; ``make crossings``.
   * - 4.6
     - minor
     - The shared tail line carries every source node's 2f ripple.
     - Measured at the five corners: with the DAC's one-unit diode the
       ripple moved HD3 at 400 mVpp by 1.0 to 6.8 dB against held lines.
       The vtail diode is now four tail units, which cuts the ripple by
       about 2.5 times, and HD3 follows the held-line figure within 1.5 dB
       (design notes, section 2.21).
     - The step tail of ``make checks``; model_track at the five corners,
       its fourth recorded attempt, in ``signoff run signoff/filter.toml``
       (met at three corners, listed in signoff/pending).
   * - 4.7
     - critical
     - go/G rose to 5.7% at ff_hot_rchigh against 3.7 to 3.9% elsewhere,
       which alone moves the DC gain by about -0.6 dB there.
     - Loads of 27 x 1.5/1.5 lvt sized at ff_hot_rchigh's current and
       1.62 V, go/G spread 0.8%. The CMFB margin is paid back with grounded
       MIM, and the fit centres the gain on the five corners.
     - ``make blocks`` (step loads), ``make fit`` (go/G and the predicted
       gain at every corner), rows startup, gain_corners and cmfb_pm at the
       five corners.
   * - 4.8
     - major
     - hd3_corners at -50 dBc is out of reach of the plan's levers.
     - Own row hd3_corners at most -46 dBc at every corner. The ratio was
       judged at codes 6 and 7 with 1 dB of margin on hd3_sweep (sections
       2.19, 2.22 and 2.23).
     - hd3_corners in ``signoff run signoff/filter.toml``; the ratio sweep
       at the five corners and codes 6 and 7 (design notes, section
       2.19).
   * - 4.9
     - major
     - One script draws the three cells, so a wiring patch of the script
       alone breaks LVS of the terminations.
     - The series-wiring patch changes the schematics and the layout of
       all three cells alike.
     - One recorded core LVS pass of each patched cell (design notes,
       section 2.13). Both series-wiring entries of signoff/filter.toml
       fail by value.
   * - 4.10
     - minor
     - t3's input pair and triode devices cannot be finger-count copies and
       leave the core's width bins, which spreads Gt3/G.
     - The input pair keeps two units a side in A B B A at 1.45 um. The
       triode devices are one finger per input, because two 0.77 um
       fingers spread Gt3/G by 5.3% (design notes, section 3.27).
     - Gt3/G at the five corners and the crossings, 1.6% spread
       (``make fit``); output_cm at the five corners.
   * - 4.11
     - minor
     - The crossings declared the two new CI corners again, and output_cm
       and output_offset listed three corners.
     - The crossings drop them, and both rows list the five corners.
     - ``make crossings`` (design notes, section 2.18); output_cm and
       output_offset in ``signoff run signoff/filter.toml``.
