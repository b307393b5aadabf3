// tb_trim_spi -- trim search and serial port of purse_sup3v3_ctrl.
// Trim search (tm_trim = 1, rail below trip so good = 0): ideal cells with
// the balance at the tester's 3.000 V at 9.40 / 17.9 / 20 / 0.01 units (expected v = {T, F} = {9, 12} /
// {16, 60} / {16, 63} clamp / 0), a mismatched die (reference SAR of
// tb_common.svh) and a die whose 9th cell is 1.6 units, where the old single SAR
// over T*32 + F (F < 32) stopped 0.33 unit short; checks the
// stored value (serial readout), the DAC state and rst_rel = 0 throughout.
// Serial port: full 93-bit read {id_valid, id_ok, trim, id} after enrolment
// at 3.3 V (id and id_ok against the reference), writes (12 bits, first 1) with the clock stopped,
// a clamped write (T 31 -> 16), ignored writes (13 bits; first bit 0),
// sdo = 0 while deselected, and tm_trim dropping rst_rel at once.
`timescale 1ns/1ps
module tb_trim_spi;
  parameter integer DEC = 16;
  reg clk, por_n, good, cmp, tm_trim, scs_n, sclk, sdi;
  wire rst_rel, osc_en, hyst_dis, cal_n, sdo, id_valid;
  wire [15:0] cell_en;
  wire [5:0] fine;

  purse_sup3v3_ctrl #(.STRETCH_CYCLES(2500), .DEC_CYCLES(DEC)) dut (
      .clk(clk), .por_n(por_n), .good(good), .cmp(cmp), .tm_trim(tm_trim),
      .scs_n(scs_n), .sclk(sclk), .sdi(sdi), .rst_rel(rst_rel), .osc_en(osc_en),
      .hyst_dis(hyst_dis), .cal_n(cal_n), .cell_en(cell_en), .fine(fine), .sdo(sdo), .id_valid(id_valid));

  `include "tb_common.svh"

  reg [127:0] rx;
  // host side: sdi changes after the rising edge, sdo sampled before it (1 MHz)
  task spi(input integer nbits, input [127:0] tx);
    integer i;
    begin
      rx = 0;
      scs_n = 0;
      #700;
      for (i = 0; i < nbits; i = i + 1) begin
        sdi = tx[nbits - 1 - i];
        #300 rx = {rx[126:0], sdo};
        #200 sclk = 1;
        #500 sclk = 0;
      end
      #700 scs_n = 1;
      #3000;
    end
  endtask

  function [10:0] rd_trim(input [127:0] r);
    rd_trim = r[90:80];
  endfunction

  integer rel_in_tm;
  always @(posedge clk) if (tm_trim && rst_rel) rel_in_tm = rel_in_tm + 1;
  integer hyst_off_in_search = 0;
  always @(negedge clk) if (dut.state == 2'd2 && !hyst_dis) hyst_off_in_search = hyst_off_in_search + 1;

  task trim_case(input real ist, input integer sd, input real sig, input integer want);
    integer expv;
    reg [21:0] d;
    begin
      if (sd >= 0) set_cells(sd, sig);  // sd < 0: keep the cells set by the caller
      bal_ofs = ist - 9.0;      // the balance at the tester's 3.000 V is ist units
      set_vdd(3.0);
      expv = ref_trim();
      if (want >= 0 && want != expv) $display("  reference %0d differs from the stated %0d", expv, want);
      tm_trim = 1;
      #100000;
      wait (dut.state === 2'd3);  // S_TDONE
      #100000;
      spi(93, 0);
      d = trim_decode(expv);
      $display("  trim search istar=%.2f: stored %0d, expected %0d", ist, rd_trim(rx), expv);
      check(rd_trim(rx) == expv && (want < 0 || expv == want), "trim search result (serial readout)");
      check({cell_en, fine} === d, "DAC driven from the trimmed store");
      check(!rst_rel && !hyst_dis, "rst_rel=0, hyst_dis=0 in trim mode");
      tm_trim = 0;
      #200000;
    end
  endtask

  reg [21:0] d;
  integer n0;
  initial begin
    tm_trim = 0; scs_n = 1; sclk = 0; sdi = 0; por_n = 0; rel_in_tm = 0;
    #100000 por_n = 1;
    #50000;
    spi(93, 0);
    check(rx[92:0] === {1'b0, 1'b0, 5'd8, 6'd32, 80'd0}, "readout after por: id_valid=0, id_ok=0, trim={8, 32}, id=0");
    check(sdo === 1'b0, "sdo=0 while scs_n=1");

    trim_case(9.40, 1, 0.0, 64 * 9 + 12);
    trim_case(17.9, 1, 0.0, 64 * 16 + 60);
    trim_case(20.0, 1, 0.0, 64 * 16 + 63);
    trim_case(0.01, 1, 0.0, 0);
    trim_case(9.37, 42, 0.2, -1);
    // cell 8 (the 9th) at 1.6 units, balance 9.3 units: the old single SAR stopped at
    // (8 cells, fine 31) = 8.97 units; now T = 8 (9 cells = 9.6 > 9.3) and F = 41
    // (8 + 41/32 = 9.281 < 9.3 < 9.313)
    set_cells(1, 0.0);
    icell[8] = 1.6;
    model_upd = model_upd + 1;
    trim_case(9.3, -1, 0.0, 64 * 8 + 41);
    check(rel_in_tm == 0, "rst_rel never 1 while tm_trim=1");
    check(hyst_off_in_search == 0, "hyst_dis=1 throughout the trim search (falling-trip divider)");

    // enrolment and release, then full readout
    set_cells(99, 0.2);
    bal_ofs = 0.0;
    set_vdd(3.3);
    ref_enrol;
    rail_ok = 1;
    wait (rst_rel === 1'b1);
    #300000;
    check(!osc_en, "idle, clock stopped");
    spi(93, 0);
    check(rx[92:0] === {1'b1, exp_ok, dut.trim, exp_id} && exp_ok, "93-bit readout {id_valid, id_ok, trim, id} = reference");
    $display("  readout %h", rx[92:0]);

    // write with the clock stopped
    n0 = nedge;
    spi(12, {1'b1, 11'd421});
    check(osc_en || dut.trim == 11'd421, "serial write restarts the clock");
    #400000;
    d = trim_decode(421);
    check({cell_en, fine} === d && nedge > n0, "write 421 applied to the DAC (6 cells, fine 37)");
    check(!osc_en, "clock stops again after the write");
    spi(93, 0);
    check(rd_trim(rx) == 421, "readout shows written trim 421");
    spi(12, {1'b1, 11'd2000});
    #400000;
    spi(93, 0);
    check(rd_trim(rx) == 64 * 16 + 16, "write {31, 16} clamped to {16, 16}");
    spi(13, {1'b1, 11'd100, 1'b0});
    #400000;
    spi(12, {1'b0, 11'd100});
    #400000;
    spi(93, 0);
    check(rd_trim(rx) == 64 * 16 + 16, "13-bit write and write with first bit 0 ignored");
    check(rst_rel, "rst_rel still released");
    tm_trim = 1;
    #1;
    check(!rst_rel && osc_en, "tm_trim drops rst_rel at once");
    tm_trim = 0;
    finish_tb;
  end
endmodule
