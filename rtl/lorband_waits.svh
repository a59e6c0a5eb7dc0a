// clock and waits, also read by the chain bench through build/waits.spice

localparam int CLOCK_PERIOD_NS = 10;

// 25.6 us keeps the 25 us tap settling wait with a reference up to 2 % fast
localparam int BIAS_WAIT_CYCLES = 2560;

localparam int IF_WAIT_CYCLES = 1;
localparam int READY_WAIT_CYCLES = 4;
