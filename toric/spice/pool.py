# Worker pool for ngspice runs

import fcntl
import os
import sys
import threading
import time
import traceback
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from toric.spice import runner


# Run folders that one build folder offers to all runs at once
MAX_FOLDERS = 1000
THREAD_PREFIX = "toric-pool"
# Thread counts that numpy's BLAS reads when it loads
THREAD_VARIABLES = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS")


class WorkerError(Exception):
    """An error inside a worker process, as its type and message, with the worker's traceback."""

    def __init__(self, text, trace=""):
        super().__init__(text, trace)
        self.text = text
        self.trace = trace

    def __str__(self):
        return self.text


def _call_in_worker(function, arguments):
    # Hand back every error as text, because an error whose class takes other arguments cannot be unpickled
    try:
        return function(*arguments)
    except Exception as error:
        raise WorkerError(f"{type(error).__name__}: {error}", traceback.format_exc()) from None


def default_jobs():
    return len(os.sched_getaffinity(0)) or 1


class Pool:
    """Threads that each own a run folder build/runs/wNN and start one ngspice at a time.

    With processes, the pool also holds as many worker processes of one thread each. A thread of the
    pool hands a call to them with in_process and waits for it, so that the pool never runs more than
    jobs things at once, ngspice runs and worker processes together.
    """

    def __init__(self, jobs=None, build=None, quiet=False, processes=False):
        self.jobs = max(1, int(jobs or default_jobs()))
        self.build = build or runner.BUILD
        self.quiet = quiet
        self._local = threading.local()
        self._id_lock = threading.Lock()
        self._claims = []
        self._executor = ThreadPoolExecutor(max_workers=self.jobs, thread_name_prefix=THREAD_PREFIX)
        self.runs = 0

        # Start workers from a fresh interpreter with one thread each. numpy reads its thread count only as it
        # loads, and workers start as calls arrive, so the variables stay set until the pool closes.
        self._processes = None
        self._saved = {}
        if processes:
            import multiprocessing
            from concurrent.futures import ProcessPoolExecutor

            self._saved = {name: os.environ.get(name) for name in THREAD_VARIABLES}
            os.environ.update(dict.fromkeys(THREAD_VARIABLES, "1"))
            self._processes = ProcessPoolExecutor(max_workers=self.jobs,
                                                  mp_context=multiprocessing.get_context("spawn"))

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

    def in_process(self, function, *arguments):
        """function(*arguments) in a worker process, called from a function that map runs.

        The calling thread waits for the result, so the worker takes that thread's place among the jobs.
        An error inside the worker, or a worker that dies, raises WorkerError.
        """
        from concurrent.futures.process import BrokenProcessPool

        if self._processes is None:
            raise RuntimeError("this pool was opened without worker processes")
        if not threading.current_thread().name.startswith(THREAD_PREFIX):
            raise RuntimeError("in_process must be called from a function that Pool.map runs")
        try:
            return self._processes.submit(_call_in_worker, function, arguments).result()
        except WorkerError:
            raise
        except BrokenProcessPool as error:
            raise WorkerError(f"a worker process died: {error}") from error
        except Exception as error:
            text = f"the call or its result could not pass to or from the worker: {type(error).__name__}: {error}"
            raise WorkerError(text) from error

    def close(self):
        self._executor.shutdown(cancel_futures=True)
        if self._processes is not None:
            self._processes.shutdown(cancel_futures=True)
            self._processes = None

            # Give back the thread counts that the workers were started with
            for name, value in self._saved.items():
                if value is None:
                    os.environ.pop(name, None)
                else:
                    os.environ[name] = value
        with self._id_lock:
            for handle in self._claims:
                handle.close()
            self._claims.clear()

    def _call(self, function, item):
        self.runs += 1
        return function(item, self.run_dir())
