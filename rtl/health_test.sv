module health_test #(
  parameter int RCT_CUTOFF = 41,
  parameter int APT_WINDOW = 1024,
  parameter int APT_CUTOFF = 793
) (
  input  logic clk,
  input  logic rst_n,
  input  logic bit_valid,
  input  logic raw_bit,
  input  logic hold,
  output logic fault,
  output logic rct_alarm,
  output logic apt_alarm
);

  localparam int INDEX_WIDTH = $clog2(APT_WINDOW);
  localparam int MATCH_WIDTH = $clog2(APT_CUTOFF + 1);

  logic accept;
  logic phase;
  logic raw_fire;
  logic alternating_fire;
  logic apt_fire;
  logic rearm;

  assign accept = bit_valid && !hold;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      phase <= 1'b0;
    else if (accept)
      phase <= !phase;

  // repetition counts
  repetition_count #(.CUTOFF(RCT_CUTOFF)) raw_count (
    .clk(clk),
    .rst_n(rst_n),
    .sample(accept),
    .value(raw_bit),
    .fire(raw_fire)
  );

  // a stalled core seen through the slicer's swap gives 0101..., a constant run here
  repetition_count #(.CUTOFF(RCT_CUTOFF)) alternating_count (
    .clk(clk),
    .rst_n(rst_n),
    .sample(accept),
    .value(raw_bit ^ phase),
    .fire(alternating_fire)
  );

  // adaptive proportion
  logic [INDEX_WIDTH-1:0] apt_index;
  logic apt_first;
  logic [MATCH_WIDTH-1:0] apt_matches;
  logic [MATCH_WIDTH-1:0] apt_matches_next;

  always_comb
    if (apt_index == '0)
      apt_matches_next = MATCH_WIDTH'(1);
    else if (raw_bit != apt_first || apt_matches == MATCH_WIDTH'(APT_CUTOFF))
      apt_matches_next = apt_matches;
    else
      apt_matches_next = apt_matches + 1'b1;

  assign apt_fire = accept && apt_matches_next >= MATCH_WIDTH'(APT_CUTOFF);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      apt_index <= '0;
      apt_first <= 1'b0;
      apt_matches <= '0;
    end else if (accept) begin
      if (apt_index == '0)
        apt_first <= raw_bit;
      apt_index <= apt_index == INDEX_WIDTH'(APT_WINDOW - 1) ? '0 : apt_index + 1'b1;
      apt_matches <= apt_matches_next;
    end

  // hold re-arm
  // hold_before resets high, so that the first low after reset is taken as the release and
  // only a later rise counts as a re-arm.
  logic hold_before;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      hold_before <= 1'b1;
    else
      hold_before <= hold;

  assign rearm = hold && !hold_before;

  // sticky outputs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rct_alarm <= 1'b0;
      apt_alarm <= 1'b0;
      fault <= 1'b0;
    end else begin
      rct_alarm <= rct_alarm || raw_fire || alternating_fire;
      apt_alarm <= apt_alarm || apt_fire;
      fault <= fault || raw_fire || alternating_fire || apt_fire || rearm;
    end

endmodule

module repetition_count #(
  parameter int CUTOFF = 41
) (
  input  logic clk,
  input  logic rst_n,
  input  logic sample,
  input  logic value,
  output logic fire
);

  localparam int WIDTH = $clog2(CUTOFF + 1);

  logic last;
  logic [WIDTH-1:0] run;
  logic [WIDTH-1:0] run_next;

  // run and last reset to zero, which makes the first sample start a run of one either way
  always_comb
    if (value != last)
      run_next = WIDTH'(1);
    else if (run == WIDTH'(CUTOFF))
      run_next = run;
    else
      run_next = run + 1'b1;

  assign fire = sample && run_next >= WIDTH'(CUTOFF);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last <= 1'b0;
      run <= '0;
    end else if (sample) begin
      last <= value;
      run <= run_next;
    end

endmodule
