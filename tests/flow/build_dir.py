import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# One folder per pytest-xdist worker (build/tests/gw0/, ...), so that workers running at once never share
# a run folder, a library or a summary, and each keeps its own ngspice cache between runs. A run without
# xdist, such as `make hand-checks` in signoff's fault copies, uses build/tests/, where `make hand-ledger`
# writes.
BUILD = ROOT / "build" / "tests" / os.environ.get("PYTEST_XDIST_WORKER", "")
