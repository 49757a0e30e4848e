# ---------------------------------------------------------------------------
# cputime.py: CPU and wall seconds of a bench and its simulations
# ---------------------------------------------------------------------------

import atexit
import resource
import time

STARTED = time.monotonic()


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def report_at_exit():
    """Print the bench's CPU and wall time as figures when it ends.

    The figures are informative, so .ci/run can sum them by bench; no row
    reads them.  Children count only once they have been waited for, which
    every bench does.  The wall time runs from this module's import.
    """
    def report():
        print(f"cpu_seconds = {cpu_seconds():.1f}", flush=True)
        print(f"wall_seconds = {time.monotonic() - STARTED:.1f}", flush=True)
    atexit.register(report)
