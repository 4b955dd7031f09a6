=====================================================
kgf_filter: 1 MHz Gm-C anti-aliasing filter, SKY130
=====================================================

1. Description
==============

kgf_filter is a fully differential third-order Gm-C low-pass filter with a
1 MHz ripple-band edge. It sits in the readout channel of an image sensor,
between the column amplifier and a 10-bit SAR ADC, and is built from SKY130
1.8 V devices. Its response is the doubly terminated 1 dB Chebyshev ladder
(L1 = L3 = 2.023593, C2 = 0.994102), simulated by a leapfrog of integrators
with 0 dB passband gain.

Six of the eight integrators are the drawn core, kgf_core, and the two
terminations are scaled copies of it. The core is a Krummenacher-Joehl
transconductor. Its nfet_01v8_lvt input pair (2 x 3.5/1 a side) has a tail
under each source, and two nfet_01v8_lvt triode devices (2 x 1.93/4 for
each input) in parallel between the sources, one gated by each input, keep
Gm flat over the input range. The triode-to-input aspect ratio is 0.1375,
the lowest worst HD3 at the five corners of the sign-off that keeps tt 1 dB
inside the hd3_sweep row (section 5). Its width of 1.925 um is drawn as
1.93 um on the 0.01 um grid, a ratio of 0.1379 as drawn. The kit's model
gives the triode devices a conductance corner at Vds = 0, and this kink
sets the filter's distortion below 400 mVpp. The core is sized so that the
kink costs least. The input pair runs at an overdrive near 0.15 V at 27 uA
a side, which the triode devices share, and the triode devices are 4 um
long. The tails (nfet_01v8,
nine 16/4 fingers) are long to hold down their flicker noise. The loads
are pfet_01v8_lvt, 27 fingers of 1.5/1.5 a side, sized at the lowest
supply and the highest code so that the cores' output conductance stays
between 3.54 and 4.45% of G at the five corners. Each core has its own
continuous-time common-mode feedback amplifier built from differential
difference pairs. A beta multiplier on res_high_po makes Gm track 1/R, so
the cutoff tracks 1/(R C), and a 4-bit current DAC trims the cutoff into a
4% window at the corners on nominal devices.

The terminations t1 and t3 are the cells kgf_core_t1 and kgf_core_t3. Every
device of the core is scaled at its own length, t1 to 1.306 of the core's
widths and t3 to 0.415 with its triode finger 9.5% narrower than a pure
scale. Both sit on the signal tail line vtail, so each runs at the core's
current density, overdrive and G-I law, and its G ratio is set by geometry.
Their triode fingers are 2 x 2.51/4 and 1 x 1.45/4. Drawn and extracted,
they read Gt1/G = 1.3036 and Gt3/G = 0.3931 at tt against the fitted 1.3043
and 0.3932 (0.06% and 0.02% under the fit), and the two ratios spread 1.13%
and 1.55% over the five corners and five crossings (``make fit``, cores
extracted).

At tt the filter reads an HD3 of -67.8 dBc at 400 mVpp and 100 kHz, no
worse than -63.4 dBc from 50 to 400 mVpp, 101.1 uVrms of input noise from
10 kHz to 1 MHz and 0.861 mW, on the transistors with the three cores
extracted (``signoff run signoff/filter.toml``, section 5). Over the five
corners the worst HD3 at 400 mVpp is -49.9 dBc (ss_cold_rclow) and the
worst supply rejection 59.0 dB (ff_hot_rchigh), and the 100 kHz gain reads
between -0.12 and 0.17 dB. The dynamic range against a 10-bit ADC is
62.7 dB at tt on the transistors, against the plan's 62 dB (section 10.2).

2. Block diagram
================

The diagram shows the signal path through the eight cores and the bias
path.

.. code-block:: text

    inp/inn --[2 cores]--+--> node 1 --[core 12]--+--> node 2 --[core 23]--+--> node 3 = outp/outn
    (1 kOhm)   2G        |    C1       <--[core 21]-+    C2      <--[core 32]-+    C3      (1 pF a side)
                         +--[kgf_core_t1]           |                         +--[kgf_core_t3]
    vcm (0.9 V) --> every core's CMFB; the cores of one node share cmo and cmi
    kgf_bias (beta multiplier, start-up) --iref--> kgf_trim_dac <-- trim0..trim3
                                      vtail, vbias --> every core's tails and CMFB tails

The node equations are C1 s V1 = 2G Vin - Gt1 V1 - G V2, C2 s V2 = G V1 -
G V3 and C3 s V3 = G V2 - Gt3 V3, with Vout = V3. G is the current into a
floating capacitor per differential input volt, 51.18 uS at tt and code 6
from the core bench of ``make fit`` on the extracted core. The fit absorbs
the cores' output conductance in the terminations at nodes 1 and 3 and
pre-distorts for it at node 2. It sets Gt1/G = 1.3043, Gt3/G = 0.3932,
C1 = 19.94 pF, C2 = 8.97 pF and C3 = 12.36 pF differential, and centres the
fitted ladder's 100 kHz gain on the five corners (+0.187 dB at tt). Every
node also carries grounded MIM (28, 14 and 8 pF a side), which its
common-mode loop needs and which is counted in the differential value. The
fit writes these values into spice/kgf_ladder_params.spice.

The DAC drives two lines. vtail feeds the tails of all eight cores from a
diode of four tail units, which keeps the line's 2f ripple at large inputs
small, and vbias feeds the CMFB tails from one CMFB unit.

The cells are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - View
     - Function
   * - kgf_transconductor
     - xschem
     - degenerated input pair, tails and loads
   * - kgf_cmfb
     - xschem
     - CMFB amplifier, pairs (outp, vcm) and (outn, vcm)
   * - kgf_core
     - xschem, drawn in Magic
     - one transconductor with its CMFB
   * - kgf_core_t1, kgf_core_t3
     - xschem, drawn in Magic
     - kgf_core scaled to Gt1/G and Gt3/G, with their own transconductor
       and CMFB schematics
   * - kgf_bias
     - xschem
     - beta multiplier on res_high_po with start-up
   * - kgf_trim_dac
     - xschem
     - binary-weighted unit sources on a base of 7 units, vtail diode of
       four tail units, vbias diode of one CMFB unit
   * - kgf_ladder
     - SPICE
     - eight cores, floating cap_mim_m3_1 banks, grounded MIM
   * - kgf_filter
     - SPICE, top
     - bias, DAC and ladder, each node's cmo joined to its cmi

3. Pins
=======

The top cell kgf_filter has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - differential input at a 0.9 V common mode
   * - outp, outn
     - output
     - differential output into the ADC's sampling capacitor
   * - vcm
     - input
     - the ADC's 0.9 V common-mode reference, gates only
   * - trim0 to trim3
     - input
     - cutoff trim code, static CMOS levels, trim0 the least significant bit
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

The IP holds no logic. The trim code comes in on pins and is static during
operation.

4. Operating conditions
=======================

Every figure in this datasheet was simulated under the conditions below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Input common mode
     - 0.9 V
   * - Source
     - 1 kOhm on each input
   * - Load
     - 1 pF MIM capacitor on each output, 0.9 V common mode
   * - Trim code
     - the code whose cutoff lies nearest 1 MHz at 27 C and at the supply the
       filter runs from, held over temperature
   * - Test signal
     - 400 mVpp differential at 100 kHz for linearity

The five corners of the sign-off are listed below. ss_cold_rclow is the
corner of least current after trim, so of lowest overdrive, and
ff_hot_rchigh that of the highest code, where G follows the current most
steeply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistor and MIM
   * - tt
     - tt
     - 1.8
     - 27
     - nominal
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low
   * - ss_cold_rclow
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_rchigh
     - ff
     - 1.62
     - 85
     - high

The five crossings of section 8 and the long records of section 10.2 are
run outside CI.

5. Electrical characteristics
=============================

The table gives every row of the specification and each of the project's
own rows at every corner where it applies, from ``signoff run
signoff/filter.toml`` on the redrawn cells, with the core_hd3 row from
``signoff run signoff/core.toml``. The three cores are simulated from their
extracted layouts (capacitance only) in every transistor row. The bias,
the DAC and the ladder's capacitors and wiring are schematics. The model
rows come from the Verilog-A model of section 10, fitted at each corner
from the extracted cores. Each bench at a corner runs at the trim code that
the one trim search picks at 27 C: 6 at tt, 14 at ss_cold, 1 at ff_hot, 1
at ss_cold_rclow and 15 at ff_hot_rchigh. Rows over mismatch give the worst
of 20 fixed-seed samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rclow
     - ff_hot_rchigh
     - Simulated
   * - cutoff: error from 1 MHz at 27 C, best code
     - at most 4 %
     - 1.60 %
     - 1.06 %
     - 0.08 %
     - 2.49 %
     - 0.92 %
     - transistors
   * - cutoff_temp: error at -40 and 85 C, code held
     - at most 10 %
     - 7.18 %
     - 6.30 %
     - 4.90 %
     - 6.82 %
     - 8.61 %
     - transistors
   * - ripple: passband ripple at the trimmed code
     - at most 1.5 dB
     - 1.092 dB
     - 1.000 dB
     - 1.154 dB
     - 1.000 dB
     - 1.094 dB
     - transistors
   * - hd3_typ, hd3: HD3 at 400 mVpp, 100 kHz
     - at most -45 dBc (tt), -40 dBc
     - -67.8 dBc
     - -53.6 dBc
     - -64.7 dBc
     - -49.9 dBc
     - -64.2 dBc
     - transistors
   * - hd3_best (stretch): HD3 at tt
     - at most -50 dBc
     - -67.8 dBc
     -
     -
     -
     -
     - transistors
   * - hd3_corners (own row): HD3 at 400 mVpp, 100 kHz
     - at most -46 dBc
     - -67.8 dBc
     - -53.6 dBc
     - -64.7 dBc
     - -49.9 dBc
     - -64.2 dBc
     - transistors
   * - hd3_sweep (own row): worst HD3 of 50, 100, 200 and 400 mVpp, 100 kHz
     - at most -62 dBc (tt)
     - -63.4 dBc
     -
     -
     -
     -
     - transistors
   * - noise: input-referred, 10 kHz to 1 MHz, .noise
     - at most 120 uVrms (tt)
     - 101.1 uVrms
     -
     -
     -
     -
     - transistors
   * - noise_target (own stretch row): the same
     - at most 80 uVrms (tt)
     - 101.1 uVrms, missed
     -
     -
     -
     -
     - transistors
   * - psrr: 50 mV supply tone at 100 kHz, code 8, worst of 20 samples
     - at least 45 dB (tt)
     - 67.5 dB
     -
     -
     -
     -
     - transistors
   * - psrr_corners (stretch): the same at every corner
     - at least 45 dB
     - 67.5 dB
     - 65.0 dB
     - 70.0 dB
     - 63.4 dB
     - 59.0 dB
     - transistors
   * - cmfb_pm: CMFB phase margin, worst node and code of 0, 8, 15
     - at least 50 deg
     - 65.1 deg
     - 71.4 deg
     - 59.2 deg
     - 67.8 deg
     - 64.4 deg
     - transistors
   * - startup: 100 kHz gain after a slow supply ramp
     - within 0.5 dB
     - 0.09 dB
     - 0.03 dB
     - 0.15 dB
     - 0.07 dB
     - -0.13 dB
     - transistors
   * - power: idle supply power
     - at most 1.0 mW (tt)
     - 0.861 mW
     -
     -
     -
     -
     - transistors
   * - power_target (own stretch row): the same
     - at most 0.90 mW (tt)
     - 0.861 mW
     -
     -
     -
     -
     - transistors
   * - function_typ: passband gain at 100 kHz, transient
     - within 0.5 dB (tt)
     - 0.08 dB
     -
     -
     -
     -
     - transistors
   * - gain_corners (own row): the same at every corner
     - within 0.3 dB
     - 0.08 dB
     - -0.03 dB
     - 0.17 dB
     - 0.00 dB
     - -0.12 dB
     - transistors
   * - function: 4 MHz attenuation against 100 kHz, transient
     - at least 30 dB
     - 42.5 dB
     - 40.5 dB
     - 43.1 dB
     - 41.6 dB
     - 43.0 dB
     - transistors
   * - output_cm: output CM from 0.9 V, codes 0, 8, 15, worst of 20 samples
     - at most 50 mV
     - 16.8 mV
     - 26.4 mV
     - 25.5 mV
     - 30.3 mV
     - 22.1 mV
     - transistors
   * - output_offset (own stretch row): differential offset, codes 0, 8, 15, worst of 20 samples
     - at most 20 mV
     - 19.8 mV
     - 19.5 mV
     - 19.9 mV
     - 19.6 mV
     - 19.7 mV
     - transistors
   * - model_cutoff: model cutoff against transistors
     - at most 3 %
     - 1.11 %
     - 1.18 %
     - 1.25 %
     - 1.36 %
     - 2.29 %
     - model against transistors
   * - model_hd3 (own row): model ladder HD3 at 400 mVpp, 100 kHz
     - at most -45 dBc
     - -63.9 dBc
     - -53.0 dBc
     - -63.7 dBc
     - -49.3 dBc
     - -66.9 dBc
     - model
   * - model_track (own row): model HD3 against transistors at 100 and 400 mVpp, larger difference
     - at most 3 dB
     - 3.86 dB, missed
     - 0.62 dB
     - 0.97 dB
     - 5.41 dB, missed
     - 2.70 dB
     - model against transistors
   * - core_hd3: HD3 of kgf_core alone, 400 mVpp, 100 kHz
     - at most -40 dBc
     - -60.0 dBc
     - -48.4 dBc
     - -64.3 dBc
     - not run
     - not run
     - extracted core, ``signoff run signoff/core.toml``

signoff labels the transistor rows "on the schematic", because the bias and
the DAC are simulated from their schematics. The cores in them are the
extracted layouts. Every locked row is met at every corner. The own row
model_track is missed at tt and ss_cold_rclow, and the stretch row
noise_target at tt. Both stand in signoff/pending (section 12).

The stretch rows gate nothing. noise_target and power_target are the
core's design targets, 3.5 dB and 10% under the specification's noise and
power rows. The specification sets no limit on the offset, so output_offset
is bounded at 20 mV, 5% of the 400 mV differential peak. hd3_corners holds
HD3 6 dB inside the every-corner -40 dBc, and gain_corners holds the
passband gain within 0.3 dB at every corner.

The hd3_sweep row reads -63.38 dBc at tt, at 200 mVpp (section 10.2 gives
every amplitude). The 400 mVpp point lies near a null between the kink's
term and the odd terms of the cores' Gm, so the worst point lies at
200 mVpp, 1.4 dB inside the row. The cold corners, whose triode devices
run at the lowest overdrive, set the worst HD3 at 400 mVpp (-49.9 dBc at
ss_cold_rclow). The core alone reads -48.4 dBc at ss_cold (core_hd3), and
the filter follows it.

The triode ratio was chosen from a sweep on the filter (``python3
design/ratio_sweep.py``, design notes, sections 2.19, 2.22 and 2.23), which
scales the triode devices of the three extracted cores by width, refits the
ladder for each ratio and runs the hd3 bench's filter at each corner's
trimmed code. The first sweep ran on the cells at a ratio of 0.14 with the
DAC's earlier vtail diode of one tail unit, so its figures are not those of
the table above. The table gives HD3 at 400 mVpp in dBc (transistors, cores
extracted, trim code in brackets).

.. list-table::
   :header-rows: 1

   * - Ratio
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rclow
     - ff_hot_rchigh
     - Worst
   * - 0.130
     - -74.4 (6)
     - -55.4 (15)
     - -61.8 (1)
     - -53.1 (1)
     - -66.2 (15)
     - -53.1
   * - 0.135
     - -67.6 (6)
     - -53.4 (14)
     - -64.4 (1)
     - -50.7 (1)
     - -68.4 (15)
     - -50.7
   * - 0.140
     - -63.5 (6)
     - -51.9 (14)
     - -68.0 (1)
     - -48.7 (1)
     - -70.3 (15)
     - -48.7
   * - 0.145
     - -60.7 (6)
     - -50.6 (14)
     - -73.8 (1)
     - -47.1 (1)
     - -71.0 (15)
     - -47.1

The ratio is bounded from below by tt, where the worst point of 50 to
400 mVpp moves the other way. The same sweep gives the worst HD3 over 50,
100, 200 and 400 mVpp at tt as follows.

.. list-table::
   :header-rows: 1

   * - Ratio
     - tt, code 6 (dBc)
     - tt, code 7 (dBc)
     - ss_cold_rclow, code 1 (dBc)
   * - 0.130
     - -62.4 (200 mVpp)
     - -63.5 (200 mVpp)
     - -53.1 (400 mVpp)
   * - 0.135
     - -63.3 (200 mVpp)
     - -64.4 (200 mVpp)
     - -50.7 (400 mVpp)
   * - 0.140
     - -63.5 (400 mVpp)
     - -63.4 (400 mVpp)
     - -48.7 (400 mVpp)
   * - 0.145
     - -60.7 (400 mVpp)
     - -61.0 (400 mVpp)
     - -47.1 (400 mVpp)

0.135 gives the lowest worst HD3 that keeps tt at -63 dBc or below at
codes 6 and 7, 1 dB inside the hd3_sweep row. At 0.13 tt reads -62.4 dBc at
code 6 and ss_cold trims at code 15. The three cells were then redrawn at
0.135, with the triode fingers of t1 and t3 set to 2.46 and 1.42 um so that
the drawn cells meet the fit.

The four-unit vtail diode came after that choice and moved tt's 200 mVpp
point. The sweep was run again on the drawn 0.135 cells and the four-unit
diode (``python3 design/ratio_sweep.py --ratios 0.1375,0.14``), with the
0.135 row taken from the sign-off of those cells. After the redraw at
0.1375 the sweep was run once more on the drawn cells at their own ratio
(``python3 design/ratio_sweep.py --ratios 0.13786``, build/ratio/sweep.txt),
which scales the triode devices by one and refits the ladder. The table
gives HD3 in dBc (transistors, cores extracted).

.. list-table::
   :header-rows: 1

   * - Ratio
     - tt, 400 mVpp
     - ss_cold
     - ff_hot
     - ss_cold_rclow
     - ff_hot_rchigh
     - tt, worst of 50 to 400 mVpp, code 6 / 7
   * - 0.1350 (drawn before)
     - -71.8
     - -54.6
     - -63.1
     - -51.1
     - -63.5
     - -62.8 / not run
   * - 0.1375
     - -68.2
     - -53.7
     - -64.5
     - -50.0
     - -64.2
     - -63.3 / -64.3
   * - 0.1400
     - -65.7
     - -52.9
     - -66.1
     - -49.0
     - -64.8
     - -63.8 / -64.8
   * - 0.1379 (drawn now)
     - -67.8
     - -53.6
     - -64.7
     - -49.9
     - -64.2
     - -63.4 / -64.4

On the four-unit diode 0.135 still gives the lowest worst HD3, but tt's
worst point at code 6 lies 0.18 dB short of the 1 dB margin inside the
hd3_sweep row that the choice asks for, and the rule picks 0.1375. Its
width of 1.925 um lies off the 0.01 um grid, so kgf_core is drawn with
1.93 um fingers (0.1379), and the fingers of t1 and t3 are 2.51 and
1.45 um. The 0.1379 row comes from the drawn cells and agrees with the
sign-off of section 5 at all five corners. At tt it reads -68.7, -64.5,
-63.4 and -67.8 dBc at 50, 100, 200 and 400 mVpp with code 6 and -69.6,
-65.4, -64.4 and -67.9 dBc with code 7, so tt stays more than 1 dB inside
the hd3_sweep row at both codes. At ss_cold_rclow it reads -69.1, -66.5,
-84.7 and -49.9 dBc. The worst corner is 1.2 dB worse than at 0.135 and
3.9 dB inside hd3_corners.

6. Typical curves
=================

The curves below are drawn by ``make figures`` (design/figures.py) and
``make records`` (benches/records.py), outside CI, and each names its run in
its footer.
The response, trim, noise and spectrum curves are drawn by ``make
figures`` on the redrawn cells at the five corners, with the three cores
extracted and the bias and DAC as schematics. The model spectrum of section
10.2 and the HD3 plot below come from ``make records`` on the redrawn
cells.

The magnitude response at each corner, at its trimmed code at 27 C, follows
the ideal 1 dB Chebyshev ladder. The trim search of ``signoff run
signoff/filter.toml`` reads cutoffs of 984.0 kHz at tt (code 6), 989.4 kHz
at ss_cold (code 14), 999.2 kHz at ff_hot (code 1), 975.1 kHz at
ss_cold_rclow (code 1) and 1009.2 kHz at ff_hot_rchigh (code 15).

.. image:: figures/response.png

The cutoff of every code at 27 C is shown below, with the chosen code
ringed and the 4% window shaded. Section 7 gives the values of the present
design.

.. image:: figures/trim_codes.png

The HD3 and THD against input amplitude at 100 kHz are plotted below for
the five corners (``make records``). The lines are the model ladder fitted at each corner, dashed where the cores
pass the model's fit span, and the points are the transistor filter run
from the hd3 bench's deck with only the source amplitude changed. The
dotted line is the 10-bit ADC's ideal SQNR of 61.96 dB. Section 10.2 gives
the values.

.. image:: figures/hd3_amplitude.png

The input-referred noise density at tt comes from .noise on the transistor
filter with the 1 kOhm sources included, at code 6. The density rises
towards 10 kHz with the flicker noise, and again near the band edge. It
integrates to 100.2 uVrms from 10 kHz to 1 MHz (``make figures``), against
101.1 uVrms from the noise bench.

.. image:: figures/noise_density.png

The output spectrum at tt for 400 mVpp at 100 kHz is taken from the hd3
bench's record, over its last 3 periods with a rectangular window. The
hd3 bench reads a fundamental of 202.0 mV peak and an HD3 of -67.8 dBc,
near the null of section 5.

.. image:: figures/spectrum.png

7. Cutoff trim
==============

The code is a 4-bit binary weight added to a base of 7 units of the bias
current, so the tail current runs from 7 to 22 units. The table gives the
cutoff of each code at 27 C in kHz, the code that the trim search picks,
the range fc(14)/fc(1) and the step between the two codes that bracket
1 MHz (trim search of ``signoff run signoff/filter.toml``, transistors,
cores extracted).

.. code-block:: text

   code          tt  ss_cold   ff_hot  ss_cold_rclow  ff_hot_rchigh
      0         697      542      928            908            532
      1         753      586      999            975            576
      2         804      627     1065           1038            618
      3         853      665     1129           1095            656
      4         899      702     1189           1150            693
      5         943      736     1245           1202            728
      6         984      768     1298           1254            761
      7        1022      799     1347           1305            793
      8        1058      829     1394           1354            824
      9        1095      859     1442           1404            853
     10        1131      885     1488           1459            881
     11        1163      911     1531           1519            909
     12        1197      939     1578           1584            936
     13        1229      962     1620           1656            961
     14        1261      989     1665           1733            987
     15        1294     1012     1714           1816           1009
   picked         6       14        1              1             15
   range      1.675    1.689    1.667          1.777          1.713
   step %       3.9      2.3      6.6            6.5            2.2

The ladder is fitted 1.2% under 1 MHz, so that ff_hot at code 1 and ss_cold
at code 14 keep equal room. Every bracketing step is at most 6.6%, so the
cutoff error at 27 C is at most half of it. This holds on nominal devices.
With mismatch, at the low supply with resistor and MIM high, some parts are
still under 1 MHz at code 15 and miss the 4% window, and then the 10%
across temperature as well. ss_cold_rclow lands between
codes 1 and 2 with the largest error (2.49%). ff_hot_rchigh trims at code
15, outside the planned window of codes 1 to 14 (fc(14) is 987 kHz there),
because the spread of the cutoff at one code between ss_cold_rclow and
ff_hot_rchigh uses up the DAC's range. Part of that spread is the bias
current's drift with the supply (4.0% from 1.62 to 1.98 V at tt, schematic
bias, design notes, section 2.4), which the cascoded bias of the next work
removes. The case stands in signoff/pending.

With the 27 C code held, the cutoffs at -40 and 85 C are given below in kHz
(the same run).

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rclow
     - ff_hot_rchigh
   * - -40 C
     - 1042
     - 1059
     - 1049
     - 1017
     - 1086
   * - 85 C
     - 928
     - 937
     - 956
     - 932
     - 943

8. Corner crossings
===================

Every bench of the sign-off ran once, outside CI, at five crossings of the
specification's ranges (``make crossings``, transistors, cores extracted,
bias and DAC as schematics, model rows fitted from the extracted cores).
The crossings are given below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistor and MIM
   * - ss_cold_hv
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_lv
     - ff
     - 1.62
     - 85
     - low
   * - sf_lv
     - sf
     - 1.62
     - 27
     - nominal
   * - fs_lv
     - fs
     - 1.62
     - 27
     - nominal
   * - ff_cold_rclow
     - ff
     - 1.8
     - -40
     - low

ff_cold_rclow is the kink's worst corner. Fast and cold gives the lowest
overdrive at a given current, and a low MIM value trims to the least
current, so the triode devices run at their lowest overdrive there. The
table gives every figure at each crossing. Rows over mismatch give the
worst of 20 samples.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_cold_hv
     - ff_hot_lv
     - sf_lv
     - fs_lv
     - ff_cold_rclow
   * - trim code
     - 13
     - 2
     - 7
     - 7
     - 1
   * - cutoff error, % (4)
     - 0.18
     - 3.11
     - 0.96
     - 0.93
     - 1.51
   * - cutoff error, code held, % (10)
     - 8.00
     - 7.52
     - 6.53
     - 7.16
     - 5.64
   * - ripple, dB (1.5)
     - 1.03
     - 1.10
     - 1.01
     - 1.07
     - 1.15
   * - HD3 at 400 mVpp, dBc (-40, -45 at tt)
     - -53.7
     - -63.2
     - -73.3
     - -63.2
     - -52.6
   * - worst HD3 of 50 to 400 mVpp, dBc (-62 at tt)
     - -53.7
     - -59.4
     - -62.1
     - -63.2
     - -52.6
   * - noise, uVrms (120 at tt)
     - 74.5
     - 119.7
     - 103.0
     - 95.7
     - 78.2
   * - supply rejection, dB (45)
     - 69.8
     - 55.2
     - 60.3
     - 61.4
     - 70.5
   * - CMFB margin, deg (50)
     - 70.1
     - 60.2
     - 67.5
     - 63.4
     - 60.3
   * - start-up gain, dB (within 0.5)
     - 0.11
     - -0.01
     - -0.05
     - 0.05
     - 0.23
   * - power, mW (1.0 at tt)
     - 0.932
     - 0.822
     - 0.802
     - 0.807
     - 0.520
   * - passband gain, dB (within 0.3)
     - 0.06
     - 0.01
     - -0.05
     - 0.04
     - 0.18
   * - 4 MHz attenuation, dB (30)
     - 40.1
     - 42.1
     - 42.0
     - 41.5
     - 41.5
   * - output CM, mV (50)
     - 19.7
     - 20.1
     - 22.2
     - 17.6
     - 16.2
   * - offset, mV (20, stretch)
     - 19.6
     - 19.6
     - 21.5
     - 18.1
     - 18.2
   * - model cutoff, % (3)
     - 1.05
     - 1.97
     - 1.37
     - 2.02
     - 1.13
   * - model HD3, dBc (-45)
     - -53.2
     - -64.2
     - -66.3
     - -60.9
     - -51.3
   * - model_track, dB (3)
     - 0.48
     - 1.00
     - 7.01
     - 2.26
     - 5.45

Every bench that searches the code picks the same one at each crossing.
The bracketing steps are 2.7, 6.8, 3.6, 3.9 and 6.5% and fc(14)/fc(1) is
1.692, 1.650, 1.672, 1.674 and 1.663 in the order of the table. Every row
that applies at every corner is met at every crossing, the stretch supply
rejection included. The stretch offset row is missed at sf_lv (21.5 mV,
sample 14). The 100 kHz gain reads between -0.05 and 0.18 dB and the
start-up gain between -0.05 and 0.23 dB. Among the rows that the
specification sets at tt, the noise reads 119.7 uVrms at ff_hot_lv, inside
the 120 uVrms that applies at tt, and the worst HD3 over amplitude misses
the -62 dBc of hd3_sweep at three crossings, by most at ss_cold_hv and
ff_cold_rclow, where the cold triode devices run at a low overdrive. The
power reads 0.932 mW at ss_cold_hv, inside the 1.0 mW row and over the
0.90 mW target. model_track misses at sf_lv and ff_cold_rclow. ff_hot_lv
lands between codes 1 and 2 (a 6.8% step) with the largest cutoff error,
3.11%.

At ss_cold_hv, fs_lv and ff_cold_rclow the worst HD3 over amplitude is the
400 mVpp point, as at ss_cold and ss_cold_rclow. At ff_hot_lv and sf_lv it
lies at a smaller amplitude.

9. Mismatch and supply rejection
================================

Supply rejection, output common mode and offset run 20 fixed-seed mismatch
samples, with each finger of the three extracted cores drawing its own
mismatch (``signoff run signoff/filter.toml``, transistors, cores
extracted). Supply rejection is read with a 50 mV tone at 100 kHz on vdd,
at code 8 and with the inputs at rest. Output common mode and offset are
taken at codes 0, 8 and 15. The table gives the worst sample at each
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply rejection (dB, sample)
     - Output common mode (mV, sample)
     - Offset (mV, sample)
   * - tt
     - 67.5 (14)
     - 16.8 (12)
     - 19.8 (14)
   * - ss_cold
     - 65.0 (14)
     - 26.4 (12)
     - 19.5 (14)
   * - ff_hot
     - 70.0 (14)
     - 25.5 (16)
     - 19.9 (14)
   * - ss_cold_rclow
     - 63.4 (14)
     - 30.3 (12)
     - 19.6 (14)
   * - ff_hot_rchigh
     - 59.0 (4)
     - 22.1 (15)
     - 19.7 (14)

Sample 14 gives the worst offset at every corner and the worst supply
rejection at four of the five. Sample 4 gives the worst rejection at
ff_hot_rchigh (sample 14 reads 60.0 dB there) and the next worst at tt,
ss_cold and ss_cold_rclow. The offset of sample 14 hardly moves with the
corner (19.5 to 19.9 mV), while the rejection of that same offset falls
from 70.0 dB at ff_hot to 60.0 dB at ff_hot_rchigh. Every figure meets its
limit, the stretch rows included, the offset by 0.1 mV. The worst offset
was 11.9 mV on the 0.135 cells. The offsets of the 20 samples at tt on the
two designs do not follow each other, so the samples draw their mismatch
anew on the redrawn cells (design notes, section 2.23).

A supply tone reaches the differential output only through the DC
differential level that mismatch leaves on the ladder's nodes. The loads of
every core have their sources and n-wells on vdd, while the CMFB holds their
drains at the node's common mode, so nearly the whole tone appears across
their Vsd. Their output conductance changes with Vsd, so the ladder's gain
follows the supply, and a node that carries a DC offset passes it to the
output modulated by the tone. A matched filter rejects the tone by 82 to
85 dB. The loads run closest to their saturation edge at ff_hot_rchigh (low
supply, highest code), where their conductance changes fastest with Vsd,
and the same offset there costs about 10 dB more rejection than at tt. The
loads and input pairs of kgf_core and the input pairs of kgf_core_t1 make
most of the offset and carry most of the rejection. The bias, the DAC, the
CMFB and the bias lines each move the rejection by less than 1 dB. These
figures come from ``python3 benches/filter_checks.py psrr_path`` (part of
``make checks``, transistors, cores extracted) on the cells at a ratio of
0.14 with the earlier one-unit vtail diode, not on the redrawn cells.

The same path acts on any DC differential level at the input. With no
mismatch, a DC input of 10, 30 and 100 mV gave 59.1, 49.6 and 39.0 dB at
ff_hot_rchigh and 69.3, 59.8 and 49.2 dB at tt in that check (AC at
100 kHz). The psrr rows hold the inputs at rest and do not see this. A
cascoded load or a smaller offset would act on the cause, and both change
the core.

10. Behavioural model
=====================

10.1 Model and agreement
------------------------

model/kgf_gm.va (Verilog-A, compiled by OpenVAF) describes one core by its
equations. The differential output current is G vd + Gk vd abs(vd) + G3
vd^3 + G5 vd^5. The term in vd abs(vd) is the kink of the kit's triode
devices, with a continuous slope so that Newton converges on it, and G3
and G5 are what the flattening leaves at the chosen triode ratio. A
conductance go joins the outputs, cin and cout load each input and output
to ground, and a conductance of 100 uS holds the output common mode at vcm
in place of the CMFB.

The model bench (benches/model.py) fits the model at each corner from the
core bench, run on each of the three extracted cells through the kit's bias
and DAC at the trimmed code. G is the measured slope at vd = 0, and Gk, G3
and G5 come from a least-squares fit to the static curve over abs(vd) up to
0.25 V. The bench then rebuilds the ladder from model cores with the same
MIM banks, wire loads, source and load. The model ladder's tail pins end in
1 GOhm, so it carries no ripple on vtail. The fitted parameters of the
signal core and the agreement with the transistors are given below
(``signoff run signoff/filter.toml``, model bench, model fitted from the
extracted cores, transistors with the cores extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rclow
     - ff_hot_rchigh
   * - trim code
     - 6
     - 14
     - 1
     - 1
     - 15
   * - G (uS)
     - 51.18
     - 61.62
     - 44.29
     - 47.14
     - 55.55
   * - Gk (uA/V^2)
     - 9.11
     - 8.35
     - 9.44
     - 5.35
     - 7.36
   * - G3 (uA/V^3)
     - -41.9
     - -63.9
     - -32.6
     - -44.1
     - -25.1
   * - G5 (uA/V^5)
     - 116
     - 216
     - 66
     - -26
     - 38
   * - go (uS)
     - 1.88
     - 2.26
     - 1.62
     - 1.67
     - 2.47
   * - cin, cout a side (fF)
     - 90.4, 105.8
     - 91.8, 109.4
     - 89.3, 102.1
     - 90.9, 108.2
     - 90.9, 105.8
   * - cutoff, transistors and model (kHz)
     - 984.0, 994.9
     - 1058.8, 1071.3
     - 956.1, 968.1
     - 1017.2, 1031.0
     - 943.1, 964.7
   * - cutoff difference
     - 1.11 %
     - 1.18 %
     - 1.25 %
     - 1.36 %
     - 2.29 %
   * - gain at 4 MHz, transistors and model (dB)
     - -42.22, -42.12
     - -40.11, -40.05
     - -43.03, -42.87
     - -41.26, -41.17
     - -42.76, -42.66
   * - HD3 at 100 mVpp, transistors and model (dBc)
     - -64.5, -63.9
     - -70.0, -70.0
     - -61.5, -61.3
     - -66.5, -71.9
     - -65.4, -65.4
   * - HD3 at 400 mVpp, transistors and model (dBc)
     - -67.8, -63.9
     - -53.6, -53.0
     - -64.7, -63.7
     - -49.9, -49.3
     - -64.2, -66.9
   * - model_track, larger difference (dB)
     - 3.86
     - 0.62
     - 0.97
     - 5.41
     - 2.70

The cutoffs above are at each corner's own temperature with the 27 C code
held. The model reads the cutoff 1.1 to 2.3% high and the response at
4 MHz within 0.17 dB. Its HD3 lies within
1.0 dB of the transistors' at seven of the ten points, and 2.7 dB off at
ff_hot_rchigh and 400 mVpp. Two points miss the 3 dB of model_track. At tt
and 400 mVpp the transistor filter sits in the null between the kink's
term and the odd terms (section 5), which the model places elsewhere, and
the model reads 3.9 dB high. At ss_cold_rclow and 100 mVpp the model reads
5.4 dB low. There the fitted kink term is the smallest of the five corners
and the fifth-order term is negative. The tail line's ripple at 100 mVpp is
too small to be the cause (5.0 uV at tt on the redrawn cells, ``python3
benches/filter_checks.py tail --corner tt``), and the cause has not been
found.

Four attempts at model_track are recorded in the design notes (sections
2.12 and 2.21). Output-conductance terms and a fitted common-mode path, on
the earlier identical-core terminations, read 9.9 and 10.0 dB at tt. The
fourth changed the circuit rather than the model. The model ladder has no
ripple on vtail, while the transistor filter's tail line carried a ripple
at twice the tone that moved its HD3 at 400 mVpp by up to 6.8 dB. The
vtail diode of four tail units cuts that ripple, and the transistor
filter's HD3 lies within 1.5 dB of its figure with the lines held by ideal
sources at every corner (``python3 benches/filter_checks.py tail``, cores at
a ratio of 0.14). On the redrawn cells the same check at tt reads 76.6 uV
of 2f ripple on vtail at 400 mVpp and an HD3 of -67.80 dBc with the DAC
against -67.68 dBc with the lines held. model_track stays in
signoff/pending.

10.2 Long records
-----------------

``make records`` (benches/records.py) runs long records on the model ladder
fitted at each corner (the cards of section 10.1) and on the transistor
filter at each corner. The transistor points come from the hd3 bench's
deck with only the source amplitude changed, at each corner's trimmed code
(``make records``, 2811 s, cores extracted). The table gives the transistor
filter's HD3 and THD in dBc at 100 kHz.

.. code-block:: text

   mVpp   tt (HD3 / THD)    ss_cold           ff_hot            ss_cold_rclow     ff_hot_rchigh
     50      -68.7 /  -68.4    -72.4 /  -72.0    -66.3 /  -66.0    -69.1 /  -68.6    -70.2 /  -69.8
    100      -64.5 /  -64.0    -70.0 /  -69.1    -61.5 /  -61.1    -66.5 /  -65.6    -65.4 /  -65.0
    200      -63.4 /  -62.0    -88.4 /  -70.2    -58.7 /  -57.9    -84.7 /  -66.7    -62.4 /  -61.7
    300      -70.4 /  -63.6    -61.0 /  -60.1    -59.6 /  -57.8    -57.6 /  -56.7    -62.7 /  -61.2
    400      -67.8 /  -61.8    -53.6 /  -53.4    -64.7 /  -59.1    -49.9 /  -49.7    -64.2 /  -61.3
    500      -58.5 /  -57.2    -49.5 /  -49.4    -71.1 /  -59.4    -43.9 /  -43.7    -62.4 /  -59.8
    600      -54.7 /  -54.3    -45.6 /  -45.5    -61.5 /  -57.8    -37.4 /  -36.9    -57.9 /  -56.7
    800      -47.1 /  -46.7    -34.2 /  -33.4    -53.8 /  -53.2    -24.6 /  -23.5    -51.7 /  -51.5

The dynamic range against the 10-bit ADC is the largest input whose THD
meets -61.96 dBc, in rms, over the input noise from 10 kHz to 1 MHz. The
table gives it on the transistors and on the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rclow
     - ff_hot_rchigh
   * - largest input, transistors (mVpp)
     - 389
     - 278
     - 89
     - 242
     - 188
   * - input noise (uVrms)
     - 101.1
     - 75.2
     - 122.9
     - 80.2
     - 117.3
   * - range, transistors (dB)
     - 62.7
     - 62.3
     - 48.1
     - 60.6
     - 55.1
   * - range, model (dB)
     - 55.8
     - 62.1
     - 47.8
     - 60.8
     - 55.3

At tt the range on the transistors meets the plan's 62 dB with 62.66 dB
(55.5 dB on the 0.135 cells). THD meets -61.96 dBc up to 300 mVpp and
crosses it between 300 and 400 mVpp. Note that THD at 200 mVpp reads
-62.02 dBc, only 0.06 dB inside the limit, so the tt figure rests on that
point. The model's range at tt is lower because its THD misses the limit at
200 mVpp (-61.64 dBc).

The table gives the model ladder's THD (harmonics 2 to 9) in dBc at
100 kHz against the input amplitude at the five corners (``make records``,
model fitted from the extracted cores). The model's static terms are fitted
for abs(vd) up to 0.25 V, which the input cores reach at 500 mVpp, so the
model is extrapolated above that, and only transistor records should be
used there.

.. list-table::
   :header-rows: 1

   * - Input (mVpp)
     - 50
     - 100
     - 200
     - 300
     - 400
     - 500
     - 600
     - 800
   * - tt
     - -67.7
     - -63.4
     - -61.6
     - -62.9
     - -60.3
     - -55.7
     - -52.9
     - -51.4
   * - ss_cold
     - -71.6
     - -69.0
     - -69.4
     - -59.4
     - -52.8
     - -49.0
     - -47.1
     - -46.8
   * - ff_hot
     - -65.6
     - -60.8
     - -57.7
     - -57.6
     - -58.7
     - -58.1
     - -55.6
     - -52.5
   * - ss_cold_rclow
     - -73.1
     - -70.8
     - -68.4
     - -56.7
     - -49.2
     - -43.6
     - -39.1
     - -31.3
   * - ff_hot_rchigh
     - -69.8
     - -65.0
     - -61.8
     - -61.7
     - -62.3
     - -60.6
     - -57.1
     - -52.1

The model's HD3 at tt is -68.1, -63.9, -63.1, -68.9 and -63.9 dBc from 50
to 400 mVpp. The model's THD first misses the 10-bit ADC's ideal SQNR of
61.96 dB at 100 mVpp at ff_hot, at 200 mVpp at tt and ff_hot_rchigh, and at
300 mVpp at ss_cold and ss_cold_rclow. Where the model and the transistors
part (section 10.1), the transistor figure holds.

The kink that sets the distortion below 400 mVpp belongs to the kit's BSIM4
model of the triode devices. The source-referenced nfet_01v8_lvt model has
a conductance corner where a device conducts through Vds = 0, so the
core's HD3 grows by about 6 dB for each doubling of the amplitude, where a
cubic would give 12 dB. No model that passes the Gummel symmetry test is
available to this project, so what silicon does below 400 mVpp is not
simulated here.

A 65536-point coherent record of the model ladder at tt (10 MHz, 653
cycles of 99.64 kHz, no window) puts the tone in one bin. HD3 is
-63.95 dBc at 100 mVpp and -63.96 dBc at 400 mVpp, and THD -63.42 and
-60.34 dBc. The floor, -92.5 and -80.4 dBc summed over every other bin, is
set by the kink term's odd harmonics above the ninth, the eleventh the
largest (model, ``make records``).

.. image:: figures/model_spectrum.png

11. Layout
==========

The core and its two terminations are drawn by one Magic Tcl script
(layout/kgf_core.tcl) from the kit's device generators and one size table
with a column for each cell. The table gives the drawn sizes as fingers a
side by finger width over length, in um. They equal the schematics.

.. list-table::
   :header-rows: 1

   * - Group
     - kgf_core
     - kgf_core_t1
     - kgf_core_t3
   * - Loads (pfet_01v8_lvt)
     - 27 x 1.5/1.5
     - 36 x 1.47/1.5
     - 11 x 1.52/1.5
   * - CMFB diode (pfet_01v8_lvt), fingers
     - 3 x 1.5/1.5
     - 4 x 1.47/1.5
     - 1 x 1.86/1.5
   * - Input pair (nfet_01v8_lvt), A B B A
     - 2 x 3.5/1
     - 2 x 4.57/1
     - 2 x 1.45/1
   * - Triode devices (nfet_01v8_lvt), fingers per input
     - 2 x 1.93/4
     - 2 x 2.51/4
     - 1 x 1.45/4
   * - Tails (nfet_01v8)
     - 9 x 16/4
     - 12 x 15.68/4
     - 4 x 14.94/4
   * - CMFB pairs (nfet_01v8_lvt)
     - 1/2
     - 1.31/2
     - 0.42/2
   * - CMFB tails (nfet_01v8)
     - 4/2
     - 5.22/2
     - 1.66/2

t3 has one triode finger per input, because two narrow fingers (0.77 um in
a first drawing) lie in another width bin than the core's and spread Gt3/G
over the corners (5.3% against 1.5%, schematics). Its
triode finger is narrower than a pure scale because its narrow input units
would otherwise put its flat-Gm ratio above the core's. Every width is on
the 0.01 um grid on which the kit's generator draws.

The rows are stacked from a vss rail at the bottom to a vdd rail at the
top, each a string of abutted single-finger devices. The loads are folded
into two rows in one n-well, and the tails take the middle of the cell
because L = 4 holds down their flicker noise. The cells measured as
follows (area as ``signoff run signoff/core.toml`` reports it, width and
height from the bounding box of each GDS of that run, wiring as the
extracted capacitance that the run sums).

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
     - Wiring (fF)
   * - kgf_core
     - 61.53
     - 68.06
     - 4188
     - 401.9
   * - kgf_core_t1
     - 79.43
     - 69.66
     - 5533
     - 481.8
   * - kgf_core_t3
     - 33.45
     - 63.72
     - 2131
     - 226.6

The rows of every cell are matched as follows.

.. list-table::
   :header-rows: 1

   * - Row
     - Arrangement
   * - Loads
     - two rows in one n-well inside an n-tap ring, ML1 and ML2 sharing the
       drain strips in turn with dummies at both ends, the lower row starting
       on outn and the upper on outp so that their centroid errors cancel
   * - CMFB diode
     - its fingers in their own island at the end of the upper load row,
       with a dummy at each end
   * - Input pair
     - M1A, M2A, M2B, M1B as four islands in common-centroid order, each
       with a dummy at both ends, inside a p-tap ring around the nfet rows
   * - Triode devices
     - two fingers per input (kgf_core, kgf_core_t1) as M3A, M4A, M4B, M3B
       in one diffusion (s1 A s2 B s1 B s2 A s1), one finger per input
       (kgf_core_t3) as s1 A s2 B s1, dummies at the ends, gates on the
       input pair's inp and inn tracks
   * - Tails
     - two interdigitated rows with dummies at the ends, the upper row
       starting on s2 so that the two rows' centroid errors cancel, a
       p-tap bar above each row
   * - CMFB
     - a cross-coupled quad, the outp and outn devices on one diagonal and
       the two vcm devices on the other

Every row but the upper load row is mirrored about the centre line, and s1,
s2, outp and outn each rise on a pair of metal-3 columns placed
symmetrically about it. The inputs, cmi and vbias are on the left edge,
vtail on a metal-3 column beside them, and the outputs, cmo and vcm on the
right, so cores in a row join their nodes with straight tracks. The
extracted wiring on the signal nets is given below in fF
(the netlists of ``signoff run signoff/core.toml``, every capacitor on the
net summed).

.. list-table::
   :header-rows: 1

   * - Net
     - kgf_core
     - kgf_core_t1
     - kgf_core_t3
   * - outp, outn
     - 46.9, 45.4
     - 54.5, 53.4
     - 28.8, 29.1
   * - inp, inn
     - 11.8, 11.8
     - 13.6, 13.6
     - 7.5, 7.1
   * - cmo, cmi
     - 22.4, 66.1
     - 24.3, 86.8
     - 16.6, 28.6
   * - s1, s2
     - 60.9, 56.0
     - 64.4, 59.5
     - 33.2, 29.4

s1 carries 4 to 5 fF more than s2 in every cell, from the triode row's
extra s1 strip. ``signoff run signoff/core.toml`` on the redrawn cells finds
no DRC error (KLayout and Magic's full rules), and LVS matches each cell
uniquely with 26 devices, 15 nets and 11 pins a side.
The plot below shows kgf_core, kgf_core_t1 and kgf_core_t3 from left to
right, each with the loads' n-well and its two rows at the top, the input
pair and triode rows below it, the two tail rows in the middle and the CMFB
at the bottom (``make layout-plot`` on the drawn cells).

.. image:: figures/kgf_core_layout.png

The ladder's capacitors and wiring are not drawn. They carry estimated wire
loads, with the eight cores taken to stand in one row at a 56 um pitch.
The ladder holds 41.27 pF of differential capacitance and 50 pF a side of
grounded MIM, 57,275 um2 of MIM in all (``make fit``), against a target of
30,000 um2. The grounded MIM is what the CMFB margin needs with the
27 x 1.5/1.5 loads, whose gate area lowers the pole at cmi.

12. Verification status
=======================

CI runs ``bash .ci/run``, which installs the Python packages and runs
``make test``: pytest and ``signoff run`` on signoff/core.toml and
signoff/filter.toml. The status below comes from the runs of the two
sign-offs on the redrawn cells, not from one run of ``bash .ci/run``.
signoff/filter.toml ran with five jobs, with ``make crossings`` and ``make
records`` running beside it.

.. list-table::
   :header-rows: 1

   * - Run
     - Verdict
     - Checks
   * - ``signoff run signoff/core.toml``
     - SIGNOFF PASS
     - DRC and LVS of the three cells, core_hd3 and the layout fault, all
       passed
   * - ``signoff run signoff/filter.toml``
     - SIGNOFF OPEN
     - lock 2 of 2, spec 18 of 19 items (model_track missed) in 1937 s,
       faults 3 of 3 in 1062 s

signoff/filter.toml is open on the own row model_track alone, which stands
in signoff/pending. Every locked row is met at the five corners.

The planted faults below are each applied to a copy of the project and must
fail the named item. On the redrawn cells signoff/filter.toml catches all
three filter faults and signoff/core.toml the layout fault. The figures in
the table were read on the redrawn cells, the filter's in the faults check of
``signoff run signoff/filter.toml`` (transistors with the patched,
extracted cores, and the model fitted from them) and the layout fault's in
``signoff run signoff/core.toml``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Fails
     - Caught by
   * - start-up device's drain disconnected (tests/faults/startup_drain_open.patch)
     - startup
     - the 100 kHz gain out of its window at every corner, -96.8, -132.1,
       -73.3, -128.9 and -77.7 dB at tt, ss_cold, ff_hot, ss_cold_rclow and
       ff_hot_rchigh
   * - triode devices in series in all three cells, schematic and layout
       (tests/faults/series_triode.patch)
     - hd3
     - -27.5 dBc at ss_cold, every corner trimming at code 15 (tt -49.2,
       ff_hot -46.7, ss_cold_rclow -46.3, ff_hot_rchigh -43.3 dBc)
   * - the same
     - model_hd3
     - -26.9, -43.6 and -43.2 dBc at ss_cold, ff_hot and ff_hot_rchigh
       (tt -47.8, ss_cold_rclow -51.4 dBc)
   * - one triode gate of kgf_core drawn to the wrong input
       (tests/faults/triode_gate_layout.patch)
     - core LVS
     - 7 lvt nfets in the layout against 8 in the schematic

The series wiring lowers G, so the trim search stops at code 15 with the
cutoff between 316 and 589 kHz, and its HD3 is caught at ss_cold alone.
Applied to a detached copy of the redrawn cells, the series patch passes DRC
on all three cells, and LVS matches each with 26 devices and 16 nets a side.

signoff/pending, which CI prints, holds the items below.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Reason
   * - model_track (own row)
     - 3.86 dB at tt and 5.41 dB at ss_cold_rclow against 3 dB, met at the
       other three corners, and 7.01 dB at sf_lv and 5.45 dB at
       ff_cold_rclow
     - the four-term static model has no term for the depth of the
       transistor filter's HD3 nulls, and the four-unit tail diode does not
       act at 100 mVpp (section 10.1)
   * - noise_target (stretch)
     - 101.1 uVrms against 80 uVrms at tt
     - the tails' flicker noise and the loads keep the core's noise factor
       near 11 against 8
   * - mim_area
     - 57,275 um2 against a 30,000 um2 target
     - the grounded MIM (28, 14 and 8 pF a side) that the CMFB margin needs
       with the 27 x 1.5/1.5 loads
   * - cmfb_target
     - 59.2 deg at ff_hot against the plan's 60 deg (the locked 50 deg is
       met at every corner)
     - the loads drawn in two rows carry more wiring on cmi than the
       schematics on which the grounded MIM was sized
   * - trim_window
     - ff_hot_rchigh trims at code 15, outside codes 1 to 14 (fc(14) is
       987 kHz)
     - the spread of the cutoff at one code between ss_cold_rclow and
       ff_hot_rchigh uses up fc(14)/fc(1) of 1.65 to 1.78 at the corners
       and crossings (sections 7 and 8)
   * - offset_crossings
     - stretch row output_offset missed at the crossing sf_lv (21.5 mV
       against 20 mV)
     - sample 14 sets the worst offset everywhere, 19.5 to 19.9 mV at the
       five corners (sections 8 and 9)
   * - bias_startup, dac_monotonic
     - not built
     - locked rows of the drawn bias and DAC, which are not drawn yet
   * - ladder_pass, macro_pass
     - not built
     - locked rows of the drawn ladder and of the macro with its LEF, which
       are not drawn yet
