# CORE STATE CODES
SETTLE, BAND, NEAREST, INTEG, DIVRST, ACQUIRE, VERIFY, LOCKED, HELD = range(9)

# REGISTER ADDRESSES
CTRL, STATUS, BAND_REG, INTEG_REG, KP_REG, KI_REG, STEP_REG, LOCKCFG_REG = range(8)

STEP_RESET = (1 << 14) | (20 << 7) | (1 << 5) | (0 << 3) | 4
LOCKCFG_RESET = (7 << 13) | (6 << 10) | (15 << 4) | 4
BAND_STEP_RESET = 115


# STEP AND LOCKCFG FIELDS
def step_fields(value):
    return {"kp_rate": value & 7, "ki_rate": (value >> 3) & 3, "gear_step": (value >> 5) & 3,
            "kp_ceiling": (value >> 7) & 0x7F, "ki_ratio": (value >> 14) & 3}


def lockcfg_fields(value):
    return {"lock_window": (value & 0xF) << 4, "lol_run": (((value >> 4) & 0x3F) << 2) | 3,
            "gear_changes": (value >> 10) & 7, "gear_limit": (((value >> 13) & 7) << 7) | 0x7F}


def step_word(fields):
    return ((fields["ki_ratio"] << 14) | (fields["kp_ceiling"] << 7) | (fields["gear_step"] << 5)
            | (fields["ki_rate"] << 3) | fields["kp_rate"])


def lockcfg_word(fields):
    return (((fields["gear_limit"] >> 7) << 13) | (fields["gear_changes"] << 10)
            | ((fields["lol_run"] >> 2) << 4) | (fields["lock_window"] >> 4))


WORD_MIN = 1 << 12
WORD_MAX = (253 << 12) | 0xFFF


def centred(whole):
    if whole < 1:
        return WORD_MIN
    if whole > 253:
        return WORD_MAX
    return (whole << 12) | 0x800


class Regs:
    """sairo_regs: register port, presets from the straps, fields."""

    __slots__ = ("mode", "n", "skip", "n_refused", "band_q", "band_step_q", "integ_q", "kp_q",
                 "ki_q", "step_q", "lockcfg_q", "restart", "kp_load", "ki_load", "reg_rdata",
                 "kp_rate", "ki_rate", "gear_step", "kp_ceiling", "ki_ratio",
                 "lock_window", "lol_run", "gear_changes", "gear_limit",
                 "lock_meta", "lock_sync", "missing_meta", "missing_sync")

    def __init__(self, straps):
        strap_n = straps["n"]
        self.mode = straps["mode"]
        self.n = min(max(strap_n, 12), 16)
        self.skip = straps["skip"]
        self.n_refused = int(strap_n < 12 or strap_n > 16)
        self.band_q = straps["band"]
        self.band_step_q = BAND_STEP_RESET
        self.integ_q = straps["integ"]
        self.kp_q = straps["kp"]
        self.ki_q = straps["ki"]
        self.restart = 0
        self.kp_load = 0
        self.ki_load = 0
        self.reg_rdata = 0
        self.lock_meta = 0
        self.lock_sync = 0
        self.missing_meta = 0
        self.missing_sync = 0
        self.set_step(STEP_RESET)
        self.set_lockcfg(LOCKCFG_RESET)

    # FIELDS
    def set_step(self, value):
        self.step_q = value
        for name, field in step_fields(value).items():
            setattr(self, name, field)

    def set_lockcfg(self, value):
        self.lockcfg_q = value
        for name, field in lockcfg_fields(value).items():
            setattr(self, name, field)

    # READS
    def read_data(self, addr, core):
        if addr == CTRL:
            return (self.skip << 8) | (self.n << 3) | self.mode
        if addr == STATUS:
            seq = core.seq
            pico = core.pico
            return ((seq.state_q << 8) | (core.dlf.gear << 7) | (self.missing_sync << 6)
                    | (self.n_refused << 5) | (pico.kp_at_ceiling(self.kp_ceiling) << 4)
                    | (pico.cal_failed << 3) | (pico.cal_done << 2) | (seq.lol_q << 1)
                    | self.lock_sync)
        if addr == BAND_REG:
            return (self.band_step_q << 8) | core.seq.band_q
        if addr == INTEG_REG:
            return core.dlf.word >> 12
        if addr == KP_REG:
            return core.pico.kp_acc >> Pico.KP_FRAC
        if addr == KI_REG:
            return core.pico.ki_acc >> 16
        if addr == STEP_REG:
            return self.step_q
        return self.lockcfg_q

    # STATUS SYNCHRONISERS, every edge, from the pins as the edge sees them
    def synchronise(self, lock, ref_missing):
        self.lock_sync = self.lock_meta
        self.lock_meta = lock
        self.missing_sync = self.missing_meta
        self.missing_meta = ref_missing

    # WRITES
    def clock(self, we, addr, data):
        self.restart = 0
        self.kp_load = 0
        self.ki_load = 0
        if not we:
            return
        data &= 0xFFFF
        if addr == CTRL:
            # A write with N out of range is refused whole.
            n_written = (data >> 3) & 0x1F
            if 12 <= n_written <= 16:
                self.restart = int(bool(data & 4) or n_written != self.n)
                self.mode = data & 3
                self.n = n_written
                self.skip = (data >> 8) & 1
                self.n_refused = 0
            else:
                self.n_refused = 1
        elif addr == BAND_REG:
            self.band_q = data & 0x3F
            self.band_step_q = data >> 8
        elif addr == INTEG_REG:
            self.integ_q = data & 0xFF
        elif addr == KP_REG:
            self.kp_q = data & 0x7F
            self.kp_load = 1
        elif addr == KI_REG:
            self.ki_q = data & 0x3FF
            self.ki_load = 1
        elif addr == STEP_REG:
            self.set_step(data)
        elif addr == LOCKCFG_REG:
            self.set_lockcfg(data)


class Seq:
    """sairo_seq: bias settle, searches, divider reset, lock and the reference watchdog."""

    SETTLE_LAST = 31
    CLEAR_END = 3
    COUNT_START = 4
    BAND_READ = 20
    INTEG_READ = 36
    ACQ_BLIND = 2
    CHECK_READ = 36
    CHECK_TOL = 1
    RAIL_LOW = 9
    RAIL_HIGH = 245
    SHIFT_LOW = 24
    SHIFT_HIGH = 230
    SHIFT_CYCLES = 32

    __slots__ = ("state_q", "tick_q", "bit_q", "band_q", "integ_q", "last_band_q",
                 "last_count_q", "last_fast_q", "run_q", "bb_last_q", "hold_q", "lol_q",
                 "lock_q", "acquire", "fc_en_q", "fc_clr_q", "div_rst_q", "force_q", "sw_q",
                 "m_q", "ftick_q", "check_q", "armed_q", "presets_q", "fpass_q", "ffail_q",
                 "fslow_q", "shift_up_q", "shift_down_q", "shift_left_q", "ref_toggle",
                 "lost_meta", "lost_seen", "ref_ack",
                 "divclk_rst_meta", "divclk_rst_n", "toggle_meta", "toggle_seen",
                 "toggle_last", "ack_meta", "ack_seen", "still_q", "missing_q", "lost")

    def __init__(self, skip, n, band_preset):
        self.state_q = ACQUIRE if skip else SETTLE
        self.tick_q = 0
        self.bit_q = 0
        self.band_q = band_preset
        self.integ_q = 0x80
        self.last_band_q = 0
        self.last_count_q = 0
        self.last_fast_q = 0
        self.run_q = 0
        self.bb_last_q = 0
        self.hold_q = 0
        self.lol_q = 0
        self.lock_q = 0
        self.acquire = 0
        self.fc_en_q = 0
        self.fc_clr_q = 1
        self.div_rst_q = 0
        self.force_q = 0 if skip else 1
        self.sw_q = n & 1
        self.m_q = n >> 1
        self.ftick_q = 0
        self.check_q = 0
        self.armed_q = 0
        self.presets_q = skip
        self.fpass_q = 0
        self.ffail_q = 0
        self.fslow_q = 0
        self.shift_up_q = 0
        self.shift_down_q = 0
        self.shift_left_q = 0

        # reference watchdog, both domains in reset
        self.ref_toggle = 0
        self.lost_meta = 0
        self.lost_seen = 0
        self.ref_ack = 0
        self.divclk_rst_meta = 0
        self.divclk_rst_n = 0
        self.toggle_meta = 0
        self.toggle_seen = 0
        self.toggle_last = 0
        self.ack_meta = 0
        self.ack_seen = 0
        self.still_q = 0
        self.missing_q = 0
        self.lost = 0

    def lock(self):
        return int(self.lock_q and not self.lost and not self.missing_q)

    # MISSING REFERENCE, one falling divclk edge
    def divclk_fall(self):
        was_released = self.divclk_rst_n
        self.divclk_rst_n = self.divclk_rst_meta
        self.divclk_rst_meta = 1
        if not was_released:
            self.toggle_meta = 0
            self.toggle_seen = 0
            self.toggle_last = 0
            self.ack_meta = 0
            self.ack_seen = 0
            self.still_q = 0
            self.missing_q = 0
            self.lost = 0
            return
        if self.toggle_seen != self.toggle_last:
            still_n = 0
        else:
            still_n = self.still_q if self.still_q == 15 else self.still_q + 1
        if still_n >= 8:
            self.lost = 1
        elif self.ack_seen:
            self.lost = 0
        self.toggle_last = self.toggle_seen
        self.toggle_seen = self.toggle_meta
        self.toggle_meta = self.ref_toggle
        self.ack_seen = self.ack_meta
        self.ack_meta = self.ref_ack
        self.still_q = still_n
        self.missing_q = int(still_n >= 8)

    # The divclk domain is stepped at reference-cycle granularity: cycle() is given the
    # number of falling divider edges since the previous reference edge and applies them
    # all before that edge. This assumes that no falling divider edge coincides with a
    # reference edge, so every one of them samples ref_toggle and ref_ack as the previous
    # reference edge left them, and that rst_n was high at each. In lock there is exactly
    # one, half a reference period after the rising edge. A stopped reference gives the
    # falls of the whole gap at the edge that ends it.
    def divclk_falls(self, count):
        # With the reference stopped the domain soon sits still, so the rest are skipped.
        for _ in range(count):
            before = self.divclk_state()
            self.divclk_fall()
            if self.divclk_state() == before:
                break

    def divclk_state(self):
        return (self.divclk_rst_meta, self.divclk_rst_n, self.toggle_meta, self.toggle_seen,
                self.toggle_last, self.ack_meta, self.ack_seen, self.still_q, self.lost)

    # RUN OF EQUAL DECISIONS
    def run_next(self, bb):
        if (self.state_q != VERIFY and self.state_q != LOCKED) or self.shift_left_q:
            return 0
        if bb == self.bb_last_q and self.run_q != 0:
            return self.run_q if self.run_q == 255 else self.run_q + 1
        return 1

    # Whole P bank for the coming cycle once a run in lock passes half the loss-of-lock
    # length, unless a length of 255 has turned the run rule off
    def long_run(self, bb, hold, lol_run):
        return int(self.state_q == LOCKED and not hold and lol_run != 255
                   and self.run_next(bb) > lol_run >> 1)

    # REFERENCE EDGE
    def clock(self, bb, cnt, skip, n, restart, hold, band_preset, lock_window, lol_run, gear,
              word_int, shift_enable):
        state_q = self.state_q
        tick_q = self.tick_q
        bit_q = self.bit_q
        band_q = self.band_q
        ftick_q = self.ftick_q
        check_q = self.check_q

        # events
        ref_event = self.lost_seen and not self.ref_ack
        near_rail = word_int <= self.RAIL_LOW or word_int >= self.RAIL_HIGH
        hold_fall = self.hold_q and not hold
        shift_left_q = self.shift_left_q
        watching = state_q == VERIFY or state_q == LOCKED
        run_n = self.run_next(bb)
        slip = watching and run_n > lol_run
        loss = slip or ref_event

        # frequency check
        check_read = check_q and ftick_q == self.CHECK_READ
        if check_read:
            check_target = self.m_q << 5
            freq_bad = abs(cnt - check_target) > self.CHECK_TOL
            freq_ok = not freq_bad
            freq_slow = int(cnt < check_target)
        else:
            freq_bad = freq_ok = False
            freq_slow = 0

        state_n = state_q
        tick_n = tick_q
        bit_n = bit_q
        band_n = band_q
        integ_n = self.integ_q
        last_band_n = self.last_band_q
        last_count_n = self.last_count_q
        last_fast_n = self.last_fast_q
        lol_n = self.lol_q
        armed_n = self.armed_q
        presets_n = self.presets_q
        fpass_n = int(self.fpass_q or freq_ok)
        ffail_n = self.ffail_q
        fslow_n = self.fslow_q
        acquire_n = 0
        want_acquire = False
        want_search = False
        shift_up_n = 0
        shift_down_n = 0
        shift_left_n = shift_left_q - 1 if shift_left_q else 0

        # band step in lock, decided at one edge and made at the next
        shift_made = self.shift_up_q or self.shift_down_q
        if self.shift_up_q:
            band_n = (band_q + 1) & 0x3F
        elif self.shift_down_q:
            band_n = (band_q - 1) & 0x3F

        if state_q == LOCKED:
            if loss or freq_bad:
                lol_n = 1
                if hold:
                    state_n = HELD
                elif near_rail or freq_bad:
                    want_search = True
                else:
                    want_acquire = True

        elif state_q == VERIFY:
            if loss:
                if hold:
                    tick_n = 0
                elif near_rail:
                    want_search = True
                else:
                    want_acquire = True
            elif freq_bad:
                if hold:
                    tick_n = 0
                else:
                    want_search = True
            elif tick_q + 1 >= lock_window:
                # Lock waits for a passing check when the window is shorter than one.
                if fpass_n or not check_q:
                    state_n = LOCKED
                    lol_n = 0
                    armed_n = 1
            else:
                tick_n = tick_q + 1

        elif state_q == ACQUIRE:
            # Two checks in a row that read off the same way mean the gear cannot pull in.
            if freq_bad and not hold:
                if self.ffail_q and self.fslow_q == freq_slow:
                    want_search = True
                ffail_n = 1
                fslow_n = freq_slow
            elif freq_ok:
                ffail_n = 0
            if tick_q != self.ACQ_BLIND:
                tick_n = tick_q + 1
            elif not gear:
                state_n = VERIFY
                tick_n = 0

        elif state_q == SETTLE:
            if tick_q == self.SETTLE_LAST:
                want_search = True
            else:
                tick_n = tick_q + 1

        elif state_q == BAND:
            if tick_q != self.BAND_READ:
                tick_n = tick_q + 1
            else:
                band_fast = cnt > (n << 3)
                band_mask = (1 << bit_q) & 0x3F
                band_kept = band_q & ~band_mask if band_fast else band_q
                if bit_q != 0:
                    band_n = band_kept | (band_mask >> 1)
                    bit_n = bit_q - 1
                    tick_n = 0
                else:
                    # Count the neighbour on the side of the last compare next.
                    last_band_n = band_q
                    last_count_n = cnt
                    last_fast_n = int(band_fast)
                    if band_fast:
                        band_n = band_kept
                    elif band_q != 0x3F:
                        band_n = band_q + 1
                    state_n = NEAREST
                    tick_n = 0

        elif state_q == NEAREST:
            if tick_q != self.BAND_READ:
                tick_n = tick_q + 1
            else:
                target_band = n << 3
                dist_now = abs(cnt - target_band)
                dist_last = abs(self.last_count_q - target_band)
                if dist_now < dist_last:
                    band_n = band_q
                elif dist_last < dist_now:
                    band_n = self.last_band_q
                else:
                    # The lower of the two candidates wins a tie.
                    band_n = band_q if self.last_fast_q else self.last_band_q
                integ_n = 0x80
                bit_n = 7
                state_n = INTEG
                tick_n = 0

        elif state_q == INTEG:
            if tick_q != self.INTEG_READ:
                tick_n = tick_q + 1
            else:
                integ_mask = (1 << bit_q) & 0xFF
                integ_kept = self.integ_q & ~integ_mask if cnt > (n << 4) else self.integ_q
                if bit_q != 4:
                    integ_n = integ_kept | (integ_mask >> 1)
                    bit_n = bit_q - 1
                    tick_n = 0
                else:
                    # Half a step below the last kept step, see the search's count bias.
                    integ_n = 0 if integ_kept >> 4 == 0 else (((integ_kept >> 4) - 1) << 4) | 8
                    state_n = DIVRST
                    tick_n = 0

        elif state_q == DIVRST:
            if tick_q == 1:
                want_acquire = True
            else:
                tick_n = tick_q + 1

        # events that cut a search short or restart the gear
        if ref_event:
            if BAND <= state_q <= DIVRST:
                want_search = True
            elif state_q == ACQUIRE and not hold:
                if near_rail:
                    want_search = True
                else:
                    want_acquire = True
        if hold_fall and state_q >= ACQUIRE:
            want_acquire = True
        if restart and (state_q != SETTLE or skip):
            want_search = True
            armed_n = 0

        if want_search:
            presets_n = skip
            if skip:
                band_n = band_preset
                acquire_n = 1
                state_n = ACQUIRE
            else:
                band_n = 0x20
                integ_n = 0x80
                bit_n = 5
                state_n = BAND
            tick_n = 0
        elif want_acquire:
            acquire_n = 1
            state_n = ACQUIRE
            tick_n = 0
        elif state_q == LOCKED and not loss and not freq_bad and shift_enable and not hold \
                and not gear and not shift_left_q:
            shift_high = word_int >= self.SHIFT_HIGH and band_q != 0x3F
            shift_low = word_int <= self.SHIFT_LOW and band_q != 0
            if shift_high or shift_low:
                acquire_n = 1
                shift_up_n = int(shift_high)
                shift_down_n = int(not shift_high)
                shift_left_n = self.SHIFT_CYCLES

        # Every check starts afresh with a new state or gear. Hold keeps the counter still.
        check_n = (ACQUIRE <= state_n <= LOCKED) and (armed_n or not presets_n) and not hold
        new_state = state_n != state_q
        if not check_n or new_state or acquire_n or shift_made or ftick_q == self.CHECK_READ:
            ftick_n = 0
        else:
            ftick_n = ftick_q + 1
        if new_state or acquire_n or shift_made:
            ffail_n = 0
            fpass_n = 0

        # registered outputs
        trial_n = BAND <= state_n <= INTEG
        read_n = self.INTEG_READ if state_n == INTEG else self.BAND_READ
        count_n = ((trial_n and self.COUNT_START <= tick_n < read_n)
                   or (check_n and self.COUNT_START <= ftick_n < self.CHECK_READ))
        clear_n = (not (trial_n and tick_n >= self.CLEAR_END)
                   and not (check_n and ftick_n >= self.CLEAR_END))

        self.state_q = state_n
        self.tick_q = tick_n & 0xFF
        self.bit_q = bit_n
        self.band_q = band_n
        self.integ_q = integ_n
        self.last_band_q = last_band_n
        self.last_count_q = last_count_n
        self.last_fast_q = last_fast_n
        self.run_q = run_n
        self.bb_last_q = bb
        self.hold_q = hold
        self.lol_q = lol_n
        self.lock_q = int(state_n == LOCKED)
        self.acquire = acquire_n
        self.fc_en_q = int(count_n)
        self.fc_clr_q = int(clear_n)
        self.div_rst_q = int(state_n == DIVRST)
        self.force_q = int(state_n <= DIVRST)
        # m and sw change together, at the edge that clears lock after a new N
        self.sw_q = int(bool(n & 1) and not trial_n)
        self.m_q = n >> 1
        self.ftick_q = ftick_n
        self.check_q = int(check_n)
        self.armed_q = armed_n
        self.presets_q = presets_n
        self.fpass_q = fpass_n
        self.ffail_q = ffail_n
        self.fslow_q = fslow_n
        self.shift_up_q = shift_up_n
        self.shift_down_q = shift_down_n
        self.shift_left_q = shift_left_n

        # reference watchdog, clk domain
        self.ref_ack = self.lost_seen
        self.lost_seen = self.lost_meta
        self.lost_meta = self.lost
        self.ref_toggle ^= 1


class Dlf:
    """sairo_dlf: integral word with its clamp, acquisition gear and the P-bank mask."""

    __slots__ = ("word", "past", "filled", "cycles", "gear", "kpen")

    def __init__(self, integ_preset, kpen):
        self.word = centred(integ_preset)
        self.past = 0
        self.filled = 0
        self.cycles = 0
        self.gear = 1
        self.kpen = kpen

    def clock(self, bb, hold, integ_preset, load, force_word, force_int, acquire, shift_up,
              shift_down, shifting, band_step, long_run, kp, ki, gear_step, gear_changes,
              gear_limit):
        word = self.word
        gear = self.gear

        # integral path
        step = gear_step << 12 if gear else ki
        if load:
            word_next = centred(integ_preset)
        elif force_word:
            word_next = centred(force_int)
        elif shift_up:
            band_word = band_step << 12
            word_next = WORD_MIN if word < WORD_MIN + band_word else word - band_word
        elif shift_down:
            word_next = min(word + (band_step << 12), WORD_MAX)
        elif hold:
            word_next = word
        elif not bb:
            word_next = word + step
            if word_next > WORD_MAX:
                word_next = WORD_MAX
        elif word < WORD_MIN + step:
            word_next = WORD_MIN
        else:
            word_next = word - step
        self.word = word_next

        # acquisition gear
        if acquire:
            gear_next = 1
        elif force_word or not gear:
            gear_next = 0
        else:
            # past[0] is the previous gear sample, and filled marks the samples taken
            # since the gear started. Pair k counts past[k] against past[k-1].
            past = self.past
            filled = self.filled
            changes = int(bool(filled & 1) and bb != (past & 1))
            changes += ((past ^ (past >> 1)) & (filled >> 1) & 0x3F).bit_count()
            recent = (past << 1) | bb
            period_four = bool(filled & 0x40) and ((recent ^ (recent >> 2)) & 0x3F) == 0x3F
            closed = changes >= gear_changes or period_four
            timeout = self.cycles + 1 >= gear_limit
            gear_next = int(shifting or (not closed and not timeout))
        if gear and not acquire:
            self.past = ((self.past << 1) | bb) & 0x7F
            self.filled = ((self.filled << 1) | 1) & 0x7F
            self.cycles = (self.cycles + 1) & 0x3FF
        else:
            self.filled = 0
            self.cycles = 0
        self.gear = gear_next

        # P-bank mask, parked at the bank centre in hold and with a forced word
        if hold or force_word:
            self.kpen = 0
        elif gear_next or long_run:
            self.kpen = 0x7F
        else:
            self.kpen = kp
        return word_next


class Pico:
    """sairo_pico: sign-sign LMS on kp and ki from the lag-1 and lag-2 products of bb."""

    WINDOW = 4096
    DONE_UPDATES = 65536
    KP_FRAC = 13
    KP_TARGET = 4               # lag-1 product that kp settles at, in 64ths
    KI_FRAC = 16
    KI_MIN = 1
    KI_MAX = 1023

    __slots__ = ("kp_acc", "ki_acc", "bb_1", "bb_2", "kp_updates", "ki_updates", "kp_tally",
                 "ki_tally", "cal_failed", "done_count", "cal_done")

    def __init__(self, kp_preset, ki_preset, ki_ratio):
        self.kp_acc, self.ki_acc = self.starts(kp_preset, ki_preset, ki_ratio)
        self.bb_1 = 0
        self.bb_2 = 0
        self.kp_updates = 0
        self.ki_updates = 0
        self.kp_tally = 0
        self.ki_tally = 0
        self.cal_failed = 0
        self.done_count = 0
        self.cal_done = 0

    def kp_at_ceiling(self, kp_ceiling):
        return int(self.kp_acc >> Pico.KP_FRAC == (kp_ceiling or 1))

    # PRESET GAINS
    # kp clamped to its floor alone, ki into its limits, each half a code above.
    @staticmethod
    def kp_default(kp_preset):
        return 1 if kp_preset < 1 else kp_preset

    @staticmethod
    def ki_top(kp_basis, ki_ratio):
        return min(kp_basis << (ki_ratio + 2), Pico.KI_MAX)

    def starts(self, kp_preset, ki_preset, ki_ratio):
        kp_default = self.kp_default(kp_preset)
        ki_top = self.ki_top(kp_default, ki_ratio)
        ki_default = 1 if ki_preset < 1 else ki_top if ki_preset > ki_top else ki_preset
        return (kp_default << Pico.KP_FRAC) | (1 << (Pico.KP_FRAC - 1)), (ki_default << 16) | 0x8000

    def clock(self, bb, enable, restart, kp_load, ki_load, kp_preset, ki_preset, kp_rate,
              ki_rate, kp_ceiling, ki_ratio):
        kp_acc = self.kp_acc
        ki_acc = self.ki_acc
        kp = kp_acc >> Pico.KP_FRAC
        ki = ki_acc >> 16
        ceiling = kp_ceiling or 1
        active = enable and not self.cal_failed
        kp_up = bb == self.bb_1
        ki_up = bb == self.bb_2

        # calibration failure, a signed tally of the updates at a rail
        kp_rail = kp == 1
        ki_rail = ki == 1 or ki == 1023
        fail_now = False
        if active and (kp_rail or ki_rail):
            kp_toward = not kp_up
            ki_toward = (not ki_up) if ki == 1 else ki_up
            kp_tally_next = self.kp_tally + (1 if kp_toward else -1)
            ki_tally_next = self.ki_tally + (1 if ki_toward else -1)
            kp_window_end = kp_rail and self.kp_updates == self.WINDOW - 1
            ki_window_end = ki_rail and self.ki_updates == self.WINDOW - 1
            fail_now = ((kp_window_end and kp_tally_next > 0)
                        or (ki_window_end and ki_tally_next > 0))
        if restart:
            self.kp_updates = 0
            self.ki_updates = 0
            self.kp_tally = 0
            self.ki_tally = 0
            self.cal_failed = 0
        elif active:
            if not kp_rail or kp_window_end:
                self.kp_updates = 0
                self.kp_tally = 0
            else:
                self.kp_updates += 1
                self.kp_tally = kp_tally_next
            if not ki_rail or ki_window_end:
                self.ki_updates = 0
                self.ki_tally = 0
            else:
                self.ki_updates += 1
                self.ki_tally = ki_tally_next
            if fail_now:
                self.cal_failed = 1

        # calibration done
        if restart:
            self.done_count = 0
            self.cal_done = 0
        elif active and not fail_now:
            if self.done_count == self.DONE_UPDATES - 1:
                self.cal_done = 1
            self.done_count = (self.done_count + 1) & (self.DONE_UPDATES - 1)

        # limits, the ki ceiling taken from the kp code after this edge
        kp_reload = restart or fail_now or kp_load
        kp_default = self.kp_default(kp_preset)
        ki_top = self.ki_top(kp_default if kp_reload else kp, ki_ratio)

        # accumulators
        if active:
            # Rises are a little shorter than falls, so kp settles where the lag-1 product
            # of bb is KP_TARGET/64 rather than zero.
            kp_increment = 1 << (Pico.KP_FRAC - kp_rate)
            kp_bias = Pico.KP_TARGET << (Pico.KP_FRAC - 6 - kp_rate)
            ki_increment = 1 << (16 - (6 + kp_rate + ki_rate))
            if kp_up:
                kp_acc += kp_increment - kp_bias
            else:
                kp_down = kp_increment + kp_bias
                kp_acc = kp_acc - kp_down if kp_acc > kp_down else 0
            if ki_up:
                ki_acc += ki_increment
            else:
                ki_acc = ki_acc - ki_increment if ki_acc > ki_increment else 0
        # The ceiling bounds rises only, so a kp above it may step down but never up.
        kp_high = (max(kp, ceiling) << Pico.KP_FRAC) | ((1 << Pico.KP_FRAC) - 1)
        if kp_acc < 1 << Pico.KP_FRAC:
            kp_acc = 1 << Pico.KP_FRAC
        elif kp_acc > kp_high:
            kp_acc = kp_high
        ki_high = (ki_top << 16) | 0xFFFF
        if ki_acc < 0x10000:
            ki_acc = 0x10000
        elif ki_acc > ki_high:
            ki_acc = ki_high

        # gains
        if restart or fail_now or kp_load or ki_load:
            ki_default = 1 if ki_preset < 1 else ki_top if ki_preset > ki_top else ki_preset
            kp_start = (kp_default << Pico.KP_FRAC) | (1 << (Pico.KP_FRAC - 1))
            ki_start = (ki_default << 16) | 0x8000
            if restart or fail_now:
                kp_acc = kp_start
                ki_acc = ki_start
            else:
                if kp_load:
                    kp_acc = kp_start
                if ki_load:
                    ki_acc = ki_start
        self.kp_acc = kp_acc
        self.ki_acc = ki_acc
        self.bb_2 = self.bb_1
        self.bb_1 = bb


class Dsm:
    """sairo_dsm: MASH 1-1 on the 12 fraction bits of the integral word."""

    __slots__ = ("acc1", "acc2", "carry2_last")

    def __init__(self):
        self.acc1 = 0
        self.acc2 = 0
        self.carry2_last = 0

    def clock(self, word):
        sum1 = self.acc1 + (word & 0xFFF)
        carry1 = sum1 >> 12
        sum1 &= 0xFFF
        sum2 = self.acc2 + sum1
        carry2 = sum2 >> 12
        code = ((word >> 12) + carry1 + carry2 - self.carry2_last) & 0xFF
        self.acc1 = sum1
        self.acc2 = sum2 & 0xFFF
        self.carry2_last = carry2
        return code


class Outputs:
    """The sairo_cosim dout fields with kp, code and state, read from the core's flops."""

    __slots__ = ("core",)

    def __init__(self, core):
        self.core = core

    kpen = property(lambda self: self.core.dlf.kpen)
    band = property(lambda self: self.core.seq.band_q)
    ith = property(lambda self: (1 << (self.core.code >> 4)) - 1)
    ibin = property(lambda self: self.core.code & 0xF)
    m = property(lambda self: self.core.seq.m_q)
    sw = property(lambda self: self.core.seq.sw_q)
    fc_en = property(lambda self: self.core.seq.fc_en_q)
    fc_clr = property(lambda self: self.core.seq.fc_clr_q)
    bias_en = property(lambda self: 1)
    ki = property(lambda self: self.core.pico.ki_acc >> 16)
    gear = property(lambda self: self.core.dlf.gear)
    div_rst = property(lambda self: self.core.seq.div_rst_q)
    lock = property(lambda self: self.core.seq.lock())
    word = property(lambda self: self.core.dlf.word >> 12)
    kp = property(lambda self: self.core.pico.kp_acc >> Pico.KP_FRAC)
    code = property(lambda self: self.core.code)
    state = property(lambda self: self.core.seq.state_q)
    lol = property(lambda self: self.core.seq.lol_q)
    ref_missing = property(lambda self: self.core.seq.missing_q)
    cal_done = property(lambda self: self.core.pico.cal_done)
    cal_failed = property(lambda self: self.core.pico.cal_failed)
    rdata = property(lambda self: self.core.regs.reg_rdata)
    word_full = property(lambda self: self.core.dlf.word)


DOUT_FIELDS = ("kpen", "band", "ith", "ibin", "m", "sw", "fc_en", "fc_clr", "bias_en", "ki",
               "gear", "div_rst", "lock", "word")


class Logic:
    """sairo_core, stepped once a rising reference edge with rst_n high."""

    # A new Logic holds the state after a reset held for at least two reference edges and
    # two falling divider edges. The wires between modules are read from the flops as they
    # were before the edge, as the RTL sees them, so the modules may be clocked in any order
    # except that the modulator takes the loop filter's word_next.
    def __init__(self, straps):
        missing = {"band", "integ", "kp", "ki", "mode", "n", "skip"} - set(straps)
        if missing:
            raise KeyError(f"straps without {', '.join(sorted(missing))}")
        widths = {"band": 6, "integ": 8, "kp": 7, "ki": 10, "mode": 2, "n": 5, "skip": 1}
        straps = {key: int(straps[key]) & ((1 << width) - 1) for key, width in widths.items()}
        self.regs = regs = Regs(straps)
        self.seq = Seq(regs.skip, regs.n, regs.band_q)

        # At the last reset edge the mask saw the forced word of the edge before.
        parked = regs.mode == 2 or not regs.skip
        self.dlf = Dlf(regs.integ_q, 0 if parked else 0x7F)
        self.pico = Pico(regs.kp_q, regs.ki_q, regs.ki_ratio)
        self.dsm = Dsm()
        self.code = self.dlf.word >> 12
        self.we = 0
        self.addr = 0
        self.wdata = 0
        self.out = Outputs(self)

    def write(self, addr, data):
        """Register write taken at the next edge; the address stays for later reads."""
        self.we = 1
        self.addr = addr & 7
        self.wdata = data & 0xFFFF

    def read(self, addr):
        """Address for the next edge, whose rdata then shows this register."""
        self.addr = addr & 7

    def cycle(self, bb, cnt, divclk=True):
        self.cycle_fast(bb, cnt, divclk)
        return self.out

    def cycle_fast(self, bb, cnt, divclk=True):
        """One reference edge; returns (kpen, code, band)."""
        regs = self.regs
        seq = self.seq
        dlf = self.dlf
        pico = self.pico
        bb = 1 if bb else 0

        if divclk is True:
            seq.divclk_fall()
        elif divclk:
            seq.divclk_falls(int(divclk))

        # wires as the edge sees them
        mode = regs.mode
        hold = mode == 2
        restart = regs.restart
        gear = dlf.gear
        force_word = seq.force_q
        force_int = seq.integ_q
        acquire = seq.acquire
        shift_up = seq.shift_up_q
        shift_down = seq.shift_down_q
        shifting = seq.shift_left_q != 0
        long_run = seq.long_run(bb, hold, regs.lol_run)
        kp = pico.kp_acc >> Pico.KP_FRAC
        ki = pico.ki_acc >> 16

        rdata = regs.read_data(self.addr, self)
        lock = seq.lock()
        ref_missing = seq.missing_q

        seq.clock(bb, cnt, regs.skip, regs.n, restart, hold, regs.band_q, regs.lock_window,
                  regs.lol_run, gear, dlf.word >> 12, regs.band_step_q != 0)
        word_next = dlf.clock(bb, hold, regs.integ_q, restart and regs.skip, force_word,
                              force_int, acquire, shift_up, shift_down, shifting, regs.band_step_q,
                              long_run, kp, ki, regs.gear_step, regs.gear_changes, regs.gear_limit)
        pico.clock(bb, mode == 0 and not gear and not force_word, restart, regs.kp_load,
                   regs.ki_load, regs.kp_q, regs.ki_q, regs.kp_rate, regs.ki_rate,
                   regs.kp_ceiling, regs.ki_ratio)
        self.code = self.dsm.clock(word_next)

        regs.reg_rdata = rdata
        regs.synchronise(lock, ref_missing)
        if self.we or restart or regs.kp_load or regs.ki_load:
            regs.clock(self.we, self.addr, self.wdata)
            self.we = 0
        return dlf.kpen, self.code, seq.band_q
