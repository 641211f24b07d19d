#!/usr/bin/env python3
# Reference spur bench
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from biar import pump  # noqa: E402

if __name__ == "__main__":
    try:
        pump.main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"pump.py failed: {error}", file=sys.stderr)
        sys.exit(1)
