# Tie cell spacing

# Keep a site free on each side of conb_1, because some neighbours break npc.2
# against it. The padding lives in the session, so every legalising step sets it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
