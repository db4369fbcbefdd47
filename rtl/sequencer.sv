// Start-up sequencer and lock monitor, clocked by div64. After the bias wait
// it binary-searches the band against the reference, sets the sampling pump's
// gain from the chosen band's counts at the mid and high presets, closes the
// frequency loop, then the sampling loop, trims I/Q in two passes and then
// declares lock. The frequency loop opens with the dead zone, guard and latch
// clear on, which resets a PFD state beyond 180 deg, and then runs as a plain
// PFD loop. From the trim on it watches the PFD's activity latch and returns
// to the frequency loop on a second latch event, on a failed requalification
// or when the flag stays set, as it does on a step timeout or a flag that
// stays set in the sampling loop. The trim is kept through such a return and
// is searched again only after a band search.
module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        manual,
  input  logic [3:0]  manual_band,
  input  logic [7:0]  manual_trim,
  input  logic [1:0]  manual_gain,
  input  logic        lol_clear,
  input  logic        flag,
  input  logic        activity,
  input  logic        qed,
  output logic        window_start,
  output logic        window_long,
  output logic        window_monitor,
  input  logic        window_busy,
  input  logic        window_done,
  input  logic [11:0] window_count,
  input  logic        window_late,
  output logic [3:0]  band,
  output logic [7:0]  trim,
  output logic [1:0]  gain,
  output logic        hold_low,
  output logic        hold_mid,
  output logic        hold_high,
  output logic        fll_en,
  output logic        sample_en,
  output logic        bypass,
  output logic        guard,
  output logic        clear,
  output logic        swap,
  output logic        lock,
  output logic        lol,
  output logic        ref_fail,
  output logic        trim_limit,
  output logic [2:0]  step,
  output logic [7:0]  count_byte
);

  // lengths in logic cycles, two reference cycles each at lock. Step 3's
  // opening of 4 reference cycles is 2 logic cycles, its least length of 116
  // is 58 and the flag's clear run of 32 is 16 samples, one a logic cycle.
  // Before lock the band's frequency error stretches or shrinks these by up
  // to 1.5%.
  localparam logic [12:0] BiasCycles        = 13'd4096;
  localparam logic [12:0] SettleCycles      = 13'd64;
  // a count starts only once its preset has been held this long: the ladder
  // charges C1 through R1 with about 2 us, and 8 us leaves vtune within 0.4 mV
  // of the high preset on average over its count
  localparam logic [9:0]  PresetSettleCycles = 10'd512;
  localparam logic [12:0] Step3Opening      = 13'd2;
  localparam logic [12:0] Step3Minimum      = 13'd58;
  localparam logic [4:0]  FlagClearCycles   = 5'd16;
  localparam logic [12:0] Step3Timeout      = 13'd1024;
  localparam logic [5:0]  QualifyCycles     = 6'd32;
  localparam logic [5:0]  RequalifyCycles   = 6'd16;
  localparam logic [12:0] Step4Timeout      = 13'd512;
  // flag samples in a row that end step 4, or fail the trim or lock: the
  // divided phase is slipping
  localparam logic [3:0]  FlagRunCycles     = 4'd8;
  localparam logic [9:0]  RequalifyTimeout  = 10'd512;
  localparam logic [9:0]  EventWindow       = 10'd512;
  localparam logic [9:0]  CalmCycles        = 10'd512;
  localparam logic [12:0] TrimSettleCycles  = 13'd32;
  localparam logic [1:0]  ClearCycles       = 2'd2;
  localparam logic [2:0]  BlankCycles       = 3'd6;
  localparam logic [11:0] TargetCount       = 12'd256;
  localparam logic [7:0]  TrimCentre        = 8'd128;
  // highest code a trim pass can end at: its LSB stays low
  localparam logic [7:0]  TrimTop           = 8'd254;
  localparam logic [2:0]  TrimLastStage     = 3'd6;

  // comparator level that keeps a trial bit: high means Q lags I by more
  // than 90 deg with swap low, and by less with swap high
  localparam logic KeepFirstPass  = 1'b0;
  localparam logic KeepSecondPass = 1'b1;

  // band-search stages: 0 to 3 the search's bits; an outer band counted again
  // at its far preset (band 0 at the mid, band 15 at the high); the gain's two
  // counts; the mid preset held before step 3
  localparam logic [2:0] StageZero     = 3'd4;
  localparam logic [2:0] StageGainMid  = 3'd5;
  localparam logic [2:0] StageGainHigh = 3'd6;
  localparam logic [2:0] StageMid      = 3'd7;

  typedef enum logic [2:0] {
    Idle, Bias, BandSettle, BandCount, Frequency, Sampling, Trim, Locked
  } state_t;

  state_t      state;
  logic [12:0] timer;
  logic [2:0]  stage;
  logic [3:0]  band_code;
  logic [1:0]  gain_code;
  logic [11:0] count_mid;
  logic [4:0]  clean;
  logic [5:0]  qualify;
  logic [3:0]  flagged;
  logic [9:0]  requalify;
  logic [9:0]  event_timer;
  logic [9:0]  calm;
  logic [1:0]  failures;
  logic [2:0]  blank;
  logic [1:0]  clear_count;
  logic        manual_before;
  logic        lock_state;
  logic        lock_before;
  logic        ref_fail_state;
  logic        lol_state;
  logic        trim_pass;
  logic [2:0]  trim_stage;
  logic [7:0]  trim_code;
  logic [7:0]  trim_first;
  logic [7:0]  trim_value;
  logic        trim_at_limit;
  logic        trimmed;
  logic [7:0]  count_last;
  logic [9:0]  preset_age;

  // search signals
  logic [3:0]  band_bit;
  logic [3:0]  band_trial;
  logic [3:0]  band_next;
  logic        count_reached;
  logic        high_preset;
  logic [7:0]  trim_bit;
  logic [7:0]  trim_trial;
  logic [7:0]  trim_next;
  logic        trim_keep;
  logic [7:0]  trim_sum;

  assign band_bit   = stage < StageZero ? (4'b1000 >> stage[1:0]) : 4'b0000;
  assign band_trial = band_code | band_bit;
  assign count_reached = window_count >= TargetCount;
  // the gain's second count, and band 15 counted again when it is still fast
  // at the mid preset
  assign high_preset = stage == StageGainHigh || (stage == StageZero && band_code == 4'd15);
  assign band_next  = count_reached ? band_trial : band_code;

  // each pass searches the seven upper bits with the LSB low. A pass that ends
  // at even code c crosses between c and c + 2, so the trim midway between the
  // two crossings is the sum of the passes' seven-bit codes plus one
  assign trim_bit   = 8'b10000000 >> trim_stage;
  assign trim_trial = trim_code | trim_bit;
  assign trim_keep  = trim_pass ? (qed == KeepSecondPass) : (qed == KeepFirstPass);
  assign trim_next  = trim_keep ? trim_trial : trim_code;
  assign trim_sum   = {1'b0, trim_first[7:1]} + {1'b0, trim_next[7:1]} + 8'd1;

  // gain code whose scale brings |Kvco| x scale nearest 195 MHz/V. Counts over
  // 4096 reference cycles are 64 f / f_ref, 2048 at lock, so 195 MHz/V across
  // the 0.3 V between the mid and high presets is 29.95 counts at 125 MHz. The
  // nearest scale changes at a difference of 32.9 and 41.0 counts.
  // Stop at code 2: differences under 28 come from a hot tank at full swing,
  // whose curve flattens above the lock point while the detector's gain is
  // high, and 1.18 takes the loop past 6 MHz there. Code 3 is left to manual
  // mode.
  // Drop code 2 to 1 when the lock point lies under halfway from the mid preset
  // to the high one: the curve runs steeper there than the two counts read. The
  // bands fall as vtune rises, so the mid count's excess over the target is the
  // lock point's distance towards the high preset.
  function automatic logic [1:0] gain_for(input logic [11:0] mid, input logic [11:0] high);
    logic [11:0]        delta;
    logic signed [13:0] excess;
    delta  = mid >= high ? mid - high : high - mid;
    excess = $signed({2'b00, mid}) - 14'sd2048;
    if (delta <= 12'd32) return 2 * excess < $signed({2'b00, delta}) ? 2'd1 : 2'd2;
    if (delta <= 12'd41) return 2'd1;
    return 2'd0;
  endfunction

  // last 512-cycle count less the target, as a saturated signed byte
  function automatic logic [7:0] count_to_byte(input logic [11:0] count);
    if (count < 12'd128) return 8'h80;
    if (count > 12'd383) return 8'h7f;
    return 8'(count - TargetCount);
  endfunction

  // latch events and failures
  logic searching;
  logic loop_closed;
  logic in_lock_steps;
  logic activity_event;
  logic opening;
  logic [4:0] clean_next;
  logic step3_done;
  logic step4_qualified;
  logic requalified;
  logic flag_run;
  logic failure;

  assign searching      = state == BandSettle || state == BandCount;
  assign in_lock_steps  = state == Sampling || state == Trim || state == Locked;
  assign loop_closed    = state == Frequency || in_lock_steps;
  assign activity_event = in_lock_steps && activity && blank == '0;

  // preset pins, and the cycles since they last changed
  logic hold_mid_d;
  logic hold_high_d;
  logic settled;

  assign hold_mid_d  = !loop_closed && !(searching && high_preset);
  assign hold_high_d = !loop_closed && searching && high_preset;
  assign settled     = timer == SettleCycles && preset_age == PresetSettleCycles;

  // step 3: the flag's clear run includes this cycle's sample and may begin
  // before the least length
  assign opening    = state == Frequency && timer < Step3Opening;
  assign clean_next = flag ? '0 : clean == FlagClearCycles ? clean : clean + 5'd1;
  assign step3_done = timer >= Step3Minimum - 13'd1 && clean_next == FlagClearCycles;

  // qualify only with the latch clear on the qualifying cycle itself, which
  // would otherwise clear an event unseen
  assign step4_qualified = qualify == QualifyCycles && !activity;
  assign requalified     = qualify >= RequalifyCycles && !activity;
  // the run fails on every cycle from its eighth on, so that a latch event
  // on that cycle cannot hide it
  assign flag_run        = flag && flagged >= FlagRunCycles - 4'd1;

  always_comb begin
    failure = 1'b0;
    case (state)
      Frequency: failure = !step3_done && timer == Step3Timeout - 13'd1;
      Sampling:  failure = (activity_event && event_timer != '0)
                           || (!step4_qualified
                               && (timer == Step4Timeout - 13'd1 || flag_run));
      // a flag that stays set fails as a requalification does: the sampling
      // loop can slip cycles with no latch event
      Trim, Locked: failure = flag_run
                              || (activity_event ? event_timer != '0
                                  : !lock_state && !requalified
                                    && requalify == RequalifyTimeout - 10'd1);
      default: failure = 1'b0;
    endcase
  end

  // lock qualifier: cycles in a row with the latch and the flag clear
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) qualify <= '0;
    else if (!in_lock_steps) qualify <= '0;
    else if (activity || flag) qualify <= '0;
    else if (qualify != QualifyCycles) qualify <= qualify + 6'd1;
  end

  // flag samples in a row, from step 4 on
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) flagged <= '0;
    else if (!in_lock_steps || !flag) flagged <= '0;
    else if (flagged != FlagRunCycles) flagged <= flagged + 4'd1;
  end

  // steps
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= Idle;
      timer          <= '0;
      stage          <= '0;
      band_code      <= 4'd8;
      gain_code      <= 2'd2;
      count_mid      <= '0;
      clean          <= '0;
      requalify      <= '0;
      event_timer    <= '0;
      calm           <= '0;
      failures       <= '0;
      blank          <= '0;
      clear_count    <= '0;
      manual_before  <= 1'b0;
      lock_state     <= 1'b0;
      ref_fail_state <= 1'b0;
      trim_pass      <= 1'b0;
      trim_stage     <= '0;
      trim_code      <= '0;
      trim_first     <= '0;
      trim_value     <= TrimCentre;
      trim_at_limit  <= 1'b0;
      trimmed        <= 1'b0;
      count_last     <= '0;
    end else begin
      manual_before <= manual;
      if (clear_count != '0) clear_count <= clear_count - 2'd1;
      if (blank != '0) blank <= blank - 3'd1;
      if (event_timer != '0) event_timer <= event_timer - 10'd1;

      case (state)
        Idle: begin
          if (run) begin
            state <= Bias;
            timer <= '0;
          end
        end

        Bias: begin
          timer <= timer + 13'd1;
          if (timer == BiasCycles - 13'd1) begin
            state     <= BandSettle;
            timer     <= '0;
            stage     <= manual ? StageMid : 3'd0;
            band_code <= '0;
          end
        end

        BandSettle: begin
          if (timer != SettleCycles) timer <= timer + 13'd1;
          if (manual && stage != StageMid) begin
            stage <= StageMid;
            timer <= '0;
          end else if (settled) begin
            if (stage == StageMid) begin
              state <= Frequency;
              timer <= '0;
              clean <= '0;
            end else if (!window_busy) begin
              state <= BandCount;
            end
          end
        end

        BandCount: begin
          if (manual) begin
            // the outstanding window closes on its own; the monitor waits for it
            state <= BandSettle;
            stage <= StageMid;
            timer <= '0;
          end else if (window_done) begin
            state <= BandSettle;
            timer <= '0;
            if (stage < StageZero) begin
              count_last <= count_to_byte(window_count);
              band_code  <= band_next;
              if (stage != 3'd3) begin
                stage <= stage + 3'd1;
              end else if (band_next == 4'd15 && window_count > TargetCount) begin
                // slowest band still fast at the mid preset: count it at the high one
                stage <= StageZero;
              end else begin
                stage <= band_next == 4'd0 ? StageZero : StageGainMid;
              end
            end else if (stage == StageZero) begin
              count_last <= count_to_byte(window_count);
              if (band_code == 4'd15 ? window_count <= TargetCount : count_reached) begin
                stage <= StageGainMid;
              end else begin
                // an outer band out of reach at its far preset: the reference is too
                ref_fail_state <= 1'b1;
                stage          <= '0;
                band_code      <= '0;
              end
            end else if (stage == StageGainMid) begin
              count_mid <= window_count;
              stage     <= StageGainHigh;
            end else begin
              gain_code      <= gain_for(count_mid, window_count);
              ref_fail_state <= 1'b0;
              stage          <= StageMid;
            end
          end
        end

        Frequency: begin
          timer <= timer + 13'd1;
          clean <= clean_next;
          if (step3_done) begin
            state       <= Sampling;
            timer       <= '0;
            event_timer <= '0;
          end
        end

        Sampling: begin
          timer <= timer + 13'd1;
          if (activity_event) begin
            clear_count <= ClearCycles;
            blank       <= BlankCycles;
            // an event on the qualifying cycle is the lock monitor's first
            if (qualify == QualifyCycles) event_timer <= EventWindow - 10'd1;
          end
          if (step4_qualified) begin
            lock_state     <= 1'b1;
            ref_fail_state <= 1'b0;
            timer          <= '0;
            requalify      <= '0;
            calm           <= '0;
            // a kept trim goes straight to lock: a search would add 7 us to a relock
            if (trimmed) begin
              state <= Locked;
            end else begin
              state         <= Trim;
              trim_pass     <= 1'b0;
              trim_stage    <= '0;
              trim_code     <= '0;
              trim_at_limit <= 1'b0;
            end
          end
        end

        Trim, Locked: begin
          // two-pass trim search
          if (state == Trim) begin
            timer <= timer + 13'd1;
            if (manual) begin
              state <= Locked;
            end else if (timer == TrimSettleCycles - 13'd1) begin
              timer <= '0;
              if (trim_stage != TrimLastStage) begin
                trim_code  <= trim_next;
                trim_stage <= trim_stage + 3'd1;
              end else if (!trim_pass) begin
                trim_first <= trim_next;
                trim_pass  <= 1'b1;
                trim_stage <= '0;
                trim_code  <= '0;
              end else begin
                trim_value    <= trim_sum;
                trim_at_limit <= trim_first == '0 || trim_first == TrimTop
                                 || trim_next == '0 || trim_next == TrimTop;
                trim_pass     <= 1'b0;
                trimmed       <= 1'b1;
                state         <= Locked;
              end
            end
          end

          // lock monitor
          if (activity_event) begin
            clear_count <= ClearCycles;
            blank       <= BlankCycles;
            lock_state  <= 1'b0;
            requalify   <= '0;
            calm        <= '0;
            event_timer <= EventWindow - 10'd1;
          end else if (!lock_state) begin
            if (requalified) lock_state <= 1'b1;
            else requalify <= requalify + 10'd1;
          end else if (calm != CalmCycles) begin
            calm <= calm + 10'd1;
          end else begin
            failures <= '0;
          end
        end

        default: state <= Idle;
      endcase

      // failed step or return: the frequency loop again with the trim kept, or
      // the band search on the third
      if (failure) begin
        lock_state <= 1'b0;
        trim_pass  <= 1'b0;
        timer      <= '0;
        clean      <= '0;
        if (failures == 2'd2) begin
          failures      <= '0;
          state         <= BandSettle;
          stage         <= manual ? StageMid : 3'd0;
          band_code     <= '0;
          trimmed       <= 1'b0;
          trim_value    <= TrimCentre;
          trim_at_limit <= 1'b0;
        end else begin
          failures <= failures + 2'd1;
          state    <= Frequency;
        end
      end

      // manual released after the search was skipped: search now
      if (manual_before && !manual
          && (loop_closed || (state == BandSettle && stage == StageMid))) begin
        lock_state    <= 1'b0;
        trim_pass     <= 1'b0;
        state         <= BandSettle;
        stage         <= '0;
        band_code     <= '0;
        timer         <= '0;
        trimmed       <= 1'b0;
        trim_value    <= TrimCentre;
        trim_at_limit <= 1'b0;
      end

      // reference late: flag it and search again once it returns
      if (window_late) begin
        ref_fail_state <= 1'b1;
        if (state != Idle && state != Bias) begin
          lock_state    <= 1'b0;
          trim_pass     <= 1'b0;
          state         <= BandSettle;
          stage         <= manual ? StageMid : 3'd0;
          band_code     <= '0;
          timer         <= '0;
          trimmed       <= 1'b0;
          trim_value    <= TrimCentre;
          trim_at_limit <= 1'b0;
        end
      end

      if (!run) begin
        lock_state    <= 1'b0;
        trim_pass     <= 1'b0;
        state         <= Idle;
        timer         <= '0;
        trimmed       <= 1'b0;
        trim_value    <= TrimCentre;
        trim_at_limit <= 1'b0;
      end
    end
  end

  // preset age, restarted on the edge that moves the hold pins
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) preset_age <= '0;
    else if (hold_mid_d != hold_mid || hold_high_d != hold_high) preset_age <= '0;
    else if (preset_age != PresetSettleCycles) preset_age <= preset_age + 10'd1;
  end

  // lock pin: qualified, and the trim done
  logic lock_d;

  assign lock_d = lock_state && state == Locked;

  // sticky loss of lock, on the lock pin's fall
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_before <= 1'b0;
      lol_state   <= 1'b0;
    end else begin
      lock_before <= lock_d;
      if (lock_before && !lock_d && run) lol_state <= 1'b1;
      else if (lol_clear) lol_state <= 1'b0;
    end
  end

  // window engine
  assign window_start   = state == BandSettle && settled && stage != StageMid
                          && !manual && !window_busy;
  assign window_long    = stage == StageGainMid || stage == StageGainHigh;
  assign window_monitor = !(state == BandSettle || state == BandCount);

  // registered pins, decoded from the state so that they change together
  logic [3:0] band_d;
  logic [7:0] trim_d;
  logic [2:0] step_d;

  always_comb begin
    if (manual) band_d = manual_band;
    else if (searching) band_d = band_trial;
    else if (loop_closed) band_d = band_code;
    else band_d = 4'd8;

    if (manual) trim_d = manual_trim;
    else if (state == Trim) trim_d = trim_trial;
    else trim_d = trim_value;

    case (state)
      Idle:                 step_d = 3'd0;
      Bias:                 step_d = 3'd1;
      BandSettle, BandCount: step_d = 3'd2;
      Frequency:            step_d = 3'd3;
      Sampling:             step_d = 3'd4;
      Trim:                 step_d = 3'd5;
      default:              step_d = 3'd6;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band       <= 4'd8;
      trim       <= TrimCentre;
      gain       <= 2'd2;
      hold_low   <= 1'b0;
      hold_mid   <= 1'b1;
      hold_high  <= 1'b0;
      fll_en     <= 1'b0;
      sample_en  <= 1'b0;
      bypass     <= 1'b1;
      guard      <= 1'b0;
      clear      <= 1'b1;
      swap       <= 1'b0;
      lock       <= 1'b0;
      lol        <= 1'b0;
      ref_fail   <= 1'b0;
      trim_limit <= 1'b0;
      step       <= 3'd0;
      count_byte <= '0;
    end else begin
      band       <= band_d;
      trim       <= trim_d;
      gain       <= manual ? manual_gain : gain_code;
      // the low preset is left off: the gain is counted at the two presets that
      // hold every lock point between them
      hold_low   <= 1'b0;
      hold_mid   <= hold_mid_d;
      hold_high  <= hold_high_d;
      fll_en     <= loop_closed;
      sample_en  <= in_lock_steps;
      bypass     <= !in_lock_steps && !opening;
      guard      <= in_lock_steps || opening;
      clear      <= !loop_closed || opening || clear_count != '0;
      swap       <= state == Trim && trim_pass;
      lock       <= lock_d;
      lol        <= lol_state;
      ref_fail   <= ref_fail_state;
      trim_limit <= trim_at_limit;
      step       <= step_d;
      count_byte <= count_last;
    end
  end

endmodule
