#!/usr/bin/env python3
# ============================================================================
# tone.py : passband gain and stop-band attenuation from tones
# ============================================================================

import sys

# run as python3 measure/tone.py
if __package__ in (None, ""):
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from measure import cli, tones  # noqa: E402

PROG = "tone"


def _db(ratio, what):
    if not ratio > 0:
        raise cli.MeasureError(f"{what} is {ratio:g}: no tone there (cannot take dB)")
    return 20.0 * np.log10(ratio)


def figures(argv=None):
    ap = cli.parser(PROG, "passband gain and stop attenuation from tones in a transient")
    ap.add_argument("--out", required=True, help="output vector(s): v(outp),v(outn) or v(out)")
    src = ap.add_mutually_exclusive_group(required=True)
    src.add_argument("--in", dest="inp", help="input vector(s): v(inp),v(inn) or v(in)")
    src.add_argument("--in-amp", type=float, help="known input peak amplitude (both tones)")
    ap.add_argument("--in-amp2", type=float, default=None,
                    help="known input peak amplitude of the second tone (default: --in-amp)")
    ap.add_argument("--freq", type=float, required=True, help="passband tone, Hz")
    ap.add_argument("--freq2", type=float, default=None, help="stop-band tone, Hz")
    ap.add_argument("--periods", type=int, required=True, help="periods of the lower tone")
    ap.add_argument("--prefix", default="", help="prefix of the figure names")
    args = ap.parse_args(argv)
    if args.in_amp2 is not None and args.in_amp is None:
        raise cli.MeasureError("--in-amp2 goes with --in-amp")
    if args.freq2 is None and args.in_amp2 is not None:
        raise cli.MeasureError("--in-amp2 needs --freq2")

    # signals
    outs = cli.split_vectors(args.out)
    ins = cli.split_vectors(args.inp) if args.inp else []
    _, plot = cli.load_plot(args.raw, "tran", outs + ins, args.plot)
    t = plot.scale()

    # The record is the last N periods of the lower tone. Both tones must make a
    # whole number of cycles in it, otherwise tones.components refuses the bins.
    freqs = [args.freq] + ([args.freq2] if args.freq2 is not None else [])
    base = min(freqs)
    out_c = tones.components(t, cli.signal(plot, outs), freqs, f_base=base, periods=args.periods)
    if ins:
        in_a = np.abs(tones.components(t, cli.signal(plot, ins), freqs, f_base=base,
                                       periods=args.periods))
    else:
        # known amplitudes, the second defaulting to --in-amp
        amps = [args.in_amp] + ([args.in_amp2 if args.in_amp2 is not None else args.in_amp]
                                if args.freq2 is not None else [])
        in_a = np.array(amps, dtype=float)

    # input tones must be there
    if np.any(~(in_a > 0)):
        raise cli.MeasureError(f"input tone amplitude(s) {in_a} not positive: no input tone")
    if ins:
        floor = cli.tone_floor(plot, ins)
        for f, a in zip(freqs, in_a):
            cli.require_tone(a, floor, f"input tone at {f:g} Hz")

    # An output tone below the resolution is taken at the resolution, so a
    # stop figure is then a bound that errs towards failing its row.
    out_a = np.abs(out_c)
    floor = cli.tone_floor(plot, outs)
    heard = [cli.resolved(a, floor) for a in out_a]
    bounded = np.maximum(out_a, floor)

    # gains
    pass_db = cli.FLOOR_DB
    if heard[0]:
        pass_db = max(_db(out_a[0] / in_a[0], f"output/input at {args.freq:g} Hz"), pass_db)
    figs = [(cli.figure_name(args.prefix, "pass_db"), pass_db)]

    # A dead output shows no attenuation, so both tones unresolved give 0 dB.
    if args.freq2 is not None:
        if heard[0] or heard[1]:
            gain1 = _db(bounded[0] / in_a[0], f"output/input at {args.freq:g} Hz")
            gain2 = _db(bounded[1] / in_a[1], f"output/input at {args.freq2:g} Hz")
            stop_db = gain1 - gain2
        else:
            stop_db = 0.0
        figs.append((cli.figure_name(args.prefix, "stop_db"), stop_db))
    return figs


def main(argv=None):
    return cli.run(PROG, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
