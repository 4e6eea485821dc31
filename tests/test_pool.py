# Worker pool tests

import subprocess
import sys
import threading

from toric.spice.pool import Pool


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
