#!/usr/bin/env python3
# Detector charge bench
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from biar import pfd  # noqa: E402

if __name__ == "__main__":
    try:
        pfd.main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"pfd.py failed: {error}", file=sys.stderr)
        sys.exit(1)
