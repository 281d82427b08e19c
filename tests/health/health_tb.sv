`timescale 1ns/1ps

module health_tb;

  localparam int RCT_CUTOFF = 41;
  localparam int APT_WINDOW = 1024;
  localparam int APT_CUTOFF = 793;
  localparam int CLEAN_BITS = 1_000_000;
  localparam int MODEL_BIT_LIMIT = 2_000;
  localparam int REARM_CLOCKS = 5;
  localparam logic [31:0] EIGHT_TENTHS = 32'd3435973837;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic fault;
  logic rct_alarm;
  logic apt_alarm;

  always #10 clk = !clk;

  // inputs, either driven directly or taken from the model
  logic model_mode = 1'b0;
  logic direct_valid = 1'b0;
  logic direct_bit = 1'b0;
  logic direct_hold = 1'b1;
  logic model_valid = 1'b0;
  logic model_raw = 1'b0;
  logic model_held = 1'b1;
  logic bit_valid;
  logic raw_bit;
  logic hold;

  assign bit_valid = model_mode ? model_valid : direct_valid;
  assign raw_bit = model_mode ? model_raw : direct_bit;
  assign hold = model_mode ? model_held : direct_hold;

  health_test #(
    .RCT_CUTOFF(RCT_CUTOFF),
    .APT_WINDOW(APT_WINDOW),
    .APT_CUTOFF(APT_CUTOFF)
  ) dut (
    .clk(clk),
    .rst_n(rst_n),
    .bit_valid(bit_valid),
    .raw_bit(raw_bit),
    .hold(hold),
    .fault(fault),
    .rct_alarm(rct_alarm),
    .apt_alarm(apt_alarm)
  );

  // model and its interface
  logic model_clk = 1'b0;
  logic model_bit;
  logic model_hold;
  logic [2:0] clock_seen = '0;
  logic [1:0] hold_seen = '1;

  aegrng_model model (
    .CLK(model_clk),
    .B(4'd8),
    .BIT(model_bit),
    .HOLD(model_hold)
  );

  // one strobe for each rising CLK, taken 40 to 60 ns after the edge, with HOLD through two flops
  always @(posedge clk) begin
    clock_seen <= {clock_seen[1:0], model_clk};
    hold_seen <= {hold_seen[0], model_hold};
    model_valid <= clock_seen[2:1] == 2'b01;
    model_raw <= model_bit;
    model_held <= hold_seen[1];
  end

  // accepted model bits, the alternating run they end in, and the bit at which fault rose
  int accepted = 0;
  int alternating_start = 0;
  int fault_bit = 0;
  logic fault_seen = 1'b0;
  logic last_accepted = 1'b0;

  always @(posedge clk)
    if (model_mode) begin
      if (bit_valid && !hold) begin
        accepted <= accepted + 1;
        if (accepted == 0 || raw_bit == last_accepted)
          alternating_start <= accepted + 1;
        last_accepted <= raw_bit;
      end
      if (fault && !fault_seen) begin
        fault_seen <= 1'b1;
        fault_bit <= accepted;
      end
    end

  // results
  int checks = 0;
  int failures = 0;

  task automatic verdict(input string name, input logic pass, input string detail);
    checks++;
    if (pass)
      $display("health_tb: pass %s (%s)", name, detail);
    else begin
      failures++;
      $display("health_tb: FAIL %s (%s)", name, detail);
    end
  endtask

  // direct stimulus, one bit every second clock with a wrong bit in the idle clock
  task automatic restart(input logic hold_level);
    @(negedge clk);
    rst_n = 1'b0;
    direct_valid = 1'b0;
    direct_bit = 1'b0;
    direct_hold = hold_level;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
  endtask

  task automatic set_hold(input logic level);
    @(negedge clk);
    direct_hold = level;
    repeat (2) @(negedge clk);
  endtask

  task automatic send(input logic value);
    @(negedge clk);
    direct_valid = 1'b1;
    direct_bit = value;
    @(negedge clk);
    direct_valid = 1'b0;
    direct_bit = !value;
  endtask

  function automatic logic [31:0] shuffle(input logic [31:0] state);
    logic [31:0] next;
    next = state ^ (state << 13);
    next = next ^ (next >> 17);
    return next ^ (next << 5);
  endfunction

  // majority value unless the minority count says otherwise, minority spread evenly over the window
  function automatic logic window_bit(input int index, input int minority, input logic majority);
    return ((index + 1) * minority) / APT_WINDOW > (index * minority) / APT_WINDOW ? !majority : majority;
  endfunction

  int sent;

  task automatic stuck(input logic level);
    restart(1'b1);
    set_hold(1'b0);
    sent = 0;
    while (!fault && sent < 4 * RCT_CUTOFF) begin
      send(level);
      sent++;
    end
    verdict($sformatf("stuck_%0d", level), fault && rct_alarm && sent <= RCT_CUTOFF,
            $sformatf("fault after %0d bits", sent));
  endtask

  task automatic biased(input logic majority, input logic [31:0] seed);
    logic [31:0] state;
    state = seed;
    restart(1'b1);
    set_hold(1'b0);
    sent = 0;
    while (!fault && sent < 2 * APT_WINDOW) begin
      state = shuffle(state);
      send((state < EIGHT_TENTHS) ? majority : !majority);
      sent++;
    end
    verdict($sformatf("biased_%0d", majority), fault && sent <= APT_WINDOW,
            $sformatf("fault after %0d bits, apt_alarm %0d, rct_alarm %0d", sent, apt_alarm, rct_alarm));
  endtask

  task automatic direct_checks();
    logic [31:0] state;
    logic value;
    logic early;
    int agreeing;
    int fired;

    stuck(1'b1);
    stuck(1'b0);
    biased(1'b1, 32'h1234_5678);
    biased(1'b0, 32'h1234_5678);

    // a run one short of the cutoff, many times over, then a full one
    restart(1'b1);
    set_hold(1'b0);
    for (int block = 0; block < 6; block++)
      for (int index = 0; index < RCT_CUTOFF - 1; index++)
        send(block[0]);
    early = fault;
    sent = 0;
    while (!fault && sent < 2 * RCT_CUTOFF) begin
      send(1'b0);
      sent++;
    end
    verdict("rct_cutoff", !early && fault && rct_alarm && sent == RCT_CUTOFF,
            $sformatf("runs of %0d kept fault %0d, then fault after %0d equal bits",
                      RCT_CUTOFF - 1, early, sent));

    // alternating runs one short of the cutoff, each begun by a repeated bit, then a full one
    restart(1'b1);
    set_hold(1'b0);
    value = 1'b0;
    for (int block = 0; block < 6; block++)
      for (int index = 0; index < RCT_CUTOFF - 1; index++) begin
        if (index != 0)
          value = !value;
        send(value);
      end
    early = fault;
    sent = 0;
    while (!fault && sent < 2 * RCT_CUTOFF) begin
      if (sent != 0)
        value = !value;
      send(value);
      sent++;
    end
    verdict("alternating_cutoff", !early && fault && rct_alarm && sent == RCT_CUTOFF,
            $sformatf("alternating runs of %0d kept fault %0d, then fault after %0d alternating bits",
                      RCT_CUTOFF - 1, early, sent));

    // windows one match short of the cutoff, of either majority, then one at the cutoff
    restart(1'b1);
    set_hold(1'b0);
    for (int index = 0; index < APT_WINDOW; index++)
      send(window_bit(index, APT_WINDOW - APT_CUTOFF + 1, 1'b1));
    for (int index = 0; index < APT_WINDOW; index++)
      send(window_bit(index, APT_WINDOW - APT_CUTOFF + 1, 1'b0));
    early = fault;
    agreeing = 0;
    fired = 0;
    for (int index = 0; index < APT_WINDOW && !fault; index++) begin
      value = window_bit(index, APT_WINDOW - APT_CUTOFF, 1'b0);
      agreeing += value == 1'b0;
      send(value);
      if (fault)
        fired = agreeing;
    end
    verdict("apt_cutoff", !early && fault && apt_alarm && !rct_alarm && fired == APT_CUTOFF,
            $sformatf("windows of %0d matches kept fault %0d, then fault at match %0d",
                      APT_CUTOFF - 1, early, fired));

    // hold handling
    restart(1'b1);
    repeat (3 * RCT_CUTOFF) send(1'b1);
    early = fault || rct_alarm || apt_alarm;
    set_hold(1'b0);
    repeat (RCT_CUTOFF - 1) send(1'b1);
    verdict("hold_ignores_bits", !early && !fault,
            $sformatf("fault %0d while held, %0d after release and %0d more equal bits",
                      early, fault, RCT_CUTOFF - 1));

    restart(1'b1);
    set_hold(1'b0);
    @(negedge clk);
    direct_bit = 1'b1;
    repeat (4 * RCT_CUTOFF) @(negedge clk);
    verdict("invalid_bits_ignored", !fault, $sformatf("fault %0d after %0d clocks of 1 with bit_valid low",
                                                     fault, 4 * RCT_CUTOFF));

    restart(1'b1);
    repeat (20) @(negedge clk);
    set_hold(1'b0);
    state = 32'h0bad_cafe;
    repeat (4 * APT_WINDOW) begin
      state = shuffle(state);
      send(state[31]);
    end
    verdict("first_release", !fault, $sformatf("fault %0d after the release and %0d balanced bits",
                                              fault, 4 * APT_WINDOW));

    @(negedge clk);
    direct_hold = 1'b1;
    @(negedge clk);
    @(negedge clk);
    verdict("rearm", fault && !rct_alarm && !apt_alarm,
            $sformatf("fault %0d, rct_alarm %0d, apt_alarm %0d two clocks after hold rose again",
                      fault, rct_alarm, apt_alarm));

    set_hold(1'b0);
    repeat (100) begin
      state = shuffle(state);
      send(state[31]);
    end
    early = fault;
    restart(1'b1);
    verdict("sticky_until_reset", early && !fault && !rct_alarm && !apt_alarm,
            $sformatf("fault %0d after the hold fell again, %0d after reset", early, fault));

    // the first low after reset is the release
    restart(1'b0);
    set_hold(1'b1);
    verdict("release_at_reset", fault, $sformatf("fault %0d after hold rose with hold low out of reset", fault));
  endtask

  // model runs
  task automatic start_model();
    model_mode = 1'b1;
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    fork
      forever begin
        #500 model_clk = 1'b1;
        #500 model_clk = 1'b0;
      end
    join_none
  endtask

  // counted from the first bit of the alternating run in which fault rose, bits numbered from
  // the first one accepted after the power-up hold
  task automatic dead_check();
    int length;
    start_model();
    @(negedge model_hold);
    wait (fault_seen || accepted >= MODEL_BIT_LIMIT);
    repeat (2) @(posedge clk);
    length = fault_bit - alternating_start + 1;
    verdict("dead", fault_seen && rct_alarm && !apt_alarm && length > 1 && length <= RCT_CUTOFF,
            $sformatf("fault at bit %0d, %0d bits into the alternating run that began at bit %0d",
                      fault_bit, length, alternating_start));
  endtask

  task automatic runaway_check();
    logic earlier;
    logic alarms;
    realtime rise;
    int clocks;
    int rearms;
    start_model();
    @(negedge model_hold);
    @(posedge model_hold);
    rise = $realtime;
    earlier = fault;
    clocks = 0;
    while (!fault && clocks < REARM_CLOCKS) begin
      @(posedge clk);
      #1;
      clocks++;
    end
    alarms = rct_alarm || apt_alarm;
    verdict("runaway", !earlier && fault && !alarms,
            $sformatf("HOLD rose again at %.3f us, fault %0d before it and %0d after %0d clocks, alarms %0d",
                      rise / 1000.0, earlier, fault, clocks, alarms));
    rearms = 1;
    repeat (3) begin
      @(posedge model_hold);
      rearms++;
    end
    $display("health_tb: HOLD rose again %0d times by %.3f us", rearms, $realtime / 1000.0);
  endtask

  task automatic clean_check();
    start_model();
    @(negedge model_hold);
    wait (fault || accepted >= CLEAN_BITS);
    repeat (2) @(posedge clk);
    verdict("clean", !fault && accepted >= CLEAN_BITS,
            $sformatf("fault %0d, rct_alarm %0d, apt_alarm %0d over %0d bits by %.3f ms",
                      fault, rct_alarm, apt_alarm, accepted, $realtime / 1.0e6));
  endtask

  initial begin
    string name;
    if (!$value$plusargs("case=%s", name))
      name = "direct";
    case (name)
      "direct": direct_checks();
      "dead": dead_check();
      "runaway": runaway_check();
      "clean": clean_check();
      default: $fatal(1, "health_tb: unknown case %s", name);
    endcase
    $display("health_tb: %0d of %0d checks failed", failures, checks);
    $finish;
  end

endmodule
