"""Writes the run-time reference, sizes.json from the build with --sizes-from-build and proxy.sp from sizes.json."""
import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from jolif import kit, proxy, spec  # noqa: E402


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes-from-build", type=Path, metavar="BUILD")
    args = parser.parse_args(argv)

    if args.sizes_from_build:
        sizes = proxy.reference_sizes(proxy.from_build(args.sizes_from_build))
        proxy.REFERENCE_SIZES.write_text(json.dumps(sizes, indent=1) + "\n")
    sizes = proxy.read_sizes(proxy.REFERENCE_SIZES)
    proxy.REFERENCE_DECK.write_text(proxy.reference_deck(spec.load(kit.ROOT / "designs" / "ifsdm.toml"), sizes))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
