`timescale 1ns/1ps
// tb_latch: mostrim_cal around a synthetic latch (the rule of tests/cases/latches.tsv).
//
//   lean = off + 1000*(tl - tr) + 500*(hl - hr)   in milli-LSB, exact integers
//   result 1 if lean > 0 (S falls), 0 if lean < 0, u if lean == 0 (a tie does not resolve)
// then decision k (0..17, the k-th sae) is altered if its bit is set in:
//   +flip  1 <-> 0, and u -> 1 (noise resolves a tie)
//   +unres u (Q and QB both low)
//   +high  h (Q and QB both high)
// The output latch follows while sae is high: 1 -> sa_q 1, sa_qb 0; 0 -> 0, 1; u -> 0, 0;
// h -> 1, 1; it holds while sae is low.
// Plusargs: +off=<milli-LSB> +flip=<18 bits> +unres=<18 bits> +high=<18 bits>, bit k = decision k.
// Prints one line a decision, "dec k tl tr hl hr result", then
// "done sign mag tl tr hl hr cal_cycles" and "tb_errors = N"; each error as "error ...".

module tb_latch;
  logic clk = 1'b0, rst_n = 1'b0, sa_q = 1'b0, sa_qb = 1'b0;
  wire  sae, pch_b, hl, hr, sign, cal_done;
  wire  [1:0] sel_b, we;
  wire  [4:0] tl, tr, mag;

  // Hostile external controls: the block must own the column until cal_done.
  mostrim_cal dut (.clk(clk), .rst_n(rst_n), .sa_q(sa_q), .sa_qb(sa_qb),
                   .ext_sae(1'b0), .ext_pch_b(1'b1), .ext_sel_b(2'b01), .ext_we(2'b11),
                   .sae(sae), .pch_b(pch_b), .sel_b(sel_b), .we(we), .tl(tl), .tr(tr),
                   .hl(hl), .hr(hr), .sign(sign), .mag(mag), .cal_done(cal_done));

  always #5 clk = ~clk;

  integer off = 0, k = 0, cyc = 0, errors = 0, lean, itl, itr, ihl, ihr;
  logic [17:0] flip = 0, unres = 0, high = 0;
  logic [1:0] r;  // 0, 1, u = 2, h = 3
  localparam logic [1:0] R0 = 2'd0, R1 = 2'd1, RU = 2'd2, RH = 2'd3;

  always @(posedge sae) if (!cal_done) begin
    if (clk !== 1'b0) begin errors++; $display("error sae rose while clk high"); end
    if (sel_b !== 2'b10 || we !== 2'b00 || pch_b !== 1'b0) begin
      errors++; $display("error column not owned at decision %0d", k);
    end
    if (k > 17) begin errors++; $display("error decision %0d beyond 18", k); end
    itl = tl; itr = tr; ihl = hl; ihr = hr;
    lean = off + 1000 * (itl - itr) + 500 * (ihl - ihr);
    r = lean > 0 ? R1 : lean < 0 ? R0 : RU;
    if (k < 18 && flip[k])  r = (r == R1) ? R0 : R1;
    if (k < 18 && unres[k]) r = RU;
    if (k < 18 && high[k])  r = RH;
    $display("dec %0d %0d %0d %0d %0d %s", k, tl, tr, hl, hr,
             r == R1 ? "1" : r == R0 ? "0" : r == RU ? "u" : "h");
    k++;
    #1;  // the latch resolves after sae rises
    sa_q  = (r == R1 || r == RH);
    sa_qb = (r == R0 || r == RH);
  end

  // The code must be settled before sae rises and stay put while it is high.
  always @(tl, tr, hl, hr)
    if (sae === 1'b1) begin errors++; $display("error code changed while sae high"); end

  logic [4:0] h_tl, h_tr, h_mag;
  logic h_hl, h_hr, h_sign;

  initial begin
    void'($value$plusargs("off=%d", off));
    void'($value$plusargs("flip=%b", flip));
    void'($value$plusargs("unres=%b", unres));
    void'($value$plusargs("high=%b", high));
    #23 rst_n = 1'b1;  // between edges, as an asynchronous source would
    while (cal_done !== 1'b1 && cyc < 100) begin
      @(posedge clk) cyc++;
      #1;
    end
    if (cal_done !== 1'b1) begin errors++; $display("error no cal_done in 100 cycles"); end
    if (k != 18) begin errors++; $display("error %0d decisions, 18 expected", k); end
    {h_tl, h_tr, h_hl, h_hr, h_sign, h_mag} = {tl, tr, hl, hr, sign, mag};
    // After cal_done: the code holds whatever the latch shows, and cal_done stays high.
    repeat (10) begin
      @(negedge clk) {sa_q, sa_qb} = $urandom;
      if (cal_done !== 1'b1 || sae !== 1'b0
          || {tl, tr, hl, hr, sign, mag} !== {h_tl, h_tr, h_hl, h_hr, h_sign, h_mag}) begin
        errors++; $display("error code or cal_done moved after cal_done");
      end
    end
    $display("done %0d %0d %0d %0d %0d %0d %0d", h_sign, h_mag, h_tl, h_tr, h_hl, h_hr, cyc);
    $display("tb_errors = %0d", errors);
    $finish(0);
  end
endmodule
