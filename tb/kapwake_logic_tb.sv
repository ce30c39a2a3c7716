`timescale 1ns / 1ps

// Unit bench of kapwake_logic against a reference model of the sequencer and the loop
module kapwake_logic_tb;

  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  logic [4:0] fcw = 5'd24;
  logic [4:0] n = 5'd4;
  logic [6:0] coarse_init = 7'd64;
  logic [8:0] fine_init = 9'd256;
  logic [5:0] ratio = 6'd32;
  logic [5:0] count = 6'd0;
  logic       early = 1'b0;
  logic       preset;
  logic       arm;
  logic [6:0] coarse;
  logic [8:0] fine;
  logic [5:0] last;

  kapwake_logic dut (.*);

  // REF at 25 MHz, rising at multiples of 40 ns
  always #20 clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %0t ns: %s", $time, what);
    end
  endtask

  // Icarus 13 gets $isunknown wrong on a concatenation, so reduce with XOR instead
  function automatic bit known();
    return (^{preset, arm, coarse, fine, last}) !== 1'bx;
  endfunction

  // reference model
  int edge_index;
  int burst_start;
  int fcw_model;
  int n_model;
  int coarse_model;
  int acc_model;
  int gain_model;
  bit begun_model;
  bit has_direction_model;
  bit last_down_model;
  int bursts;

  // scripted responses, one a burst; closed-loop mode uses the oscillator model
  int  fcw_list[4] = '{24, 24, 15, 20};
  int  n_list[4] = '{4, 2, 16, 3};
  int  script_count[$];
  bit  script_early[$];
  bit  closed_loop = 0;
  real f0_mhz = 250.0;
  real kc_mhz = 4.7;

  function automatic real dco_mhz(int c, int f);
    return f0_mhz + kc_mhz * c + kc_mhz / 32.0 * f;
  endfunction

  task automatic model_update(input int c, input bit e);
    int g;
    int v;
    bit down;
    if (c < fcw_model) begin
      if (coarse_model < 127) begin
        coarse_model++;
        if (begun_model) begin
          gain_model = 32;
          has_direction_model = 0;
        end
      end
    end else if (c > fcw_model + 1) begin
      if (coarse_model > 0) begin
        coarse_model--;
        if (begun_model) begin
          gain_model = 32;
          has_direction_model = 0;
        end
      end
    end else begin
      down = (c > fcw_model) || e;
      g = gain_model;
      if (has_direction_model && down != last_down_model && g > 1)
        g = g / 2;
      v = down ? acc_model - g : acc_model + g;
      begun_model = 1;
      if (v > 4095 && coarse_model < 127) begin
        coarse_model++;
        acc_model -= 8 * ratio;
        gain_model = 32;
        has_direction_model = 0;
      end else if (v < 0 && coarse_model > 0) begin
        coarse_model--;
        acc_model += 8 * ratio;
        gain_model = 32;
        has_direction_model = 0;
      end else begin
        acc_model = (v > 4095) ? 4095 : (v < 0) ? 0 : v;
        gain_model = g;
        has_direction_model = 1;
        last_down_model = down;
      end
    end
  endtask

  task automatic apply_reset();
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    check(known(), "outputs known in reset");
    check(coarse == coarse_init && fine == fine_init && !preset && !arm,
          "preset codes in reset");
    @(posedge clk);
    rst_n = 1'b1;
    edge_index = 0;
    burst_start = 0;
    bursts = 0;
    coarse_model = coarse_init;
    acc_model = 8 * fine_init;
    gain_model = 512;
    begun_model = 0;
    has_direction_model = 0;
    last_down_model = 0;
    script_count.delete();
    script_early.delete();
  endtask

  // one REF falling edge with its checks
  task automatic step_edge();
    bit capture_edge;
    capture_edge = edge_index > 0 && edge_index == burst_start + 2;

    // count and early settle before the capture edge and change freely otherwise
    if (capture_edge) begin
      if (closed_loop) begin
        real f;
        f = dco_mhz(coarse, fine);
        // enable retimed on falling edges: edges up to half a period late still count
        count = $rtoi($floor(f / 25.0 + 0.5));
        early = f > 25.0 * fcw_model;
      end else if (script_count.size() > 0) begin
        count = script_count.pop_front();
        early = script_early.pop_front();
      end else begin
        count = fcw_model;
        early = bursts[0];
      end
    end else begin
      count = $urandom;
      early = $urandom;
    end

    @(negedge clk);
    #1;

    if (edge_index == 0) begin
      fcw_model = fcw;
      n_model = n;
    end else if (capture_edge) begin
      model_update(count, early);
      bursts++;
      fcw_model = fcw;
      n_model = n;
      if (n == 2)
        burst_start = edge_index;
    end else if (edge_index == burst_start + n_model) begin
      burst_start = edge_index;
    end

    check(known(), "outputs known");
    check(arm == (edge_index == burst_start), $sformatf("arm at edge %0d", edge_index));
    check(preset == (edge_index - burst_start <= 1), $sformatf("preset at edge %0d", edge_index));
    check(last == fcw_model - 1, $sformatf("last %0d, expected %0d", last, fcw_model - 1));
    check(coarse == coarse_model && fine == acc_model / 8,
          $sformatf("codes %0d/%0d at edge %0d, expected %0d/%0d", coarse, fine,
                    edge_index, coarse_model, acc_model / 8));
    edge_index++;
  endtask

  task automatic run_edges(input int edges);
    repeat (edges) step_edge();
  endtask

  task automatic run_bursts(input int count_of_bursts);
    int target;
    target = bursts + count_of_bursts;
    while (bursts < target)
      step_edge();
  endtask

  task automatic push(input int c, input bit e);
    script_count.push_back(c);
    script_early.push_back(e);
  endtask

  // arm rises every N edges and preset stays up at N = 2
  task automatic check_period(input int period, input int edges);
    int rises;
    int previous;
    int spacing_ok;
    bit arm_before;
    bit preset_low_seen;
    rises = 0;
    previous = -1;
    spacing_ok = 1;
    preset_low_seen = 0;
    arm_before = arm;
    repeat (edges) begin
      step_edge();
      if (arm && !arm_before) begin
        if (previous >= 0 && edge_index - previous != period)
          spacing_ok = 0;
        previous = edge_index;
        rises++;
      end
      if (rises > 0 && !preset)
        preset_low_seen = 1;
      arm_before = arm;
    end
    check(rises >= 2 && spacing_ok, $sformatf("arm period %0d", period));
    check(preset_low_seen == (period != 2), $sformatf("preset sleep at N = %0d", period));
  endtask

  initial begin
    // sequencer at N = 2, 4 and 16
    n = 5'd4;
    apply_reset();
    check_period(4, 24);
    n = 5'd2;
    apply_reset();
    check_period(2, 12);
    n = 5'd16;
    apply_reset();
    check_period(16, 70);

    // N changes take effect at a capture edge
    n = 5'd4;
    apply_reset();
    run_edges(5);
    n = 5'd2;
    run_edges(9);
    n = 5'd16;
    run_edges(40);
    n = 5'd3;
    fcw = 5'd17;
    run_edges(20);
    check(last == 6'd16, "last follows FCW after a capture");
    fcw = 5'd24;
    n = 5'd4;

    // dead band and count above and below FCW
    apply_reset();
    push(23, 1);  // slow: coarse up, fine holds
    push(26, 0);  // fast: coarse down
    push(25, 0);  // C above FCW reads early
    push(24, 0);  // late at C = FCW
    push(24, 1);  // early at C = FCW
    push(30, 1);
    push(10, 0);
    run_bursts(7);
    check(coarse == 64 && fine == 256 - 64 + 32 - 16, "dead band codes");

    // coarse saturation
    coarse_init = 7'd126;
    apply_reset();
    repeat (3) push(20, 0);
    run_bursts(3);
    check(coarse == 127, "coarse holds at 127");
    coarse_init = 7'd1;
    apply_reset();
    repeat (3) push(40, 1);
    run_bursts(3);
    check(coarse == 0, "coarse holds at 0");
    coarse_init = 7'd64;

    // gain halves down to 1/8 code and stays there
    apply_reset();
    repeat (12) begin
      push(24, 1);
      push(24, 0);
    end
    run_bursts(7);
    check(fine == 213, "fine after gains 64 to 1");
    run_bursts(17);
    check(dut.loop.gain == 0 && gain_model == 1, "gain at 1/8 code");
    check(dut.loop.acc[11:3] == 213, "tracking dither");

    // a coarse move after the fine loop has begun restarts at 4 codes
    push(22, 0);
    push(24, 0);
    run_bursts(2);
    check(dut.loop.gain == 5, "coarse move restarts gain at 4 codes");

    // top end hands over to the coarse code
    fine_init = 9'd500;
    coarse_init = 7'd40;
    apply_reset();
    repeat (3) push(24, 0);
    run_bursts(3);
    check(coarse == 41 && fine == 500 - 32 + 4 + 4, "handover at the top end");

    // bottom end
    fine_init = 9'd10;
    apply_reset();
    repeat (3) push(24, 1);
    run_bursts(3);
    check(coarse == 39 && fine == 10 + 32 - 4 - 4, "handover at the bottom end");

    // other ratios
    ratio = 6'd20;
    fine_init = 9'd505;
    apply_reset();
    repeat (4) push(25, 0);
    repeat (4) push(24, 0);
    run_bursts(8);
    ratio = 6'd32;

    // closed loop on an oscillator model, at N = 4 and 2, FCW = 24 and 15
    foreach (fcw_list[i]) begin
      int coarse_seen;
      int fine_low;
      int fine_high;
      bit coarse_quiet;
      real f;
      fcw = fcw_list[i];
      n = n_list[i];
      coarse_init = 7'd20;
      fine_init = 9'd256;
      closed_loop = 1;
      apply_reset();
      run_bursts(120);
      coarse_seen = coarse;
      fine_low = 511;
      fine_high = 0;
      coarse_quiet = 1;
      repeat (20) begin
        run_bursts(1);
        if (coarse != coarse_seen)
          coarse_quiet = 0;
        if (fine < fine_low)
          fine_low = fine;
        if (fine > fine_high)
          fine_high = fine;
      end
      f = dco_mhz(coarse, fine);
      check(coarse_quiet && fine_high - fine_low <= 2,
            $sformatf("lock at FCW %0d N %0d: coarse %0d fine %0d..%0d", fcw, n, coarse,
                      fine_low, fine_high));
      check(f > 25.0 * fcw * 0.9975 && f < 25.0 * fcw * 1.0025,
            $sformatf("locked frequency %.2f MHz", f));
      closed_loop = 0;
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "kapwake_logic bench failed");
    $finish;
  end

endmodule
