import sys
from pathlib import Path

# The model reads ngspice tables with the benches' own readers. benches/ goes last on the path,
# because benches/model.py would otherwise stand in for this package.
BENCHES = Path(__file__).resolve().parent.parent / "benches"
if str(BENCHES) not in sys.path:
    sys.path.append(str(BENCHES))
