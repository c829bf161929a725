"""Time of one candidate's evaluation on the equations at every corner point, on one core."""

import time

from . import equations, sizing


def add_arguments(parser):
    parser.add_argument("--sizing", default="sizing/first.toml", help="the candidate (default: sizing/first.toml)")
    parser.add_argument("--tables", default="build/tables", help="folder of the device tables (default: build/tables)")
    parser.add_argument("--repeat", type=int, default=5, help="evaluations timed; the least is printed (default: 5)")


def main(args):
    chosen = sizing.load(args.sizing)
    loaded = equations.load_tables(args.tables)

    # the first evaluation also cuts the tables' slabs, which every candidate pays for too
    times = []
    for _ in range(max(1, args.repeat)):
        start = time.perf_counter()
        found = equations.evaluate(chosen, loaded)
        times.append(time.perf_counter() - start)
        if not found.made:
            print(f"bench: no prediction for {args.sizing}: {found.reason}")
            return 1
    print(f"one candidate at {len(equations.POINTS)} corner points: least {min(times):.3f} s, "
          f"greatest {max(times):.3f} s over {len(times)} evaluations of {args.sizing}")
    return 0
