from __future__ import annotations

import os
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, as_completed, wait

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


def run_flow(first: dict, then, jobs: int | None = None, desc: str = "ngspice") -> None:
    """Run callables `first` (name -> fn) in one pool and, as each ends, `then(name, result)` (the
    exception for a failed one), in this thread; `then` returns more callables to run in the same
    pool. A worker takes the next job as soon as it is free, across rounds and cells."""
    jobs = jobs or default_jobs()
    with ThreadPoolExecutor(max_workers=jobs) as pool, \
            tqdm(total=len(first), desc=desc, unit="job", disable=None) as bar:
        running = {pool.submit(fn): name for name, fn in first.items()}
        while running:
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for fut in done:
                name = running.pop(fut)
                err = fut.exception()
                more = then(name, err if err is not None else fut.result()) or {}
                bar.total += len(more)
                bar.update(1)
                for n, fn in more.items():
                    running[pool.submit(fn)] = n
