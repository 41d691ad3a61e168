# ----------------------------------------------------------------------------
#  conftest.py    import paths for the bench and model tests
# ----------------------------------------------------------------------------

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
for folder in ("benches", "model"):
    sys.path.insert(0, str(ROOT / folder))
