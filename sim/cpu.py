# ------------------------------------------------------------------------------
# cpu.py
# CPU time of a bench and its simulator runs
# ------------------------------------------------------------------------------

import resource


def child_seconds():
    # finished child processes only: ngspice runs and pool workers
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_seconds():
    itself = resource.getrusage(resource.RUSAGE_SELF)
    return child_seconds() + itself.ru_utime + itself.ru_stime
