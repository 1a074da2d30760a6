# ------------------------------------------------------------------
# xschemrc   Discrat schematics on the IHP SG13G2 kit
# ------------------------------------------------------------------

set project_dir [file dirname [file normalize [info script]]]

# The kit's own start-up reads PDK, which may name another kit here.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :$project_dir/xschem
set netlist_dir $project_dir/build/xschem
