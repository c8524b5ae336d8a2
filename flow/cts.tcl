# RDY's tree with the stock choice of buffer, before the flow's own call builds CLK's
set_dont_use $::env(DONT_USE_CELLS)
clock_tree_synthesis -sink_clustering_enable -repair_clock_nets -clk_nets rdy

# the second call stopped with CTS-0065 while this call's buffer choice was still set
reset_cts_config
