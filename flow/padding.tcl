# A tie cell abutting some cells breaks npc.2 in the GDS, which the router does not check. Keep a site
# free on each side of it at every legalisation; the flow's own padding is global and leaves this one.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
