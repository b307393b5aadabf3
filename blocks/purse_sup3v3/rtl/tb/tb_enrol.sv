// tb_enrol -- enrolment sequencer of purse_sup3v3_ctrl against a reference.
// For NDIE seeded dies (cell mismatch sigma 0.2, H15), each at a supply the
// stand-in of tb_common.svh turns into the balance current as the core does:
// dies 0 and 1 at 3.3 V (balance offsets +0.3 / -0.7 unit), die 2 at 4.3 V
// (above the search's reach: full pedestal j = 12, rejected trials, id_ok = 0),
// die 3 at 3.0575 V (trip_rise min): power up, log every comparator decision
// (DAC state at the sampling edge, cmp) and compare it, in order, with the
// reference sequence of tb_common.svh; check the decision spacing
// (DEC_CYCLES + 1 periods), the count (112 without rejected trials),
// hyst_dis = 1, cal_n = 0, rst_rel = 0, osc_en = 1 during the run, the final
// ID against the reference codes encoded with mgray_table.memb, id_ok against
// the reference (1 for the dies in reach, 0 for die 2), IDs of the dies at
// 3.3 V different, and the DAC back at the trim store (mid code {8, 32}: 8
// cells, fine 32) with cal_n = 1.  Prints "CUR"/"ID" lines
// that tests/test_rtl.py recomputes with an independent Python reference.
// tests/test_rtl.py compiles it against a copy of the RTL with
// tests/faults/plain_binary.patch applied to plant an encoding fault.
`timescale 1ns/1ps
module tb_enrol;
  parameter integer DEC = 16;
  parameter integer NDIE = 4;
  reg clk, por_n, good, cmp, tm_trim, scs_n, sclk, sdi;
  wire rst_rel, osc_en, hyst_dis, cal_n, sdo, id_valid;
  wire [15:0] cell_en;
  wire [5:0] fine;

  purse_sup3v3_ctrl #(.STRETCH_CYCLES(3000), .DEC_CYCLES(DEC)) dut (
      .clk(clk), .por_n(por_n), .good(good), .cmp(cmp), .tm_trim(tm_trim),
      .scs_n(scs_n), .sclk(sclk), .sdi(sdi), .rst_rel(rst_rel), .osc_en(osc_en),
      .hyst_dis(hyst_dis), .cal_n(cal_n), .cell_en(cell_en), .fine(fine), .sdo(sdo), .id_valid(id_valid));

  `include "tb_common.svh"

  integer ndec, nseq_bad, nspace_bad, nside_bad, logging;
  time last_t;
  always @(posedge clk) if (logging) begin
    if (dut.dec_smp) begin
      if (ndec >= exp_n || {cell_en, fine} !== exp_log[ndec]) begin
        if (nseq_bad < 5)
          $display("  decision %0d: got cells=%h fine=%0d want %h/%0d", ndec, cell_en, fine,
                   exp_log[ndec][21:6], exp_log[ndec][5:0]);
        nseq_bad = nseq_bad + 1;
      end
      if (ndec > 0 && ndec < exp_n && ($time - last_t) / 25000 != DEC + 1 + exp_extra[ndec])
        begin nspace_bad = nspace_bad + 1; if (nspace_bad < 4) $display("  gap before decision %0d: %0d periods, want %0d", ndec, ($time - last_t) / 25000, DEC + 1 + exp_extra[ndec]); end
      last_t = $time;
      ndec = ndec + 1;
    end
    if ((!hyst_dis && !dut.settling) || (cal_n && !dut.settling) || rst_rel || !osc_en) nside_bad = nside_bad + 1;
  end

  integer die, i, t0;
  real vdds [0:3];
  real ofss [0:3];
  reg [79:0] id33 [0:1];
  initial begin
    vdds[0] = 3.3; vdds[1] = 3.3; vdds[2] = 4.3; vdds[3] = 3.0575;
    ofss[0] = 0.3; ofss[1] = -0.7; ofss[2] = 0.0; ofss[3] = 0.0;
    tm_trim = 0; scs_n = 1; sclk = 0; sdi = 0; por_n = 0; logging = 0;
    for (die = 0; die < NDIE; die = die + 1) begin
      por_n = 0; rail_ok = 0;
      set_cells(1000 + 17 * die, 0.2);
      bal_ofs = ofss[die % 4];
      set_vdd(vdds[die % 4]);
      ref_enrol;
      $write("CUR die %0d istar %.17g cells", die, istar);
      for (i = 0; i < 16; i = i + 1) $write(" %.17g", icell[i]);
      $write("\n");
      #100000;
      ndec = 0; nseq_bad = 0; nspace_bad = 0; nside_bad = 0;
      por_n = 1;
      #50000 rail_ok = 1;
      wait (hyst_dis === 1'b1);
      t0 = nedge;
      logging = 1;
      wait (id_valid === 1'b1);
      logging = 0;
      $display("ID die %0d %h (expected %h) id_ok %0d (expected %0d, %0d saturated) vdd %.4f decisions %0d/%0d, %0d periods",
               die, dut.id, exp_id, dut.id_ok, exp_ok, exp_nsat, vdd, ndec, exp_n, nedge - t0);
      check(nseq_bad == 0 && ndec == exp_n, "decision sequence matches reference (order and DAC states)");
      check(nspace_bad == 0, "decisions spaced DEC_CYCLES+1 periods");
      check(die == 2 || ndec == 112, "112 comparator decisions (die 2: j = 12, rejected trials)");
      check(nside_bad == 0, "hyst_dis=1, cal_n=0 (until the final settle), rst_rel=0, osc_en=1 throughout enrolment");
      check(dut.id === exp_id, "ID equals reference codes, encoded with the table");
      check(dut.id_ok === exp_ok, "id_ok equals the reference flag");
      check(die != 2 || dut.id_ok === 1'b0, "die out of the search's reach (4.3 V) flagged: id_ok = 0");
      check(die == 2 || dut.id_ok === 1'b1, "die in reach (3.0575 .. 3.3 V) measured: id_ok = 1");
      if (die < 2) id33[die] = dut.id;
      if (die == 1) check(id33[0] !== id33[1], "the two dies enrolled at 3.3 V read different IDs");
      @(negedge clk);
      check(cell_en === 16'h00ff && fine === 6'd32 && !hyst_dis && cal_n,
            "DAC restored to trim store {8, 32}, hysteresis on, cal_n = 1");
    end
    finish_tb;
  end
endmodule
