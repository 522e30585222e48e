# A port buffer would sit on the root net of clk_ctrl, and the tree builder skips a net that has one
# (CTS-0105). The net is kept from buffer_ports here, and post_cts.tcl later hangs the port on a leaf of the tree.
set_dont_touch [get_nets clk_ctrl]
