==========================
Design notes of the filter
==========================

Every figure below names the command that produced it and says whether the
core in it was the schematic or the extracted layout. The bias and the DAC
are schematics everywhere. Every run uses the sign-off's ngspice set-up
(``set ngbehavior=hsa``, one thread), either through ``signoff sim`` or
through benches/spiceinit/.spiceinit.

1. Core
=======

The core is a Krummenacher-Joehl transconductor with its own continuous-time
common-mode feedback. The table below gives its devices. Every size was set
on the schematic at tt and checked at ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Reason
   * - Input pair
     - nfet_01v8_lvt
     - 2 x 3.5/1 a side
     - Vov near 0.15 V at 27 uA, which the triode devices share, two units
       for a common-centroid layout
   * - Triode devices
     - nfet_01v8_lvt
     - 2 x 1.89/4, one device per input
     - ratio 0.135 to the input pair for the lowest worst filter HD3 over
       amplitude, L = 4 halves the kit model's kink (section 2.16)
   * - Tails
     - nfet_01v8
     - 144/4, 9 fingers
     - fingers equal to the DAC's 16/4 unit, L = 4 quarters their flicker
       noise, 68 mV over Vdsat at ss_cold
   * - Loads
     - pfet_01v8_lvt
     - 13.5/1, 9 fingers
     - Vsdsat near 0.21 V, L = 1 between the cmi pole and the loads' flicker
       noise and go (section 3.16)
   * - CMFB pairs
     - nfet_01v8_lvt
     - 1/2
     - low gm keeps the loop's unity gain under the cmi pole
   * - CMFB tails
     - nfet_01v8
     - 4/2
     - one CMFB unit on vbias, so the CMFB current follows the trim code
   * - CMFB diode
     - pfet_01v8_lvt
     - 1.3/1
     - ratio 10.4 to each load centres the output common mode (section 3.20)

The ladder fit (``make fit``) runs the core bench benches/core_fit.sp at tt
on the extracted core, with kgf_bias and kgf_trim_dac at the typical code 6.
It reads G, go, the phase of G and the core's capacitances, fits the lossy
ladder to the ideal one and writes spice/kgf_ladder_params.spice. The
magnitude alone fixes only four of its five values, so the fit pulls the two
terminations weakly towards full loss absorption. The termination tails are
first set from Gt/G through G ~ I^0.61, the law of the core table in
section 2.2. Gt1 and Gt3 are then measured on their own cores, biased by the
DAC at those ratios, and the ratios are corrected until both agree with the
fit within 0.3%. The last fit settled at Gt1/G = 1.232 and Gt3/G = 0.598 in
two rounds (tails 1.456 and 0.411 of the signal tail), with a worst
magnitude error of 0.10 dB. Every node also carries grounded MIM (12, 7 and
5 pF a side), which its common-mode loop needs and which is counted in the
differential value.

2. Block benches
================

2.1 Triode ratio and wiring
---------------------------

``make blocks`` sweeps I1 - I2 against the differential input (plus and minus
0.4 V) on the schematic core at tt, for the parallel and the series wiring of
the triode devices at three ratios of (W/L) triode to (W/L) input, with the
triode drawn as two 2 um fingers. HD3 is taken from the static curve at
0.2 V peak. The series form stays near -24 dBc whatever the ratio, while the
parallel form has its optimum near 0.167, which is the chosen ratio.

.. code-block:: text

   wiring    ratio  G(0) uS  HD3 dBc  Gm/Gm0 at vd = 0.1  0.2  0.3  0.4 V
   parallel   0.13    44.79    -44.1  1.049  1.082  1.076  0.826
   parallel   0.17    53.62    -62.9  1.029  1.009  0.902  0.520
   parallel   0.20    60.38    -48.1  1.012  0.951  0.766  0.338
   series     0.13    48.82    -23.7  0.839  0.364  0.071  0.059
   series     0.17    58.07    -23.6  0.834  0.362  0.060  0.034
   series     0.20    65.04    -23.5  0.830  0.360  0.054  0.022

The same sweep with the triode as one 1.5/1 device, the first cut, had its
optimum at 0.25. Split into two 0.75/1 fingers it stayed there (-91 dBc at
0.25, schematic, tt), but the corner spread grew (section 3.9).

.. image:: figures/core_flatness.png

2.2 Core against tail current
-----------------------------

The same target prints G, go/G, the noise factor F (input noise density
4kT F / G at 100 kHz) and HD3 of the output current from a 100 kHz transient
at 0.2 V peak, on the schematic at tt.

.. code-block:: text

   tail uA   G uS   go/G %   F      HD3 dBc
     13.0   37.96    2.02  12.09    -62.4
     18.0   46.69    2.10  14.67    -59.4
     22.5   53.55    2.17  16.69    -62.8
     28.0   61.07    2.26  18.82    -74.2
     36.0   70.87    2.37  21.27    -66.9

A fit of log G against log I over the table gives G ~ I^0.613. F is about
twice the planned budget of 8, because the tails and loads run at high gm
for their headroom. The filter's noise still meets its row (section 2.11).

2.3 Headroom at ss_cold
-----------------------

The core's operating point at ss_cold with -200 mV differential input (the
negative peak of 400 mVpp) is given below, from ``make blocks`` on the
schematic.

.. code-block:: text

   device      Vds V   Vdsat V  margin mV
   input        0.731    0.071       660
   triode       0.100    0.079        21
   tail         0.169    0.086        84
   load         0.720    0.120       600
   cmfb_pair    1.415    0.113      1302
   cmfb_tail    0.205    0.085       120
   source nodes s1 = 0.169 V, s2 = 0.270 V

The tails keep 84 mV over Vdsat, above the planned 50 mV, because the wider
input pair needs less gate drive. The triode device is meant to sit near
Vdsat.

2.4 Bias and DAC
----------------

The bias is a beta multiplier (K = 4) of nfet_01v8_lvt on a res_high_po
resistor of about 24 kOhm, with a weak always-on pull-up and a start-up
device that pulls the PMOS gate low until the loop runs. The DAC copies
Iref/8 into unit sources of nfet_01v8 2/6, with a base of 8 units and bits
of 1, 2, 4 and 8 units. Its sum is mirrored into one tail-unit diode for
each of vtail, vtail_t1, vtail_t3 and vbias. The benches in benches/blocks/
(``make blocks``) gave the figures below on the schematic, at code 8.

.. list-table::
   :header-rows: 1

   * - Corner
     - Iref (uA)
     - gm R of the reference device
     - Start-up current once up (uA)
   * - tt
     - 3.36
     - 0.910
     - 0.39
   * - ss_cold
     - 2.26
     - 0.913
     - 0.22
   * - ff_hot
     - 4.80
     - 0.897
     - 0.61

Iref moves by 5.0% from 1.62 to 1.98 V at tt, and the tail current by
7.3%, which moves the cutoff by 4.5% at one code (``signoff sim
signoff/filter.toml trim --corner tt --at vdd=1.62,1.8,1.98``, schematic).
Most of it comes from the drain voltage of the multiplier's K device, which
follows the supply. Doubling or quadrupling the lengths of the multiplier's
devices, or K = 16, cut the Iref drift to no better than 2.8%, so the drift
is left to the trim, which runs at the operating supply. Bias plus DAC draw
30 uA at tt, code 8.

2.5 Trim window at the corners and crossings
--------------------------------------------

The trim bench prints the cutoff of every code at 27 C. The table lists them
in kHz, with the extracted core (``signoff sim signoff/filter.toml trim
--corner tt,ss_cold,ff_hot`` and ``signoff sim benches/crossings.toml trim
--corner`` with the six crossings).

.. code-block:: text

   code     tt  ss_cold  ff_hot  ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh  sf_lv  fs_lv
      0    705      541     946         569        902            890            550    688    686
      1    758      584    1014         613        968            955            594    741    738
      2    809      624    1082         655       1033           1017            634    790    788
      3    859      662    1143         695       1092           1077            674    836    835
      4    904      698    1201         733       1148           1134            712    881    879
      5    948      733    1258         770       1202           1188            748    924    922
      6    990      766    1313         804       1255           1240            783    965    963
      7   1031      798    1367         838       1307           1289            815   1004   1004
      8   1068      829    1415         870       1353           1337            845   1043   1042
      9   1106      860    1463         903       1399           1386            876   1081   1082
     10   1144      888    1512         932       1446           1436            906   1114   1116
     11   1180      916    1560         961       1492           1484            936   1149   1152
     12   1213      946    1603         992       1532           1531            962   1184   1189
     13   1250      971    1651        1019       1578           1581            991   1215   1222
     14   1282      998    1693        1047       1618           1631           1016   1249   1257
     15   1316     1025    1738        1076       1661           1680           1043   1278   1291
   code      6       14       1          12          1              2             13      7      7

Every corner and crossing picks a code from 1 to 14. The step between the
two codes that bracket 1 MHz is 7.2% at ff_hot (codes 0 and 1), 6.8% at
ff_hot_lv, 6.5% at ss_cold_rclow and under 4.2% elsewhere, all within the
planned 7.5%. The window left is small at both ends: ff_hot picks code 0
once its cutoffs rise by 2.0%, and ss_cold picks code 15 once they fall by
1.1%. fc(14)/fc(1) at ss_cold is 1.71, and ff_hot and ss_cold lie 1.70 to
1.74 apart at one code.

The ladder fit puts the typical corner on the fitted code 6 whatever the
bias current, so the resistor sets only the current and the power. Where the
other corners land follows from the base of 8 units and from the spread
between the corners, which section 3.9 brought down from about 1.81 to
about 1.72. The
DAC was therefore kept as it was.

2.6 Start-up
------------

The start-up bench ramps the supply from 0 V in 200 us, with gmin at 1e-15
and every node starting at 0 V (uic). It reads the 100 kHz gain over the
last 3 periods of a 235 us run, from 205 to 235 us. The times below come
from the schematic, read from v(xdut.xbias.vbn) and the supply current on
copies of the deck of ``signoff sim signoff/filter.toml startup``, run to
500 us as drawn and with tests/faults/startup_drain_open.patch applied. A
bias counts as up when vbn reaches 90% of its clean value at the end of the
ramp, and the supply current when it reaches 90% of its value at 200 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clean bias up (us)
     - Clean supply current (us)
     - Without start-up device (us)
   * - tt
     - 133
     - 156
     - none by 500
   * - ss_cold
     - 152
     - 174
     - none by 500
   * - ff_hot
     - 120
     - 144
     - 258

The record opens 31 us after the slowest clean start and closes 23 us before
the leakage start. A bias resistor 10% shorter or longer moved these times
by less than 1 us. At ff_hot_lv and ff_hot_rchigh (1.62 V, 85 C) the faulty
bias starts later, at 330 us. The tone measurement prints pass_db as -200 dB
when the output tone lies below the resolution of the record. The planted
start-up fault (``signoff run signoff/filter.toml``, extracted core) reads
-83.5 to -134.9 dB over the three corners, so it fails the startup row by
value at every corner.

2.7 Node swing and common-mode step
-----------------------------------

``make checks`` at tt, on the extracted core, drives 400 mVpp differential
at 900 kHz. Node 1 swings 0.76, node 2 1.64 and the output 0.99 times the
input, and the output HD3 there is -51.4 dBc. A 1 uA common-mode current
step into both outputs at code 8 settles by 3.9 mV with 1.5% overshoot,
which agrees with the 69 to 71 degrees that the cmfb bench reads at tt.

2.8 Output common mode and offset under mismatch
------------------------------------------------

The outcm bench solves the operating point at codes 0, 8 and 15 and prints
the worst common-mode error from 0.9 V and the worst differential offset.
The output_cm row takes the worst of 20 fixed-seed mismatch samples at every
corner, against 50 mV. The specification sets no offset limit, so the offset
is recorded as the goal spec.output_offset, the worst sample of a stretch
row bounded at the ideal 0 mV. The table below comes from ``signoff run
signoff/filter.toml`` (extracted core), and the matched column from
``signoff sim signoff/filter.toml outcm --samples 0`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - CM error, matched, schematic (mV)
     - CM error, worst of 20, extracted (mV)
     - Offset, worst of 20, extracted (mV)
   * - tt
     - 7.4
     - 17.9
     - 16.7
   * - ss_cold
     - 4.4
     - 24.3
     - 16.4
   * - ff_hot
     - 16.4
     - 26.0
     - 17.0

The schematic core gave a worst offset of 30 to 31 mV. The extracted core
draws a mismatch for every finger, so its offset is lower.

2.9 Crossings
-------------

``make crossings`` runs every bench of signoff/filter.toml once at the six
crossings of benches/crossings.toml and prints one table, in about 26
minutes with 4 jobs. psrr and outcm run their rows' 20 mismatch samples
there, since a matched filter carries no differential supply tone. Every
other bench runs matched. The figures below come from the extracted core.

.. code-block:: text

   Figure (limit)                 ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh   sf_lv   fs_lv
   cutoff error % (4)                  0.82       3.21           1.71           0.88    0.41    0.36
   cutoff error held % (10)            6.33       7.25           4.51           6.59    5.09    4.79
   ripple dB (1.5)                     1.06       1.03           1.06           1.01    1.06    1.01
   HD3 dBc (-40, -45 at tt)          -49.78     -57.14         -44.98         -64.42  -58.20  -60.99
   noise uVrms (120 at tt)            82.07     118.78          85.54         113.00   99.78   98.68
   PSRR dB, worst of 20 (45)          68.24      58.67          64.16          59.78   60.54   61.87
   CMFB margin deg (50)               71.00      69.11          68.17          71.83   70.40   70.26
   start-up dB (0.5)                   0.12      -0.19           0.15          -0.33   -0.06   -0.16
   power mW (1.0 at tt)                0.86       0.64           0.49           0.93    0.72    0.72
   passband gain dB (0.5 at tt)        0.12      -0.15           0.16          -0.31   -0.03   -0.15
   4 MHz attenuation dB (30)          40.68      43.21          40.78          42.92   41.44   41.34
   output CM mV, worst of 20 (50)     20.90      20.29          23.41          18.47   19.67   16.76
   offset mV, worst of 20 (none)      16.53      16.85          16.42          16.75   16.73   16.58
   trim code, every bench                12          1              2             13       7       7

No row that applies at every corner is missed at a crossing, and every bench
that searches the code picks the same one. The rows that the specification
sets at the typical corner alone come closest there: HD3 reads -45.0 dBc at
ss_cold_rclow (the typical limit is -45 dBc, the every-corner one -40 dBc),
noise 118.8 uVrms at ff_hot_lv and power 0.93 mW at ff_hot_rchigh. The
stretch row hd3_best (-50 dBc at tt) would miss at ss_cold_hv and
ss_cold_rclow. These cases stay recorded here, because no row applies there.

2.10 Layout of the core
-----------------------

The core is drawn in one cell by layout/kgf_core.tcl, 29.2 um by 40.2 um,
with its rows stacked from a vss rail at the bottom to a vdd rail at the
top. Each row is a string of abutted single-finger kit devices. Horizontal
metal-2 tracks run over the channels or between rows, and metal-3 columns
join the rows. The floorplan is the following.

.. list-table::
   :header-rows: 1

   * - Row
     - Arrangement
   * - Loads
     - one n-well inside an n-tap ring, ML1 and ML2 alternating drain by
       drain, the CMFB diode as a finger of the same unit in its own island
       of the well, dummies at both ends
   * - Input pair
     - M1A, M2A, M2B, M1B as four islands in common-centroid order, each
       with a dummy at both ends, inside a p-tap ring around the nfet rows
   * - Triode devices
     - M3A, M4A, M4B, M3B in one diffusion (s1 A s2 B s1 B s2 A s1), dummies
       at the ends, gates on the input pair's inp and inn tracks
   * - Tails
     - MT1 and MT2 in two rows as drain-sharing pairs, ABBA above and BAAB
       below, a common centroid in two dimensions
   * - CMFB
     - a cross-coupled quad (the outp and outn devices on one diagonal, the
       two vcm devices on the other), M5 and M6 sharing one source strip

Every row but the diode island is mirrored about the centre line, and s1,
s2, outp and outn each rise on a pair of metal-3 columns placed
symmetrically about it. outn carries about 2.7 fF more wire than outp,
because it runs on to the lower quad row, and s1 about 4.5 fF more than s2.
Dummies share diffusion with their neighbours, so each has its gate, source
and drain on that neighbour's net and LVS drops it as a shorted device.

The pins are placed as below, in um from the cell's lower-left corner. The
inputs and cmi lie on the left edge, the outputs and cmo on the right, so
cores placed in a row join their nodes by straight tracks.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - x
     - y
   * - inp, inn
     - metal 2
     - 0.33
     - 25.68, 26.28
   * - cmi
     - metal 2
     - 0.33
     - 35.16
   * - vbias
     - metal 2
     - 0.33
     - 8.10
   * - vtail
     - metal 3
     - 0.53
     - 18.00
   * - outn, outp, cmo
     - metal 2
     - 28.85
     - 37.78, 36.98, 36.18
   * - vcm
     - metal 2
     - 28.85
     - 1.63
   * - vdd, vss
     - metal 1
     - full width
     - top and bottom rails

``signoff run signoff/core.toml`` passes DRC (KLayout and Magic's full
rules), LVS (19 devices, 11 ports) and core_hd3 in about 10 s. The planted
layout fault draws M3's gate to inn and fails LVS. The extracted wiring adds
24 fF on outp, 27 fF on outn, 8 fF on each input, 14 fF on cmo and 15 fF on
cmi.

.. image:: figures/kgf_core_layout.png

2.11 The extracted core in the filter
-------------------------------------

kgf_core has its layout key in signoff/filter.toml, so every filter row
simulates the extracted core. The core bench of ``make fit`` read the
figures below at tt, code 6.

.. list-table::
   :header-rows: 1

   * - Core
     - G (uS)
     - go (uS)
     - Cin a side (fF)
     - Cout a side (fF)
   * - schematic
     - 55.70
     - 1.22
     - 42.3
     - 21.5
   * - extracted
     - 55.58
     - 1.22
     - 50.3
     - 50.6

The ladder keeps estimated wire loads on its own nets only. The eight cores
are taken to stand in one row at a 30 um pitch, ordered by node, and each
node is routed across its cores (4, 3 and 2 pitches) and on to its MIM bank
(100, 100 and 150 um, node 3 also to the pins) at 0.12 fF/um. That gives
26, 23 and 25 fF a side of routing, to which 2% of the floating MIM is added
for its bottom plate. The common-mode nets cm1 to cm3 run across the cores
that share them (120, 60 and 60 um), 14, 7 and 7 fF, split between cmo and
cmi. The ladder was refit on the extracted core. The core bench of
signoff/core.toml then reads g_us = 55.62 uS at tt, within 0.1% of the
55.58 uS written in the ladder parameters.

The results of ``signoff run signoff/filter.toml`` on the extracted core are
in the README. With the schematic core and a fit on it, code 6 read 992 kHz
at tt. With the extracted core and its own fit it reads 990 kHz.

2.12 Verilog-A model of the core
--------------------------------

model/kgf_gm.va describes one core by its equations. The differential
output current G vd + G3 vd^3 flows into outp and out of outn, a
conductance go joins outp and outn, cin and cout load each input and output
to ground, and a conductance gcm (100 uS) holds the output common mode at
vcm in place of the CMFB. It is continuous-time, and ``make model`` compiles
it with OpenVAF into build/model/kgf_gm.osdi, which every model deck loads
with pre_osdi.

The model bench (benches/model.py, a command bench of signoff/filter.toml)
runs at each corner in four steps:

1. The one trim search picks the code on the transistor filter at 27 C, and
   the cutoff is measured at the corner's own temperature with that code
   held.
2. The core bench (benches/include/core_cells.inc, also used by the ladder
   fit) runs the extracted core through kgf_bias and kgf_trim_dac at that
   code and temperature, with one core on each of the vtail, vtail_t1 and
   vtail_t3 lines. G comes from a 20 mV sweep, go from a 20 mV sweep of the
   held outputs, cin and cout from a 1 MHz AC run. G3 is set so that the
   cubic gives the core's own third harmonic at 0.2 V peak, the input peak
   of the hd3 row, from a sweep of plus and minus 0.3 V.
3. The same core bench runs on the model cores, and the bench stops if any
   parameter comes back more than 1% off (it comes back within 0.001%).
4. The ladder of spice/kgf_ladder.spice is rebuilt with each kgf_core
   replaced by the model core of its tail line, with the same MIM banks,
   wire loads, source and 1 pF loads, at the corner's temperature. Its
   cutoff gives fc_diff_pct, and a 400 mVpp transient at 100 kHz gives
   model_hd3_dbc.

The fitted parameters and the comparison below come from ``signoff sim
signoff/filter.toml model --corner tt,ss_cold,ff_hot`` on the extracted
core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - trim code
     - 6
     - 14
     - 1
   * - G, signal / t1 / t3 (uS)
     - 55.58 / 68.34 / 33.24
     - 65.82 / 80.85 / 38.10
     - 48.31 / 59.46 / 29.37
   * - G3, signal / t1 / t3 (uA/V^3)
     - 2.49 / -3.05 / -1.18
     - -6.24 / -16.94 / -22.88
     - 7.40 / 4.18 / 4.59
   * - go, signal / t1 / t3 (uS)
     - 1.219 / 1.602 / 0.658
     - 1.409 / 1.834 / 0.746
     - 1.067 / 1.408 / 0.587
   * - cin, signal (fF)
     - 50.3
     - 51.2
     - 49.6
   * - cout, signal (fF)
     - 50.6
     - 54.4
     - 46.9
   * - cutoff, transistors (kHz)
     - 990.2
     - 1051.2
     - 965.6
   * - cutoff, model (kHz)
     - 998.0
     - 1060.2
     - 975.5
   * - fc_diff_pct (model_cutoff, at most 3 %)
     - 0.79
     - 0.86
     - 1.03
   * - gain at 4 MHz, transistors / model (dB)
     - -41.97 / -41.80
     - -40.49 / -40.37
     - -42.51 / -42.32
   * - HD3 at 400 mVpp, model (dBc)
     - -62.5
     - -53.1
     - -60.3
   * - HD3 at 400 mVpp, transistors, hd3 bench (dBc)
     - -58.7
     - -50.1
     - -57.9

The model reads the cutoff 0.8 to 1.0% high at every corner, and the
response at 4 MHz within 0.2 dB, which is the second point of comparison.
The model's HD3 lies 3 to 4 dB below the transistors'. The cubic holds only
the cores' transconductance, so distortion from elsewhere in the transistor
filter (output conductance, CMFB, junction capacitance) is left out. Which of
these makes up the difference was not separated. The long records in
section 2.14 show where the cubic stops following the transistors.

2.13 Series-wiring fault
------------------------

tests/faults/series_triode.patch wires the triode devices in series between
the sources, M3 (gate inp) from s1 to a new node mid and M4 (gate inn) from
mid to s2, in xschem/kgf_transconductor.sch and in layout/kgf_core.tcl
alike (the triode strips become s1 s1 mid s2 mid s1 s1, with mid on the
spare track below s2). On a patched clone, ``signoff run
signoff/core.toml`` passed DRC and LVS (netgen: 26 devices and 16 nets a
side, one net more than the clean core), and core_hd3 read -25.5, -21.7 and
-28.5 dBc at tt, ss_cold and ff_hot against -64.0, -64.9 and -56.7 dBc for
the parallel form. The series devices also lower G (28.6 uS at tt and code
15, against 55.6 uS for the clean core at code 6), so the trim search stops
at code 15 with the cutoff at 0.49 MHz.

On the same clone, ``signoff sim signoff/filter.toml hd3 --corner
tt,ss_cold,ff_hot`` read -38.3, -23.8 and -40.8 dBc, so the hd3 row fails by
value at tt and ss_cold. ff_hot stays just inside -40 dBc, because the
filter there runs far below its cutoff. ``signoff sim signoff/filter.toml
model --corner tt`` read G3 = -56.0 uA/V^3 for the signal core (2.5 uA/V^3
clean) and model_hd3_dbc = -38.8 dBc, which fails the model_hd3 row. Both
[[fault]] entries of signoff/filter.toml use the patch, built by ``make
netlist layout``.

2.14 Long records on the model
------------------------------

``make records`` runs benches/records.py. At each corner it fits the model
with ``signoff sim signoff/filter.toml model --corner CORNER`` and copies the
fitted .model cards, the corner header and the model ladder into
build/records/CORNER/. Every record then runs on those copies, and each
table in build/records/ lists the corner and the cards it used. The cards
are those of section 2.12 (trim code 6 at tt, 14 at ss_cold and 1 at
ff_hot). The whole target took 381 s with two single-thread runs at a time,
and no run failed.

2.14.1 Distortion against amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model ladder is driven at 100 kHz and measured over the last three
periods of a 50 us transient, as in the hd3 bench, with THD taken over
harmonics 2 to 9. The transistor points are taken at tt from the hd3
bench's deck of ``signoff sim signoff/filter.toml hd3 --corner tt`` (core
extracted), with only the source amplitude changed, and are measured as
that bench's post does (``measure.hd3 --f0 100e3 --periods 3``). The table
gives HD3 and THD in dBc.

.. code-block:: text

   input    model HD3                 model THD   transistors, tt
   mVpp     tt      ss_cold  ff_hot   tt          HD3      THD
     50    -98.60   -89.55   -96.37   -98.60     -64.47   -64.18
    100    -86.56   -77.49   -84.34   -86.56     -59.67   -59.29
    200    -74.51   -65.40   -72.31   -74.51     -57.00   -56.21
    300    -67.47   -58.26   -65.29   -67.47     -58.81   -56.62
    400    -62.46   -53.12   -60.33   -62.46     -58.71   -55.60
    600    -55.40   -45.68   -53.38   -55.40     -40.91   -40.64
    800    -50.37   -40.07   -48.52   -50.37     -33.27   -32.41
   1000    -46.45   -35.32   -44.81   -46.45          -        -
   1200    -43.23   -30.89   -41.85   -43.23     -20.00   -18.81

On the model, HD3 rises by 12 dB for each doubling of the input, as a cubic
must, and THD equals HD3 within 0.05 dB. The 400 mVpp points repeat the
model bench's model_hd3_dbc and the hd3 bench's -58.71 dBc exactly.

The transistors follow another curve. Their HD3 stays between -57 and
-60 dBc from 100 to 400 mVpp, rises by 18 dB from 400 to 600 mVpp and
reaches -20 dBc at 1.2 Vpp. The model meets them only at 400 mVpp (3.8 dB
low), where G3 is fitted, and reads 9 to 34 dB low at every other
amplitude. The small-signal distortion belongs to the circuit and not to
the integrator: the 100 mVpp run with a 2 ns maximum step reads -59.669
dBc against -59.668 dBc at 10 ns, and the 50 and 400 mVpp runs with a 2 ns
step and reltol 1e-5 read -64.47 and -58.71 dBc, as at the bench's
settings.

The cause lies in the core. A one-off analysis of the core bench's sweep
at tt (cores.raw of the model run, taken at other peaks in the way
benches/model.py takes it at 0.2 V) gives the signal core's own HD3 as
-52.6 dBc at 0.1 V peak and a null of -67 dBc near 0.2 V peak, where the
third- and fifth-order terms of the flattened Gm cancel. A cubic matched
at 0.2 V peak therefore sits on the null and carries a small G3 (G3/G =
0.045 /V^2 for the signal core). Above 0.3 V peak the core's Gm falls
steeply, which no cubic can follow. The model was left as fitted, so its
records hold near 400 mVpp only. A fifth-order term would be needed to
follow the transistors below that, and no polynomial follows them above
600 mVpp.

The figure shows the model (lines, benches/records.py amplitude at each
corner) and the transistors (points, hd3 bench deck at tt, core extracted).

.. image:: figures/hd3_amplitude.png

2.14.2 Distortion and node swing against frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model ladder is driven at 400 mVpp and measured over whole periods
covering at least 30 us after 20 us of settling (benches/records.py
frequency, tt). The peaks are the largest differential swings over those
periods, on the ladder's input, on its nets n1p/n1n and n2p/n2n, and on its
output.

.. code-block:: text

   f kHz   input mV  node 1 mV  node 2 mV  node 2/input  output mV  gain dB  HD3 dBc  THD dBc
     10     200.0      207.0      127.0        0.64        201.5     0.05    -60.98   -60.98
     20     200.0      206.8      127.1        0.64        201.4     0.05    -61.03   -61.03
     50     200.0      205.6      127.8        0.64        200.9     0.03    -61.39   -61.39
    100     200.0      201.7      130.1        0.65        199.2    -0.04    -62.46   -62.46
    200     200.0      187.3      138.6        0.69        193.4    -0.29    -64.54   -64.54
    400     200.0      145.3      168.1        0.84        181.4    -0.85    -66.86   -66.86
    600     200.0      106.8      217.0        1.09        181.3    -0.86    -72.11   -72.11
    800     200.0      116.2      294.7        1.47        197.1    -0.13    -68.26   -68.26
    900     200.0      152.2      328.9        1.64        199.4    -0.02    -66.71   -66.71

At 900 kHz node 2 swings 1.64 times the input and node 1 0.76 times, as on
the transistors (section 2.7). The model reads HD3 -66.7 dBc there and the
transistors -51.4 dBc. Node 2 at 329 mV peak drives cores x21 and x23 well
beyond the 0.2 V peak at which G3 was fitted, so the model's figure at
900 kHz is not to be relied on.

2.14.3 Coherent spectrum
~~~~~~~~~~~~~~~~~~~~~~~~

The model ladder's output is sampled at 10 MHz, 65536 points holding 653
cycles (f0 = 99.640 kHz), after 100 us of settling and without a window
(benches/records.py spectrum, tt). The transient runs with a 2 ns maximum
step, and ngspice's linearize places the samples on the grid. A cubic
spline through the same steps differs from them by at most -134 dBc of the
tone. The floor is the sum of every bin except DC, the tone and harmonics 2
to 9. The tone frequency is written with every digit, because rounding it
to ten digits made the tone leak into its neighbouring bins at -158 dBc.

.. code-block:: text

   input mVpp  HD3 dBc  THD dBc  floor dBc  floor dBc/bin  largest other bin dBc
      400      -62.45   -62.45   -175.8       -221.0          -184.2 (next to the tone)
     1200      -43.22   -43.22   -178.7       -223.8          -184.2 (next to the tone)

The tone stays in one bin, since its neighbours lie 184 dB below it. The
floor is numerical only, because the model has no noise. The figure shows
both spectra (model, benches/records.py spectrum, tt).

.. image:: figures/model_spectrum.png

2.14.4 Dynamic range against the 10-bit ADC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dynamic range is taken here as the largest differential input at 100
kHz whose THD stays at or below -61.96 dBc, in rms, over the integrated
input-referred noise. That limit is the ideal SQNR of a 10-bit ADC, so the
filter's distortion stays below the ADC's own quantisation noise, and no
ADC full scale needs to be assumed. The largest input is interpolated
linearly in dB against log amplitude between the points of section 2.14.1.

The noise comes from .noise of the transistor filter at tt, because the
model has no noise sources. The noise bench (``signoff sim
signoff/filter.toml noise --corner tt``) reads 100.4 uVrms over 10 kHz to
1 MHz. A copy of its deck adds a second .noise run to 10 MHz, which gives
111.6 uVrms at the output, or 112.2 uVrms referred to the input by the
100 kHz gain of 0.994.

.. code-block:: text

   THD from      noise band     largest input    noise    range   range - 61.96
                                mVpp   mVrms     uVrms     dB         dB
   model         10 kHz-1 MHz   411.7  145.5     100.4    63.23      +1.27
   model         10 kHz-10 MHz  411.7  145.5     112.2    62.26      +0.30
   transistors   10 kHz-1 MHz    68.5   24.2     100.4    47.65     -14.31
   transistors   10 kHz-10 MHz   68.5   24.2     112.2    46.68     -15.28

On the model the range lies 1.3 dB above the ADC's 61.96 dB. On the
transistors it lies 14.3 dB below, because their THD already exceeds
-61.96 dBc at 100 mVpp (section 2.14.1), and this transistor figure rests
on the 50 and 100 mVpp points only. With the 10 kHz to 1 MHz noise, the
largest SNDR over the sweep is 59.7 dB on the model (at 400 mVpp) and 55.1
dB on the transistors (at 300 mVpp). The filter meets its HD3 rows with
13.7 dB to spare at tt, but its distortion between 100 and 400 mVpp lies
above a 10-bit ADC's quantisation noise.

2.15 Raw-file reader
--------------------

measure/rawfile.py reads ngspice raw files by hand. spicelib 1.6.4
(RawRead), a kept package on the registry, was tried as a replacement on the
520 raw files that the benches had written under build/, on AC, transient,
DC and operating-point files in binary and ASCII, on files of several plots,
and on the damaged files of tests/test_rawfile.py. It read every good bench
file with the same values as measure/rawfile.py, but it never returned on a
valid ASCII file of several plots written by ``ngspice -r``, and it raised a
ValueError on a binary operating-point plot, where ngspice lists v(a) twice.
On damaged files it returned short data with no error where the data held
one point more than No. Points, dropped a second plot whose header was cut,
ignored junk bytes after the last plot and returned no plot for an empty
file. In each of these cases its output agrees with its own reading of the
header, so a thin adapter cannot catch them without parsing the file again.
The hand-written reader is therefore kept, and its 44 cases pass.

3. Design failures
==================

Each failure met on the way is kept below with its cause and fix.

3.1 Output common mode 50 mV low
--------------------------------

The first ladder settled at 0.85 V instead of 0.9 V. The loads were single
40 um fingers against a 4.4 um CMFB diode, and the PMOS model bins by finger
width, so the mirror gave 7.2 instead of 9.1. The loads were redrawn as
fingers of the diode's own width, and the CMFB tails were made one tail
unit each.

3.2 Node common modes split by the terminations
-----------------------------------------------

With t1 at 1.5 and t3 at 0.4 times the tail current on a shared cmi, node 1
sat 46 mV below the others and node 3 18 mV above. The terminations now take
their CMFB tails from vtail_t1 and vtail_t3, so each core's load and tail
stay in ratio and all three nodes settle together.

3.3 CMFB phase margin
---------------------

With 1 pF grounded per side, the nodes' loops had 37 to 54 degrees at tt.
The loop's unity gain is N I / (Vov C) for N cores on a node, whatever the
CMFB current, and the second pole sits at the loads' gates. The loads were
shortened to 0.75 um, and grounded MIM of 12, 7 and 5 pF a side was added.
The worst margin is now 67 degrees.

3.4 Degenerate ladder fit
-------------------------

The first fit of all five values ran to Gt3/G = 0.38, because the magnitude
fixes only four of them. A weak pull on the terminations now selects the
member nearest the equal-termination ladder that still absorbs node 2's loss.

3.5 Start-up bench at ff_hot
----------------------------

The start-up bench stopped with "timestep too small" on trim0 at ff_hot,
because the trim pins were driven by fixed sources that stepped at t = 0
while the supply ramped from zero. The pins are now tied to the supply
through their resistors, so they ramp with it.

3.6 Bias starting without its start-up device
---------------------------------------------

The first bias used pfet_01v8_lvt for its PMOS mirror, and its leakage
started the loop with no start-up device at tt, so the start-up bench could
not tell a missing device. A pull-up gated by the reference's gate node also
coupled the supply ramp into that node and started the loop by itself. The
mirror is now pfet_01v8 and the pull-up's gates sit on vss.

3.7 Model limits of the start-up pull-up
----------------------------------------

A pull-up of W = 0.42 um and L = 20 um stopped ss runs with a fatal model
error (negative Pclm), and W = 0.42 um, L = 16 um warned at ss. It is now
W = 0.5 um, L = 16 um, which runs clean at every corner.

3.8 Block benches on another simulator set-up
---------------------------------------------

The first core bench and ladder fit ran plain ``ngspice -b``, while the
sign-off runs ngspice with ``set ngbehavior=hsa``, which reads the kit's
models differently. The first cut's core bench (benches/core_gm.sp of that
cut, schematic, tt) read G = 55.05 uS and 56.2 uA of supply the first way
and 52.12 uS and 60.9 uA the second, so every capacitor of the first ladder
was 5.3% off and the trim absorbed it. Every own run now reads
benches/spiceinit/.spiceinit through SPICE_USERINIT_DIR (the Makefile, the
block benches, the ladder fit and the tests), and the ladder was refit. The
G written in the ladder parameters went from 55.05 uS to 55.58 uS on the
resized, extracted core, which the core bench of signoff/core.toml reads as
55.62 uS.

3.9 Narrow triode fingers widen the corner spread
-------------------------------------------------

Drawing each triode device as two fingers of 0.75/1 kept the flat-Gm ratio
at tt, but the trim sweep (``signoff sim signoff/filter.toml trim``,
schematic) then put ff_hot and ss_cold 1.80 to 1.83 apart at one code,
against 1.72 to 1.75 with one 1.5/1 device. No base of the DAC then fits
both corners into codes 1 to 14 with steps of 7.5%. A narrow triode
device's threshold moves further over process than the input pair's, and
its conductance, taken at a small overdrive, follows it. Wider and longer
fingers cut the spread (1.65 at 1.5/2, 1.63 at 1.55/4), but longer ones
make the cutoff drift with temperature (+8.6% at -40 C with 1.3/3, against
+2.5% at 0.75/1), which the cutoff_temp row cannot afford on top of a trim
step. The triode is now two 1.5/2 fingers a side and the input pair was
widened to 4.5/1 units to keep the ratio near its optimum, which gives a
spread of 1.70 to 1.74 (extracted) and a drift of at most 6.2% over the
corners and crossings (section 2.5).

3.10 Output common mode under mismatch
--------------------------------------

With 20 mismatch samples the output_cm row reached 55 to 60 mV at ff_hot
(schematic), against 50 mV. The loads were ten fingers of the CMFB diode
against eight tail units, so the CMFB pairs had to run off balance and the
matched output common mode already sat 37 mV high at ff_hot. Nine fingers
bring it to 16 mV there and 7 mV at tt (``signoff sim signoff/filter.toml
outcm --samples 0``, schematic), and the worst sample to 35 mV on the
schematic and 26 mV on the extracted core.

3.11 Block benches sharing a corner file
----------------------------------------

``make blocks`` stopped in its tail current sweep with "unknown subckt",
because two benches running at once rewrote the corner header file while
the other was reading it. The header is now written once per corner.

3.12 Two trim searches
----------------------

The trim bench searched from 10 kHz with Python's crossing rule, and the
decks searched from 100 kHz with ngspice's measure, so at some crossings
rows ran one code off the judged one. There is now one search,
benches/include/trim_search.inc, which every deck and the trim bench
include, with one sweep (50 points a decade from 10 kHz to 5 MHz) and one
crossing rule (benches/include/cutoff.inc, the last falling crossing of the
maximum less 1 dB, linear in log frequency). The trim bench also checks that
Python's cutoff of each held response agrees with it within 0.1%. Every
bench that runs at the trimmed code prints trim_code, and the codes agree
at the three corners and the six crossings.

3.13 Start-up fault caught by timing
------------------------------------

With the start-up device's drain cut, the tone measurement raised "no tone"
at tt and ss_cold, which is a crash and no catch. Only ff_hot failed by
value, because leakage started the bias inside the 230 to 260 us record.
The measurement now prints -200 dB for a silent output, and the record was
moved to 205 to 235 us, between the clean start and the leakage start
(section 2.6).

3.14 Core bench reading G = 0
-----------------------------

When the core bench was moved into benches/include/core_cells.inc, G and go
came out as exactly zero while the capacitances were right. In ngspice 45,
deriv of an inline expression, deriv((i(esp) - i(esn))/2), returned zeros,
while deriv of a named vector holding the same expression did not. Each current is now a named vector
first, as before, and ``make fit`` writes spice/kgf_ladder_params.spice
byte for byte as it was.

3.15 Model bench failing in a fresh clone
-----------------------------------------

The model bench passed in the working tree and failed in a fresh clone
under a mktemp folder, because the core bench wrote no cores.raw. The deck
named the file through an ngspice variable set with set, which lowercases
its value, so the write went to a folder that did not exist. The path is
now set with setcs, which keeps its case, and the clone's run finds the
file.
