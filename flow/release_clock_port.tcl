unset_dont_touch [get_nets clk_ctrl]
