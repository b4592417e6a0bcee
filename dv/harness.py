"""Closed loop of the controller and the loop model"""

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from pigram.model import Plant

from . import reference

PERIOD_PS = 10_000
HALF_PS = PERIOD_PS // 2
CONTROLS = ("band", "sel14", "div3", "bypass34", "ring_en", "cp_en", "vc_preset", "int_hold", "div_rst")
RATES = {800: 0, 600: 1, 200: 2}
RATIOS = {800: 8, 600: 6, 200: 2}
MODE_BITS = {800: (0, 0, 0), 600: (0, 1, 0), 200: (1, 0, 1)}
CTRL, STATUS, LOCK_CFG, COUNT = 0, 1, 5, 6
BAND_REGISTERS = {800: 2, 600: 3, 200: 4}


def ctrl(rate, enable=1, self_refresh=0, recalibrate=0, band_override=0):
    """CTRL register value."""
    return enable | RATES[rate] << 1 | self_refresh << 3 | recalibrate << 4 | band_override << 5


class UnknownOutput(RuntimeError):
    pass


def _read(dut, name):
    text = str(getattr(dut, name).value)
    if not text or any(bit not in "01" for bit in text):
        raise UnknownOutput(f"{name} reads {text}")
    return int(text, 2)


class Harness:
    """Drives REF, the register port, fbc and win around one Plant, one half REF period at a time."""

    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.rising = False
        self.edge_ps = 0
        self.cycle = 0
        self.fbc = 0
        self.writes = []
        self.address = STATUS
        self.reading = None
        self.driving = False
        self.landed = 0
        self.landed_cycle = None
        self.drop_fbc = False
        self.force_win = 0
        self.hold_cycles = 6
        self.outputs = {}
        self.status = 0
        self.lock = 0
        self.result = {}
        self.faults = []
        self.trace = []
        self.searches = []
        self.pump_ons = []
        self.first_errors = {}
        self.div_rst_last = 1
        self.release_due = False
        self.cp_en_last = 0
        self.hold_run = None
        self.searching_last = 0
        self.search_window = False
        self.forcing = False

    # Start-up

    async def begin(self):
        """Drive every input to a known level at time zero."""
        dut = self.dut
        dut.ref_clk.value = 0
        dut.rst_n.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.fbc.value = 0
        dut.win.value = 0
        await Timer(HALF_PS, "ps")
        self.edge_ps = int(get_sim_time("ps"))

    async def restart(self, parameters, first_edge_delay=None, cycles=4):
        """Reset the controller with a fresh plant and release rst_n before a rising edge."""
        self.plant = Plant(parameters, first_edge_delay=first_edge_delay)
        self.drop_fbc = False
        self.force_win = 0
        self.hold_cycles = 6
        self.writes = []
        self.faults, self.trace, self.searches, self.pump_ons = [], [], [], []
        self.first_errors = {}
        self.hold_run, self.cp_en_last, self.release_due, self.searching_last = None, 0, False, 0
        self.search_window = self.forcing = False
        self.dut.rst_n.value = 0
        await self.cycles(cycles)
        if self.rising:
            await self.step()
        await Timer(1, "ps")
        self.dut.rst_n.value = 1
        self.release_ps = self.edge_ps
        return self.cycle

    # Register port

    def write(self, address, data):
        """Queue a register write, which lands at the next rising edge after any queued before it."""
        self.writes.append((address, data))

    # Time

    async def step(self):
        """Take the next REF edge, run the plant to the edge after it and schedule its fbc toggles."""
        dut = self.dut
        self.edge_ps += HALF_PS
        self.rising = not self.rising
        wait = self.edge_ps - int(get_sim_time("ps"))
        if wait > 0:
            await Timer(wait, "ps")
        dut.ref_clk.value = int(self.rising)
        await ReadOnly()

        outputs = {name: _read(dut, name) for name in CONTROLS}
        outputs["lock"] = _read(dut, "lock")
        self.outputs = outputs
        if self.rising:
            self.cycle += 1
            if self.address == STATUS:
                self.status = _read(dut, "reg_rdata")
            self.lock = outputs["lock"]
            self._watch_search()
        self._watch_restart(outputs)

        controls = {name: outputs[name] for name in CONTROLS}
        self.result = self.plant.edge(self.edge_ps * 1e-12, self.rising, controls)
        # The first compared REF edge is the rising edge after the pump-on, past the divider release
        if self.rising and self.pump_ons and self.pump_ons[-1] == self.cycle - 1:
            self.first_errors[self.pump_ons[-1]] = self.result["phase_error"]

        # win from this edge on, and the register port for the next rising edge
        await Timer(1, "ps")
        if self.rising:
            self.forcing = self.force_win > 0
            self.force_win -= self.forcing
        dut.win.value = 1 if self.forcing else int(self.result["win"])
        if self.rising:
            if self.driving:
                self.landed += 1
                self.landed_cycle = self.cycle
                self.driving = False
            dut.reg_we.value = 0
            self.address = self.reading if self.reading is not None else STATUS
            dut.reg_addr.value = self.address
        elif self.writes:
            self.driving = True
            address, data = self.writes.pop(0)
            self.address = address
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_we.value = 1
            if address == LOCK_CFG:
                self.hold_cycles = data >> 4

        # fbc toggles up to the next edge
        for toggle in sorted(self.result["fbc"]):
            at = min(max(int(round(toggle * 1e12)), self.edge_ps + 1), self.edge_ps + HALF_PS)
            wait = at - int(get_sim_time("ps"))
            if wait > 0:
                await Timer(wait, "ps")
            if not self.drop_fbc:
                self.fbc ^= 1
                dut.fbc.value = self.fbc

    async def cycles(self, count):
        for _ in range(2 * count):
            await self.step()

    async def tick(self):
        """Run to the next rising edge."""
        await self.step()
        if not self.rising:
            await self.step()

    async def until(self, condition, limit):
        """Run whole REF cycles until condition() holds after a rising edge; cycles taken, or None."""
        if self.rising and condition():
            return 0
        for taken in range(1, limit + 1):
            await self.tick()
            if condition():
                return taken
        return None

    async def write_now(self, address, data):
        """Write a register and return the REF cycle at whose rising edge it lands."""
        self.write(address, data)
        target = self.landed + len(self.writes)
        while self.landed < target:
            await self.step()
        return self.landed_cycle

    async def read_now(self, address):
        """Read a register through the port, which answers one REF cycle after the address."""
        self.reading = address
        await self.tick()
        await self.tick()
        self.reading = None
        return _read(self.dut, "reg_rdata")

    # Status

    @property
    def cal_done(self):
        return self.status >> 2 & 1

    @property
    def cal_fail(self):
        return self.status >> 3 & 1

    @property
    def loss_of_lock(self):
        return self.status >> 1 & 1

    def mode(self):
        """The rate that sel14, div3 and bypass34 select, or None."""
        bits = (self.outputs["sel14"], self.outputs["div3"], self.outputs["bypass34"])
        return next((rate for rate, mode in MODE_BITS.items() if mode == bits), None)

    # Monitors

    def _watch_search(self):
        """Collect the counts of each band search and hold its outcome to the reference rules."""
        dut = self.dut
        searching = _read(dut, "searching")
        if searching and not self.searching_last:
            self.trace = []
            self.search_window = False
        self.searching_last = searching

        # A window still open from the lock check ends early in a search and is not one of its counts
        if searching and self.search_window and _read(dut, "count_done"):
            self.trace.append((self.outputs["band"], _read(dut, "count")))
            self.search_window = False
        if searching and _read(dut, "search_count_start"):
            self.search_window = True
        if _read(dut, "search_done"):
            code, fail = _read(dut, "search_band"), _read(dut, "search_fail")
            try:
                expected = reference.search(self.trace)
            except reference.BenchError as error:
                expected = None
                self.faults.append(f"cycle {self.cycle}: search trace {self.trace}: {error}")
            if expected is not None and expected != (code, bool(fail)):
                self.faults.append(f"cycle {self.cycle}: search ended at code {code}, cal_fail {fail}, "
                                   f"rules give {expected} from {self.trace}")
            self.searches.append({"trace": list(self.trace), "code": code, "fail": fail, "cycle": self.cycle})

    def _watch_restart(self, outputs):
        """Check the restart order: pump and hold on at a rising edge, dividers released at the next falling."""
        div_rst, cp_en, int_hold = outputs["div_rst"], outputs["cp_en"], outputs["int_hold"]
        where = f"cycle {self.cycle} ({'rising' if self.rising else 'falling'} edge)"
        if self.rising and div_rst != self.div_rst_last:
            self.faults.append(f"{where}: div_rst changed on a rising edge")
        if outputs["lock"] and not cp_en:
            self.faults.append(f"{where}: lock is high while the pump is off")
        if self.rising:
            if self.release_due:
                self.faults.append(f"{where}: pump on without a divider release at the falling edge after")
                self.release_due = False
            if cp_en and div_rst and self.cp_en_last:
                self.faults.append(f"{where}: cp_en is high while div_rst is high")
            if cp_en and not self.cp_en_last:
                if not div_rst:
                    self.faults.append(f"{where}: pump on after the divider release")
                if outputs["vc_preset"]:
                    self.faults.append(f"{where}: pump on while vc_preset is high")
                self.release_due = True
                self.pump_ons.append(self.cycle)
                self.hold_run = 0

            # The hold covers the release cycle and hold_cycles compared REF edges
            if self.hold_run is not None:
                if int_hold and cp_en:
                    self.hold_run += 1
                else:
                    if self.hold_run != self.hold_cycles + 1:
                        self.faults.append(f"{where}: int_hold lasted {self.hold_run} cycles, "
                                           f"not {self.hold_cycles + 1}")
                    self.hold_run = None
            elif int_hold:
                self.faults.append(f"{where}: int_hold high outside a pump-on")
            self.cp_en_last = cp_en
        elif self.div_rst_last and not div_rst:
            self.release_due = False
        self.div_rst_last = div_rst

