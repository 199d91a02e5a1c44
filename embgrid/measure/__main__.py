# Measure command line
import argparse
import sys

from embgrid.measure import stress


def say(message):
    print(f"measure: {message}", file=sys.stderr, flush=True)


def run_stress(args):
    period = stress.number(args.period)
    start = None if args.start is None else stress.number(args.start)
    limit = None if args.limit is None else stress.number(args.limit)
    say(f"stress of {args.netlist} over {args.raw}, period {period:.6g} s"
        + ("" if start is None else f", from {start:.6g} s")
        + ("" if args.op is None else f", operating point {args.op}"))
    figures = stress.measure_files(args.netlist, args.raw, period, start, args.op)
    devices = len({item.device for item in figures.pairs})
    say(f"{devices} devices, {len(figures.pairs)} terminal pairs")
    for line in stress.report_lines(figures):
        print(line, flush=True)
    if limit is None:
        return 0
    passed = stress.check(figures, limit)
    print(f"stress_vrms limit {limit:.4f}: {'PASS' if passed else 'FAIL'}", flush=True)
    return 0 if passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m embgrid.measure", description="Measures on ngspice raw files")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("stress", help="one-period rms stress of the sg13_lv transistors")
    command.add_argument("--netlist", required=True, help="the deck that was simulated")
    command.add_argument("--raw", required=True, help="raw file with the transient plot")
    command.add_argument("--period", required=True, help="window length, such as 416.667p")
    command.add_argument("--start", help="skip the run before this time, such as 2n")
    command.add_argument("--op", help="raw file with an operating point plot")
    command.add_argument("--limit", help="fail when stress_vrms is above this many volts")
    args = parser.parse_args(argv)
    try:
        return run_stress(args)
    except (OSError, ValueError) as error:
        say(f"error: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
