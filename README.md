# kinkless-gm-filter

A fully differential third-order Gm-C anti-aliasing low-pass filter with a
1 MHz ripple-band edge, for the readout channel of an image sensor, between
the column amplifier and a 10-bit SAR ADC. It is built on SKY130 1.8 V
devices and runs from 1.62 to 1.98 V over -40 to 85 C. The response is the
doubly terminated 1 dB Chebyshev ladder, simulated by a leapfrog of eight
cores (six alike and two scaled copies as terminations) with 0 dB passband
gain.

Each core is a Krummenacher-Joehl transconductor. Its nfet_01v8_lvt input
pair (2 x 3.5/1 a side) has a tail under each source, and two nfet_01v8_lvt
triode devices (1.93/4 fingers, a triode-to-input ratio of 0.1375 chosen at
the five corners) in parallel between the sources, one gated by each input,
flatten Gm over the input range. The kit's model gives these
triode devices a conductance corner at Vds = 0, which sets the filter's
distortion below 400 mVpp, and the core is sized so that this kink costs
least: the pair runs at a higher overdrive, which the triode devices share,
and the triode devices are 4 um long. A beta multiplier on res_high_po makes
Gm track 1/R, and a 4-bit current DAC trims the cutoff. The IP holds no
logic (the trim code comes in on pins), so it has no logic bench, OpenROAD
flow or logic fault.

The datasheet is doc/datasheet.rst. The design notes (doc/design_notes.rst)
keep the block benches, the records run outside CI and every design failure,
and doc/design_review.rst keeps the review's findings with the test or run
that covers each.

## 1. Block diagram

```
 inp/inn --[2 cores]--+--> node 1 --[core 12]--+--> node 2 --[core 23]--+--> node 3 = outp/outn
 (1 kOhm)   2G        |    C1       <--[core 21]-+    C2      <--[core 32]-+    C3      (1 pF a side)
                      +--[core t1]               |                         +--[core t3]
 vcm (0.9 V) --> every core's CMFB; the cores of one node share cmo and cmi
 kgf_bias (beta multiplier, start-up) --iref--> kgf_trim_dac <-- trim0..trim3
                                   vtail, vbias --> every core's tails and CMFB tails
```

## 2. Pins

The top cell kgf_filter has the pins below.

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, 0.9 V common mode, from 1 kOhm |
| outp, outn | out | differential output into the ADC's 1 pF a side |
| vcm | in | ADC common-mode reference, 0.9 V, loads only gates |
| trim0..trim3 | in | cutoff trim code, static CMOS levels |
| vdd, vss | supply | 1.62 to 1.98 V |

## 3. Results

The figures below come from `signoff run signoff/filter.toml` on the final
design of this change (all three cores extracted from their drawn layouts,
capacitance only, the bias, the DAC and the ladder as schematics, so
signoff labels them "on the schematic"). The trim code is chosen by each
bench at 27 C: 6, 14, 1, 1 and 15. Corners are tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C, resistor and MIM high), ff_hot (1.98 V, 85 C, both low),
ss_cold_rclow (1.62 V, -40 C, both low) and ff_hot_rchigh (1.62 V, 85 C,
both high).

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|
| Cutoff error at 27 C, best code | at most 4 % | 1.60 % | 1.06 % | 0.08 % | 2.49 % | 0.92 % |
| Cutoff error at -40 and 85 C, code held | at most 10 % | 7.18 % | 6.30 % | 4.90 % | 6.82 % | 8.61 % |
| Passband ripple | at most 1.5 dB | 1.09 dB | 1.00 dB | 1.15 dB | 1.00 dB | 1.09 dB |
| HD3, 400 mVpp at 100 kHz | at most -45 dBc (tt), -40 dBc | -67.8 dBc | -53.6 dBc | -64.7 dBc | -49.9 dBc | -64.2 dBc |
| HD3, 400 mVpp (own row hd3_corners) | at most -46 dBc | -67.8 dBc | -53.6 dBc | -64.7 dBc | -49.9 dBc | -64.2 dBc |
| Worst HD3 of 50 to 400 mVpp (own row) | at most -62 dBc (tt) | -63.4 dBc | | | | |
| Input noise, 10 kHz to 1 MHz | at most 120 uVrms (tt) | 101.1 uVrms | | | | |
| Supply rejection, 100 kHz, worst of 20 samples | at least 45 dB | 67.5 dB | 65.0 dB | 70.0 dB | 63.4 dB | 59.0 dB |
| CMFB phase margin, worst node and code | at least 50 deg | 65.1 deg | 71.4 deg | 59.2 deg | 67.8 deg | 64.4 deg |
| Start-up, 100 kHz gain after a slow ramp | within 0.5 dB | 0.09 dB | 0.03 dB | 0.15 dB | 0.07 dB | -0.13 dB |
| 100 kHz gain (own row gain_corners) | within 0.3 dB | 0.08 dB | -0.03 dB | 0.17 dB | 0.00 dB | -0.12 dB |
| Power, idle | at most 1.0 mW (tt) | 0.861 mW | | | | |
| 4 MHz attenuation against 100 kHz | at least 30 dB | 42.5 dB | 40.5 dB | 43.1 dB | 41.6 dB | 43.0 dB |
| Output common mode, worst of 20 samples | at most 50 mV | 16.8 mV | 26.4 mV | 25.5 mV | 30.3 mV | 22.1 mV |
| Differential offset, worst of 20 samples (stretch) | at most 20 mV | 19.8 mV | 19.5 mV | 19.9 mV | 19.6 mV | 19.7 mV |
| Model cutoff against transistors | at most 3 % | 1.11 % | 1.18 % | 1.25 % | 1.36 % | 2.29 % |
| Model ladder HD3 (own row) | at most -45 dBc | -63.9 dBc | -53.0 dBc | -63.7 dBc | -49.3 dBc | -66.9 dBc |
| Model HD3 against transistors (own row) | at most 3 dB | 3.86 dB, missed | 0.62 dB | 0.97 dB | 5.41 dB, missed | 2.70 dB |

The terminations t1 and t3 are the core scaled by geometry (kgf_core_t1,
kgf_core_t3) on the signal tail line, and the loads hold go/G flat over the
five corners, so the passband gain stays within 0.19 dB at every corner and
crossing (design notes, sections 2.18 and 2.23). The triode ratio of 0.1375
was chosen from a sweep at the five corners (sections 2.19 and 2.22) and
drawn at 1.93 um (section 2.23), and the DAC's
tail-line diode is four units, which cuts the 2f ripple that every core
puts on vtail (section 2.21). The supply path under mismatch runs through
the loads' output conductance (section 2.20). signoff/core.toml signs the
three drawn cells (DRC, LVS, core_hd3, the layout fault).
signoff/filter.toml signs SIGNOFF OPEN on the own row model_track alone,
which stands in signoff/pending; every locked row is met at the five
corners, hd3_corners is met, and the three planted faults fail by value.
The dynamic range against the 10-bit ADC reads 62.7 dB at tt on the
transistors (`make records`). signoff/pending also lists the missed stretch
noise target, the ladder's MIM area (57,275 um2 against 30,000), the CMFB
target of 60 deg (59.2 deg at ff_hot), the trim window at ff_hot_rchigh,
the stretch offset row at the crossing sf_lv (21.5 mV against 20 mV) and
the drawn blocks not built yet.

## 4. Build and test

The project needs ngspice, xschem, Magic (with Netgen and KLayout, which
signoff runs for DRC and LVS), OpenVAF, the SKY130 PDK under `PDK_ROOT`,
Python 3 with numpy, scipy and pytest (matplotlib for the plots), and
`signoff`, the sign-off command of this project's flow. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

| Command | Does |
|---|---|
| `bash .ci/run` | installs the Python packages, then runs `make test`, which is what CI runs |
| `make test` | netlists the schematics, draws the cores, runs pytest and `signoff run` on each configuration in signoff/, prints signoff/pending |
| `make` | netlists and draws everything, runs every bench of signoff/filter.toml at tt in one `signoff sim` and prints the results table; it fails on a failed run or on a missed row that signoff/pending does not list (`CORNER`, `BENCHES` and `JOBS` set the corners, the benches and the parallel runs) |
| `make layout` | draws kgf_core, kgf_core_t1 and kgf_core_t3 with Magic into build/layout/, one GDS a cell (`make layout-plot` redraws doc/figures/kgf_core_layout.png) |
| `make model` | compiles the Verilog-A core model with OpenVAF into build/model/ |
| `make fit` | extracts the drawn core, runs the core bench at tt and the ladder fit, which rewrites spice/kgf_ladder_params.spice |
| `make blocks` | core block benches (triode ratio and wiring, tail current sweep, ss_cold headroom of every device, overdrive sweep, the triode kink of one device and of the core, noise budget by device group, every multi-finger device of kgf_core, kgf_core_t1 and kgf_core_t3 against nf = 1 devices at every corner) and bias and DAC benches at every corner; needs matplotlib |
| `make checks` | node swing at 900 kHz, a common-mode step, the tail line's 2f ripple against held lines, and the supply path under mismatch (one device group matched at a time), on the extracted cores, outside CI |
| `make crossings` | every filter bench once at the five corner crossings of benches/crossings.toml, outside CI |
| `make records` | long records on the model ladder and the transistor filter at every corner (THD against amplitude, frequency record, 2^16-point spectra, dynamic range), outside CI |
| `make figures` | the datasheet's response, trim, noise and spectrum curves from transistor runs, outside CI |

Every own ngspice run reads benches/spiceinit/.spiceinit, the sign-off's
set-up for the kit (`set ngbehavior=hsa`, one thread).
The build writes only under build/.

## 5. Files

| Path | Holds |
|---|---|
| xschem/ | leaf schematics and symbols: kgf_transconductor, kgf_cmfb, kgf_core, kgf_bias, kgf_trim_dac |
| layout/ | the Magic script that draws kgf_core and its terminations from one size table, and its plot script |
| spice/ | hand-written ladder and top, and the generated ladder parameters |
| model/ | the Verilog-A core model |
| design/ | the ladder fit, the triode ratio sweep and the datasheet's curves |
| benches/ | sign-off benches, their includes, block benches, the crossings configuration, the ngspice set-up |
| measure/ | cutoff, ripple, HD3, tone and supply-rejection measurements on ngspice raw files |
| tests/ | pytest cases of the measurements, and the planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations of the filter and of the drawn core, and the pending list |
| doc/ | datasheet, design review, design notes and figures |
