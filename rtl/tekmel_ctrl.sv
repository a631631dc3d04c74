// Tekmel control logic

module tekmel_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fmon,
  input  logic       vc_high,
  input  logic       vc_low,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_wr,
  output logic [7:0] reg_rdata,
  output logic       bias_en,
  output logic       pre,
  output logic       run,
  output logic       track,
  output logic       fclk_en,
  output logic [1:0] trim,
  output logic       lock,
  output logic       cal_fail
);

  localparam logic [7:0] BIAS_CYCLES      = 8'd40;
  localparam logic [7:0] PRECHARGE_CYCLES = 8'd4;
  localparam logic [7:0] GATE_CYCLES      = 8'd2;
  localparam logic [7:0] HIGH_CYCLES      = 8'd64;
  localparam logic [7:0] SYNC_STAGES      = 8'd2;
  localparam logic [2:0] LOSS_CYCLES      = 3'd4;
  localparam logic [7:0] ADVANCE_MIN      = 8'd15;
  localparam logic [7:0] ADVANCE_MAX      = 8'd17;
  localparam logic [7:0] LOCK_COUNT_RESET = 8'd32;
  localparam logic [7:0] TIMEOUT_RESET    = 8'd128;

  localparam logic [2:0] ADDR_CONTROL    = 3'd0;
  localparam logic [2:0] ADDR_BAND       = 3'd1;
  localparam logic [2:0] ADDR_LOCK_COUNT = 3'd2;
  localparam logic [2:0] ADDR_TIMEOUT    = 3'd3;
  localparam logic [2:0] ADDR_ADVANCE    = 3'd4;
  localparam logic [2:0] ADDR_STATUS     = 3'd5;

  typedef enum logic [2:0] {
    OFF       = 3'd0,
    BIAS      = 3'd1,
    PRECHARGE = 3'd2,
    TRIAL     = 3'd3,
    LOCKED    = 3'd4,
    GATE      = 3'd5,
    FAIL      = 3'd6
  } state_t;

  typedef enum logic [1:0] {
    RESUME_FIRST  = 2'd0,
    RESUME_SLOWER = 2'd1,
    RESUME_OFF    = 2'd2
  } resume_t;

  function automatic logic [3:0] gray_to_binary(input logic [3:0] gray_code);
    logic [3:0] binary;
    binary[3] = gray_code[3];
    for (int i = 2; i >= 0; i--) binary[i] = binary[i + 1] ^ gray_code[i];
    return binary;
  endfunction

  // Reset synchronisers
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  logic [1:0] fmon_reset_sync;
  logic       fmon_reset_n;

  always_ff @(posedge fmon or negedge rst_n)
    if (!rst_n) fmon_reset_sync <= 2'b00;
    else        fmon_reset_sync <= {fmon_reset_sync[0], 1'b1};

  assign fmon_reset_n = fmon_reset_sync[1];

  // Divide fmon by 8 and count the divided edges in Gray code
  // The Gray register is clocked by fmon with an enable on the divider's wrap, so the
  // crossing has one source clock and every sampled change is a single bit.
  logic [2:0] divider;
  logic [3:0] divided_count;
  logic [3:0] divided_next;
  logic [3:0] gray;

  assign divided_next = divided_count + 4'd1;

  always_ff @(posedge fmon or negedge fmon_reset_n)
    if (!fmon_reset_n) begin
      divider       <= 3'd0;
      divided_count <= 4'd0;
      gray          <= 4'd0;
    end else begin
      divider <= divider + 3'd1;
      if (divider == 3'd7) begin
        divided_count <= divided_next;
        gray          <= divided_next ^ (divided_next >> 1);
      end
    end

  // Sample the Gray count and the comparators with two flops
  logic [3:0] gray_meta, gray_sync;
  logic [1:0] high_sync, low_sync;
  logic       vc_high_s, vc_low_s;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      gray_meta <= 4'd0;
      gray_sync <= 4'd0;
      high_sync <= 2'b00;
      low_sync  <= 2'b00;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      high_sync <= {high_sync[0], vc_high};
      low_sync  <= {low_sync[0], vc_low};
    end

  assign vc_high_s = high_sync[1];
  assign vc_low_s  = low_sync[1];

  // Registers
  logic       enable;
  logic       force_band;
  logic [1:0] forced_band;
  logic [7:0] lock_count;
  logic [7:0] timeout;
  logic       restart;

  assign restart = reg_wr && reg_addr == ADDR_CONTROL && reg_wdata[1];

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      enable      <= 1'b1;
      force_band  <= 1'b0;
      forced_band <= 2'd0;
      lock_count  <= LOCK_COUNT_RESET;
      timeout     <= TIMEOUT_RESET;
    end else if (reg_wr) begin
      case (reg_addr)
        ADDR_CONTROL:    enable <= reg_wdata[0];
        ADDR_BAND: begin
          force_band  <= reg_wdata[7];
          forced_band <= reg_wdata[1:0];
        end
        ADDR_LOCK_COUNT: lock_count <= reg_wdata;
        ADDR_TIMEOUT:    timeout <= reg_wdata;
        default: ;
      endcase
    end

  // Sequencer state
  state_t     state, state_next;
  resume_t    resume, resume_next;
  logic [1:0] band, band_next, first_band;
  logic [7:0] cycles, cycles_next;
  logic [7:0] in_window;
  logic [2:0] outside;

  assign first_band = force_band ? forced_band : 2'd3;

  // Measure the Gray advance over windows of 16 cycles
  logic [3:0] count_now, count_last, count_step;
  logic [3:0] window_step;
  logic [7:0] accumulated, window_advance, advance;
  logic       advance_valid, window_done, measuring, trial_entry;

  assign count_now      = gray_to_binary(gray_sync);
  assign count_step     = count_now - count_last;
  assign measuring      = state == TRIAL || state == LOCKED || state == GATE;
  assign trial_entry    = state_next == TRIAL && state != TRIAL;
  assign window_done    = measuring && window_step == 4'd15;
  assign window_advance = accumulated + {4'd0, count_step};

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      count_last    <= 4'd0;
      window_step   <= 4'd0;
      accumulated   <= 8'd0;
      advance       <= 8'd0;
      advance_valid <= 1'b0;
    end else begin
      count_last <= count_now;
      if (trial_entry) begin
        window_step   <= 4'd0;
        accumulated   <= 8'd0;
        advance_valid <= 1'b0;
      end else if (measuring) begin
        window_step <= window_step + 4'd1;
        if (window_done) begin
          accumulated   <= 8'd0;
          advance       <= window_advance;
          advance_valid <= 1'b1;
        end else begin
          accumulated <= window_advance;
        end
      end
    end

  // Lock and loss conditions
  logic in_range, advance_good, window_good, lock_seen, low_seen, loss_window, loss_count;
  logic high_expired, trial_expired;

  assign in_range        = !vc_high_s && !vc_low_s;
  assign advance_good  = advance_valid && advance >= ADVANCE_MIN && advance <= ADVANCE_MAX;
  assign window_good   = window_advance >= ADVANCE_MIN && window_advance <= ADVANCE_MAX;
  assign lock_seen     = in_window >= lock_count && advance_good;
  assign low_seen      = vc_low_s && cycles >= SYNC_STAGES;
  assign high_expired  = vc_high_s && cycles == HIGH_CYCLES - 8'd1;
  assign trial_expired = {1'b0, cycles} + 9'd1 >= {1'b0, timeout};
  assign loss_window   = !in_range && outside == LOSS_CYCLES - 3'd1;
  assign loss_count    = window_done && !window_good;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      in_window <= 8'd0;
      outside   <= 3'd0;
    end else begin
      if (!measuring || trial_entry || !in_range) in_window <= 8'd0;
      else if (in_window != 8'hff)              in_window <= in_window + 8'd1;

      if (state != LOCKED || in_range) outside <= 3'd0;
      else if (outside != 3'd7)      outside <= outside + 3'd1;
    end

  // Choose the next state
  always_comb begin
    state_next  = state;
    band_next   = band;
    resume_next = resume;
    cycles_next = cycles == 8'hff ? cycles : cycles + 8'd1;

    case (state)
      OFF: begin
        if (enable) begin
          state_next  = BIAS;
          cycles_next = 8'd0;
        end
      end

      BIAS: begin
        if (cycles == BIAS_CYCLES - 8'd1) begin
          state_next  = PRECHARGE;
          band_next   = first_band;
          cycles_next = 8'd0;
        end
      end

      PRECHARGE: begin
        if (cycles == PRECHARGE_CYCLES - 8'd1) begin
          state_next  = TRIAL;
          cycles_next = 8'd0;
        end
      end

      TRIAL: begin
        if (lock_seen) begin
          state_next = LOCKED;
        end else if (low_seen) begin
          if (force_band || band == 2'd0) begin
            state_next = FAIL;
          end else begin
            state_next  = PRECHARGE;
            band_next   = band - 2'd1;
            cycles_next = 8'd0;
          end
        end else if (high_expired || trial_expired) begin
          state_next = FAIL;
        end
      end

      LOCKED: begin
        if (loss_window || loss_count) begin
          state_next  = GATE;
          cycles_next = 8'd0;
          if (loss_window && vc_low_s) resume_next = RESUME_SLOWER;
          else                         resume_next = RESUME_FIRST;
        end
      end

      GATE: begin
        if (cycles == GATE_CYCLES - 8'd1) begin
          cycles_next = 8'd0;
          if (resume == RESUME_OFF) begin
            state_next = OFF;
          end else if (resume == RESUME_SLOWER && (force_band || band == 2'd0)) begin
            state_next = FAIL;
          end else begin
            state_next = PRECHARGE;
            band_next  = resume == RESUME_SLOWER ? band - 2'd1 : first_band;
          end
        end
      end

      default: ;
    endcase

    // Leave lock only through the gate wait, so fclk_en closes before pre or trim moves
    if (!enable) begin
      if (state == LOCKED || state == GATE) begin
        if (state == LOCKED) begin
          state_next  = GATE;
          cycles_next = 8'd0;
        end
        resume_next = RESUME_OFF;
      end else begin
        state_next = OFF;
      end
    end else if (restart) begin
      if (state == LOCKED || state == GATE) begin
        if (state == LOCKED) begin
          state_next  = GATE;
          cycles_next = 8'd0;
        end
        resume_next = RESUME_FIRST;
      end else if (state != OFF && state != BIAS) begin
        state_next  = PRECHARGE;
        band_next   = first_band;
        cycles_next = 8'd0;
      end
    end
  end

  // Register the state and the analog controls
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      state    <= OFF;
      resume   <= RESUME_FIRST;
      band     <= 2'd3;
      cycles   <= 8'd0;
      bias_en  <= 1'b0;
      pre      <= 1'b0;
      run      <= 1'b0;
      track    <= 1'b0;
      fclk_en  <= 1'b0;
      trim     <= 2'd3;
      lock     <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      state    <= state_next;
      resume   <= resume_next;
      band     <= band_next;
      cycles   <= cycles_next;
      bias_en  <= state_next != OFF;
      pre      <= state_next == PRECHARGE;
      run      <= state_next == TRIAL || state_next == LOCKED || state_next == GATE;
      track    <= state_next == LOCKED || state_next == GATE;
      fclk_en  <= state_next == LOCKED;
      trim     <= band_next;
      lock     <= state_next == LOCKED;
      cal_fail <= state_next == FAIL;
    end

  // Read back
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      reg_rdata <= 8'd0;
    end else begin
      case (reg_addr)
        ADDR_CONTROL:    reg_rdata <= {7'd0, enable};
        ADDR_BAND:       reg_rdata <= {force_band, 5'd0, forced_band};
        ADDR_LOCK_COUNT: reg_rdata <= lock_count;
        ADDR_TIMEOUT:    reg_rdata <= timeout;
        ADDR_ADVANCE:    reg_rdata <= advance;
        ADDR_STATUS:     reg_rdata <= {1'b0, state, band, cal_fail, lock};
        default:         reg_rdata <= 8'd0;
      endcase
    end

endmodule
