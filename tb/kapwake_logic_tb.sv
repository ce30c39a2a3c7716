`timescale 1ns / 1ps

// Unit test of kapwake_logic around a linear ring and an ideal counter
module kapwake_logic_tb;

  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;
  logic [5:0] count = 6'd0;
  logic       early = 1'b0;
  logic       preset;
  logic       arm;
  logic [6:0] coarse;
  logic [8:0] fine;
  logic [5:0] last;
  logic       locked;
  logic [7:0] reg_rdata;

  kapwake_logic dut (.*);

  localparam logic [3:0] CTRL = 4'h0, FCW = 4'h1, N = 4'h2, GAIN = 4'h3, RATIO = 4'h4,
                         CPC = 4'h5, MCOARSE = 4'h6, MFINE_LO = 4'h7, MFINE_HI = 4'h8,
                         CODE_COARSE = 4'h9, CODE_FINE_LO = 4'hA, CODE_FINE_HI = 4'hB,
                         COUNT = 4'hC, STATUS = 4'hD;
  localparam int LOCK_BURSTS = 4;

  // REF at 25 MHz, rising at multiples of 40 ns
  always #20 clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // The ring is linear in both codes. The counter takes edges up to half a ring
  // period after the window closes, and early means edge FCW came before it.
  real f0_mhz;
  real coarse_mhz;
  real fine_mhz;
  int  bursts = 0;
  int  burst_coarse[$];
  int  burst_fine[$];
  int  burst_count[$];
  bit  burst_locked[$];
  bit  burst_down[$];
  int  burst_gain_after[$];

  function automatic real ring_mhz(input int c, input int f);
    return f0_mhz + coarse_mhz * c + fine_mhz * f;
  endfunction

  function automatic int ring_count(input real f);
    int c;
    c = $rtoi($floor(f / 25.0 + 0.5));
    return c > 63 ? 63 : c;
  endfunction

  // count settles just after the window closes, early 14 ns later, and both
  // are scrambled once the capture edge has passed
  always @(negedge arm) begin
    real f;
    int  c;
    f = ring_mhz(coarse, fine);
    c = ring_count(f);
    burst_coarse.push_back(coarse);
    burst_fine.push_back(fine);
    burst_count.push_back(c);
    @(posedge clk);
    #2;
    count = 6'(c);
    #14;
    early = c >= last + 1 && f > 25.0 * (last + 1);
    burst_down.push_back(c == last + 2 || early);
    @(negedge clk);
    bursts++;
    #1;
    burst_locked.push_back(locked);
    burst_gain_after.push_back(dut.loop.state_q.gain);
    count = 6'($urandom);
    early = 1'($urandom);
  end

  // event times
  time preset_rises[$];
  time preset_falls[$];
  time arm_rises[$];
  time arm_falls[$];
  time captures[$];
  time starts[$];
  bit  capture_next = 1'b0;
  bit  begin_next = 1'b0;
  int  stray_code_changes = 0;

  always @(posedge preset) preset_rises.push_back($time);
  always @(negedge preset) if (rst_n) preset_falls.push_back($time);
  always @(posedge arm) arm_rises.push_back($time);
  always @(negedge arm) arm_falls.push_back($time);

  always @(posedge clk) begin
    capture_next = dut.capture;
    begin_next = dut.begin_run;
  end

  always @(negedge clk) begin
    if (capture_next)
      captures.push_back($time);
    if (begin_next)
      starts.push_back($time);
  end

  // codes move only on a capture edge or on the edge that starts a run
  always @(coarse or fine) begin
    if (rst_n && !((captures.size() > 0 && captures[$] == $time) ||
                   (starts.size() > 0 && starts[$] == $time)))
      stray_code_changes++;
  end

  task automatic clear_records();
    burst_coarse.delete();
    burst_fine.delete();
    burst_count.delete();
    burst_locked.delete();
    burst_down.delete();
    burst_gain_after.delete();
    preset_rises.delete();
    preset_falls.delete();
    arm_rises.delete();
    arm_falls.delete();
    captures.delete();
  endtask

  // register bus
  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(posedge clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk);
    #1;
    reg_write = 1'b0;
  endtask

  // reads are combinational, so the bus is looked at 1 ns after the address
  task automatic read(input logic [3:0] address, output logic [7:0] data);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  function automatic logic [7:0] status_now();
    return {4'd0, dut.registers.error, dut.failed, dut.searching, locked};
  endfunction

  task automatic wait_bursts(input int how_many);
    int target;
    target = bursts + how_many;
    while (bursts < target)
      @(negedge clk);
    #2;
  endtask

  // just after ARM rises, with the capture two edges away
  task automatic wait_arm();
    @(posedge arm);
    #1;
  endtask

  task automatic wait_lock(input int limit, output int taken);
    taken = 0;
    while (!locked && taken < limit) begin
      wait_bursts(1);
      taken++;
    end
  endtask

  task automatic restart();
    rst_n = 1'b0;
    f0_mhz = 250.0;
    coarse_mhz = 4.7;
    fine_mhz = 4.7 / 32.0;
    @(posedge clk);
    #1;
    rst_n = 1'b1;
    clear_records();
  endtask

  function automatic bit ring_fast(input int c, input int fcw);
    return ring_mhz(c, 256) > 25.0 * fcw;
  endfunction

  // successive approximation on the ring model, for the trial codes it must visit
  int trials[7];
  int result;

  task automatic expected_search(input int fcw);
    result = 0;
    for (int b = 6; b >= 0; b--) begin
      trials[6 - b] = result | (1 << b);
      if (!ring_fast(trials[6 - b], fcw))
        result = trials[6 - b];
    end
  endtask

  // The lock rule over the four bursts up to burst k: counts in the dead band,
  // fine steps of a code or less, and no three steps in a row the same way.
  function automatic bit lock_rule(input int k, input int fcw);
    if (k < LOCK_BURSTS - 1)
      return 1'b0;
    for (int j = k - LOCK_BURSTS + 1; j <= k; j++)
      if (burst_count[j] < fcw || burst_count[j] > fcw + 1 || burst_gain_after[j] > 3)
        return 1'b0;
    for (int j = k - LOCK_BURSTS + 3; j <= k; j++)
      if (burst_down[j] == burst_down[j - 1] && burst_down[j - 1] == burst_down[j - 2])
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit near_target(input real f, input int fcw, input real percent);
    return f > 25.0 * fcw * (1.0 - percent / 100.0) && f < 25.0 * fcw * (1.0 + percent / 100.0);
  endfunction

  // sequencer timing
  // Every check is against A, the falling edge on which ARM rises; the start
  // edge is A + 20 ns.
  task automatic check_timing(input int n);
    int  rises;
    bit  ok;
    restart();
    write(N, 8'(n));
    write(CTRL, 8'h01);
    wait_bursts(4);
    rises = arm_rises.size();
    ok = rises >= 4 && captures.size() >= 4 && arm_falls.size() >= 4;
    check(ok, $sformatf("N = %0d: bursts ran", n));
    if (!ok)
      return;
    for (int k = 0; k < 4; k++) begin
      time a;
      a = arm_rises[k];
      check((a + 20) % 40 == 0, $sformatf("N = %0d: start edge %0d on a REF rising edge", n, k));
      check(arm_falls[k] == a + 40, $sformatf("N = %0d: ARM falls 40 ns after it rises", n));
      check(captures[k] == a + 80, $sformatf("N = %0d: capture 80 ns after ARM rises", n));
      if (k > 0)
        check(a - arm_rises[k - 1] == 40 * n, $sformatf("N = %0d: bursts %0d ns apart", n,
                                                         a - arm_rises[k - 1]));
      if (n >= 4) begin
        check(preset_rises[k] == a - 40, $sformatf("N = %0d: PRESET rises 60 ns before start", n));
        check(preset_falls[k] == a + 80, $sformatf("N = %0d: PRESET falls at the capture", n));
      end
    end
    if (n < 4)
      check(preset_rises.size() == 1 && preset_falls.size() == 0 &&
            preset_rises[0] == arm_rises[0] - 40,
            $sformatf("N = %0d: PRESET rises once, 60 ns before the first start, and stays high",
                      n));
    if (n == 2)
      check(arm_rises[1] == captures[0], "N = 2: ARM rises on the capture edge");
  endtask

  // cold start: seven trials, then the fine loop, then lock
  task automatic check_cold_start(input int fcw, input real f0, input real step, input int n);
    int taken;
    restart();
    f0_mhz = f0;
    coarse_mhz = step;
    fine_mhz = step / 32.0;
    write(FCW, 8'(fcw));
    write(N, 8'(n));
    write(CTRL, 8'h01);
    expected_search(fcw);
    @(negedge clk);
    #2;
    check(status_now() == 8'h02 && coarse == 64 && fine == 256,
          $sformatf("FCW %0d: search starts at 64 with fine at mid-scale", fcw));
    wait_bursts(6);
    check(dut.searching, $sformatf("FCW %0d: searching through the sixth burst", fcw));
    wait_bursts(1);
    for (int k = 0; k < 7; k++)
      check(burst_coarse[k] == trials[k] && burst_fine[k] == 256,
            $sformatf("FCW %0d: trial %0d at %0d/%0d, expected %0d/256", fcw, k, burst_coarse[k],
                      burst_fine[k], trials[k]));
    check(coarse == result && fine == 256 && !dut.searching,
          $sformatf("FCW %0d: search ends on %0d, expected %0d", fcw, coarse, result));
    check(ring_mhz(result, 256) <= 25.0 * fcw && ring_mhz(result + 1, 256) > 25.0 * fcw,
          $sformatf("FCW %0d: %0d is the highest code not fast", fcw, result));
    check(dut.loop.state_q.gain == 9, $sformatf("FCW %0d: fine loop starts at 64 codes", fcw));
    wait_lock(60, taken);
    check(locked && near_target(ring_mhz(coarse, fine), fcw, 0.25),
          $sformatf("FCW %0d N %0d f0 %.0f: locked after %0d more bursts at %.2f MHz", fcw, n, f0,
                    taken, ring_mhz(coarse, fine)));
  endtask

  // Warm start from manual codes: manual mode, then the loop on the next edge
  task automatic warm_start(input logic [6:0] coarse_code, input logic [8:0] fine_code);
    write(MCOARSE, {1'b0, coarse_code});
    write(MFINE_LO, fine_code[7:0]);
    write(MFINE_HI, {7'd0, fine_code[8]});
    write(CTRL, 8'h03);
    write(CTRL, 8'h01);
  endtask

  // Wait in lock for the dither at 1/8 code, just after a down step, so that
  // the next up step is a reversal and starts a run.
  task automatic settle_dither();
    int taken;
    taken = 0;
    while (!(locked && dut.loop.state_q.gain == 0 && dut.loop.state_q.has_direction &&
             dut.loop.state_q.last_down) && taken < 60) begin
      wait_bursts(1);
      taken++;
    end
    check(taken < 60, "dither at 1/8 code in lock before a run");
  endtask

  // From the dither, make the ring slow by shift MHz, run the given number of
  // bursts and check each capture's gain and locked against want_gain and
  // want_locked.
  int want_gain[12];
  bit want_locked[12];

  task automatic check_run(input real shift, input int steps, input string what);
    int  first;
    bit  ok;
    string seen;
    settle_dither();
    first = burst_locked.size();
    f0_mhz = f0_mhz - shift;
    wait_bursts(steps);
    ok = burst_locked.size() >= first + steps;
    seen = "";
    for (int k = 0; k < steps && first + k < burst_locked.size(); k++) begin
      seen = {seen, $sformatf(" %0d/%0d", burst_gain_after[first + k], burst_locked[first + k])};
      if (burst_down[first + k] || burst_gain_after[first + k] != want_gain[k] ||
          burst_locked[first + k] != want_locked[k])
        ok = 1'b0;
    end
    check(ok, $sformatf("%s: gain/locked after each step%s", what, seen));
  endtask

  // The ring made shift MHz slower from a settled dither for a number of
  // bursts; kept is 1 when locked stayed high through every one of them.
  task automatic shift_held(input real shift, input int bursts, output int first, output bit kept);
    settle_dither();
    first = burst_locked.size();
    f0_mhz = f0_mhz - shift;
    wait_bursts(bursts);
    kept = 1'b1;
    for (int k = first; k < burst_locked.size(); k++)
      kept = kept && burst_locked[k];
  endtask

  // Every capture in the dead band from the given burst on, while locked is
  // low: the gain drops by one on a reversal and holds otherwise.
  task automatic check_halving(input int first, input string what);
    bit ok;
    int reversals;
    ok = 1'b1;
    reversals = 0;
    for (int k = first; k < burst_locked.size(); k++) begin
      int expected;
      if (burst_locked[k - 1] || burst_count[k] < last + 1 || burst_count[k] > last + 2)
        continue;
      expected = burst_gain_after[k - 1];
      if (burst_down[k] != burst_down[k - 1] && expected > 0) begin
        expected--;
        reversals++;
      end
      if (burst_gain_after[k] != expected)
        ok = 1'b0;
    end
    check(ok && reversals >= 3, $sformatf("%s (%0d halvings)", what, reversals));
  endtask

  initial begin
    logic [7:0] data;
    int         taken;
    int         before_coarse;
    int         before_fine;
    int         rises;
    bit         moved;

    $timeformat(-9, 0, " ns", 0);

    // reset values
    restart();
    #3;
    check(!preset && !arm && coarse == 0 && fine == 256 && last == 23 && !locked,
          "outputs after reset");
    begin
      logic [7:0] expected[16];
      expected = '{8'h00, 8'd24, 8'd4, 8'h59, 8'd20, 8'd4, 8'd0, 8'd0, 8'd1, 8'd0, 8'd0, 8'd1,
                    8'd0, 8'd0, 8'd0, 8'd0};
      for (int a = 0; a < 16; a++) begin
        read(4'(a), data);
        check(data === expected[a], $sformatf("register %h reads %h after reset", a, data));
      end
    end
    repeat (4) @(negedge clk);
    #2;
    check(!preset && !arm, "no bursts while enable is 0");

    // sequencer
    check_timing(2);
    check_timing(3);
    check_timing(4);
    check_timing(16);

    // N changes at the capture edge
    restart();
    write(CTRL, 8'h01);
    wait_bursts(2);
    wait_arm();
    write(N, 8'd2);
    wait_bursts(3);
    rises = arm_rises.size();
    check(arm_rises[2] - arm_rises[1] == 4 * 40 && arm_rises[3] - arm_rises[2] == 2 * 40,
          "N written during a burst spaces the next one");
    wait_bursts(1);
    write(N, 8'd16);
    wait_bursts(2);
    rises = arm_rises.size();
    check(arm_rises[rises - 2] - arm_rises[rises - 3] == 2 * 40 &&
          arm_rises[rises - 1] - arm_rises[rises - 2] == 16 * 40,
          "N written at N = 2 takes effect at the next capture");
    wait_arm();
    write(N, 8'd3);
    wait_bursts(3);
    rises = arm_rises.size();
    check(arm_rises[rises - 1] - arm_rises[rises - 2] == 3 * 40 && preset,
          "N = 3 after N = 16, PRESET held");

    // a write during the sleep waits for the next capture too
    write(N, 8'd16);
    wait_bursts(2);
    repeat (4) @(negedge clk);
    write(N, 8'd4);
    wait_bursts(2);
    rises = arm_rises.size();
    check(arm_rises[rises - 2] - arm_rises[rises - 3] == 16 * 40 &&
          arm_rises[rises - 1] - arm_rises[rises - 2] == 4 * 40,
          "N written during the sleep keeps the current spacing");

    // band search and lock on the ideal ring
    check_cold_start(24, 250.0, 4.7, 4);
    check_cold_start(15, 250.0, 4.7, 4);
    check_cold_start(20, 250.0, 4.7, 2);
    check_cold_start(24, 300.0, 9.0, 16);
    check_cold_start(15, 180.0, 2.5, 3);

    // locked rises on the first burst that completes the lock rule (FCW 15 in
    // the last cold start), and one burst out loses it
    begin
      int rose;
      int ruled;
      rose = -1;
      ruled = -1;
      for (int k = 0; k < burst_locked.size(); k++) begin
        if (burst_locked[k] && rose < 0)
          rose = k;
        if (lock_rule(k, 15) && ruled < 0)
          ruled = k;
      end
      check(rose >= 0 && rose == ruled,
            $sformatf("locked rose at burst %0d, the lock rule holds from burst %0d", rose, ruled));
    end
    restart();
    write(CTRL, 8'h01);
    wait_lock(60, taken);
    wait_bursts(4);
    f0_mhz = f0_mhz + 50.0;
    before_coarse = coarse;
    wait_bursts(1);
    check(!locked && coarse == before_coarse - 1, "count above the dead band loses lock at once");
    check(dut.loop.state_q.gain == 5, "coarse move restarts the fine loop at 4 codes");
    wait_bursts(1);
    check(coarse == before_coarse - 2 && dut.loop.state_q.gain == 6,
          "a second coarse move in a row restarts the fine loop at 8 codes");
    // The coarse loop stops at a count of FCW + 1, up to 37 MHz fast, and the
    // fine loop pulls in the rest from 8 codes a burst.
    wait_lock(60, taken);
    check(locked && near_target(ring_mhz(coarse, fine), 24, 0.25),
          $sformatf("relocked %0d bursts after a jump of 50 MHz", taken));
    f0_mhz = f0_mhz - 100.0;
    wait_bursts(1);
    check(!locked, "count below the dead band loses lock");
    wait_lock(60, taken);
    check(locked, $sformatf("relocked %0d bursts after a jump down", taken));

    // ends of the ranges are accepted
    restart();
    write(GAIN, 8'h99);
    write(N, 8'd2);
    write(FCW, 8'd15);
    read(GAIN, data);
    check(data == 8'h99, "GAIN 0x99 accepted");
    read(N, data);
    check(data == 2, "N = 2 accepted");
    read(FCW, data);
    check(data == 15, "FCW = 15 accepted");
    write(GAIN, 8'h00);
    write(N, 8'd16);
    write(FCW, 8'd24);
    read(GAIN, data);
    check(data == 8'h00, "GAIN 0x00 accepted");
    read(N, data);
    check(data == 16, "N = 16 accepted");
    check(!dut.registers.error, "no error after the ends of the ranges");
    write(GAIN, 8'h59);
    write(N, 8'd4);

    // refused writes keep the old value and set the error bit
    write(CTRL, 8'h01);
    wait_lock(80, taken);
    check(locked, "locked before the register cases");
    begin
      logic [7:0] values[4];
      values = '{8'd14, 8'd25, 8'd0, 8'd255};
      for (int i = 0; i < 4; i++) begin
        write(FCW, values[i]);
        read(FCW, data);
        check(data == 24 && dut.registers.error, $sformatf("FCW %0d refused", values[i]));
        write(STATUS, 8'h08);
        check(!dut.registers.error, "error cleared by writing 1 to bit 3");
      end
    end
    begin
      logic [7:0] values[4];
      values = '{8'd1, 8'd17, 8'd0, 8'd255};
      for (int i = 0; i < 4; i++) begin
        write(N, values[i]);
        read(N, data);
        check(data == 4 && dut.registers.error, $sformatf("N %0d refused", values[i]));
        write(STATUS, 8'h08);
      end
    end
    begin
      logic [7:0] values[4];
      values = '{8'h5a, 8'ha5, 8'hff, 8'h0f};
      for (int i = 0; i < 4; i++) begin
        write(GAIN, values[i]);
        read(GAIN, data);
        check(data == 8'h59 && dut.registers.error, $sformatf("GAIN %h refused", values[i]));
        write(STATUS, 8'h08);
      end
    end
    begin
      logic [3:0] addresses[6];
      addresses = '{4'h9, 4'hA, 4'hB, 4'hC, 4'hE, 4'hF};
      for (int i = 0; i < 6; i++) begin
        logic [7:0] live;
        write(addresses[i], 8'h55);
        case (addresses[i])
          4'h9:    live = 8'(coarse);
          4'hA:    live = fine[7:0];
          4'hB:    live = 8'(fine[8]);
          4'hC:    live = 8'(dut.count_seen);
          default: live = 8'd0;
        endcase
        read(addresses[i], data);
        check(data == live && dut.registers.error,
              $sformatf("write to %h refused", addresses[i]));
        write(STATUS, 8'h07);
        check(dut.registers.error, "STATUS write without bit 3 keeps the error");
        write(STATUS, 8'h08);
      end
    end
    read(STATUS, data);
    check(data == 8'h01 && locked, "refused writes leave the loop locked");

    // same-value writes change nothing
    wait_bursts(1);
    wait_arm();
    before_coarse = coarse;
    write(FCW, 8'd24);
    write(N, 8'd4);
    write(CTRL, 8'h01);
    wait_bursts(3);
    check(locked && coarse == before_coarse && dut.loop.state_q.gain == 0 && !dut.searching,
          "same-value writes leave the loop alone");

    // one-count FCW change, during a burst
    wait_arm();
    before_coarse = coarse;
    before_fine = fine;
    write(FCW, 8'd23);
    check(last == 23 && coarse == before_coarse, "FCW waits for the capture");
    wait_bursts(1);
    check(coarse == before_coarse - 4 && fine == before_fine && last == 22 && !locked &&
          dut.loop.state_q.gain == 5,
          "FCW 24 to 23 moves coarse down by CPC and restarts at 4 codes");
    wait_lock(60, taken);
    check(locked && near_target(ring_mhz(coarse, fine), 23, 0.25), "relocked at FCW 23");
    write(CPC, 8'd5);
    wait_arm();
    before_coarse = coarse;
    write(FCW, 8'd24);
    wait_bursts(1);
    check(coarse == before_coarse + 5 && last == 23 && dut.loop.state_q.gain == 5,
          "FCW 23 to 24 moves coarse up by CPC = 5");
    write(CPC, 8'd4);
    wait_lock(60, taken);
    check(locked, "relocked at FCW 24");

    // two writes between captures: 24, 23 and back to 24 is no change
    wait_bursts(1);
    before_coarse = coarse;
    write(FCW, 8'd23);
    write(FCW, 8'd24);
    wait_bursts(2);
    check(locked && coarse == before_coarse, "FCW written away and back changes nothing");

    // larger change reruns the search
    wait_arm();
    write(FCW, 8'd20);
    wait_bursts(1);
    check(dut.searching && coarse == 64 && fine == 256 && !locked && last == 19,
          "FCW 24 to 20 reruns the band search");
    wait_arm();
    write(FCW, 8'd21);
    wait_bursts(1);
    check(dut.searching && coarse == 64 && last == 20,
          "a one-count change during the search restarts it");
    wait_bursts(7);
    wait_lock(60, taken);
    check(locked && near_target(ring_mhz(coarse, fine), 21, 0.25), "locked at FCW 21");

    // N change in lock
    wait_arm();
    write(N, 8'd16);
    wait_bursts(2);
    rises = arm_rises.size();
    check(arm_rises[rises - 1] - arm_rises[rises - 2] == 16 * 40 && locked &&
          dut.loop.state_q.gain == 0, "N = 16 in lock leaves the loop alone");
    write(N, 8'd4);

    // manual codes take effect at the end of a burst
    write(FCW, 8'd24);
    write(MCOARSE, 8'd40);
    write(MFINE_LO, 8'd44);
    write(MFINE_HI, 8'd1);
    wait_arm();
    before_coarse = coarse;
    before_fine = fine;
    write(CTRL, 8'h03);
    check(coarse == before_coarse && fine == before_fine, "manual mode waits for the capture");
    wait_bursts(1);
    check(coarse == 40 && fine == 300 && !locked && !dut.searching, "manual codes at the capture");
    wait_arm();
    write(MCOARSE, 8'd41);
    check(coarse == 40, "manual code change waits for the capture");
    wait_bursts(1);
    check(coarse == 41 && fine == 300, "new manual code at the capture");
    wait_bursts(3);
    check(coarse == 41 && fine == 300, "loop holds in manual mode");
    read(CODE_COARSE, data);
    check(data == 41, "CODE_COARSE reads the driven code");
    read(CODE_FINE_LO, data);
    check(data == 8'd44, "CODE_FINE_LO reads the driven code");
    read(CODE_FINE_HI, data);
    check(data == 8'd1, "CODE_FINE_HI reads the driven code");
    read(COUNT, data);
    check(data == ring_count(ring_mhz(41, 300)), "COUNT reads the last captured count");

    // warm start from the manual codes, 1.9 MHz slow, so the first capture
    // steps fine up by the restart gain
    write(MCOARSE, 8'd65);
    write(MFINE_LO, 8'd34);
    write(MFINE_HI, 8'd1);
    wait_bursts(1);
    check(coarse == 65 && fine == 290, "manual codes near the lock point");
    wait_arm();
    write(CTRL, 8'h01);
    wait_bursts(1);
    check(coarse == 65 && fine == 294 && !dut.searching && dut.loop.state_q.gain == 5,
          "warm start steps fine by 4 codes from the manual codes, no search");
    wait_lock(40, taken);
    check(locked && taken < 20, $sformatf("warm start locked in %0d bursts", taken));

    // Gain and lock on runs of fine steps. In lock a run doubles the gain from
    // its third step (from its fourth at 2 codes and more, and at FCW 15 to
    // 18) up to the restart gain, and a step that continues a run which has
    // already moved 8 codes (4 at FCW 15 and 16) drops locked. From the dither after a down step,
    // the steps are 1/8, 1/8, 1/4, 1/2, 1, 2 and 4 codes: 8 codes after seven.
    restart();
    write(CTRL, 8'h01);
    wait_lock(60, taken);
    want_gain = '{0, 0, 1, 2, 3, 4, 5, 5, 0, 0, 0, 0};
    want_locked = '{1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0};
    check_run(2.0, 8, "FCW 24, 13.6 codes slow: the eighth step drops locked, the gain held at the restart gain");
    // past the lock point the loop reverses, and unlocked the gain only halves
    begin
      int first;
      first = burst_locked.size();
      wait_lock(60, taken);
      check(locked, $sformatf("relocked %0d bursts after the run", taken));
      check_halving(first, "unlocked after the run: the gain halves on each reversal and never doubles");
    end

    // a run of 3.4 codes stays locked
    begin
      int first;
      bit kept;
      shift_held(0.5, 24, first, kept);
      check(kept && burst_gain_after[first + 5] == 4,
            "FCW 24, 3.4 codes slow: the gain doubles to 2 codes and locked stays high");
    end

    // with a restart gain of one code the run doubles to one code and stops
    // there, and locked falls on the twelfth step (1 + 1 + 2 + 4 + 8 x 7 eighths)
    write(GAIN, 8'h39);
    want_gain = '{0, 0, 1, 2, 3, 3, 3, 3, 3, 3, 3, 3};
    want_locked = '{1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0};
    check_run(2.5, 12, "FCW 24, restart gain 1 code: capped at one code, locked falls after 8 codes");
    write(GAIN, 8'h59);

    // At FCW 15 the run must hold three steps before the gain doubles, and
    // locked falls after 4 codes: 1/8, 1/8, 1/8, 1/4, 1/2, 1 and 2 codes make
    // 4.125, so the eighth step drops it.
    restart();
    write(FCW, 8'd15);
    write(CTRL, 8'h01);
    wait_lock(60, taken);
    want_gain = '{0, 0, 0, 1, 2, 3, 4, 5, 0, 0, 0, 0};
    want_locked = '{1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0};
    check_run(2.0, 8, "FCW 15, 13.6 codes slow: the eighth step drops locked");
    wait_lock(60, taken);
    check(locked, $sformatf("relocked at FCW 15 %0d bursts after the run", taken));
    begin
      int first;
      bit kept;
      shift_held(0.25, 24, first, kept);
      check(kept, "FCW 15, 1.7 codes slow: locked stays high");
    end

    // unlocked, a run does not double: a warm start at the restart gain of
    // 1/8 code, 16 codes slow, with the restart field raised to 4 codes after
    // the first capture
    restart();
    write(GAIN, 8'h09);
    warm_start(7'd66, 9'd255);
    wait_bursts(1);
    write(GAIN, 8'h59);
    begin
      int  first;
      bit  ok;
      first = burst_locked.size();
      wait_bursts(12);
      ok = 1'b1;
      for (int k = first; k < burst_locked.size(); k++)
        ok = ok && burst_gain_after[k] == 0 && !burst_locked[k] && !burst_down[k];
      // 13 steps of 1/8 code from 255
      check(ok && fine == 256,
            $sformatf("unlocked run of 12 steps up stays at 1/8 code, fine at %0d", fine));
    end

    // A handover while locked drops locked. The lock point is between fine 508
    // and 509 at coarse 40; a warm start at 1/8 code locks there, and with the
    // restart gain at 4 codes again the ring is made 3.4 codes slow, out of
    // reach: the run reaches the top end on its sixth step, 2 codes after it
    // has moved 2 codes, still locked.
    restart();
    f0_mhz = 600.0 - 4.7 * 40 - 4.7 / 32.0 * 508.5;
    write(GAIN, 8'h09);
    warm_start(7'd40, 9'd508);
    wait_lock(40, taken);
    check(locked && coarse == 40, $sformatf("locked at the top of the fine range in %0d bursts", taken));
    write(GAIN, 8'h59);
    settle_dither();
    f0_mhz = f0_mhz - 0.5;
    taken = 0;
    while (coarse == 40 && taken < 12) begin
      wait_bursts(1);
      taken++;
    end
    check(taken == 6 && coarse == 41 && fine == 490 && !locked &&
          burst_locked[burst_locked.size() - 2] && dut.loop.state_q.gain == 5,
          $sformatf("handover after %0d steps in lock to %0d/%0d drops locked", taken, coarse, fine));
    wait_lock(60, taken);
    check(locked, $sformatf("relocked %0d bursts after the handover", taken));

    // fine code driven to the top end with RATIO = 32, on a ring that stays slow
    restart();
    f0_mhz = 600.0 - 4.7 * 40 - 4.7 / 32.0 * 511 - 1.0;
    write(RATIO, 8'd32);
    warm_start(7'd40, 9'd500);
    wait_bursts(3);
    check(burst_fine[1] == 504 && coarse == 41 && fine == 476 && dut.loop.state_q.gain == 5,
          $sformatf("top end: coarse %0d fine %0d, second burst at %0d", coarse, fine,
                    burst_fine[1]));

    // and to the bottom end with RATIO = 20
    restart();
    f0_mhz = 600.0 - 4.7 * 40 + 1.0;
    write(RATIO, 8'd20);
    warm_start(7'd40, 9'd10);
    wait_bursts(3);
    check(burst_fine[1] == 6 && burst_fine[2] == 2 && coarse == 39 && fine == 22 &&
          dut.loop.state_q.gain == 5,
          $sformatf("bottom end: coarse %0d fine %0d, second burst at %0d", coarse, fine,
                    burst_fine[1]));

    // calibration that can't succeed: the ring too slow at 127
    restart();
    f0_mhz = 100.0;
    coarse_mhz = 3.0;
    write(CTRL, 8'h01);
    wait_bursts(7);
    read(STATUS, data);
    check(data == 8'h04 && coarse == 127 && fine == 256, "search ends at 127 still slow: failed");
    moved = 1'b0;
    repeat (10) begin
      wait_bursts(1);
      if (locked || coarse != 127 || fine != 256 || !dut.failed)
        moved = 1'b1;
    end
    check(!moved, "failed calibration holds its codes and never locks");
    coarse_mhz = 4.7;
    write(FCW, 8'd24);
    wait_bursts(1);
    check(dut.searching && !dut.failed && coarse == 64, "next accepted write reruns the search");
    wait_bursts(7);
    wait_lock(60, taken);
    check(locked, "locked after the recovery");

    // the ring too fast at code 0, found on the burst after the search
    restart();
    f0_mhz = 700.0;
    write(CTRL, 8'h01);
    wait_bursts(7);
    check(coarse == 0 && !dut.failed && !dut.searching, "search ends at 0 and code 0 runs next");
    wait_bursts(1);
    read(STATUS, data);
    check(data == 8'h04 && coarse == 0 && fine == 256 && !locked, "code 0 still fast: failed");
    wait_bursts(3);
    check(dut.failed && !locked, "failed stays without a write");
    f0_mhz = 250.0;
    write(CTRL, 8'h00);
    @(negedge clk);
    #2;
    check(!preset && !arm, "enable 0 stops the bursts on the next edge");
    repeat (3) @(negedge clk);
    #2;
    check(!preset && !arm && dut.failed, "no bursts while disabled");
    write(CTRL, 8'h01);
    @(negedge clk);
    #2;
    check(!dut.failed && dut.searching && coarse == 64, "enable reruns the search");
    wait_bursts(7);
    wait_lock(60, taken);
    check(locked, "locked after enable");

    // code 1 fast but code 0 slow is a good calibration
    restart();
    f0_mhz = 600.0 - 37.6 - 2.0;
    write(CTRL, 8'h01);
    wait_bursts(8);
    check(coarse <= 1 && !dut.failed, "target between codes 0 and 1 is no failure");
    wait_lock(60, taken);
    check(locked, "locked at the bottom of the band");

    // disable holds the codes
    before_coarse = coarse;
    before_fine = fine;
    write(CTRL, 8'h00);
    repeat (6) @(negedge clk);
    #2;
    check(!locked && coarse == before_coarse && fine == before_fine && !preset && !arm,
          "disable holds the codes and clears locked");

    check(stray_code_changes == 0,
          $sformatf("codes changed %0d times off the capture and start edges", stray_code_changes));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "kapwake_logic test failed");
    $finish;
  end

endmodule
