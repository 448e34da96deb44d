# The tie cell sky130_fd_sc_hd__conb_1 beside some cells breaks the kit's npc.2 rule (nitride poly
# cut spacing): one site of space each side, set before every legalisation of the flow.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
