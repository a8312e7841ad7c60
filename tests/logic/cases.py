import json
import math
import os
from collections import deque
from pathlib import Path

import cocotb
from cocotb.triggers import Edge, Timer
from cocotb.utils import get_sim_time

from edeclk import model
from edeclk.model import FREF, K_TRIM, CODE_MAX, CODE_MIN, Fit, Plant, calibrate

ROOT = Path(__file__).resolve().parents[2]
FITS = ROOT / "tests" / "cases"
CORNERS = ("tt_25C_0v70", "ss_125C_0v665", "ff_n40C_0v735")

PERIOD_PS = 2500
HALF_PS = 1250
FB_HIGH_PS = 150

# REGISTERS
CTRL, STATUS, BAND, CODE, GAIN, GAIN_COUNTS, TRIM = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
ENABLE, RECALIBRATE, BAND_OVERRIDE = 1 << 0, 1 << 8, 1 << 12
LOCKED, CALIBRATED, CAL_FAIL, LOSS_OF_LOCK, TRACKING = 1 << 0, 1 << 1, 1 << 2, 1 << 3, 1 << 4
STATE_IDLE, STATE_BAND_COUNTING, STATE_DOWN_COUNTING, STATE_UP_COUNTING, STATE_LOCKED, STATE_FAILED = 0, 3, 5, 7, 11, 12
STATE_STARTING, STATE_PRESETTING, STATE_ACQUIRING = 1, 9, 10
GAIN_WINDOW = 256

LOCK_TIMEOUT_CYCLES = 800
SETTLED_COUNTS = 0.5  # a count's own resolution is one
# STATUS.locked may follow the model's locked_us by one cycle, where the first fb edge after closing falls on the
# other side of a falling reference edge, and a missed window would move it by 16
LOCKED_TOLERANCE_CYCLES = 1
STATIC_OFFSET_S = 20e-12


def fit_for(corner):
    return Fit.from_json(FITS / f"fit_{corner}.json")


def model_searches(fit, ratio):
    """The model's calibration with every band count read as the model reads it and one higher.

    The model floors each band count, while the logic counts the fb edges in a window whose start falls at any
    phase of fb, so a count can read one higher. At ff and ratio 8 the counts are 33.9 and 30.6 in bands 4 and 5,
    and the logic can choose either band.
    """
    return [calibrate(fit, ratio, search_error=error) for error in (0, 1)]


def model_for_band(fit, ratio, band):
    searches = model_searches(fit, ratio)
    return next((cal for cal in searches if cal.band == band), searches[0]), sorted({cal.band for cal in searches})


def control(ratio, enable=True, recalibrate=False):
    return (ENABLE if enable else 0) | ((ratio - 4) << 4) | (RECALIBRATE if recalibrate else 0)


def ideal_count(plant, band, level, window, ratio):
    return window * plant.ring_frequency(band, level) / (ratio * FREF)


def nearest_code(k_trim, delta):
    return int((2 * k_trim + delta) // (2 * delta))


def scale_for(fit, band, ratio, fraction):
    """freq_scale that puts the band at fraction of the target at the preset level."""
    return fraction * ratio * FREF / fit.freq(band, fit.preset_level_v)


class Bench:
    """Drives the reference clock, fb from the plant and the APB bus, and records checks."""

    def __init__(self, dut, case, fit, ratio, freq_scale=1.0, gain_scale=1.0):
        self.dut = dut
        self.case = case
        self.fit = fit
        self.plant = Plant(fit, ratio, freq_scale=freq_scale, gain_scale=gain_scale)
        self.cycle = 0
        self.pins = None
        self.queue = deque()
        self.phase = "idle"
        self.current = None
        self.results = []
        self.on_cycle = None
        self.tracking = True            # the plant takes the DUT's track_en

        # monitors
        self.gain_without_preset = 0
        self.tracking_unlocked = 0      # cycles with track_en high and locked low
        self.ratio_without_restart = 0
        self.ratio_changes = 0
        self.locked_cycles = 0
        self.closings = []
        self.first_locked = None
        self.lock_rises = []
        self.first_fail = None
        self.edge_counts = []
        self.window_starts = {}
        self.preset_targets = []        # each cycle's preset level, or None, and the step that led to it
        self.vctrl_cycles = []
        self.vtrack_cycles = []         # vtrack less its reset level at the end of each cycle
        self.residuals = []             # unsettled part of the last preset step where each count's span opens
        self.count_errors = []          # fb edges that the unsettled part adds to or takes from each count

        # closing order
        self.pin_cycles = []
        self.edge_times = []            # reference rising edges, ps
        self.pin_changes = []           # (pin, new value, ps)
        self.compared = []              # the plant's PFD took that cycle's reference edge
        self.fb_cycles = []             # fb edges in each cycle, s from its reference edge

    # CHECKS
    def check(self, name, ok, detail=""):
        ok = bool(ok)
        self.results.append(ok)
        record = {"case": self.case, "check": name, "ok": ok, "detail": str(detail)}
        self.dut._log.info("%s %s: %s %s", "pass" if ok else "FAIL", self.case, name, detail)
        with open(os.environ["LOGIC_CHECKS"], "a") as stream:
            stream.write(json.dumps(record) + "\n")
        return ok

    def check_settled(self):
        """Every count so far was moved by under half an edge by the preset's unsettled part."""
        worst = max(self.count_errors, default=None)
        self.check("unsettled preset moves every count by under half an edge", worst is not None
                   and worst <= SETTLED_COUNTS, "no count seen" if worst is None else
                   f"worst {worst:.2f} edges over {len(self.count_errors)} counts")
        if worst is not None:
            self.figure("preset_count_error", round(worst, 3))
            self.figure("preset_residual_pct", round(100 * max(self.residuals), 2))

    def figure(self, name, value):
        with open(os.environ["LOGIC_CHECKS"], "a") as stream:
            stream.write(json.dumps({"case": self.case, "figure": name, "value": value}) + "\n")

    def finish(self):
        self.check("gain step only under preset and in the first closed cycle", self.gain_without_preset == 0,
                   f"{self.gain_without_preset} cycles with a gain step and preset low after the first closed one")
        self.check("track_en only while locked", self.tracking_unlocked == 0,
                   f"{self.tracking_unlocked} cycles with track_en high and locked low")
        self.check("restart high across ratio changes", self.ratio_without_restart == 0,
                   f"{self.ratio_without_restart} of {self.ratio_changes} ratio changes with restart low")
        failed = self.results.count(False)
        assert failed == 0, f"{failed} checks failed in {self.case}"

    # PINS
    def read_pins(self):
        dut = self.dut
        return {
            "band": int(dut.band.value), "code": int(dut.code.value), "ratio": int(dut.ratio.value),
            "pfd_en": int(dut.pfd_en.value), "preset": int(dut.preset.value),
            "gain_up": int(dut.gain_up.value), "gain_dn": int(dut.gain_dn.value),
            "restart": int(dut.restart.value), "track_en": int(dut.track_en.value),
            "locked": int(dut.sequencer.locked.value), "cal_fail": int(dut.sequencer.cal_fail.value),
            "state": int(dut.sequencer.state.value), "code_chosen": int(dut.sequencer.code_chosen.value),
        }

    def monitor(self, pins):
        previous = self.pins
        if (pins["gain_up"] or pins["gain_dn"]) and not pins["preset"]:
            # the gain step keeps its preset level through the first closed cycle
            held = (previous is not None and previous["preset"]
                    and (previous["gain_up"], previous["gain_dn"]) == (pins["gain_up"], pins["gain_dn"]))
            if not held:
                self.gain_without_preset += 1
        if pins["track_en"] and not pins["locked"]:
            self.tracking_unlocked += 1
        if previous is not None:
            if pins["ratio"] != previous["ratio"]:
                self.ratio_changes += 1
                if not (previous["restart"] and pins["restart"]):
                    self.ratio_without_restart += 1
            # the loop closes on the edge where restart falls with the PFD already enabled
            if previous["restart"] and not pins["restart"] and pins["pfd_en"]:
                self.closings.append(self.cycle)
        if pins["locked"] and (previous is None or not previous["locked"]):
            self.lock_rises.append(self.cycle)
        if pins["locked"]:
            self.locked_cycles += 1
            if self.first_locked is None:
                self.first_locked = self.cycle
        if pins["cal_fail"] and self.first_fail is None:
            self.first_fail = self.cycle
        if previous is not None and pins["state"] != previous["state"]:
            if pins["state"] == STATE_DOWN_COUNTING:
                self.window_starts["down"] = self.cycle
            if pins["state"] == STATE_UP_COUNTING:
                self.window_starts["up"] = self.cycle
            # the count's span opens two cycles before its state, as in plant_edges
            if pins["state"] in (STATE_BAND_COUNTING, STATE_DOWN_COUNTING, STATE_UP_COUNTING):
                self.residuals.append(self.residual(self.cycle - 2))
                self.count_errors.append(self.count_error(self.cycle - 2, pins["band"]))
        self.pins = pins
        self.pin_cycles.append(pins)

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await Edge(signal)
            self.pin_changes.append((name, int(signal.value), get_sim_time("ps")))

    # PRESET SETTLING
    def preset_target(self, pins):
        if not pins["preset"]:
            return None
        level = self.fit.preset_level_v
        if pins["gain_up"]:
            return level + self.fit.gain_step_up_v
        if pins["gain_dn"]:
            return level + self.fit.gain_step_dn_v
        return level

    def follow_preset(self, pins, before):
        target = self.preset_target(pins)
        last = self.preset_targets[-1] if self.preset_targets else (None, 0.0)
        step = last[1] if target == last[0] else (0.0 if target is None else abs(before - target))
        self.preset_targets.append((target, step))
        self.vctrl_cycles.append(self.plant.vctrl)

    def residual(self, cycle):
        """Part of the last preset step still unsettled in that cycle, as a fraction of the step."""
        if cycle < 0 or cycle >= len(self.vctrl_cycles) or self.preset_targets[cycle][0] is None:
            return float("inf")
        target, step = self.preset_targets[cycle]
        if step == 0.0:
            return 0.0
        return abs(self.vctrl_cycles[cycle] - target) / step

    def count_error(self, cycle, band):
        """fb edges that a preset still settling at that cycle adds to a count opened there.

        The preset settles exponentially, so the rest of its step integrates to the frequency error at the
        count's opening times the preset's time constant, over the divider ratio.
        """
        if cycle < 0 or cycle >= len(self.vctrl_cycles) or self.preset_targets[cycle][0] is None:
            return float("inf")
        target = self.preset_targets[cycle][0]
        error_hz = self.plant.ring_frequency(band, self.vctrl_cycles[cycle]) - self.plant.ring_frequency(band, target)
        return abs(error_hz) * self.plant.tau_preset / self.plant.ratio

    # CLOCK AND FB
    async def tick(self):
        dut = self.dut
        if self.phase == "access":
            self.current["data"] = int(dut.prdata.value)
            self.current["error"] = int(dut.pslverr.value)
            self.current["done"] = True
            self.phase = "done"

        self.edge_times.append(get_sim_time("ps"))
        dut.ref_clk.value = 1
        await Timer(1, "ps")
        now = 1
        pins = self.read_pins()
        self.monitor(pins)
        if self.on_cycle is not None:
            self.on_cycle(self)
        before = self.plant.vctrl
        edges = self.plant.cycle(pins["band"], pins["code"], pins["preset"], pins["gain_up"], pins["gain_dn"],
                                 pins["pfd_en"], pins["restart"], pins["ratio"] + 4,
                                 track_en=pins["track_en"] and self.tracking)
        self.vtrack_cycles.append(self.plant.vtrack_v)
        self.edge_counts.append(len(edges))
        self.compared.append(self.plant.compared)
        self.fb_cycles.append(edges)
        self.follow_preset(pins, before)

        rises = sorted({min(max(round(t * 1e12), 2), PERIOD_PS - 3) for t in edges})
        events = [(HALF_PS, "clock", 0)]
        for k, rise in enumerate(rises):
            following = rises[k + 1] if k + 1 < len(rises) else PERIOD_PS
            events.append((rise, "fb", 1))
            events.append((max(rise + 1, min(rise + FB_HIGH_PS, (rise + following) // 2)), "fb", 0))
        events.sort(key=lambda event: (event[0], event[1] == "fb" and event[2] == 1))

        for time, what, value in events:
            if time > now:
                await Timer(time - now, "ps")
                now = time
            if what == "clock":
                dut.ref_clk.value = 0
                self.bus()
            else:
                dut.fb.value = value
        await Timer(PERIOD_PS - now, "ps")
        self.cycle += 1

    # APB
    def bus(self):
        dut = self.dut
        if self.phase == "setup":
            dut.penable.value = 1
            self.phase = "access"
            return
        if self.queue:
            self.current = self.queue.popleft()
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = int(self.current["write"])
            dut.paddr.value = self.current["address"]
            dut.pwdata.value = self.current["value"]
            self.phase = "setup"
        else:
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
            self.phase = "idle"

    async def transfer(self, write, address, value=0):
        request = {"write": write, "address": address, "value": value, "done": False}
        self.queue.append(request)
        while not request["done"]:
            await self.tick()
        return request

    async def write(self, address, value):
        request = await self.transfer(True, address, value)
        return request["error"]

    async def read(self, address):
        request = await self.transfer(False, address)
        return request["data"]

    # SEQUENCES
    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fb.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.ref_clk.value = 0
        await Timer(PERIOD_PS, "ps")
        for _ in range(4):
            await self.tick()
        dut.rst_n.value = 1
        for _ in range(4):
            await self.tick()

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            await self.tick()
            if until is not None and until(self):
                return True
        return False

    async def settle(self, limit=3000):
        """Runs until lock or cal_fail; True when locked."""
        await self.run(limit, lambda bench: bench.pins["locked"] or bench.pins["cal_fail"])
        return bool(self.pins["locked"])

    async def registers(self):
        status = await self.read(STATUS)
        band = await self.read(BAND)
        code = await self.read(CODE)
        gain = await self.read(GAIN)
        counts = await self.read(GAIN_COUNTS)
        difference = gain - (1 << 32) if gain & (1 << 31) else gain
        return {
            "locked": bool(status & LOCKED), "calibrated": bool(status & CALIBRATED),
            "cal_fail": bool(status & CAL_FAIL), "loss_of_lock": bool(status & LOSS_OF_LOCK),
            "state": (status >> 8) & 0xF, "band": band & 0xF, "code": code & 0x7F,
            "delta": difference, "down": counts & 0xFFF, "up": (counts >> 16) & 0xFFF,
        }

    def plant_edges(self, level):
        """fb edges the plant gave over the last gain window at that level.

        The logic's sample of the count is two falling edges old when a window opens and when it closes,
        so the window covers the 256 cycles that begin two cycles before it opens.
        """
        start = self.window_starts.get(level)
        if start is None or start + GAIN_WINDOW - 2 > len(self.edge_counts):
            return None
        return sum(self.edge_counts[start - 2:start + GAIN_WINDOW - 2])

    def pin_change(self, name, cycle):
        """Time and value of the last change of a pin up to that cycle's sample, or None."""
        changes = [(time, value) for pin, value, time in self.pin_changes
                   if pin == name and time <= self.edge_times[cycle] + 1]
        return changes[-1] if changes else None

    def check_closing_order(self, expected):
        """Pins and plant at every closing, where the state goes from preset to acquiring."""
        pins = self.pin_cycles
        closings = [k for k in range(1, len(pins))
                    if pins[k]["state"] == STATE_ACQUIRING and pins[k - 1]["state"] == STATE_PRESETTING]
        self.check("closings seen", len(closings) == expected, f"closed at cycles {closings}")
        for closing in closings:
            first = closing
            while pins[first - 1]["state"] == STATE_PRESETTING:
                first -= 1
            code = pins[closing]["code_chosen"]
            codes = [pins[k]["code"] for k in range(first - 1, closing + 1)]
            self.check("trimmed code from the first preset cycle",
                       code > 0 and codes == [0] + [code] * (closing + 1 - first),
                       f"closing at {closing}, code {code}, pins {codes[0]} then {sorted(set(codes[1:]))}")

            window = [(pins[k]["pfd_en"], pins[k]["restart"], pins[k]["preset"])
                      for k in range(closing - 2, closing + 1)]
            self.check("pfd_en high one cycle before restart and preset fall",
                       window == [(0, 1, 1), (1, 1, 1), (1, 0, 0)],
                       f"closing at {closing}, (pfd_en, restart, preset) {window}")
            restart = self.pin_change("restart", closing)
            enable = self.pin_change("pfd_en", closing)
            self.check("restart falls on the closing edge and pfd_en on the one before",
                       restart == (self.edge_times[closing], 0) and enable == (self.edge_times[closing - 1], 1),
                       f"restart {restart}, pfd_en {enable}, edges at {self.edge_times[closing - 1]} and "
                       f"{self.edge_times[closing]} ps")

            # the gain step holds its preset level through the first closed cycle and falls on the next edge
            after = closing + 1
            gains = None if after >= len(pins) else [(pins[k]["gain_up"], pins[k]["gain_dn"])
                                                     for k in range(closing - 1, after + 1)]
            level = None if gains is None else gains[0]
            self.check("gain step falls one edge after preset", gains == [level, level, (0, 0)],
                       f"closing at {closing}, (gain_up, gain_dn) {gains}")
            if level is not None and level != (0, 0):
                name = "gain_up" if level[0] else "gain_dn"
                fall = self.pin_change(name, after)
                self.check("gain step falls on the edge after the closing edge", fall == (self.edge_times[after], 0),
                           f"{name} {fall}, edges at {self.edge_times[closing]} and {self.edge_times[after]} ps")
                self.figure("closing_gain_step", name)

            # first edge compared and first fb edge from the last preset cycle on, in s from the closing edge
            later = range(closing - 1, len(self.compared))
            compared = next(((k - closing) * model.T_REF for k in later if self.compared[k]), None)
            fb = next(((k - closing) * model.T_REF + self.fb_cycles[k][0] for k in later if self.fb_cycles[k]), None)
            self.check("plant's PFD first compares the restart edge", compared == 0.0,
                       f"closing at {closing}, first compared edge "
                       f"{None if compared is None else round(compared * 1e12)} ps after it")
            level = self.vctrl_cycles[closing - 1]
            delay = (model.RESTART_RING_CYCLES / self.plant.ring_frequency(pins[closing]["band"], level)
                     + self.fit.divider_delay_s)
            lag = None if compared is None or fb is None else fb - compared
            self.check("fb's first edge lags the first compared edge by the divider's restart delay",
                       lag is not None and 0.9 * delay <= lag <= 1.02 * delay,
                       f"lag {None if lag is None else round(lag * 1e12, 1)} ps, restart delay {delay * 1e12:.1f} ps")
            if lag is not None:
                self.figure("closing_fb_lag_ps", round(lag * 1e12, 1))

    def check_counts(self, registers):
        for level in ("down", "up"):
            edges = self.plant_edges(level)
            self.check(f"{level} count as the plant's edges", edges is not None and abs(registers[level] - edges) <= 1,
                       f"{registers[level]} against {edges} edges")

    def check_trim(self, registers, k_trim=K_TRIM):
        """Counts against the plant, the difference against the counts, the code against the difference."""
        self.check_counts(registers)
        self.check("count difference is up minus down", registers["delta"] == registers["up"] - registers["down"],
                   f"{registers['delta']} from {registers['up']} and {registers['down']}")
        if registers["delta"] > 0:
            expected = nearest_code(k_trim, registers["delta"])
            self.check("code is K_trim over the difference, rounded", registers["code"] == expected,
                       f"code {registers['code']}, expected {expected} from {k_trim}/{registers['delta']}")


async def start(dut, case, corner, ratio, freq_scale=1.0, gain_scale=1.0):
    bench = Bench(dut, case, fit_for(corner), ratio, freq_scale, gain_scale)
    await bench.reset()
    return bench


async def lock_at(bench, ratio, name="locked"):
    await bench.write(CTRL, control(ratio))
    locked = await bench.settle()
    closed = bench.closings[-1] if bench.closings else None
    bench.check(name, locked, f"locked at cycle {bench.first_locked}, closed at {closed}")
    return locked


# REGISTER ACCESS
@cocotb.test()
async def register_access(dut):
    bench = await start(dut, "register_access", "tt_25C_0v70", 8)
    trim = await bench.read(TRIM)
    bench.check("TRIM reset value", trim == K_TRIM | (CODE_MIN << 16) | (CODE_MAX << 24), f"{trim:#x}")
    ctrl = await bench.read(CTRL)
    bench.check("CTRL reset value", ctrl == control(8, enable=False), f"{ctrl:#x}")
    error = await bench.write(CTRL, control(8) | (5 << 4))
    ctrl = await bench.read(CTRL)
    bench.check("ratio above 4 refused", error == 1 and ctrl == control(8, enable=False),
                f"pslverr {error}, CTRL {ctrl:#x}")
    error = await bench.write(0x1C, 1)
    bench.check("unmapped address refused", error == 1, f"pslverr {error}")
    error = await bench.write(BAND, 0x000B_0000)
    band = await bench.read(BAND)
    bench.check("band override written", error == 0 and band == 0x000B_0000, f"pslverr {error}, BAND {band:#x}")
    bench.finish()


# KNOWN GAIN AND ITS CODE
@cocotb.test()
async def known_gain_code(dut):
    bench = await start(dut, "known_gain_code", "tt_25C_0v70", 8)
    expected = calibrate(bench.fit, 8)
    await lock_at(bench, 8)
    registers = await bench.registers()
    bench.check("band as the model's", registers["band"] == expected.band,
                f"band {registers['band']}, model {expected.band}")
    bench.check_trim(registers)
    low, high = nearest_code(K_TRIM, expected.delta + 2), nearest_code(K_TRIM, expected.delta - 2)
    bench.check("code within two counts of the model's", low <= registers["code"] <= high,
                f"code {registers['code']}, model {expected.code} (delta {expected.delta})")
    bench.check_settled()

    # K_trim one and a half times the default must raise the code by as much
    k_trim = K_TRIM * 3 // 2
    await bench.write(TRIM, k_trim | (CODE_MIN << 16) | (CODE_MAX << 24))
    await bench.write(CTRL, control(8, recalibrate=True))
    await bench.run(40)
    locked = await bench.settle()
    bench.check("relocked with the new K_trim", locked)
    registers = await bench.registers()
    bench.check_trim(registers, k_trim)
    bench.finish()


# TARGET BETWEEN TWO BANDS
@cocotb.test()
async def target_between_bands(dut):
    fit = fit_for("tt_25C_0v70")
    band = calibrate(fit, 8).band
    # The slower band runs 1.5% slow and counts 31, so the search keeps the faster one and the
    # neighbour count must bring it back.
    scale = scale_for(fit, band + 1, 8, 0.985)
    bench = await start(dut, "target_between_bands", "tt_25C_0v70", 8, freq_scale=scale)
    faster = ideal_count(bench.plant, band, fit.preset_level_v, 32, 8)
    slower = ideal_count(bench.plant, band + 1, fit.preset_level_v, 32, 8)
    await lock_at(bench, 8)
    registers = await bench.registers()
    bench.check("nearer band chosen", registers["band"] == band + 1,
                f"band {registers['band']}, counts {faster:.2f} in band {band} and {slower:.2f} in band {band + 1}")
    bench.finish()


# COUNT ON THE BOUNDARY
@cocotb.test()
async def count_on_boundary(dut):
    fit = fit_for("tt_25C_0v70")
    band = calibrate(fit, 8).band
    scale = scale_for(fit, band, 8, 1.0)
    bench = await start(dut, "count_on_boundary", "tt_25C_0v70", 8, freq_scale=scale)
    await lock_at(bench, 8)
    registers = await bench.registers()
    bench.check("band at the target kept", registers["band"] == band,
                f"band {registers['band']}, expected {band} at exactly 32 counts")
    bench.check_trim(registers)
    bench.finish()


def loop_open(pins):
    return not pins["pfd_en"] and pins["code"] == 0 and pins["preset"] and pins["restart"]


def loop_pins(pins):
    return ", ".join(f"{name} {pins[name]}" for name in ("pfd_en", "code", "preset", "restart"))


def hold_frequency(fraction):
    """At loop closure, pins the ring at fraction of the target whatever vctrl does (a railed control)."""
    def hook(bench):
        if bench.pins["pfd_en"] and not bench.pins["restart"] and bench.plant.gain_scale != 0.0:
            ratio = bench.pins["ratio"] + 4
            bench.plant.gain_scale = 0.0
            bench.plant.freq_scale = fraction * ratio * FREF / bench.fit.freq(bench.pins["band"], bench.fit.vdd / 2)
    return hook


# 1% OFFSET
@cocotb.test()
@cocotb.parametrize(corner=list(CORNERS), fraction=[1.01, 0.99])
async def offset_one_percent(dut, corner, fraction):
    bench = await start(dut, f"offset_one_percent_{corner}_{fraction}", corner, 8)
    hold = hold_frequency(fraction)
    longest = [0]

    def hook(bench):
        hold(bench)
        longest[0] = max(longest[0], int(bench.dut.sequencer.good_windows.value))

    bench.on_cycle = hook
    await bench.write(CTRL, control(8))
    await bench.settle()
    registers = await bench.registers()
    bench.check("never locked while slipping", bench.locked_cycles == 0,
                f"{bench.locked_cycles} locked cycles, at most {longest[0]} exact windows in a row")
    bench.figure("slipping_exact_windows", longest[0])
    bench.check("cal_fail after the timeout", registers["cal_fail"] and not registers["locked"],
                f"cal_fail at cycle {bench.first_fail}, closed at {bench.closings}")
    bench.finish()


# LOCK TIMEOUT
@cocotb.test()
async def lock_timeout(dut):
    bench = await start(dut, "lock_timeout", "tt_25C_0v70", 8)
    bench.on_cycle = hold_frequency(1.05)
    await bench.write(CTRL, control(8))
    await bench.settle()
    await bench.run(4)
    closed = bench.closings[0] if bench.closings else None
    waited = None if closed is None or bench.first_fail is None else bench.first_fail - closed
    bench.check("cal_fail 800 cycles after closing",
                waited is not None and LOCK_TIMEOUT_CYCLES <= waited <= LOCK_TIMEOUT_CYCLES + 2,
                f"closed at {closed}, cal_fail at {bench.first_fail}")
    bench.check("loop opened after the timeout", not bench.pins["pfd_en"] and bench.pins["code"] == 0,
                f"pfd_en {bench.pins['pfd_en']}, code {bench.pins['code']}")
    bench.check("never locked", bench.locked_cycles == 0, f"{bench.locked_cycles} locked cycles")
    bench.finish()


# 3% DRIFT AFTER LOCK
@cocotb.test()
async def drift_after_lock(dut):
    bench = await start(dut, "drift_after_lock", "tt_25C_0v70", 8)
    if not await lock_at(bench, 8):
        bench.finish()
    await bench.run(64)
    drifted = bench.cycle
    bench.plant.gain_scale = 0.0
    bench.plant.freq_scale = 0.97 * 8 * FREF / bench.fit.freq(bench.pins["band"], bench.fit.vdd / 2)
    lost = await bench.run(200, lambda bench: not bench.pins["locked"])
    bench.check("lock lost within two windows", lost and bench.cycle - drifted <= 40,
                f"{bench.cycle - drifted} cycles after the drift")
    bench.check("loop opened as the lock flag falls", loop_open(bench.pins), loop_pins(bench.pins))
    registers = await bench.registers()
    bench.check("loss of lock sticky", registers["loss_of_lock"])
    bench.check("calibration restarted", registers["state"] not in (STATE_IDLE, STATE_LOCKED, STATE_FAILED),
                f"state {registers['state']}")
    await bench.write(STATUS, LOSS_OF_LOCK)
    status = await bench.read(STATUS)
    bench.check("loss of lock cleared by writing 1", not status & LOSS_OF_LOCK, f"status {status:#x}")
    bench.finish()


# RATIO 6 TO 8
@cocotb.test()
@cocotb.parametrize(corner=list(CORNERS))
async def ratio_six_to_eight(dut, corner):
    bench = await start(dut, f"ratio_six_to_eight_{corner}", corner, 6)
    await lock_at(bench, 6, "locked at ratio 6")
    await bench.run(64)
    written = bench.cycle
    await bench.write(CTRL, control(8))
    await bench.run(8)
    locked = await bench.settle()
    closed = bench.closings[-1] - written if len(bench.closings) > 1 else None
    expected_closing = model.open_cycles() + model.WRITE_CYCLES
    bench.check("closed after the model's sequence", closed == expected_closing,
                f"closed {closed} cycles after the write, model {model.open_cycles()} and {model.WRITE_CYCLES}")
    bench.check_settled()
    rise = bench.lock_rises[-1] - written if len(bench.lock_rises) > 1 else None
    bench.check("relocked at ratio 8", locked and bench.pins["ratio"] == 4,
                f"ratio pin {bench.pins['ratio']}, lock flag {rise} cycles after the write")
    bench.check("ratio pin changed", bench.ratio_changes >= 1, f"{bench.ratio_changes} changes")

    # STATUS.LOCKED AGAINST THE MODEL
    seconds, _ = model.locked_flag(bench.fit)
    expected = round(seconds * FREF)
    bench.check("locked as the model's locked_us",
                rise is not None and abs(rise - expected) <= LOCKED_TOLERANCE_CYCLES,
                f"locked {rise} cycles after the write, model {expected}")
    if rise is not None:
        bench.figure("locked_us_logic_model", f"{rise / FREF * 1e6:.4f} {seconds * 1e6:.4f}")
    registers = await bench.registers()
    expected, bands = model_for_band(bench.fit, 8, registers["band"])
    bench.check("band as the model's at ratio 8", registers["band"] in bands,
                f"band {registers['band']}, model {bands}")
    bench.finish()


# CLOSING EDGE ORDER
@cocotb.test()
@cocotb.parametrize(corner=list(CORNERS))
async def closing_edge_order(dut, corner):
    bench = await start(dut, f"closing_edge_order_{corner}", corner, 6)
    for name in ("restart", "pfd_en", "gain_up", "gain_dn"):
        cocotb.start_soon(bench.watch(name))
    await lock_at(bench, 6, "locked at ratio 6")
    await bench.run(64)
    await bench.write(CTRL, control(8))
    await bench.run(8)
    locked = await bench.settle()
    bench.check("relocked at ratio 8", locked, f"lock flag at cycle {bench.lock_rises[-1]}")

    # a second request reaches the sequencer on the edge that would close the loop
    await bench.write(CTRL, control(8, recalibrate=True))
    await bench.run(2000, lambda bench: bench.pins["state"] == STATE_PRESETTING)
    await bench.run(model.PRESET_WAIT - model.WRITE_CYCLES - 1)
    await bench.write(CTRL, control(8, recalibrate=True))
    locked = await bench.settle()
    bench.check("relocked after the interrupted closing", locked, f"lock flag at cycle {bench.lock_rises[-1]}")
    pins = bench.pin_cycles
    cut = [k for k in range(1, len(pins))
           if pins[k - 1]["state"] == STATE_PRESETTING and pins[k]["state"] == STATE_STARTING]
    window = None if len(cut) != 1 else [(pins[k]["pfd_en"], pins[k]["code"] > 0, pins[k]["restart"], pins[k]["preset"])
                                         for k in (cut[0] - 1, cut[0])]
    bench.check("request in the last preset cycle drops pfd_en and code", window == [(1, True, 1, 1), (0, False, 1, 1)],
                f"preset cut at cycles {cut}, (pfd_en, code on, restart, preset) {window}")
    compared = None if len(cut) != 1 else bench.compared[cut[0] - 1:cut[0] + 1]
    bench.check("no edge compared before the cut", compared == [False, False], f"compared {compared}")
    bench.check_closing_order(3)

    await bench.write(CTRL, control(8, enable=False))
    await bench.run(2)
    bench.check("enable cleared opens the loop", bench.pins["state"] == STATE_IDLE and loop_open(bench.pins),
                f"state {bench.pins['state']}, {loop_pins(bench.pins)}")
    bench.finish()


# STATIC OFFSET AT THE LOCK POINT
def hold_offset(offset_s):
    """From the edge that enables the PFD, a steady current into the filter that moves the lock point to
    offset_s (positive when fb lags)."""
    def hook(bench):
        pins = bench.pins
        if pins["pfd_en"] and bench.plant.offset_a == 0.0:
            vctrl = bench.fit.vctrl_for(pins["band"], (pins["ratio"] + 4) * FREF)
            bench.plant.offset_a = model.offset_current(bench.fit, pins["code"], offset_s, vctrl)
    return hook


def lock_phase(bench):
    """fb's lag behind the reference edge in the last cycle, or None without exactly one fb edge there."""
    edges = bench.fb_cycles[-1] if bench.fb_cycles else []
    if len(edges) != 1:
        return None
    return edges[0] if edges[0] < model.T_REF / 2 else edges[0] - model.T_REF


@cocotb.test()
@cocotb.parametrize(corner=list(CORNERS), sign=[1, -1])
async def static_offset(dut, corner, sign):
    offset = sign * STATIC_OFFSET_S
    bench = await start(dut, f"static_offset_{corner}_{offset * 1e12:+.0f}ps", corner, 8)
    bench.on_cycle = hold_offset(offset)
    # Keep vtrack at its reset level, because the main loop follows the tracking onset's ramp with a standing
    # phase error of its own, several ps at every corner, which this case does not judge.
    bench.tracking = False
    locked = await lock_at(bench, 8)
    lost = await bench.run(200, lambda bench: not bench.pins["locked"])
    phase = lock_phase(bench)
    bench.check("offset in effect at the lock point", phase is not None and abs(phase - offset) < 2e-12,
                f"fb {None if phase is None else round(phase * 1e12, 2)} ps behind the reference")
    bench.check("lock held 200 cycles with the offset", locked and not lost and not bench.pins["cal_fail"],
                f"locked {locked}, lost {lost}, cal_fail {bench.pins['cal_fail']}")
    if phase is not None:
        bench.figure("static_offset_ps", round(phase * 1e12, 2))
    bench.finish()


# EACH CORNER'S RING
@cocotb.test()
@cocotb.parametrize(corner=list(CORNERS), ratio=[4, 8])
async def corner_ratio(dut, corner, ratio):
    case = f"corner_{corner}_ratio_{ratio}"
    bench = await start(dut, case, corner, ratio)
    await bench.write(CTRL, control(ratio))
    locked = await bench.settle()
    registers = await bench.registers()
    expected, bands = model_for_band(bench.fit, ratio, registers["band"])
    bench.check("band as the model's", registers["band"] in bands, f"band {registers['band']}, model {bands}")
    bench.check("outcome as the model's", locked == (not expected.cal_fail),
                f"locked {locked}, cal_fail {registers['cal_fail']}, model cal_fail {expected.cal_fail} "
                f"(delta {expected.delta}, code {expected.code})")
    if not registers["cal_fail"]:
        bench.check_trim(registers)
    if not expected.cal_fail:
        # each count may be one off the model's, which counts from the settled levels
        bench.check("count difference within two of the model's", abs(registers["delta"] - expected.delta) <= 2,
                    f"delta {registers['delta']}, model {expected.delta}")
        low, high = nearest_code(K_TRIM, expected.delta + 2), nearest_code(K_TRIM, expected.delta - 2)
        bench.check("code within two counts of the model's", low <= registers["code"] <= high,
                    f"code {registers['code']}, model {expected.code}")
        bench.figure("count_difference_logic_model", f"{registers['delta']} {expected.delta}")
        bench.figure("code_logic_model", f"{registers['code']} {expected.code}")
    bench.check_settled()
    bench.finish()


# HIGHEST FB RATE
@cocotb.test()
async def fastest_fb(dut):
    fit = fit_for("ff_n40C_0v735")
    # band 0 with the gain step up, raised to its rate at the window top and at least 1.9 GHz at fb
    target = max(1.9e9, fit.freq(0, fit.window[1]) / 4)
    scale = 4 * target / fit.freq(0, fit.preset_level_v + fit.gain_step_up_v)
    bench = await start(dut, "fastest_fb", "ff_n40C_0v735", 4, freq_scale=scale)
    rate = bench.plant.ring_frequency(0, fit.preset_level_v + fit.gain_step_up_v) / 4
    await bench.write(BAND, 0)
    await bench.write(CTRL, control(4) | BAND_OVERRIDE)
    await bench.settle()
    registers = await bench.registers()
    bench.check("band 0 held", registers["band"] == 0, f"band {registers['band']}")
    bench.check("fb at the highest rate", registers["up"] >= 0.97 * GAIN_WINDOW * target / FREF,
                f"{registers['up']} edges in {GAIN_WINDOW} cycles, fb at {rate / 1e9:.3f} GHz settled")
    bench.check_counts(registers)
    bench.finish()


# GAIN NO CODE CAN REACH
@cocotb.test()
@cocotb.parametrize(gain_scale=[4.0, 0.2])
async def unreachable_gain(dut, gain_scale):
    case = f"unreachable_gain_{gain_scale}"
    bench = await start(dut, case, "tt_25C_0v70", 8, gain_scale=gain_scale)
    bench.figure("unreachable_reported", 0)
    await bench.write(CTRL, control(8))
    await bench.settle()
    await bench.run(900)
    registers = await bench.registers()
    code = nearest_code(K_TRIM, registers["delta"]) if registers["delta"] > 0 else 0
    reported = [
        bench.check("code out of range", not CODE_MIN <= code <= CODE_MAX,
                    f"delta {registers['delta']}, code {code}"),
        bench.check("cal_fail set", registers["cal_fail"]),
        bench.check("never locked", bench.locked_cycles == 0, f"{bench.locked_cycles} locked cycles"),
        bench.check("loop never closed", not bench.closings, f"closed at {bench.closings}"),
    ]
    bench.figure("unreachable_reported", int(all(reported)))
    bench.finish()


# TRACKING ENABLE
def first_cycle(bench, start, test):
    """First cycle from start on whose pins pass test, or None."""
    return next((k for k in range(start, len(bench.pin_cycles)) if test(bench.pin_cycles[k])), None)


def tracking_after(bench, start):
    """Cycles from start on with track_en high."""
    return sum(pins["track_en"] for pins in bench.pin_cycles[start:])


async def relock_tracking(bench, name):
    """Waits for lock and checks that track_en rose on the edge where locked rose and stays high with it."""
    start = bench.cycle
    locked = await bench.settle()
    await bench.run(64)
    rise = bench.lock_rises[-1] if bench.lock_rises and bench.lock_rises[-1] >= start else None
    tracked = first_cycle(bench, start, lambda pins: pins["track_en"])
    gaps = sum(1 for pins in bench.pin_cycles[start:] if pins["locked"] and not pins["track_en"])
    bench.check(f"{name}: track_en rises on the edge where locked rises", locked and tracked == rise,
                f"locked at cycle {rise}, track_en at {tracked}")
    bench.check(f"{name}: track_en high while locked", bench.pins["locked"] and gaps == 0,
                f"locked {bench.pins['locked']}, {gaps} locked cycles with track_en low")
    return locked


def check_fall(bench, name, start, edge):
    """track_en falls on the first cycle from start whose pins pass edge, and not before."""
    expected = first_cycle(bench, start, edge)
    fell = first_cycle(bench, start, lambda pins: not pins["track_en"])
    bench.check(f"{name}: track_en falls", fell is not None and fell == expected,
                f"track_en low from cycle {fell}, expected {expected}")


@cocotb.test()
async def tracking_enable(dut):
    bench = await start(dut, "tracking_enable", "tt_25C_0v70", 6)
    bench.check("track_en low out of reset", tracking_after(bench, 0) == 0,
                f"{tracking_after(bench, 0)} cycles high")
    await bench.write(CTRL, control(6))
    await relock_tracking(bench, "locked at ratio 6")
    status = await bench.read(STATUS)
    bench.check("STATUS shows track_en", status & (LOCKED | TRACKING) == LOCKED | TRACKING, f"status {status:#x}")

    # RATIO WRITE
    written = bench.cycle
    await bench.write(CTRL, control(8))
    await bench.run(8)
    check_fall(bench, "ratio write", written, lambda pins: pins["restart"])
    await relock_tracking(bench, "relocked at ratio 8")

    # LOSS OF LOCK
    scales = bench.plant.freq_scale, bench.plant.gain_scale
    drifted = bench.cycle
    bench.plant.gain_scale = 0.0
    bench.plant.freq_scale = 0.97 * 8 * FREF / bench.fit.freq(bench.pins["band"], bench.fit.vdd / 2)
    lost = await bench.run(200, lambda bench: not bench.pins["locked"])
    bench.check("lock lost", lost, f"{bench.cycle - drifted} cycles after the drift")
    await bench.run(2)
    check_fall(bench, "missed window", drifted, lambda pins: not pins["locked"] and pins["restart"])
    bench.plant.freq_scale, bench.plant.gain_scale = scales
    await relock_tracking(bench, "relocked after the loss")

    # RECALIBRATION
    written = bench.cycle
    await bench.write(CTRL, control(8, recalibrate=True))
    await bench.run(8)
    check_fall(bench, "recalibration", written, lambda pins: pins["restart"])
    await relock_tracking(bench, "relocked after the recalibration")

    # FAILED
    # a ring that does not tune gives a count difference of zero, and the trim fails
    written = bench.cycle
    bench.plant.gain_scale = 0.0
    await bench.write(CTRL, control(8, recalibrate=True))
    await bench.settle()
    await bench.run(200)
    failed = first_cycle(bench, written, lambda pins: pins["state"] == STATE_FAILED)
    bench.check("FAILED reached", failed is not None and bench.pins["state"] == STATE_FAILED,
                f"state {bench.pins['state']}, FAILED from cycle {failed}")
    check_fall(bench, "recalibration before the failure", written, lambda pins: pins["restart"])
    bench.check("track_en low in FAILED", failed is not None and tracking_after(bench, failed) == 0,
                f"{tracking_after(bench, failed or 0)} cycles high")
    bench.plant.gain_scale = scales[1]
    await bench.write(CTRL, control(8, recalibrate=True))
    await relock_tracking(bench, "relocked after the failure")

    # ENABLE LOW
    written = bench.cycle
    await bench.write(CTRL, control(8, enable=False))
    await bench.run(100)
    check_fall(bench, "enable low", written, lambda pins: pins["state"] == STATE_IDLE)
    idle = first_cycle(bench, written, lambda pins: pins["state"] == STATE_IDLE)
    bench.check("track_en low while idle", idle is not None and tracking_after(bench, idle) == 0,
                f"{tracking_after(bench, idle or 0)} cycles high from cycle {idle}")
    bench.finish()


# RATIO WRITE WITH VTRACK AWAY FROM ITS RESET LEVEL
def closing_level(middle, down, up):
    """The sequencer's preset choice: 0 for vdd/2, 1 for the lower gain level, 2 for the upper."""
    distances = abs(middle * GAIN_WINDOW // 32 - GAIN_WINDOW), abs(down - GAIN_WINDOW), abs(up - GAIN_WINDOW)
    if distances[0] <= min(distances[1:]):
        return 0
    return 1 if distances[1] <= distances[2] else 2


@cocotb.test()
@cocotb.parametrize(corner=list(CORNERS), end=["low", "high"])
async def override_after_tracking(dut, corner, end):
    """A ratio write with the band override on, made while locked with vtrack at an end of its usable range,
    must count the band as with the capacitor back at its reset level."""
    bench = await start(dut, f"override_after_tracking_{corner}_{end}", corner, 6)
    fit = bench.fit
    band = calibrate(fit, 8).band
    await bench.write(BAND, band << 16)
    await lock_at(bench, 6, "locked at ratio 6")
    await bench.run(64)
    bench.check("tracking on while locked", bench.pins["track_en"], f"track_en {bench.pins['track_en']}")
    bench.figure("track_reset_tau_ns", round(fit.track_reset_tau_s * 1e9, 2))

    # vtrack moved to the end of its range just before the write
    low, high = fit.track_span_v
    bench.plant.vtrack_v = low if end == "low" else high
    written = bench.cycle
    await bench.write(CTRL, control(8) | BAND_OVERRIDE)
    locked = await bench.settle()
    bench.check("relocked at ratio 8 in the override band", locked and bench.pins["band"] == band,
                f"locked {locked}, band {bench.pins['band']}, override {band}")

    # the middle count's span opens two cycles before its state, as in plant_edges
    opened = first_cycle(bench, written, lambda pins: pins["state"] == STATE_BAND_COUNTING)
    left = None if opened is None else bench.vtrack_cycles[opened - 2]
    settled = bench.plant.ring_frequency(band, fit.preset_level_v, vtrack_v=0.0)
    ideal = 32 * settled / (8 * FREF)
    middle = int(dut.sequencer.count_middle.value)
    bench.check("middle count as with vtrack at its reset level", abs(middle - ideal) < 1,
                f"count {middle}, settled {ideal:.2f}, vtrack {None if left is None else round(left * 1e3, 3)} mV "
                f"from its reset where the count opened, {(high if end == 'high' else low) * 1e3:.1f} mV at the write")
    registers = await bench.registers()
    level = int(dut.sequencer.level.value)
    expected = {closing_level(count, registers["down"], registers["up"])
                for count in (math.floor(ideal), math.ceil(ideal)) if abs(count - ideal) < 1}
    bench.check("closing level as with vtrack at its reset level", level in expected,
                f"level {level}, settled {sorted(expected)} from counts {ideal:.2f}, {registers['down']}, "
                f"{registers['up']}")
    if left is not None:
        bench.figure("override_vtrack_left_mv", round(left * 1e3, 3))
    bench.finish()
