"""Worker pool

Each worker has its own run folder under build/runs/p<pid>, where pid is
the process that started the pool, and runs one ngspice or one solver batch
at a time. Two stages run at once in one checkout therefore never share a
folder. The worker count comes from IFVT_JOBS, else the machine's core count.
"""
import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

RUNS = Path("build/runs")
_worker_folder = None


def worker_count():
    text = os.environ.get("IFVT_JOBS")
    if text:
        count = int(text)
        if count < 1:
            raise ValueError(f"IFVT_JOBS must be at least 1, not {text}")
        return count
    return len(os.sched_getaffinity(0))


def _start(counter, owner):
    global _worker_folder
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    _worker_folder = RUNS / f"p{owner}" / f"w{index}"
    _worker_folder.mkdir(parents=True, exist_ok=True)


def run_folder():
    """This worker's own run folder (the main process uses its own w0)."""
    if _worker_folder is None:
        folder = RUNS / f"p{os.getpid()}" / "w0"
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    return _worker_folder


def run_all(function, jobs, label, workers=None, name=None):
    """Run function(job) over jobs on the pool; print progress; return results in order.

    name(job) gives the short text that progress lines print. A failing
    job stops the whole call with its error, naming the job.
    """
    name = name or (lambda job: str(job)[:80])
    import multiprocessing
    jobs = list(jobs)
    workers = min(workers or worker_count(), max(1, len(jobs)))
    results = [None] * len(jobs)
    started = time.time()
    if workers == 1:
        for index, job in enumerate(jobs):
            results[index] = function(job)
            print(f"{label}: {index + 1}/{len(jobs)} {name(job)} ({time.time() - started:.0f} s)",
                  flush=True)
        return results
    counter = multiprocessing.Value("i", 0)
    with ProcessPoolExecutor(max_workers=workers, initializer=_start,
                             initargs=(counter, os.getpid())) as pool:
        futures = {pool.submit(function, job): index for index, job in enumerate(jobs)}
        done = 0
        for future in as_completed(futures):
            index = futures[future]
            try:
                results[index] = future.result()
            except Exception as error:
                for other in futures:
                    other.cancel()
                raise RuntimeError(f"{label}: job {name(jobs[index])} failed: {error}") from error
            done += 1
            print(f"{label}: {done}/{len(jobs)} {name(jobs[index])} ({time.time() - started:.0f} s)",
                  flush=True)
    return results
