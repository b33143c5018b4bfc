# Process pool of one worker per core that an interrupt stops at once

import os
import signal
from concurrent.futures import ProcessPoolExecutor


def _worker_start():
    # Leave SIGINT to the parent, which stops every worker itself
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def cores():
    """Cores that this process may run on, which taskset can make fewer than the machine's."""
    return len(os.sched_getaffinity(0))


def workers(count, jobs=None):
    """Pool size: one worker per core unless jobs is given, and never more than there is work."""
    return max(1, min(count, jobs or cores()))


def run_all(function, work, jobs=None):
    """Results of function over the work items, in order, from a pool of worker processes.

    An interrupt or a failed item cancels the work not yet started and kills every worker, whose
    ngspice runs die with them.
    """
    work = list(work)
    pool = ProcessPoolExecutor(max_workers=workers(len(work), jobs), initializer=_worker_start)
    try:
        results = list(pool.map(function, work))
    except BaseException:
        _stop(pool)
        raise
    pool.shutdown()
    return results


def _stop(pool):
    # Python 3.11 has no public call that ends the workers of a ProcessPoolExecutor (3.14 adds
    # kill_workers), so the executor's own table of worker processes is read here
    processes = list((getattr(pool, "_processes", None) or {}).values())
    pool.shutdown(wait=False, cancel_futures=True)
    for process in processes:
        process.kill()
    for process in processes:
        process.join(timeout=5)
