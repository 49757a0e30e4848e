# ---------------------------------------------------------------------------
# cputime.py: CPU seconds of a bench and its simulations
# ---------------------------------------------------------------------------

import atexit
import resource


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def report_at_exit():
    """Print the bench's CPU time as a figure when it ends.

    The figure is informative, so .ci/run can sum it by bench; no row reads it.
    Children count only once they have been waited for, which every bench does.
    """
    atexit.register(lambda: print(f"cpu_seconds = {cpu_seconds():.1f}", flush=True))
