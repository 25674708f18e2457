`timescale 1ns/1ps
// tb_reset: no output of mostrim_cal is unknown, from reset through calibration and after.
//
// Inputs are known from time 0: the latch shows 1 (sa_q 1, sa_qb 0) after each sae, so the
// search runs to sign 1, mag 31; the external controls are hostile (the opposite of the
// values the block must force) until cal_done, then step through other values.
// Every output bit is checked for x or z 1 ns after each clock edge, from the reset's
// first assertion to the end: during reset, after release, after cal_done, during a second
// asynchronous reset and after its release. Prints
//   unknown_outputs = N      x or z output bits summed over all checks
//   reset_value_errors = N   checks in reset whose outputs differ from the reset values
//   ownership_errors = N     checks where sae/pch_b/sel_b/we were not forced or not passed
//   cal_cycles = N           rising edges from the first release to cal_done
//   checks = N

module tb_reset;
  logic clk = 1'b0, rst_n = 1'b1, sa_q = 1'b0, sa_qb = 1'b1;
  logic ext_sae = 1'b1, ext_pch_b = 1'b1;
  logic [1:0] ext_sel_b = 2'b01, ext_we = 2'b11;
  wire  sae, pch_b, hl, hr, sign, cal_done;
  wire  [1:0] sel_b, we;
  wire  [4:0] tl, tr, mag;

  mostrim_cal dut (.clk(clk), .rst_n(rst_n), .sa_q(sa_q), .sa_qb(sa_qb),
                   .ext_sae(ext_sae), .ext_pch_b(ext_pch_b), .ext_sel_b(ext_sel_b),
                   .ext_we(ext_we), .sae(sae), .pch_b(pch_b), .sel_b(sel_b), .we(we),
                   .tl(tl), .tr(tr), .hl(hl), .hr(hr), .sign(sign), .mag(mag),
                   .cal_done(cal_done));

  always #5 clk = ~clk;

  // The latch: resolves to 1 after each sae of the calibration.
  always @(posedge sae) if (!cal_done) begin #1 sa_q = 1'b1; sa_qb = 1'b0; end

  wire [24:0] outs = {sae, pch_b, sel_b, we, tl, tr, hl, hr, sign, mag, cal_done};
  localparam logic [24:0] RESET_VALUES = {1'b0, 1'b0, 2'b10, 2'b00, 5'd0, 5'd0,
                                          1'b0, 1'b0, 1'b0, 5'd0, 1'b0};
  integer unknown = 0, reset_errors = 0, own_errors = 0, checks = 0, cyc = 0, i;
  logic checking = 1'b0;

  task automatic check;
    checks++;
    for (i = 0; i < 25; i++) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) unknown++;
    if (!rst_n && outs !== RESET_VALUES) begin
      reset_errors++; $display("error outputs %b in reset at %0t", outs, $time);
    end
    if (cal_done === 1'b1) begin
      if ({sae, pch_b, sel_b, we} !== {ext_sae, ext_pch_b, ext_sel_b, ext_we}) begin
        own_errors++; $display("error controls not passed through at %0t", $time);
      end
    end else if ({pch_b, sel_b, we} !== 5'b0_10_00) begin
      own_errors++; $display("error column not owned at %0t", $time);
    end
  endtask

  always @(clk) if (checking) begin #1 check(); end

  initial begin
    #1 rst_n = 1'b0;               // asserted before the first clock edge
    checking = 1'b1;
    #1 check();                    // asynchronous assert, no edge yet
    #41 rst_n = 1'b1;              // released between edges
    while (cal_done !== 1'b1 && cyc < 100) begin
      @(posedge clk) cyc++;
      #1;
    end
    if (cal_done !== 1'b1) $display("error no cal_done in 100 cycles");
    // After cal_done the external controls pass straight through.
    repeat (8) begin
      @(negedge clk) {ext_sae, ext_pch_b, ext_sel_b, ext_we} = $urandom;
      #2 check();
    end
    // A second reset, asserted between edges, acts at once.
    #3 rst_n = 1'b0;
    #1 check();
    repeat (3) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (30) @(posedge clk);
    if (cal_done !== 1'b1) $display("error no cal_done after the second reset");
    checking = 1'b0;
    $display("unknown_outputs = %0d", unknown);
    $display("reset_value_errors = %0d", reset_errors);
    $display("ownership_errors = %0d", own_errors);
    $display("cal_cycles = %0d", cyc);
    $display("checks = %0d", checks);
    $finish(0);
  end
endmodule
