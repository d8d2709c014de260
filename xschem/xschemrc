# KIT SETUP
# The kit rc derives its paths from env(PDK), and the default on our machines
# names another kit, so it is pinned here before the kit rc is sourced.
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  error "xschemrc: PDK_ROOT is not set"
}
set ::env(PDK) ihp-sg13g2
set kit_rc $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
if {![file readable $kit_rc]} {
  error "xschemrc: kit rc not found: $kit_rc"
}
source $kit_rc

# PROJECT SYMBOLS
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
