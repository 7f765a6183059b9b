"""pytest set-up: the project root on sys.path, so `pytest tests` runs from any folder."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
