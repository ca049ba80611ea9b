# The kit's deck flags npc.2 where conb_1 abuts some cells: keep a site free on each side of
# every tie cell before each legalization.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
