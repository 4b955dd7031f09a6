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
     - 2 x 1.96/4, one device per input
     - ratio 0.14 to the input pair for the lowest worst filter HD3 over
       amplitude at codes 6 and 7, L = 4 halves the kit model's kink
       (section 2.16)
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
ladder to the ideal one and writes spice/kgf_ladder_params.spice. The fit's
edge is 0.988 MHz, 1.2% under 1 MHz, so that the trim window's two ends
(ff_hot at code 1 and ss_cold at code 14) keep equal room (section 3.18).
The magnitude alone fixes only four of its five values, so the fit pulls
the two terminations weakly towards full loss absorption. The termination
tails are first set from Gt/G through G ~ I^0.55, the law of the core table
in section 2.2. Gt1 and Gt3 are then measured on their own cores, biased by
the DAC at those ratios, and the ratios are corrected until both agree with
the fit within 0.3%. The last fit settled at Gt1/G = 1.321 and Gt3/G =
0.392 in three rounds (tails 1.710 and 0.185 of the signal tail), with a
worst magnitude error of 0.11 dB. Every node also carries grounded MIM
(8.5, 7 and 3.5 pF a side), which its common-mode loop needs and which is
counted in the differential value. The fit writes the ladder's MIM area,
34,428 um2, into the parameter file.

2. Block benches
================

2.1 Triode ratio and wiring
---------------------------

``make blocks`` sweeps I1 - I2 against the differential input (plus and minus
0.4 V) on the schematic core at tt, for the parallel and the series wiring of
the triode devices at three ratios of (W/L) triode to (W/L) input, with the
triode drawn as two 4 um fingers. HD3 is taken from the static curve at
0.2 V peak. The series form stays near -29 dBc whatever the ratio. The
parallel form flattens Gm at each ratio up to a different amplitude, so the
ratio was not taken from this table but from the filter's worst HD3 over
amplitude (section 2.16.3), which put it at 0.14.

.. code-block:: text

   wiring    ratio  G(0) uS  HD3 dBc  Gm/Gm0 at vd = 0.1  0.2  0.3  0.4 V
   parallel   0.12    46.62    -64.6  1.017  1.010  1.020  0.979
   parallel   0.14    51.95    -59.0  1.011  0.988  0.966  0.873
   parallel   0.16    56.73    -51.1  1.005  0.968  0.915  0.772
   series     0.12    51.13    -29.1  0.909  0.620  0.209  0.084
   series     0.14    56.36    -29.0  0.907  0.614  0.200  0.062
   series     0.16    60.98    -28.8  0.904  0.608  0.192  0.048

The first cut (1.5/2 fingers, 4.5/1 pair) had its optimum at 0.167, and
before it a single 1.5/1 device at 0.25 (section 3.9).

.. image:: figures/core_flatness.png

2.2 Core against tail current
-----------------------------

The same target prints G, go/G, the noise factor F (input noise density
4kT F / G at 100 kHz) and HD3 of the output current from a 100 kHz transient
at 0.2 V peak, on the schematic at tt.

.. code-block:: text

   tail uA   G uS   go/G %   F      HD3 dBc
     18.0   41.40    3.69   9.43    -57.8
     22.5   46.94    3.79  10.52    -58.4
     27.0   51.91    3.88  11.49    -58.5
     31.5   56.49    3.98  12.36    -58.5
     36.0   60.79    4.07  13.14    -58.8

A fit of log G against log I over the table gives G ~ I^0.55, against
I^0.613 for the first cut, whose pair ran nearer weak inversion. go/G is
3.9% at 27 uA, over the plan's 2%, because of the lvt loads (section 3.16).
The ladder fit absorbs it at nodes 1 and 3 and pre-distorts for it at node
2, and the passband gain row stays met.

2.3 Headroom at ss_cold
-----------------------

The core's operating point at ss_cold with -200 mV differential input (the
negative peak of 400 mVpp) is given in section 2.16.5, from ``make blocks``
on the schematic. Every device that must saturate keeps at least 50 mV over
Vdsat. The tails keep 69 mV and the vcm-gated CMFB devices 427 mV.

2.4 Bias and DAC
----------------

The bias is a beta multiplier (K = 4) of nfet_01v8_lvt 2.5/6 devices on a
res_high_po resistor of about 33 kOhm (W = 1, L = 100 um), with a weak
always-on pull-up and a start-up device that pulls the PMOS gate low until
the loop runs. The multiplier's devices are 6 um long so that they run at an
inversion level near the resized input pair's, which holds the cutoff's
drift from 27 C to 5 to 7% (section 3.17). The DAC copies Iref/8 into unit
sources of nfet_01v8 2/6, with a base of 7 units and bits of 1, 2, 4 and 8
units (section 3.18). Its sum is mirrored into a diode of four tail units
(16/4) for vtail (section 2.21) and into one CMFB unit (4/2) for vbias. The
benches in benches/blocks/ (``make blocks``) gave the figures below on the
schematic, at code 8, when the DAC still had one tail-unit diode for each
of vtail, vtail_t1 and vtail_t3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Iref (uA)
     - gm R of the reference device
     - Start-up current once up (uA)
   * - tt
     - 3.59
     - 0.842
     - 0.39
   * - ss_cold
     - 2.22
     - 0.855
     - 0.22
   * - ff_hot
     - 5.64
     - 0.827
     - 0.61

Iref moves by 4.0% from 1.62 to 1.98 V at tt (5.0% with the first cut's
2.5 um devices), and by -23.9% and +18.4% from 27 C to -40 C and 85 C. The
supply drift reaches the cutoff at a held code and widens the spread that
the trim window must cover (section 2.5). It is left to the cascoded bias
that follows this work. Bias plus DAC draw 31 uA at tt, code 8.

2.5 Trim window at the corners and crossings
--------------------------------------------

The trim bench prints the cutoff of every code at 27 C. The table lists them
in kHz, with the extracted core (``signoff sim benches/crossings.toml trim
--corner`` with the three corners and the six crossings, after the ladder
fit of section 2.16.6).

.. code-block:: text

   code     tt  ss_cold  ff_hot  ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh   sf_lv   fs_lv
      0    697      543     927         566        896            913            531     676     692
      1    753      587     998         609        962            982            576     730     747
      2    804      628    1064         652       1025           1044            617     781     797
      3    852      666    1126         692       1084           1103            655     827     844
      4    898      702    1185         728       1138           1158            691     871     889
      5    942      736    1240         763       1191           1211            726     913     931
      6    982      769    1292         797       1242           1262            759     953     970
      7   1020      800    1341         829       1290           1314            791     992    1008
      8   1056      830    1387         860       1337           1366            821    1028    1044
      9   1092      860    1436         889       1386           1417            849    1062    1081
     10   1128      886    1478         917       1430           1472            876    1096    1112
     11   1159      912    1522         946       1469           1530            904    1132    1147
     12   1194      940    1568         972       1510           1592            929    1161    1180
     13   1223      962    1608         997       1552           1660            954    1194    1213
     14   1256      989    1654        1024       1592           1732            979    1221    1248
     15   1286     1011    1698        1048       1636           1808           1003    1252    1282
   code      6       14       1          13          2              1             15       7       7
   step %  3.9      2.2     6.6         2.7        6.6            6.3            2.4     3.6     3.9

The three corners trim at codes 6, 14 and 1, and every bracketing step is
at most 6.6%, within the planned 7.5%. The window is nearly used up:
ss_cold picks code 15 once its cutoffs fall by 0.03% (fc(14) is 989 kHz),
and ff_hot brackets codes 0 and 1, a 7.7% step, once they rise by 0.2%.
Among the crossings ff_hot_rchigh trims at code 15, outside the window of
1 to 14, with a cutoff error of 0.26%. fc(14)/fc(1) is 1.66 to 1.69 at
the corners, against 1.71 to 1.74 for the first cut, because the resized
core's G goes as I^0.55 (section 3.18). The spread that it must cover is
1.70 at one code between ff_hot and ff_hot_rchigh, of which 3.7% comes from
the bias current's drift between 1.62 and 1.98 V (ss_cold against
ss_cold_hv at code 7). The cascoded bias of the next work removes that
part. The window's miss at ff_hot_rchigh stands in signoff/pending.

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
     - 142
     - 161
     - none by 500
   * - ss_cold
     - 157
     - 177
     - none by 500
   * - ff_hot
     - 133
     - 152
     - 487

The times are those of the resized core and the bias with 2.5/6 multiplier
devices (section 2.4), measured again after the change. The record opens 28
us after the slowest clean start and closes 252 us before the leakage
start, which the longer devices delay from the first cut's 258 us. The
tone measurement prints pass_db as -200 dB when the output tone lies below
the resolution of the record. The planted
start-up fault (``signoff run signoff/filter.toml`` in ``bash .ci/run``,
extracted core) reads -66.0 to -122.4 dB over the three corners, so it
fails the startup row by value at every corner.

2.7 Node swing and common-mode step
-----------------------------------

``make checks`` at tt, on the extracted resized core, drives 400 mVpp
differential at 900 kHz. Node 1 swings 0.64, node 2 1.42 and the output
1.01 times the input, and the output HD3 there is -53.4 dBc. A 1 uA
common-mode current step into both outputs at code 8 settles by 4.64 mV
with 7.1% overshoot, a damping of 0.64 and about 64 degrees of margin,
which agrees with the 66 to 84 degrees that the cmfb bench reads at tt.

2.8 Output common mode and offset under mismatch
------------------------------------------------

The outcm bench solves the operating point at codes 0, 8 and 15 and prints
the worst common-mode error from 0.9 V and the worst differential offset.
The output_cm row takes the worst of 20 fixed-seed mismatch samples at every
corner, against 50 mV. The specification sets no offset limit. The stretch
row output_offset bounds it at 20 mV, 5% of the 400 mV differential peak
(finding 3.10). The table below comes from the run of ``bash .ci/run``
(extracted core).

.. code-block:: text

   corner    CM error, worst of 20 mV    offset, worst of 20 mV
   tt                 25.3                      25.7
   ss_cold            40.7                      25.8
   ff_hot             23.1                      25.4

The first cut read 17.9 to 26.0 mV of common-mode error and 16.4 to 17.0 mV
of offset. The resized core's input pair is 3.5/1 against 4.5/1, and its
diode and loads are lvt devices at 1 um, so both spread more. The offset
misses its 20 mV bound and stands in signoff/pending.

2.9 Crossings
-------------

``make crossings`` runs every bench of signoff/filter.toml once at the
crossings of benches/crossings.toml and prints one table, in about 27
minutes with 4 jobs. psrr and outcm run their rows' 20 mismatch samples
there, since a matched filter carries no differential supply tone. Every
other bench runs matched. The figures below come from the extracted core.

.. code-block:: text

   Figure (limit)                 ss_cold_hv  ff_hot_lv  ss_cold_rclow  ff_hot_rchigh   sf_lv   fs_lv
   cutoff error % (4)                  0.27       2.50           1.78           0.26    0.81    0.75
   cutoff error held % (10)            8.05       7.54           5.80           8.43    6.31    7.08
   ripple dB (1.5)                     1.22       1.13           1.26           1.04    1.17    1.10
   HD3 dBc (-40, -45 at tt)          -46.70     -57.76         -40.50         -60.59  -69.18  -57.50
   hd3_sweep worst dBc (-62 at tt)   -46.70     -57.76         -40.50         -60.59  -63.52  -57.50
   noise uVrms (120 at tt)            76.33     121.70          79.99         124.52  104.10   98.21
   PSRR dB, worst of 20 (45 at tt)    67.14      42.52          55.13          47.39   50.90   49.60
   CMFB margin deg (50)               69.60      63.36          66.10          65.58   68.48   64.85
   start-up dB (0.5)                   0.22      -0.47           0.47          -1.34   -0.12   -0.53
   power mW (1.0 at tt)                0.92       0.82           0.46           1.13    0.79    0.80
   passband gain dB (0.5 at tt)        0.16      -0.46           0.39          -1.33   -0.12   -0.55
   4 MHz attenuation dB (30)          40.29      41.72          42.10          41.88   42.02   40.99
   model cutoff % (3)                  1.26       2.72           1.61           1.87    1.41    1.98
   model HD3 dBc (-45 at tt)         -45.75     -65.80         -41.52         -62.88  -59.18  -64.42
   model track dB (3)                  1.38       8.04           6.78           2.29   10.00    6.92
   output CM mV, worst of 20 (50)     31.25      25.58          41.10          19.45   34.73   24.05
   offset mV, worst of 20 (20)        26.01      24.88          25.84          25.41   27.36   23.75
   trim code, every bench                13          2              1             15       7       7

Every bench that searches the code picks the same one. Rows that apply at
every corner are met at the crossings except the start-up row, whose 100
kHz gain reads -1.34 dB at ff_hot_rchigh and -0.53 dB at fs_lv against 0.5
dB. The passband gain, which the specification sets at tt, reads the same.
The loss is a DC one. The ladder's DC gain is 2G / (Gt1 (1 + 2 go a / G) +
G a), with a = (Gt3 + go + go_t3) / G, and the model bench's G, Gt1, Gt3
and go at ff_hot_rchigh (code 15, 85 C, 1.62 V) give -0.97 dB against
+0.17 dB at tt: Gt1/G there is 1.43 against 1.32, because the core's G
goes as I^0.75 at that corner against I^0.58 at tt, and go/G is 5.8%
against 3.9%. Longer or standard-threshold loads lower go but leave the
gain at ff_hot_rchigh near -1.05 dB, and 16/4 CMFB tails, which give the
terminations their share of CMFB current (section 3.22), bring it to
-0.87 dB and fs_lv to -0.27 dB (schematic, each with its own fit), but
move the HD3 at 400 mVpp to -56.6 dBc and the CMFB margin to 58 deg. The
case stays in signoff/pending for the next work.

The rows that the specification sets at the typical corner come close or
miss at crossings: HD3 reads -40.5 dBc at ss_cold_rclow (the typical limit
is -45 dBc, the every-corner one -40 dBc), noise 124.5 uVrms at
ff_hot_rchigh and 121.7 at ff_hot_lv, power 1.13 mW at ff_hot_rchigh (code
15), and the worst supply rejection 42.5 dB at ff_hot_lv. ff_hot_rchigh
also trims outside the window (section 2.5).

The kink's worst corner, fast and cold with a low MIM value
(ff_cold_rclow, 1.8 V), trims at code 1, and ``signoff sim
benches/crossings.toml hd3_sweep --corner ff_cold_rclow`` reads -68.6,
-65.5, -63.8 and -41.4 dBc at 50, 100, 200 and 400 mVpp. At the lower
levels it does no worse than ff_hot (-68.5, -63.7, -60.5 and -65.1 dBc),
but at 400 mVpp the core's input range, which narrows with the overdrive,
is nearly used up, 1.4 dB inside the every-corner hd3 row.

2.10 Layout of the core and its terminations
--------------------------------------------

kgf_core and its two terminations, kgf_core_t1 and kgf_core_t3, are drawn
by layout/kgf_core.tcl from one size table with a column for each cell, and
each cell is written to its own GDS in build/layout/. The three cells share
one floorplan, with the rows stacked from a vss rail at the bottom to a vdd
rail at the top. Each row is a string of abutted single-finger kit devices.
Horizontal metal-2 tracks run over the channels or between rows, and
metal-3 columns join the rows. The tails and the loads take most of the
area, the price of L = 4 against the tails' flicker noise and of L = 1.5
against the loads' output conductance (section 2.17).

The size table is repeated below as fingers a side by finger width over
length, in um. It equals the schematics.

.. list-table::
   :header-rows: 1

   * - Group
     - kgf_core
     - kgf_core_t1
     - kgf_core_t3
   * - Loads ML1, ML2 (pfet_01v8_lvt)
     - 27 x 1.5/1.5
     - 36 x 1.47/1.5
     - 11 x 1.52/1.5
   * - CMFB diode M7 (pfet_01v8_lvt), fingers
     - 3 x 1.5/1.5
     - 4 x 1.47/1.5
     - 1 x 1.86/1.5
   * - Input pair (nfet_01v8_lvt)
     - 2 x 3.5/1
     - 2 x 4.57/1
     - 2 x 1.45/1
   * - Triode devices (nfet_01v8_lvt), fingers per input
     - 2 x 1.93/4
     - 2 x 2.51/4
     - 1 x 1.45/4
   * - Tails MT1, MT2 (nfet_01v8)
     - 9 x 16/4
     - 12 x 15.68/4
     - 4 x 14.94/4
   * - CMFB pairs M1 to M4 (nfet_01v8_lvt)
     - 1/2
     - 1.31/2
     - 0.42/2
   * - CMFB tails M5, M6 (nfet_01v8)
     - 4/2
     - 5.22/2
     - 1.66/2

Every count, width and length is read from the table. The script stops with
an error, and ``make layout`` then fails on the missing GDS, when an entry
asks for fingers that the arrangement cannot draw: the loads and tails need
at least two a side, the input pair exactly two, the triode devices one or
two per input and the CMFB pairs and tails one. The floorplan is the
following.

.. list-table::
   :header-rows: 1

   * - Row
     - Arrangement
   * - Loads
     - two rows in one n-well inside an n-tap ring, with an n-tap bar
       between them that carries the lower row's vdd. In each row ML1 and
       ML2 share the drain strips in turn, with dummies at both ends. An odd
       count a side ends on drains, which alternate outn and outp, and an
       even count ends on vdd sources, with the drains in A B B A order. The
       lower row starts on outn and the upper on outp, so that their
       centroid errors cancel.
   * - CMFB diode
     - its fingers in their own island at the right-hand end of the upper
       load row, alternating vdd and cmo, with a dummy at each end. The
       upper row is centred on the cell with its island, so its loads lie
       left of the centre line by half the island.
   * - Input pair
     - M1A, M2A, M2B, M1B as four islands in common-centroid order, each
       with a dummy at both ends, inside a p-tap ring around the nfet rows.
       The four tracks run over the channel when it is at least 2.7 um wide
       and step up over its top edge when it is not (kgf_core_t3).
   * - Triode devices
     - with two fingers per input (kgf_core, kgf_core_t1), M3A, M4A, M4B,
       M3B in one diffusion (s1 A s2 B s1 B s2 A s1). With one
       (kgf_core_t3), M3A and M4A on a shared s2 strip at the centre line
       (s1 A s2 B s1), mirror images of each other. Dummies are placed at
       the ends, and the gates go to the input pair's inp and inn tracks.
   * - Tails
     - two rows, (N + 1)/2 fingers a side below and N/2 above (integer
       division), each drawn by the loads' rule with s1 and s2. The upper
       row starts on s2, so its centroid error cancels the lower's. A p-tap
       bar lies above each row for the latch-up rule.
   * - CMFB
     - a cross-coupled quad (the outp and outn devices on one diagonal, the
       two vcm devices on the other), M5 and M6 sharing one source strip

A single load row would have made kgf_core about 114 um wide against the
55 um of its tail rows, so the loads are folded into two rows. The script
splits the fingers a side between the rows so that the cell is narrowest,
and among splits of equal width it takes the one whose centroid errors
cancel best. The splits and the load centroids are listed below. The
offset is that of the two loads' common centroid from the centre line, which
both loads share and which therefore costs no matching.

.. list-table::
   :header-rows: 1

   * - Cell
     - Lower row, a side
     - Upper row, a side
     - ML1 against ML2 (um)
     - Common centroid (um)
   * - kgf_core
     - 15
     - 12
     - 0.07
     - 2.19 left
   * - kgf_core_t1
     - 20
     - 16
     - 0
     - 2.59 left
   * - kgf_core_t3
     - 7
     - 4
     - 0.16
     - 1.14 left

The tail centroids of kgf_core lie 0.24 um either side of the centre line
and level in y. Those of kgf_core_t1 and kgf_core_t3 lie on it.

Every row but the upper load row is mirrored about the centre line, and s1,
s2, outp and outn each rise on a pair of metal-3 columns at 3.9, 3.1, 1.6
and 6.0 um either side of it. The outp and outn columns join the tracks of
both load rows, and a pair of cmi columns at 8.4 um joins the two rows'
gate tracks. The right-hand columns run vdd, outn, cmo and outp at 10.5,
12.6, 14.1 and 15.6 um, so cmo sits between the two outputs and no cell is
narrower than 33.2 um. Otherwise the width is set by the wider of the lower
tail row and the two load rows. Dummies share diffusion with their
neighbours, so each has its gate, source and drain on that neighbour's net
and LVS drops it as a shorted device.

The cells measure as follows after ``make layout`` and ``signoff run
signoff/core.toml`` (area as signoff reports it, wiring as the extracted
capacitance that signoff sums, layout extracted).

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
     - Wiring (fF)
   * - kgf_core
     - 61.53
     - 68.09
     - 4190
     - 402.0
   * - kgf_core_t1
     - 79.43
     - 69.71
     - 5537
     - 481.9
   * - kgf_core_t3
     - 33.45
     - 63.75
     - 2132
     - 226.6

The pins are placed as below, in um from each cell's lower-left corner. The
inputs, cmi and vbias lie on the left edge (x = 0.33) and vtail on a
metal-3 column beside it (x = 0.53). The outputs, cmo and vcm lie 0.33 um
inside the right edge, and vdd and vss are the full-width metal-1 rails at
the top and bottom, so cores placed in a row join their nodes by straight
tracks. cmi and the outputs sit on the upper load row's tracks. In that row
outn takes the lower track over the channel and outp the upper, the
reverse of the lower row, so each output has one track beside a cmi gate
track.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - y in kgf_core
     - y in kgf_core_t1
     - y in kgf_core_t3
   * - inp, inn
     - metal 2
     - 51.81, 52.41
     - 52.39, 52.99
     - 48.05, 48.65
   * - cmi
     - metal 2
     - 64.34
     - 65.97
     - 59.64
   * - vbias
     - metal 2
     - 8.10
     - 9.02
     - 6.45
   * - vtail
     - metal 3
     - 36.40
     - 36.54
     - 33.65
   * - outn, outp, cmo
     - metal 2
     - 65.01, 65.81, 66.61
     - 66.63, 67.43, 68.23
     - 60.49, 61.29, 62.27
   * - vcm
     - metal 2
     - 1.62
     - 1.62
     - 1.62

``signoff run signoff/core.toml`` signs SIGNOFF PASS. It passes DRC
(KLayout and Magic's full rules) and LVS on all three cells, and the table
below gives the LVS counts. Netgen merges parallel devices (the input
pair's units and, in kgf_core and kgf_core_t1, the triode fingers), so it
compares 15 devices and 11 ports a side in every cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Schematic devices
     - Netgen devices and ports, a side
     - Netgen nets, a side
   * - kgf_core
     - 19
     - 26
     - 15
   * - kgf_core_t1
     - 19
     - 26
     - 15
   * - kgf_core_t3
     - 17
     - 26
     - 15

core_hd3 on the extracted kgf_core reads -58.6, -47.8 and -66.4 dBc at tt,
ss_cold and ff_hot (limit -40 dBc). The planted layout fault
(tests/faults/triode_gate_layout.patch) draws the gates of kgf_core's M3 to
inn and leaves the terminations alone. LVS of kgf_core refuses it (7 lvt
nfets against 8, parallel ones counted as one, and port inp one gate
short). The extracted wiring on the signal nets is the following, in fF
(``signoff extract signoff/core.toml CELL``, summed over every capacitor on
the net, layout extracted).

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
     - 13.6, 13.7
     - 7.5, 7.1
   * - cmo, cmi
     - 22.4, 66.1
     - 24.3, 86.8
     - 16.6, 28.6
   * - s1, s2
     - 60.9, 56.1
     - 64.5, 59.5
     - 33.2, 29.4

s1 carries 4 to 5 fF more than s2 in every cell, from the triode row's
extra s1 strip. With outp on the lower track of both load rows, as first
drawn, outp carried 4.1 fF more than outn in kgf_core (48.4 against
44.3 fF), 7.2 fF of it to cmi against 7.1 fF for outn. Swapping the tracks
in the upper row left 1.5 fF. cmi rose from about
18 fF to 66 fF in kgf_core with the second load row, its tracks and the
cmi columns. With the filter simulating all three extracted cells,
``signoff sim signoff/filter.toml function --corner tt`` trimmed to code 6
(982.5 kHz) and read 0.06 dB at 100 kHz and 42.6 dB of attenuation at
4 MHz (layout extracted, before the output tracks were swapped, on the
ladder parameters fitted to the one-row drawing). Three sizes of the table broke the first
drawing of the terminations, and the script was changed for each:

* kgf_core_t1's upper tail row lay more than 15 um from every p-tap
  contact (Magic's LU.2), because its wider input pair moves the ring's top
  bar away. A p-tap bar now lies above the upper tail row in every cell,
  which adds 0.94 um to kgf_core's height.
* kgf_core_t3's 1.57 um CMFB tails put their vbias gate track 0.06 um from
  the tail1 track (m2.2). The vbias track now stays at least 0.6 um above
  tail1.
* A CMFB diode wider than the loads (kgf_core_t3, 1.86 against 1.52 um)
  has its gate contact lower than theirs. A trial with 1.1 um loads put it
  on the n-tap ring, so each load row now sits on the lower of the two
  gate contacts.

The first two-row drawing split kgf_core_t3's loads 6 and 5 a side, the
narrowest pair of rows, which left 0.49 um between the ML1 and ML2
centroids (an even count of 2 modulo 4 in one row does not cancel an odd
count in the other). Since kgf_core_t3's width is set by the right-hand
columns, the split is now chosen for the cell's width, and 7 and 4 (0.16 um)
is drawn at the same width.

.. image:: figures/kgf_core_layout.png

The plot (``make layout-plot``, drawn layout) shows kgf_core, kgf_core_t1
and kgf_core_t3 from left to right, each with the loads' n-well and its two
rows at the top, the input pair and triode rows below it, the two tail rows
in the middle and the CMFB at the bottom.

2.11 The extracted core in the filter
-------------------------------------

kgf_core, kgf_core_t1 and kgf_core_t3 have their layout keys in
signoff/filter.toml, so every filter row simulates all three cores
extracted. With the terminations drawn, ``signoff sim signoff/filter.toml
function --corner tt`` trimmed to code 6 (985.6 kHz) and read 0.07 dB at
100 kHz and 42.5 dB of attenuation at 4 MHz. The core bench of ``make fit`` read the
figures below at tt, code 6 (the schematic row from
``design/ladder_fit.py --core build/netlist/kgf_core.spice``).

.. list-table::
   :header-rows: 1

   * - Core
     - G (uS)
     - go (uS)
     - Phase of G at 1 MHz (delay, ps)
     - Cin a side (fF)
     - Cout a side (fF)
   * - schematic
     - 51.78
     - 2.007
     - -868
     - 81.7
     - 16.3
   * - extracted
     - 51.72
     - 2.000
     - -1868
     - 91.6
     - 66.2

The extracted source nodes (61.5 and 56.1 fF of wiring, and the tails'
drains) double the delay of G, which the fit absorbs. The ladder keeps
estimated wire loads on its own nets only. The eight cores are taken to
stand in one row at a 56 um pitch, ordered by node, and each node is routed
across its cores (4, 3 and 2 pitches) and on to its MIM bank (100, 100 and
150 um, node 3 also to the pins) at 0.12 fF/um, to which 2% of the floating
MIM is added for its bottom plate. The common-mode nets cm1 to cm3 run
across the cores that share them (224, 112 and 112 um), split between cmo
and cmi. The fit settled at Gt1/G = 1.321 and Gt3/G = 0.392 in three
rounds (tails 1.710 and 0.185 of the signal tail), with a worst magnitude
error of 0.11 dB. The results of ``signoff run signoff/filter.toml`` on the
extracted core are in the README.

2.12 Verilog-A model of the core
--------------------------------

model/kgf_gm.va describes one core by its equations. The differential
output current G vd + Gk vd abs(vd) + G3 vd^3 + G5 vd^5 flows into outp and
out of outn. The term in vd abs(vd) is the kink of the kit's triode devices
(section 2.16), with a continuous slope, so Newton converges on it. G3 and
G5 are what the flattening leaves at the chosen triode ratio. A conductance
go joins outp and outn, cin and cout load each input and output to ground,
and a conductance gcm (100 uS) holds the output common mode at vcm in place
of the CMFB. It is continuous-time, and ``make model`` compiles it with
OpenVAF into build/model/kgf_gm.osdi, which every model deck loads with
pre_osdi.

The model bench (benches/model.py, a command bench of signoff/filter.toml)
runs at each corner in five steps:

1. The one trim search picks the code on the transistor filter at 27 C, and
   the cutoff is measured at the corner's own temperature with that code
   held. The same deck then runs the transistor filter at 400 and 100 mVpp,
   100 kHz.
2. The core bench (benches/include/core_cells.inc, also used by the ladder
   fit) runs the extracted core through kgf_bias and kgf_trim_dac at that
   code and temperature, with one core on each of the vtail, vtail_t1 and
   vtail_t3 lines. G comes from a 20 mV sweep, go from a 20 mV sweep of the
   held outputs, cin and cout from a 1 MHz AC run. Gk, G3 and G5 come from
   a least-squares fit of the four terms to the static curve over abs(vd) up
   to 0.25 V, from a sweep of plus and minus 0.3 V in 2 mV steps. The card
   takes the measured G, because the cutoff follows the slope at vd = 0 and
   the fitted G trades off against Gk over the span by 0.1% or less.
3. The same core bench runs on the model cores, and the bench stops if any
   parameter comes back more than 1% off (it comes back within 0.06%).
4. The ladder of spice/kgf_ladder.spice is rebuilt with each kgf_core
   replaced by the model core of its tail line, with the same MIM banks,
   wire loads, source and 1 pF loads, at the corner's temperature. Its
   cutoff gives fc_diff_pct (row model_cutoff), and transients at 400 and
   100 mVpp give model_hd3_dbc (row model_hd3, at 400 mVpp) and
   hd3_track_db, the larger difference from the transistor filter (row
   model_track, at most 3 dB at every corner).

The figures below come from ``signoff sim signoff/filter.toml model hd3_sweep
--corner tt,ss_cold,ff_hot`` on the extracted core.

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
     - 51.72 / 68.32 / 20.24
     - 62.29 / 80.86 / 22.89
     - 44.75 / 59.49 / 18.20
   * - Gk, signal / t1 / t3 (uA/V^2)
     - 9.11 / 6.45 / 7.38
     - 8.37 / 7.01 / 12.82
     - 9.44 / 6.76 / 8.89
   * - G3, signal / t1 / t3 (uA/V^3)
     - -42.8 / -28.4 / -26.2
     - -65.8 / -55.3 / -94.4
     - -33.2 / -22.3 / -21.9
   * - G5, signal / t1 / t3 (uA/V^5)
     - 114 / 34 / -352
     - 212 / 119 / -333
     - 65 / 28 / -189
   * - go, signal (uS)
     - 2.00
     - 2.40
     - 1.71
   * - cin / cout, signal (fF)
     - 91.6 / 66.2
     - 93.2 / 68.8
     - 90.4 / 63.6
   * - cutoff, transistors / model (kHz)
     - 981.8 / 995.8
     - 1060.0 / 1074.6
     - 953.6 / 968.3
   * - fc_diff_pct (model_cutoff, at most 3 %)
     - 1.42
     - 1.38
     - 1.55
   * - gain at 4 MHz, transistors / model (dB)
     - -42.17 / -42.16
     - -40.27 / -40.38
     - -42.88 / -42.76
   * - HD3 at 400 mVpp, transistors / model (dBc)
     - -66.5 / -58.6
     - -47.4 / -45.8
     - -65.1 / -67.2
   * - HD3 at 100 mVpp, transistors / model (dBc)
     - -66.5 / -65.8
     - -72.2 / -70.8
     - -63.7 / -63.3
   * - hd3_track_db (model_track, at most 3 dB)
     - 7.93
     - 1.62
     - 2.03

The model reads the cutoff 1.4 to 1.6% high at every corner and the
response at 4 MHz within 0.12 dB. At 100 mVpp, where the kink's term
dominates, its HD3 lies within 1.4 dB of the transistors' at every corner,
against 9 to 34 dB for the earlier cubic. At 400 mVpp and tt it reads 7.9 dB
high: the transistor filter sits there in a null between the kink's term
and the odd terms, which the model does not reproduce. model_track is met at
ss_cold and ff_hot and missed at tt.

Three attempts at model_track are recorded. Each ran the model bench at the
three corners; the second and third ran on copies of the repository that
were not kept, and their patches are not committed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model
     - model_track at tt / ss_cold / ff_hot (dB)
   * - 1
     - the four static terms above (committed)
     - 7.93 / 1.62 / 2.03 (extracted); 4.2 / 1.25 / 0.51 on the schematic
   * - 2
     - plus output-conductance terms (go + gok abs(vd) + go2 vd^2) vx +
       go3 vx^3, from a sweep of vd against vx
     - 6.30 / 2.19 / 0.62 on the schematic, 9.9 at tt extracted
   * - 3
     - plus a common-mode path: the CMFB's sense, diode and capacitance on
       the model's cmo and cmi pins, shared per node as in the ladder, the
       output common-mode current even in vd, and G scaled by the input and
       output common mode
     - 10.0 / 2.30 / 0.34 (extracted)

The second attempt found that the transistor filter's HD3 at 400 mVpp moves
by 2.4 to 5.3 dB when a common-mode clamp is put on every ladder node, so
each node's common-mode ripple at twice the tone is converted into the
differential output. The third attempt reproduced each node's DC common
mode and the output's ripple, but nodes 1 and 2 carried three to eight
times less ripple than the transistors (0.65 against 2.18 mV and 0.13
against 1.02 mV at tt). The transistor filter also carries 2f ripple on the
shared DAC lines (0.19 mV on vtail, 0.16 mV on vtail_t1), which modulates
every tail and which the model ladder, whose tail pins end in 1 GOhm, does
not have. That is the lead left for a fourth attempt, not tested here. The
row stays in signoff/pending with the first attempt's 7.9 dB. The fourth
attempt, on the tail line, is in section 2.21.

2.13 Series-wiring fault
------------------------

tests/faults/series_triode.patch wires the triode devices in series between
the sources, M3 (gate inp) from s1 to a new node mid and M4 (gate inn) from
mid to s2. It patches the three transconductor schematics
(xschem/kgf_transconductor.sch, kgf_transconductor_t1.sch and
kgf_transconductor_t3.sch) and the triode row of layout/kgf_core.tcl, which
draws that row for all three cells. With two fingers per input (kgf_core,
kgf_core_t1) the strips become s1 s1 mid s2 mid s1 s1, and with one
(kgf_core_t3, M3A and M4A) s1 s1 mid s2 s2, with mid on the spare track
below s2. Every patched cell therefore still passes LVS, and the extraction
that the filter benches need does not stop.

The patch was applied to a detached copy of the branch, rebuilt with ``make
netlist layout`` and checked with ``signoff run signoff/core.toml --only
lvs,drc`` (layout extracted against the patched schematic). DRC passed on
all three cells, and LVS matched them with the counts below, mid being the
extra net.

.. list-table::
   :header-rows: 1

   * - Cell
     - Schematic devices
     - Netgen devices and ports, a side
     - Netgen nets, a side
   * - kgf_core
     - 19
     - 26
     - 16
   * - kgf_core_t1
     - 19
     - 26
     - 16
   * - kgf_core_t3
     - 17
     - 26
     - 16

On the same copy, ``signoff sim signoff/core.toml core`` (extracted
kgf_core) read core_hd3 at -30.7, -27.5 and -33.1 dBc at tt, ss_cold and
ff_hot, with G at 18.6, 23.2 and 16.1 uS, so the core row fails by value at
every corner. The series devices lower G, so the trim search stops at code
15. The filter figures below were taken on the one-row drawing and have not
been rerun on the final sizes.

On the same patched copy, ``signoff sim signoff/filter.toml hd3`` read
-46.0, -27.1 and -42.3 dBc at tt, ss_cold and ff_hot, all at code 15
(cutoff 417, 313 and 571 kHz at that code), so series_triode_hd3 still
fails the hd3 row by value at ss_cold. ``signoff sim signoff/filter.toml
model --corner tt`` read model_hd3 at -48.2 dBc, inside its -45 dBc limit,
so series_triode_model is no longer caught. The series form halves the
signal core's G at tt (26.99 against 51.72 uS), and the trim search stops
at code 15 with the cutoff near 417 kHz. A copy with kgf_core's
column alone patched (schematic and layout, the terminations untouched)
passed LVS on all three cells and read model_hd3 at -46.4 dBc and hd3 at
-48.4 dBc at tt, so patching one cell does not restore the catch either.
The fault entry needs a new target, which is left open here.

The figures below were taken before the terminations became scaled copies
of the core, with the transconductor schematic alone patched. In
``signoff run signoff/filter.toml`` on the resized core, the entry
series_triode_hd3 fails the hd3 row by value at tt and ss_cold (-34.4 and
-33.9 dBc, all three at code 15; ff_hot stays at -41.9 dBc, inside -40),
and series_triode_model fails model_hd3 at -38.8 dBc. ``make fit`` cannot run on the patched copy,
because the fit asks the DAC for a t3 tail of 0.001 of the signal tail, and
the fit now stops with that message rather than a missing device model. The
fault runs use the committed ladder parameters, as signoff's fault build
does.

2.14 Long records
-----------------

``make records`` runs benches/records.py on the model fitted at each corner
and on the transistor filter at each corner. The model cards come from
``signoff sim signoff/filter.toml model --corner tt,ss_cold,ff_hot`` (the
cards of section 2.12). The transistor points come from the deck of
``signoff sim signoff/filter.toml hd3`` with only the source amplitude
changed, at the code that its trim search picks at 27 C (6 at tt, 14 at
ss_cold and 1 at ff_hot). The core is extracted, and the bias and DAC are
schematics. Every table in build/records/ names the core by its sizes and a
hash of its extracted netlist. The whole target took 659 s with three
single-thread runs at a time.

2.14.1 Distortion against amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the HD3 of the transistor filter at 100 kHz, with the model
ladder's difference from it in brackets.

.. code-block:: text

   mVpp   tt               ss_cold          ff_hot       (HD3 dBc, model minus transistors)
     50   -70.90 (+1.13)   -74.40 (+1.95)   -68.47 (+0.58)
    100   -66.51 (+0.69)   -72.18 (+1.41)   -63.70 (+0.40)
    200   -64.39 (-1.04)   -87.87 (null)    -60.48 (-0.15)
    300   -67.99 (-4.82)   -59.38 (+4.34)   -60.71 (-1.00)
    400   -66.50 (+7.93)   -47.43 (+1.62)   -65.13 (-2.03)
    500   -50.08 (+2.46)   -38.94 (+0.65)   -60.82 (+3.61)
    600   -41.25 (+2.23)   -33.67 (+2.76)   -48.25 (+1.32)

From 50 to 200 mVpp the four-term model follows the transistors within 2 dB
at every corner, except ss_cold at 200 mVpp, where both lie near an HD3
null. At 400 mVpp it reads 7.9 dB high at tt, the model_track entry of
signoff/pending. The static terms are fitted for abs(vd) up to 0.25 V, which
the input cores reach at 500 mVpp. Above that the model is extrapolated, and
from 800 mVpp at tt and ss_cold it no longer holds the ladder at its
operating point, because the fifth-order term of the t3 core turns its
slope negative near 0.3 V. Above 500 mVpp only the transistor records are
used. The transistor THD at 800 mVpp is -33.2, -24.5 and -36.8 dBc.

The same step at tt with a 2 ns maximum step reads -66.508 dBc at 100 mVpp,
the figure of the 10 ns run.

.. image:: figures/hd3_amplitude.png

2.14.2 Distortion against frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model ladder at tt and 400 mVpp gives the figures below. Node 2's peak
grows from 93 mV at 100 kHz to 297 mV at 900 kHz, where its cores pass the
fit span and the model is extrapolated.

.. code-block:: text

   kHz   gain dB   HD3 dBc   THD dBc   node 2 peak mV
    10     0.21    -55.75    -55.35        88.5
   100     0.11    -58.57    -57.54        93.0
   200    -0.15    -63.90    -58.17       103.5
   400    -0.72    -56.42    -56.14       134.7
   600    -0.66    -56.43    -56.36       182.2
   900     0.50    -51.11    -51.08       296.5

2.14.3 Coherent spectrum
~~~~~~~~~~~~~~~~~~~~~~~~

A 65536-point record of the model ladder at tt puts the tone in one bin.
HD3 is -65.84 dBc at 100 mVpp and -58.55 dBc at 400 mVpp, THD -65.39 and
-57.53 dBc. The floor, -97 and -85 dBc, is no longer numerical: it is the
kink term's odd harmonics above the ninth.

.. image:: figures/model_spectrum.png

2.14.4 Dynamic range against the 10-bit ADC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The largest input is the first record point whose THD misses -61.96 dBc
(the ideal SQNR of a 10-bit ADC), interpolated linearly in dB against log
amplitude from the point before, so every smaller input meets the limit.
The range is that input in rms over the input noise from 10 kHz to 1 MHz.

.. code-block:: text

   corner    THD from      largest input mVpp   noise uVrms   range dB
   tt        transistors         401.7             102.5        62.84
   tt        model               344.7             102.5        61.51
   ss_cold   transistors         274.3              76.2        62.09
   ss_cold   model               246.4              76.2        61.16
   ff_hot    transistors         132.3             124.3        51.51
   ff_hot    model               125.4             124.3        51.05

On the transistors at tt the range is 62.84 dB, which meets the 62 dB goal,
against 47.7 dB before the core was resized. It rests on 400 mVpp meeting
the limit by 0.25 dB. With the noise taken to 10 MHz it is 61.69 dB. At
ff_hot the THD at 200 mVpp (-59.9 dBc) already misses the limit, so the
range there is 51.5 dB.

The kink belongs to the kit's BSIM4 model of the triode devices, and no
model that passes the Gummel symmetry test is available on this machine,
so what silicon does below 400 mVpp is not simulated here.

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

2.16 The kink and the resized core
----------------------------------

The kit's nfet_01v8_lvt is a source-referenced BSIM4 model, and its
conductance has a corner where the device conducts through Vds = 0. The
core's triode devices cross Vds = 0 twice a period, so the core's Gm has the
same corner at vd = 0, and its HD3 grows as a term in vd abs(vd), about 6 dB
for each doubling of the amplitude, where a cubic would give 12 dB. The
kink belongs to the kit's model. A model that passes the Gummel symmetry
test is not on this machine, so what silicon does below 400 mVpp is not
simulated here.

2.16.1 Kink bench
~~~~~~~~~~~~~~~~~

The step ``kink`` of ``make blocks`` drives one triode device at its core
size with its gate at 0.9 V and its terminals in antiphase about a centre
voltage, over plus and minus 60 mV in 0.5 mV steps. kappa is the jump of
d2I/dVds2 at Vds = 0 over twice the conductance there, each side's second
derivative taken from a fifth-order fit over 1 to 20 mV. In the kit's
model the conductance rises away from Vds = 0, g = g0 (1 + kappa abs(Vds)),
so the sign of the corner is the opposite of the one written in finding
3.1, and its size agrees (2.59 /V at Vgs = 0.6 V against 2.5 /V). The rows
marked core are at the core's own source voltage. The first table is the
first cut's device (1.5/2), the second the resized core's (1.96/4), both on
the schematic.

.. code-block:: text

   1.5/2, first cut                        1.96/4, resized
   corner    Vgs V  Vov V  kappa 1/V       Vgs V  Vov V  kappa 1/V
   tt        0.450 -0.100    6.705         0.450 -0.084    4.180
   tt        0.600  0.076    2.586         0.600  0.092    2.068
   tt        0.643  0.126    1.722 core    0.677  0.184    0.958 core
   tt        0.700  0.195    0.883         0.700  0.212    0.740
   tt        0.800  0.314    0.194         0.800  0.332    0.230
   ss_cold   0.688  0.103    1.499 core    0.718  0.157    0.785 core
   ff_hot    0.603  0.148    1.905 core    0.640  0.208    1.120 core

The step ``kink_core`` takes the core's static curve (I1 - I2)/2 in 0.5 mV
steps over plus and minus 0.3 V, outputs held at vcm and ideal tail
currents. The jump of dGm/dvd at vd = 0, relative to G, and the HD3 of the
static curve at a peak vd are the following.

.. code-block:: text

   core        corner    G uS   jump/G 1/V    HD3 dBc at 12.5   25     50    100    200 mV
   first cut   tt        53.54    1.140                 -64.8  -59.3  -54.4  -51.8  -62.8
   first cut   ss_cold   62.81    0.980                 -66.2  -60.8  -56.4  -55.5  -64.3
   first cut   ff_hot    48.14    1.275                 -63.8  -58.2  -53.2  -50.0  -55.8
   resized     tt        51.90    0.661                 -69.9  -64.6  -60.5  -60.1  -59.0
   resized     ss_cold   63.52    0.510                 -72.6  -68.1  -66.3  -74.2  -47.6
   resized     ff_hot    45.36    0.808                 -67.9  -62.5  -57.8  -55.2  -65.8

The first cut's jump of 2 x 0.570 G per volt at tt reproduces finding 3.1
(2 x 0.56). The resized core halves the device's kappa and cuts the core's
jump by 4.7 dB, which lowers the static HD3 by 5 to 6 dB at 12.5 to 50 mV
and by 8 dB at 100 mV. The kink falls with the overdrive of the triode devices, which equals the
input pair's. At a given current the overdrive is lowest where the mobility
is highest, fast and cold, and the trim sets the current lowest where the
MIM is low, so the corner of lowest overdrive is fast, cold and with low
MIM (ff_cold_rclow), which benches/crossings.toml now holds. Among the three
corners of CI, ff_hot trims at code 1, where the tails carry the least
current, and its core jump is the largest (0.808 /V). The filter's HD3 over
amplitude at these corners is given in section 2.16.7.

2.16.2 Noise budget
~~~~~~~~~~~~~~~~~~~

The step ``noise`` runs .noise on one core at tt (outputs held, output
current sensed) with ngspice's per-device summary and groups each device's
share of the output noise power. F is the input density times G over 4kT at
100 kHz. The tails, not the loads, carry the largest share. Each tail sits
under its own source node, so about 0.3 of its noise current leaves the core
differentially, and at L = 2 most of it is flicker noise.

.. code-block:: text

   group      first cut  100 kHz %  band %  F part     resized  100 kHz %  band %  F part
   input                     6.24    7.65    0.98                 10.73   10.51    1.23
   triode                    3.95    5.77    0.62                  5.63    7.21    0.65
   tail                     56.39   52.05    8.88                 46.33   50.06    5.32
   load                     33.42   34.53    5.26                 37.31   32.22    4.29
   cmfb                      0.00    0.00    0.00                  0.00    0.00    0.00
   F                                         15.75                                11.49
   input noise, 10 kHz to 1 MHz        57.5 uVrms                          53.3 uVrms

The noise factor of 16.7 in finding 3.2 was read at 90 kHz, because the
sweep step's ``dec 10 90k 110k`` gave that point only. At 100 kHz the first
cut reads 15.75. The CMFB and the bench's bias diodes add nothing, because
their noise is common mode.

2.16.3 Resizing in order
~~~~~~~~~~~~~~~~~~~~~~~~

The levers of the plan were taken in its order, each judged on the
schematic at tt first and at the corners after. Core figures come from a
core bench like that of ``make blocks`` on a netlist copy with the sizes
given. Filter figures come from ``signoff sim signoff/filter.toml hd3_sweep
noise trim power --corner tt --schematic`` (and the other benches named)
after ``design/ladder_fit.py --core build/netlist/kgf_core.spice`` on a copy
of the repository holding those sizes. None of these copies is kept.

1. Loads. pfet_01v8_lvt loads at L = 0.75 and a higher Vsdsat (9 fingers of
   1/0.75) left F at 14.0 against 16.3, because their flicker noise, which at
   a given current goes as 1/L^2 and not with W, is most of their share. They
   also raised go to 2.56 uS (5.6% of G) against the 2% budget. At L = 1.5
   the load share fell from 5.8 to 2.3 and go to 1.36 uS, but the CMFB phase
   margin fell to 56 deg at ff_hot with the full grounded MIM, because the
   cmi pole goes as Vsdsat / L^2. L = 1 keeps 60 deg with 8.5, 7 and 3.5 pF
   of grounded MIM on the extracted core, and was taken (section 3.16).
2. G. With F near 11 and the tails at L = 4 (16/4 fingers, a quarter of the
   flicker noise), the filter's noise at tt came to 86 to 103 uVrms for G
   from 46 to 55 uS on the schematic, so G was not lowered below about 51
   uS. The 80 uVrms target was not reached (section 2.16.7).
3. Overdrive. At one G the overdrive rises with the tail current, and at one
   current it rises as the input devices narrow. The tails went from 8 to 9
   units (27 uA a side at tt) within the 0.90 mW target, and the input
   devices from 4.5/1 to 3.5/1. The step ``overdrive`` below gives the
   sweep. Narrower devices leave the ss_cold tail margin under 50 mV and
   raise F, so the input width stops at 3.5 um.
4. Triode length. At the same W/L, L = 4 and L = 8 gave the core the same
   worst HD3 over amplitude within 0.5 dB at this overdrive, and L = 4 was
   taken for its area. The device's kappa at the core's bias falls from 1.72
   to 0.96 /V.
5. Ratio. The flat-Gm ratio moves with the length and the current, so it was
   found again on the filter, for the lowest worst HD3 over 50 to 400 mVpp.
   The filter's 400 mVpp point sits on the steep side of the static curve's
   null, and moved by 10 dB between codes 6 and 7 at a ratio of 0.15
   (section 3.19). The ratio was therefore chosen at both codes, with the
   fit's edge moved so that tt trims at code 6 and at code 7. With the
   bias resistor at 106 um, 0.135 was best. The power left under the
   0.90 mW target then went into the tails (resistor at 100 um, 6% more
   current), which moves the null, and 0.14 became best with 1.3 dB more
   margin.

.. code-block:: text

   R1 um  ratio  tt code   HD3 dBc at 50     100    200    400 mVpp   worst
   106    0.130     6              -69.1  -64.5  -62.1  -67.3         -62.1
   106    0.130     7              -69.8  -65.2  -62.2  -72.0         -62.2
   106    0.135     6              -69.3  -64.9  -63.1  -63.2         -63.1
   106    0.135     7              -70.1  -65.6  -63.3  -75.0         -63.3
   106    0.140     6              -69.6  -65.3  -64.3  -59.8         -59.8
   106    0.140     7              -70.3  -66.0  -64.6  -64.9         -64.6
   100    0.135     6              -70.2  -65.7  -63.3  -76.8         -63.3
   100    0.135     7              -71.0  -66.4  -63.2  -70.2         -63.2
   100    0.140     6              -70.5  -66.2  -64.6  -65.2         -64.6
   100    0.140     7              -71.3  -66.8  -64.6  -69.9         -64.6

The bias followed the core. With the input pair deeper in strong inversion,
the cutoff's drift from 27 C grew from 6 to 9 to 11% with the bias as it was
(section 3.17). The multiplier's devices went from 2.5/2.5 to 2.5/6 and its
resistor from 72.9 to 106 um, which brought the drift back to 6 to 7%.
The resistor later went to 100 um for the tails' current (item 5).
The core's G now goes as I^0.55 against the first cut's I^0.61, so the
DAC's range fc(14)/fc(1) fell to 1.62 with a base of 8 units, and the base
went to 7 (section 3.18).

2.16.4 Overdrive sweep
~~~~~~~~~~~~~~~~~~~~~~

The step ``overdrive`` holds the tail current at 27 uA and the triode ratio
at 0.135, and narrows the input devices. The worst HD3 is that of the
static curve at 25, 50, 100 and 200 mV peak, the core's share of the filter
levels. The core's power is that of the held-output bench and does not move
at one tail current; at the filter level the power follows the trimmed code,
which the fit keeps at 6 or 7.

.. code-block:: text

   input W um  Vov V   G uS   worst HD3 dBc  F      tail margin mV (ss_cold, vd = -0.2 V)
         2.50  0.183   44.10          -58.5  13.41     40
         3.00  0.164   48.36          -57.6  12.27     55
         3.50  0.148   51.91          -59.0  11.49     69   as drawn
         4.50  0.125   58.08          -56.6  10.34     90

On the filter, the same widths with the other sizes of the time read the
figures below (copies of the repository, schematic, tt, each with its own
fit). The 3 um pair had 121 uVrms of noise, over the 120 uVrms row, and a
tail margin under the 50 mV rule, so 3.5 um was taken.

.. code-block:: text

   input W um  loads            worst HD3 dBc  noise uVrms  power mW
         3.0   lvt 1/0.75              -61.0        121.4      0.84
         3.0   lvt 2/1.5               -56.4        107.7      0.85
         3.5   lvt 2/1.5               -61.7         90.8      0.86

2.16.5 Headroom at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~

The step ``headroom`` holds every device of the resized core at ss_cold with
-200 mV differential in (schematic). Every device that must saturate keeps
at least 50 mV over Vdsat, the vcm-gated CMFB devices included. The triode
devices are meant to conduct in triode, so the rule does not apply to them.

.. code-block:: text

   role        device     model            Vds V  Vdsat V  margin mV
   input       xgm.xm1a   nfet_01v8_lvt    0.764    0.092        672
   input       xgm.xm2a   nfet_01v8_lvt    0.660    0.146        514
   triode      xgm.xm3a   nfet_01v8_lvt    0.104    0.117        -13
   triode      xgm.xm4a   nfet_01v8_lvt    0.104    0.268       -164
   tail        xgm.xmt1   nfet_01v8        0.136    0.067         69
   tail        xgm.xmt2   nfet_01v8        0.240    0.067        173
   load        xgm.xml1   pfet_01v8_lvt    0.720    0.208        512
   cmfb pair   xcm.xm1    nfet_01v8_lvt    1.417    0.115       1302
   cmfb vcm    xcm.xm2    nfet_01v8_lvt    0.542    0.115        427
   cmfb tail   xcm.xm5    nfet_01v8        0.203    0.087        116
   cmfb diode  xcm.xm7    pfet_01v8_lvt    0.875    0.210        666
   source nodes s1 = 0.136 V, s2 = 0.240 V

The B fingers and the second side read the same as their partners, and the
full table is printed by the step.

2.16.6 Grounded MIM and the CMFB margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each node's grounded MIM was cut against its own loop on the extracted core
(``signoff sim signoff/filter.toml cmfb --corner tt,ss_cold,ff_hot`` after a
refit). The worst node is node 2 at ff_hot, where 5.5 pF gave 57.3 deg. The
values kept are 8.5, 7 and 3.5 pF a side, with a worst margin of 62.1 deg
(ff_hot, node 2, code 0) over the three corners and codes 0, 8 and 15.

.. code-block:: text

   grounded MIM pF a side    worst margin deg (corner, node, code)
   12, 7, 5 (first cut)      70.0 (tt, first cut's core)
   8, 5.5, 3                 57.3 (ff_hot, node 2, code 15)
   8.5, 7, 3.5               62.1 (ff_hot, node 2, code 0)

The ladder then holds 41.98 pF of differential capacitance (C1 = 20.67,
C2 = 9.15, C3 = 12.16 pF) and 19 pF a side of grounded MIM, 34,428 um2 of
MIM against 39,300 um2 before and against the 30,000 um2 target. At L = 1
the loads' cmi pole leaves less room than the plan assumed, and reaching
30,000 um2 would need the grounded MIM at about 14 pF a side, which the
60 deg margin does not allow with this CMFB.

2.16.7 The resized filter
~~~~~~~~~~~~~~~~~~~~~~~~~

The run of ``bash .ci/run`` on the extracted core gives the rows in the
README. The figures that the resize aimed at are the following, against the
first cut's landed figures.

.. code-block:: text

   figure (target)                               first cut   resized
   filter HD3 at 50/100/200/400 mVpp, tt dBc     -64.5 -59.7 -57.0 -58.7    -70.9 -66.5 -64.4 -66.5
   worst of them (-62 dBc, row hd3_sweep)        -57.0                      -64.4
   core's kink, jump of dGm/dvd / G at tt        2 x 0.570 /V               2 x 0.331 /V
   core noise factor F at 100 kHz (8)            15.75                      11.49
   input noise, 10 kHz to 1 MHz (80 uVrms)       100.4                      102.5
   power at tt (0.90 mW)                         0.78                       0.854
   ladder MIM (30,000 um2)                       39,300                     34,428
   worst CMFB margin (60 deg)                    68.5                       62.1
   dynamic range against a 10-bit ADC (62 dB)    47.7                       62.8
   core area um2                                 1174                       3463

The first cut's HD3 over amplitude comes from the hd3_sweep bench run on
the landed design before the resize (``signoff sim signoff/filter.toml
hd3_sweep --corner tt``, extracted core). hd3_sweep (``signoff sim signoff/filter.toml
hd3_sweep --corner tt,ss_cold,ff_hot``) reads at the other corners:

.. code-block:: text

   corner    code   HD3 dBc at 50     100     200     400 mVpp
   tt           6            -70.9  -66.5   -64.4   -66.5
   ss_cold     14            -74.4  -72.2   -87.9   -47.4
   ff_hot       1            -68.5  -63.7   -60.5   -65.1

The noise did not fall with F: G is 7% lower, and the tails' and loads'
flicker noise weighs more in the band from 10 kHz than at 100 kHz, so the
80 uVrms target is missed (102.5 uVrms). The MIM target is missed because
the lvt loads at L = 1 leave the cmi pole lower than the plan assumed
(section 2.16.6). The core area tripled, mostly in the tails.


2.17 Loads for a flat output conductance
----------------------------------------

The DC gain of the lossy ladder falls by about 0.31 dB for each 1% of go/G,
and with 9 x 1.5/1 lvt loads go/G rose to 5.6% at ff_hot_rchigh against
3.7 to 3.9% elsewhere. There the low supply and the high code leave the
loads at a Vsd of 0.72 V with a Vsdsat of 0.36 V, and the loads carry 78% of
go. The loads are now 27 fingers of 1.5/1.5, sized at ff_hot_rchigh's
current and 1.62 V, and the CMFB diode is 3 fingers of the same 1.5/1.5, a
width ratio of 9. The terminations follow by finger count, at L = 1.5
(t1: 36 loads and a 4-finger diode, t3: 11 loads and a 1-finger diode; the
final widths are in section 2.18).

The step ``loads`` of ``make blocks`` (``python3 benches/core/core_blocks.py
loads``) takes the corners from the lock and each corner's code from the
trim bench on the schematics. It runs the signal core and the two scaled
cells at that code and temperature with the bias and the DAC, reads G and go
as the ladder fit's core bench does, reads one load's Vsd and Vsdsat at rest
and with outp 100 mV over vcm (the positive peak of 200 mV differential),
and gives the DC gain of the lossy node equations relative to tt, with
Gt1/G = 1.32 and Gt3/G = 0.39. The loads before and after the change read as
follows (schematic, the trimmed code at each corner).

.. code-block:: text

                    9 x 1.5/1 loads                          27 x 1.5/1.5 loads
   corner         code  G uS  go/G %  Vsd/Vsdsat V  peak    code  G uS  go/G %  Vsd/Vsdsat V  peak
   tt                6  51.78  3.875  0.900/0.261   539 mV     6  51.78  3.652  0.900/0.192   608 mV
   ss_cold          14  62.56  3.926  0.720/0.205   414 mV    13  60.91  3.634  0.720/0.145   474 mV
   ff_hot            1  44.71  3.798  1.080/0.305   675 mV     1  44.71  3.632  1.080/0.227   753 mV
   ss_cold_rclow     1  47.85  3.698  0.720/0.166   453 mV     1  47.85  3.526  0.720/0.121   498 mV
   ff_hot_rchigh    14  54.67  5.609  0.720/0.355   265 mV    14  54.67  4.360  0.720/0.263   357 mV
   spread of go/G            1.911 %                                   0.835 %

The peak column is Vsd minus Vsdsat with outp at its positive peak, and
every corner keeps more than 50 mV. On the schematics the trim bench picks
code 14 at ff_hot_rchigh (15 on the extracted core), and with the new loads
code 13 at ss_cold. At code 15 the old loads read go/G = 5.735% with 42.2 uA
a load and a Vsdsat of 0.362 V.

Each candidate was checked first with the lossy node equations and the core
bench above, then on the filter. The ones tried are listed below. The held
go/G is the core bench's figure, the closed one has the output common mode
left to the core's own CMFB.

.. code-block:: text

   loads (core)         diode          go/G at tt %   spread held   spread closed   ff_hot_rchigh gain, from tt dB
   9 x 1.5/1            1.3/1               3.875         1.911          1.781            -0.551
   18 x 1.5/2           2.6/2               2.558         1.168          1.035            -0.352
   27 x 1.5/2           4.8/2               2.639         0.729          0.698            -0.219
   36 x 1.5/2           6.5/2               2.870         0.541          0.604            -0.160
   36 x 1.5/1.5         8.0/1.5             4.100         0.541          0.728            -0.146
   27 x 1.5/1.5         6.0/1.5             3.706         0.605          0.758            -0.171
   27 x 1.5/1.5         3 x 1.5/1.5         3.652         0.835          0.798            -0.227

L = 2 flattens go/G as well as L = 1.5 at a larger width, but it also lowers
go/G at tt to 2.6 to 2.9%, which lifts the DC gain at every corner by about
0.35 dB against the ladder fit's go. L = 1.5 keeps go/G at tt near the
fit's 3.87%, so the fit stays valid.

2.17.1 Finger check of the new devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each new (W, nf) of pfet_01v8_lvt was simulated alone at Vsg = 0.9 V and
Vsd = 0.9 V at the five corners, against nf = 1 at the same total width and
against nf single fingers of W/nf, as the layout extracts them. The drain
currents in uA are given below. ss_cold_rclow reads as ss_cold and
ff_hot_rchigh as ff_hot, since only the process and the temperature act on
one device.

.. code-block:: text

   device            W       nf  L     corner    nf > 1     nf = 1    singles
   core load         40.5    27  1.5   tt        148.24     142.51    148.24
                                       ss_cold    63.34      52.71     61.59
                                       ff_hot    239.52     236.51    241.92
   t1 load           53.46   36  1.5   tt        195.98     188.16    195.98
                                       ss_cold    83.82      69.65     81.47
                                       ff_hot    316.57     312.14    319.80
   t3 load           15.795  11  1.5   tt         58.20      55.47     58.20
                                       ss_cold    24.92      20.40     24.24
                                       ff_hot     94.03      92.35     94.96
   core diode        4.5      3  1.5   tt         16.47      15.08     16.47
                                       ss_cold     6.98       5.79      6.84
                                       ff_hot     26.70      25.00     26.88
   t1 diode          5.94     4  1.5   tt         21.78      20.32     21.78
                                       ss_cold     9.25       7.54      9.05
                                       ff_hot     35.26      33.94     35.53
   old core load     13.5     9  1     tt         80.90      75.56     80.90
                                       ss_cold    33.52      28.51     32.50
                                       ff_hot    131.63     125.25    133.05

Every multi-finger device agrees with its single fingers within 3%, as the
old load does. A single wide finger of the same total width lands in
another model bin and reads 1 to 20% less, which is why the diode is drawn
as fingers of the loads' width (section 3.25). W = 5.94 nf = 4 lies in the
total-width range where nf = 4 failed at L = 1 (known traps), and runs
correctly at L = 1.5.

2.17.2 CMFB margin and grounded MIM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loads' gate area rose from 13.5 to 60.75 um2 a load, which lowers the
pole at cmi. The worst margin fell to 39.7 deg (ff_hot, node 1, code 0), and
it was paid back with grounded MIM. The old grounded MIM of 8.5, 7 and
3.5 pF a side gave 55.5 deg on the schematics already with the old loads.
The fitted node capacitance is kept, so the floating MIM shrinks by half of
the grounded MIM added. The worst margin of codes 0, 8 and 15 at each
corner reads as follows (``signoff sim signoff/filter.toml cmfb``,
schematics).

.. code-block:: text

   grounded MIM pF a side        tt     ss_cold   ff_hot   ss_cold_rclow   ff_hot_rchigh
   8.5, 7, 3.5, old loads       59.7     64.0      55.5       59.7            61.3
   8.5, 7, 3.5                  45.1     50.7      39.7       47.3            44.8
   17, 14, 7                    57.6       -       51.9         -               -
   28, 14, 8                    66.7     72.7      61.1       68.8            66.5

The ladder now holds 57,684 um2 of MIM against 34,428 um2 before and
against the 30,000 um2 target. The parameters file was re-split by hand
with the fit's own node formula, since ``make fit`` needs the extracted core.

2.17.3 The filter with the new loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain at 100 kHz from the function bench on the schematics, against the
lossy equations' DC gain, reads as follows (dB, relative to tt in
parentheses).

.. code-block:: text

   corner          predicted, old   simulated, old    predicted, new   simulated, new
   tt              +0.077 (0)       +0.068 (0)        +0.148 (0)       +0.077 (0)
   ss_cold         +0.060 (-0.016)  +0.004 (-0.064)   +0.154 (+0.006)  +0.025 (-0.052)
   ff_hot          +0.101 (+0.025)  +0.117 (+0.049)   +0.155 (+0.006)  +0.117 (+0.040)
   ss_cold_rclow   +0.134 (+0.057)  +0.051 (-0.017)   +0.189 (+0.041)  +0.051 (-0.026)
   ff_hot_rchigh   -0.474 (-0.551)  -0.458 (-0.526)   -0.079 (-0.227)  -0.158 (-0.235)

The worst gain is now -0.158 dB, inside the start-up row's 0.5 dB and
gain_corners' 0.3 dB. The other rows read on the schematics: cutoff error
at most 1.25%, cutoff at -40 and 85 C at most 6.51%, ripple at most
1.37 dB (1.39 dB before), 4 MHz attenuation at least 41.1 dB, input noise
100.5 uVrms at tt, output common mode at most 41.0 mV and offset at most
17.4 mV over 20 mismatch samples at the five corners, and start-up gain from
-0.166 to +0.125 dB. HD3 at 400 mVpp reads as follows (dBc, schematics),
and hd3_sweep at tt reads -64.0 dBc at worst.

.. code-block:: text

   corner          old loads   new loads
   tt                -65.9       -64.0
   ss_cold           -53.0       -51.7
   ff_hot            -65.8       -66.8
   ss_cold_rclow     -49.6       -48.9
   ff_hot_rchigh     -59.6       -71.1

At the crossings of benches/crossings.toml (schematics) the 100 kHz gain
reads +0.105, -0.023, -0.061, +0.050 and +0.148 dB at ss_cold_hv,
ff_hot_lv, sf_lv, fs_lv and ff_cold_rclow, and the worst CMFB margin is
62.2 deg. Supply rejection at tt reads 68.98 dB at worst over 20 samples and
the idle power 0.844 mW. model_cutoff reads at most 0.85%, and model_track
reads 0.65, 0.30, 1.80, 5.46 and 2.78 dB at tt, ss_cold, ff_hot,
ss_cold_rclow and ff_hot_rchigh, against 2.09, 0.51, 0.96, 5.77 and 6.94 dB
with the old loads.

Every figure of this section is from the schematics, with the terminations
at their first widths (1.32 and 0.39 of the core's). The drawn cores at
their final widths and the filter on their extracted netlists follow in
section 2.18.

2.18 Scaled terminations and five corners
-----------------------------------------

The terminations t1 and t3 are the cells kgf_core_t1 and kgf_core_t3, every
device of the core scaled at its length, on the signal tail line vtail and
the CMFB line vbias. The DAC drives those two lines only. Each termination
therefore runs at the core's current density and overdrive, and its G ratio
is set by geometry. The drawn sizes are below (fingers a side x finger
width / length in um, layout/kgf_core.tcl and the schematics).

.. code-block:: text

   group               kgf_core     kgf_core_t1   kgf_core_t3
   loads               27 x 1.5/1.5 36 x 1.47/1.5 11 x 1.52/1.5
   CMFB diode          3 x 1.5/1.5  4 x 1.47/1.5  1 x 1.86/1.5
   input pair (ABBA)   2 x 3.5/1    2 x 4.57/1    2 x 1.45/1
   triode, per input   2 x 1.96/4   2 x 2.56/4    1 x 1.48/4
   tails               9 x 16/4     12 x 15.68/4  4 x 14.94/4
   CMFB pairs          1/2          1.31/2        0.42/2
   CMFB tails          4/2          5.22/2        1.66/2

t1 is 1.306 of the core's widths. t3 is 0.415 of them with its triode
finger 9% narrower, because its narrow input units would otherwise put its
flat-Gm ratio above the core's (sections 3.27 and 3.28). The pairs of t3's
CMFB keep the 0.42 um minimum.

The ladder fit (``make fit``) runs the core bench on the three extracted
cells at tt and code 6, fits the lossy ladder with each node's own losses
(node 1 three cores' go and t1's, node 3 one core's and t3's), and pulls
the two terminations towards the drawn cells. It then runs the core bench
at every corner and crossing at the code of the trim bench there, predicts
the 100 kHz gain of the fitted ladder with each corner's figures, and
shifts the fit's passband gain so that the five corners' predicted gains
are centred (+0.186 dB at tt). The drawn cells agree with the fitted
Gt1/G = 1.3050 and Gt3/G = 0.3945 within 0.16% and 0.05%. The table below
is the fit's own (extracted cells, spice/kgf_ladder_params.spice). HD3 is
the static curve's at 200 mV peak.

.. code-block:: text

   corner          code  G uS   Gt1/G   Gt3/G   go/G %  HD3 sig  HD3 t3  gain dB
   tt                 6  51.72  1.3072  0.3947    3.65    -58.5   -58.6    0.087
   ss_cold           14  62.29  1.3146  0.3963    3.64    -47.2   -46.7    0.052
   ff_hot             1  44.75  1.3004  0.3938    3.64    -66.4   -63.0    0.125
   ss_cold_rclow      1  47.64  1.3124  0.3989    3.51    -43.9   -43.2    0.088
   ff_hot_rchigh     15  56.12  1.3008  0.3936    4.42    -73.4   -65.6   -0.127
   ss_cold_hv        13  63.36  1.3148  0.3961    3.47    -47.4   -46.9    0.105
   ff_hot_lv          1  43.45  1.3003  0.3939    4.02    -65.3   -62.1    0.001
   sf_lv              7  52.28  1.3066  0.3928    4.05    -64.4   -66.1   -0.029
   fs_lv              7  53.53  1.3077  0.3966    3.72    -55.2   -55.3    0.053
   ff_cold_rclow      1  47.94  1.3019  0.3978    3.26    -45.9   -46.7    0.220

Gt1/G spreads 1.1% and Gt3/G 1.6% over the ten corners, inside the 2%
budget, and t3's static HD3 stays within 3.5 dB of the core's at the hot
corners and within 1 dB elsewhere. Before the change, with identical cores
at 1.71 and 0.185 of the signal tail (the same core bench on the schematic
core of commit 1120c21, at the codes of its own trim bench), the same
figures read as follows.

.. code-block:: text

   corner          code  G uS   Gt1/G   Gt3/G   go/G %  HD3 sig  HD3 t3
   tt                 6  51.78  1.3213  0.3910    3.87    -59.0   -40.8
   ss_cold           14  62.56  1.2985  0.3677    3.93    -47.5   -30.2
   ff_hot             1  44.71  1.3298  0.4060    3.80    -65.3   -64.2
   ss_cold_rclow      1  47.85  1.2785  0.3510    3.70    -44.1   -25.9
   ff_hot_rchigh     15  56.08  1.4305  0.4155    5.74    -71.6   -59.4
   ss_cold_hv        13  63.63  1.3017  0.3691    3.54    -47.6   -30.5
   ff_hot_lv          1  43.41  1.3266  0.4041    4.73    -64.3   -60.0
   sf_lv              7  52.13  1.3085  0.3793    4.63    -65.7   -43.1
   fs_lv              7  53.82  1.3615  0.4009    4.25    -55.6   -39.9
   ff_cold_rclow      1  47.85  1.2920  0.3899    3.33    -46.0   -27.5

The 100 kHz gain of the function bench, before (commit 1120c21, extracted
core, ``signoff sim benches/crossings.toml function`` with the five corners
of the new lock) and after (``signoff run signoff/filter.toml`` for the five
corners and ``make crossings`` for the others, all three cores extracted),
is given below in dB with the fit's prediction.

.. code-block:: text

   corner          before    predicted   after
   tt              -0.080      0.087     0.064
   ss_cold         +0.037      0.052    -0.044
   ff_hot          -0.087      0.125     0.154
   ss_cold_rclow   +0.388      0.088    -0.020
   ff_hot_rchigh   -1.334     -0.127    -0.135
   ss_cold_hv      +0.160      0.105     0.039
   ff_hot_lv       -0.457      0.001    -0.009
   sf_lv           -0.119     -0.029    -0.063
   fs_lv           -0.550      0.053     0.020
   ff_cold_rclow   +0.262      0.220     0.162

The own row gain_corners (within 0.3 dB at every corner) is met, from
-0.135 to +0.154 dB, and the start-up row reads -0.141 to +0.137 dB. The
prediction follows the filter within 0.11 dB. The crossing rows that the
identical-core terminations missed (the gain at ff_hot_rchigh and fs_lv) are
closed, and psrr_corners reads 49.8 dB at ff_hot_lv, over its 45 dB.

The rows of ``signoff run signoff/filter.toml`` (five corners, cores
extracted, 55 min on this machine with other runs beside it) read as
follows, worst over the corners: cutoff error 2.41%, cutoff at -40 and 85 C
8.57%, ripple 1.15 dB, HD3 at 400 mVpp -63.5 dBc at tt and -48.7 dBc at
ss_cold_rclow, noise 99.6 uVrms, supply rejection 64.6 dB at tt and 54.3 dB
at ff_hot_rchigh over 20 samples, CMFB margin 59.2 deg (ff_hot), power
0.845 mW, 4 MHz attenuation 40.5 dB, model_cutoff 2.19%, model_hd3
-48.6 dBc, hd3_sweep -63.5 dBc, output common mode 38.9 mV and offset
18.3 mV over 20 samples. HD3 at 400 mVpp reads -63.5, -51.9, -68.0, -48.7
and -70.3 dBc at the five corners. model_track reads 0.68, 0.48, 3.03,
5.57 and 2.40 dB and stands in signoff/pending. The CMFB margin at ff_hot
(59.2 deg) lies 0.8 deg under the plan's 60 deg, because the loads drawn in
two rows carry more wiring on cmi (66 fF in kgf_core) than the schematics
on which the grounded MIM was sized.

The trim bench reads fc(14)/fc(1) of 1.68, 1.69, 1.67, 1.78 and 1.71 at
the five corners, and the codes 6, 14, 1, 1 and 15 with bracketing steps
of 3.9, 2.3, 6.6, 6.4 and 2.2%. The crossings trim at 13, 2, 7, 7 and 1,
with bracketing steps of 2.7, 6.8, 3.6, 3.9 and 6.5%.
ff_hot_rchigh lies outside the window of codes 1 to 14 (fc(14) is
987 kHz), because the spread of fc at one code between ss_cold_rclow and
ff_hot_rchigh, 1.69, uses up the range. The DAC's base and bits were kept,
since a lower base breaks the 7.5% step at the fast corners' codes, and the
window stands in signoff/pending.

The series-wiring fault on the scaled cells moves the model ladder's HD3
least at tt (-48.7 dBc, inside -45 dBc), where the patched filter trims to
code 15 at a cutoff near 0.43 MHz, and most at ss_cold (-26.9 dBc). The own
row model_hd3 therefore holds -45 dBc at every corner (clean worst
-48.6 dBc at ss_cold_rclow), and both series-wiring entries and the start-up
fault fail by value (faults 3 of 3 in the same run).

2.19 Triode ratio for all corners
---------------------------------

The flat-Gm optimum of the triode ratio moves with temperature, and the
ratio of 0.14 had been taken at tt. It is now chosen on the filter at the
five corners. ``python3 design/ratio_sweep.py`` scales the triode devices of
the three extracted cores by width (diffusion and wiring as drawn), refits
the ladder for each ratio, and runs the hd3 bench's filter at each corner's
trimmed code. It also runs 50 to 400 mVpp at ss_cold_rclow, the corner of
lowest overdrive, and at tt with the code held at 6 and at 7. The run on the
cores of the ratio 0.14 and the one-unit tail diode of that time gave the
table below (HD3 in dBc at 100 kHz, transistors, cores extracted, trim
code in brackets). Its
0.14 row reproduces the hd3 row of the sign-off in section 2.18 to 0.01 dB.

.. code-block:: text

   ratio   tt          ss_cold     ff_hot      ss_cold_rclow  ff_hot_rchigh  worst
   0.130   -74.4 (6)   -55.4 (15)  -61.8 (1)   -53.1 (1)      -66.2 (15)     -53.1
   0.135   -67.6 (6)   -53.4 (14)  -64.4 (1)   -50.7 (1)      -68.4 (15)     -50.7
   0.140   -63.5 (6)   -51.9 (14)  -68.0 (1)   -48.7 (1)      -70.3 (15)     -48.7
   0.145   -60.7 (6)   -50.6 (14)  -73.8 (1)   -47.1 (1)      -71.0 (15)     -47.1

The worst point of 50 to 400 mVpp at tt limits the ratio from below. The
sweep at tt, code held, and at ss_cold_rclow, trimmed, reads as follows.

.. code-block:: text

             tt, code 6                   tt, code 7                   ss_cold_rclow, code 1
   ratio     50    100    200    400      50    100    200    400      50    100    200    400
   0.130  -68.4  -64.0  -62.4  -74.4   -69.3  -64.9  -63.5  -72.0   -68.4  -65.2  -71.8  -53.1
   0.135  -68.6  -64.4  -63.3  -67.6   -69.5  -65.3  -64.4  -66.9   -68.9  -66.1  -79.0  -50.7
   0.140  -68.9  -64.8  -64.4  -63.5   -69.8  -65.7  -65.5  -63.4   -69.4  -67.1  -77.1  -48.7
   0.145  -69.2  -65.2  -65.5  -60.7   -70.1  -66.2  -66.6  -61.0   -69.8  -68.2  -70.5  -47.1

Each step of 0.005 moves the cold corners' HD3 at 400 mVpp by 1.3 to 2.4 dB
and tt's 200 mVpp point by about 1 dB the other way. At 0.13 the worst
corner gains another 2.4 dB, but tt at code 6 reads -62.4 dBc at 200 mVpp,
over the -63 dBc that keeps 1 dB inside the hd3_sweep row, and ss_cold
trims at code 15. 0.135 gives the lowest worst HD3 (-50.7 dBc at
ss_cold_rclow) that keeps tt at -63.3 and -64.4 dBc at codes 6 and 7, so it
is taken. At ss_cold_rclow the 400 mVpp point is the worst at every ratio,
and the smaller amplitudes stay at -65 dBc or below.

The three cells were redrawn at the new ratio. A pure scale of the triode
width (1.89, 2.47 and 1.43 um) left the drawn t1 and t3 0.37% and 0.73% over
the fitted Gt/G (``make fit``), so their fingers were narrowed to 2.46 and
1.42 um, which puts them 0.10% and 0.28% over the fit. t3's finger is now
9.5% under a pure scale of the core's, and its static HD3 at 200 mV peak
stays within 0.8 dB of the core's at the cold corners. The fit's table on
the extracted cells reads as follows (spice/kgf_ladder_params.spice).

.. code-block:: text

   corner          code  G uS   Gt1/G   Gt3/G   go/G %  HD3 sig  HD3 t3  gain dB
   tt                 6  50.45  1.3045  0.3929    3.71    -62.3   -62.6    0.088
   ss_cold           14  60.73  1.3124  0.3944    3.70    -48.7   -48.1    0.051
   ff_hot             1  43.67  1.2975  0.3921    3.70    -61.7   -59.5    0.127
   ss_cold_rclow      1  46.46  1.3102  0.3970    3.57    -45.8   -45.0    0.089
   ff_hot_rchigh     15  54.79  1.2979  0.3920    4.49    -66.8   -61.9   -0.130
   ss_cold_hv        13  61.78  1.3125  0.3943    3.53    -48.9   -48.3    0.106
   ff_hot_lv          1  42.40  1.2974  0.3922    4.09    -60.9   -58.8    0.001
   sf_lv              7  50.99  1.3040  0.3910    4.12    -73.8   -80.0   -0.031
   fs_lv              7  52.23  1.3051  0.3948    3.78    -57.6   -58.1    0.053
   ff_cold_rclow      1  46.82  1.2992  0.3961    3.31    -48.3   -49.5    0.226

Gt1/G spreads 1.17% and Gt3/G 1.54% over the ten corners. G at tt is
50.45 uS against 51.72 uS at 0.14, and the fit's capacitors follow it, so
every corner trims to the same code as before. ``signoff run
signoff/core.toml`` passes on the redrawn cells, and with the series-wiring
patch applied each patched cell passes LVS (19, 19 and 17 devices).

2.20 Supply path at high temperature
------------------------------------

A supply tone reaches the differential output only through the DC
differential voltage that mismatch leaves on the ladder's nodes. The loads
of every core have their sources and n-wells on vdd, while the CMFB holds
their drains at the node's common mode, so nearly the whole tone appears
across their Vsd (at 100 kHz the node common modes move by 2.2 to 3.5% of
the tone, cmi by 98.9 to 99.7%). Their output conductance changes with Vsd,
which makes the ladder's gain depend on the supply. A node that carries a DC
differential level therefore passes it to the output modulated by the tone.
A matched filter carries no such level and rejects the tone by 82 to 85 dB,
the rest coming from the asymmetry of the extracted cores.

The bench and its rows run with code 8 and the inputs at rest, so the level
is the offset of the sample. Sample 20 gives the row's worst figure at all
five corners, and its offset is nearly the same at each of them (17.3 to
17.4 mV at node 1, 18.0 to 18.2 mV at the output). The corner sets how
strongly the supply moves the gain, and the same DC level costs 10 dB more
rejection at ff_hot_rchigh than at tt. The loads run closer to their
saturation edge there, where the conductance changes faster with Vsd. At
code 8 a load finger of xin1 sits at Vsd 0.72 V with a Vsdsat of 0.23 V at
ff_hot_rchigh, against 0.90 and 0.20 V at tt. With a 10 mV DC input and no
mismatch, the outp and outn fingers of xin1 differ in Vsd by 10.5 mV and in
output conductance by 1.05 nS at ff_hot_rchigh against 0.34 nS at tt, a
ratio of 3.0 (9.7 dB). The tone across their Vsd (97% of the supply) times
that difference is 7 (tt) to 22 (ff_hot_rchigh) times the current that their
gm difference draws from the tone on their Vsg (0.7 to 0.8% of the supply).
The table below gives sample 20, the matched filter with a 10 mV DC
differential input, the matched filter at rest, and sample 20 with the
cores' PMOS devices moved to a quiet supply (dB, AC at 100 kHz, extracted
cores, bias and DAC as schematics).

.. code-block:: text

   corner          sample 20   matched, 10 mV DC in   matched   sample 20, PMOS quiet
   tt                64.63            69.29             83.88          81.44
   ss_cold           63.52            68.25             83.53          78.13
   ff_hot            65.57            68.37             84.76          80.46
   ss_cold_rclow     60.61            65.58             85.24          81.95
   ff_hot_rchigh     54.46            59.09             82.34          79.01

The sample-20 column agrees with the psrr row of the last sign-off (64.6,
63.4, 65.5, 60.5 and 54.3 dB). ``signoff sim signoff/filter.toml psrr
--corner ff_hot_rchigh --samples 20`` reads 54.34 dB at sample 20 and 59.13
dB at sample 2, the next worst, with the rest from 59.7 to 86.9 dB.

The path was found by matching one device group at a time in a sample and
reading the rejection again. The share is the part of the sample's output
phasor that the match removes, and the last column is the output's DC offset
in mV. The figures are at ff_hot_rchigh (samples 20 and 2) and at tt (sample
20), on the extracted cores.

.. code-block:: text

                               ff_hot_rchigh, 20       ff_hot_rchigh, 2            tt, 20
   matched                        dB share  offset       dB share  offset       dB share  offset
   nothing (the sample)        54.46  0.00   17.96    59.25  0.00   12.41    64.63  0.00   18.19
   every device                82.34  1.00    0.00    82.34  1.01    0.00    83.88  1.01    0.00
   kgf_core loads              60.09  0.48    9.93    62.80  0.35    4.44    69.86  0.46   10.02
   kgf_core CMFB diode         54.40  0.01   17.96    59.23  0.00   12.41    64.59  0.01   18.19
   kgf_core input pair         57.16  0.27   12.48    63.79  0.41    8.99    67.34  0.27   12.68
   kgf_core triode devices     54.48  0.00   17.91    59.23  0.00   12.50    64.62  0.00   18.14
   kgf_core tails              54.52  0.01   17.98    59.48  0.03   11.74    64.64  0.00   18.20
   kgf_core CMFB pairs         54.58  0.01   17.96    59.15  0.01   12.41    64.71  0.01   18.19
   kgf_core CMFB sinks         54.45  0.00   17.96    59.27  0.00   12.41    64.62  0.00   18.19
   kgf_core_t1 loads           54.92  0.05   17.14    59.93  0.08   11.85    65.09  0.05   17.36
   kgf_core_t1 CMFB diode      54.37  0.01   17.96    59.25  0.00   12.41    64.57  0.01   18.19
   kgf_core_t1 input pair      55.98  0.16   14.92    61.42  0.22   10.46    66.13  0.16   15.12
   kgf_core_t1 triode devices  54.45  0.00   17.98    59.24  0.00   12.41    64.63  0.00   18.21
   kgf_core_t1 tails           54.79  0.04   17.46    59.45  0.02   12.25    65.18  0.06   17.68
   kgf_core_t1 CMFB pairs      54.51  0.01   17.96    59.28  0.00   12.41    64.66  0.00   18.19
   kgf_core_t1 CMFB sinks      54.45  0.00   17.96    59.26  0.00   12.41    64.62  0.00   18.19
   kgf_core_t3 loads           54.56  0.01   17.43    58.95  0.04   13.12    64.76  0.01   17.66
   kgf_core_t3 CMFB diode      54.50  0.00   17.96    59.24  0.00   12.41    64.66  0.00   18.19
   kgf_core_t3 input pair      54.47  0.00   18.14    58.94  0.04   13.73    64.68  0.01   18.37
   kgf_core_t3 triode devices  54.46  0.00   17.97    59.26  0.00   12.40    64.64  0.00   18.21
   kgf_core_t3 tails           54.41  0.01   18.13    59.12  0.02   12.66    64.51  0.01   18.36
   kgf_core_t3 CMFB pairs      54.48  0.00   17.96    59.22  0.00   12.41    64.65  0.00   18.19
   kgf_core_t3 CMFB sinks      54.46  0.00   17.96    59.30  0.01   12.41    64.63  0.00   18.19
   kgf_bias                    53.71  0.09   17.92    60.10  0.09   12.41    64.03  0.08   18.17
   kgf_trim_dac                54.32  0.02   17.95    59.26  0.00   12.41    64.52  0.01   18.19
   ladder MIM                  54.46  0.00   17.96    59.25  0.00   12.41    64.63  0.00   18.19
   1 pF loads                  54.46  0.00   17.96    59.25  0.00   12.41    64.63  0.00   18.19
   xin1 (node 1)               58.04  0.34   12.38    60.55  0.14   11.12    68.59  0.37   12.54
   xin2 (node 1)               55.70  0.13   15.77    62.10  0.28   10.06    65.74  0.12   15.96
   xt1 (node 1)                56.86  0.24   13.63    62.59  0.32    9.75    67.33  0.27   13.81
   x21 (node 1)                57.34  0.28   12.95    58.84  0.05   12.76    67.36  0.27   13.13
   x12 (node 2)                54.76  0.04   16.25    59.33  0.01   13.86    65.03  0.05   16.46
   x32 (node 2)                54.21  0.03   18.63    62.12  0.29    4.92    64.21  0.05   18.88
   x23 (node 3)                54.43  0.01   18.20    60.07  0.09    9.74    64.39  0.03   18.42
   xt3 (node 3)                54.56  0.01   17.80    58.52  0.09   14.69    64.72  0.01   18.02
   the eight cores             81.91  1.00    0.00    82.84  1.01    0.00    83.41  1.01    0.00

Every group that makes the offset takes part, roughly in proportion to the
offset it makes. The loads and input pairs of kgf_core and the input pairs
of t1 make most of the offset and carry most of the share. The triode
devices, tails, CMFB devices, bias, DAC and MIM change the offset by less
than 1 mV and the rejection by less than 1 dB. In sample 20 the four cores
of node 1 make most of the offset and dominate, xin1 first. In sample 2,
node 2's x32 takes as large a share as xt1 and xin2, so the node that
dominates is the one whose cores make the sample's offset. The supply does
not come in through the bias lines or the CMFB. Holding vtail and vbias with
1 uF moves the rejection by 0.4 dB at most, and putting the drains of the
CMFB pairs on a quiet supply by 0.1 dB.

The same mechanism applies to any DC level within the input range. With no
mismatch, a DC differential input of 10, 30 and 100 mV reads 59.1, 49.6 and
39.0 dB at ff_hot_rchigh and 69.3, 59.8 and 49.2 dB at tt on the AC
analysis, and the transient reads 49.4 dB at 30 mV and ff_hot_rchigh. The
psrr rows hold the inputs at rest and do not see this.

The path lies in the cores' loads, so no change of the top level, the bias
or the DAC removes it. Loads 2 um long instead of 1.5 um (the same fingers,
edited into a copy of the extracted cores) raised sample 20 by 2.6 dB at
ff_hot_rchigh and 4.0 dB at tt, and the 10 mV DC case by 1.3 dB at
ff_hot_rchigh, too little for the change of go/G it costs the ladder fit
(section 2.17). A load whose conductance does not follow the supply
(cascoded) or a smaller offset would act on the cause, and both change the
core.

The check is the step ``psrr_path`` of benches/filter_checks.py (``python3
benches/filter_checks.py psrr_path --corner ff_hot_rchigh --seed 20``, also
part of ``make checks``), which writes its table to build/checks/. It builds
the psrr bench's deck as the sign-off does for that sample (the kit's models
with MC_MM_SWITCH=1 and the sample number as ngspice's seed), and matches a
group by scaling its mismatch draw by zero in a copy of the kit's
subcircuits. Every other device keeps its draw, because the kit draws once
per instance in netlist order. The rejection is read with an AC source of 1
V on vdd at 100 kHz, and ``--tran`` runs the bench's transient instead. For
sample 20 at ff_hot_rchigh the AC reads 54.46 dB against 54.34 dB on the
transient (the sign-off's own figure), and 60.09 against 59.96 dB with the
loads of kgf_core matched.

2.21 Tail line ripple
---------------------

Every core of the ladder (the six signal cores, kgf_core_t1 and
kgf_core_t3) takes its tail bias from vtail and its CMFB tail bias from
vbias, both diode outputs of kgf_trim_dac. At a large input each core's
source nodes carry a ripple at twice the tone, which reaches vtail through
the tails' drains. The line then moves every tail at 2f, and the tails'
current mixes with the tone into the third harmonic.

``python3 benches/filter_checks.py tail --corner NAME`` (one step of ``make
checks``, results in build/checks/tail_NAME.txt) measures this under the
hd3 bench's conditions: 400 mVpp differential at 100 kHz, the code of the
trim search at 27 C, the cores extracted and the bias and DAC as
schematics. It reads the quiescent lines at the corner, runs 400 and
100 mVpp with the DAC on the lines, and runs both again with vtail and
vbias held by ideal sources at those levels and the DAC left on its own
outputs. A third deck reads each line's impedance at 200 kHz. HD3 is taken
over the last three periods, as in the hd3 bench, and the 2f ripple is the
peak amplitude at 200 kHz over the same record.

With the diode of one tail unit (the DAC of commit 597efd0) the step read
as follows at the five corners. The shift is the held figure less the
DAC's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - vtail 2f (uV)
     - vbias 2f (uV)
     - HD3 400 mVpp, DAC / held (dBc)
     - Shift at 400 / 100 mVpp (dB)
   * - tt
     - 6
     - 189.5
     - 1.2
     - -63.48 / -65.69
     - -2.22 / +0.15
   * - ss_cold
     - 14
     - 275.1
     - 0.7
     - -51.91 / -52.95
     - -1.03 / +0.44
   * - ff_hot
     - 1
     - 119.2
     - 2.0
     - -67.98 / -65.90
     - +2.08 / +0.06
   * - ss_cold_rclow
     - 1
     - 87.9
     - 3.5
     - -48.71 / -49.05
     - -0.34 / +0.18
   * - ff_hot_rchigh
     - 15
     - 323.3
     - 0.7
     - -70.31 / -63.53
     - +6.77 / +0.19

The ripple moves HD3 at 400 mVpp by more than 1 dB at four corners, in
either direction. At tt and ss_cold it adds to the cores' own third
harmonic, and at ff_hot and ff_hot_rchigh it cancels part of it, so the
low HD3 of the fast corners was partly an accident of the line's impedance
and phase. At 100 mVpp the ripple is 15 times smaller and HD3 moves by
under 0.5 dB. vbias carries under 4 uV and has no part in it.

The line's impedance at 200 kHz, from the step's third deck run on each
DAC at the same codes, is given below in kOhm and degrees. With one unit
it is the diode's 1/gm (about 17.7 kOhm at tt) in parallel with about
57 pF of tail gates, and vbias, whose CMFB tails draw far less gate area,
is resistive.

.. list-table::
   :header-rows: 1

   * - Line
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rclow
     - ff_hot_rchigh
   * - vtail, one unit
     - 10.92 / -52
     - 9.65 / -51
     - 12.07 / -54
     - 12.13 / -57
     - 9.57 / -50
   * - vtail, four units
     - 4.22 / -18
     - 3.66 / -17
     - 4.86 / -19
     - 5.25 / -22
     - 3.55 / -17
   * - vbias
     - 21.14 / -1
     - 18.54 / -1
     - 24.12 / -1
     - 26.19 / -1
     - 18.08 / -1

Because the tail gates already load the line, a capacitor must be large to
help. By the impedance at tt, 100 pF brings it to about 4.9 kOhm and
600 pF to about 1.2 kOhm, and the first alone needs some 50,000 um2 of
MIM. The diode was made four tail units instead, each fed by its own
output unit of the summing mirror (MPTAIL and MNTAIL with MPTAILPAR[2:0]
and MNTAILPAR[2:0] in xschem/kgf_trim_dac.sch), so the line's current
density and level are unchanged (0.5996 V at tt) and its conductance is
four times higher. vbias is left as it was. ``signoff sim
signoff/filter.toml power hd3_sweep --corner tt`` after the change reads
0.861 mW (0.845 mW before) and a worst HD3 of -63.86 dBc from 50 to
400 mVpp, now at 200 mVpp (-68.87, -64.68, -63.86 and -65.63 dBc at 50,
100, 200 and 400 mVpp, against -63.5 dBc at 400 mVpp before).

With four units ``filter_checks.py tail`` reads 74.5 uV of ripple on
vtail at 400 mVpp at tt (4.9 uV at 100 mVpp) and HD3 of -65.63 dBc with
the DAC against -65.69 dBc held. At ff_hot_rchigh it reads 122.0 uV and
-65.01 against -63.53 dBc. HD3 at every corner comes from ``signoff sim
signoff/filter.toml model --corner
tt,ss_cold,ff_hot,ss_cold_rclow,ff_hot_rchigh`` (its transistor filter is
the hd3 bench's), before and after the change.

The table gives HD3 in dBc with one diode unit, with four, and with the
held lines of the first table.

.. list-table::
   :header-rows: 1

   * - Corner
     - 400 mVpp, one unit
     - 400 mVpp, four units
     - 400 mVpp, held
     - 100 mVpp, one unit
     - 100 mVpp, four units
   * - tt
     - -63.48
     - -65.63
     - -65.69
     - -64.81
     - -64.68
   * - ss_cold
     - -51.91
     - -52.83
     - -52.95
     - -70.86
     - -70.43
   * - ff_hot
     - -67.98
     - -66.26
     - -65.90
     - -61.75
     - -61.69
   * - ss_cold_rclow
     - -48.71
     - -48.96
     - -49.05
     - -67.13
     - -66.98
   * - ff_hot_rchigh
     - -70.31
     - -65.01
     - -63.53
     - -65.78
     - -65.59

The filter's HD3 at 400 mVpp now lies within 0.4 dB of the held figure at
four corners and 1.5 dB at ff_hot_rchigh, which had the largest ripple
with one unit and keeps 122 uV. It gains 2.1 dB at
tt and 0.9 dB at ss_cold, and loses the cancellation at the fast corners
(1.7 dB at ff_hot and 5.3 dB at ff_hot_rchigh), which stay more than
19 dB inside the own row hd3_corners (-46 dBc). The worst corner,
ss_cold_rclow, gains 0.25 dB. ``signoff sim signoff/filter.toml cmfb
startup trim --corner tt,ff_hot_rchigh`` after the change read a CMFB
margin of 65.2 and 64.5 deg, a start-up gain of 0.07 and -0.14 dB, cutoff
errors of 1.60 and 0.91%, cutoff drift of 7.15 and 8.57% and a ripple of
1.09 dB at both, the figures of the results table before the change.

The line was the lead left for a fourth attempt at model_track (section
2.12). The model bench reads it as follows before and after (dB, cores
extracted, model_cutoff and model_hd3 as well).

.. list-table::
   :header-rows: 1

   * - Corner
     - model_cutoff (%), before / after
     - model_hd3 (dBc), before / after
     - model_track (dB), before / after
   * - tt
     - 1.075 / 1.094
     - -62.97 / -62.97
     - 0.68 / 2.66
   * - ss_cold
     - 1.118 / 1.147
     - -52.34 / -52.34
     - 0.48 / 0.49
   * - ff_hot
     - 1.229 / 1.242
     - -64.95 / -64.95
     - 3.03 / 1.32
   * - ss_cold_rclow
     - 1.338 / 1.347
     - -48.55 / -48.55
     - 5.57 / 5.72
   * - ff_hot_rchigh
     - 2.194 / 2.231
     - -67.91 / -67.91
     - 2.40 / 2.90

The model ladder's tail pins end in 1 GOhm, so it has no line ripple, and
with the line decoupled model_track compares the model with a transistor
filter close to the held line. The ripple was the cause of the miss at
ff_hot, which is now met (1.32 against 3.03 dB). At tt and ff_hot_rchigh
the ripple had been pulling the transistor filter towards the model, and
model_track rises to 2.66 and 2.90 dB, still inside 3 dB. At ss_cold_rclow
the difference comes from 100 mVpp (-66.98 against -72.70 dBc), where the
ripple is under 8 uV, so the line is not its cause. This is the fourth
recorded attempt at model_track, and the row stays in signoff/pending for
ss_cold_rclow alone among the five corners.

2.22 The filter at the five corners, ratio 0.135 and the four-unit tail diode
-----------------------------------------------------------------------------

The rows of ``signoff run signoff/filter.toml`` on this design (ratio
0.135, the four-unit tail diode, the three cores extracted, bias and DAC
as schematics, 56 min with ``make crossings`` beside it) read as follows at
tt, ss_cold, ff_hot, ss_cold_rclow and ff_hot_rchigh.

.. code-block:: text

   row                        tt       ss_cold  ff_hot   ss_cold_rclow  ff_hot_rchigh
   trim code                  6        14       1        1              15
   cutoff error %             1.61     1.09     0.06     2.56           0.97
   cutoff at -40/85 C %       7.20     6.30     4.96     6.89           8.65
   ripple dB                  1.09     1.00     1.15     1.00           1.09
   HD3 400 mVpp dBc           -71.8    -54.6    -63.1    -51.1          -63.5
   psrr, worst of 20, dB      67.8     65.7     69.5     63.8           58.5
   CMFB margin deg            65.1     71.4     59.2     67.8           64.4
   start-up gain dB           0.07     0.01     0.14     0.05           -0.14
   100 kHz gain dB            0.07     -0.04    0.16     -0.01          -0.13
   4 MHz attenuation dB       42.4     40.5     43.1     41.6           43.0
   output CM, worst of 20 mV  22.3     33.7     17.0     36.5           14.0
   offset, worst of 20 mV     11.8     11.6     11.9     11.7           11.7
   model cutoff %             1.12     1.20     1.27     1.37           2.31
   model HD3 dBc              -65.7    -53.9    -62.5    -50.5          -66.0
   model_track dB             6.15     0.68     0.60     5.13           2.44

At tt the filter reads 104.1 uVrms of input noise, 0.861 mW and a worst
HD3 of -62.82 dBc from 50 to 400 mVpp (-68.6, -64.2, -62.8 and -71.8 dBc at
50, 100, 200 and 400 mVpp). Every locked row is met at every corner, and
hd3_corners (at most -46 dBc) is met with -51.1 dBc at ss_cold_rclow. The
three planted faults are checked in the same run. The DAC gained six
instances, so every mismatch sample draws anew, which is why the worst
offset (11.9 mV) and supply rejection (58.5 dB) moved from 18.3 mV and
54.3 dB. The trim bench reads fc(14)/fc(1) of 1.68, 1.69, 1.67, 1.78 and
1.71 and bracketing steps of 3.9, 2.3, 6.6, 6.5 and 2.2%. ff_hot_rchigh
still trims at code 15 (fc(14) is 988 kHz) and stands in signoff/pending.

model_track is met at three corners and missed at two. At tt the transistor
filter sits in an HD3 null at 400 mVpp (-71.8 dBc against the model's
-65.7 dBc), which the four-term static model does not reproduce to its
depth. At ss_cold_rclow the miss is at 100 mVpp (-66.0 against -71.1 dBc),
where the tail line carries under 8 uV (section 2.21). The row stays in
signoff/pending with these figures.

``python3 benches/filter_checks.py tail --corner tt`` at the ratio 0.135
reads 78.9 uV of 2f ripple on vtail at 400 mVpp and HD3 of -71.83 dBc with
the DAC against -71.38 dBc with the lines held, so the line no longer sets
tt's figure.

``make crossings`` on the same design read the figures below at ss_cold_hv,
ff_hot_lv, sf_lv, fs_lv and ff_cold_rclow (trim codes 13, 2, 7, 7 and 1,
bracketing steps 2.7, 6.8, 3.9, 3.6 and 6.5%). Every locked row is met.

.. code-block:: text

   figure                     ss_cold_hv  ff_hot_lv  sf_lv   fs_lv   ff_cold_rclow
   cutoff error %             0.14        3.14       0.94    0.90    1.47
   HD3 400 mVpp dBc           -54.7       -62.2      -72.8   -65.2   -54.4
   worst HD3 50-400 mVpp dBc  -54.7       -59.1      -61.7   -65.2   -54.4
   psrr, worst of 20, dB      72.1        54.4       60.7    60.2    70.7
   100 kHz gain dB            0.05        -0.01      -0.06   0.02    0.18
   noise uVrms                76.5        123.1      106.0   98.3    80.2
   power mW                   0.932       0.822      0.802   0.807   0.520
   model_track dB             0.51        0.93       5.95    2.86    5.24

The crossing HD3 rows that the review found 0.5 to 1.5 dB inside -40 dBc
now hold -54 dBc or below, and the supply rejection at ff_hot_lv rose from
42.5 dB (three-corner design) and 49.8 dB (section 2.18) to 54.4 dB. The
noise and power rows apply at tt only.

The ratio was chosen before the tail diode became four units (section
2.19), and the diode moved tt's 200 mVpp point. ``python3
design/ratio_sweep.py --ratios 0.1375,0.14`` rerun on the drawn 0.135 cells
and the four-unit diode gave the figures below, with 0.135 from the
sign-off above (HD3 dBc, transistors, cores extracted).

.. code-block:: text

   ratio   tt 400   ss_cold  ff_hot  ss_cold_rclow  ff_hot_rchigh  worst   tt sweep, code 6 / 7
   0.1350  -71.8    -54.6    -63.1   -51.1          -63.5          -51.1   -62.8 / not run
   0.1375  -68.2    -53.7    -64.5   -50.0          -64.2          -50.0   -63.3 / -64.3
   0.1400  -65.7    -52.9    -66.1   -49.0          -64.8          -49.0   -63.8 / -64.8

On the four-unit diode 0.135 keeps the lowest worst HD3, but tt's worst
point at code 6 (-62.82 dBc at 200 mVpp) lies 0.18 dB short of the 1 dB
margin inside the hd3_sweep row that the choice asks for, and 0.1375 is the
ratio that the rule now picks (-50.0 dBc at ss_cold_rclow). Redrawing the
cells at 0.1375 (1.925 um, off the 0.01 um drawing grid, so 1.92 or 1.93 um
with t1 and t3 trimmed to the fit again) and signing the filter again
followed as a change of its own (section 2.23). The 0.14 row agrees with the
tail-line check of section 2.21 within 0.25 dB, which checks the rescaled
cells against the drawn ones.

``make records`` at the ratio 0.135 (3304 s, three runs at a time) gives
the transistor filter's HD3 and THD in dBc at 100 kHz against amplitude,
from the hd3 bench's deck with only the source amplitude changed, at each
corner's trimmed code.

.. code-block:: text

   mVpp   tt (HD3 / THD)    ss_cold           ff_hot            ss_cold_rclow     ff_hot_rchigh
     50      -68.5 /  -68.2    -72.2 /  -71.7    -66.1 /  -65.8    -68.8 /  -68.4    -70.0 /  -69.7
    100      -64.2 /  -63.7    -69.5 /  -68.6    -61.4 /  -60.9    -66.0 /  -65.1    -65.2 /  -64.8
    200      -62.8 /  -61.6    -84.5 /  -70.0    -58.4 /  -57.6    -78.4 /  -66.3    -62.1 /  -61.4
    300      -68.2 /  -62.9    -62.3 /  -61.1    -59.0 /  -57.3    -59.2 /  -58.0    -62.1 /  -60.7
    400      -71.8 /  -62.4    -54.6 /  -54.4    -63.1 /  -58.5    -51.1 /  -50.8    -63.5 /  -60.9
    500      -60.4 /  -58.5    -50.6 /  -50.5    -71.7 /  -59.3    -45.0 /  -44.8    -62.6 /  -59.8
    600      -56.6 /  -55.9    -46.7 /  -46.6    -64.3 /  -58.6    -38.2 /  -37.7    -58.6 /  -57.2
    800      -48.7 /  -48.2    -35.0 /  -34.1    -56.1 /  -55.1    -25.2 /  -24.0    -52.5 /  -52.2

The dynamic range against the 10-bit ADC (the largest input whose THD
meets -61.96 dBc, in rms over the input noise from 10 kHz to 1 MHz) reads
55.5, 62.4, 47.7, 60.5 and 54.4 dB on the transistors at tt, ss_cold,
ff_hot, ss_cold_rclow and ff_hot_rchigh, with largest inputs of 176, 289,
87, 247 and 178 mVpp. At tt the range fell from 62.8 dB (section 2.14.4),
because THD at 200 mVpp reads -61.56 dBc, 0.4 dB over the limit, after the
ratio and the tail diode moved that point. The plan's 62 dB at tt stands in
signoff/pending beside the ratio margin. The model ladder follows the
transistors' THD within 1.7 dB up to 500 mVpp at every corner except
ss_cold_rclow at 50 to 200 mVpp (3.0 to 5.0 dB low), the model_track miss.
The redraw at 0.1375 closed the ratio margin and the dynamic range at tt
(section 2.23), and hd3_amplitude.png now shows the redrawn cells.

2.23 Redraw at the ratio 0.1375
-------------------------------

The sweep on the four-unit diode picks 0.1375 (section 2.22). Its core
width of 1.925 um lies off the 0.01 um drawing grid, so kgf_core is drawn
with 1.93 um fingers, a ratio of 0.1379 as drawn. The higher of the two
grid widths was taken because tt's 200 mVpp point, where the margin is
thinnest, gains as the ratio rises, while the worst corner loses about
0.4 dB per 0.001 and keeps 4 dB inside hd3_corners. t1 and t3 were scaled
by 1.93/1.89 to 2.51 and 1.45 um, and ``make fit`` on the extracted cells
puts them 0.06% and 0.02% under the fitted Gt1/G and Gt3/G, so no further
trim was needed. t3's finger stays 9.5% under a pure scale of the core's
(1.602 um), as chosen in section 2.19. The fit's table on the extracted
cells reads as follows (spice/kgf_ladder_params.spice).

.. code-block:: text

   corner          code  G uS   Gt1/G   Gt3/G   go/G %  HD3 sig  HD3 t3  gain dB
   tt                 6  51.18  1.3036  0.3931    3.68    -59.9   -60.4    0.088
   ss_cold           14  61.62  1.3112  0.3946    3.66    -47.9   -47.4    0.052
   ff_hot             1  44.29  1.2967  0.3923    3.66    -64.1   -61.1    0.126
   ss_cold_rclow      1  47.14  1.3090  0.3973    3.54    -44.7   -44.1    0.089
   ff_hot_rchigh     15  55.55  1.2972  0.3922    4.45    -70.0   -63.5   -0.129
   ss_cold_hv        13  62.69  1.3113  0.3945    3.50    -48.0   -47.6    0.106
   ff_hot_lv          2  45.85  1.2968  0.3922    4.13    -65.4   -62.1   -0.025
   sf_lv              7  51.73  1.3030  0.3912    4.08    -67.3   -70.5   -0.029
   fs_lv              7  52.98  1.3041  0.3950    3.75    -56.2   -56.6    0.053
   ff_cold_rclow      1  47.47  1.2984  0.3963    3.28    -46.8   -48.0    0.222

G at tt is 51.18 uS against 50.45 uS at 0.135. Gt1/G spreads 1.13% and
Gt3/G 1.55% over the ten corners, and the ladder's MIM is 57,275 um2.
``signoff run signoff/core.toml`` passes on the redrawn cells. The
series-wiring patch was applied to a detached copy and checked with
``signoff run signoff/core.toml --only lvs,drc``. DRC passed on all three
cells, and LVS matched each with 26 devices and 16 nets a side.

The rows of ``signoff run signoff/filter.toml -j 5`` on the redrawn cells
(cores extracted, bias and DAC as schematics, 1937 s for the rows and
1062 s for the faults, with ``make crossings`` and ``make records``
beside it) read as follows. The run signs SIGNOFF OPEN on model_track
alone, and the three planted faults are caught.

.. code-block:: text

   row                        tt       ss_cold  ff_hot   ss_cold_rclow  ff_hot_rchigh
   trim code                  6        14       1        1              15
   cutoff error %             1.60     1.06     0.08     2.49           0.92
   cutoff at -40/85 C %       7.18     6.30     4.90     6.82           8.61
   ripple dB                  1.09     1.00     1.15     1.00           1.09
   HD3 400 mVpp dBc           -67.8    -53.6    -64.7    -49.9          -64.2
   psrr, worst of 20, dB      67.5     65.0     70.0     63.4           59.0
   CMFB margin deg            65.1     71.4     59.2     67.8           64.4
   start-up gain dB           0.09     0.03     0.15     0.07           -0.13
   100 kHz gain dB            0.08     -0.03    0.17     0.00           -0.12
   4 MHz attenuation dB       42.5     40.5     43.1     41.6           43.0
   output CM, worst of 20 mV  16.8     26.4     25.5     30.3           22.1
   offset, worst of 20 mV     19.8     19.5     19.9     19.6           19.7
   model cutoff %             1.11     1.18     1.25     1.36           2.29
   model HD3 dBc              -63.9    -53.0    -63.7    -49.3          -66.9
   model_track dB             3.86     0.62     0.97     5.41           2.70

At tt the filter reads 101.1 uVrms of input noise (104.1 uVrms at 0.135,
from the higher G), 0.861 mW and a worst HD3 of -63.38 dBc from 50 to
400 mVpp at 200 mVpp. ``python3 design/ratio_sweep.py --ratios 0.13786``
scales the drawn cells by one and reproduces the sign-off's -67.80 dBc at
tt. With the code held it reads the figures below (HD3 dBc), so tt stays
1 dB inside the hd3_sweep row at codes 6 and 7 both, as the choice asks.

.. code-block:: text

   tt, code   50      100     200     400     worst
   6          -68.7   -64.5   -63.4   -67.8   -63.4
   7          -69.6   -65.4   -64.4   -67.9   -64.4

At ss_cold_rclow, the corner of lowest overdrive, the same run reads
-69.1, -66.5, -84.7 and -49.9 dBc at 50, 100, 200 and 400 mVpp.
hd3_corners is met with -49.9 dBc there. The worst offset of 20 samples rose
from 11.9 to 19.9 mV, and sample 14 sets it at every corner. ``signoff sim
signoff/filter.toml outcm --corner tt`` on a copy of the 0.135 cells reads
offsets that do not follow the redrawn cells' sample by sample (correlation
-0.33 over the 20 samples, sample 14 at 3.1 mV there), so the samples draw
their mismatch anew on the redrawn cells, as they did when the DAC gained
instances (section 2.22). The offset row is a stretch row, met by 0.1 mV at
the five corners and missed at the crossing sf_lv.

``python3 benches/filter_checks.py tail --corner tt`` reads 76.6 uV of 2f
ripple on vtail at 400 mVpp (5.0 uV at 100 mVpp) and HD3 of -67.80 dBc with
the DAC against -67.68 dBc with the lines held.

``make crossings`` on the redrawn cells read the figures below (trim codes
13, 2, 7, 7 and 1, bracketing steps 2.7, 6.8, 3.6, 3.9 and 6.5%). Every
locked row is met. The offset at sf_lv (21.5 mV, sample 14) is over the
stretch row's 20 mV and stands in signoff/pending, and the noise and power
rows apply at tt only.

.. code-block:: text

   figure                     ss_cold_hv  ff_hot_lv  sf_lv   fs_lv   ff_cold_rclow
   cutoff error %             0.18        3.11       0.96    0.93    1.51
   HD3 400 mVpp dBc           -53.7       -63.2      -73.3   -63.2   -52.6
   worst HD3 50-400 mVpp dBc  -53.7       -59.4      -62.1   -63.2   -52.6
   psrr, worst of 20, dB      69.8        55.2       60.3    61.4    70.5
   100 kHz gain dB            0.06        0.01       -0.05   0.04    0.18
   noise uVrms                74.5        119.7      103.0   95.7    78.2
   power mW                   0.932       0.822      0.802   0.807   0.520
   offset, worst of 20 mV     19.6        19.6       21.5    18.1    18.2
   model_track dB             0.48        1.00       7.01    2.26    5.45

The trim bench reads fc(14)/fc(1) of 1.68, 1.69, 1.67, 1.78 and 1.71 at
the five corners and bracketing steps of 3.9, 2.3, 6.6, 6.5 and 2.2%.
ff_hot_rchigh still trims at code 15 (fc(14) is 987 kHz).

``make records`` on the redrawn cells (2811 s, three runs at a time) gives
the transistor filter's HD3 and THD in dBc at 100 kHz against amplitude.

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

The dynamic range against the 10-bit ADC reads 62.7, 62.3, 48.1, 60.6 and
55.1 dB on the transistors at tt, ss_cold, ff_hot, ss_cold_rclow and
ff_hot_rchigh, with largest inputs of 389, 278, 89, 242 and 188 mVpp. At
tt THD meets -61.96 dBc up to 300 mVpp and crosses it between 300 and
400 mVpp, so the plan's 62 dB at tt is met again (55.5 dB at 0.135). Note
that THD at 200 mVpp (-62.02 dBc) clears the limit by only 0.06 dB, so a
small shift of that point would bring the range back to about 55 dB.

.. image:: figures/hd3_amplitude.png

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

3.16 Low-threshold loads at L = 0.75
------------------------------------

The loads and the CMFB diode were first moved to pfet_01v8_lvt at the same
L = 0.75 um, at a Vsdsat near 0.3 V, as the plan's first lever. The core's
noise factor did not fall (14.0 against 16.3 on the same bench), because
the loads' share is mostly flicker noise, which at a given current does not
depend on W, and their output conductance rose to 5.6% of G against a 2%
budget. At L = 1.5 the noise and go came down, but the CMFB margin fell to
56 deg at ff_hot. The loads are now 1.5/1, which keeps 60 deg with less
grounded MIM than before and holds go to 3.9% of G, which the ladder fit
absorbs.

3.17 Cutoff drift after the overdrive rose
-------------------------------------------

With the input pair at 3.5/1 and the bias as it was, the cutoff at -40 C
and 85 C with the 27 C code held moved by 9.2% at tt, 10.5% at ss_cold and
10.8% at ff_hot, against a 10% limit. At a fixed current the resized core's
G rises 23% from 27 C to -40 C against 19% for the first cut, because the
pair now runs deeper in strong inversion than the multiplier's devices. The
multiplier's lvt devices went from 2.5/2.5 to 2.5/6, which puts them at a
similar inversion, and the resistor from 72.9 to 106 um to hold the
current. The drift came back to 6 to 7%.

3.18 Trim window too narrow for the new G law
----------------------------------------------

The resized core's G goes as I^0.55, so with a base of 8 units the DAC's
fc(14)/fc(1) was 1.62, short of the 1.70 spread between ff_hot and ss_cold.
With the fit at code 6, ss_cold trimmed at code 14 with under 1.1% to spare
and ff_hot at code 1 with 1.4%. A base of 7 units gives 1.70. The ladder is
then fitted 1.2% under the 1 MHz edge, so that ff_hot lands between codes 1
and 2 (a 6.5% step) and ss_cold on code 14, each with about 0.7% of room.
Fitting at code 5 instead put ff_hot on code 0.

3.19 HD3 at 400 mVpp moving with the typical code
-------------------------------------------------

The fit centres the window, which places tt between codes 6 and 7. At a
triode ratio of 0.15 the filter's HD3 at 400 mVpp read -65 dBc at code 7
and -55 dBc at code 6, because that level sits on the steep side of the
static curve's null, whose amplitude moves with the tail current. A small
shift of the fit flipped the code and the row. The ratio is now 0.135,
chosen from the worst over amplitude at both codes (-63.1 and -63.3 dBc on
the schematic).

3.20 Output common mode low with the new loads
-----------------------------------------------

With the lvt loads at nine times the diode, the output common mode sat about
43 mV under vcm and output_cm read up to 66 mV over its 20 mismatch samples.
The loads sit at a larger Vsd than the diode, and the mirror ratio had been
set for the first cut's loads. The diode is now 1.3/1 against 1.5/1 load
fingers, a ratio of 10.4, and output_cm reads under 35 mV.

3.21 Grounded MIM halved
------------------------

Halving every node's grounded MIM (6, 3.5 and 2.5 pF a side) with the
1.5/1.5 loads put the CMFB margin at 37.6 deg at ff_hot, node 2, code 15,
under the 50 deg row. Each node's compensation was then cut on its own
against its loop, with 1.5/1 loads: node 1 to 8 pF, node 2 to 5.5 pF and
node 3 to 3 pF a side, where the worst margin over the corners and codes 0,
8 and 15 is 60 deg.

3.22 Termination CMFB tails on the new tail unit
------------------------------------------------

The terminations t1 and t3 take their CMFB tails from their own tail lines,
so that every core keeps its load and tail currents in one ratio. When the
tail unit went from 4/2 to 16/4, the CMFB tails stayed 4/2, and on the t1
and t3 lines they now mirror a 16/4 diode: they carry about half their
share, and through a length mismatch that moves with the corner. The signal
cores' vbias line kept a 4/2 diode and is not affected. The crossings showed
the passband gain off by -1.34 dB at ff_hot_rchigh and -0.53 dB at fs_lv
(section 2.9). CMFB tails of 16/4, with the vbias diode at 16/4, recover
about 0.3 dB of it on the schematic, but move the HD3 at 400 mVpp and the
CMFB margin, so the ratio and the MIM would have to be found again. That is
left for the next work and stands in signoff/pending.

3.23 Block benches racing on a corner header again
--------------------------------------------------

With the new steps, ``make blocks`` once failed in flat with an unknown kit
subcircuit: two threads of one step asked for the tt header at the same
moment, the cache had no entry yet, and one of them read the file while the
other was writing it. main() now writes every corner's header before any
step starts its threads.


3.24 Load current over the tail with wider loads
------------------------------------------------

The first wider loads kept the diode at 1/10.4 of their width. On the core
bench, which holds the outputs at vcm, each load then carried 14 to 32% more
than its tail, which raised go and put the single core's output common mode
10 to 53 mV high. The diode width was chosen again for each candidate so
that the held load current meets the tail current, and the new ratio of 9
gives 0.889 to 0.906 V at the five corners.

3.25 CMFB diode in another model bin
------------------------------------

A diode of one 6 um finger against 1.5 um load fingers needed a ratio of
6.75 to centre the output common mode, because the single wide finger uses
another model bin than the narrow ones (the same cause as section 3.1). It
tracked the loads less well over the corners (0.885 to 0.916 V). The diode
is now three fingers of the loads' 1.5/1.5.

3.26 CMFB margin lost to the larger loads
-----------------------------------------

The 27 x 1.5/1.5 loads have 4.5 times the gate area of the old ones, and
the worst CMFB margin fell to 39.7 deg at ff_hot, node 1, code 0. Node 1
carries five cores' CMFB on one node and needed the most. The grounded MIM
went to 28, 14 and 8 pF a side, and the worst margin is 61.1 deg (section
2.17.2).

3.27 Narrow triode fingers in t3
--------------------------------

t3 first kept two triode fingers per input at 0.39 of the core's width
(0.77/4), in A B B A as the core. Its Gt3/G then spread 5.3% over the five
corners (0.369 at ss_cold to 0.388 at ff_hot and ff_hot_rchigh, core bench
at each corner's code, schematics), because a 0.77 um lvt finger lies in
another width bin than the core's 1.96 um and its threshold moves
differently with process and temperature. One finger per input at the same
total width (1.53/4) spread 1.5%, and one input finger a side instead of
two made it worse (8.3%). t3 therefore has one triode finger per input, and
its input pair keeps two units a side in A B B A.

3.28 t3's static curve off the core's
-------------------------------------

With one 1.53/4 triode finger per input, t3's static HD3 at 200 mV peak ran
4 dB over the core's at the cold corners (-40.2 against -44.1 dBc at
ss_cold_rclow, -44.2 against -47.5 dBc at ss_cold), because its narrow input
units (1.37 um) are weaker against the triode than the core's 3.5 um ones,
so its flat-Gm ratio sat higher. A sweep of the triode width (1.3, 1.4,
1.45, 1.53 um) put t3 within 1 dB of the core at tt, ss_cold and
ss_cold_rclow at 1.4 um, with Gt3/G falling to 0.372. Every width of t3 was
then raised by 6% to meet the fit's Gt3/G, which gives 1.45/1 input units and
a 1.48/4 triode finger (section 2.18).

3.29 The fit's mirror member
----------------------------

The magnitude fixes only four of the five fitted values, and the family
holds a member with t1 and t3 swapped (Gt1/G = 0.37, Gt3/G = 1.35) at the
same error. Once node 1's loss became three cores' go and t1's scaled one,
the fit's weak pull towards full loss absorption picked that member, and
the gain centring then walked further along it. The pull now draws the two
terminations towards the drawn cells' measured Gt, so the fit lands on the
member nearest to them and only a width correction of about 1% is left.

3.30 Multi-finger loads off their single fingers at ss
------------------------------------------------------

The finger check first judged every multi-finger device against its single
fingers within 2% at every corner, and every pfet_01v8_lvt load and diode
read 2.0 to 3.3% high at ss_cold and ss_cold_rclow, the landed 13.5/9 load
included. No bin is broken: tt reads 1.000 and ff 0.99. The kit scales its
corner shift of Vth (delvto) by the instance's total width and area, so nf
fingers in one instance get a smaller shift than nf single instances of
W/nf. The check now holds 2% at tt, where only the bins act, and 5% at the
other process corners. A broken bin gives an error or a current off by tens
of percent, which either limit catches. The extracted cores simulate single
fingers, so the sign-off sees the single-finger current.

3.31 Layout of the scaled cells
-------------------------------

Four faults were met while the three cells were drawn from one table, each
found by ``signoff run signoff/core.toml`` or the extraction and mended in
layout/kgf_core.tcl. t1 failed Magic's LU.2 rule, because its wider input
pair pushed the p-tap ring's top bar more than 15 um from its upper tail
row, so every cell now has a p-tap bar above each tail row. t3 failed m2
spacing between its vbias and tail1 tracks with 1.57 um CMFB tails, so
vbias now keeps 0.6 um over tail1. t3's first split of the loads into two
rows (6 and 5 fingers a side) left the two loads' centroids 0.49 um apart,
and the split rule now weighs the centroids too (7 and 4, 0.16 um). With
outp on the lower track of both load rows, kgf_core's outp carried 48.4 fF
against 44.3 fF on outn, mostly from coupling to cmi, and swapping the
tracks in the upper row brought the difference to 1.5 fF (section 2.10).

3.32 Termination widths off the drawing grid
--------------------------------------------

The first trim of t1's and t3's triode fingers for the fit (2.455 and
1.415 um) was drawn as 2.46 and 1.42 um, because the kit's device
generator in Magic rounds a width to 0.01 um and Magic exits without a
warning. The extracted cells then differed from their schematics, and the
fit had measured the rounded devices. The widths found in the extracted
netlists were written back into the schematics and the size table, and
every width of the three cells is now given on the 0.01 um grid.

3.33 Arrayed devices unreadable by name
---------------------------------------

The first four-unit diode of the tail line (section 2.21) made MPTAIL and
MNTAIL instance arrays, which xschem netlists as XMNTAIL[0] and so on.
ngspice cannot read such a device's operating point, because it takes the
bracket of @m.xdac.xmntail[0]... for a vector index, and the DAC block
bench (benches/blocks/dac_code.sp) and the fit's core bench
(benches/core_fit.sp) read the unit current of xmntail and xmptail by name.
MPTAIL and MNTAIL were kept as single instances beside the arrays
MPTAILPAR[2:0] and MNTAILPAR[2:0], so both benches still read one unit.

3.34 Triode ratio chosen before the tail line changed
-----------------------------------------------------

The ratio of 0.135 was taken from a sweep on the DAC with a one-unit tail
diode (section 2.19), while the tail line was being decoupled in parallel
(section 2.21). The four-unit diode moved tt's 200 mVpp point from -63.3
to -62.8 dBc, so the chosen ratio misses the 1 dB margin inside hd3_sweep
that the rule asks for, and THD there crossed the 10-bit ADC's -61.96 dBc,
which cut the dynamic range at tt from 62.8 to 55.5 dB. The sweep rerun on
the four-unit diode picks 0.1375 (section 2.22), and the cells were redrawn
at it (1.93, 2.51 and 1.45 um), which brings tt back to -63.38 dBc at code
6 and the dynamic range at tt to 62.7 dB (section 2.23). A sweep that picks
a device size must be run again after any change of the circuit around it.
