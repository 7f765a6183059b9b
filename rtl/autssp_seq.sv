// Start-up sequencer and band search.
//
// After the bias wait the filter is precharged to VMID and held there while a binary
// search over BAND counts DIV against REFD for each trial code. The FLL then acquires alone
// with its narrow dead zone until its count is right and FLLACT stays quiet, VLO or VHI
// may step the band towards mid-range, and the sampler loop takes over for the lock wait.
// Every wait that depends on the analog loop has a time-out that ends in CAL_FAIL.
`timescale 1ps/1ps

module autssp_seq #(
  // the start-up bench's times at slow, doubled: bias 172.0 ns, precharge 40.7 ns
  parameter int BIAS_CYCLES        = 87,
  parameter int PRECHARGE_CYCLES   = 21,
  parameter int SETTLE_CYCLES      = 4,
  parameter int SEARCH_WINDOW      = 100,
  parameter int SEARCH_TOLERANCE   = 16,
  parameter int FLL_WINDOW         = 16,
  parameter int FLL_TIMEOUT        = 500,
  parameter int CHECK_CYCLES       = 3,
  parameter int RETRIES            = 2,
  parameter int LOCK_TIMEOUT       = 500,
  parameter int COUNT_WIDTH        = 10
) (
  input  logic                   rst_n,
  input  logic                   REFD,
  input  logic                   enable,
  input  logic                   restart,
  input  logic                   auto_relock,
  input  logic                   band_force,
  input  logic [5:0]             forced_band,
  input  logic [COUNT_WIDTH-1:0] delta,
  input  logic                   VLO,
  input  logic                   VHI,
  input  logic                   read_valid,
  input  logic                   read_value,
  input  logic                   lock_ready,
  input  logic                   loss,
  output logic [5:0]             BAND,
  output logic                   HOLD,
  output logic                   FLLEN,
  output logic                   DZW,
  output logic                   SSEN,
  output logic                   WINEN,
  output logic                   LOCK,
  output logic                   done,
  output logic                   fail,
  output logic                   lockdet_enable,
  output logic                   locked
);

  typedef enum logic [3:0] {
    IDLE, BIAS, PRECHARGE, SETTLE, MEASURE, PICK, FLL, CHECK, LOCK_WAIT, LOCKED, FAILED
  } state_t;

  localparam int TIMER_BITS  = 10;
  localparam int K_BITS      = $clog2(SEARCH_WINDOW + 1);
  localparam int FLL_K_BITS  = $clog2(FLL_WINDOW + 1);

  state_t                 state;
  logic [TIMER_BITS-1:0]  timer;
  logic                   bias_ready;

  // search
  logic [5:0]             prefix;
  logic [2:0]             bit_index;
  logic                   extra;
  logic [K_BITS-1:0]      k;
  logic [COUNT_WIDTH-1:0] c;
  logic                   fast_valid;
  logic [5:0]             fast_code;
  logic [K_BITS-1:0]      fast_dev;
  logic [K_BITS-1:0]      fast_k;
  logic                   slow_valid;
  logic [5:0]             slow_code;
  logic [K_BITS-1:0]      slow_dev;
  logic [K_BITS-1:0]      slow_k;

  // FLL retries
  logic [1:0]             retries;

  // one measuring cycle of the search
  logic [K_BITS-1:0]      k_next;
  logic [COUNT_WIDTH-1:0] c_next;
  logic [COUNT_WIDTH-1:0] k_wide;
  logic                   judged_fast;
  logic                   judged_slow;
  logic [5:0]             prefix_next;

  assign k_next      = k + 1'b1;
  assign c_next      = c + delta;
  assign k_wide      = COUNT_WIDTH'(k_next);
  assign judged_fast = (c_next >= k_wide + 2) ||
                       (k_next == K_BITS'(SEARCH_WINDOW) && c_next >= k_wide);
  assign judged_slow = (c_next + 2 <= k_wide) ||
                       (k_next == K_BITS'(SEARCH_WINDOW) && c_next < k_wide);
  assign prefix_next = judged_fast ? BAND : prefix;

  // distance of the count from the cycles elapsed, saturated to the window's width
  logic [COUNT_WIDTH-1:0] distance;
  logic [K_BITS-1:0]      distance_short;

  assign distance       = judged_fast ? c_next - k_wide : k_wide - c_next;
  assign distance_short = (distance > COUNT_WIDTH'({K_BITS{1'b1}})) ? {K_BITS{1'b1}}
                                                                     : distance[K_BITS-1:0];

  // nearer of the last fast and the last slow trial: df/kf against ds/ks
  logic [2*K_BITS-1:0]           fast_weight;
  logic [2*K_BITS-1:0]           slow_weight;
  logic                          pick_fast;
  logic [5:0]                    pick_code;
  logic [K_BITS-1:0]             pick_dev;
  logic [K_BITS-1:0]             pick_k;
  logic                          pick_far;

  assign fast_weight = fast_dev * slow_k;
  assign slow_weight = slow_dev * fast_k;
  assign pick_fast   = fast_valid && (!slow_valid || fast_weight <= slow_weight);
  assign pick_code   = pick_fast ? fast_code : slow_code;
  assign pick_dev    = pick_fast ? fast_dev : slow_dev;
  assign pick_k      = pick_fast ? fast_k : slow_k;
  assign pick_far    = (pick_dev * SEARCH_TOLERANCE) > pick_k;

  // FLL runs: cycles in a row with one DIV edge each, and with FLLACT quiet
  logic [FLL_K_BITS:0]    fll_one_run;
  logic [FLL_K_BITS-1:0]  fll_quiet_run;
  logic                   fll_settled;

  assign fll_settled = (fll_one_run == (FLL_K_BITS+1)'(2 * FLL_WINDOW)) &&
                       (fll_quiet_run == FLL_K_BITS'(FLL_WINDOW));

  always_ff @(posedge REFD or negedge rst_n) begin
    if (!rst_n) begin
      state        <= BIAS;
      timer        <= '0;
      bias_ready   <= 1'b0;
      BAND         <= 6'd63;
      prefix       <= '0;
      bit_index    <= '0;
      extra        <= 1'b0;
      k            <= '0;
      c            <= '0;
      fast_valid   <= 1'b0;
      fast_code    <= '0;
      fast_dev     <= '0;
      fast_k       <= '0;
      slow_valid   <= 1'b0;
      slow_code    <= '0;
      slow_dev     <= '0;
      slow_k       <= '0;
      retries      <= '0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      fail <= 1'b0;
      timer <= timer + 1'b1;

      if (!enable) begin
        state <= IDLE;
        done  <= 1'b0;
      end else if (restart) begin
        if (bias_ready) state <= PRECHARGE;
        else            state <= BIAS;
        timer <= '0;
        done  <= 1'b0;
      end else begin
        case (state)
          IDLE: ;

          BIAS:
            if (timer == TIMER_BITS'(BIAS_CYCLES - 1)) begin
              bias_ready <= 1'b1;
              state      <= PRECHARGE;
              timer      <= '0;
            end

          // precharge, then the first trial code
          PRECHARGE:
            if (timer == TIMER_BITS'(PRECHARGE_CYCLES - 1)) begin
              retries    <= '0;
              fast_valid <= 1'b0;
              slow_valid <= 1'b0;
              if (band_force) begin
                BAND  <= forced_band;
                state <= FLL;
                timer <= '0;
              end else begin
                prefix    <= '0;
                bit_index <= 3'd5;
                extra     <= 1'b0;
                BAND      <= 6'b100000;
                state     <= SETTLE;
                timer     <= '0;
              end
            end

          SETTLE:
            if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
              k     <= '0;
              c     <= '0;
              state <= MEASURE;
            end

          // A trial ends as soon as its count is decisive: two counts above or below
          // the cycles elapsed cannot come from quantisation alone.
          MEASURE:
            if (judged_fast || judged_slow) begin
              if (judged_fast) begin
                fast_valid <= 1'b1;
                fast_code  <= BAND;
                fast_dev   <= distance_short;
                fast_k     <= k_next;
              end else begin
                slow_valid <= 1'b1;
                slow_code  <= BAND;
                slow_dev   <= distance_short;
                slow_k     <= k_next;
              end
              prefix <= prefix_next;
              timer  <= '0;
              if (extra) begin
                state <= PICK;
              end else if (bit_index == 0) begin
                // Every trial read slow: code 0 is the one candidate never tried.
                if (judged_fast || fast_valid) begin
                  state <= PICK;
                end else begin
                  extra <= 1'b1;
                  BAND  <= 6'd0;
                  state <= SETTLE;
                end
              end else begin
                bit_index <= bit_index - 1'b1;
                BAND      <= prefix_next | (6'd1 << (bit_index - 1'b1));
                state     <= SETTLE;
              end
            end else begin
              k <= k_next;
              c <= c_next;
            end

          PICK: begin
            BAND  <= pick_code;
            timer <= '0;
            if (pick_far) begin
              state <= FAILED;
              fail  <= 1'b1;
            end else begin
              state <= FLL;
            end
          end

          // The FLL has settled when the last 32 cycles each held one DIV edge and the
          // last 16 kept FLLACT quiet behind the narrow dead zone. A right count alone
          // allows an error of several percent, far more than the sampler loop captures.
          FLL:
            if (timer == TIMER_BITS'(FLL_TIMEOUT - 1)) begin
              state <= FAILED;
              fail  <= 1'b1;
            end else if (fll_settled) begin
              state <= CHECK;
              timer <= '0;
            end

          // VLO: the band is too fast for mid-range control, so step to a slower code.
          // A forced band is never stepped.
          CHECK:
            if (timer == TIMER_BITS'(CHECK_CYCLES - 1)) begin
              timer <= '0;
              if ((VLO || VHI) && !band_force) begin
                if (retries == 2'(RETRIES) || (VLO && BAND == 6'd63) ||
                    (!VLO && BAND == 6'd0)) begin
                  state <= FAILED;
                  fail  <= 1'b1;
                end else begin
                  retries <= retries + 1'b1;
                  BAND    <= VLO ? BAND + 1'b1 : BAND - 1'b1;
                  state   <= FLL;
                end
              end else begin
                state <= LOCK_WAIT;
                done  <= 1'b1;
              end
            end

          LOCK_WAIT:
            if (lock_ready) begin
              state <= LOCKED;
            end else if (timer == TIMER_BITS'(LOCK_TIMEOUT - 1)) begin
              state <= FAILED;
              fail  <= 1'b1;
            end

          LOCKED:
            if (loss) begin
              timer <= '0;
              if (auto_relock) begin
                state <= PRECHARGE;
                done  <= 1'b0;
              end else begin
                state <= LOCK_WAIT;
              end
            end

          FAILED: ;

          default: state <= FAILED;
        endcase
      end
    end
  end

  always_ff @(posedge REFD or negedge rst_n) begin
    if (!rst_n) begin
      fll_one_run   <= '0;
      fll_quiet_run <= '0;
    end else if (state != FLL) begin
      fll_one_run   <= '0;
      fll_quiet_run <= '0;
    end else begin
      if (delta != COUNT_WIDTH'(1))
        fll_one_run <= '0;
      else if (fll_one_run != (FLL_K_BITS+1)'(2 * FLL_WINDOW))
        fll_one_run <= fll_one_run + 1'b1;
      if (read_valid && read_value)
        fll_quiet_run <= '0;
      else if (fll_quiet_run != FLL_K_BITS'(FLL_WINDOW))
        fll_quiet_run <= fll_quiet_run + 1'b1;
    end
  end

  // Controls leave through flops so that no decode glitch reaches the analog blocks.
  // WINEN powers vwin only while CHECK reads it: each strobe kicks C2.
  logic hold_state;
  logic fll_state;
  logic sampler_state;

  assign hold_state     = (state == PRECHARGE) || (state == SETTLE) || (state == MEASURE) ||
                          (state == PICK);
  assign fll_state      = (state == FLL) || (state == CHECK) || sampler_state;
  assign sampler_state  = (state == LOCK_WAIT) || (state == LOCKED);
  assign lockdet_enable = sampler_state;
  assign locked         = (state == LOCKED);

  always_ff @(posedge REFD or negedge rst_n) begin
    if (!rst_n) begin
      HOLD  <= 1'b0;
      FLLEN <= 1'b0;
      DZW   <= 1'b0;
      SSEN  <= 1'b0;
      WINEN <= 1'b0;
      LOCK  <= 1'b0;
    end else begin
      HOLD  <= hold_state;
      FLLEN <= fll_state;
      DZW   <= sampler_state;
      SSEN  <= sampler_state;
      WINEN <= (state == CHECK);
      LOCK  <= locked;
    end
  end

endmodule
