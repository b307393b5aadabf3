// tb_common.svh -- shared behavioural model for the purse_sup3v3_ctrl testbenches
// (included inside a TB module after the DUT wires are declared).
//
// Analog side: 16 unit cells with currents icell[k] (unit I_u = 1.0, seeded
// Gaussian mismatch), fine DAC LSB = 1/32 unit; while cal_n = 0 (enrolment)
// every unit and fine current is CAL_SCALE = 16/7 times larger (the reference
// diodes on 7 of their 16 strings).  The comparator compares the sink current
// with the balance current istar, which the supply sets as the core does
// (H3: the trimmed trip 3.000 V at 9 units, 48 mV per unit):
// istar = 9 + (vdd - 3.000 V) / 48 mV + bal_ofs (bal_ofs: the die's own
// offset, in units); cmp = (sink current < istar).  set_vdd() moves vdd.  The filtered
// comparator `good` = rail_ok while the hysteresis is on, and follows the
// comparator (cmp) while the controller disables it for enrolment -- the
// controller must tolerate that.  The clock is an RC oscillator gated by
// osc_en (25 us period, 40 kHz).
real    icell[16];
real    istar;
real    vdd;
real    bal_ofs;
localparam real CAL_SCALE = 16.0 / 7.0;
reg     rail_ok;
integer model_upd;   // bump after changing icell/istar
integer nfail;
integer nedge;       // clk rising edges since time 0

initial begin
  nfail = 0;
  nedge = 0;
  model_upd = 0;
  bal_ofs = 0.0;
  vdd = 3.3;
  istar = 9.0 + (vdd - 3.0) / 0.048;
  rail_ok = 0;
end

function real isink(input [15:0] c, input [5:0] f);
  integer i;
  real s;
  begin
    s = f / 32.0;
    for (i = 0; i < 16; i = i + 1) if (c[i]) s = s + icell[i];
    isink = s;
  end
endfunction

function real balance(input real v);  // balance current (units) at supply v
  balance = 9.0 + (v - 3.0) / 0.048 + bal_ofs;
endfunction

task set_vdd(input real v);
  begin
    vdd = v;
    istar = balance(v);
    model_upd = model_upd + 1;
  end
endtask

function real scale_of(input logic c);  // sink scale for a cal_n level
  scale_of = (c === 1'b0) ? CAL_SCALE : 1.0;
endfunction

always @(cell_en or fine or model_upd or cal_n) cmp = (isink(cell_en, fine) * scale_of(cal_n) < istar);
always @(*) good = rail_ok & (~hyst_dis | cmp);

// gated oscillator
initial clk = 0;
always begin
  if (osc_en === 1'b1) begin
    #12500 clk = 1;
    #12500 clk = 0;
  end else
    @(osc_en);
end
always @(posedge clk) nedge = nedge + 1;

task set_cells(input integer sd, input real sigma);
  integer i, s;
  begin
    s = sd;
    for (i = 0; i < 16; i = i + 1) icell[i] = 1.0 + sigma * ($dist_normal(s, 0, 100000) / 100000.0);
    model_upd = model_upd + 1;
  end
endtask

task check(input bit ok, input [8*64-1:0] what);
  begin
    if (ok) $display("PASS %0s", what);
    else begin
      $display("FAIL %0s (t=%0t)", what, $time);
      nfail = nfail + 1;
    end
  end
endtask

task finish_tb;
  begin
    if (nfail == 0) $display("PASS all (%m)");
    else $display("FAIL %0d check(s)", nfail);
    if (nfail != 0) $fatal(1, "testbench failed");
    $finish;
  end
endtask

// wait for n clk rising edges
task edges(input integer n);
  integer i;
  begin
    for (i = 0; i < n; i = i + 1) @(posedge clk);
  end
endtask

// ---- reference model of the controller's algorithms (ideal, noiseless)
reg [4:0] mgray_tab [0:30];
initial $readmemb("mgray_table.memb", mgray_tab);

function [15:0] therm(input integer n);
  integer i;
  begin
    therm = 0;
    for (i = 0; i < 16; i = i + 1) if (i < n) therm[i] = 1'b1;
  end
endfunction

function [15:0] ped_cells(input integer g, input integer jj);  // cells 4g+4, 4g+5, ... mod 16
  integer i;
  begin
    ped_cells = 0;
    for (i = 0; i < jj; i = i + 1) ped_cells[(4 * g + 4 + i) % 16] = 1'b1;
  end
endfunction

function [21:0] trim_decode(input integer v);  // v = {T, F}: T cells (<= 16), fine F
  integer t;
  begin
    t = (v >> 6) & 31;
    if (t > 16) t = 16;
    trim_decode = {therm(t), 6'(v & 63)};
  end
endfunction

function [4:0] enc_ref(input integer code, input integer which);  // 0 MGRAY 1 GRAY 2 BINARY
  reg [4:0] o;
  begin
    o = 5'(code + 16);
    case (which)
      1: enc_ref = o ^ (o >> 1);
      2: enc_ref = 5'(code);
      default: enc_ref = mgray_tab[code + 15];
    endcase
  end
endfunction

// expected enrolment: decision log (cells, fine) and id
reg [21:0] exp_log [0:255];
integer    exp_extra [0:255];   // extra periods before decision n beyond DEC_CYCLES+1
integer    exp_n;
reg [79:0] exp_id;
integer    exp_code [0:15];
reg        exp_ok;      // expected id_ok
integer    exp_nsat;

task ref_enrol;
  integer g, b, t, jj, kk, f, sum, x, y, fk[0:3], extra, nsat;
  begin
    exp_n = 0;
    extra = 0;
    exp_ok = 1;
    nsat = 0;
    for (g = 0; g < 4; g = g + 1) begin
      jj = 0;
      for (b = 3; b >= 0; b = b - 1) begin
        t = jj | (1 << b);
        if (t <= 12) begin
          exp_log[exp_n] = {ped_cells(g, t), 6'd48};
          exp_extra[exp_n] = extra;
          extra = 0;
          exp_n = exp_n + 1;
          if (isink(ped_cells(g, t), 6'd48) * CAL_SCALE < istar) jj = t;
        end else
          extra = extra + 1;   // rejected trial: one period, no decision
      end
      if (jj == 0 || jj == 12) exp_ok = 0;   // the pedestal search ended at a limit
      sum = 0;
      for (kk = 0; kk < 4; kk = kk + 1) begin
        f = 0;
        for (b = 5; b >= 0; b = b - 1) begin
          t = f | (1 << b);
          exp_log[exp_n] = {ped_cells(g, jj) | (16'd1 << (4 * g + kk)), 6'(t)};
          exp_extra[exp_n] = extra;
          extra = 0;
          exp_n = exp_n + 1;
          if (isink(ped_cells(g, jj) | (16'd1 << (4 * g + kk)), 6'(t)) * CAL_SCALE < istar) f = t;
        end
        fk[kk] = f;
        sum = sum + f;
      end
      for (kk = 0; kk < 4; kk = kk + 1) begin
        x = sum - 4 * fk[kk];
        y = (x + 4) >>> 3;
        if (y > 15 || y < -15 || fk[kk] == 0 || fk[kk] == 63) nsat = nsat + 1;
        if (y > 15) y = 15;
        if (y < -15) y = -15;
        exp_code[4 * g + kk] = y;
        exp_id[5 * (4 * g + kk) +: 5] = enc_ref(y, 0);
      end
      extra = 4;   // 4 encoding periods before the next group's pedestal
    end
    if (nsat > 1) exp_ok = 0;   // more than SAT_MAX saturated cells
    exp_nsat = nsat;
  end
endtask

// expected trim search result (same two SARs, ideal comparator): the largest
// count T <= 16 with the balance below istar at fine 0, then the largest F at T
function integer ref_trim;
  integer v, b, t, f;
  begin
    v = 0;
    for (b = 4; b >= 0; b = b - 1) begin
      t = v | (1 << b);
      if (t <= 16 && isink(therm(t), 6'd0) < istar) v = t;
    end
    f = 0;
    for (b = 5; b >= 0; b = b - 1) begin
      t = f | (1 << b);
      if (isink(therm(v), 6'(t)) < istar) f = t;
    end
    ref_trim = 64 * v + f;
  end
endfunction
