// clock and waits, also read by the chain bench through build/waits.spice

localparam int CLOCK_PERIOD_NS = 10;

// 25.6 us keeps the 25 us tap settling wait with a reference up to 2 % fast
localparam int BIAS_WAIT_CYCLES = 2560;

localparam int IF_WAIT_CYCLES = 1;
// the drawn bias cell's feeds charge the mixer's and the buffer's tail lines within 45 ns of en_if at
// ss_cold, and the VCO gates settle to within 1 MHz of IF by about 75 ns
localparam int READY_WAIT_CYCLES = 8;
