`timescale 1ns / 1ps

module ulua_sequencer_tb;

  localparam realtime HALF_PERIOD = 15.625;
  localparam int PHASE_COUNT = 37;
  localparam int FIRST_RUN_CYCLES = 7 * 64 + 37;
  localparam int SECOND_RUN_CYCLES = 8 * 64;
  localparam int MIN_RUN_CYCLES = 6 * 64;
  localparam int RESET_CYCLES = 5;
  localparam int MAX_REPORTS = 20;
  localparam int STDERR = 32'h8000_0002;

  // rst_n rises between edges, two edges pass through the synchroniser and
  // the third loads tick 0 of S0 of period 0
  localparam int RELEASE_LATENCY = 3;

  logic clk = 1'b0;
  logic rst_n = 1'b1;

  logic dac_load, out_valid, acc_rst, acc_xfer, ota_rst, cm1, cm2;
  logic in_smp, in_top;
  logic adb1_smp_a, adb1_top_a, adb1_smp_b, adb1_top_b, adb1_flip_a, adb1_flip_b;
  logic adb2_smp_a, adb2_top_a, adb2_smp_b, adb2_top_b, adb2_flip_a, adb2_flip_b;
  logic adb1_sum_a, adb1_sum_b, adb2_sum_a, adb2_sum_b;
  logic [3:0] smp_s, top_s, dump_s;

  ulua_sequencer dut (
    .clk(clk), .rst_n(rst_n),
    .dac_load(dac_load), .out_valid(out_valid), .acc_rst(acc_rst), .acc_xfer(acc_xfer),
    .ota_rst(ota_rst), .cm1(cm1), .cm2(cm2), .in_smp(in_smp), .in_top(in_top),
    .adb1_smp_a(adb1_smp_a), .adb1_top_a(adb1_top_a),
    .adb1_smp_b(adb1_smp_b), .adb1_top_b(adb1_top_b),
    .adb1_flip_a(adb1_flip_a), .adb1_flip_b(adb1_flip_b),
    .adb2_smp_a(adb2_smp_a), .adb2_top_a(adb2_top_a),
    .adb2_smp_b(adb2_smp_b), .adb2_top_b(adb2_top_b),
    .adb2_flip_a(adb2_flip_a), .adb2_flip_b(adb2_flip_b),
    .adb1_sum_a(adb1_sum_a), .adb1_sum_b(adb1_sum_b),
    .adb2_sum_a(adb2_sum_a), .adb2_sum_b(adb2_sum_b),
    .smp_s(smp_s), .top_s(top_s), .dump_s(dump_s)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // observed outputs, one bit per switch
  string names [PHASE_COUNT];
  logic [PHASE_COUNT-1:0] observed;

  always_comb begin
    observed[0]  = dac_load;
    observed[1]  = out_valid;
    observed[2]  = acc_rst;
    observed[3]  = acc_xfer;
    observed[4]  = ota_rst;
    observed[5]  = cm1;
    observed[6]  = cm2;
    observed[7]  = in_smp;
    observed[8]  = in_top;
    observed[9]  = adb1_smp_a;
    observed[10] = adb1_top_a;
    observed[11] = adb1_smp_b;
    observed[12] = adb1_top_b;
    observed[13] = adb1_flip_a;
    observed[14] = adb1_flip_b;
    observed[15] = adb2_smp_a;
    observed[16] = adb2_top_a;
    observed[17] = adb2_smp_b;
    observed[18] = adb2_top_b;
    observed[19] = adb2_flip_a;
    observed[20] = adb2_flip_b;
    for (int s = 0; s < 4; s++) begin
      observed[21 + s] = smp_s[s];
      observed[25 + s] = top_s[s];
      observed[29 + s] = dump_s[s];
    end
    observed[33] = adb1_sum_a;
    observed[34] = adb1_sum_b;
    observed[35] = adb2_sum_a;
    observed[36] = adb2_sum_b;
  end

  initial begin
    names[0] = "dac_load";     names[1] = "out_valid";    names[2] = "acc_rst";
    names[3] = "acc_xfer";     names[4] = "ota_rst";      names[5] = "cm1";
    names[6] = "cm2";          names[7] = "in_smp";       names[8] = "in_top";
    names[9] = "adb1_smp_a";   names[10] = "adb1_top_a";  names[11] = "adb1_smp_b";
    names[12] = "adb1_top_b";  names[13] = "adb1_flip_a"; names[14] = "adb1_flip_b";
    names[15] = "adb2_smp_a";  names[16] = "adb2_top_a";  names[17] = "adb2_smp_b";
    names[18] = "adb2_top_b";  names[19] = "adb2_flip_a"; names[20] = "adb2_flip_b";
    for (int s = 0; s < 4; s++) begin
      names[21 + s] = $sformatf("smp_s[%0d]", s);
      names[25 + s] = $sformatf("top_s[%0d]", s);
      names[29 + s] = $sformatf("dump_s[%0d]", s);
    end
    names[33] = "adb1_sum_a";  names[34] = "adb1_sum_b";
    names[35] = "adb2_sum_a";  names[36] = "adb2_sum_b";
  end

  // reference model of the phase table

  function automatic int floor_mod(int value, int modulus);
    return ((value % modulus) + modulus) % modulus;
  endfunction

  function automatic bit in_range(int value, int low, int high);
    return value >= low && value <= high;
  endfunction

  // high from tick 1 of first_slot of a period of the given parity through
  // tick last_tick of last_slot of the period after it
  function automatic bit flip_window(int cycle, int parity, int first_slot, int last_slot,
                                     int last_tick = 15);
    int period = cycle / 64;
    for (int start_period = period - 2; start_period <= period; start_period++)
      if (floor_mod(start_period, 2) == parity &&
          in_range(cycle, 64 * start_period + 16 * first_slot + 1,
                        64 * (start_period + 1) + 16 * last_slot + last_tick))
        return 1'b1;
    return 1'b0;
  endfunction

  function automatic logic [PHASE_COUNT-1:0] reference(int cycle);
    logic [PHASE_COUNT-1:0] expected;
    int period = cycle / 64;
    int slot   = (cycle % 64) / 16;
    int tick   = cycle % 16;
    bit even   = period % 2 == 0;

    expected[0]  = slot == 0 && tick == 0;
    expected[1]  = in_range(tick, 4, 14);
    expected[2]  = in_range(tick, 1, 2);
    expected[3]  = in_range(tick, 4, 15);
    expected[4]  = 1'b0;
    expected[5]  = in_range(tick, 1, 7);
    expected[6]  = in_range(tick, 9, 15);
    expected[7]  = slot == 0 && in_range(tick, 3, 12);
    expected[8]  = slot == 0 && in_range(tick, 3, 11);
    expected[9]  = slot == 0 && in_range(tick, 3, 12) && even;
    expected[10] = slot == 0 && in_range(tick, 3, 11) && even;
    expected[11] = slot == 0 && in_range(tick, 3, 12) && !even;
    expected[12] = slot == 0 && in_range(tick, 3, 11) && !even;
    expected[13] = flip_window(cycle, 0, 3, 2);
    expected[14] = flip_window(cycle, 1, 3, 2);
    expected[15] = slot == 2 && in_range(tick, 1, 14) && even;
    expected[16] = slot == 2 && in_range(tick, 1, 13) && even;
    expected[17] = slot == 2 && in_range(tick, 1, 14) && !even;
    expected[18] = slot == 2 && in_range(tick, 1, 13) && !even;
    expected[19] = flip_window(cycle, 1, 1, 0);
    expected[20] = flip_window(cycle, 0, 1, 0);
    for (int s = 0; s < 4; s++) begin
      expected[21 + s] = slot == s && in_range(tick, 1, 14);
      expected[25 + s] = slot == s && in_range(tick, 1, 13);
      expected[29 + s] = slot == s && in_range(tick, 4, 15);
    end
    expected[33] = flip_window(cycle, 0, 3, 2, 14);
    expected[34] = flip_window(cycle, 1, 3, 2, 14);
    expected[35] = flip_window(cycle, 1, 1, 0, 14);
    expected[36] = flip_window(cycle, 0, 1, 0, 14);
    return expected;
  endfunction

  function automatic logic [PHASE_COUNT-1:0] reset_state();
    logic [PHASE_COUNT-1:0] expected = '0;
    expected[2] = 1'b1;
    expected[4] = 1'b1;
    expected[5] = 1'b1;
    expected[13] = 1'b1;
    expected[14] = 1'b1;
    expected[19] = 1'b1;
    expected[20] = 1'b1;
    for (int s = 0; s < 4; s++)
      expected[29 + s] = 1'b1;
    for (int i = 33; i < 37; i++)
      expected[i] = 1'b1;
    return expected;
  endfunction

  // comparison

  int failures = 0;
  int reports = 0;
  bit ever_unknown [PHASE_COUNT];
  bit reset_seen = 1'b0;
  int edges = 0;
  int release_edge = 0;
  int run_cycles = 0;

  task automatic compare(string where, bit in_reset, int cycle);
    logic [PHASE_COUNT-1:0] expected;
    expected = in_reset ? reset_state() : reference(cycle);
    for (int i = 0; i < PHASE_COUNT; i++) begin
      if ($isunknown(observed[i]))
        ever_unknown[i] = 1'b1;
      if (observed[i] !== expected[i]) begin
        failures++;
        if (reports < MAX_REPORTS) begin
          $fdisplay(STDERR, "mismatch %s cycle %0d at %0t: %s is %b, expected %b",
                    where, cycle, $realtime, names[i], observed[i], expected[i]);
          reports++;
        end
      end
    end
  endtask

  always @(posedge clk) edges++;

  // mid-cycle sample once rst_n has been low
  always @(negedge clk)
    if (reset_seen) begin
      if (!rst_n)
        compare("reset", 1'b1, 0);
      else if (edges < release_edge)
        compare("synchroniser", 1'b1, edges - release_edge);
      else begin
        compare("running", 1'b0, edges - release_edge);
        run_cycles++;
      end
    end

  task automatic assert_reset();
    @(negedge clk);
    #(HALF_PERIOD / 2) rst_n = 1'b0;
    reset_seen = 1'b1;
    #1 compare("assertion", 1'b1, 0);
  endtask

  task automatic release_reset(int cycles_wanted);
    @(negedge clk);
    #(HALF_PERIOD / 2) rst_n = 1'b1;
    release_edge = edges + RELEASE_LATENCY;
    run_cycles = 0;
    repeat (RELEASE_LATENCY - 1 + cycles_wanted) @(posedge clk);
    @(negedge clk);
    #1;
    if (run_cycles < cycles_wanted || cycles_wanted < MIN_RUN_CYCLES) begin
      failures++;
      $fdisplay(STDERR, "run checked %0d cycles of %0d", run_cycles, cycles_wanted);
    end
  endtask

  int unknown_outputs;

  initial begin
    // registers start unknown with rst_n high
    repeat (3) @(posedge clk);

    assert_reset();
    repeat (RESET_CYCLES) @(posedge clk);
    release_reset(FIRST_RUN_CYCLES);

    // mid-run reset in S2 of an odd period
    assert_reset();
    repeat (RESET_CYCLES) @(posedge clk);
    release_reset(SECOND_RUN_CYCLES);

    unknown_outputs = 0;
    for (int i = 0; i < PHASE_COUNT; i++)
      if (ever_unknown[i]) begin
        unknown_outputs++;
        $fdisplay(STDERR, "unknown after reset: %s", names[i]);
      end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
