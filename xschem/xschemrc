# SALVE xschem setup

# Pin the kit variant, because the kit rc takes it from PDK when that is set
set ::env(PDK) sky130A

# Load the kit setup
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Add the project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
