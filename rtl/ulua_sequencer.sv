`timescale 1ns / 1ps

module ulua_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    output logic       dac_load,
    output logic       out_valid,
    output logic       acc_rst,
    output logic       acc_xfer,
    output logic       ota_rst,
    output logic       cm1,
    output logic       cm2,
    output logic       in_smp,
    output logic       in_top,
    output logic       adb1_smp_a,
    output logic       adb1_top_a,
    output logic       adb1_smp_b,
    output logic       adb1_top_b,
    output logic       adb1_flip_a,
    output logic       adb1_flip_b,
    output logic       adb2_smp_a,
    output logic       adb2_top_a,
    output logic       adb2_smp_b,
    output logic       adb2_top_b,
    output logic       adb2_flip_a,
    output logic       adb2_flip_b,
    output logic       adb1_sum_a,
    output logic       adb1_sum_b,
    output logic       adb2_sum_a,
    output logic       adb2_sum_b,
    output logic [3:0] smp_s,
    output logic [3:0] top_s,
    output logic [3:0] dump_s
);

  localparam logic [36:0] RESET_PHASES = {
    7'b0010110,  // dac_load to cm2
    6'b000000,   // input and adb1 sampling
    2'b11,       // adb1 flips
    4'b0000,     // adb2 sampling
    2'b11,       // adb2 flips
    4'b1111,     // summing-side flips
    12'h00f      // smp_s, top_s, dump_s
  };

  logic [1:0] release_sync;
  logic       running;
  logic [3:0] tick;
  logic [1:0] slot;
  logic       parity;
  logic [36:0] phases;
  logic [36:0] phases_next;

  // release synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign running = release_sync[1];

  // position of the cycle that the output registers load next
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)        {parity, slot, tick} <= '0;
    else if (!running) {parity, slot, tick} <= '0;
    else               {parity, slot, tick} <= {parity, slot, tick} + 7'd1;

  // phase decode
  logic [3:0] slot_hot;
  logic       smp_ticks, top_ticks, dump_ticks;
  logic       in_smp_next, in_top_next, adb2_smp_next, adb2_top_next;
  logic       adb1_flip_a_next, adb1_flip_b_next, adb2_flip_a_next, adb2_flip_b_next;

  assign slot_hot   = 4'b0001 << slot;
  assign smp_ticks  = tick >= 4'd1 && tick <= 4'd14;
  assign top_ticks  = tick >= 4'd1 && tick <= 4'd13;
  assign dump_ticks = tick >= 4'd4;

  assign in_smp_next   = slot == 2'd0 && tick >= 4'd3 && tick <= 4'd12;
  assign in_top_next   = slot == 2'd0 && tick >= 4'd3 && tick <= 4'd11;
  assign adb2_smp_next = slot == 2'd2 && smp_ticks;
  assign adb2_top_next = slot == 2'd2 && top_ticks;

  // the capacitor sampled in an even period (a) is in the ADB1 loop from S3 of
  // that period until S2 of the next, and tick 0 of S3 leaves both out
  assign adb1_flip_a_next = parity ? slot != 2'd3 : slot == 2'd3 && tick != 4'd0;
  assign adb1_flip_b_next = parity ? slot == 2'd3 && tick != 4'd0 : slot != 2'd3;

  // ADB2 hands over in S1, leaving tick 0 of S1 with neither capacitor in the loop
  assign adb2_flip_a_next = parity ? slot >= 2'd2 || (slot == 2'd1 && tick != 4'd0) : slot == 2'd0;
  assign adb2_flip_b_next = parity ? slot == 2'd0 : slot >= 2'd2 || (slot == 2'd1 && tick != 4'd0);

  // the summing side of a flip lets go one tick before the output side, so the charge
  // that the output-side switch releases cannot reach the summing node
  logic adb1_last_tick, adb2_last_tick;
  assign adb1_last_tick = slot == 2'd2 && tick == 4'd15;
  assign adb2_last_tick = slot == 2'd0 && tick == 4'd15;

  // in port order
  assign phases_next = {
    slot == 2'd0 && tick == 4'd0,
    tick >= 4'd4 && tick <= 4'd14,
    tick == 4'd1 || tick == 4'd2,
    tick >= 4'd4,
    1'b0,
    tick >= 4'd1 && tick <= 4'd7,
    tick >= 4'd9,
    in_smp_next,
    in_top_next,
    in_smp_next & ~parity,
    in_top_next & ~parity,
    in_smp_next & parity,
    in_top_next & parity,
    adb1_flip_a_next,
    adb1_flip_b_next,
    adb2_smp_next & ~parity,
    adb2_top_next & ~parity,
    adb2_smp_next & parity,
    adb2_top_next & parity,
    adb2_flip_a_next,
    adb2_flip_b_next,
    adb1_flip_a_next & ~adb1_last_tick,
    adb1_flip_b_next & ~adb1_last_tick,
    adb2_flip_a_next & ~adb2_last_tick,
    adb2_flip_b_next & ~adb2_last_tick,
    slot_hot & {4{smp_ticks}},
    slot_hot & {4{top_ticks}},
    slot_hot & {4{dump_ticks}}
  };

  // output registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)        phases <= RESET_PHASES;
    else if (!running) phases <= RESET_PHASES;
    else               phases <= phases_next;

  assign {dac_load, out_valid, acc_rst, acc_xfer, ota_rst, cm1, cm2,
          in_smp, in_top, adb1_smp_a, adb1_top_a, adb1_smp_b, adb1_top_b,
          adb1_flip_a, adb1_flip_b,
          adb2_smp_a, adb2_top_a, adb2_smp_b, adb2_top_b,
          adb2_flip_a, adb2_flip_b,
          adb1_sum_a, adb1_sum_b, adb2_sum_a, adb2_sum_b,
          smp_s, top_s, dump_s} = phases;

endmodule
