# ----------------------------------------------------------------------------
# conftest.py : import paths for the bench, sizing and flow code
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in ("benches", "sizing", "flow"):
    sys.path.insert(0, str(ROOT / folder))
