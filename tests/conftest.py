import sys
from pathlib import Path

# the benches and layout scripts are run as scripts, so their folders go on the path
ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches", ROOT / "benches" / "blocks", ROOT / "layout"):
    sys.path.insert(0, str(folder))
