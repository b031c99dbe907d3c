// hibskew deskew logic

module hibskew_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    output logic [15:0] coarse_sel,
    output logic [34:0] fine_en,
    output logic        coarse_odd,
    output logic        line_clear,
    output logic        locked,
    output logic        lock_lost,
    output logic        search_failed,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata
);

  localparam logic [1:0] SEARCH  = 2'd0;
  localparam logic [1:0] ACQUIRE = 2'd1;
  localparam logic [1:0] TRACK   = 2'd2;
  localparam logic [1:0] FAILED  = 2'd3;

  localparam logic [11:0] CENTRE = 12'd2048;
  localparam logic [5:0] FINE_CELLS = 6'd35;
  localparam logic [6:0] DWELL = 7'd64;
  localparam logic [5:0] RUN_LIMIT = 6'd48;
  localparam logic [5:0] CHANGE_WINDOW = 6'd8;
  localparam logic [11:0] CELL = 12'd128;
  localparam logic [5:0] WALK_STEP = 6'd8;

  // Step a 12-bit value by amount, saturating at 0 and 4095
  function automatic logic [11:0] saturating_step(input logic [11:0] value,
                                                  input logic [11:0] amount,
                                                  input logic up);
    logic [12:0] sum;
    sum = {1'b0, value} + {1'b0, amount};
    if (up)
      saturating_step = sum[12] ? 12'd4095 : sum[11:0];
    else
      saturating_step = (value > amount) ? value - amount : 12'd0;
  endfunction

  // Round (from - to) / 128 half up, clamped to 1..31
  function automatic logic [4:0] handover_estimate(input logic [11:0] from_value,
                                                   input logic [11:0] to_value);
    logic signed [13:0] difference;
    logic signed [13:0] cells;
    difference = $signed({2'b00, from_value}) - $signed({2'b00, to_value}) + 14'sd64;
    cells = difference >>> 7;
    if (cells < 14'sd1)
      handover_estimate = 5'd1;
    else if (cells > 14'sd31)
      handover_estimate = 5'd31;
    else
      handover_estimate = cells[4:0];
  endfunction

  // Move H towards the estimate by at most 2 cells
  function automatic logic [4:0] limited_correction(input logic [4:0] present,
                                                    input logic [4:0] estimate);
    logic [5:0] wide_present, wide_estimate;
    wide_present = {1'b0, present};
    wide_estimate = {1'b0, estimate};
    if (wide_estimate > wide_present + 6'd2)
      limited_correction = present + 5'd2;
    else if (wide_estimate + 6'd2 < wide_present)
      limited_correction = present - 5'd2;
    else
      limited_correction = estimate;
  endfunction

  function automatic logic [34:0] fine_thermometer(input logic [5:0] count);
    for (int i = 0; i < 35; i++)
      fine_thermometer[i] = (i < count);
  endfunction

  function automatic logic [15:0] coarse_thermometer(input logic [3:0] code);
    for (int i = 0; i < 16; i++)
      coarse_thermometer[i] = (i < code);
    coarse_thermometer[15] = 1'b0;
  endfunction

  // Synchronise the reset release
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_pipe <= 2'b00;
    else
      reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // Clear the coarse line's selects from the synchroniser flop, so the clear cannot glitch
  assign line_clear = ~reset_n;

  // Register block
  logic       dither_enable, preset_mode;
  logic [5:0] ki_acquire, kp_acquire, ki_track, kp_track;
  logic [4:0] h_up, h_down;
  logic [3:0] preset_coarse;
  logic [4:0] preset_fine;
  logic [6:0] preset_fraction;
  logic [5:0] override_n;
  logic       override_enable;

  // Sequencer, filter and status
  logic        early_q, early_previous;
  logic [1:0]  state;
  logic        search_phase2;
  logic [2:0]  search_count;
  logic [1:0]  search_votes;
  logic [3:0]  coarse;
  logic [11:0] integral, accumulator;
  logic [2:0]  acquire_count;
  logic [3:0]  acquire_changes;
  logic [11:0] integral_min, integral_max;
  logic [3:0]  lock_count;
  logic [4:0]  lock_changes;
  logic [5:0]  run_length;
  logic        window_long;
  logic [4:0]  f_min, f_max;
  logic [11:0] run_start;
  logic [5:0]  end_count;
  logic        pending_up, pending_down;
  logic [11:0] reference;
  logic [6:0]  dwell;
  logic        last_up;
  logic        search_trial;

  // Restart walk
  // The walk holds its fine code as n, the enabled cells (F = 33 - n), because a walk starts
  // from whatever code is on the pins, m = -1 to 34 in every state.
  logic        walking;
  logic [3:0]  walk_target_coarse;
  logic [5:0]  walk_n;

  // Status pipeline
  logic        window_done, window_locked, window_missed, window_dithered;
  logic        run_check, handover_previous;

  // Modulator and output stage
  // coarse_odd is taken from C as it is written, so it leads coarse_sel by one update and tells
  // the fine line that a code change is pending.
  logic [6:0] s1, s2;
  logic       c2_previous;
  logic [5:0] fine_n;

  // Hold enables 0 to 33 as their complement, so their output flip-flops reset to 0. The kit's
  // set flip-flop is about 0.4 ns slower from clock to Q at the slow corner, which the code
  // outputs cannot spare.
  logic [33:0] fine_off;
  logic        fine_top;
  assign fine_en = {fine_top, ~fine_off};

  // Next-state values
  logic        dither_enable_next, preset_mode_next;
  logic [5:0]  ki_acquire_next, kp_acquire_next, ki_track_next, kp_track_next;
  logic [4:0]  h_up_next, h_down_next;
  logic [3:0]  preset_coarse_next;
  logic [4:0]  preset_fine_next;
  logic [6:0]  preset_fraction_next;
  logic [5:0]  override_n_next;
  logic        override_enable_next;
  logic        early_previous_next;
  logic [1:0]  state_next;
  logic        search_phase2_next;
  logic [2:0]  search_count_next;
  logic [1:0]  search_votes_next;
  logic [3:0]  coarse_next;
  logic [11:0] integral_next, accumulator_next;
  logic [2:0]  acquire_count_next;
  logic [3:0]  acquire_changes_next;
  logic [11:0] integral_min_next, integral_max_next;
  logic [3:0]  lock_count_next;
  logic [4:0]  lock_changes_next;
  logic [5:0]  run_length_next;
  logic        window_long_next;
  logic [4:0]  f_min_next, f_max_next;
  logic [11:0] run_start_next;
  logic [5:0]  end_count_next;
  logic        pending_up_next, pending_down_next;
  logic [11:0] reference_next;
  logic [6:0]  dwell_next;
  logic        last_up_next;
  logic        search_trial_next;
  logic        walking_next;
  logic [3:0]  walk_target_coarse_next;
  logic [5:0]  walk_n_next;
  logic        locked_next, lock_lost_next, search_failed_next;
  logic        window_done_next, window_locked_next, window_missed_next;
  logic        window_dithered_next;
  logic        run_check_next, handover_previous_next;
  logic [6:0]  s1_next, s2_next;
  logic        c2_previous_next;
  logic [5:0]  fine_n_next;
  logic [15:0] coarse_sel_next;

  // Update stage intermediates
  logic        restart, clear_status, change, tracking, handover;
  logic        up_allowed, down_allowed, counted;
  logic [4:0]  f_now, f_low, f_high;
  logic [1:0]  votes;
  logic [5:0]  ki, kp;
  logic [6:0]  gain_sum;
  logic [4:0]  h_run;
  logic [11:0] run_distance;
  logic [3:0]  acquire_total;
  logic [11:0] integral_low, integral_high;
  logic        bounded_cycle;
  logic [4:0]  lock_total;
  logic        long_total;
  logic [5:0]  walk_from_n, walk_to_n, walk_move_n;
  logic [3:0]  walk_to_coarse, walk_coarse;
  logic        walk_arrived;

  // Output stage intermediates
  logic [7:0] sum1, sum2;
  logic [5:0] fine_m;

  assign f_now = accumulator[11:7];
  assign change = early_q != early_previous;
  assign restart = reg_write && reg_addr == 3'd0 && reg_wdata[2];
  assign clear_status = reg_write && reg_addr == 3'd0 && reg_wdata[3];

  // Update stage
  always @* begin
    dither_enable_next = dither_enable;
    preset_mode_next = preset_mode;
    ki_acquire_next = ki_acquire;
    kp_acquire_next = kp_acquire;
    ki_track_next = ki_track;
    kp_track_next = kp_track;
    h_up_next = h_up;
    h_down_next = h_down;
    preset_coarse_next = preset_coarse;
    preset_fine_next = preset_fine;
    preset_fraction_next = preset_fraction;
    override_n_next = override_n;
    override_enable_next = override_enable;
    state_next = state;
    search_phase2_next = search_phase2;
    search_count_next = search_count;
    search_votes_next = search_votes;
    coarse_next = coarse;
    integral_next = integral;
    accumulator_next = accumulator;
    acquire_count_next = acquire_count;
    acquire_changes_next = acquire_changes;
    lock_count_next = lock_count;
    lock_changes_next = lock_changes;
    window_long_next = window_long;
    f_min_next = f_min;
    f_max_next = f_max;
    run_start_next = run_start;
    end_count_next = end_count;
    pending_up_next = pending_up;
    pending_down_next = pending_down;
    reference_next = reference;
    dwell_next = dwell;
    last_up_next = last_up;
    search_trial_next = search_trial;
    walking_next = walking;
    walk_target_coarse_next = walk_target_coarse;
    walk_n_next = walk_n;
    locked_next = locked;
    lock_lost_next = lock_lost;
    search_failed_next = search_failed;
    window_done_next = 1'b0;
    window_locked_next = window_locked;
    window_missed_next = window_missed;
    window_dithered_next = window_dithered;
    run_check_next = 1'b0;
    handover_previous_next = 1'b0;

    tracking = state == TRACK;
    handover = 1'b0;
    up_allowed = 1'b0;
    down_allowed = 1'b0;
    counted = 1'b0;
    votes = search_votes + {1'b0, early_q};
    ki = tracking ? ki_track : ki_acquire;
    kp = tracking ? kp_track : kp_acquire;
    gain_sum = {1'b0, ki} + {1'b0, kp};
    h_run = early_previous ? h_up : h_down;
    run_distance = (integral >= run_start) ? integral - run_start : run_start - integral;
    f_low = (f_now < f_min) ? f_now : f_min;
    f_high = (f_now > f_max) ? f_now : f_max;
    acquire_total = acquire_changes + {3'b000, change};
    integral_low = (acquire_count == 3'd0 || integral < integral_min) ? integral : integral_min;
    integral_high = (acquire_count == 3'd0 || integral > integral_max) ? integral : integral_max;
    integral_min_next = integral_low;
    integral_max_next = integral_high;
    bounded_cycle = acquire_total >= 4'd2 && {1'b0, integral_high} <= {1'b0, integral_low} + {1'b0, CELL};
    lock_total = lock_changes + {4'b0000, change};
    long_total = window_long || run_length >= RUN_LIMIT;

    early_previous_next = early_q;

    // Clear status before new events can set it
    if (clear_status) begin
      lock_lost_next = 1'b0;
      search_failed_next = 1'b0;
    end

    // Follow runs of equal decisions
    if (change)
      run_start_next = integral;
    if (change)
      run_length_next = 6'd0;
    else if (run_length != 6'd63)
      run_length_next = run_length + 6'd1;
    else
      run_length_next = run_length;

    // Walk towards the search start or the preset loaded in A
    walk_from_n = walk_n;
    walk_to_coarse = walk_target_coarse;
    walk_to_n = (state == SEARCH) ? 6'd33 : 6'd33 - {1'b0, f_now};

    // Move F by at most 8 cells towards its threshold or the target, or hand over once
    walk_coarse = coarse;
    if (coarse > walk_to_coarse) begin
      if (walk_from_n < 6'd32)
        walk_move_n = (walk_from_n < 6'd32 - WALK_STEP) ? walk_from_n + WALK_STEP : 6'd32;
      else begin
        walk_coarse = coarse - 4'd1;
        walk_move_n = (walk_from_n - {1'b0, h_down} > 6'd2) ? walk_from_n - {1'b0, h_down} : 6'd2;
      end
    end else if (coarse < walk_to_coarse) begin
      if (walk_from_n > 6'd3)
        walk_move_n = (walk_from_n > 6'd3 + WALK_STEP) ? walk_from_n - WALK_STEP : 6'd3;
      else begin
        walk_coarse = coarse + 4'd1;
        walk_move_n = (walk_from_n + {1'b0, h_up} < 6'd33) ? walk_from_n + {1'b0, h_up} : 6'd33;
      end
    end else if (walk_from_n < walk_to_n) begin
      walk_move_n = (walk_from_n + WALK_STEP < walk_to_n) ? walk_from_n + WALK_STEP : walk_to_n;
    end else begin
      walk_move_n = (walk_from_n > walk_to_n + WALK_STEP) ? walk_from_n - WALK_STEP : walk_to_n;
    end
    walk_arrived = walk_coarse == walk_to_coarse && walk_move_n == walk_to_n;

    // Hand the codes to the state on the update that reaches the target
    if (walking) begin
      coarse_next = walk_coarse;
      walk_n_next = walk_move_n;
      walking_next = !walk_arrived;
    end else case (state)
      SEARCH: begin
        if (search_count < 3'd4) begin
          search_count_next = search_count + 3'd1;
        end else if (search_count < 3'd6) begin
          search_count_next = search_count + 3'd1;
          search_votes_next = votes;
        end else begin
          search_count_next = 3'd0;
          search_votes_next = 2'd0;
          if (!search_phase2 || votes >= 2'd2) begin
            if (votes >= 2'd2)
              search_phase2_next = 1'b1;
            if (coarse != 4'd15) begin
              coarse_next = coarse + 4'd1;
            end else if (search_phase2) begin
              // Still early at C = 15, so the lock point may lie within its fine range
              integral_next = CENTRE;
              accumulator_next = CENTRE;
              search_phase2_next = 1'b0;
              search_trial_next = 1'b1;
              state_next = ACQUIRE;
            end else begin
              search_failed_next = 1'b1;
              state_next = FAILED;
            end
          end else begin
            coarse_next = coarse - 4'd1;
            integral_next = CENTRE;
            accumulator_next = CENTRE;
            search_phase2_next = 1'b0;
            state_next = ACQUIRE;
          end
        end
      end

      ACQUIRE, TRACK: begin
        // Hand over only where the new code lands inside the thresholds or F sits at its end,
        // and never back within the dwell
        up_allowed = (last_up || dwell == DWELL) &&
                     ({1'b0, f_now} >= {1'b0, h_up} + 6'd2 || f_now == 5'd31);
        down_allowed = (!last_up || dwell == DWELL) &&
                       ({1'b0, f_now} + {1'b0, h_down} <= 6'd29 || f_now == 5'd0);

        // Hand over or update the fine filter
        if (search_trial && f_now == 5'd31 && early_q) begin
          search_failed_next = 1'b1;
          search_trial_next = 1'b0;
          state_next = FAILED;
        end else if (f_now >= 5'd30 && early_q && coarse != 4'd15 && up_allowed) begin
          handover = 1'b1;
          coarse_next = coarse + 4'd1;
          integral_next = saturating_step(integral, {h_up, 7'd0}, 1'b0);
        end else if (f_now <= 5'd1 && !early_q && coarse != 4'd0 && down_allowed) begin
          handover = 1'b1;
          coarse_next = coarse - 4'd1;
          integral_next = saturating_step(integral, {h_down, 7'd0}, 1'b1);
        end else begin
          // Take both steps from the registered I, so A does not wait for the new I
          integral_next = saturating_step(integral, {6'd0, ki}, early_q);
          accumulator_next = saturating_step(integral, {5'd0, gain_sum}, early_q);
        end
        if (handover) begin
          accumulator_next = integral_next;
          run_start_next = integral_next;
          dwell_next = 7'd0;
          last_up_next = early_q;
          search_trial_next = 1'b0;
        end else if (dwell != DWELL) begin
          dwell_next = dwell + 7'd1;
        end
        handover_previous_next = handover;

        // Check the run of equal decisions up to the previous update
        if (run_check && run_distance > {h_run, 7'd0})
          lock_lost_next = 1'b1;
        run_check_next = tracking && !handover && !change;

        // Check for the end of the range
        if (tracking && ((coarse == 4'd15 && f_now == 5'd31) ||
                         (coarse == 4'd0 && f_now == 5'd0))) begin
          end_count_next = (end_count == 6'd32) ? 6'd32 : end_count + 6'd1;
          if (end_count_next == 6'd32)
            lock_lost_next = 1'b1;
        end else begin
          end_count_next = 6'd0;
        end

        if (tracking) begin
          // Apply the verdict of the window that ended at the previous update
          // A handover on that update has already replaced the remembered integral, so its
          // own pending flag waits for the next locked window.
          if (window_done) begin
            if (window_dithered && !handover_previous) begin
              if (pending_up) begin
                h_up_next = limited_correction(h_up, handover_estimate(reference, integral));
                pending_up_next = 1'b0;
              end
              if (pending_down) begin
                h_down_next = limited_correction(h_down, handover_estimate(integral, reference));
                pending_down_next = 1'b0;
              end
            end

            // Drop locked on the second failing window in a row
            if (window_locked) begin
              locked_next = 1'b1;
              window_missed_next = 1'b0;
            end else if (locked && !window_missed) begin
              window_missed_next = 1'b1;
            end else begin
              locked_next = 1'b0;
              window_missed_next = 1'b0;
            end
          end

          // Judge the lock window
          if (lock_count != 4'd15) begin
            lock_count_next = lock_count + 4'd1;
            lock_changes_next = lock_total;
            window_long_next = long_total;
            f_min_next = f_low;
            f_max_next = f_high;
          end else begin
            window_done_next = 1'b1;
            // Few sign changes pass unless a run has lasted too long, because the dither
            // can sit on one code for tens of updates while the lock point crosses that code
            window_locked_next = (lock_total >= 5'd4 || !long_total) && (f_high - f_low) <= 5'd3;
            window_dithered_next = lock_total >= 5'd4 && (f_high - f_low) <= 5'd3;
            lock_count_next = 4'd0;
            lock_changes_next = 5'd0;
            window_long_next = 1'b0;
            f_min_next = 5'd31;
            f_max_next = 5'd0;
          end
        end else begin
          // Judge the acquisition window
          // A dithered start can settle into a cycle of 2 or 3 changes a window, so a cycle
          // held within one cell also passes
          if (acquire_count == 3'd7) begin
            if ((acquire_total >= 4'd4 || bounded_cycle) && state_next == ACQUIRE) begin
              state_next = TRACK;
              search_trial_next = 1'b0;
            end
            acquire_count_next = 3'd0;
            acquire_changes_next = 4'd0;
          end else begin
            acquire_count_next = acquire_count + 3'd1;
            acquire_changes_next = acquire_total;
          end
        end

        // Remember a handover made in lock for the H correction
        // Count it only after a sign change within the last 8 updates, because locked stays high
        // through the slew after a tree step, where runs of up to 48 equal decisions still pass.
        counted = locked && window_locked && run_length < CHANGE_WINDOW;
        if (handover) begin
          reference_next = integral;
          pending_up_next = counted && early_q;
          pending_down_next = counted && !early_q;
        end
      end

      default: ;
    endcase

    // Clear windows outside their states
    if (state != ACQUIRE) begin
      acquire_count_next = 3'd0;
      acquire_changes_next = 4'd0;
    end
    if (state != TRACK) begin
      lock_count_next = 4'd0;
      lock_changes_next = 5'd0;
      window_long_next = 1'b0;
      f_min_next = 5'd31;
      f_max_next = 5'd0;
      locked_next = 1'b0;
      window_done_next = 1'b0;
      window_locked_next = 1'b0;
      window_missed_next = 1'b0;
      window_dithered_next = 1'b0;
      end_count_next = 6'd0;
    end
    if (state == SEARCH)
      dwell_next = DWELL;

    // Write registers
    if (reg_write) begin
      case (reg_addr)
        3'd0: begin
          dither_enable_next = reg_wdata[0];
          preset_mode_next = reg_wdata[1];
        end
        3'd1: begin
          ki_acquire_next = reg_wdata[5:0];
          kp_acquire_next = reg_wdata[11:6];
        end
        3'd2: begin
          ki_track_next = reg_wdata[5:0];
          kp_track_next = reg_wdata[11:6];
        end
        3'd3: begin
          h_up_next = reg_wdata[4:0];
          h_down_next = reg_wdata[9:5];
        end
        3'd4: begin
          preset_coarse_next = reg_wdata[3:0];
          preset_fine_next = reg_wdata[8:4];
          preset_fraction_next = reg_wdata[15:9];
        end
        3'd5: begin
          override_n_next = reg_wdata[5:0];
          override_enable_next = reg_wdata[6];
        end
        default: ;
      endcase
    end

    // Restart the sequencer
    if (restart) begin
      locked_next = 1'b0;
      lock_lost_next = 1'b0;
      search_failed_next = 1'b0;
      pending_up_next = 1'b0;
      pending_down_next = 1'b0;
      search_phase2_next = 1'b0;
      search_count_next = 3'd0;
      search_votes_next = 2'd0;
      acquire_count_next = 3'd0;
      acquire_changes_next = 4'd0;
      lock_count_next = 4'd0;
      lock_changes_next = 5'd0;
      window_long_next = 1'b0;
      f_min_next = 5'd31;
      f_max_next = 5'd0;
      end_count_next = 6'd0;
      window_done_next = 1'b0;
      window_locked_next = 1'b0;
      window_missed_next = 1'b0;
      window_dithered_next = 1'b0;
      run_check_next = 1'b0;
      handover_previous_next = 1'b0;
      dwell_next = DWELL;
      last_up_next = 1'b0;
      search_trial_next = 1'b0;

      // Start the walk from the codes going to the pins on this edge
      // The first move waits for the next update, because a move from fine_n_next would put the
      // modulator and the walk in one path, which misses the slow corner.
      coarse_next = coarse;
      walk_n_next = fine_n_next;
      walking_next = 1'b1;
      walk_target_coarse_next = reg_wdata[1] ? preset_coarse : 4'd0;
      if (reg_wdata[1]) begin
        integral_next = {preset_fine, preset_fraction};
        accumulator_next = {preset_fine, preset_fraction};
        state_next = ACQUIRE;
      end else begin
        integral_next = CENTRE;
        accumulator_next = CENTRE;
        state_next = SEARCH;
      end
      run_start_next = integral_next;
    end
  end

  // Output stage
  always @* begin
    sum1 = {1'b0, s1} + {1'b0, accumulator[6:0]};
    sum2 = {1'b0, s2} + {1'b0, sum1[6:0]};
    s1_next = 7'd0;
    s2_next = 7'd0;
    c2_previous_next = 1'b0;
    fine_m = {1'b0, f_now} + 6'd1;

    // Run the MASH-1-1 on the fraction
    if ((state == ACQUIRE || state == TRACK) && !walking && dither_enable) begin
      s1_next = sum1[6:0];
      s2_next = sum2[6:0];
      c2_previous_next = sum2[7];
      fine_m = {1'b0, f_now} + 6'd1 + {5'd0, sum1[7]} + {5'd0, sum2[7]}
               - {5'd0, c2_previous};
    end

    // Select the fine code
    if (walking)
      fine_n_next = walk_n;
    else case (state)
      SEARCH:  fine_n_next = FINE_CELLS - 6'd2;
      FAILED:  fine_n_next = fine_n;
      default: fine_n_next = FINE_CELLS - 6'd1 - fine_m;
    endcase
    if (override_enable)
      fine_n_next = (override_n > FINE_CELLS) ? FINE_CELLS : override_n;

    coarse_sel_next = (state == FAILED) ? coarse_sel : coarse_thermometer(coarse);

    // Restart clears the modulator
    if (restart) begin
      s1_next = 7'd0;
      s2_next = 7'd0;
      c2_previous_next = 1'b0;
    end
  end

  // State registers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      dither_enable <= 1'b1;
      preset_mode <= 1'b0;
      ki_acquire <= 6'd16;
      kp_acquire <= 6'd8;
      ki_track <= 6'd3;
      kp_track <= 6'd2;
      h_up <= 5'd23;
      h_down <= 5'd22;
      preset_coarse <= 4'd0;
      preset_fine <= 5'd16;
      preset_fraction <= 7'd0;
      override_n <= 6'd0;
      override_enable <= 1'b0;
      early_q <= 1'b0;
      early_previous <= 1'b0;
      state <= SEARCH;
      search_phase2 <= 1'b0;
      search_count <= 3'd0;
      search_votes <= 2'd0;
      coarse <= 4'd0;
      integral <= CENTRE;
      accumulator <= CENTRE;
      acquire_count <= 3'd0;
      acquire_changes <= 4'd0;
      integral_min <= CENTRE;
      integral_max <= CENTRE;
      lock_count <= 4'd0;
      lock_changes <= 5'd0;
      run_length <= 6'd0;
      window_long <= 1'b0;
      f_min <= 5'd31;
      f_max <= 5'd0;
      run_start <= CENTRE;
      end_count <= 6'd0;
      pending_up <= 1'b0;
      pending_down <= 1'b0;
      reference <= 12'd0;
      dwell <= DWELL;
      last_up <= 1'b0;
      search_trial <= 1'b0;
      walking <= 1'b0;
      walk_target_coarse <= 4'd0;
      walk_n <= 6'd33;
      locked <= 1'b0;
      lock_lost <= 1'b0;
      search_failed <= 1'b0;
      window_done <= 1'b0;
      window_locked <= 1'b0;
      window_missed <= 1'b0;
      window_dithered <= 1'b0;
      run_check <= 1'b0;
      handover_previous <= 1'b0;
      s1 <= 7'd0;
      s2 <= 7'd0;
      c2_previous <= 1'b0;
      fine_n <= FINE_CELLS - 6'd1;
      fine_off <= 34'd0;
      fine_top <= 1'b0;
      coarse_sel <= 16'd0;
      coarse_odd <= 1'b0;
    end else begin
      dither_enable <= dither_enable_next;
      preset_mode <= preset_mode_next;
      ki_acquire <= ki_acquire_next;
      kp_acquire <= kp_acquire_next;
      ki_track <= ki_track_next;
      kp_track <= kp_track_next;
      h_up <= h_up_next;
      h_down <= h_down_next;
      preset_coarse <= preset_coarse_next;
      preset_fine <= preset_fine_next;
      preset_fraction <= preset_fraction_next;
      override_n <= override_n_next;
      override_enable <= override_enable_next;
      early_q <= early;
      early_previous <= early_previous_next;
      state <= state_next;
      search_phase2 <= search_phase2_next;
      search_count <= search_count_next;
      search_votes <= search_votes_next;
      coarse <= coarse_next;
      integral <= integral_next;
      accumulator <= accumulator_next;
      acquire_count <= acquire_count_next;
      acquire_changes <= acquire_changes_next;
      integral_min <= integral_min_next;
      integral_max <= integral_max_next;
      lock_count <= lock_count_next;
      lock_changes <= lock_changes_next;
      run_length <= run_length_next;
      window_long <= window_long_next;
      f_min <= f_min_next;
      f_max <= f_max_next;
      run_start <= run_start_next;
      end_count <= end_count_next;
      pending_up <= pending_up_next;
      pending_down <= pending_down_next;
      reference <= reference_next;
      dwell <= dwell_next;
      last_up <= last_up_next;
      search_trial <= search_trial_next;
      walking <= walking_next;
      walk_target_coarse <= walk_target_coarse_next;
      walk_n <= walk_n_next;
      locked <= locked_next;
      lock_lost <= lock_lost_next;
      search_failed <= search_failed_next;
      window_done <= window_done_next;
      window_locked <= window_locked_next;
      window_missed <= window_missed_next;
      window_dithered <= window_dithered_next;
      run_check <= run_check_next;
      handover_previous <= handover_previous_next;
      s1 <= s1_next;
      s2 <= s2_next;
      c2_previous <= c2_previous_next;
      fine_n <= fine_n_next;
      {fine_top, fine_off} <= fine_thermometer(fine_n_next) ^ {1'b0, {34{1'b1}}};
      coarse_sel <= coarse_sel_next;
      coarse_odd <= coarse_next[0];
    end
  end

  // Register read port
  always @* begin
    case (reg_addr)
      3'd0: reg_rdata = {14'd0, preset_mode, dither_enable};
      3'd1: reg_rdata = {4'd0, kp_acquire, ki_acquire};
      3'd2: reg_rdata = {4'd0, kp_track, ki_track};
      3'd3: reg_rdata = {6'd0, h_down, h_up};
      3'd4: reg_rdata = {preset_fraction, preset_fine, preset_coarse};
      3'd5: reg_rdata = {9'd0, override_enable, override_n};
      3'd6: reg_rdata = {1'b0, walking, f_now, coarse, state, search_failed, lock_lost, locked};
      default: reg_rdata = {3'd0, accumulator[6:0], FINE_CELLS - 6'd1 - fine_n};
    endcase
  end

endmodule
