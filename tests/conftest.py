# ------------------------------------------------------------------------------
# conftest.py
# Project root on the import path
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

# plain `pytest` puts only tests/ on the path, so rxlane would not import
ROOT = str(Path(__file__).resolve().parent.parent)
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
