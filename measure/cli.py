import argparse
import math
import re
import sys

from .errors import MeasureError
from .waveform import amplitude, count_edges, envelope_move, frequency, settle_and_overshoot, thd, time_mean
from .wrdata import read_wrdata, signal

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)

DEFAULT_NAMES = {
    "freq": "freq_hz",
    "freqerr": "freq_error_pct",
    "amp": "amp_mv",
    "thd": "thd_dbc",
    "idd": "idd_ua",
    "mean": "mean",
    "move": "move",
    "edges": "edges",
}


def spice_number(text):
    """A float, optionally with a SPICE scale suffix (100u, 2.5meg)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m measure", description="Figures from an ngspice wrdata file.")
    parser.add_argument("figure", choices=["freq", "freqerr", "amp", "thd", "startup", "idd", "mean", "move", "edges"])
    parser.add_argument("file")
    parser.add_argument("--signal", required=True, help='vector or weighted sum, e.g. "v(outp)-v(outn)" or "0.5*v(a)+0.5*v(b)"')
    parser.add_argument("--columns", help="vector names in wrdata order, for files written without wr_vecnames")
    parser.add_argument("--t-start", type=spice_number, help="start of the measured window (s)")
    parser.add_argument("--t-enable", type=spice_number, help="enable time for startup (s)")
    parser.add_argument("--target", type=spice_number, help="target frequency for freqerr (Hz)")
    parser.add_argument("--after", help="vector whose first rise past --after-level starts the window, e.g. v(donev)")
    parser.add_argument("--after-level", type=spice_number, default=0.6, help="level for --after (V)")
    parser.add_argument("--after-delay", type=spice_number, default=0.0, help="time added after that rise (s)")
    parser.add_argument("--name", help="figure name to print")
    parser.add_argument("--scale", type=spice_number, default=1.0, help="factor applied to the signal")
    parser.add_argument("--negate", action="store_true", help="invert the signal, e.g. a supply source current")
    parser.add_argument("--periods", type=int, help="periods for amp (default 20) or thd (default all)")
    parser.add_argument("--min-periods", type=int, default=16, help="fewest periods for freq and freqerr")
    parser.add_argument("--tolerance", type=float, default=0.05, help="settling band for startup, as a fraction")
    parser.add_argument("--final-periods", type=int, default=20, help="periods that set the final amplitude")
    parser.add_argument("--limit", type=spice_number, help="largest envelope move allowed, in the scaled unit, for move")
    parser.add_argument("--level", type=spice_number, help="crossing level for edges (V)")
    parser.add_argument("--edge", choices=["rising", "falling"], default="falling", help="direction for edges")
    return parser


def _figures(args):
    if args.scale == 0:
        raise MeasureError("--scale must not be zero")
    if args.figure == "startup" and args.name:
        raise MeasureError("startup prints settle_cycles and overshoot_pct, so --name does not apply")

    names = args.columns.replace(",", " ").split() if args.columns else None
    data = read_wrdata(args.file, names)
    t = data["time"]
    x = signal(data, args.signal) * args.scale * (-1 if args.negate else 1)
    name = args.name or DEFAULT_NAMES.get(args.figure)

    if args.after:
        gate = signal(data, args.after)
        above = gate > args.after_level
        if not above.any():
            raise MeasureError(f"{args.after} never rises above {args.after_level:g}")
        t_after = t[above.argmax()] + args.after_delay
        args.t_start = t_after if args.t_start is None else max(args.t_start, t_after)

    if args.figure == "freq":
        return [(name, frequency(t, x, args.t_start, args.min_periods))]

    if args.figure == "freqerr":
        if args.target is None or args.target <= 0:
            raise MeasureError("freqerr needs a positive --target frequency")
        measured = frequency(t, x, args.t_start, args.min_periods)
        return [(name, (measured / args.target - 1) * 100)]

    if args.figure == "amp":
        periods = 20 if args.periods is None else args.periods
        return [(name, 1e3 * amplitude(t, x, args.t_start, periods))]

    if args.figure == "thd":
        return [(name, thd(t, x, args.t_start, args.periods))]

    if args.figure == "startup":
        if args.t_enable is None:
            raise MeasureError("startup needs --t-enable")
        settle, overshoot = settle_and_overshoot(t, x, args.t_enable, args.tolerance, args.final_periods)
        return [("settle_cycles", settle), ("overshoot_pct", overshoot)]

    if args.figure == "mean":
        return [(name, time_mean(t, x, args.t_start))]

    # The envelope must hold still over the window of a settled figure, so a move past --limit
    # fails rather than printing.
    if args.figure == "move":
        move = envelope_move(t, x, args.t_start, args.periods)
        if args.limit is not None and abs(move) > args.limit:
            raise MeasureError(f"the envelope moves {move:.6g} over the window, more than {args.limit:g}")
        return [(name, move)]

    if args.figure == "edges":
        if args.level is None:
            raise MeasureError("edges needs --level")
        return [(name, count_edges(t, x, args.level, args.edge, args.t_start))]

    # ngspice gives a supply source current as negative while the source delivers it.
    current = 1e6 * time_mean(t, x, args.t_start)
    if current < 0:
        raise MeasureError(f"supply current is negative ({current:.6g} uA); a source current needs --negate")
    return [(name, current)]


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        figures = _figures(args)
    except MeasureError as error:
        print(f"measure {args.figure}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.9g}")
    return 0
