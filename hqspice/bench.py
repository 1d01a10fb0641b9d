import sys

from .environment import BenchError


def run_bench(name, run):
    # signoff voids a run on a non-zero exit, so a failed simulation or a garbled table ends here
    # with its message and code 1.
    try:
        return run()
    except (BenchError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
