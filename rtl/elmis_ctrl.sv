`timescale 1ns/1ps

module elmis_ctrl #(
  parameter int ARM_CLOCKS = 40,
  parameter int SETTLE_CLOCKS = 100,
  parameter int WINDOW_CLOCKS = 8,
  parameter int BLEED_WINDOW_CLOCKS = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal,
  input  logic [7:0]  code,
  input  logic        wr,
  input  logic        stim,
  input  logic        cmp,
  input  logic [3:0]  rsel,
  output logic        busy,
  output logic        err,
  output logic [13:0] rdata,
  output logic [11:0] sel,
  output logic        s_rst,
  output logic        s_dump,
  output logic        s_int,
  output logic        s_elec,
  output logic        mute,
  output logic        cal_on
);

  localparam int TIMER_MAX = (SETTLE_CLOCKS > ARM_CLOCKS)
                           ? ((SETTLE_CLOCKS > BLEED_WINDOW_CLOCKS) ? SETTLE_CLOCKS : BLEED_WINDOW_CLOCKS)
                           : ((ARM_CLOCKS > BLEED_WINDOW_CLOCKS) ? ARM_CLOCKS : BLEED_WINDOW_CLOCKS);
  localparam int TIMER_BITS = $clog2(TIMER_MAX + 1);

  // measurement steps: one discarded pedestal, eight pedestals, the bleed pedestal, twelve elements
  localparam int STEP_BLEED = 9;
  localparam int STEP_FIRST_ELEMENT = 10;
  localparam int STEP_LAST = 21;

  // weights carry three fraction bits below a 14-bit signed integer part
  localparam int WEIGHT_BITS = 17;
  localparam int SUM_BITS = 19;
  localparam logic [13:0] COUNT_LIMIT = 14'd8192;

  typedef enum logic [3:0] {
    IDLE, ACCEPT, LOAD, SETTLE, ARM, RELEASE, WINDOW, COUNT, SEARCH, HOLD
  } state_t;

  state_t state;
  logic   state_busy;
  logic   gclk;

  // write and calibration requests, captured by their own pins
  logic       write_raised, write_served, cal_raised, cal_served;
  logic [7:0] write_code;
  logic       write_pending, cal_pending;

  assign write_pending = write_raised ^ write_served;
  assign cal_pending   = cal_raised ^ cal_served;
  assign busy          = state_busy | write_pending | cal_pending;

  // a second write before the first is taken leaves the request raised, and the last code wins
  always_ff @(posedge wr or negedge rst_n)
    if (!rst_n) begin
      write_raised <= 1'b0;
      write_code   <= '0;
    end else begin
      write_raised <= ~write_served;
      write_code   <= code;
    end

  always_ff @(posedge cal or negedge rst_n)
    if (!rst_n)     cal_raised <= 1'b0;
    else if (!stim) cal_raised <= ~cal_served;

  // stim grant, decided at the stim edge from busy alone
  logic grant_rise, grant_fall, grant_before, stim_seen;
  logic grant_active, stim_granted;

  always_ff @(posedge stim or negedge rst_n)
    if (!rst_n) begin
      grant_rise   <= 1'b0;
      grant_before <= 1'b0;
      stim_seen    <= 1'b0;
    end else begin
      grant_rise   <= grant_rise ^ ~busy;
      grant_before <= grant_rise;
      stim_seen    <= 1'b1;
    end

  always_ff @(negedge stim or negedge rst_n)
    if (!rst_n) grant_fall <= 1'b0;
    else        grant_fall <= grant_rise;

  // one flop changes at each stim edge, so neither of these glitches
  assign grant_active = grant_rise ^ grant_fall;
  assign stim_granted = grant_rise ^ grant_before;

  // synchronisers in the gated domain
  logic [1:0] write_sync, cal_sync, stim_sync;
  logic       stim_s, start_allowed;
  logic       write_request, cal_request;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      write_sync    <= 2'b00;
      cal_sync      <= 2'b00;
      stim_sync     <= 2'b00;
      start_allowed <= 1'b0;
    end else begin
      write_sync    <= {write_sync[0], write_raised};
      cal_sync      <= {cal_sync[0], cal_raised};
      stim_sync     <= {stim_sync[0], stim};
      // raw stim and the grant are asynchronous, so the sequencer sees them through this flop
      start_allowed <= ~stim & ~stim_s & ~grant_active;
    end

  assign stim_s        = stim_sync[1];
  assign write_request = write_sync[1] ^ write_served;
  assign cal_request   = cal_sync[1] ^ cal_served;

  // clock gate, the only cell on the free-running clock
  logic clock_enable, sync_unsettled;

  assign sync_unsettled = (write_raised ^ write_sync[0]) | (write_sync[0] ^ write_sync[1])
                        | (cal_raised ^ cal_sync[0]) | (cal_sync[0] ^ cal_sync[1])
                        | (stim ^ stim_sync[0]) | (stim_sync[0] ^ stim_sync[1]);
  assign clock_enable = state_busy | write_pending | cal_pending | sync_unsettled;

  // The enable rises asynchronously when a pin edge wakes the logic, so the first gated pulse
  // can be short. While idle every gated flop except the synchroniser stages and start_allowed
  // holds its own value, so such a pulse can only upset those.
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.GCLK(gclk), .GATE(clock_enable), .CLK(clk));

  // comparator synchronisers, one on each clock edge
  logic [1:0] cmp_rise_sync, cmp_fall_sync;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) cmp_rise_sync <= 2'b00;
    else        cmp_rise_sync <= {cmp_rise_sync[0], cmp};

  always_ff @(negedge gclk or negedge rst_n)
    if (!rst_n) cmp_fall_sync <= 2'b00;
    else        cmp_fall_sync <= {cmp_fall_sync[0], cmp};

  // sequencer state
  logic [TIMER_BITS-1:0]         timer;
  logic [4:0]                    step;
  logic [13:0]                   half_count;
  logic                          calibrating, valid;
  logic [7:0]                    code_reg;
  logic                          code_nonzero;
  logic [11:0]                   sel_reg;
  logic                          s_rst_reg, s_int_reg, mute_reg, cal_on_reg, err_reg;
  logic [12:0]                   last_count;
  logic [15:0]                   pedestal_sum;
  logic signed [WEIGHT_BITS-1:0] bleed_weight;
  logic signed [WEIGHT_BITS-1:0] weight [12];
  logic [3:0]                    search_index;
  logic signed [SUM_BITS-1:0]    search_sum;
  logic [11:0]                   search_keep;

  // crossing detection
  logic        crossing, started_high, timed_out;
  logic [12:0] crossing_count;
  logic signed [WEIGHT_BITS-1:0] measured_weight;

  assign crossing       = cmp_rise_sync[1] | cmp_fall_sync[1];
  assign started_high   = (half_count == 14'd0 && crossing) || (half_count == 14'd2 && cmp_rise_sync[1]);
  assign timed_out      = (half_count == COUNT_LIMIT) && !cmp_rise_sync[1];
  assign crossing_count = cmp_rise_sync[1] ? 13'(half_count - 14'd2) : 13'(half_count - 14'd1);

  // count minus the pedestal average, in eighths of a count
  assign measured_weight = $signed({1'b0, crossing_count, 3'b000}) - $signed({1'b0, pedestal_sum});

  // search target: 32 counts a code, less the bleed, plus half of element 0, clamped at zero
  logic signed [SUM_BITS-1:0] target_raw, target, search_trial;

  assign target_raw = $signed({3'b000, code_reg, 8'h00})
                    - SUM_BITS'(bleed_weight)
                    + SUM_BITS'(weight[0] >>> 1);
  assign target       = target_raw[SUM_BITS-1] ? '0 : target_raw;
  assign search_trial = search_sum + SUM_BITS'(weight[search_index]);

  function automatic logic [11:0] one_hot(input logic [4:0] measurement);
    one_hot = '0;
    if (measurement >= 5'(STEP_FIRST_ELEMENT))
      one_hot[measurement - 5'(STEP_FIRST_ELEMENT)] = 1'b1;
  endfunction

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      state_busy    <= 1'b0;
      write_served  <= 1'b0;
      cal_served    <= 1'b0;
      timer         <= '0;
      step          <= '0;
      half_count    <= '0;
      calibrating   <= 1'b0;
      valid         <= 1'b0;
      code_reg      <= '0;
      code_nonzero  <= 1'b0;
      sel_reg       <= '0;
      s_rst_reg     <= 1'b1;
      s_int_reg     <= 1'b0;
      mute_reg      <= 1'b0;
      cal_on_reg    <= 1'b0;
      err_reg       <= 1'b0;
      last_count    <= '0;
      pedestal_sum  <= '1;
      bleed_weight  <= '1;
      for (int k = 0; k < 12; k++) weight[k] <= '1;
      search_index  <= '0;
      search_sum    <= '0;
      search_keep   <= '0;
    end else begin
      case (state)
        // a request is taken only with stim low and no pulse granted
        IDLE:
          if ((cal_request || write_request) && start_allowed && !stim_s) begin
            state      <= ACCEPT;
            state_busy <= 1'b1;
          end

        // busy is already high here, so clearing the request cannot glitch it
        ACCEPT:
          if (cal_request) begin
            cal_served   <= cal_sync[1];
            state        <= SETTLE;
            timer        <= TIMER_BITS'(SETTLE_CLOCKS - 1);
            step         <= '0;
            calibrating  <= 1'b1;
            valid        <= 1'b0;
            cal_on_reg   <= 1'b1;
            err_reg      <= 1'b0;
            sel_reg      <= '0;
            pedestal_sum <= '0;
          end else begin
            write_served <= write_sync[1];
            state        <= LOAD;
          end

        // The code is read one clock after the request is cleared. A wr edge that races the
        // clearing either lands in this read or raises a new request, so the last code is
        // always searched; a code read while it changes is searched again.
        LOAD: begin
          code_reg     <= write_code;
          code_nonzero <= |write_code;
          if (valid) begin
            state        <= SEARCH;
            search_index <= 4'd11;
            search_sum   <= '0;
            search_keep  <= '0;
          end else begin
            state      <= IDLE;
            state_busy <= 1'b0;
          end
        end

        SETTLE: begin
          timer <= timer - 1'b1;
          if (timer == '0) begin
            state <= ARM;
            timer <= TIMER_BITS'(ARM_CLOCKS - 1);
          end
        end

        ARM: begin
          timer <= timer - 1'b1;
          if (timer == '0) begin
            state     <= RELEASE;
            s_rst_reg <= 1'b0;
          end
        end

        RELEASE: begin
          state      <= WINDOW;
          s_int_reg  <= 1'b1;
          half_count <= '0;
          timer      <= (step == 5'(STEP_BLEED)) ? TIMER_BITS'(BLEED_WINDOW_CLOCKS - 1)
                                                 : TIMER_BITS'(WINDOW_CLOCKS - 1);
        end

        WINDOW, COUNT: begin
          half_count <= half_count + 14'd2;
          if (state == WINDOW) begin
            timer <= timer - 1'b1;
            if (timer == '0) begin
              state    <= COUNT;
              mute_reg <= 1'b1;
            end
          end

          if (started_high || timed_out) begin
            // abort: int began above vt, or never crossed it
            state        <= IDLE;
            state_busy   <= 1'b0;
            calibrating  <= 1'b0;
            cal_on_reg   <= 1'b0;
            err_reg      <= 1'b1;
            sel_reg      <= '0;
            s_rst_reg    <= 1'b1;
            s_int_reg    <= 1'b0;
            mute_reg     <= 1'b0;
            last_count   <= timed_out ? 13'h1fff : crossing_count;
            pedestal_sum <= '1;
            bleed_weight <= '1;
            for (int k = 0; k < 12; k++) weight[k] <= '1;
          end else if (crossing) begin
            last_count <= crossing_count;
            s_rst_reg  <= 1'b1;
            s_int_reg  <= 1'b0;
            mute_reg   <= 1'b0;

            if (step >= 5'd1 && step <= 5'd8)
              pedestal_sum <= pedestal_sum + 16'(crossing_count);
            else if (step == 5'(STEP_BLEED))
              bleed_weight <= measured_weight;
            else if (step >= 5'(STEP_FIRST_ELEMENT))
              weight[step - 5'(STEP_FIRST_ELEMENT)] <= measured_weight;

            if (step == 5'(STEP_LAST)) begin
              // the held code is searched again so that sel matches it
              state        <= SEARCH;
              calibrating  <= 1'b0;
              cal_on_reg   <= 1'b0;
              valid        <= 1'b1;
              sel_reg      <= '0;
              search_index <= 4'd11;
              search_sum   <= '0;
              search_keep  <= '0;
            end else begin
              state   <= ARM;
              step    <= step + 1'b1;
              timer   <= TIMER_BITS'(ARM_CLOCKS - 1);
              sel_reg <= one_hot(step + 1'b1);
            end
          end
        end

        SEARCH: begin
          if (search_trial <= target) begin
            search_sum                <= search_trial;
            search_keep[search_index] <= 1'b1;
          end
          search_index <= search_index - 1'b1;

          if (search_index == 4'd0) begin
            state   <= HOLD;
            timer   <= TIMER_BITS'(ARM_CLOCKS - 1);
            if (code_reg == 8'd0)
              sel_reg <= '0;
            else
              sel_reg <= search_keep | ((search_trial <= target) ? 12'd1 : 12'd0);
          end
        end

        HOLD: begin
          timer <= timer - 1'b1;
          if (timer == '0) begin
            state      <= IDLE;
            state_busy <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase
    end

  // outputs
  assign err    = err_reg;
  assign cal_on = cal_on_reg;
  assign s_rst  = s_rst_reg;
  assign s_int  = s_int_reg;
  assign mute   = mute_reg;
  assign sel    = sel_reg;
  assign s_elec = stim & grant_active & valid & code_nonzero;
  // during calibration node o sits on vrr or int, never on the dump node
  assign s_dump = ~calibrating & ~s_elec;

  // read-back
  logic [13:0] pedestal_readback, status;

  assign pedestal_readback = (pedestal_sum > 16'd16383) ? 14'h3fff : pedestal_sum[13:0];
  assign status = {7'd0, state_busy, cal_pending, write_pending, err_reg, valid,
                   stim_seen & ~stim_granted, stim_granted};

  always_comb
    case (rsel)
      4'd12:   rdata = pedestal_readback;
      4'd13:   rdata = 14'(bleed_weight >>> 3);
      4'd14:   rdata = {1'b0, last_count};
      4'd15:   rdata = status;
      default: rdata = 14'(weight[rsel] >>> 3);
    endcase

endmodule
