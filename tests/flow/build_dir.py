"""The flow tests' build folder: build/tests/, and under pytest-xdist one folder per worker
(build/tests/gw0/, ...), so that workers running at once never share a run folder, a library file or
a summary. The ngspice cache lives in the build folder, so each worker keeps its own between runs.
A run without xdist (`make hand-checks` in signoff's fault copies) uses build/tests/ itself, where
`make hand-ledger` writes."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "tests" / os.environ.get("PYTEST_XDIST_WORKER", "")
