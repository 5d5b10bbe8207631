# KIT SETTINGS
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# PROJECT DESIGNS
set project_root [file dirname [file normalize [info script]]]
foreach design_dir [lsort [glob -nocomplain -type d $project_root/designs/*/sky130]] {
  append XSCHEM_LIBRARY_PATH :$design_dir
}
