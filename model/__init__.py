# ------------------------------------------------------------------------------------------------
# model  Powcal's loop model and the block fits it takes
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

# The fits share benches/measure.py with the benches, as one module: an error raised here must be
# the benches' own MeasureError.
_BENCHES = str(Path(__file__).resolve().parent.parent / "benches")
if _BENCHES not in sys.path:
    sys.path.insert(0, _BENCHES)
