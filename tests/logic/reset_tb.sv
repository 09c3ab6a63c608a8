// Reset test: every output of the logic must be known from reset on.
`timescale 1ns / 1ps
module reset_tb;

  logic       por_n;
  logic       clk_log = 1'b0;
  logic       pclk = 1'b0;
  logic       cclk = 1'b0;
  logic [2:0] q = 3'b000;
  logic       cmpo = 1'b0;
  logic       ref_sign = 1'b0;
  logic       standby = 1'b0;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;
  logic       we = 1'b0;

  logic [4:0] band;
  logic [5:0] gm_code;
  logic       pdc, pdr, rst, rel, hold, preset, pol, gate, crst, requal, hold_ref;
  logic [7:0] rdata;

  int errors = 0;
  int checks = 0;

  thelva_logic dut (
    .por_n(por_n), .clk_log(clk_log), .pclk(pclk),
    .cclk(cclk), .q(q), .cmpo(cmpo), .ref_sign(ref_sign),
    .band(band), .gm_code(gm_code), .pdc(pdc), .pdr(pdr), .rst(rst), .rel(rel), .hold(hold),
    .preset(preset), .pol(pol), .gate(gate), .crst(crst), .requal(requal),
    .hold_ref(hold_ref), .standby(standby), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata)
  );

  task automatic check(input string when);
    logic [40:0] outputs;
    outputs = {band, gm_code, pdc, pdr, rst, rel, hold, preset, pol, gate, crst, requal,
               hold_ref, rdata, 8'h00};
    checks++;
    if ($isunknown(outputs)) begin
      errors++;
      if (errors <= 10)
        $display({"unknown output %s at %0t: band=%b gm_code=%b pdc=%b pdr=%b rst=%b rel=%b ",
                  "hold=%b preset=%b pol=%b gate=%b crst=%b requal=%b hold_ref=%b rdata=%b"},
                 when, $time, band, gm_code, pdc, pdr, rst, rel, hold, preset, pol, gate, crst,
                 requal, hold_ref, rdata);
    end
  endtask

  // CLOCKS
  // Started only after the first check: with the reference absent nothing toggles, and the
  // outputs must already be known then.
  initial begin
    #50;
    fork
      forever #6.667 clk_log = ~clk_log;
      forever #5.0 pclk = ~pclk;
    join
  end

  // The reset pin comes up unknown and is then pulled low, as at power-up.
  initial begin
    $timeformat(-9, 1, " ns", 0);
    #0.5 por_n = 1'b0;
    #0.5 check("in reset, no clocks");

    #100 check("in reset, clocks running");
    por_n = 1'b1;

    repeat (400) begin
      @(negedge clk_log);
      addr = addr + 1'b1;
      check("after reset");
    end

    if (errors == 0) $display("reset test: PASS (%0d checks)", checks);
    else             $display("reset test: FAIL (%0d of %0d checks)", errors, checks);
    if (errors != 0) $fatal(1, "unknown outputs after reset");
    $finish;
  end

endmodule
