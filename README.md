# kinkless-gm-filter

A fully differential third-order Gm-C anti-aliasing low-pass filter with a
1 MHz ripple-band edge, for the readout channel of an image sensor, between
the column amplifier and a 10-bit SAR ADC. It is built on SKY130 1.8 V
devices and runs from 1.62 to 1.98 V over -40 to 85 C. The response is the
doubly terminated 1 dB Chebyshev ladder, simulated by a leapfrog of eight
identical cores with 0 dB passband gain.

Each core is a Krummenacher-Joehl transconductor. Its nfet_01v8_lvt input
pair (2 x 3.5/1 a side) has a tail under each source, and two nfet_01v8_lvt
triode devices (1.96/4 fingers) in parallel between the sources, one gated
by each input, flatten Gm over the input range. The kit's model gives these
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
                                   vtail, vtail_t1, vtail_t3, vbias --> core tails and CMFB tails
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

The figures below come from `bash .ci/run`, which runs `signoff run
signoff/filter.toml` and `signoff run signoff/core.toml`. Every filter row
simulates the core as extracted from its drawn layout (capacitance only),
with the bias, the DAC and the ladder as schematics, so signoff labels them
"on the schematic". The trim code is chosen by each bench at 27 C: 6 at tt,
14 at ss_cold and 1 at ff_hot. Corners are tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C, resistor and MIM high) and ff_hot (1.98 V, 85 C, resistor
and MIM low).

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| Cutoff error at 27 C, best code | at most 4 % | 1.82 % | 1.06 % | 0.19 % | core extracted |
| Cutoff error at -40 and 85 C, code held | at most 10 % | 7.30 % | 6.56 % | 4.97 % | core extracted |
| Passband ripple (worst of 27, -40, 85 C) | at most 1.5 dB | 1.22 dB | 1.09 dB | 1.21 dB | core extracted |
| HD3, 400 mVpp at 100 kHz | at most -45 dBc (tt), -40 dBc | -66.5 dBc | -47.4 dBc | -65.1 dBc | core extracted |
| Worst HD3 of 50, 100, 200 and 400 mVpp (own row) | at most -62 dBc (tt) | -64.4 dBc | | | core extracted |
| Input noise, 10 kHz to 1 MHz | at most 120 uVrms (tt) | 102.5 uVrms | | | core extracted |
| Input noise, design target (stretch) | at most 80 uVrms (tt) | 102.5 uVrms, missed | | | core extracted |
| Supply rejection, 100 kHz, code 8, worst of 20 mismatch samples | at least 45 dB | 58.9 dB | 58.1 dB | 59.4 dB | core extracted |
| CMFB phase margin, worst node and code | at least 50 deg | 66.2 deg | 70.8 deg | 62.1 deg | core extracted |
| Start-up, 100 kHz gain after a slow ramp | within 0.5 dB | -0.07 dB | 0.10 dB | -0.10 dB | core extracted |
| Power, idle | at most 1.0 mW (tt), target 0.90 mW | 0.854 mW | | | core extracted |
| Passband gain at 100 kHz, transient | within 0.5 dB (tt) | -0.08 dB | | | core extracted |
| 4 MHz attenuation against 100 kHz | at least 30 dB | 42.4 dB | 40.6 dB | 43.0 dB | core extracted |
| Output common mode from 0.9 V, codes 0, 8, 15, worst of 20 mismatch samples | at most 50 mV | 25.3 mV | 40.7 mV | 23.1 mV | core extracted |
| Differential offset, worst of 20 mismatch samples (stretch) | at most 20 mV | 25.7 mV | 25.8 mV | 25.4 mV | core extracted |
| Core HD3, 400 mVpp at 100 kHz, core alone | at most -40 dBc | -58.4 dBc | -47.3 dBc | -66.4 dBc | extracted |
| Model cutoff against transistors | at most 3 % | 1.42 % | 1.38 % | 1.55 % | model, core extracted |
| Model ladder HD3, 400 mVpp at 100 kHz (own row) | at most -45 dBc (tt) | -58.6 dBc | | | model |
| Model HD3 against transistors at 100 and 400 mVpp (own row) | at most 3 dB | 7.9 dB, missed | 1.6 dB | 2.0 dB | model, core extracted |

signoff/core.toml signs SIGNOFF PASS: the drawn core passes DRC and LVS,
and its layout fault is caught. signoff/filter.toml signs SIGNOFF OPEN, 16
of 17 rows: every locked row is met at every corner, and the own row
model_track is missed at tt, listed in signoff/pending after three recorded
model attempts. The planted faults are caught: the start-up device's drain
cut fails the start-up row at every corner, the triode devices wired in
series (schematic and layout alike) fail hd3 and the model's model_hd3, and
a triode gate drawn to the wrong input fails core LVS. signoff/pending,
which CI prints, also lists the stretch targets that are missed (noise,
offset), the ladder's MIM area (34,428 um2 against a 30,000 um2 target)
and the cases that the corner crossings outside CI found (design notes,
sections 2.5 and 2.9). On the transistors at tt the filter's dynamic range
against a 10-bit ADC is 62.8 dB (`make records`, transistors, core extracted).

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
| `make checks` | node swing at 900 kHz and a common-mode step on the extracted core, outside CI |
| `make crossings` | every filter bench once at the six corner crossings of benches/crossings.toml and at the kink's worst corner, outside CI |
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
| design/ | the ladder fit and the datasheet's curves |
| benches/ | sign-off benches, their includes, block benches, the crossings configuration, the ngspice set-up |
| measure/ | cutoff, ripple, HD3, tone and supply-rejection measurements on ngspice raw files |
| tests/ | pytest cases of the measurements, and the planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations of the filter and of the drawn core, and the pending list |
| doc/ | datasheet, design review, design notes and figures |
