`timescale 1ns/1ps

// Runs the model for the bits and agreement benches.
//   +bits=N          bits to write after the skipped ones
//   +skip=N          bits left out at the start
//   +clock_ns=T      CLK period
//   +code=C          beta code on B
//   +bits_out=FILE   one character a bit, 0 or 1
//   +x_out=FILE      time and x at every rising edge
//   +hold_out=FILE   rising edges of HOLD after the first release, one time a line

module model_tb;

  logic clk = 1'b0;
  logic [3:0] code = 4'd8;
  logic bit_out;
  logic hold;

  aegrng_model dut (.CLK(clk), .B(code), .BIT(bit_out), .HOLD(hold));

  initial begin
    longint bits = 0;
    longint skip = 0;
    longint written = 0;
    longint edges = 0;
    int code_value = 8;
    real half = 500.0;
    real clock_ns = 1000.0;
    string bits_path, x_path, hold_path;
    int bits_file = 0, x_file = 0, hold_file = 0;
    logic hold_before = 1'b1;
    logic released = 1'b0;

    void'($value$plusargs("bits=%d", bits));
    void'($value$plusargs("skip=%d", skip));
    void'($value$plusargs("code=%d", code_value));
    if ($value$plusargs("clock_ns=%f", clock_ns))
      half = clock_ns / 2.0;
    if (bits <= 0 || half <= 0.0 || code_value < 0 || code_value > 15)
      $fatal(1, "model_tb: needs +bits=N > 0, +clock_ns > 0 and +code from 0 to 15");
    code = code_value[3:0];
    if ($value$plusargs("bits_out=%s", bits_path)) begin
      bits_file = $fopen(bits_path, "w");
      if (bits_file == 0)
        $fatal(1, "model_tb: cannot write %s", bits_path);
    end
    if ($value$plusargs("x_out=%s", x_path)) begin
      x_file = $fopen(x_path, "w");
      if (x_file == 0)
        $fatal(1, "model_tb: cannot write %s", x_path);
    end
    if ($value$plusargs("hold_out=%s", hold_path)) begin
      hold_file = $fopen(hold_path, "w");
      if (hold_file == 0)
        $fatal(1, "model_tb: cannot write %s", hold_path);
    end

    while (written < bits) begin
      #(half) clk = 1'b1;
      #1;
      edges++;
      if (x_file != 0)
        $fwrite(x_file, "%.6e %.6e\n", $realtime * 1.0e-9, dut.x);
      if (hold && !hold_before && released && hold_file != 0)
        $fwrite(hold_file, "%.6e\n", $realtime * 1.0e-9);
      if (!hold)
        released = 1'b1;
      hold_before = hold;
      if (edges > skip) begin
        if (bits_file != 0)
          $fwrite(bits_file, "%0d", bit_out);
        written++;
      end
      #(half - 1) clk = 1'b0;
    end

    if (bits_file != 0)
      $fclose(bits_file);
    if (x_file != 0)
      $fclose(x_file);
    if (hold_file != 0)
      $fclose(hold_file);
    $display("model_tb: %0d bits", written);
    $finish;
  end

endmodule
