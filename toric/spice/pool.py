# Worker pool for ngspice runs

import fcntl
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from toric.spice import runner


# Run folders that one build folder offers to all runs at once
MAX_FOLDERS = 1000


def default_jobs():
    return len(os.sched_getaffinity(0)) or 1


class Pool:
    """Threads that each own a run folder build/runs/wNN and start one ngspice at a time."""

    def __init__(self, jobs=None, build=None, quiet=False):
        self.jobs = max(1, int(jobs or default_jobs()))
        self.build = build or runner.BUILD
        self.quiet = quiet
        self._local = threading.local()
        self._id_lock = threading.Lock()
        self._claims = []
        self._executor = ThreadPoolExecutor(max_workers=self.jobs)
        self.runs = 0

    def run_dir(self):
        if not hasattr(self._local, "folder"):
            self._local.folder = self._claim()
        return self._local.folder

    def _claim(self):
        """The first run folder whose lock no thread or process holds, locked for as long as the pool is open.

        Two runs that share a build folder would otherwise both take wNN and overwrite each other's decks.
        """
        runs = Path(self.build) / "runs"
        runs.mkdir(parents=True, exist_ok=True)
        with self._id_lock:
            for index in range(MAX_FOLDERS):
                handle = open(runs / f"w{index:02d}.lock", "a")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                self._claims.append(handle)
                return runs / f"w{index:02d}"
        raise runner.SpiceError(f"{runs}: all {MAX_FOLDERS} run folders are held by other runs")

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
        with self._id_lock:
            for handle in self._claims:
                handle.close()
            self._claims.clear()

    def _call(self, function, item):
        self.runs += 1
        return function(item, self.run_dir())
