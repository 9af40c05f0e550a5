# flow/fill_before_route.tcl -- ORFS PRE_DETAIL_ROUTE_TCL: the fill cells
# (FILL_CELLS: the lab decap, the kit's decaps and fillers) are placed after
# global routing and before detailed routing, not after it (ORFS's own
# 5_3_fillcell step), so that the router sees their Metal1. A decap carries
# Metal1 0.13 um (kit sg13g2_decap_4) or 0.14 um (celab_decap_1) from its side
# edges; filled after routing, it met a router via patch on a neighbouring
# sg13g2_and2_1 0.015 um from their shared edge: M1.b in the block's kit DRC
# (seen twice, with the kit's and the lab's decap). 5_3_fillcell then finds
# no free site left.
filler_placement $::env(FILL_CELLS)
check_placement
