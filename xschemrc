# -----------------------------------------------------------------------------
# xschemrc  xschem setup for the nevsize schematics
# -----------------------------------------------------------------------------

if {![info exists env(PDK_ROOT)]} {
    puts stderr "xschemrc: PDK_ROOT is not set, so the sky130A symbols cannot be found"
    exit 1
}
if {![info exists env(PDK)]} {set env(PDK) sky130A}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

set project_root [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$project_root/design
append XSCHEM_LIBRARY_PATH :$project_root/benches
