# Two faults redraw bx_tie_x1, one bx_tap, and one redraws nothing.
kind = "cells"

[[fault]]
patch = "tests/faults/spacing_deleted.patch"
build = "make GEN_BUILD=build/gen-fault build/gds/bx_tie_x1.gds build/lef/bx_tie_x1.lef"
fails = "drc"

[[fault]]
name = "spacing_deleted_again"
patch = "tests/faults/spacing_deleted.patch"
build = "make GEN_BUILD=build/gen-fault build/gds/bx_tie_x1.gds"
fails = "drc"

[[fault]]
patch = "tests/faults/ntap_removed.patch"
build = "make GEN_BUILD=build/gen-fault build/gds/bx_tap.gds build/lef/bx_tap.lef"
fails = "drc"

[[fault]]
name = "tree_cut_switch_level"
patch = "tests/faults/tree_cut.patch"
command = "make check-switch"
says = "no tree conducts"
