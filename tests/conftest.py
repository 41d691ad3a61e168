# ----------------------------------------------------------------------------
#  conftest.py    import paths for the bench and model tests
# ----------------------------------------------------------------------------

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
# benches goes in front, so that its loop bench shadows model/loop.py
for folder in ("model", "benches"):
    sys.path.insert(0, str(ROOT / folder))
