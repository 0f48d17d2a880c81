#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jolif import measure


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("hd3: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)

    try:
        figure = measure.run_hd3_db(folder)
    except measure.MeasureError as error:
        print(f"hd3: {error}", file=sys.stderr)
        return 1

    print(f"hd3_db = {figure:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
