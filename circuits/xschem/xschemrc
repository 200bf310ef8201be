# clotiq cells: the kit's settings plus this folder
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]

# Every cell is netlisted on its own as a .subckt
set top_is_subckt 1
set spiceprefix 1
