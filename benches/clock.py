"""Prints a CLK source as explicit PWL corners, for the decks that run the mode logic."""
import argparse


def corners(period, count, edge):
    """Rising edges at period/2 + k*period, falling edges a half period later, in seconds."""
    points = [(0.0, "0")]
    for k in range(count):
        rise = period / 2 + k * period
        fall = rise + period / 2
        points += [(rise, "0"), (rise + edge, "{vdd}"), (fall, "{vdd}"), (fall + edge, "0")]
    return points


def source(period, count, edge, per_line=8):
    pairs = [f"{time:.10g} {level}" for time, level in corners(period, count, edge)]
    lines = [" ".join(pairs[start:start + per_line]) for start in range(0, len(pairs), per_line)]
    return "Vclk clk 0 pwl(" + "\n+ ".join(lines) + ")"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("period", type=float, help="CLK period in s")
    parser.add_argument("count", type=int, help="rising edges")
    parser.add_argument("--edge", type=float, default=0.2e-9, help="rise and fall time in s (default 0.2 ns)")
    args = parser.parse_args(argv)
    if args.period <= 4 * args.edge or args.count < 1:
        parser.error("the period must exceed four edges, and at least one edge is needed")
    print(source(args.period, args.count, args.edge))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
