// purse_sup3v3_ctrl -- digital controller of the purse_sup3v3 supervisor + PUF.
// (docs/architecture.md items 5, 6, 9, 10; docs/hand_analysis.md H13-H16.)
// Verilog-2005, synthesizable, no delays, Verilator 2-state friendly.
//
// Clocks/resets
//   clk    40 kHz RC timebase, enabled by osc_en (may stop while idle).
//   por_n  async active-low reset (vddl power-good): all state reset, trim
//          store = TRIM_INIT (default mid code {8, 32}), id_valid = 0, rst_rel = 0.
//   sclk   serial-port clock, asynchronous to clk (see "Serial port").
//
// Trim store: 11 bits v = {T[4:0], F[5:0]}: tcount = min(T, 16) thermometer cells
//   (cells 0..tcount-1) and fine = F (0..63, two units of range at every T, so
//   the fine DAC bridges a thermometer step of up to 2 units whatever the unit
//   cell's mismatch).  Outside a sequence the DAC outputs are decode(trim)
//   (combinational from the store).
//
// Reset stretch: `good` is synchronised by one flop cleared asynchronously by
//   good = 0 (g_s1); the stretch counter, also cleared asynchronously by
//   good = 0, counts while g_s1 = 1.  cnt_done rises on the STRETCH_CYCLES-th
//   clk rising edge after good rises (edge 1 sets g_s1; +-1 period when the
//   rise is close to an edge).  rst_rel = good & cnt_done & id_valid &
//   ~tm_trim: good = 0 drops it combinationally (no clock needed) and
//   restarts the count.  During enrolment the comparator is the null
//   detector, so `good` toggles with the measurement: the counter's clear is
//   masked while enrolling (reset is held asserted all the while by
//   id_valid = 0); a brown-out inside the ~44 ms enrolment is seen only when
//   it ends.
//   osc_en = 0 only when idle: good = 1, tm_trim = 0, no sequence, id_valid,
//   cnt_done and no serial write pending; it is combinational, so good = 0
//   (or tm_trim = 1, or a serial write) restarts the oscillator without a
//   clock edge.
//
// Sequencer (one SAR engine): each comparator decision applies a DAC state at
//   edge e0, waits DEC_CYCLES periods, samples cmp at e0+DEC_CYCLES (cmp_q,
//   which also resynchronises the async comparator) and decides at
//   e0+DEC_CYCLES+1, the same edge that applies the next state: DEC_CYCLES+1
//   periods per decision.  A trial above the search limit is rejected in one
//   period without a comparator decision (pedestal trials 9..15 after j = 8;
//   trim count trials 17..31).
//   Enrolment (IDLE, id_valid = 0, good synchronised, tm_trim = 0):
//   hyst_dis = 1 and cal_n = 0: the trim DAC's reference diodes run on 7 of
//   their 16 strings, so every unit and fine current is 16/7 times its trim
//   value and the pedestal search reaches the balance at every operating
//   supply (docs/hand_analysis.md H14).  For group g = 0..3 (cells 4g..4g+3,
//   pedestal from the other 12 cells, thermometer in the order 4g+4, 4g+5,
//   ... modulo 16):
//     (a) pedestal: 4-bit SAR, largest j in 0..12 with cmp = 1 for j pedestal
//         cells, fine = 48;
//     (b) per cell k = 0..3: 6-bit SAR, largest f in 0..63 with cmp = 1 for
//         the j pedestal cells + cell 4g+k, fine = f -> f_k;
//     (c) 4 cycles: code_k = sat15(floor((sum_f - 4*f_k + 4) / 8)) (half the
//         difference to the group mean, round half up), encoded with the
//         modified Gray table (purse_sup3v3_enc) and shifted into id from
//         the top: id[5c+4:5c] = enc(code of cell c).
//   Then the DAC goes back to the trim store, hyst_dis to 0 and cal_n to 1,
//   `good` stays masked for DEC_CYCLES more periods (comparator and glitch
//   filter settle from the last measurement state), then id_valid = 1.
//   112 decisions (4 x (4 + 4 x 6)), 1904 + 33 periods at DEC_CYCLES = 16
//   (50 ms at 40 kHz; spec enrol_time max 100 ms).
//   id_ok (serial frame): 1 when the ID is a measurement; 0 when a pedestal
//   search ended at either limit (j = 0 or 12: the balance outside the
//   search's reach) or more than SAT_MAX cells saturated (f_k at 0 or 63, or
//   a code clipped to +-15).  id_valid rises either way (the supervisor runs
//   on); an ID read with id_ok = 0 is not a fingerprint.
//   Trim search (tm_trim = 1, synchronised; aborts an enrolment; ignores
//   good; tester holds VDD = 3.000 V): (a) 5-bit SAR for the largest T in
//   0..16 with cmp = 1 at fine = 0, then (b) 6-bit SAR for the largest F in
//   0..63 with cmp = 1 at T cells; {T, F} is stored in the trim store; then
//   waits for tm_trim = 0.  (A single SAR over a linear code T*32 + F with
//   F < 32 missed the target whenever cell T was larger than one unit: the
//   step from (T-1, 31) to (T, 0) jumped over it.)
//   rst_rel = 0 while tm_trim = 1.  hyst_dis = 1 during the search, so the
//   hysteresis switch stays in its rail-good state: the trim sets the falling trip.
//
// Serial port (SPI-like, mode 0 framing, MSB first, no clk needed to read):
//   frame[92:0] = {id_valid, id_ok, trim[10:0], id[79:0]} (id bit 0 = cell 0
//   bit 0).
//   scs_n low selects.  Before the first sclk rising edge sdo = frame[92];
//   each sclk rising edge shifts the frame (the first edge loads
//   frame[91:0] and sdi) and shifts sdi in at the bottom, so after edge n sdo
//   shows frame bit 92-n.  The host samples sdo before each rising edge
//   (e.g. on the falling edge) and changes sdi after it.  sdo = 0 while
//   scs_n = 1.  Read: 93 clocks.  Write: exactly 12 clocks with bits
//   1, v[10], ..., v[0]; on scs_n rising the 11-bit v (T clamped to 16) is
//   handed to the clk domain (toggle + 2-flop synchroniser; osc_en = 1 while
//   pending) and written to the trim store a few clk periods later.  Any
//   other count, or a first bit 0, writes nothing.  The frame is read from
//   the live registers: read it only while no sequence runs (id_valid = 1,
//   tm_trim = 0), and leave >= 4 clk periods between writes.
//   The scs_n-rising capture reads the sclk bit counter that the same edge
//   clears asynchronously: a normal flop-to-flop hold path (clear-to-Q >
//   hold), race-free in simulation through non-blocking assignments.
module purse_sup3v3_ctrl #(
    parameter        STRETCH_CYCLES = 8000,    // 2 .. 65535
    parameter        DEC_CYCLES     = 16,      // 1 .. 255
    parameter [10:0] TRIM_INIT      = 11'd544, // trim store {T, F} after por_n (544 = {8, 32}), T <= 16
    parameter        SAT_MAX        = 1        // saturated cells an ID may hold and keep id_ok
) (
    input  wire        clk,
    input  wire        por_n,
    input  wire        good,
    input  wire        cmp,
    input  wire        tm_trim,
    input  wire        scs_n,
    input  wire        sclk,
    input  wire        sdi,
    output wire        rst_rel,
    output wire        osc_en,
    output wire        hyst_dis,
    output wire        cal_n,
    output wire [15:0] cell_en,
    output wire [5:0]  fine,
    output wire        sdo,
    output reg         id_valid
);
  localparam [10:0] TRIM_MID = TRIM_INIT;  // reset value of the trim store (default mid code {8, 32})
  localparam [15:0] STRETCH_M2 = STRETCH_CYCLES - 2;
  localparam [7:0]  DEC_N = DEC_CYCLES;

  localparam [1:0] S_IDLE = 2'd0, S_ENROL = 2'd1, S_TRIM = 2'd2, S_TDONE = 2'd3;
  localparam [1:0] PH_PED = 2'd0, PH_CELL = 2'd1, PH_POST = 2'd2, PH_END = 2'd3;

  // ---------------------------------------------------------------- helpers
  function [15:0] therm16;  // n ones from bit 0, n = 0..16
    input [4:0] n;
    integer i;
    begin
      for (i = 0; i < 16; i = i + 1) therm16[i] = (i < n);
    end
  endfunction

  function [15:0] ped16;  // pedestal of group g: j cells in the order 4g+4, 4g+5, ... (mod 16)
    input [1:0] g;
    input [3:0] jj;
    reg   [31:0] t;
    integer i;
    begin
      t = 32'd0;
      for (i = 0; i < 12; i = i + 1) t[i + 4] = (i < jj);
      t = {t[15:0], t[15:0]} << (4 * g);
      ped16 = t[31:16];
    end
  endfunction

  function [10:0] clamp_t;  // {min(T, 16), F}
    input [10:0] v;
    begin
      clamp_t = (v[10:6] > 5'd16) ? {5'd16, v[5:0]} : v;
    end
  endfunction

  function [21:0] decode;  // {cells, fine} of trim value v = {T, F}, T <= 16
    input [10:0] v;
    begin
      decode = {therm16(v[10:6]), v[5:0]};
    end
  endfunction

  // ------------------------------------------------------- reset stretch
  reg  [1:0] state;
  wire       enrolling = (state == S_ENROL);
  wire       good_rst_n = por_n & (good | enrolling);
  reg        g_s1;
  reg [15:0] scnt;
  reg        cnt_done;

  always @(posedge clk or negedge good_rst_n)
    if (!good_rst_n) g_s1 <= 1'b0;
    else g_s1 <= 1'b1;

  always @(posedge clk or negedge good_rst_n)
    if (!good_rst_n) begin
      scnt <= 16'd0;
      cnt_done <= 1'b0;
    end else if (g_s1 && !cnt_done) begin
      scnt <= scnt + 16'd1;
      if (scnt == STRETCH_M2) cnt_done <= 1'b1;
    end

  // ------------------------------------------------------- synchronisers
  reg t_s1, t_s2;  // tm_trim
  always @(posedge clk or negedge por_n)
    if (!por_n) {t_s2, t_s1} <= 2'b00;
    else {t_s2, t_s1} <= {t_s1, tm_trim};

  // serial write handshake (wr_tgl lives in the scs_n domain)
  reg        wr_tgl;
  reg [10:0] wr_data;
  reg w_s1, w_s2, wr_ack;
  always @(posedge clk or negedge por_n)
    if (!por_n) {w_s2, w_s1} <= 2'b00;
    else {w_s2, w_s1} <= {w_s1, wr_tgl};

  // --------------------------------------------------------- sequencer
  reg  [10:0] trim;
  reg  [79:0] id;
  reg  [1:0]  ph;
  reg  [1:0]  grp;
  reg  [1:0]  k;
  reg  [3:0]  j;
  reg  [5:0]  acc;
  reg  [3:0]  bitn;
  reg  [7:0]  wcnt;
  reg         skip;
  reg         cmp_q;
  reg  [23:0] fs;      // f_k of the group, k = 0 at [5:0] after the 4th
  reg  [7:0]  sum_f;
  reg         id_ok;
  reg  [4:0]  nsat;
  reg  [15:0] dac_cells;
  reg  [5:0]  dac_fine;

  // settling after enrolment: DAC back at the trim store, hysteresis on,
  // `good` still masked for DEC_CYCLES periods (comparator + glitch filter)
  wire settling = enrolling && (ph == PH_END);
  // sampling edge of a comparator decision (wcnt runs in a search / settle)
  wire dec_smp = (wcnt == 8'd1) && !settling;

  // code of the cell at fs[5:0]
  wire signed [10:0] cx = $signed({3'b000, sum_f}) - $signed({3'b000, fs[5:0], 2'b00});
  wire signed [10:0] cy = (cx + 11'sd4) >>> 3;
  wire        [4:0]  code5 = (cy > 11'sd15) ? 5'd15 : (cy < -11'sd15) ? 5'b10001 : cy[4:0];
  // the cell at fs[5:0] saturated: its SAR at a rail, or its code clipped
  wire        sat_now = (cy > 11'sd15) || (cy < -11'sd15) || (fs[5:0] == 6'd0) || (fs[5:0] == 6'd63);
  wire        [4:0]  word;

  purse_sup3v3_enc u_enc (.code(code5), .word(word));

  // DAC state of a search context
  function [21:0] dac_of;
    input [1:0] st;
    input [1:0] p;
    input [1:0] g;
    input [1:0] kk;
    input [3:0] jj;
    input [5:0] t;
    input [4:0] tt;   // trim search, fine phase: the count T found
    begin
      if (st == S_TRIM) dac_of = (p == PH_PED) ? {therm16(t[4:0]), 6'd0} : {therm16(tt), t[5:0]};
      else if (p == PH_PED) dac_of = {ped16(g, t[3:0]), 6'd48};
      else dac_of = {ped16(g, jj) | (16'd1 << {g, kk}), t[5:0]};
    end
  endfunction

  function [5:0] limit_of;
    input [1:0] st;
    input [1:0] p;
    begin
      if (st == S_TRIM) limit_of = (p == PH_PED) ? 6'd16 : 6'd63;
      else if (p == PH_PED) limit_of = 6'd12;
      else limit_of = 6'd63;
    end
  endfunction

  wire [21:0] dac_trim = decode(trim);

  // next-state logic (combinational) + register bank
  reg [1:0]  n_st, n_ph;
  reg [1:0]  n_grp;
  reg        n_skip, n_cmp_q, n_id_valid, n_wr_ack, n_id_ok;
  reg [1:0]  n_k;
  reg [4:0]  n_nsat;
  reg [3:0]  n_j, n_bitn;
  reg [5:0]  n_acc, trial, n_trial, res_acc;
  reg [7:0]  n_wcnt;
  reg [23:0] n_fs;
  reg [7:0]  n_sum_f;
  reg [15:0] n_dac_cells;
  reg [5:0]  n_dac_fine;
  reg [10:0] n_trim;
  reg [79:0] n_id;
  reg        apply;
  reg        hyst_q;  // registered hyst_dis (glitch-free)
  reg        cal_q;   // registered enrolment scale (cal_n = ~cal_q, glitch-free)
  reg [21:0] dac_n;

  always @(*) begin
    n_st = state;
    n_ph = ph;
    n_grp = grp;
    n_k = k;
    n_j = j;
    n_acc = acc;
    n_bitn = bitn;
    n_wcnt = (wcnt != 8'd0) ? wcnt - 8'd1 : 8'd0;
    n_skip = skip;
    n_cmp_q = dec_smp ? cmp : cmp_q;
    n_fs = fs;
    n_sum_f = sum_f;
    n_dac_cells = dac_cells;
    n_dac_fine = dac_fine;
    n_trim = trim;
    n_id = id;
    n_id_valid = id_valid;
    n_id_ok = id_ok;
    n_nsat = nsat;
    n_wr_ack = wr_ack;
    apply = 1'b0;
    trial = acc | (6'd1 << bitn);
    res_acc = (cmp_q && !skip) ? trial : acc;

    // serial trim write (clk side of the handshake)
    if (w_s2 != wr_ack) begin
      n_wr_ack = w_s2;
      n_trim = clamp_t(wr_data);
    end

    case (state)
      S_IDLE: begin
        if (t_s2) begin
          n_st = S_TRIM; n_ph = PH_PED; n_acc = 6'd0; n_bitn = 4'd4; apply = 1'b1;
        end else if (g_s1 && !id_valid) begin
          n_st = S_ENROL; n_ph = PH_PED; n_grp = 2'd0;
          n_acc = 6'd0; n_bitn = 4'd3; apply = 1'b1;
          n_sum_f = 8'd0; n_id_ok = 1'b1; n_nsat = 5'd0;
        end
      end
      S_TDONE: if (!t_s2) n_st = S_IDLE;
      S_TRIM: if (wcnt == 8'd0) begin
        if (bitn == 4'd0 && ph == PH_PED) begin     // count T found: fine search at T
          n_trim = {res_acc[4:0], 6'd0};
          n_ph = PH_CELL; n_acc = 6'd0; n_bitn = 4'd5; apply = 1'b1;
        end else if (bitn == 4'd0) begin
          n_trim = {trim[10:6], res_acc[5:0]};
          n_st = S_TDONE;
        end else begin
          n_acc = res_acc; n_bitn = bitn - 4'd1; apply = 1'b1;
        end
      end
      default: begin  // S_ENROL
        if (t_s2) begin
          n_st = S_TRIM; n_ph = PH_PED; n_acc = 6'd0; n_bitn = 4'd4; apply = 1'b1;
        end else if (ph == PH_POST) begin
          n_id = {word, id[79:5]};
          n_fs = {fs[5:0], fs[23:6]};
          n_k = k + 2'd1;
          n_nsat = nsat + {4'd0, sat_now};
          if (k == 2'd3) begin
            if (grp != 2'd3) begin
              n_grp = grp + 2'd1; n_ph = PH_PED;
              n_acc = 6'd0; n_bitn = 4'd3; apply = 1'b1;
              n_sum_f = 8'd0;
            end else begin
              n_ph = PH_END; n_wcnt = DEC_N;
              n_dac_cells = dac_trim[21:6]; n_dac_fine = dac_trim[5:0];
              if (n_nsat > SAT_MAX) n_id_ok = 1'b0;
            end
          end
        end else if (ph == PH_END) begin
          if (wcnt == 8'd0) begin
            n_st = S_IDLE; n_id_valid = 1'b1;
          end
        end else if (wcnt == 8'd0) begin
          if (bitn != 4'd0) begin
            n_acc = res_acc; n_bitn = bitn - 4'd1; apply = 1'b1;
          end else if (ph == PH_PED) begin
            n_j = res_acc[3:0]; n_ph = PH_CELL; n_k = 2'd0;
            n_acc = 6'd0; n_bitn = 4'd5; apply = 1'b1;
            if (res_acc[3:0] == 4'd0 || res_acc[3:0] == 4'd12) n_id_ok = 1'b0;  // at a limit
          end else begin  // PH_CELL: f_k found
            n_fs = {res_acc[5:0], fs[23:6]};
            n_sum_f = sum_f + {2'b00, res_acc[5:0]};
            if (k == 2'd3) begin
              n_ph = PH_POST; n_k = 2'd0;
            end else begin
              n_k = k + 2'd1; n_acc = 6'd0; n_bitn = 4'd5; apply = 1'b1;
            end
          end
        end
      end
    endcase

    n_trial = n_acc | (6'd1 << n_bitn);
    dac_n = dac_of(n_st, n_ph, n_grp, n_k, n_j, n_trial, n_trim[10:6]);
    if (apply) begin
      if (n_trial > limit_of(n_st, n_ph)) begin
        n_skip = 1'b1;
        n_wcnt = 8'd0;
      end else begin
        n_dac_cells = dac_n[21:6];
        n_dac_fine = dac_n[5:0];
        n_skip = 1'b0;
        n_wcnt = DEC_N;
      end
    end
  end

  always @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      state <= S_IDLE;
      ph <= PH_PED;
      grp <= 2'd0;
      k <= 2'd0;
      j <= 4'd0;
      acc <= 6'd0;
      bitn <= 4'd0;
      wcnt <= 8'd0;
      skip <= 1'b0;
      cmp_q <= 1'b0;
      fs <= 24'd0;
      sum_f <= 8'd0;
      id_ok <= 1'b0;
      nsat <= 5'd0;
      dac_cells <= 16'd0;
      dac_fine <= 6'd0;
      trim <= TRIM_MID;
      id <= 80'd0;
      id_valid <= 1'b0;
      wr_ack <= 1'b0;
      hyst_q <= 1'b0;
      cal_q <= 1'b0;
    end else begin
      state <= n_st;
      ph <= n_ph;
      grp <= n_grp;
      k <= n_k;
      j <= n_j;
      acc <= n_acc;
      bitn <= n_bitn;
      wcnt <= n_wcnt;
      skip <= n_skip;
      cmp_q <= n_cmp_q;
      fs <= n_fs;
      sum_f <= n_sum_f;
      dac_cells <= n_dac_cells;
      dac_fine <= n_dac_fine;
      trim <= n_trim;
      id <= n_id;
      id_valid <= n_id_valid;
      id_ok <= n_id_ok;
      nsat <= n_nsat;
      wr_ack <= n_wr_ack;
      hyst_q <= ((n_st == S_ENROL) && (n_ph != PH_END)) || (n_st == S_TRIM);
      cal_q <= (n_st == S_ENROL) && (n_ph != PH_END);
    end
  end

  // ------------------------------------------------------------ outputs
  wire        seq = (state == S_ENROL) || (state == S_TRIM);
  assign cell_en  = seq ? dac_cells : dac_trim[21:6];
  assign fine     = seq ? dac_fine : dac_trim[5:0];
  assign hyst_dis = hyst_q;
  assign cal_n    = ~cal_q;
  assign rst_rel  = good & por_n & cnt_done & id_valid & ~tm_trim;
  assign osc_en   = ~(good & por_n & ~tm_trim & (state == S_IDLE) & id_valid & cnt_done
                      & (wr_tgl == wr_ack));

  // -------------------------------------------------------- serial port
  wire        sp_rst = scs_n | ~por_n;
  wire [92:0] frame = {id_valid, id_ok, trim, id};
  reg  [6:0]  bcnt;
  reg  [92:0] sr;

  always @(posedge sclk or posedge sp_rst)
    if (sp_rst) bcnt <= 7'd0;
    else if (bcnt != 7'd127) bcnt <= bcnt + 7'd1;

  always @(posedge sclk)
    sr <= (bcnt == 7'd0) ? {frame[91:0], sdi} : {sr[91:0], sdi};

  always @(posedge scs_n or negedge por_n)
    if (!por_n) begin
      wr_tgl <= 1'b0;
      wr_data <= 11'd0;
    end else if (bcnt == 7'd12 && sr[11]) begin
      wr_tgl <= ~wr_tgl;
      wr_data <= sr[10:0];
    end

  assign sdo = ~scs_n & ((bcnt == 7'd0) ? frame[92] : sr[92]);
endmodule
