"""meitune_ctrl closed around the analog model"""

import sys
from collections import deque
from pathlib import Path

from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.analog import Analog  # noqa: E402
from model.params import REFERENCE_HZ, load  # noqa: E402

PLANT = ROOT / "tests" / "cases" / "plant_tt.toml"
GAIN_RESET = ROOT / "rtl" / "dtc_gain_reset.svh"

FRAC, DTC_GAIN, CTRL, STATUS = range(4)
OFF, BIAS, OSCILLATOR, SEARCH, CLOSE, LOCKED = range(6)
RESET_CYCLES = 4
REF_HIGH_PS = 5_000
FB_HIGH_PS = 1_600
REF_OUTPUTS = ("en_bias", "en_vco", "fast", "en_cp", "preset", "b", "t", "s")
FB_OUTPUTS = ("p", "d", "byp", "o")

# en_bias, en_vco, fast, en_cp and preset in each state
CONTROLS = {OFF: (0, 0, 0, 0, 1), BIAS: (1, 0, 0, 0, 1), OSCILLATOR: (1, 1, 1, 0, 1),
            SEARCH: (1, 1, 0, 0, 1), CLOSE: (1, 1, 0, 1, 0), LOCKED: (1, 1, 0, 1, 0)}


def gain_reset():
    """DTC_GAIN at reset, from the generated header."""
    text = GAIN_RESET.read_text()
    value = text.rsplit("14'd", 1)[-1].split(";")[0]
    return int(value)


def ctrl_word(pd=0, int_mode=0, band_ovr=0, band=16, lms_en=1, lms_mu=7, icp_ovr=0, icp_trim=5):
    return (pd | int_mode << 1 | band_ovr << 2 | band << 3 | lms_en << 8 | lms_mu << 9
            | icp_ovr << 12 | icp_trim << 13)


CTRL_RESET = ctrl_word(pd=1)


def decode_status(word):
    return {"lock": word & 1, "lol": word >> 1 & 1, "search_fail": word >> 2 & 1,
            "lms_sat": word >> 3 & 1, "state": word >> 4 & 7, "band": word >> 7 & 31,
            "icp_trim": word >> 12 & 15, "g": word >> 16 & 0x3FFF}


def plant_params(scale_hz=1.0, scale_dtc=1.0):
    """The logic-test plant, with its oscillator or converter scaled for the failing cases."""
    params = load(PLANT)
    if scale_hz == 1.0 and scale_dtc == 1.0:
        return params
    raw = dict(params.raw)
    raw["oscillator"] = dict(raw["oscillator"])
    raw["dtc"] = dict(raw["dtc"])
    raw["oscillator"]["output_hz"] = [[[value * scale_hz for value in curve] for curve in band]
                                      for band in raw["oscillator"]["output_hz"]]
    raw["dtc"]["delay_s"] = [[value * scale_dtc for value in table] for table in raw["dtc"]["delay_s"]]
    return load(raw)


def search_band(params, frac, temp_c, int_mode=False):
    """Band that the count search should pick: the largest code still at or above the target at vdd/2."""
    target = REFERENCE_HZ * (12.0 if int_mode else 11 + frac / 2**15)
    half = params.vdd_v / 2
    found = [band for band in range(32) if params.output_hz_at(band, half, temp_c) >= target]
    return max(found) if found else 0


class RailedAnalog(Analog):
    """The plant with its filter held between the supply rails and a slow start of the sense cell."""

    def __init__(self, params, temp_c=None, seed=1, sense_start_cycles=0):
        super().__init__(params, temp_c=temp_c, seed=seed)
        self.sense_start_cycles = sense_start_cycles
        self.biased_cycles = 0

    # Clamp the filter nodes after every edge, because the model carries the pump charge and the
    # tuning curve on past both rails, so a band out of reach would still lock there.
    def advance(self):
        kind, time_s = super().advance()
        nodes = self.filter.nodes()
        railed = [min(max(volts, 0.0), self.params.vdd_v) for volts in nodes]
        if railed != nodes:
            self.filter.set_nodes(*railed)
            self.vtune_v = self.filter.tune()

        # Hold hi low for the first reference cycles of bias, as a replica current still rising reads
        if not self.en_bias:
            self.biased_cycles = 0
        elif kind == "ref" and self.biased_cycles < self.sense_start_cycles:
            self.biased_cycles += 1
        if self.biased_cycles < self.sense_start_cycles:
            self.hi = 0
        return kind, time_s


class Loop:
    """Clocks and inputs of the DUT from the plant, and the plant's pins from the DUT."""

    def __init__(self, dut, params=None, temp_c=None, seed=1, sense_start_cycles=0):
        self.dut = dut
        self.params = params if params is not None else load(PLANT)
        self.plant = RailedAnalog(self.params, temp_c=temp_c, seed=seed,
                                  sense_start_cycles=sense_start_cycles)
        self.origin_ps = 0
        self.falls = {"ref": None, "fb": None}
        self.writes = deque()
        self.writing = False
        self.ref_cycles = 0
        self.fb_edges = 0
        self.status = decode_status(0)
        self.outputs = {}
        self.moduli = []
        self.errors = []
        self.record = False
        self.ref_step_s = 0.0
        self.entries = []
        self.controls = set()
        self.sense_codes = []

    async def start(self):
        """Hold reset, release it with the inputs quiet and run until the registers are out of reset."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        dut.fb.value = 0
        dut.div.value = 0
        dut.q.value = 0
        dut.lock.value = 1
        dut.hi.value = 0
        dut.address.value = STATUS
        dut.write_data.value = 0
        dut.write.value = 0
        await Timer(2_000, unit="ps")
        dut.rst_n.value = 1
        self.origin_ps = get_sim_time("ps") + 1_000
        await self.run(RESET_CYCLES)

    def write(self, address, value):
        self.writes.append((address, value))

    async def run(self, cycles, until=None):
        """Run up to cycles reference cycles; return True as soon as until(self) holds."""
        end = self.ref_cycles + cycles
        while self.ref_cycles < end:
            kind, time_s = self.plant.advance()
            edge_ps = self.origin_ps + round(time_s * 1e12)
            await self._falls_before(edge_ps, kind)
            if kind == "ref":
                await self._wait(edge_ps)
                await self._ref_edge()
                if until is not None and until(self):
                    return True
            else:
                await self._div_edge(self.origin_ps + round(self.plant.div_s * 1e12), edge_ps)
                await self._fb_edge()
        return False

    async def _wait(self, time_ps):
        now = get_sim_time("ps")
        if time_ps > now:
            await Timer(time_ps - now, unit="ps")

    async def _falls_before(self, edge_ps, kind):
        pending = sorted((fall, name) for name, fall in self.falls.items() if fall is not None)
        for fall, name in pending:
            clock = getattr(self.dut, "ref_clk" if name == "ref" else "fb")
            if fall <= edge_ps:
                await self._wait(fall)
            elif name == kind:
                # Drop a clock that rises again within its high time, one step ahead of the edge
                await self._wait(edge_ps)
            else:
                continue
            clock.value = 0
            self.falls[name] = None
            if fall > edge_ps:
                await Timer(1, unit="ps")

    def _read(self, names):
        for name in names:
            self.outputs[name] = int(getattr(self.dut, name).value)

    def _set_pins(self):
        out, plant = self.outputs, self.plant
        plant.en_bias = bool(out["en_bias"])
        plant.en_vco = bool(out["en_vco"])
        plant.fast = bool(out["fast"])
        plant.en_cp = bool(out["en_cp"])
        plant.preset = bool(out["preset"])
        plant.band = out["b"]
        plant.icp_trim = out["t"]
        plant.sense_code = out["s"]
        plant.sampler_trim = out["o"]
        plant.modulus = 8 + out["p"]
        plant.dtc_code = out["d"]
        plant.bypass = bool(out["byp"])

    async def _ref_edge(self):
        dut = self.dut
        dut.ref_clk.value = 1
        self.falls["ref"] = get_sim_time("ps") + REF_HIGH_PS
        await Timer(1, unit="ps")
        self.ref_cycles += 1
        self._read(REF_OUTPUTS + FB_OUTPUTS)
        self._set_pins()
        dut.lock.value = self.plant.lock
        dut.hi.value = self.plant.hi
        if self.record:
            self.errors.append(self.plant.phase_error_s)
        if self.ref_step_s:
            self.plant.ref_shift_s += self.ref_step_s

        # Read STATUS, then end a write or start the next one
        if not self.writing:
            self.status = decode_status(int(dut.read_data.value))
            state = self.status["state"]
            if not self.entries or self.entries[-1][0] != state:
                self.entries.append((state, self.ref_cycles))
            self.controls.add((state, *(self.outputs[name] for name in REF_OUTPUTS[:5])))
        if not self.sense_codes or self.sense_codes[-1][1] != self.outputs["s"]:
            self.sense_codes.append((self.ref_cycles, self.outputs["s"]))
        if self.writing:
            dut.write.value = 0
            dut.address.value = STATUS
            self.writing = False
        elif self.writes:
            address, value = self.writes.popleft()
            dut.address.value = address
            dut.write_data.value = value
            dut.write.value = 1
            self.writing = True

    async def _div_edge(self, div_ps, edge_ps):
        # Raise div at the MMD's edge, or just ahead of fb where an earlier edge was driven since
        dut = self.dut
        now = get_sim_time("ps")
        await self._wait(min(max(div_ps, now + 1), edge_ps - 1))
        dut.div.value = 1
        await Timer(1, unit="ps")
        await self._wait(edge_ps)

    async def _fb_edge(self):
        dut = self.dut
        dut.div.value = 0
        dut.fb.value = 1
        self.falls["fb"] = get_sim_time("ps") + FB_HIGH_PS
        await Timer(1, unit="ps")
        self.fb_edges += 1
        self._read(FB_OUTPUTS)
        self._set_pins()
        dut.q.value = self.plant.q
        dut.hi.value = self.plant.hi
        if self.record:
            self.moduli.append(8 + self.outputs["p"])

    # Stop conditions for run(until=...)
    @staticmethod
    def in_state(state):
        return lambda loop: loop.status["state"] == state

    @staticmethod
    def locked(loop):
        return loop.status["lock"] == 1

    def time_us(self):
        """Time since the plant started."""
        return (get_sim_time("ps") - self.origin_ps) * 1e-6
