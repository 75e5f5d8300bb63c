# Detailed routing passes
# The stock router's second and third passes rip up and reroute every net, which costs about as
# much as the first. Here only the first pass routes every net, and the later passes rip up around
# the violations left. Each pass from the third on raises the costs, since the router skips a pass
# whose costs equal those of the pass before, and the passes end at 64 as the stock router's do.
rename detailed_route stock_detailed_route

proc detailed_route {args} {
  stock_detailed_route {*}$args -single_step_dr

  # size, offset, maze passes, DRC, marker and fixed shape costs, marker decay, rip-up, guides
  drt::step_dr 7 0 3 8 0 8 0.95 1 1

  set offsets {0 -1 -2 -3 -4 -5 -6}
  for {set pass 1} {$pass < 64 && [drt::detailed_route_num_drvs] > 0} {incr pass} {
    set offset [lindex $offsets [expr {($pass - 1) % 7}]]
    if {$pass <= 2} {
      drt::step_dr 7 $offset 8 8 32 8 0.95 0 1
    } elseif {$pass <= 9} {
      set scale [expr {1 << ($pass - 2)}]
      drt::step_dr 7 $offset 8 [expr {8 * $scale}] [expr {32 * $scale}] [expr {8 * $scale}] \
        0.95 0 1
    } else {
      # near-violation rip-up off the guides, the decay alternating so that no pass is skipped
      set decay [expr {$pass % 2 ? 0.99 : 0.995}]
      drt::step_dr 9 $offset 12 1024 4096 1024 $decay 2 0
    }
  }
  drt::step_end
}
