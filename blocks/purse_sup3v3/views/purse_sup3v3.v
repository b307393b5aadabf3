// purse_sup3v3 -- behavioural Verilog model of the purse_sup3v3 hard block
// (3.3 V rail supervisor + 80-bit chip ID), for system-level simulation.
// Ports and names as the LEF view (views/purse_sup3v3.lef).  Icarus
// (iverilog -g2012) and any IEEE 1364-2005 simulator with `real` support.
// NOT synthesizable.  timescale 1 ns.
//
// ---------------------------------------------------------------- supply
// The rail is a `real` variable inside the model, `vdd_v` (volts).  Two ways
// to power the model:
//   analog: leave the vdd pin undriven (z) and set the rail hierarchically,
//           e.g. `dut.vdd_v = 3.3;` (tb/tb_model.sv drives a PWL this way);
//   logic : drive the vdd pin: 1 -> vdd_v = VDD_LOGIC1_V, 0 -> 0 V (an
//           instantaneous ramp; the edge timing is then that of a step).
// vss is ignored (assumed 0 V).
//
// ------------------------------------------------------------- behaviour
// Brown-out comparator with hysteresis: raw = vdd_v > threshold, threshold =
//   trip_fall while the filtered output `good` is 1 (rail good, hysteresis
//   switch closed), trip_rise while it is 0.  Both move with the trim store:
//   + (lin(trim) - lin(TRIM_CAL)) * TRIM_LSB_V (trim store = TRIM_CAL: trimmed
//   trips), lin({T, F}) = 32*min(T, 16) + F the DAC current in fine LSBs.
// Glitch filter (as netlist/purse_sup3v3_filt.spice): `good` falls once raw
//   has been 0 for T_GLITCH_NS without interruption (a restarting timer: a
//   dip below the falling trip shorter than T_GLITCH_NS is ignored, dips do
//   not accumulate); it rises T_RISE_NS after raw rises (the filter's
//   integrator is reset at once by the comparator: no filtering on the rise).
// Controller power-good: below V_POR_V every controller state is lost at once
//   (id_valid = 0, trim store = TRIM_INIT, counters cleared, good = 0).
// Reset stretch (as purse_sup3v3_ctrl.v): a free-running clock of period
//   T_CLK_NS, started at each power-good rise (first rising edge T_CLK_NS/2
//   later; in silicon it also stops while idle -- not modelled); the
//   counter is cleared asynchronously while good = 0; release on the
//   STRETCH_CYCLES-th clock edge after good rises.  The first time after
//   power-good the enrolment runs (ENROL_CYCLES periods from the first clock
//   edge with good = 1, good changes ignored meanwhile, as the RTL);
//   rst_n = good & stretch done & id_valid & ~tm_trim.
// rst_n is x (undefined) while vdd_v < VDD_RST_HOLD_V, 0 above until
//   released (spec row vdd_rst_hold: the lowest VDD at which it is held).
// Fingerprint: per-instance SEED -> 16 unit-cell currents I_k = 1 +
//   SIGMA_CELL*N(0,1) ($dist_normal, reproducible); code_k = round(16*(I_k -
//   mean of its group of 4)), saturated to +-15, encoded with the generated
//   modified Gray table (rtl/mgray_table.vh, the same table as the RTL):
//   id[5k+4:5k] = mgray(code_k).  It appears (id_valid = 1) at the end of
//   the enrolment; before that id = 0, as in the RTL.  id_ok (serial frame)
//   is 1 at the end of every enrolment: the model's cells are always in the
//   calibration loop's reach (the RTL flags a search that ends at a limit).
// Trim: store reset to TRIM_INIT; serial write as the RTL (applied at scs_n
//   rising, no clock-domain delay); trim search (tm_trim = 1, after
//   TRIM_SEARCH_CYCLES clock periods) stores the largest code whose falling
//   trip is <= vdd_v (the tester holds 3.000 V), as the RTL's SAR does.
// Serial port: exactly the RTL's frame and protocol (frame[92:0] =
//   {id_valid, id_ok, trim[10:0], id[79:0]}, MSB first, mode 0, 93 clocks read,
//   12 clocks write {1, v[10:0]}, v clamped to 575, sdo = 0 while scs_n = 1).
//
// --------------------------------------------------------- parameters
// Defaults come from purse_sup3v3_params.vh, written by gen_model_params.py
// from the measured mos_tt results when present, else the spec's typ values
// (the header of that file states which, per parameter).  Include path:
//   iverilog -I blocks/purse_sup3v3/views -I blocks/purse_sup3v3/rtl ...
`timescale 1ns / 1ps
`include "purse_sup3v3_params.vh"

module purse_sup3v3 #(
    parameter real    TRIP_FALL_V        = `PURSE_TRIP_FALL_V,
    parameter real    TRIP_RISE_V        = `PURSE_TRIP_RISE_V,
    parameter real    T_GLITCH_NS        = `PURSE_T_GLITCH_NS,
    parameter real    T_RISE_NS          = `PURSE_T_RISE_NS,
    parameter real    T_CLK_NS           = `PURSE_T_CLK_NS,
    parameter integer STRETCH_CYCLES     = `PURSE_STRETCH_CYCLES,
    parameter integer ENROL_CYCLES       = `PURSE_ENROL_CYCLES,
    parameter integer TRIM_SEARCH_CYCLES = `PURSE_TRIM_SEARCH_CYCLES,
    parameter real    VDD_RST_HOLD_V     = `PURSE_VDD_RST_HOLD_V,
    parameter real    V_POR_V            = `PURSE_V_POR_V,
    parameter integer TRIM_INIT          = `PURSE_TRIM_INIT,
    parameter integer TRIM_CAL           = `PURSE_TRIM_CAL,
    parameter real    TRIM_LSB_V         = `PURSE_TRIM_LSB_V,
    parameter real    SIGMA_CELL         = `PURSE_SIGMA_CELL,
    parameter real    VDD_LOGIC1_V       = 3.3,
    parameter integer SEED               = 1
) (
    inout  wire vdd,
    inout  wire vss,
    output wire rst_n,
    input  wire tm_trim,
    input  wire scs_n,
    input  wire sclk,
    input  wire sdi,
    output wire sdo,
    output reg  id_valid
);
  `include "mgray_table.vh"
  localparam integer LIN_MAX = 575;   // 18 units of 32 fine LSBs, minus one

  // trim store {T[4:0], F[5:0]} (rtl): the DAC current in fine LSBs, and back
  function integer lin(input integer v);
    integer t;
    begin
      t = (v >> 6) & 31;
      if (t > 16) t = 16;
      lin = 32 * t + (v & 63);
    end
  endfunction

  function integer to_store(input integer c);   // c in 0..LIN_MAX
    integer t;
    begin
      t = c >> 5;
      if (t > 16) t = 16;
      to_store = 64 * t + (c - 32 * t);
    end
  endfunction

  real vdd_v;                     // the rail (V), see header
  initial vdd_v = 0.0;
  always @(vdd)
    if (vdd === 1'b1) vdd_v = VDD_LOGIC1_V;
    else if (vdd === 1'b0) vdd_v = 0.0;

  // ------------------------------------------------ power-good, comparator
  reg        por;                 // controller power-good
  reg [10:0] trim;
  reg        raw;
  reg        good;                // filtered brown-out output (1 = rail good)
  real       shift;
  integer    ftok;

  initial begin por = 1'b0; good = 1'b0; raw = 1'b0; ftok = 0; end
  always @(vdd_v) por = (vdd_v >= V_POR_V);
  always @(vdd_v or good or trim or por) begin
    shift = (lin(trim) - lin(TRIM_CAL)) * TRIM_LSB_V;
    raw = por & (vdd_v > (good ? TRIP_FALL_V + shift : TRIP_RISE_V + shift));
  end
  // restarting timer: good takes raw's value once raw has differed from it
  // for T_GLITCH_NS (fall) / T_RISE_NS (rise) without interruption;
  // power-good loss clears it at once
  task automatic settle(input integer my, input reg v);
    begin
      if (v) #(T_RISE_NS); else #(T_GLITCH_NS);
      if (ftok == my) good = v;
    end
  endtask
  always @(raw or por) begin
    ftok = ftok + 1;
    if (!por) good = 1'b0;
    else if (raw !== good) fork settle(ftok, raw); join_none
  end

  // ---------------------------------------------------------------- clock
  reg     clk;
  integer ctok;
  initial begin clk = 1'b0; ctok = 0; end
  // runs from each power-good rise (first rising edge T_CLK_NS/2 later),
  // stops at once when power-good drops
  task automatic clkrun(input integer my);
    begin
      while (ctok == my) begin
        #(T_CLK_NS / 2.0) if (ctok == my) clk = 1'b1;
        #(T_CLK_NS / 2.0) if (ctok == my) clk = 1'b0;
      end
    end
  endtask
  always @(por) begin
    ctok = ctok + 1;
    clk = 1'b0;
    if (por) fork clkrun(ctok); join_none
  end

  // ------------------------------------------- enrolment, stretch, trim
  reg [79:0] id;
  reg        enrolling, g_s1, cnt_done, t_s1, t_s2, searching, sdone;
  integer    scnt, ecnt, tcnt;
  wire       good_rst_n = por & (good | enrolling);

  initial begin   // power-up state (por starts low; an x->0 edge is not relied on)
    {t_s2, t_s1} = 2'b00; enrolling = 1'b0; ecnt = 0; id_valid = 1'b0; id = 80'd0;
    searching = 1'b0; sdone = 1'b0; tcnt = 0; g_s1 = 1'b0; scnt = 0; cnt_done = 1'b0;
  end

  always @(posedge clk or negedge good_rst_n)
    if (!good_rst_n) begin
      g_s1 <= 1'b0; scnt <= 0; cnt_done <= 1'b0;
    end else begin
      g_s1 <= 1'b1;
      if (g_s1 && !cnt_done) begin
        scnt <= scnt + 1;
        if (scnt == STRETCH_CYCLES - 2) cnt_done <= 1'b1;
      end
    end

  function [79:0] make_id(input integer sd);
    integer k, s, c;
    real    ic[0:15];
    real    mg[0:3];
    real    x;
    begin
      s = sd;
      for (k = 0; k < 4; k = k + 1) mg[k] = 0.0;
      for (k = 0; k < 16; k = k + 1) begin
        ic[k] = 1.0 + SIGMA_CELL * ($dist_normal(s, 0, 1000000) / 1000000.0);
        mg[k / 4] = mg[k / 4] + ic[k] / 4.0;
      end
      for (k = 0; k < 16; k = k + 1) begin
        x = 16.0 * (ic[k] - mg[k / 4]);
        c = $rtoi(x + 1000.5) - 1000;                 // round half up
        if (c > 15) c = 15;
        if (c < -15) c = -15;
        make_id[5 * k +: 5] = mgray_enc(c + 15);
      end
    end
  endfunction

  function integer search_code(input real v);
    integer c;
    begin
      // largest code whose (rail-good) falling trip is <= v
      c = lin(TRIM_CAL) + $rtoi((v - TRIP_FALL_V) / TRIM_LSB_V + 1000.0) - 1000;
      search_code = to_store((c < 0) ? 0 : (c > LIN_MAX) ? LIN_MAX : c);
    end
  endfunction

  // serial write handshake (value captured at scs_n rising)
  reg        wr_req;
  reg [10:0] wr_val;

  always @(posedge clk or negedge por)
    if (!por) begin
      {t_s2, t_s1} <= 2'b00;
      enrolling <= 1'b0; ecnt <= 0; id_valid <= 1'b0; id <= 80'd0;
      searching <= 1'b0; sdone <= 1'b0; tcnt <= 0;
    end else begin
      {t_s2, t_s1} <= {t_s1, tm_trim};
      if (t_s2 && !sdone) begin                        // trim search (aborts enrolment)
        enrolling <= 1'b0; ecnt <= 0;
        searching <= 1'b1;
        tcnt <= tcnt + 1;
        if (tcnt + 1 >= TRIM_SEARCH_CYCLES) begin
          trim <= search_code(vdd_v);
          searching <= 1'b0; sdone <= 1'b1; tcnt <= 0;
        end
      end else if (!t_s2) begin
        sdone <= 1'b0;
        if (enrolling) begin
          ecnt <= ecnt + 1;
          if (ecnt + 1 >= ENROL_CYCLES) begin
            enrolling <= 1'b0; id_valid <= 1'b1; id <= make_id(SEED);
          end
        end else if (g_s1 && !id_valid) begin
          enrolling <= 1'b1; ecnt <= 0;
        end
      end
    end

  // trim store: reset on power-good loss, serial write at scs_n rising
  always @(negedge por) trim <= TRIM_INIT[10:0];
  initial trim = TRIM_INIT[10:0];
  always @(posedge wr_req) trim <= wr_val;

  // ---------------------------------------------------------------- rst_n
  wire rst_rel = good & cnt_done & id_valid & ~tm_trim;
  assign rst_n = (vdd_v < VDD_RST_HOLD_V) ? 1'bx : rst_rel;

  // ---------------------------------------------------------- serial port
  wire        sp_rst = scs_n | ~por;
  wire [92:0] frame = {id_valid, id_valid, trim, id};   // id_ok = id_valid in the model
  reg  [6:0]  bcnt;
  reg  [92:0] sr;
  initial begin bcnt = 7'd0; sr = 93'd0; end

  always @(posedge sclk or posedge sp_rst)
    if (sp_rst) bcnt <= 7'd0;
    else if (bcnt != 7'd127) bcnt <= bcnt + 7'd1;

  always @(posedge sclk)
    sr <= (bcnt == 7'd0) ? {frame[91:0], sdi} : {sr[91:0], sdi};

  initial wr_req = 1'b0;
  always @(posedge scs_n)
    if (por && bcnt == 7'd12 && sr[11]) begin
      wr_val = (sr[10:6] > 5'd16) ? {5'd16, sr[5:0]} : sr[10:0];   // T clamped to 16
      wr_req = 1'b1;
      #0.001 wr_req = 1'b0;
    end

  assign sdo = ~scs_n & ((bcnt == 7'd0) ? frame[92] : sr[92]);
endmodule
