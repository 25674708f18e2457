`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_cal.sv  mostrim_cal calibrating the real-number model
// ---------------------------------------------------------------------------

module tb_cal #(
  parameter DECODE_MEM = "rtl/mostrim_decode.mem"
);
  logic clk = 1'b0, rst_n = 1'b1;
  wire  sae, pch_b, hl, hr, sign, cal_done, sa_q, sa_qb;
  wire  [1:0] sel_b, we;
  wire  [4:0] tl, tr, mag;

  mostrim_cal #(.DECODE_MEM(DECODE_MEM)) cal (.clk(clk), .rst_n(rst_n), .sa_q(sa_q), .sa_qb(sa_qb),
                   .ext_sae(1'b0), .ext_pch_b(1'b1), .ext_sel_b(2'b11), .ext_we(2'b00),
                   .sae(sae), .pch_b(pch_b), .sel_b(sel_b), .we(we), .tl(tl), .tr(tr),
                   .hl(hl), .hr(hr), .sign(sign), .mag(mag), .cal_done(cal_done));

  mostrim_model column (.wl(16'h0000), .pch_b(pch_b), .sel0_b(sel_b[0]), .sel1_b(sel_b[1]),
                        .we0(we[0]), .we1(we[1]), .d(1'b0), .sae(sae), .tl(tl), .tr(tr),
                        .hl(hl), .hr(hr), .sa_q(sa_q), .sa_qb(sa_qb));

  always #5 clk = ~clk;

  // ---- decision trace: "dec k tl tr hl hr result", read as SAE falls
  integer k = 0, cycles = 0;
  logic [4:0] d_tl, d_tr;
  logic d_hl, d_hr;
  logic fired = 1'b0;
  always @(posedge sae) begin d_tl = tl; d_tr = tr; d_hl = hl; d_hr = hr; fired = 1'b1; end
  always @(negedge sae) if (fired) begin
    fired = 1'b0;
    $display("dec %0d %0d %0d %0d %0d %s", k, d_tl, d_tr, d_hl, d_hr,
             (sa_q & ~sa_qb) ? "1" : (sa_qb & ~sa_q) ? "0" : "u");
    k++;
  end

  always @(posedge clk) if (rst_n && !cal_done) cycles++;

  initial begin
    // an edge, so that the asynchronous reset acts
    #0.5 rst_n = 1'b0;
    #1.5 rst_n = 1'b1;
    fork
      wait (cal_done === 1'b1);
      #1000;
    join_any
    if (cal_done !== 1'b1) begin
      $fatal(1, "cal_done did not rise");
    end
    #1;
    $display("sign = %0d", sign);
    $display("mag = %0d", mag);
    $display("code = %0d", sign ? -$signed({1'b0, mag}) : $signed({1'b0, mag}));
    $display("cal_cycles = %0d", cycles);
    $finish;
  end
endmodule
