`ifdef CORNER_tt
localparam real SETUP_RISE = 0.049;
localparam real SETUP_FALL = -0.031;
`elsif CORNER_slow
localparam real SETUP_RISE = 0.034;
localparam real SETUP_FALL = -0.117;
`elsif CORNER_fast
localparam real SETUP_FALL = 0.007;
localparam real SETUP_RISE = 0.049;
`endif
