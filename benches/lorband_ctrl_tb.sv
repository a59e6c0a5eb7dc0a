`timescale 1ns / 1ps

// model of what the macro needs from its enables, kept apart from the waits table
module lorband_macro_model (
  input logic       clk,
  input logic       rst_n,
  input logic       armed,
  input logic       enable,
  input logic [1:0] mode,
  input logic       en_bias,
  input logic       en_h,
  input logic       en_l,
  input logic       en_if,
  input logic       ready
);

  // tap settling before a VCO enable, the chain's IF delay, settling before ready
  localparam real TAP_SETTLE_NS = 25000.0;
  localparam real IF_DELAY_NS = 10.0;
  localparam real READY_DELAY_NS = 75.0;
  localparam real SLACK_NS = 0.001;

  localparam int BIAS = 0;
  localparam int VCO_H = 1;
  localparam int VCO_L = 2;
  localparam int IF = 3;
  localparam int READY = 4;

  int failures = 0;
  int checks = 0;
  int rises[5];
  int falls[5];

  logic [4:0] last;
  logic [3:0] last_request;
  logic       reset_seen = 1'b0;
  logic       first = 1'b1;
  real        bias_rise, vco_h_rise, vco_l_rise, last_change;

  task automatic check(input logic condition, input string text);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("failure at %0.1f ns: %s", $realtime, text);
    end
  endtask

  task automatic clear_counts();
    for (int i = 0; i < 5; i++) begin
      rises[i] = 0;
      falls[i] = 0;
    end
  endtask

  function automatic logic [3:0] wanted(input logic on, input logic [1:0] select);
    wanted = {on && select == 2'b11, on && select[1], on && select[0], on};
  endfunction

  function automatic string name(input int index);
    name = index == VCO_H ? "en_h" : "en_l";
  endfunction

  always @(negedge rst_n) reset_seen = 1'b1;

  // unknown outputs between samples
  // Icarus 13 returns 1 from $isunknown on a concatenation of known bits, so a reduction xor tests them
  always @(en_bias, en_h, en_l, en_if, ready)
    if (armed) check((^{ready, en_if, en_l, en_h, en_bias}) !== 1'bx, "unknown output");

  // outputs change only at a clock edge or on reset, so one sample a clock sees every step
  always @(posedge clk) begin
    #1;
    if (armed) observe();
  end

  task automatic observe();
    logic [4:0] now, rose, fell;
    logic [3:0] request;
    real        time_ns;

    now = {ready, en_if, en_l, en_h, en_bias};
    request = wanted(enable, mode);
    time_ns = $realtime;

    if (now !== last || first) check(!$isunknown(now), $sformatf("outputs %b after reset", now));
    if ($isunknown(now)) begin
      last = now;
      first = 1'b0;
      return;
    end

    // reset drops every output at once, so order is not judged there
    if (reset_seen || rst_n !== 1'b1) begin
      if (reset_seen || now !== last) check(now == '0, $sformatf("outputs %b in reset", now));
      reset_seen = 1'b0;
      last = now;
      first = 1'b0;
      return;
    end

    if (first) begin
      last = now;
      first = 1'b0;
    end
    if (now == last && request == last_request) return;
    last_request = request;

    rose = now & ~last;
    fell = ~now & last;
    for (int i = 0; i < 5; i++) begin
      rises[i] += rose[i];
      falls[i] += fell[i];
    end

    // turn-on order and waits
    if (rose[BIAS]) begin
      check(request[BIAS], "en_bias rose without a request");
      bias_rise = time_ns;
    end
    for (int vco = VCO_H; vco <= VCO_L; vco++)
      if (rose[vco]) begin
        check(request[vco], $sformatf("%s rose but the mode does not use its VCO", name(vco)));
        check(last[BIAS] && time_ns - bias_rise >= TAP_SETTLE_NS - SLACK_NS,
              $sformatf("%s rose %0.3f us after en_bias, before the taps settle", name(vco), (time_ns - bias_rise) / 1000.0));
        if (vco == VCO_H) vco_h_rise = time_ns;
        else vco_l_rise = time_ns;
      end
    if (rose[IF]) begin
      check(request[IF], "en_if rose but the mode is not normal");
      check(last[VCO_H] && last[VCO_L] && time_ns - vco_h_rise >= IF_DELAY_NS - SLACK_NS
            && time_ns - vco_l_rise >= IF_DELAY_NS - SLACK_NS,
            $sformatf("en_if rose %0.1f ns after the later VCO enable", time_ns - (vco_h_rise > vco_l_rise ? vco_h_rise : vco_l_rise)));
    end
    if (rose[READY]) begin
      check(now[3:0] == last[3:0], "ready rose together with an enable");
      check(now[BIAS] && time_ns - bias_rise >= TAP_SETTLE_NS - SLACK_NS,
            $sformatf("ready rose %0.3f us after en_bias, before the taps settle", (time_ns - bias_rise) / 1000.0));
      check(time_ns - last_change >= READY_DELAY_NS - SLACK_NS,
            $sformatf("ready rose %0.1f ns after the last enable change", time_ns - last_change));
    end
    if (rose[3:0] != '0) check(!last[READY], $sformatf("enables %b turned on while ready was high", rose[3:0]));

    // turn-off order: ready, then en_if, then the VCOs, then en_bias
    if (fell[IF]) begin
      check(!request[IF], "en_if fell though the mode keeps it");
      check(!last[READY], "en_if fell while ready was high");
    end
    for (int vco = VCO_H; vco <= VCO_L; vco++)
      if (fell[vco]) begin
        check(!request[vco], $sformatf("%s fell though the mode keeps its VCO", name(vco)));
        check(!last[READY] && !last[IF], $sformatf("%s fell while ready or en_if was high", name(vco)));
      end
    if (fell[BIAS]) begin
      check(!request[BIAS], "en_bias fell though the mode keeps the bias");
      check(last[4:1] == '0, $sformatf("en_bias fell while outputs %b were high", last[4:1]));
    end

    // states the macro may be in
    if (now[3:0] != last[3:0]) begin
      check(!now[IF] || now[VCO_H] && now[VCO_L], "en_if high without both VCO enables");
      check(!(now[VCO_H] || now[VCO_L]) || now[BIAS], "a VCO enable high without en_bias");
    end
    if (now[READY]) check(now[3:0] == request && request != '0, $sformatf("ready with enables %b against the request %b", now[3:0], request));

    if (rose[BIAS] || rose[VCO_H] || fell[VCO_H] || rose[VCO_L] || fell[VCO_L] || rose[IF] || fell[IF])
      last_change = time_ns;
    last = now;
  endtask

endmodule


module lorband_ctrl_tb;

  localparam int OFF = 0;
  localparam int STANDBY = 1;
  localparam int ONLY_H = 2;
  localparam int ONLY_L = 3;
  localparam int NORMAL = 4;

  // cycles of the 100 MHz reference
  localparam int BRING_UP_LIMIT = 3000;
  localparam int CHANGE_LIMIT = 100;
  localparam int RANDOM_STEPS = 400;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       armed = 1'b0;
  logic       enable = 1'bx;
  logic [1:0] mode = 2'bxx;
  logic       en_bias, en_h, en_l, en_if, ready;
  logic [4:0] outputs;

  int failures = 0;
  int checks = 0;
  int seed = 20261219;

  always #5 clk = ~clk;

  assign outputs = {ready, en_if, en_l, en_h, en_bias};

  lorband_ctrl dut (.*);

  lorband_macro_model model (.*);

  task automatic check(input logic condition, input string text);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("failure at %0.1f ns: %s", $realtime, text);
    end
  endtask

  function automatic string name(input int which);
    case (which)
      OFF: name = "off";
      STANDBY: name = "standby";
      ONLY_H: name = "vco_h";
      ONLY_L: name = "vco_l";
      default: name = "normal";
    endcase
  endfunction

  // {en_if, en_l, en_h, en_bias}
  function automatic logic [3:0] blocks(input int which);
    case (which)
      OFF: blocks = 4'b0000;
      STANDBY: blocks = 4'b0001;
      ONLY_H: blocks = 4'b0011;
      ONLY_L: blocks = 4'b0101;
      default: blocks = 4'b1111;
    endcase
  endfunction

  task automatic request(input int which);
    @(negedge clk);
    enable = which != OFF;
    case (which)
      ONLY_H: mode = 2'b01;
      ONLY_L: mode = 2'b10;
      NORMAL: mode = 2'b11;
      default: mode = 2'b00;
    endcase
  endtask

  // ready with the mode's blocks, or every output low when off
  task automatic settle(input int which, input int limit, input string context_text);
    int cycles;
    logic done;
    cycles = 0;
    done = 1'b0;
    while (!done && cycles < limit) begin
      @(posedge clk);
      #2;
      cycles++;
      done = which == OFF ? {ready, en_if, en_l, en_h, en_bias} === 5'b0 : ready === 1'b1;
    end
    check(done && {en_if, en_l, en_h, en_bias} === blocks(which),
          $sformatf("%s: %s not reached within %0d cycles, outputs %b", context_text, name(which), limit,
                    {ready, en_if, en_l, en_h, en_bias}));
  endtask

  task automatic wait_rise(input int index, input int limit);
    int cycles;
    cycles = 0;
    while (outputs[index] !== 1'b1 && cycles < limit) begin
      @(posedge clk);
      #1;
      cycles++;
    end
  endtask

  task automatic restart();
    @(posedge clk);
    #3 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    request(OFF);
    rst_n = 1'b1;
  endtask

  // place the run in the middle of one wait of a mode's turn-on: 0 bias, 1 after the VCO enables, 2 after en_if
  task automatic enter_wait(input int which, input int wait_index);
    request(which);
    wait_rise(0, BRING_UP_LIMIT);
    if (wait_index == 0) begin
      repeat (1280) @(negedge clk);
    end else begin
      wait_rise(which == ONLY_L ? 2 : 1, BRING_UP_LIMIT);
      if (wait_index == 2) begin
        wait_rise(3, CHANGE_LIMIT);
        @(negedge clk);
        @(negedge clk);
      end
    end
  endtask

  function automatic int waits_of(input int which);
    waits_of = which == STANDBY ? 1 : which == NORMAL ? 3 : 2;
  endfunction

  logic [3:0] from_blocks, to_blocks;
  int hold, draw;
  int target;

  initial begin
    // reset test: unknown inputs and state until reset, then every output known from the first clock
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b0;
    @(posedge clk);
    armed = 1'b1;
    repeat (4) @(posedge clk);
    request(OFF);
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    #2 check({ready, en_if, en_l, en_h, en_bias} === 5'b0, "outputs not low after reset with the macro off");

    // every mode change, each from a settled mode
    for (int from = OFF; from <= NORMAL; from++) begin
      for (int to = OFF; to <= NORMAL; to++) begin
        if (to == from) continue;
        restart();
        request(from);
        settle(from, BRING_UP_LIMIT, $sformatf("%s from reset", name(from)));
        model.clear_counts();
        request(to);
        settle(to, from == OFF ? BRING_UP_LIMIT : CHANGE_LIMIT, $sformatf("%s to %s", name(from), name(to)));
        from_blocks = blocks(from);
        to_blocks = blocks(to);
        for (int i = 0; i < 4; i++)
          check(model.rises[i] == (to_blocks[i] && !from_blocks[i]) && model.falls[i] == (from_blocks[i] && !to_blocks[i]),
                $sformatf("%s to %s: output %0d rose %0d and fell %0d times", name(from), name(to), i,
                          model.rises[i], model.falls[i]));
        check(model.falls[4] == (from != OFF) && model.rises[4] == (to != OFF),
              $sformatf("%s to %s: ready rose %0d and fell %0d times", name(from), name(to), model.rises[4], model.falls[4]));
      end
    end

    // a mode change in the middle of each wait
    for (int from = STANDBY; from <= NORMAL; from++) begin
      for (int wait_index = 0; wait_index < waits_of(from); wait_index++) begin
        for (int to = OFF; to <= NORMAL; to++) begin
          if (to == from) continue;
          restart();
          enter_wait(from, wait_index);
          request(to);
          settle(to, BRING_UP_LIMIT, $sformatf("%s to %s in wait %0d", name(from), name(to), wait_index));
        end
      end
    end

    // reset in the middle of each wait, then a full turn-on again
    for (int which = STANDBY; which <= NORMAL; which++) begin
      for (int wait_index = 0; wait_index < waits_of(which); wait_index++) begin
        restart();
        enter_wait(which, wait_index);
        #2 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        settle(which, BRING_UP_LIMIT, $sformatf("%s after a reset in wait %0d", name(which), wait_index));
      end
    end

    // fixed-seed walk of short and long requests
    restart();
    for (int step = 0; step < RANDOM_STEPS; step++) begin
      target = $unsigned($random(seed)) % 5;
      draw = $unsigned($random(seed)) % 20;
      hold = draw < 12 ? 1 + draw % 8 : draw < 17 ? 10 + $unsigned($random(seed)) % 50 : 0;
      request(target);
      if (hold > 0) repeat (hold) @(negedge clk);
      else settle(target, BRING_UP_LIMIT, $sformatf("walk step %0d to %s", step, name(target)));
    end

    failures += model.failures;
    checks += model.checks;
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
