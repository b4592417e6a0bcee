# Tie-cell padding

# Pad conb_1 by one site on each side before the step legalises, because the kit's tie cell
# breaks npc.2 beside some neighbours. OpenROAD keeps the padding for one step only, so every
# step sets it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
