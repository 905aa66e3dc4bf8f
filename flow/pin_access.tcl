# ============================================================================
# pin_access.tcl  one access point a pin for the router
# ============================================================================

# By default the router looks for three access points on every pin, which
# took 110 s of CPU on the kit's small Metal1 pins for this block's cell
# patterns, against 13 s for one.  The setting holds for the pin access of
# the global route that follows, and the detailed router is given the
# same.
pin_access -min_access_points 1
