`timescale 1ns/1ps
// mostrim_cal: power-up offset calibration of the Mostrim sense amplifier (100 MHz clock).
//
// From reset release until cal_done the block owns the column: we = 0, sel_b = 2'b10 (pair 0),
// pch_b = 0 (bitlines and S/SB held at the precharge level), and it fires sae itself.
// After cal_done ext_sae, ext_pch_b, ext_sel_b and ext_we pass straight through and the trim
// code is held until the next reset.
//
// One decision a cycle. The code changes at a rising edge and settles during the first half;
// sae is high in the second half (sae = sae_en & ~clk); at the next rising edge sae falls and
// the decision, held by the column's output latch, is taken: d = sa_q & ~sa_qb, so d = 1 means
// S fell (Q high, QB low). Both low (unresolved, or an exact tie) and both high read d = 0.
//
// Sign-magnitude search, majority of three decisions a step:
//   step 0     code +0, half leg off: sign = majority(d)  (d = 1, S falls -> correct with TR)
//   steps 1..5 bits 4..0: set the trial bit, half leg on opposite the correction, and keep
//              the bit iff majority(d) == sign (the lean has not reversed)
// 3 + 15 = 18 decisions; cal_done rises with the 18th, 21 rising edges after rst_n rises.
// The decode {search, sign, mag} -> {tl, tr, hl, hr} is the ROM rtl/mostrim_decode.mem
// (written by rtl/gen_decode.tcl), shared with benches/lib/sar.tcl and the model.

module mostrim_cal #(
  parameter DECODE_MEM = "rtl/mostrim_decode.mem"  // path from the repository root
) (
  input  logic       clk,
  input  logic       rst_n,      // asynchronous assert, synchronous release
  input  logic       sa_q,       // output latch of the column: follows Q/QB while sae is high
  input  logic       sa_qb,
  input  logic       ext_sae,
  input  logic       ext_pch_b,
  input  logic [1:0] ext_sel_b,
  input  logic [1:0] ext_we,
  output logic       sae,
  output logic       pch_b,
  output logic [1:0] sel_b,
  output logic [1:0] we,
  output logic [4:0] tl,
  output logic [4:0] tr,
  output logic       hl,
  output logic       hr,
  output logic       sign,
  output logic [4:0] mag,
  output logic       cal_done
);

  // Reset: asserts at once, releases two rising edges later.
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  wire rst_i_n = rst_sync[1];

  // The decision taken at this rising edge. Defined (0 or 1) for any 0/1 inputs.
  wire d = sa_q & ~sa_qb;

  logic       sae_en;   // a decision is fired in the second half of this cycle
  logic       search;   // magnitude search: half leg on
  logic [2:0] step;     // 0 sign, 1..5 bits 4..0
  logic [1:0] vote;     // decision 0..2 of the step
  logic       v0, v1;   // the step's first two decisions
  // The third decision enters the majority straight from the edge that takes it, so the
  // next step's code is applied at that same edge: no idle cycle between steps.
  wire        maj = (v0 & v1) | (v0 & d) | (v1 & d);
  wire  [2:0] bit_i = 3'd5 - step;  // bit under trial in steps 1..5

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      sae_en   <= 1'b0;
      search   <= 1'b0;
      step     <= 3'd0;
      vote     <= 2'd0;
      v0       <= 1'b0;
      v1       <= 1'b0;
      sign     <= 1'b0;
      mag      <= 5'd0;
      cal_done <= 1'b0;
    end else if (!cal_done) begin
      if (!sae_en) begin
        sae_en <= 1'b1;                       // first decision, at code +0
      end else if (vote == 2'd0) begin
        v0   <= d;
        vote <= 2'd1;
      end else if (vote == 2'd1) begin
        v1   <= d;
        vote <= 2'd2;
      end else begin
        vote <= 2'd0;
        if (step == 3'd0) begin
          sign   <= maj;
          search <= 1'b1;
          mag    <= 5'b10000;                 // trial of bit 4
        end else begin
          if (maj != sign) mag[bit_i] <= 1'b0;  // lean reversed: drop the trial bit
          if (bit_i != 3'd0) mag[bit_i - 3'd1] <= 1'b1;
        end
        if (step == 3'd5) begin
          search   <= 1'b0;                   // half leg off, code held from here on
          sae_en   <= 1'b0;
          cal_done <= 1'b1;
        end else begin
          step <= step + 3'd1;
        end
      end
    end

  // Trim decode ROM, 128 x 12.
  logic [11:0] rom [0:127];
  initial $readmemb(DECODE_MEM, rom);
  assign {tl, tr, hl, hr} = rom[{search, sign, mag}];

  // Clock gate: sae_en changes only at rising edges, while ~clk is low, so sae has no glitch.
  wire sae_cal = sae_en & ~clk;

  assign sae   = cal_done ? ext_sae   : sae_cal;
  assign pch_b = cal_done ? ext_pch_b : 1'b0;
  assign sel_b = cal_done ? ext_sel_b : 2'b10;
  assign we    = cal_done ? ext_we    : 2'b00;

endmodule
