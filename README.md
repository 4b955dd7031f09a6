# kinkless-gm-filter

A fully differential third-order Gm-C anti-aliasing low-pass filter with a
1 MHz ripple-band edge, for the readout channel of an image sensor, between
the column amplifier and a 10-bit SAR ADC. It is built on SKY130 1.8 V
devices and runs from 1.62 to 1.98 V over -40 to 85 C. The response is the
doubly terminated 1 dB Chebyshev ladder, simulated by a leapfrog of eight
identical cores with 0 dB passband gain.

Each core is a Krummenacher-Joehl transconductor. Its nfet_01v8_lvt input
pair has a tail under each source, and two nfet_01v8_lvt triode devices in
parallel between the sources, one gated by each input, flatten Gm over the
input range. A beta multiplier on res_high_po makes Gm track 1/R, and a
4-bit current DAC trims the cutoff. The IP holds no logic (the trim code
comes in on pins), so it has no logic bench, OpenROAD flow or logic fault.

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
| Cutoff error at 27 C, best code | at most 4 % | 0.98 % | 0.18 % | 1.38 % | core extracted |
| Cutoff error at -40 and 85 C, code held | at most 10 % | 6.05 % | 5.15 % | 5.76 % | core extracted |
| Passband ripple (worst of 27, -40, 85 C) | at most 1.5 dB | 1.04 dB | 1.03 dB | 1.04 dB | core extracted |
| HD3, 400 mVpp at 100 kHz | at most -45 dBc (tt), -40 dBc | -58.7 dBc | -50.1 dBc | -57.9 dBc | core extracted |
| Input noise, 10 kHz to 1 MHz | at most 120 uVrms (tt) | 100.4 uVrms | | | core extracted |
| Supply rejection, 100 kHz, code 8, worst of 20 mismatch samples | at least 45 dB | 64.3 dB | 63.8 dB | 65.8 dB | core extracted |
| CMFB phase margin, worst node and code | at least 50 deg | 70.0 deg | 71.5 deg | 68.5 deg | core extracted |
| Start-up, 100 kHz gain after a slow ramp | within 0.5 dB | -0.05 dB | 0.05 dB | -0.11 dB | core extracted |
| Power, idle | at most 1.0 mW (tt) | 0.78 mW | | | core extracted |
| Passband gain at 100 kHz, transient | within 0.5 dB (tt) | -0.03 dB | | | core extracted |
| 4 MHz attenuation against 100 kHz | at least 30 dB | 41.9 dB | 40.6 dB | 42.4 dB | core extracted |
| Output common mode from 0.9 V, codes 0, 8, 15, worst of 20 mismatch samples | at most 50 mV | 17.9 mV | 24.3 mV | 26.0 mV | core extracted |
| Differential offset, worst of 20 mismatch samples (recorded) | none | 16.7 mV | 16.4 mV | 17.0 mV | core extracted |
| Core HD3, 400 mVpp at 100 kHz, core alone | at most -40 dBc | -64.0 dBc | -64.9 dBc | -56.7 dBc | extracted |
| Model cutoff against transistors | at most 3 % | 0.79 % | 0.86 % | 1.03 % | model, core extracted |
| Model ladder HD3, 400 mVpp at 100 kHz (own row) | at most -45 dBc (tt) | -62.5 dBc | | | model |

Both configurations sign SIGNOFF PASS. The drawn core passes DRC and LVS,
and the four planted faults are caught: the start-up device's drain cut
fails the start-up row at every corner, the triode devices wired in series
(schematic and layout alike) fail hd3 and the model's model_hd3, and a
triode gate drawn to the wrong input fails core LVS. The model rows come
from the Verilog-A core model (model/kgf_gm.va) fitted at each corner from
the core bench on the extracted core. signoff/pending, the list of rows
and parts not met or not built, which CI prints, is empty.

## 4. Build and test

The project needs ngspice, xschem, Magic (with Netgen and KLayout, which
signoff runs for DRC and LVS), OpenVAF, the SKY130 PDK under `PDK_ROOT`,
Python 3 with numpy, scipy and pytest (matplotlib for the plots), and
`signoff`, the sign-off command of this project's flow. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

| Command | Does |
|---|---|
| `bash .ci/run` | installs the Python packages, then runs `make test`, which is what CI runs |
| `make test` | netlists the schematics, draws the core, runs pytest and `signoff run` on each configuration in signoff/, prints signoff/pending |
| `make` | netlists and draws everything and runs the main benches at tt, printing the results table |
| `make layout` | draws kgf_core with Magic into build/layout/ (`make layout-plot` redraws doc/figures/kgf_core_layout.png) |
| `make model` | compiles the Verilog-A core model with OpenVAF into build/model/ |
| `make fit` | extracts the drawn core, runs the core bench at tt and the ladder fit, which rewrites spice/kgf_ladder_params.spice |
| `make blocks` | core block benches (triode ratio and wiring, tail current sweep, ss_cold headroom) and bias and DAC benches; needs matplotlib |
| `make checks` | node swing at 900 kHz and a common-mode step on the extracted core, outside CI |
| `make crossings` | every filter bench once at the six corner crossings of benches/crossings.toml, outside CI |
| `make records` | long records on the model (THD against amplitude and frequency, 2^16-point spectra, dynamic range), outside CI |
| `make figures` | the datasheet's response, trim, noise and spectrum curves from transistor runs, outside CI |

Every own ngspice run reads benches/spiceinit/.spiceinit, the sign-off's
set-up for the kit (`set ngbehavior=hsa`, one thread).
The build writes only under build/.

## 5. Files

| Path | Holds |
|---|---|
| xschem/ | leaf schematics and symbols: kgf_transconductor, kgf_cmfb, kgf_core, kgf_bias, kgf_trim_dac |
| layout/ | the Magic script that draws kgf_core, and its plot script |
| spice/ | hand-written ladder and top, and the generated ladder parameters |
| model/ | the Verilog-A core model |
| design/ | the ladder fit and the datasheet's curves |
| benches/ | sign-off benches, their includes, block benches, the crossings configuration, the ngspice set-up |
| measure/ | cutoff, ripple, HD3, tone and supply-rejection measurements on ngspice raw files |
| tests/ | pytest cases of the measurements, and the planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations of the filter and of the drawn core, and the pending list |
| doc/ | datasheet, design review, design notes and figures |
