# ------------------------------------------------------------------------------
# route_threads.tcl
# Thread count of detailed routing
# ------------------------------------------------------------------------------

# The flow runs on one thread. Detailed routing needs the same CPU time on two
# and takes half the wall time, so it alone gets ROUTE_THREADS.
set_thread_count $::env(ROUTE_THREADS)
