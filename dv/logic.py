"""Logic bench: reset test and closed-loop cases of the controller"""

import resource
import sys

from . import reference, simulate


def main():
    folder = simulate.run_folder("logic")

    # Reset test
    print("reset test in Icarus", flush=True)
    try:
        unknowns = simulate.reset_test(folder / "reset")
    except (reference.BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"reset test: {unknowns} output bits unknown after reset")

    # Closed-loop cases
    print(f"closed-loop bench against the loop model, log in {folder / 'bench' / 'bench.log'}", flush=True)
    try:
        results = simulate.closed_loop(folder / "bench", "logic")
        cases = reference.read_results(results)
    except (reference.BenchError, OSError, SystemExit) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    width = max(len(name) for name, _, _ in cases)
    for name, passed, detail in cases:
        print(f"{name:<{width}}  {'pass' if passed else 'FAIL'}  {detail}")
    failures = sum(not passed for _, passed, _ in cases)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{len(cases)} cases, {used.ru_utime + used.ru_stime:.1f} s of simulator CPU")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
