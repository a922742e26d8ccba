# ==============================================================================
# conftest.py    import paths for the measurement tests
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in ("meas", "loop", "benches"):
    sys.path.insert(0, str(ROOT / folder))
