// Kit flip-flop timing of the loop at each sign-off corner, in ns, from the ffdelay bench
// (benches/ffdelay.sp): 50 % of the clock or reset pin to 50 % of the output, with the pin
// loads of the loop, and the samples clocked through a copy of the PFD's ref chain. A negative
// setup is a D edge still taken after the clock. COSIM_DELAY is d_cosim's delay in
// benches/loop_rtl.spice for the corner, plus the 2 ps that it adds.
`ifdef CORNER_tt
// ffdelay at tt, deck of commit c31c9f7
localparam real DIV_Q_RISE = 0.191;
localparam real DIV_Q_FALL = 0.172;
localparam real DIV_QN_RISE = 0.148;
localparam real DIV_QN_FALL = 0.164;
localparam real UP_RISE = 0.227;
localparam real UP_CLEAR = 0.302;
localparam real SAMPLE_RISE = 0.295;
localparam real SAMPLE_FALL = 0.287;
localparam real SETUP_RISE = 0.049;
localparam real SETUP_FALL = -0.031;
localparam real COSIM_DELAY = 0.112;
`elsif CORNER_slow
// ffdelay at slow, deck of commit c31c9f7
localparam real DIV_Q_RISE = 0.315;
localparam real DIV_Q_FALL = 0.282;
localparam real DIV_QN_RISE = 0.239;
localparam real DIV_QN_FALL = 0.267;
localparam real UP_RISE = 0.375;
localparam real UP_CLEAR = 0.505;
localparam real SAMPLE_RISE = 0.576;
localparam real SAMPLE_FALL = 0.564;
localparam real SETUP_RISE = 0.034;
localparam real SETUP_FALL = -0.117;
localparam real COSIM_DELAY = 0.182;
`elsif CORNER_fast
// ffdelay at fast, deck of commit c31c9f7
localparam real DIV_Q_RISE = 0.129;
localparam real DIV_Q_FALL = 0.122;
localparam real DIV_QN_RISE = 0.106;
localparam real DIV_QN_FALL = 0.112;
localparam real UP_RISE = 0.152;
localparam real UP_CLEAR = 0.217;
localparam real SAMPLE_RISE = 0.189;
localparam real SAMPLE_FALL = 0.185;
localparam real SETUP_RISE = 0.049;
localparam real SETUP_FALL = 0.007;
localparam real COSIM_DELAY = 0.072;
`endif

// The sample flip-flops see their clock this much later, so that no D delay is negative
localparam real SAMPLE_SKEW = SETUP_FALL < 0.0 ? -SETUP_FALL : 0.0;
