"""Cycle model of hibskew_logic"""

import copy

from hibskew.walk import walk_step

SEARCH, ACQUIRE, TRACK, FAILED = 0, 1, 2, 3
STATE_NAMES = ("SEARCH", "ACQUIRE", "TRACK", "FAILED")

ACCUMULATOR_MAX = 4095
ACCUMULATOR_CENTRE = 2048
COARSE_MAX = 15
FINE_CELLS = 35
SEARCH_WAIT = 4
ACQUIRE_WINDOW = 8
LOCK_WINDOW = 16
END_LIMIT = 32
DWELL = 64
RUN_LIMIT = 48
CHANGE_WINDOW = 8
LANDING_MARGIN = 2
CELL = 128
CYCLE_CHANGES = 2


def saturate(value):
    return min(max(value, 0), ACCUMULATOR_MAX)


def thermometer(count):
    return (1 << count) - 1


def handover_estimate(difference):
    # Round half up in cells, then keep H within its 5-bit field and above zero
    return min(max((difference + 64) >> 7, 1), 31)


def limited_correction(present, estimate):
    return min(max(estimate, present - 2), present + 2)


class HibskewLogic:

    def __init__(self):
        self.reset()

    def reset(self):
        # Register block
        self.dither_enable = True
        self.preset_mode = False
        self.ki_acquire, self.kp_acquire = 16, 8
        self.ki_track, self.kp_track = 3, 2
        self.H_up, self.H_down = 23, 22
        self.preset_coarse, self.preset_fine = 0, 16
        self.preset_fraction = 0
        self.override_n, self.override_enable = 0, False

        # Sample stage
        self.early_q = False
        self.early_previous = False
        self.run_length = 0

        # Sequencer and fine filter
        self.state_code = SEARCH
        self.search_phase = 1
        self.search_count = 0
        self.search_votes = 0
        self.coarse = 0
        self.integral = ACCUMULATOR_CENTRE
        self.accumulator = ACCUMULATOR_CENTRE
        self._clear_acquire_window()
        self.integral_min = self.integral_max = ACCUMULATOR_CENTRE
        self._clear_lock_window()
        self.run_start = ACCUMULATOR_CENTRE
        self.end_count = 0
        self.pending_up = self.pending_down = False
        self.reference = 0
        self.dwell = DWELL
        self.last_up = False
        self.search_trial = False

        # Restart walk
        self.walking = False
        self.walk_target_coarse = 0
        self.walk_fine = 0

        # Status and its pipeline
        self.locked = self.lock_lost = self.search_failed = False
        self._clear_status_pipeline()
        self.run_check = self.handover_previous = False

        # Modulator and output registers
        self.s1 = self.s2 = self.c2_previous = 0
        self.coarse_sel = 0
        self.coarse_odd = 0
        self.fine_n = FINE_CELLS - 1
        self.fine_en = thermometer(self.fine_n)

        self._write = None

    def _clear_acquire_window(self):
        self.acquire_count = 0
        self.acquire_changes = 0

    def _clear_lock_window(self):
        self.lock_count = 0
        self.lock_changes = 0
        self.window_long = False
        self.f_min, self.f_max = 31, 0

    def _clear_status_pipeline(self):
        self.window_done = self.window_locked = self.window_missed = False
        self.window_dithered = False

    # Outputs and status views

    @property
    def coarse_code(self):
        return bin(self.coarse_sel).count("1")

    @property
    def fine_m(self):
        return FINE_CELLS - 1 - self.fine_n

    @property
    def state(self):
        return STATE_NAMES[self.state_code]

    @property
    def F(self):
        return self.accumulator >> 7

    @property
    def frac(self):
        return self.accumulator & 0x7F

    @property
    def walk_target(self):
        fine = self.F if self.state_code == ACQUIRE else 0
        return self.walk_target_coarse, fine

    # Register port

    def write(self, addr, data):
        self._write = (addr & 7, data & 0xFFFF)

    def read(self, addr):
        addr &= 7
        if addr == 0:
            return int(self.dither_enable) | int(self.preset_mode) << 1
        if addr == 1:
            return self.ki_acquire | self.kp_acquire << 6
        if addr == 2:
            return self.ki_track | self.kp_track << 6
        if addr == 3:
            return self.H_up | self.H_down << 5
        if addr == 4:
            return self.preset_coarse | self.preset_fine << 4 | self.preset_fraction << 9
        if addr == 5:
            return self.override_n | int(self.override_enable) << 6
        if addr == 6:
            return (int(self.locked) | int(self.lock_lost) << 1
                    | int(self.search_failed) << 2 | self.state_code << 3
                    | self.coarse << 5 | self.F << 9 | int(self.walking) << 14)
        return (self.fine_m & 0x3F) | self.frac << 6

    # One clk edge

    def step(self, early):
        old = copy.copy(self)
        write, self._write = self._write, None
        restart = clear_status = False
        if write is not None and write[0] == 0:
            restart = bool(write[1] & 4)
            clear_status = bool(write[1] & 8)

        self._output(old)
        self._update(old, clear_status)
        self.early_q = bool(early)

        if write is not None:
            self._write_register(*write)
        if restart:
            self._restart(old)
        self.coarse_odd = self.coarse & 1

    def _output(self, old):
        active = old.state_code in (ACQUIRE, TRACK) and not old.walking

        # Run the MASH-1-1 on the fraction
        d = 0
        if active and old.dither_enable:
            sum1 = old.s1 + old.frac
            c1 = sum1 >> 7
            self.s1 = sum1 & 0x7F
            sum2 = old.s2 + self.s1
            c2 = sum2 >> 7
            self.s2 = sum2 & 0x7F
            d = c1 + c2 - old.c2_previous
            self.c2_previous = c2
        else:
            self.s1 = self.s2 = self.c2_previous = 0

        # Select the fine code
        if old.walking:
            n = FINE_CELLS - 2 - old.walk_fine
        elif old.state_code == SEARCH:
            n = FINE_CELLS - 2
        elif active:
            n = FINE_CELLS - 1 - (old.F + 1 + d)
        else:
            n = old.fine_n
        if old.override_enable:
            n = min(old.override_n, FINE_CELLS)
        self.fine_n = n
        self.fine_en = thermometer(n)

        # Drive the coarse select
        if old.state_code != FAILED:
            self.coarse_sel = thermometer(old.coarse)

    def _update(self, old, clear_status):
        e = 1 if old.early_q else -1
        change = old.early_q != old.early_previous
        self.early_previous = old.early_q
        self.window_done = False
        self.run_check = self.handover_previous = False

        # Clear status before new events can set it
        if clear_status:
            self.lock_lost = self.search_failed = False

        # Follow the integral's span from the first update of each acquisition window
        first = old.acquire_count == 0
        self.integral_min = old.integral if first else min(old.integral_min, old.integral)
        self.integral_max = old.integral if first else max(old.integral_max, old.integral)

        # Follow runs of equal decisions
        if change:
            self.run_start = old.integral
        self.run_length = 0 if change else min(old.run_length + 1, 63)

        if old.walking:
            self._walk(old)
        elif old.state_code == SEARCH:
            self.dwell = DWELL
            self._search(old)
        elif old.state_code in (ACQUIRE, TRACK):
            self._filter(old, e, change)

        # Clear windows outside their states
        if old.state_code != ACQUIRE:
            self._clear_acquire_window()
        if old.state_code != TRACK:
            self._clear_lock_window()
            self._clear_status_pipeline()
            self.locked = False
            self.end_count = 0

    def _walk(self, old):
        # Hand the codes to the state on the update that reaches the target
        target = old.walk_target
        self.coarse, self.walk_fine = walk_step((old.coarse, old.walk_fine), target,
                                                old.H_up, old.H_down)
        self.walking = (self.coarse, self.walk_fine) != target

    def _step_up(self, old):
        if old.coarse < COARSE_MAX:
            self.coarse = old.coarse + 1
        elif old.search_phase == 2:
            # Still early at C = 15, so the lock point may lie within its fine range
            self.integral = self.accumulator = ACCUMULATOR_CENTRE
            self.search_phase = 1
            self.search_trial = True
            self.state_code = ACQUIRE
        else:
            self.search_failed = True
            self.state_code = FAILED

    def _search(self, old):
        if old.search_count < SEARCH_WAIT:
            self.search_count = old.search_count + 1
            return
        votes = old.search_votes + int(old.early_q)
        if old.search_count < SEARCH_WAIT + 2:
            self.search_count = old.search_count + 1
            self.search_votes = votes
            return

        # Decide on the third decision
        early_majority = votes >= 2
        self.search_count = 0
        self.search_votes = 0
        if old.search_phase == 1:
            if early_majority:
                self.search_phase = 2
            self._step_up(old)
        elif early_majority:
            self._step_up(old)
        else:
            self.coarse = old.coarse - 1
            self.integral = self.accumulator = ACCUMULATOR_CENTRE
            self.search_phase = 1
            self.state_code = ACQUIRE

    def _filter(self, old, e, change):
        tracking = old.state_code == TRACK
        ki, kp = ((old.ki_track, old.kp_track) if tracking
                  else (old.ki_acquire, old.kp_acquire))

        # Hand over only where the new code lands inside the thresholds or F sits at its end,
        # and never back within the dwell
        up_allowed = ((old.last_up or old.dwell == DWELL)
                      and (old.F >= old.H_up + LANDING_MARGIN or old.F == 31))
        down_allowed = ((not old.last_up or old.dwell == DWELL)
                        and (old.F + old.H_down <= 31 - LANDING_MARGIN or old.F == 0))

        # Hand over or update the fine filter
        handover = False
        if old.search_trial and old.F == 31 and e > 0:
            self.search_failed = True
            self.search_trial = False
            self.state_code = FAILED
        elif old.F >= 30 and e > 0 and old.coarse < COARSE_MAX and up_allowed:
            handover = True
            self.coarse = old.coarse + 1
            self.integral = saturate(old.integral - old.H_up * 128)
        elif old.F <= 1 and e < 0 and old.coarse > 0 and down_allowed:
            handover = True
            self.coarse = old.coarse - 1
            self.integral = saturate(old.integral + old.H_down * 128)
        else:
            self.integral = saturate(old.integral + e * ki)
            self.accumulator = saturate(old.integral + e * (ki + kp))
        if handover:
            self.accumulator = self.integral
            self.run_start = self.integral
            self.dwell = 0
            self.last_up = e > 0
            self.search_trial = False
        elif old.dwell != DWELL:
            self.dwell = old.dwell + 1
        self.handover_previous = handover

        # Check the run of equal decisions up to the previous update
        if old.run_check:
            h = old.H_up if old.early_previous else old.H_down
            if abs(old.integral - old.run_start) > h * 128:
                self.lock_lost = True
        self.run_check = tracking and not handover and not change

        # Check for the end of the range
        at_end = ((old.coarse == COARSE_MAX and old.F == 31)
                  or (old.coarse == 0 and old.F == 0))
        if tracking and at_end:
            self.end_count = min(old.end_count + 1, END_LIMIT)
            if self.end_count == END_LIMIT:
                self.lock_lost = True
        else:
            self.end_count = 0

        if tracking:
            self._lock_window(old, change)
        else:
            self._acquire_window(old, change)

        # Remember a handover made in lock for the H correction
        # Count it only after a sign change within the last 8 updates, because locked stays high
        # through the slew after a tree step, where runs of up to 48 equal decisions still pass.
        if handover:
            counted = old.locked and old.window_locked and old.run_length < CHANGE_WINDOW
            self.reference = old.integral
            self.pending_up = counted and e > 0
            self.pending_down = counted and e < 0

    def _acquire_window(self, old, change):
        # Judge the window on I as it was before each update
        changes = old.acquire_changes + int(change)
        if old.acquire_count < ACQUIRE_WINDOW - 1:
            self.acquire_count = old.acquire_count + 1
            self.acquire_changes = changes
            return

        # A dithered start can settle into a cycle of 2 or 3 changes a window, so a cycle held
        # within one cell also passes
        bounded = changes >= CYCLE_CHANGES and self.integral_max - self.integral_min <= CELL
        if (changes >= 4 or bounded) and self.state_code == ACQUIRE:
            self.state_code = TRACK
            self.search_trial = False
        self._clear_acquire_window()

    def _lock_window(self, old, change):
        # Apply the verdict of the window that ended at the previous update
        if old.window_done:
            if old.window_dithered and not old.handover_previous:
                if old.pending_up:
                    estimate = handover_estimate(old.reference - old.integral)
                    self.H_up = limited_correction(old.H_up, estimate)
                    self.pending_up = False
                if old.pending_down:
                    estimate = handover_estimate(old.integral - old.reference)
                    self.H_down = limited_correction(old.H_down, estimate)
                    self.pending_down = False

            # Drop locked on the second failing window in a row
            if old.window_locked:
                self.locked = True
                self.window_missed = False
            elif old.locked and not old.window_missed:
                self.window_missed = True
            else:
                self.locked = False
                self.window_missed = False

        # Judge the window on F as it was before each update
        changes = old.lock_changes + int(change)
        long_run = old.window_long or old.run_length >= RUN_LIMIT
        f_min = min(old.f_min, old.F)
        f_max = max(old.f_max, old.F)
        if old.lock_count < LOCK_WINDOW - 1:
            self.lock_count = old.lock_count + 1
            self.lock_changes = changes
            self.window_long = long_run
            self.f_min, self.f_max = f_min, f_max
            return
        self.window_done = True

        # Few sign changes pass unless a run has lasted too long, because the dither can sit on
        # one code for tens of updates while the lock point crosses that code
        self.window_locked = (changes >= 4 or not long_run) and f_max - f_min <= 3
        self.window_dithered = changes >= 4 and f_max - f_min <= 3
        self._clear_lock_window()

    def _write_register(self, addr, data):
        if addr == 0:
            self.dither_enable = bool(data & 1)
            self.preset_mode = bool(data & 2)
        elif addr == 1:
            self.ki_acquire, self.kp_acquire = data & 0x3F, data >> 6 & 0x3F
        elif addr == 2:
            self.ki_track, self.kp_track = data & 0x3F, data >> 6 & 0x3F
        elif addr == 3:
            self.H_up, self.H_down = data & 0x1F, data >> 5 & 0x1F
        elif addr == 4:
            self.preset_coarse = data & 0xF
            self.preset_fine = data >> 4 & 0x1F
            self.preset_fraction = data >> 9 & 0x7F
        elif addr == 5:
            self.override_n = data & 0x3F
            self.override_enable = bool(data & 0x40)

    def _restart(self, old):
        self.locked = self.lock_lost = self.search_failed = False
        self.pending_up = self.pending_down = False
        self.s1 = self.s2 = self.c2_previous = 0
        self.search_phase = 1
        self.search_count = self.search_votes = 0
        self._clear_acquire_window()
        self._clear_lock_window()
        self._clear_status_pipeline()
        self.run_check = self.handover_previous = False
        self.end_count = 0
        self.dwell = DWELL
        self.last_up = self.search_trial = False

        if self.preset_mode:
            target = self.preset_coarse, self.preset_fine
            self.integral = self.accumulator = self.preset_fine * 128 + self.preset_fraction
            self.state_code = ACQUIRE
        else:
            target = 0, 0
            self.integral = self.accumulator = ACCUMULATOR_CENTRE
            self.state_code = SEARCH
        self.run_start = self.integral

        # Start the walk from the codes going to the pins on this edge, with its first move on the
        # next update
        self.coarse = old.coarse
        self.walk_fine = FINE_CELLS - 2 - self.fine_n
        self.walk_target_coarse = target[0]
        self.walking = True
