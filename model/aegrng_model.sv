`timescale 1ns/1ps

// Real-number model of aegrng: the three state equations of the GmC core, the window detector
// with its hold, and the slicer with its offset, input swap and XOR. States are volts about VCM,
// conductances siemens, capacitances farads and times seconds.
//
//   cx dx/dt = gm_a (y(t - delay_a) + vos_x) - go_x x + i_diode(x)
//   cy dy/dt = gm_xy (x(t - delay_xy) + vos_y) - go_y y + gm_zy z
//   cz dz/dt = -gm_b[B] (y(t - delay_loop) + vos_z) - go_z z
//
// i_diode(x) is the current-switch rectifier: slope gd_inner between e_neg and e_pos, and
// gd_outer_pos, gd_outer_neg beyond. delay_loop is the whole lag of the y-z' loop, lead included.
// The defaults are the normalised equations at g0 = 40 uS and tau = 100 ns. A file named by
// +aegrng_params=FILE replaces any of them, one "name value" pair a line.

module aegrng_model (
  input  logic       CLK,
  input  logic [3:0] B,
  output logic       BIT,
  output logic       HOLD
);

  localparam int HISTORY = 128;

  // core
  real cx = 4.0e-12;
  real cy = 4.0e-12;
  real cz = 4.0e-12;
  real gm_a = 360.0e-6;
  real go_x = 102.857e-6;
  real gd_inner = 154.286e-6;
  real gd_outer_pos = 0.0;
  real gd_outer_neg = 0.0;
  real e_pos = 40.0e-3;
  real e_neg = -40.0e-3;
  real vos_x = 0.0;
  real gm_xy = 40.0e-6;
  real go_y = 40.0e-6;
  real gm_zy = 160.0e-6;
  real vos_y = 0.0;
  real gm_b [16];
  real go_z = 0.0;
  real vos_z = 0.0;
  real delay_a = 0.0;
  real delay_xy = 0.0;
  real delay_loop = 0.0;

  // hold and window detector
  real hold_powerup = 5.0e-6;
  real hold_rearm = 2.0e-6;
  real window = 0.3;
  real window_time = 25.0e-9;
  real x_start = 1.0e-3;

  // slicer: offset that follows the swap, and threshold that does not
  real vos_slicer = 0.0;
  real vth_slicer = 0.0;

  // integration
  real step = 1.0e-9;

  real x, y, z;
  real x_history [HISTORY];
  real y_history [HISTORY];
  int newest;
  real now;
  real hold_until;
  real outside_since;
  logic outside;
  logic swap;
  int whole_a, whole_xy, whole_loop;
  real share_a, share_xy, share_loop;

  initial begin
    string path;
    for (int code = 0; code < 16; code++)
      gm_b[code] = 142.857e-6 * (42.0 + code) / 50.0;
    if ($value$plusargs("aegrng_params=%s", path))
      read_parameters(path);
    if (step <= 0.0)
      $fatal(1, "aegrng_model: step must be positive");
    for (int index = 0; index < HISTORY; index++) begin
      x_history[index] = 0.0;
      y_history[index] = 0.0;
    end
    newest = 0;
    x = 0.0;
    y = 0.0;
    z = 0.0;
    now = 0.0;
    hold_until = hold_powerup;
    outside = 1'b0;
    outside_since = 0.0;
    swap = 1'b0;
    BIT = 1'b0;
    HOLD = hold_powerup > 0.0;
    whole_a = whole_steps(delay_a);
    share_a = step_share(delay_a);
    whole_xy = whole_steps(delay_xy);
    share_xy = step_share(delay_xy);
    whole_loop = whole_steps(delay_loop);
    share_loop = step_share(delay_loop);
    if (delay_a < 0.0 || delay_xy < 0.0 || delay_loop < 0.0)
      $fatal(1, "aegrng_model: a delay is negative");
    if (hold_powerup <= 0.0)
      x = x_start;
  end

  // lines starting with # and blank lines are skipped
  task automatic read_parameters(input string path);
    int file;
    string line;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "aegrng_model: cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n")
        continue;
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "aegrng_model: unreadable line in %s: %s", path, line);
      set_parameter(name, value);
    end
    $fclose(file);
  endtask

  task automatic set_parameter(input string name, input real value);
    case (name)
      "cx": cx = value;
      "cy": cy = value;
      "cz": cz = value;
      "gm_a": gm_a = value;
      "go_x": go_x = value;
      "gd_inner": gd_inner = value;
      "gd_outer_pos": gd_outer_pos = value;
      "gd_outer_neg": gd_outer_neg = value;
      "e_pos": e_pos = value;
      "e_neg": e_neg = value;
      "vos_x": vos_x = value;
      "gm_xy": gm_xy = value;
      "go_y": go_y = value;
      "gm_zy": gm_zy = value;
      "vos_y": vos_y = value;
      "go_z": go_z = value;
      "vos_z": vos_z = value;
      "delay_a": delay_a = value;
      "delay_xy": delay_xy = value;
      "delay_loop": delay_loop = value;
      "hold_powerup": hold_powerup = value;
      "hold_rearm": hold_rearm = value;
      "window": window = value;
      "window_time": window_time = value;
      "x_start": x_start = value;
      "vos_slicer": vos_slicer = value;
      "vth_slicer": vth_slicer = value;
      "step": step = value;
      default: begin
        if (name.len() > 4 && name.substr(0, 3) == "gm_b" && name.substr(4, name.len() - 1).atoi() < 16)
          gm_b[name.substr(4, name.len() - 1).atoi()] = value;
        else
          $fatal(1, "aegrng_model: unknown parameter %s", name);
      end
    endcase
  endtask

  function automatic real i_diode(input real v);
    if (v > e_pos)
      return gd_inner * e_pos + gd_outer_pos * (v - e_pos);
    if (v < e_neg)
      return gd_inner * e_neg + gd_outer_neg * (v - e_neg);
    return gd_inner * v;
  endfunction

  // a history read "whole + share" steps before its newest entry; in the corrector the
  // predicted state stands in for the entry after the newest
  function automatic real delayed_x(input int whole, input real share, input real ahead);
    if (whole < 0)
      return ahead * (1.0 - share) + x_history[newest] * share;
    return x_history[(newest - whole) & (HISTORY - 1)] * (1.0 - share)
           + x_history[(newest - whole - 1) & (HISTORY - 1)] * share;
  endfunction

  function automatic real delayed_y(input int whole, input real share, input real ahead);
    if (whole < 0)
      return ahead * (1.0 - share) + y_history[newest] * share;
    return y_history[(newest - whole) & (HISTORY - 1)] * (1.0 - share)
           + y_history[(newest - whole - 1) & (HISTORY - 1)] * share;
  endfunction

  function automatic int whole_steps(input real delay);
    real back;
    back = delay / step;
    if (back > HISTORY - 3)
      back = HISTORY - 3;
    return int'($floor(back));
  endfunction

  function automatic real step_share(input real delay);
    real back;
    back = delay / step;
    if (back > HISTORY - 3)
      back = HISTORY - 3;
    return back - $floor(back);
  endfunction

  // one Heun step of the three state equations
  task automatic advance(input real gm_beta);
    real dx1, dy1, dz1, dx2, dy2, dz2;
    real xp, yp, zp;

    dx1 = (gm_a * (delayed_y(whole_a, share_a, y) + vos_x) - go_x * x + i_diode(x)) / cx;
    dy1 = (gm_xy * (delayed_x(whole_xy, share_xy, x) + vos_y) - go_y * y + gm_zy * z) / cy;
    dz1 = (-gm_beta * (delayed_y(whole_loop, share_loop, y) + vos_z) - go_z * z) / cz;
    xp = x + step * dx1;
    yp = y + step * dy1;
    zp = z + step * dz1;

    dx2 = (gm_a * (delayed_y(whole_a - 1, share_a, yp) + vos_x) - go_x * xp + i_diode(xp)) / cx;
    dy2 = (gm_xy * (delayed_x(whole_xy - 1, share_xy, xp) + vos_y) - go_y * yp + gm_zy * zp) / cy;
    dz2 = (-gm_beta * (delayed_y(whole_loop - 1, share_loop, yp) + vos_z) - go_z * zp) / cz;
    x = x + 0.5 * step * (dx1 + dx2);
    y = y + 0.5 * step * (dy1 + dy2);
    z = z + 0.5 * step * (dz1 + dz2);

    newest = (newest + 1) & (HISTORY - 1);
    x_history[newest] = x;
    y_history[newest] = y;
  endtask

  // the states stay at VCM while held, and the release leaves x at x_start, standing for the
  // hold switches' charge injection
  task automatic run_to(input real target);
    real gm_beta;
    gm_beta = gm_b[B];
    while (now + step <= target) begin
      if (now < hold_until) begin
        x = 0.0;
        y = 0.0;
        z = 0.0;
        newest = (newest + 1) & (HISTORY - 1);
        x_history[newest] = 0.0;
        y_history[newest] = 0.0;
        now = now + step;
        if (now >= hold_until)
          x = x_start;
      end else begin
        advance(gm_beta);
        now = now + step;
        if (x > window || x < -window) begin
          if (!outside)
            outside_since = now;
          outside = 1'b1;
          if (now - outside_since >= window_time) begin
            hold_until = now + hold_rearm;
            outside = 1'b0;
          end
        end else begin
          outside = 1'b0;
        end
      end
    end
    HOLD = now < hold_until;
  endtask

  // slicer: decides on the swapped input at the rising edge, and the XOR undoes the swap with
  // the swap state taken on the same edge
  always @(posedge CLK) begin
    logic decision;
    run_to($realtime * 1.0e-9);
    decision = ((swap ? vth_slicer - x : x - vth_slicer) + vos_slicer) > 0.0;
    BIT <= decision ^ swap;
  end

  always @(negedge CLK) begin
    run_to($realtime * 1.0e-9);
    swap <= ~swap;
  end

endmodule
