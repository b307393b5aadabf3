// tb_enc -- encoder check: every code -15..15 through purse_sup3v3_enc against
// mgray_table.memb (written by gen_mgray.py from the same table as
// mgray_table.json).  The testbench also counts the codes on which the word
// equals two reference codes it computes itself, the standard reflected Gray
// code of c + 16 and plain binary c mod 32, so that a failing encoder shows
// which code it produces (tests/test_rtl.py: tests/faults/plain_binary.patch on
// a copy of the RTL must give binary on all 31 codes).
`timescale 1ns/1ps
module tb_enc;
  reg  [4:0] code;
  wire [4:0] w_dut;
  reg [4:0] tab [0:30];
  reg [4:0] o;
  integer c, nbad_m, neq_g, neq_b;

  purse_sup3v3_enc u_dut (.code(code), .word(w_dut));

  initial begin
    $readmemb("mgray_table.memb", tab);
    nbad_m = 0; neq_g = 0; neq_b = 0;
    for (c = -15; c <= 15; c = c + 1) begin
      code = c[4:0];
      o = 5'(c + 16);
      #1;
      if (w_dut !== tab[c + 15]) begin
        nbad_m = nbad_m + 1;
        $display("  mgray mismatch c=%0d got %b want %b", c, w_dut, tab[c + 15]);
      end
      if (w_dut === (o ^ (o >> 1))) neq_g = neq_g + 1;
      if (w_dut === 5'(c)) neq_b = neq_b + 1;
    end
    $display("INFO encoder word equals GRAY(c+16) on %0d of 31 codes, BINARY(c mod 32) on %0d of 31", neq_g, neq_b);
    if (nbad_m == 0) $display("PASS encoder MGRAY (31 codes)"); else $display("FAIL encoder MGRAY: %0d mismatches", nbad_m);
    if (nbad_m != 0) $fatal(1, "tb_enc failed");
    $display("PASS all");
    $finish;
  end
endmodule
