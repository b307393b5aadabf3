// tb_enc -- encoder check: every code -15..15 through purse_sup3v3_enc with
// the three encodings.  The DUT instance (ENCODING = DUT_ENC, default MGRAY)
// is checked against mgray_table.memb (written by gen_mgray.py from the same
// table as mgray_table.json); GRAY against gray(c+16), BINARY against c mod 32.
// Compiling with -Ptb_enc.DUT_ENC=\"BINARY\" plants a fault the test must catch.
`timescale 1ns/1ps
module tb_enc;
  parameter [63:0] DUT_ENC = "MGRAY";
  reg  [4:0] code;
  wire [4:0] w_dut, w_gray, w_bin;
  reg [4:0] tab [0:30];
  integer c, nbad_m, nbad_g, nbad_b;

  purse_sup3v3_enc #(.ENCODING(DUT_ENC))  u_dut  (.code(code), .word(w_dut));
  purse_sup3v3_enc #(.ENCODING("GRAY"))   u_gray (.code(code), .word(w_gray));
  purse_sup3v3_enc #(.ENCODING("BINARY")) u_bin  (.code(code), .word(w_bin));

  initial begin
    $readmemb("mgray_table.memb", tab);
    nbad_m = 0; nbad_g = 0; nbad_b = 0;
    for (c = -15; c <= 15; c = c + 1) begin
      code = c[4:0];
      #1;
      if (w_dut !== tab[c + 15]) begin
        nbad_m = nbad_m + 1;
        $display("  mgray mismatch c=%0d got %b want %b", c, w_dut, tab[c + 15]);
      end
      if (w_gray !== ((5'(c + 16)) ^ (5'(c + 16) >> 1))) nbad_g = nbad_g + 1;
      if (w_bin !== 5'(c)) nbad_b = nbad_b + 1;
    end
    if (nbad_m == 0) $display("PASS encoder MGRAY (31 codes)"); else $display("FAIL encoder MGRAY: %0d mismatches", nbad_m);
    if (nbad_g == 0) $display("PASS encoder GRAY (31 codes)");  else $display("FAIL encoder GRAY: %0d mismatches", nbad_g);
    if (nbad_b == 0) $display("PASS encoder BINARY (31 codes)"); else $display("FAIL encoder BINARY: %0d mismatches", nbad_b);
    if (nbad_m + nbad_g + nbad_b != 0) $fatal(1, "tb_enc failed");
    $display("PASS all");
    $finish;
  end
endmodule
