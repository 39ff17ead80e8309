# ------------------------------------------------------------------------------------------------
# refit.py  ring fits redone from the curves a fits file carries
# ------------------------------------------------------------------------------------------------
import argparse
import json
import shlex
import sys
from pathlib import Path

import measure
from model import fits as modelfits


def refit(path):
    """The fits of a fits.json with the ring refitted from its stored curves, checked."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as exc:
        raise measure.MeasureError(f"cannot read fits {path}: {exc}") from exc
    try:
        return modelfits.refit_ring(data)
    except (KeyError, TypeError) as exc:
        raise measure.MeasureError(f"{path}: the ring's curves are missing or garbled ({exc!r})") from exc


def main():
    parser = argparse.ArgumentParser(description="Refit the ring's bands of a fits.json from its stored curves.")
    parser.add_argument("fits")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        fits = refit(args.fits)
    except measure.MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    fits["refitted_by"] = "python3 -m model.refit " + " ".join(shlex.quote(arg) for arg in sys.argv[1:])
    Path(args.out).write_text(json.dumps(fits, indent=1))
    print(f"fits written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
