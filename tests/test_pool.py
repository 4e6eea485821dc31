# Worker pool tests

import os
import subprocess
import sys
import threading
import time

import pytest

from toric.spice.pool import THREAD_VARIABLES, Pool, WorkerError


def folders(pool, count):
    """The run folders that count items land in, each item holding its worker until all have started."""
    started = threading.Barrier(count)

    def take(_, run_dir):
        started.wait(timeout=10)
        return run_dir

    return pool.map(take, range(count))


def test_workers_of_one_pool_take_separate_folders(tmp_path):
    pool = Pool(3, build=tmp_path, quiet=True)
    try:
        found = folders(pool, 3)
    finally:
        pool.close()
    assert sorted(path.name for path in found) == ["w00", "w01", "w02"]


def test_two_pools_on_one_build_folder_never_share(tmp_path):
    first, second = Pool(2, build=tmp_path, quiet=True), Pool(2, build=tmp_path, quiet=True)
    try:
        taken = set(folders(first, 2))
        other = set(folders(second, 2))
    finally:
        first.close()
        second.close()
    assert len(taken) == len(other) == 2 and not taken & other


def test_a_folder_held_by_another_process_is_passed_over(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    holder = subprocess.Popen(
        [sys.executable, "-c", "import fcntl, sys, time\n"
         f"handle = open({str(runs / 'w00.lock')!r}, 'a')\n"
         "fcntl.flock(handle, fcntl.LOCK_EX)\nprint('held', flush=True)\ntime.sleep(60)\n"],
        stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        pool = Pool(1, build=tmp_path, quiet=True)
        try:
            assert [path.name for path in folders(pool, 1)] == ["w01"]
        finally:
            pool.close()
    finally:
        holder.kill()
        holder.wait()

    # Once the other process has gone its folder is free again
    pool = Pool(1, build=tmp_path, quiet=True)
    try:
        assert [path.name for path in folders(pool, 1)] == ["w00"]
    finally:
        pool.close()


# Worker processes

class Picky(Exception):
    """An error that pickles but cannot be rebuilt from its message."""

    def __init__(self, cell, temperature):
        super().__init__(f"{cell} at {temperature:g} C")


def raise_picky():
    raise Picky("inv_2", 62.5)


def threads_after_numpy():
    """The variables and the threads of a worker once numpy has loaded and multiplied."""
    import numpy

    numpy.ones((300, 300)) @ numpy.ones((300, 300))
    return [os.environ.get(name) for name in THREAD_VARIABLES], len(os.listdir("/proc/self/task"))


def lock():
    return threading.Lock()


def held(seconds):
    started = time.monotonic()
    time.sleep(seconds)
    return started, time.monotonic()


@pytest.fixture
def workers(tmp_path):
    pool = Pool(2, build=tmp_path, quiet=True, processes=True)
    yield pool
    pool.close()


def test_workers_run_one_thread_each(tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "4")
    monkeypatch.delenv("OPENBLAS_NUM_THREADS", raising=False)
    pool = Pool(2, build=tmp_path, quiet=True, processes=True)
    try:
        found = pool.map(lambda _, run_dir: pool.in_process(threads_after_numpy), range(2))
    finally:
        pool.close()
    print(f"\nworkers: {found}")
    assert found == [(["1", "1"], 1)] * 2

    # Closing the pool gives this process its own settings back
    assert os.environ["OMP_NUM_THREADS"] == "4" and "OPENBLAS_NUM_THREADS" not in os.environ


def test_workers_and_runs_share_the_jobs(workers):
    # Half the items hold a worker process and half a thread, as a stage and an ngspice run would
    def take(item, run_dir):
        return workers.in_process(held, 0.2) if item % 2 else held(0.2)

    spans = workers.map(take, range(8))
    busiest = max(sum(start <= moment < end for start, end in spans) for moment, _ in spans)
    print(f"\n{len(spans)} items, at most {busiest} at once on {workers.jobs} jobs")
    assert busiest <= workers.jobs


@pytest.mark.parametrize("function, arguments, words", [
    (int, ("seven",), "ValueError: invalid literal for int() with base 10: 'seven'"),
    (raise_picky, (), "Picky: inv_2 at 62.5 C"),
    (os._exit, (3,), "a worker process died"),
    (lock, (), "could not pass to or from the worker: TypeError: cannot pickle '_thread.lock' object"),
], ids=["error", "error that cannot be rebuilt", "worker dies", "result that cannot be pickled"])
def test_worker_failure_raises_worker_error(workers, function, arguments, words):
    with pytest.raises(WorkerError) as caught:
        workers.map(lambda _, run_dir: workers.in_process(function, *arguments), [0])
    print(f"\n{caught.value}")
    assert words in str(caught.value)


def test_worker_call_outside_the_pool_is_refused(workers):
    with pytest.raises(RuntimeError, match="from a function that Pool.map runs"):
        workers.in_process(held, 0)
    plain = Pool(1, quiet=True)
    try:
        with pytest.raises(RuntimeError, match="without worker processes"):
            plain.map(lambda _, run_dir: plain.in_process(held, 0), [0])
    finally:
        plain.close()
