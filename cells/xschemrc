# kimcoil xschemrc: the IHP SG13G2 kit rc, then the project root on the
# symbol path so "cells/<name>.sym" resolves from any schematic.
# Use (from the project root): xschem --rcfile cells/xschemrc ...
#
# The kit rc reads $env(PDK) to pick its models and menus; a shell that
# exports another kit's name would make it source files that do not exist
# and stop half way. Pin it to the kit this project is drawn in.
set ::env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file dirname [file normalize [info script]]]]
# netlist options: top cell as a real .subckt, pins in the .sym order;
# X prefix for the kit's subcircuit devices (inductor3).
set top_is_subckt 1
set spiceprefix 1
