"""Closed-loop bench of the controller against the loop model"""

import copy
import json
import os
import time
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from pigram.model import ModelError, Parameters, Plant

from . import reference
from .harness import BAND_REGISTERS, COUNT, CTRL, LOCK_CFG, MODE_BITS, RATIOS, STATUS, Harness, ctrl

# Limits, in REF cycles unless named otherwise
COLD_LIMIT_US = 3.0
RESTART_LIMIT = 35
PRESET_CYCLES = 16
SEARCH_LIMIT = 300
LONG_REFRESH = 1100

# A window reads the floor or the ceiling of the true count, so the band kept can lie up to
# two counts further from the target than the nearest band.
TOLERANCE = 2.0

# Frequency scales beyond either end band, and the restart's starting error
SLOW_SCALE = 0.4
FAST_SCALE = 2.0
STARTING_ERROR = 1.5e-9

# Loops measured at both ends of the temperature range, the tuning moved from one to the other over
# DRIFT_CYCLES. The move is far faster than a die heats, yet slow enough for the loop to follow inside win.
DRIFT_TABLES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "drift_tuning.json"
DRIFT_CYCLES = 1000
DRIFT_HOLD = 200

# A loop that stays unlocked for UNLOCKED_LIMIT cycles is searched again, which may take SEARCH_LIMIT more
UNLOCKED_LIMIT = {800: 64, 600: 64, 200: 128}
RELOCK_LIMIT = {rate: cycles + SEARCH_LIMIT for rate, cycles in UNLOCKED_LIMIT.items()}


def drift_parameters(corner):
    """Loop parameters that the drift runs measured at one end of the temperature range."""
    try:
        values = json.loads(DRIFT_TABLES.read_text())["corners"][corner]
        return Parameters(**values)
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ModelError) as error:
        raise reference.BenchError(f"{DRIFT_TABLES} holds no loop at {corner}: {error}") from None


def vmid_counts(parameters, rate):
    """Count of each band at vmid that an exact window would read, from the plant's own frequency."""
    plant = Plant(parameters)
    sel14, div3, bypass34 = MODE_BITS[rate]
    controls = {"band": 0, "sel14": sel14, "div3": div3, "bypass34": bypass34, "ring_en": 1,
                "cp_en": 0, "vc_preset": 1, "int_hold": 0, "div_rst": 1}
    half = parameters.ref_period / 2
    edge = 0

    def run(edges):
        nonlocal edge
        for _ in range(edges):
            result = plant.edge(edge * half, edge % 2 == 0, controls)
            edge += 1
        return result["frequency"]

    # Let the preset settle at code 0, then step through the codes
    run(60)
    counts = []
    for code in range(reference.CODES):
        controls["band"] = code
        counts.append(reference.TARGET * run(8) * parameters.ref_period / RATIOS[rate])
    return counts


class Case:
    """One case: its checks, its notes and the harness faults seen while it ran."""

    def __init__(self, harness, name):
        self.harness = harness
        self.name = name
        self.problems = []
        self.notes = []
        self.first_fault = len(harness.faults)

    def check(self, condition, text):
        if not condition:
            self.problems.append(text)
        return condition

    def note(self, text):
        self.notes.append(text)

    def band_near(self, counts, rate):
        """The band in use must count within TOLERANCE of the nearest band at vmid."""
        band = self.harness.outputs["band"]
        best = min(abs(count - reference.TARGET) for count in counts)
        error = abs(counts[band] - reference.TARGET)
        self.note(f"band {band} ({counts[band]:.2f} at vmid)")
        self.check(error < best + TOLERANCE,
                   f"band {band} counts {counts[band]:.2f} at vmid, {error - best:.2f} further than the nearest")
        self.check(self.harness.mode() == rate, f"mode bits select {self.harness.mode()}, not {rate}")

    def finish(self):
        faults = self.harness.faults[self.first_fault:]
        self.problems += faults
        passed = not self.problems
        detail = "; ".join(self.notes + self.problems)
        return {"name": self.name, "passed": passed, "detail": detail}


class Bench:
    def __init__(self, dut, results_path):
        self.harness = Harness(dut)
        self.log = dut._log
        self.results_path = Path(results_path)
        self.cases = []

    def save(self, complete=False):
        self.results_path.write_text(json.dumps({"cases": self.cases, "complete": complete}, indent=1) + "\n")

    async def run(self, name, body, *args):
        case = Case(self.harness, name)
        try:
            await body(case, *args)
        except Exception as error:
            case.problems.append(f"stopped: {type(error).__name__}: {error}")
            await Timer(1, "ps")
        result = case.finish()
        self.cases.append(result)
        self.save()
        self.log.info("%s %s: %s", "pass" if result["passed"] else "FAIL", name, result["detail"])
        return result["passed"]

    # Shared steps

    async def cold_start(self, parameters, rate, first_edge_delay=None):
        h = self.harness
        await h.restart(parameters, first_edge_delay)
        await h.cycles(2)
        await h.write_now(CTRL, ctrl(rate))

    async def lock_within(self, case, limit, what):
        h = self.harness
        taken = await h.until(lambda: h.lock, limit)
        case.check(taken is not None, f"no lock within {limit} cycles {what}")
        return taken

    async def expect_cold_lock(self, case, counts, rate):
        h = self.harness
        await self.lock_within(case, SEARCH_LIMIT + 20, "of the release")
        if h.lock:
            microseconds = (h.edge_ps - h.release_ps) * 1e-6
            case.note(f"lock {microseconds:.2f} us after release")
            case.check(microseconds <= COLD_LIMIT_US, f"cold lock took {microseconds:.2f} us")
            case.check(h.cal_done and not h.cal_fail, f"cal_done {h.cal_done}, cal_fail {h.cal_fail}")
            case.band_near(counts, rate)
        case.check(len(h.searches) == 1, f"{len(h.searches)} searches ran, not one")

    async def relock(self, case, write_cycle, limit, preset):
        """Lock after a restart, with or without the vctrl preset of the rate-change path."""
        h = self.harness
        searches = len(h.searches)
        pump_ons = len(h.pump_ons)
        presets = 0
        for _ in range(limit):
            await h.tick()
            presets += h.outputs["vc_preset"]
            if h.lock:
                break
        cycles = h.cycle - write_cycle
        case.check(h.lock, f"no lock within {limit} cycles of the write")
        if h.lock:
            case.note(f"lock {cycles} cycles after the write")
            if len(h.pump_ons) > pump_ons:
                from_pump = h.cycle - h.pump_ons[-1]
                case.check(from_pump <= RESTART_LIMIT, f"lock {from_pump} cycles after pump-on")
        case.check(len(h.searches) == searches, "a band search ran on a stored band")
        if preset:
            case.check(presets > 0, "the exit did not preset vctrl")
        else:
            case.check(presets == 0, f"vc_preset was high for {presets} cycles of a short exit")
        return cycles

    # Cases

    async def cold(self, case, parameters, counts, rate):
        await self.cold_start(parameters, rate)
        await self.expect_cold_lock(case, counts, rate)

    async def rate_change(self, case, counts, stored, old, new):
        h = self.harness
        case.check(h.lock and h.mode() == old, f"not locked at {old} MHz before the change")
        write = await h.write_now(CTRL, ctrl(new))
        dropped = await h.until(lambda: not h.lock, 2)
        case.check(dropped is not None, "lock stayed high after the rate change")
        if new in stored:
            await self.relock(case, write, PRESET_CYCLES + 4 + RESTART_LIMIT, preset=True)
            case.check(h.outputs["band"] == stored[new],
                       f"band {h.outputs['band']}, not the stored {stored[new]}")
        else:
            searches = len(h.searches)
            await self.lock_within(case, SEARCH_LIMIT, f"of the change to {new} MHz")
            case.check(len(h.searches) == searches + 1, "no band search for a rate without a band")
            case.note(f"lock {h.cycle - write} cycles after the write")
        case.band_near(counts[new], new)
        stored[new] = h.outputs["band"]

    async def enter_refresh(self, case, rate):
        h = self.harness
        await h.write_now(CTRL, ctrl(rate, self_refresh=1))
        await h.cycles(2)
        o = h.outputs
        case.check(not h.lock and not o["cp_en"] and not o["ring_en"] and o["div_rst"] and not o["vc_preset"],
                   f"self-refresh entry left lock {h.lock}, cp_en {o['cp_en']}, ring_en {o['ring_en']}, "
                   f"div_rst {o['div_rst']}, vc_preset {o['vc_preset']}")

    async def refresh_exit(self, case, counts, rate, cycles):
        h = self.harness
        await self.enter_refresh(case, rate)
        await h.cycles(cycles)
        write = await h.write_now(CTRL, ctrl(rate))
        relock = await self.relock(case, write, RESTART_LIMIT + 3, preset=False)
        case.note(f"relock_cycles {relock}")
        case.band_near(counts[rate], rate)
        return relock

    async def refresh_rate(self, case, counts, stored, old, new, order):
        """A rate written during self-refresh, in one of three write orders."""
        h = self.harness
        await self.enter_refresh(case, old)
        await h.cycles(30)
        if order == "rate_then_exit":
            await h.write_now(CTRL, ctrl(new, self_refresh=1))
            await h.cycles(20)
            case.check(h.mode() == old and not h.outputs["ring_en"],
                       f"the rate written in self-refresh acted before the exit (mode {h.mode()})")
            write = await h.write_now(CTRL, ctrl(new))
        elif order == "same_write":
            write = await h.write_now(CTRL, ctrl(new))
        else:
            h.write(CTRL, ctrl(old))
            write = await h.write_now(CTRL, ctrl(new))
        await self.relock(case, write, PRESET_CYCLES + 4 + RESTART_LIMIT, preset=True)
        case.check(h.outputs["band"] == stored[new], f"band {h.outputs['band']}, not the stored {stored[new]}")
        case.band_near(counts[new], new)

    async def long_refresh(self, case, counts, rate):
        h = self.harness
        await self.enter_refresh(case, rate)
        await h.cycles(LONG_REFRESH)
        write = await h.write_now(CTRL, ctrl(rate))
        await self.relock(case, write, PRESET_CYCLES + 4 + RESTART_LIMIT, preset=True)
        case.band_near(counts[rate], rate)

    async def lock_config(self, case, counts, rate):
        """Hold of 4 and 12 clean cycles through a short self-refresh, then the defaults again."""
        h = self.harness
        await h.write_now(LOCK_CFG, 4 << 4 | 12)
        await self.enter_refresh(case, rate)
        await h.cycles(20)
        await h.write_now(CTRL, ctrl(rate))
        await self.lock_within(case, RESTART_LIMIT + 3, "of the exit")
        if h.lock and h.pump_ons:
            from_pump = h.cycle - h.pump_ons[-1]
            case.note(f"lock {from_pump} cycles after pump-on with 12 clean cycles")
            case.check(from_pump >= 12, f"lock after {from_pump} cycles, fewer than the 12 clean cycles set")
        await h.write_now(LOCK_CFG, 6 << 4 | 8)

    async def loss_by_win(self, case, rate):
        h = self.harness
        case.check(h.lock, "not locked before the disturbance")
        h.force_win = 2
        dropped = await h.until(lambda: not h.lock, 4)
        case.check(dropped is not None, "lock stayed high through two wide cycles")
        fell = h.cycle
        await h.cycles(2)
        case.check(h.loss_of_lock, "loss_of_lock was not set")
        relock = await self.lock_within(case, RESTART_LIMIT, "of the loss")
        if relock is not None:
            case.note(f"lock fell {dropped} cycles after win was forced high, relock {h.cycle - fell} cycles later")
        await h.write_now(STATUS, 0x02)
        await h.cycles(2)
        case.check(not h.loss_of_lock, "writing 1 did not clear loss_of_lock")

    async def loss_by_count(self, case, counts, rate):
        """fbc withheld from the counter while win stays clean: the count check must catch it."""
        h = self.harness
        case.check(h.lock, "not locked before the disturbance")
        searches = len(h.searches)
        h.drop_fbc = True
        dropped = await h.until(lambda: not h.lock, 100)
        h.drop_fbc = False
        case.check(dropped is not None, "lock stayed high with fbc withheld for 100 cycles")
        if dropped is not None:
            case.note(f"lock fell {dropped} cycles after fbc stopped")
        await h.cycles(2)
        case.check(h.loss_of_lock, "loss_of_lock was not set")
        await self.lock_within(case, SEARCH_LIMIT, "of the loss")
        case.check(len(h.searches) == searches + 1, "the band was not searched again")
        if h.lock:
            case.band_near(counts[rate], rate)
        await h.write_now(STATUS, 0x02)

    async def recalibrate(self, case, counts, rate):
        """Recalibrate in lock: every band dropped, the current rate searched again."""
        h = self.harness
        searches = len(h.searches)
        write = await h.write_now(CTRL, ctrl(rate, recalibrate=1))
        await h.until(lambda: not h.lock, 2)
        await self.lock_within(case, SEARCH_LIMIT, "of the recalibrate")
        case.note(f"lock {h.cycle - write} cycles after the write")
        case.check(len(h.searches) == searches + 1, "recalibrate ran no band search")
        valid = {other: await h.read_now(BAND_REGISTERS[other]) >> 7 for other in (800, 600, 200)}
        case.check(valid == {800: int(rate == 800), 600: int(rate == 600), 200: int(rate == 200)},
                   f"band valid bits after recalibrate {valid}")
        control = await h.read_now(CTRL)
        case.check(control == ctrl(rate), f"CTRL reads {control:#04x}, recalibrate did not clear itself")
        count = await h.read_now(COUNT)
        case.check(abs(count - reference.TARGET) <= 2, f"COUNT reads {count} in lock")
        case.band_near(counts[rate], rate)

    async def band_override(self, case, rate, code):
        """A band written by hand and used through band_override, with no search."""
        h = self.harness
        searches = len(h.searches)
        await h.write_now(BAND_REGISTERS[rate], code)
        write = await h.write_now(CTRL, ctrl(rate, recalibrate=1, band_override=1))
        await h.until(lambda: not h.lock, 2)
        await self.lock_within(case, PRESET_CYCLES + 4 + RESTART_LIMIT, "of the write")
        case.note(f"lock {h.cycle - write} cycles after the write on band {h.outputs['band']}")
        case.check(h.outputs["band"] == code, f"band {h.outputs['band']}, not the {code} written")
        case.check(len(h.searches) == searches, "a band search ran under band_override")
        await h.write_now(CTRL, ctrl(rate))

    async def cal_fail(self, case, parameters, rate, end_code, drop_fbc=False):
        h = self.harness
        await h.restart(parameters)
        h.drop_fbc = drop_fbc
        await h.cycles(2)
        write = await h.write_now(CTRL, ctrl(rate))
        taken = await h.until(lambda: h.cal_fail, SEARCH_LIMIT)
        case.check(taken is not None, f"no cal_fail within {SEARCH_LIMIT} cycles")
        if taken is not None:
            case.note(f"cal_fail {h.cycle - write} cycles after the write")
        await h.cycles(50)
        o = h.outputs
        case.check(not h.lock and not o["cp_en"] and not o["ring_en"],
                   f"after cal_fail lock {h.lock}, cp_en {o['cp_en']}, ring_en {o['ring_en']}")
        case.check(o["band"] == end_code, f"band {o['band']}, not the end code {end_code}")
        if h.searches:
            case.note(f"counts {h.searches[-1]['trace']}")

    async def nearer_code(self, case, parameters, counts, rate, expect_fail, side=None):
        h = self.harness
        await self.cold_start(parameters, rate)
        if expect_fail:
            taken = await h.until(lambda: h.cal_fail, SEARCH_LIMIT)
            case.check(taken is not None, "no cal_fail")
            case.check(not h.lock, "lock with cal_fail")
        else:
            await self.expect_cold_lock(case, counts, rate)
            case.check(not h.cal_fail, "cal_fail raised")
            if side and h.lock:
                vctrl = h.result["vctrl"]
                case.note(f"vctrl {vctrl:.3f} V at lock")
                case.check((vctrl < parameters.vmid) == (side == "below"),
                           f"vctrl {vctrl:.3f} V at lock, not {side} vmid")
        if h.searches:
            case.note(f"counts {h.searches[-1]['trace']}")

    async def watch_lock(self, case, cycles, rate, move=None):
        """Run whole cycles, calling move(cycle) before each, and hold every fall of lock to its limits.

        Lock must return within the rate's RELOCK_LIMIT cycles of each fall and hold over the last DRIFT_HOLD.
        After a fall that took a restart, lock must follow within RESTART_LIMIT cycles of the last pump-on.
        """
        h = self.harness
        first = h.cycle
        outages = [] if h.lock else [[first, None]]
        for cycle in range(1, cycles + 1):
            if move:
                move(cycle)
            await h.tick()
            if not h.lock and (not outages or outages[-1][1] is not None):
                outages.append([h.cycle, None])
            elif h.lock and outages and outages[-1][1] is None:
                outages[-1][1] = h.cycle
        for fell, returned in outages:
            if returned is None:
                case.check(False, f"lock low from cycle {fell - first} to the end, {h.cycle - fell} cycles")
                continue
            case.note(f"lock low from cycle {fell - first} for {returned - fell} cycles")
            case.check(returned - fell <= RELOCK_LIMIT[rate], f"lock took {returned - fell} cycles to return")
            case.check(returned <= h.cycle - DRIFT_HOLD, f"lock was still low at cycle {returned - first}")
            pump_on = max((on for on in h.pump_ons if fell <= on <= returned), default=None)
            if pump_on is not None:
                case.check(returned - pump_on <= RESTART_LIMIT, f"lock {returned - pump_on} cycles after pump-on")

    def end_band(self, case, counts, searches):
        """A new search must keep the band nearest on the tuning at the end."""
        h = self.harness
        done = len(h.searches) - searches
        case.note(f"{done} search{'es' if done != 1 else ''}, band {h.outputs['band']} and vctrl "
                  f"{h.result['vctrl']:.3f} V at the end")
        if done:
            case.band_near(counts, h.mode())

    async def lock_on_copy(self, case, parameters, rate):
        """Cold lock on a copy of the parameters, which the case may then change, and the searches so far."""
        h = self.harness
        moving = copy.deepcopy(parameters)
        await self.cold_start(moving, rate)
        await self.lock_within(case, SEARCH_LIMIT + 20, "of the release")
        case.note(f"band {h.outputs['band']} at the start")
        return moving, len(h.searches)

    async def drift(self, case, start, end, rate):
        """Lock on one end's loop, then move its tuning to the other end's over DRIFT_CYCLES, with no register write."""
        moving, searches = await self.lock_on_copy(case, start, rate)

        def move(cycle):
            moving.four = start.four + (end.four - start.four) * min(cycle / DRIFT_CYCLES, 1.0)

        await self.watch_lock(case, DRIFT_CYCLES + RELOCK_LIMIT[rate] + DRIFT_HOLD, rate, move)
        self.end_band(case, vmid_counts(end, rate), searches)

    async def drift_in_refresh(self, case, start, end, rate):
        """Lock on one end's loop, take the tuning to the other end's in self-refresh, then a short exit."""
        h = self.harness
        moving, searches = await self.lock_on_copy(case, start, rate)
        await self.enter_refresh(case, rate)
        moving.four = end.four.copy()
        await h.cycles(100)
        await h.write_now(CTRL, ctrl(rate))
        await self.watch_lock(case, RELOCK_LIMIT[rate] + DRIFT_HOLD, rate)
        self.end_band(case, vmid_counts(end, rate), searches)

    async def unreachable_band(self, case, parameters, counts, rate, code):
        """A valid band that cannot reach the rate, as one stored at another temperature, used on a rate change."""
        h = self.harness
        _, searches = await self.lock_on_copy(case, parameters, 600)
        await h.write_now(BAND_REGISTERS[rate], 0x80 | code)
        await h.write_now(CTRL, ctrl(rate))
        await h.until(lambda: not h.lock, 2)
        await self.watch_lock(case, PRESET_CYCLES + 4 + RELOCK_LIMIT[rate] + DRIFT_HOLD, rate)
        case.check(len(h.searches) == searches + 1, f"{len(h.searches) - searches} searches after the rate change")
        self.end_band(case, counts[rate], searches)

    async def starting_error(self, case, parameters, counts, rate, error):
        """Cold start and a self-refresh exit with the first fb edge early or late."""
        h = self.harness
        await self.cold_start(parameters, rate, first_edge_delay=parameters.ref_period / 2 + error)
        await self.expect_cold_lock(case, counts[rate], rate)
        first = h.first_errors.get(h.pump_ons[-1]) if h.pump_ons else None
        await self.refresh_exit(case, counts, rate, 50)
        if case.check(first is not None, "no phase error after the first pump-on"):
            case.note(f"first phase error {first * 1e9:+.2f} ns")
            case.check(abs(first - error) < 0.3e-9, f"first phase error {first} s, not near {error} s")


@cocotb.test()
async def logic(dut):
    """Every case of the controller against the loop model."""
    mode = os.environ.get("DV_BENCH", "logic")
    bench = Bench(dut, os.environ["DV_RESULTS"])
    h = bench.harness
    await h.begin()
    started = time.process_time()

    if mode == "cold_lock":
        await cold_lock(bench, Parameters.from_json(os.environ["DV_PARAMS"]))
        return

    typical = Parameters.typical()
    counts = {rate: vmid_counts(typical, rate) for rate in (800, 600, 200)}
    stored = {}

    # Cold start, rate changes, self-refresh and loss of lock on one plant
    await bench.run("cold_800", bench.cold, typical, counts[800], 800)
    stored[800] = h.outputs["band"]
    old = 800
    for new in (600, 200, 800, 200, 600, 800):
        await bench.run(f"rate_{old}_to_{new}", bench.rate_change, counts, stored, old, new)
        old = new
    await bench.run("refresh_exit_800", bench.refresh_exit, counts, 800, 100)
    await bench.run("refresh_rate_then_exit", bench.refresh_rate, counts, stored, 800, 600, "rate_then_exit")
    await bench.run("refresh_exit_and_rate", bench.refresh_rate, counts, stored, 600, 200, "same_write")
    await bench.run("refresh_exit_then_rate", bench.refresh_rate, counts, stored, 200, 800, "next_write")
    await bench.run("refresh_long", bench.long_refresh, counts, 800)
    await bench.run("lock_config", bench.lock_config, counts, 800)
    await bench.run("loss_by_win", bench.loss_by_win, 800)
    await bench.run("loss_by_count", bench.loss_by_count, counts, 800)
    await bench.run("recalibrate", bench.recalibrate, counts, 800)
    await bench.run("band_override", bench.band_override, 800, stored[800] ^ 1)

    # Cold start in the other modes
    for rate in (600, 200):
        await bench.run(f"cold_{rate}", bench.cold, typical, counts[rate], rate)

    # Calibration that cannot succeed
    await bench.run("cal_fail_slow", bench.cal_fail, typical.scaled(SLOW_SCALE), 800, 15)
    await bench.run("cal_fail_fast", bench.cal_fail, typical.scaled(FAST_SCALE), 800, 0)
    await bench.run("cal_fail_fbc_stopped", bench.cal_fail, typical, 800, 15, True)

    # Nearer of codes c and c+1, and the end codes
    base = counts[800]
    for name, code, count, fail, side in (
            ("r3_code1_1_below", 1, 31.0, False, None),
            ("r3_code1_half_below", 1, 31.5, False, None),
            ("r3_code1_half_above", 1, 32.5, False, None),
            ("r3_code1_1_above", 1, 33.0, False, None),
            ("r3_target_1p12_f0", 0, reference.TARGET / 1.12, False, None),
            ("r3_code0_fast_4p5", 0, 36.5, True, None),
            ("r3_code0_fast_2p5", 0, 34.5, False, "below"),
            ("code15_slow_4", 15, 28.0, True, None),
            ("code15_slow_3", 15, 29.0, True, None),
            ("code15_slow_1p5", 15, 30.5, False, "above")):
        factor = count / base[code]
        scaled = typical.scaled(factor)
        await bench.run(name, bench.nearer_code, scaled, [c * factor for c in base], 800, fail, side)

    # Restart with the first fb edge early and late
    for name, error in (("restart_fb_early", -STARTING_ERROR), ("restart_fb_late", STARTING_ERROR)):
        await bench.run(name, bench.starting_error, typical, counts, 800, error)

    # Tuning moved from one end of the temperature range to the other in lock, and in self-refresh
    moves = ((800, "ss_cold", "ss_hot"), (800, "ss_hot", "ss_cold"), (800, "ff_cold", "ff_hot"), (600, "tt_cold", "tt_hot"))
    ends = {corner: drift_parameters(corner) for _, first, second in moves for corner in (first, second)}
    for rate, first, second in moves:
        await bench.run(f"drift_{rate}_{first}_to_{second}", bench.drift, ends[first], ends[second], rate)
    await bench.run("drift_in_refresh_800_ss_hot_to_ss_cold", bench.drift_in_refresh, ends["ss_hot"], ends["ss_cold"],
                    800)

    # A stored band that no vctrl takes to the rate
    await bench.run("unreachable_band_800", bench.unreachable_band, typical, counts, 800, 0)
    await bench.run("unreachable_band_200", bench.unreachable_band, typical, counts, 200, 0)

    bench.log.info("bench CPU %.1f s", time.process_time() - started)
    bench.save(complete=True)


async def cold_lock(bench, parameters):
    """Cold lock at 800 MHz and the relock after a short self-refresh, for the model bench."""
    h = bench.harness
    figures = {"cold_lock_us": None, "relock_cycles": None}
    case = Case(h, "cold_lock")
    await bench.cold_start(parameters, 800)
    taken = await h.until(lambda: h.lock, SEARCH_LIMIT + 100)
    if taken is not None:
        figures["cold_lock_us"] = (h.edge_ps - h.release_ps) * 1e-6
        await bench.enter_refresh(case, 800)
        await h.cycles(100)
        write = await h.write_now(CTRL, ctrl(800))
        taken = await h.until(lambda: h.lock, 200)
        if taken is not None:
            figures["relock_cycles"] = h.cycle - write
    figures["faults"] = h.faults + case.problems
    Path(os.environ["DV_RESULTS"]).write_text(json.dumps(figures, indent=1) + "\n")
