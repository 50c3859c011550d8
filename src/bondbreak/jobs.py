from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor, as_completed

from tqdm import tqdm


def default_jobs() -> int:
    """The cores this process may use (OMP_NUM_THREADS, set to 1 for ngspice, does not count)."""
    return len(os.sched_getaffinity(0)) or 1


def run_all(tasks, jobs: int | None = None, desc: str = "ngspice", return_errors: bool = False):
    """Run callables `tasks` (name -> fn) in a pool; return name -> result.

    A failure raises, or, with `return_errors`, stands as the exception in the result for its name,
    so that the caller reports it against its cell."""
    jobs = jobs or default_jobs()
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(fn): name for name, fn in tasks.items()}
        with tqdm(total=len(futures), desc=desc, unit="job", disable=None) as bar:
            for fut in as_completed(futures):
                err = fut.exception()
                if err is not None and not return_errors:
                    raise err
                results[futures[fut]] = err if err is not None else fut.result()
                bar.update(1)
    return results
