#!/usr/bin/env python3
# Loop benches
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

USAGE = "usage: loop.py loop|model|long"


def main(mode):
    if mode == "loop":
        from biar import loop_run
        loop_run.main()
    elif mode == "long":
        from biar import loop_long
        loop_long.main()
    elif mode == "model":
        from biar import model_bench
        model_bench.main()
    else:
        sys.exit(USAGE)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(USAGE)
    try:
        main(sys.argv[1])
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"loop.py {sys.argv[1]} failed: {error}", file=sys.stderr)
        sys.exit(1)
