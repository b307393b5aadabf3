# Detailed route's first call reuses the access points that global route's pin_access stored in
# the odb (-no_pin_access) instead of computing them again; a later call (after repair_antennas
# has inserted diodes) runs pin access itself, as ORFS does by default.
rename ::detailed_route ::orfs_detailed_route
proc ::detailed_route {args} {
  if {![info exists ::drt_pa_reused]} {
    set ::drt_pa_reused 1
    lappend args -no_pin_access
  }
  uplevel 1 [list ::orfs_detailed_route {*}$args]
}
