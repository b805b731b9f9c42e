# ------------------------------------------------------------------------------
# conftest.py  import paths for the project's own tests
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in ("model", "benches", "layout"):
    sys.path.insert(0, str(ROOT / folder))
