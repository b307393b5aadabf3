// tb_stretch -- reset stretch, brown-out restart and clock gating of
// purse_sup3v3_ctrl.  Run with STRETCH = 8000 (real value) and with a small
// override (-Ptb_stretch.STRETCH=...) for speed.  Clock edges are counted
// from the rise of good; release must come on exactly the STRETCH-th edge
// (first power-up: on the later of that edge and the end of enrolment).
// Brown-outs: while idle with the clock stopped (rst_rel must drop and
// osc_en rise without a clock edge), mid-count (no release, full restart),
// a 2 us glitch of good between clock edges (restart), and por_n.
`timescale 1ns/1ps
module tb_stretch;
  parameter integer STRETCH = 8000;
  parameter integer DEC = 16;
  reg clk, por_n, good, cmp, tm_trim, scs_n, sclk, sdi;
  wire rst_rel, osc_en, hyst_dis, cal_n, sdo, id_valid;
  wire [15:0] cell_en;
  wire [5:0] fine;

  purse_sup3v3_ctrl #(.STRETCH_CYCLES(STRETCH), .DEC_CYCLES(DEC)) dut (
      .clk(clk), .por_n(por_n), .good(good), .cmp(cmp), .tm_trim(tm_trim),
      .scs_n(scs_n), .sclk(sclk), .sdi(sdi), .rst_rel(rst_rel), .osc_en(osc_en),
      .hyst_dis(hyst_dis), .cal_n(cal_n), .cell_en(cell_en), .fine(fine), .sdo(sdo), .id_valid(id_valid));

  `include "tb_common.svh"

  // count clock edges from the last rise of rail_ok; note the edge of release
  integer cnt, rel_at, early;
  always @(posedge clk) begin
    #1;
    cnt = cnt + 1;
    if (rst_rel && rel_at < 0) rel_at = cnt;
  end
  // rst_rel must never be 1 while the rail is bad
  always @(rst_rel or rail_ok) #0 if (rst_rel && !rail_ok) early = early + 1;

  task rail_up;  // rail_ok rises at a point between clock edges
    begin
      if (osc_en) @(negedge clk);
      #3000 rail_ok = 1;
      cnt = 0;
      rel_at = -1;
    end
  endtask

  integer n0, enrol_end;
  initial begin
    tm_trim = 0; scs_n = 1; sclk = 0; sdi = 0; por_n = 0; early = 0; cnt = 0; rel_at = -1;
    set_cells(7, 0.2);
    set_vdd(3.3);
    #100000 por_n = 1;
    #40000;
    check(!rst_rel && osc_en && !id_valid, "after por: rst_rel=0, osc_en=1, id_valid=0");

    // 1. first power-up: enrolment inside the stretch
    rail_up;
    wait (id_valid === 1'b1);
    #2 enrol_end = cnt;
    wait (rst_rel === 1'b1);
    #2;
    $display("  first release at edge %0d (enrolment done at %0d, STRETCH %0d)", rel_at, enrol_end, STRETCH);
    check(rel_at == ((STRETCH > enrol_end) ? STRETCH : enrol_end), "first release at max(STRETCH, enrolment end)");

    // 2. idle: clock stops
    #100000;
    check(!osc_en, "idle with reset released: osc_en=0");
    n0 = nedge;
    #1000000;
    check(nedge == n0, "clock stopped while idle");

    // 3. brown-out with the clock stopped: rst_rel drops, osc_en rises, no clock edge needed
    rail_ok = 0;
    #1;
    check(!rst_rel && osc_en && nedge == n0, "brown-out without clock: rst_rel=0 and osc_en=1 at once");
    #200000;
    rail_up;
    wait (rst_rel === 1'b1);
    #2;
    check(rel_at == STRETCH, "release exactly STRETCH_CYCLES edges after good rises");

    // 4. brown-out mid-count
    #100000 rail_ok = 0;
    #300000;
    rail_up;
    edges(STRETCH / 2);
    #5000 rail_ok = 0;
    #1;
    check(!rst_rel && osc_en, "mid-count brown-out: rst_rel=0, osc_en=1");
    edges(3);
    rail_up;
    wait (rst_rel === 1'b1);
    #2;
    check(rel_at == STRETCH, "count restarted: release STRETCH edges after the second rise");

    // 5. short glitch of good between edges, mid-count
    #100000 rail_ok = 0;
    #300000;
    rail_up;
    edges(STRETCH / 3);
    @(negedge clk);
    #1000 rail_ok = 0;
    #1;
    check(!rst_rel, "glitch: rst_rel=0 during the glitch");
    #2000 rail_ok = 1;
    cnt = 0; rel_at = -1;
    wait (rst_rel === 1'b1);
    #2;
    check(rel_at == STRETCH, "glitch restarts the count");

    // 6. por_n
    por_n = 0;
    #1;
    check(!rst_rel && !id_valid && osc_en, "por_n low: rst_rel=0, id_valid=0, osc_en=1");
    #50000 por_n = 1;
    wait (id_valid === 1'b1);
    wait (rst_rel === 1'b1);
    check(1, "re-enrolment and release after por_n");
    check(early == 0, "rst_rel never 1 while the rail is bad");
    finish_tb;
  end
endmodule
