// tb_model.sv -- testbench of the behavioural model views/purse_sup3v3.v
// (driven by tests/test_model.py; iverilog -g2012).
//
// +profile=FILE  supply profile, one "t_ns vdd_v" pair a line (time strictly
//                increasing; tests/test_model.py converts tests/cases/*.csv).
//                The rail is driven through dut.vdd_v as a piecewise-linear
//                waveform, each sloped segment in steps of at most VSTEP_V
//                (2 mV) and TSTEP_NS (0.5 us), and at least 1 ps.  Prints "EV <t_ns> <signal> <value> <vdd>" for
//                every change of rst_n, good (the filtered brown-out),
//                id_valid and por_n (the controller's power-good), then "END <t_ns>".
// +serial        power up to 3.3 V, wait for the ID, read the 93-bit frame,
//                write trim code +trim=N (default 300), read again, run a trim
//                search at +vsearch=V (mV, default 3000); prints "FRAME <hex>"
//                after each read and "TRIM <code>" after the search.
// Model parameters are this module's parameters (override with -Ptb_model.X=...).
`timescale 1ns / 1ps
`include "purse_sup3v3_params.vh"
module tb_model;
  parameter real    TRIP_FALL_V    = `PURSE_TRIP_FALL_V;
  parameter real    TRIP_RISE_V    = `PURSE_TRIP_RISE_V;
  parameter real    T_GLITCH_NS    = `PURSE_T_GLITCH_NS;
  parameter real    T_RISE_NS      = `PURSE_T_RISE_NS;
  parameter real    T_CLK_NS       = `PURSE_T_CLK_NS;
  parameter integer STRETCH_CYCLES = `PURSE_STRETCH_CYCLES;
  parameter integer ENROL_CYCLES   = `PURSE_ENROL_CYCLES;
  parameter real    VDD_RST_HOLD_V = `PURSE_VDD_RST_HOLD_V;
  parameter real    V_POR_V        = `PURSE_V_POR_V;
  parameter integer TRIM_INIT      = `PURSE_TRIM_INIT;
  parameter integer SEED           = 1;
  localparam real VSTEP_V = 0.002;
  localparam real TSTEP_NS = 500.0;

  wire vdd, vss, rst_n, sdo, id_valid;
  reg  tm_trim = 1'b0, scs_n = 1'b1, sclk = 1'b0, sdi = 1'b0;

  purse_sup3v3 #(.TRIP_FALL_V(TRIP_FALL_V), .TRIP_RISE_V(TRIP_RISE_V), .T_GLITCH_NS(T_GLITCH_NS), .T_RISE_NS(T_RISE_NS),
                 .T_CLK_NS(T_CLK_NS), .STRETCH_CYCLES(STRETCH_CYCLES), .ENROL_CYCLES(ENROL_CYCLES),
                 .VDD_RST_HOLD_V(VDD_RST_HOLD_V), .V_POR_V(V_POR_V), .TRIM_INIT(TRIM_INIT), .SEED(SEED))
    dut (.vdd(vdd), .vss(vss), .rst_n(rst_n), .tm_trim(tm_trim), .scs_n(scs_n), .sclk(sclk),
         .sdi(sdi), .sdo(sdo), .id_valid(id_valid));

  reg logging = 1'b0;
  always @(rst_n)    if (logging) $display("EV %0.4f rst_n %b %0.5f", $realtime, rst_n, dut.vdd_v);
  always @(dut.good) if (logging) $display("EV %0.4f good %b %0.5f", $realtime, dut.good, dut.vdd_v);
  always @(dut.por) if (logging) $display("EV %0.4f por_n %b %0.5f", $realtime, dut.por, dut.vdd_v);
  always @(id_valid) if (logging) $display("EV %0.4f id_valid %b %0.5f", $realtime, id_valid, dut.vdd_v);

  // ---------------------------------------------------------- serial host
  localparam real TSCK = 1000.0;  // 1 MHz
  reg [92:0] frame;
  task read_frame;
    integer i;
    begin
      scs_n = 1'b0; #(TSCK);
      for (i = 92; i >= 0; i = i - 1) begin
        frame[i] = sdo;
        #(TSCK / 2) sclk = 1'b1;
        #(TSCK / 2) sclk = 1'b0;
      end
      #(TSCK) scs_n = 1'b1; #(TSCK);
      $display("FRAME %024h", frame);
    end
  endtask
  task write_trim(input [10:0] v);
    integer i;
    reg [11:0] w;
    begin
      w = {1'b1, v};
      scs_n = 1'b0; #(TSCK);
      for (i = 11; i >= 0; i = i - 1) begin
        sdi = w[i];
        #(TSCK / 2) sclk = 1'b1;
        #(TSCK / 2) sclk = 1'b0;
      end
      #(TSCK) scs_n = 1'b1; #(TSCK);
    end
  endtask

  // ------------------------------------------------------------- stimulus
  reg [8*512-1:0] fname;
  integer fd, n, trimv, vs_mv, k, steps;
  real t0, v0, t1, v1, t;

  initial begin
    if ($value$plusargs("profile=%s", fname)) begin
      fd = $fopen(fname, "r");
      if (fd == 0) begin $display("ERROR cannot open profile"); $finish; end
      n = $fscanf(fd, "%f %f", t0, v0);
      if (n != 2) begin $display("ERROR empty profile"); $finish; end
      #(t0);
      dut.vdd_v = v0;
      logging = 1'b1;
      $display("EV %0.4f rst_n %b %0.5f", $realtime, rst_n, dut.vdd_v);
      $display("EV %0.4f good %b %0.5f", $realtime, dut.good, dut.vdd_v);
      $display("EV %0.4f id_valid %b %0.5f", $realtime, id_valid, dut.vdd_v);
      $display("EV %0.4f por_n %b %0.5f", $realtime, dut.por, dut.vdd_v);
      while ($fscanf(fd, "%f %f", t1, v1) == 2) begin
        steps = $rtoi(((v1 > v0) ? v1 - v0 : v0 - v1) / VSTEP_V) + 1;
        if (v1 != v0 && (t1 - t0) / steps > TSTEP_NS) steps = $rtoi((t1 - t0) / TSTEP_NS) + 1;
        if ((t1 - t0) / steps < 0.001) steps = $rtoi((t1 - t0) / 0.001);
        if (steps < 1) steps = 1;
        for (k = 1; k <= steps; k = k + 1) begin
          t = t0 + (t1 - t0) * k / steps;
          #(t - $realtime);
          dut.vdd_v = v0 + (v1 - v0) * k / steps;
        end
        t0 = t1; v0 = v1;
      end
      $fclose(fd);
      $display("END %0.4f", $realtime);
      $finish;
    end else if ($test$plusargs("serial")) begin
      if (!$value$plusargs("trim=%d", trimv)) trimv = 300;
      if (!$value$plusargs("vsearch=%d", vs_mv)) vs_mv = 3000;
      #1000 dut.vdd_v = 3.3;
      wait (id_valid === 1'b1 && rst_n === 1'b1);
      #(2 * T_CLK_NS);
      read_frame;
      write_trim(trimv[10:0]);
      read_frame;
      dut.vdd_v = vs_mv / 1000.0;
      tm_trim = 1'b1;
      #((`PURSE_TRIM_SEARCH_CYCLES + 4) * T_CLK_NS);
      $display("TRIM %0d RST_N %b", dut.trim, rst_n);
      tm_trim = 1'b0;
      #(4 * T_CLK_NS);
      $finish;
    end else begin
      $display("ERROR need +profile=FILE or +serial");
      $finish;
    end
  end
endmodule
