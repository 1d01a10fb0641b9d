import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# The root comes first so that the model package is found before benches/model.py.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
if str(BENCHES) not in sys.path:
    sys.path.append(str(BENCHES))
