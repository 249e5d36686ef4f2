from dataclasses import dataclass

from cocotb.triggers import Timer

SLOTS = 32

CTRL, BAND, ICP, DUTY, STATUS, COUNT = range(6)
ENABLE, AUTO_BAND, AUTO_DUTY, RELOCK = 1, 2, 4, 8
LOCK, LOST_LOCK, CAL_FAIL, DUTY_DONE, DUTY_FAIL, LOCK_TIMEOUT, READY = 1, 2, 4, 8, 16, 32, 64
CTRL_RESET = ENABLE | AUTO_BAND | AUTO_DUTY


@dataclass
class Outputs:
    pd: int
    hold: int
    band: int
    icp: int
    code: int
    cmp_clk: int
    cmp_swap: int
    lock: int
    ready: int
    status: int
    counting: int     # the fb_clk count window is open
    band_search: int  # the band search is busy
    duty_search: int  # the duty search is busy


class Bench:
    """One reference period a tick: read pll_ctrl, step the plants, schedule the next period's edges.

    Ticks fall half a period before each reference edge, so what is read was set at the last
    edge and what is scheduled lands in the next period.
    """

    def __init__(self, dut, f_ref, plant, duty=None):
        self.dut = dut
        self.period_fs = 2 * round(5e14 / f_ref)
        self.f_ref = 1e15 / self.period_fs
        self.period = 1 / self.f_ref
        self.plant = plant
        self.duty = duty
        self.cycle = 0
        self.load = 0
        self.address = STATUS
        self.status = 0
        self.out = None
        self.dropout = range(0)               # cycles without a reference edge
        self.glitch = lambda cycle: None       # offset of an extra fb_clk pulse in that period
        self.skip = lambda cycle: False        # that period's first fb_clk edge is missing
        self.hold_run = 0                      # cycles of hold with pd low, up to now
        self.count_holds = []                  # hold_run at every count window opened
        self.window_opened = None              # cycle at which the last count window opened
        self.counting = 0

    # PORTS

    def sample(self):
        dut = self.dut
        if self.address == STATUS:
            self.status = int(dut.reg_rdata.value)
        return Outputs(
            pd=int(dut.pd.value),
            hold=int(dut.hold.value),
            band=int(dut.band.value),
            icp=int(dut.icp.value),
            code=int(dut.code.value),
            cmp_clk=int(dut.cmp_clk.value),
            cmp_swap=int(dut.cmp_swap.value),
            lock=int(dut.lock.value),
            ready=int(dut.ready.value),
            status=self.status,
            counting=int(dut.dut.window_enable.value),
            band_search=int(dut.dut.search_busy.value),
            duty_search=int(dut.dut.duty_busy.value),
        )

    def schedule(self, edges, reference, fb_period, glitch, skip):
        dut = self.dut
        if len(edges) > SLOTS:
            raise RuntimeError(f"{len(edges)} feedback edges in one reference period, the harness holds {SLOTS}")
        packed = 0
        for i, edge in enumerate(edges):
            packed |= round(edge * 1e15) << (32 * i)
        dut.edges_fs.value = packed
        dut.edge_count.value = len(edges)
        dut.lead_fs.value = self.period_fs // 2
        dut.ref_high_fs.value = self.period_fs // 2
        dut.fb_period_fs.value = round(fb_period * 1e15)
        dut.ref_present.value = int(reference)
        dut.glitch_fs.value = 0 if glitch is None else round(glitch * 1e15)
        dut.skip_first.value = int(skip)
        self.load ^= 1
        dut.load.value = self.load

    # TICKS

    async def tick(self):
        out = self.sample()
        self.out = out
        if not out.pd and out.hold:
            self.hold_run += 1
        else:
            self.hold_run = 0
        if out.counting and not self.counting:
            self.count_holds.append(self.hold_run if out.hold else 0)
            self.window_opened = self.cycle
        self.counting = out.counting

        following = self.cycle + 1
        self.plant.apply(out.pd, out.hold, out.band, out.icp)
        reference = following not in self.dropout
        edges = self.plant.cycle(reference=reference)
        if self.duty is not None:
            self.dut.duty_high.value = self.duty.cycle(out.code, out.cmp_clk, out.cmp_swap)
        self.schedule(edges, reference, self.plant.feedback_period(),
                      self.glitch(following), self.skip(following))
        self.cycle = following
        await Timer(self.period_fs, "fs")
        if self.address is None:
            self.address = STATUS
        return out

    async def reset(self, cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.duty_high.value = 0
        self.address = STATUS
        await Timer(1, "ns")
        for _ in range(cycles):
            await self.tick()
        dut.rst_n.value = 1
        self.cycle = 0
        self.hold_run = 0
        self.count_holds = []

    async def run(self, cycles, until=None):
        """Tick until until(outputs) holds or cycles have passed; the cycle it held at, or None."""
        for _ in range(cycles):
            out = await self.tick()
            if until is not None and until(out):
                return self.cycle
        return None

    # REGISTERS

    async def write(self, address, data):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        self.address = address
        await self.tick()
        dut.reg_write.value = 0
        dut.reg_addr.value = STATUS
        self.address = None    # rdata shows STATUS from the next tick on

    async def read(self, address):
        self.dut.reg_addr.value = address
        self.address = address
        await self.tick()
        value = int(self.dut.reg_rdata.value)
        self.dut.reg_addr.value = STATUS
        self.address = None
        return value

    def lock_time(self, cycle):
        """Time from reset release to the reference edge that set lock, read at tick cycle."""
        return (cycle - 0.5) * self.period
