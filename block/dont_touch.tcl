# POST_SYNTH_TCL: keep every zistack instance as drawn (no resizing, swapping or buffering
# through it); stored in the odb, so it holds through route.
set zs [get_cells -hierarchical u_zs_*]
puts "zistack: set_dont_touch on [llength $zs] instances"
foreach inst $zs { set_dont_touch $inst }
