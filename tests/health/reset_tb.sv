`timescale 1ns/1ps

module reset_tb;

  logic clk;
  logic rst_n;
  logic bit_valid;
  logic raw_bit;
  logic hold;
  logic fault;
  logic rct_alarm;
  logic apt_alarm;
  logic [2:0] unknown = '0;

  health_test dut (
    .clk(clk),
    .rst_n(rst_n),
    .bit_valid(bit_valid),
    .raw_bit(raw_bit),
    .hold(hold),
    .fault(fault),
    .rct_alarm(rct_alarm),
    .apt_alarm(apt_alarm)
  );

  task automatic look(input string when);
    logic [2:0] seen;
    seen = {$isunknown(fault), $isunknown(rct_alarm), $isunknown(apt_alarm)};
    if (seen != '0)
      $display("reset_tb: fault, rct_alarm, apt_alarm = %b %b %b %s", fault, rct_alarm, apt_alarm, when);
    unknown = unknown | seen;
  endtask

  task automatic scramble(input int steps, input logic keep_reset);
    repeat (steps) begin
      #($urandom_range(1, 13));
      clk = $urandom_range(0, 2) == 2 ? 1'bx : 1'($urandom);
      bit_valid = $urandom_range(0, 2) == 2 ? 1'bx : 1'($urandom);
      raw_bit = $urandom_range(0, 2) == 2 ? 1'bx : 1'($urandom);
      hold = $urandom_range(0, 2) == 2 ? 1'bx : 1'($urandom);
      if (!keep_reset)
        rst_n = $urandom_range(0, 2) == 2 ? 1'bx : 1'($urandom);
    end
  endtask

  task automatic cycle(input int count);
    repeat (count) begin
      #10 clk = 1'b1;
      #10 clk = 1'b0;
    end
  endtask

  initial begin
    int seed;
    logic random_phase;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    random_phase = seed != 0;
    void'($urandom(seed));

    // unknown, then with a seed random, then unknown again with the clock moving
    {clk, rst_n, bit_valid, raw_bit, hold} = 'x;
    #50;
    if (random_phase) begin
      scramble(300, 1'b0);
      rst_n = 1'bx;
      scramble(50, 1'b1);
    end

    // reset asserted with every other input still scrambled
    #3 rst_n = 1'b0;
    #1 look("as reset is asserted");
    scramble(50, 1'b1);
    look("in reset with scrambled inputs");

    // release between clock edges with the inputs idle
    clk = 1'b0;
    bit_valid = 1'b0;
    raw_bit = 1'b0;
    hold = 1'b1;
    cycle(4);
    #5 rst_n = 1'b1;
    cycle(4);
    look("after release");

    // known random traffic
    repeat (200) begin
      bit_valid = 1'($urandom);
      raw_bit = 1'($urandom);
      hold = $urandom_range(0, 7) == 0;
      cycle(1);
    end
    look("after known traffic");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
