# Worker pool for ngspice runs

import itertools
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

from toric.spice import runner


def default_jobs():
    return len(os.sched_getaffinity(0)) or 1


class Pool:
    """Threads that each own a run folder build/runs/wNN and start one ngspice at a time."""

    def __init__(self, jobs=None, build=None, quiet=False):
        self.jobs = max(1, int(jobs or default_jobs()))
        self.build = build or runner.BUILD
        self.quiet = quiet
        self._local = threading.local()
        self._ids = itertools.count()
        self._id_lock = threading.Lock()
        self._executor = ThreadPoolExecutor(max_workers=self.jobs)
        self.runs = 0

    def run_dir(self):
        if not hasattr(self._local, "index"):
            with self._id_lock:
                self._local.index = next(self._ids)
        return self.build / "runs" / f"w{self._local.index:02d}"

    def map(self, function, items, label="runs"):
        """Call function(item, run_dir) for every item and return the results in order."""
        items = list(items)
        results = [None] * len(items)
        start = time.monotonic()
        futures = {self._executor.submit(self._call, function, item): index for index, item in enumerate(items)}
        try:
            for done, future in enumerate(as_completed(futures), 1):
                results[futures[future]] = future.result()
                if not self.quiet:
                    elapsed = time.monotonic() - start
                    print(f"  {label}: {done}/{len(items)} done, {elapsed:.1f} s", file=sys.stderr, flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
        return results

    def close(self):
        self._executor.shutdown(cancel_futures=True)

    def _call(self, function, item):
        self.runs += 1
        return function(item, self.run_dir())
