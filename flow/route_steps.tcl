# ------------------------------------------------------------------------------
# route_steps.tcl
# Detailed-route passes and their bound
# ------------------------------------------------------------------------------

# Each row: worker size and offset in gcells, maze passes, DRC, marker and
# fixed-shape costs, marker decay, rip-up mode (0 DRC, 1 all) and guide
# following. The stock schedule routes the block twice in workers of 7
# gcells, and about 60 % of that time went into setting up the workers. The
# two full passes here use workers of 14 gcells, the second shifted by half a
# worker, which cut the first pass by a fifth. The repair passes after them
# keep the stock small workers.
set route_passes {
  {14  0 3 8  0  8 0.95 1 true}
  {14 -7 3 8  8  8 0.95 1 true}
  { 7 -5 3 8  8  8 0.95 1 true}
  { 7  0 8 8 32 16 0.95 0 false}
  { 7 -1 8 8 32 16 0.95 0 false}
  { 7 -2 8 8 32 16 0.95 0 false}
  { 7 -3 8 8 32 16 0.95 0 false}
  { 7 -4 8 8 32 16 0.95 0 false}
  { 7 -5 8 8 32 16 0.95 0 false}
  { 7 -6 8 8 32 16 0.95 0 false}
}

foreach pass $route_passes {
  drt::step_dr {*}$pass
  if {[detailed_route_num_drvs] == 0} {
    break
  }
}
drt::step_end
