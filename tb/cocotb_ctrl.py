"""meitune_ctrl tests"""

import math
import tomllib

import cocotb
from cocotb.triggers import ReadOnly, Timer

from plant import (BIAS, CLOSE, CONTROLS, CTRL, CTRL_RESET, DTC_GAIN, FRAC, LOCKED, OFF,
                   OSCILLATOR, ROOT, SEARCH, STATUS, Loop, ctrl_word, decode_status, gain_reset, plant_params,
                   search_band)

from model.logic import SENSE_SETTLE_CYCLES
from model.params import REFERENCE_HZ, trim_from_sense

CASES = tomllib.loads((ROOT / "tests" / "cases" / "logic.toml").read_text())["control"]
LOCK_CYCLES = round(CASES["lock_limit_us"] * 1e-6 * REFERENCE_HZ)
OUTPUTS = ("read_data", "en_bias", "en_vco", "fast", "en_cp", "preset", "b", "t", "s", "p", "d",
           "byp", "o")


def ratio(frac, int_mode=False):
    return 12.0 if int_mode else 11 + frac / 2**15


def window_count(params, band, temp_c):
    """Feedback edges in one search window of 256 reference cycles, at modulus 8 and vdd/2."""
    return 256 * params.output_hz_at(band, params.vdd_v / 2, temp_c) / (8 * REFERENCE_HZ)


def plant_loop(dut, **options):
    """The bench loop, with the plant's sense cell slow to start."""
    return Loop(dut, sense_start_cycles=CASES["sense_start_cycles"], **options)


def true_gain(params, frac, temp_c):
    """G that cancels the residue exactly, in 1/32 converter steps."""
    period_s = 1 / (ratio(frac) * REFERENCE_HZ)
    return 32 * period_s / params.dtc_step_s(temp_c)


async def power_up(loop, frac=None, **ctrl):
    """Reset, set FRAC and release power-down; return once the loop is locked or time runs out."""
    await loop.start()
    if frac is not None:
        loop.write(FRAC, frac)
    loop.write(CTRL, ctrl_word(**ctrl))
    locked = await loop.run(LOCK_CYCLES + 2, Loop.locked)
    loop.dut._log.info("power-up at FRAC %s: %s after %.2f us, band %d, icp_trim %d, G %d",
                       "reset" if frac is None else f"0x{frac:04X}",
                       "locked" if locked else "no lock", loop.time_us(), loop.status["band"],
                       loop.status["icp_trim"], loop.status["g"])
    return locked


async def hold_lock(loop, cycles, frac, int_mode=False):
    """Run locked for cycles, watching lol; return the mean modulus and the rms phase error."""
    loop.moduli.clear()
    loop.errors.clear()
    loop.record = True
    lol = loop.status["lol"]
    dropped = await loop.run(cycles, lambda it: it.status["lock"] == 0 or it.status["lol"] != lol)
    loop.record = False
    assert not dropped, f"lock dropped {loop.time_us():.2f} us into the run"
    moduli = loop.moduli
    mean = sum(moduli) / len(moduli)
    tail = loop.errors[-cycles // 4:]
    rms_ps = 1e12 * math.sqrt(sum(error * error for error in tail) / len(tail))
    loop.dut._log.info("held lock %d cycles: mean N %.5f (plan %.5f over %d edges), rms phase "
                       "error %.2f ps over the last %d cycles, G %d, o %d, lms_sat %d",
                       cycles, mean, ratio(frac, int_mode), len(moduli), rms_ps, len(tail),
                       loop.status["g"], loop.outputs["o"], loop.status["lms_sat"])
    assert abs(mean - ratio(frac, int_mode)) <= 2 / len(moduli)
    return mean, rms_ps


async def cold_start(dut, frac):
    loop = plant_loop(dut)
    temp_c = loop.plant.temp_c
    assert await power_up(loop, frac), f"no lock within {CASES['lock_limit_us']} us"

    # Check the band, the pump trim and the flags at lock
    status = loop.status
    expected = search_band(loop.params, frac, temp_c)
    assert abs(status["band"] - expected) <= 1, f"band {status['band']}, plant says {expected}"
    assert status["icp_trim"] == trim_from_sense(loop.params, temp_c)
    assert status["search_fail"] == 0 and status["lol"] == 0

    # Check the sequence, its waits and the analog controls in each state
    states = [state for state, _ in loop.entries]
    cycles = [later - earlier for (_, earlier), (_, later) in zip(loop.entries, loop.entries[1:])]
    dut._log.info("states %s, cycles in each %s", states, cycles)
    assert states == [OFF, BIAS, OSCILLATOR, SEARCH, CLOSE, LOCKED]
    assert cycles[1:3] == [100, 50]
    assert all(control[1:] == CONTROLS[control[0]] for control in loop.controls)

    # Check that the pump trim starts after the bias wait and samples hi every SENSE_SETTLE_CYCLES
    trials = [cycle for cycle, _ in loop.sense_codes[1:5]]
    gaps = [later - earlier for earlier, later in zip(trials, trials[1:])]
    dut._log.info("sense codes %s, oscillator entered at cycle %d", loop.sense_codes[:6],
                  loop.entries[2][1])
    assert trials[0] >= loop.entries[2][1] and gaps == [SENSE_SETTLE_CYCLES] * 3

    # Let LMS run and check the cancellation
    _, rms_ps = await hold_lock(loop, CASES["settle_cycles"], frac)
    target = true_gain(loop.params, frac, temp_c)
    error_pct = 100 * (loop.status["g"] / target - 1)
    dut._log.info("FRAC 0x%04X: G %d against %.0f (%+.2f %%)", frac, loop.status["g"], target,
                  error_pct)
    assert rms_ps < CASES["error_rms_ps"]
    assert abs(error_pct) < CASES["gain_tolerance_pct"]
    assert loop.status["lms_sat"] == 0


@cocotb.test()
async def cold_start_5a3d(dut):
    await cold_start(dut, 0x5A3D)


@cocotb.test()
async def cold_start_7000(dut):
    await cold_start(dut, 0x7000)


@cocotb.test()
async def cold_start_9000(dut):
    await cold_start(dut, 0x9000)


@cocotb.test()
async def cold_start_a5c3(dut):
    await cold_start(dut, 0xA5C3)


@cocotb.test()
async def reset_outputs(dut):
    # Check every output while reset is held and no clock runs
    dut.rst_n.value = 0
    for name in ("ref_clk", "fb", "q", "lock", "hi", "write_data", "write"):
        getattr(dut, name).value = 0
    dut.address.value = STATUS
    await Timer(1_000, unit="ps")
    await ReadOnly()
    for name in OUTPUTS:
        value = getattr(dut, name).value
        dut._log.info("in reset: %s = %s", name, value)
        assert value.is_resolvable, f"{name} is {value} in reset"
    status = decode_status(int(dut.read_data.value))
    assert status["state"] == OFF and status["lock"] == 0
    assert int(dut.en_bias.value) == 0 and int(dut.en_cp.value) == 0

    # Read the registers back through the port
    await Timer(1_000, unit="ps")
    for address, expected in ((FRAC, 0x8000), (DTC_GAIN, gain_reset()), (CTRL, CTRL_RESET)):
        dut.address.value = address
        await Timer(1_000, unit="ps")
        value = int(dut.read_data.value)
        dut._log.info("register %d reads 0x%05X in reset", address, value)
        assert value == expected, f"register {address} reads 0x{value:X}, reset 0x{expected:X}"

    # Run the plant with the logic powered down, then powered up, and check every edge
    loop = plant_loop(dut)
    await loop.start()

    def resolvable(it):
        for name in OUTPUTS:
            value = getattr(dut, name).value
            assert value.is_resolvable, f"{name} is {value} at {it.time_us():.3f} us"
        return False

    await loop.run(20, resolvable)
    assert loop.status["state"] == OFF and loop.outputs["en_bias"] == 0
    loop.write(CTRL, ctrl_word())
    await loop.run(400, resolvable)
    dut._log.info("no X or Z on any output over %d reference cycles, state %d", loop.ref_cycles,
                  loop.status["state"])
    assert loop.status["state"] == SEARCH


async def watch(loop, cycles, until=None):
    """Run and collect the states, bands and pump trims seen, each in order without repeats."""
    seen = {"state": [], "band": [], "icp_trim": []}

    def step(it):
        for key, values in seen.items():
            if not values or values[-1] != it.status[key]:
                values.append(it.status[key])
        return until is not None and until(it)

    hit = await loop.run(cycles, step)
    return hit, seen


@cocotb.test()
async def search_fail(dut):
    # Scale a plant so that band 0 counts just short of the target at the reset FRAC, and band 1
    # more than 3 % short, so that only a judgement on band 0's own count passes it
    base = plant_params()
    target = 32 * ratio(0x8000)
    near = (target - CASES["band0_short_counts"]) / window_count(base, 0, base.temp_c)
    shortfall = target - near * window_count(base, 1, base.temp_c)
    dut._log.info("oscillator x%.4f: band 0 counts %.1f, band 1 %.1f, target %.0f", near,
                  target - CASES["band0_short_counts"], target - shortfall, target)
    assert shortfall > 0.03 * target

    for scale, band, fail in ((CASES["fast_plant"], 31, 1), (CASES["slow_plant"], 0, 1),
                              (near, 0, 0)):
        loop = plant_loop(dut, params=plant_params(scale_hz=scale))
        await loop.start()
        loop.write(CTRL, ctrl_word())
        searched = await loop.run(LOCK_CYCLES, Loop.in_state(CLOSE))
        status = loop.status
        dut._log.info("oscillator x%.4f: search ends after %.2f us at band %d with count %d, "
                      "search_fail %d", scale, loop.time_us(), status["band"],
                      int(dut.search.measured.value), status["search_fail"])
        assert searched and status["band"] == band and status["search_fail"] == fail
        if not fail:
            continue

        # Check that the loop stays unlocked and searches again after 4096 cycles
        _, seen = await watch(loop, 4096 + 400)
        dut._log.info("next %d cycles: states %s, search_fail %d, vtune %.3f V", 4096 + 400,
                      seen["state"], loop.status["search_fail"], loop.plant.vtune_v)
        assert LOCKED not in seen["state"] and seen["state"][:2] == [CLOSE, SEARCH]
        assert loop.status["search_fail"] == 1


@cocotb.test()
async def dtc_short(dut):
    frac = 0x5A3D
    params = plant_params(scale_dtc=CASES["short_dtc"])
    loop = plant_loop(dut, params=params)
    target = true_gain(params, frac, loop.plant.temp_c)
    dut._log.info("converter x%.2f: the period needs G %.0f, above the 14-bit range",
                  CASES["short_dtc"], target)
    assert await power_up(loop, frac)

    # Let LMS run G to its top
    for _ in range(CASES["short_dtc_cycles"] // 2000):
        if await loop.run(2000, lambda it: it.status["lms_sat"] == 1):
            break
        dut._log.info("%.1f us: G %d, lms_sat %d", loop.time_us(), loop.status["g"],
                      loop.status["lms_sat"])
    await loop.run(10)
    dut._log.info("%.1f us: G %d, lms_sat %d, lock %d", loop.time_us(), loop.status["g"],
                  loop.status["lms_sat"], loop.status["lock"])
    assert loop.status["lms_sat"] == 1 and loop.status["g"] == 0x3FFF


@cocotb.test()
async def frac_step(dut):
    low, high = 0x5A3D, 0xA5C3
    loop = plant_loop(dut)
    temp_c = loop.plant.temp_c
    assert await power_up(loop, low)
    await hold_lock(loop, 1000, low)
    bands = [loop.status["band"]]

    for frac in (high, low):
        # Write FRAC and check that G holds from the search until lock returns
        loop.write(FRAC, frac)
        assert await loop.run(10, Loop.in_state(SEARCH))
        await loop.run(5)
        held = loop.status["g"]
        start = loop.time_us()
        gains = set()

        def relocked_at(it):
            gains.add(it.status["g"])
            return it.status["lock"] == 1

        relocked, seen = await watch(loop, LOCK_CYCLES, relocked_at)
        dut._log.info("FRAC 0x%04X: states %s, G %s while unlocked, lock after %.2f us",
                      frac, seen["state"], sorted(gains), loop.time_us() - start)
        assert relocked and gains == {held}
        bands.append(loop.status["band"])
        expected = search_band(loop.params, frac, temp_c)
        assert abs(loop.status["band"] - expected) <= 1
        await hold_lock(loop, 1000, frac)
    dut._log.info("bands %s", bands)
    assert bands[1] < bands[0] and abs(bands[2] - bands[0]) <= 1


@cocotb.test()
async def integer_mode(dut):
    loop = plant_loop(dut)
    gain = gain_reset()
    assert await power_up(loop, 0x5A3D, int_mode=1)
    assert loop.status["icp_trim"] == trim_from_sense(loop.params, loop.plant.temp_c)
    await hold_lock(loop, 1000, 0x5A3D, int_mode=True)
    assert set(loop.moduli) == {12}
    assert loop.outputs["byp"] == 1 and loop.outputs["d"] == 0 and loop.status["g"] == gain

    # Cool the plant, then warm it, and follow the pump trim one code at a time
    for temp_c in CASES["trim_temps_c"]:
        loop.plant.temp_c = temp_c
        start = loop.status["icp_trim"]
        _, seen = await watch(loop, CASES["trim_cycles"])
        expected = trim_from_sense(loop.params, temp_c)
        dut._log.info("%.0f C: icp_trim %s, successive approximation gives %d, states %s",
                      temp_c, seen["icp_trim"], expected, seen["state"])
        steps = [b - a for a, b in zip(seen["icp_trim"], seen["icp_trim"][1:])]
        assert seen["state"] == [LOCKED]
        assert all(abs(step) == 1 for step in steps)

        # Rising, the trim stops at the last code below the threshold, and falling at the threshold
        held = seen["icp_trim"][-1]
        assert held != start and held == (expected if held > start else expected + 1)
    assert loop.status["g"] == gain

    # Clear int_mode while locked: nothing changes until the sequencer passes through off
    loop.write(CTRL, ctrl_word(int_mode=0))
    await hold_lock(loop, 500, 0x5A3D, int_mode=True)
    loop.write(CTRL, ctrl_word(pd=1))
    await loop.run(10)
    loop.write(CTRL, ctrl_word(int_mode=0))
    assert await loop.run(LOCK_CYCLES, Loop.locked)
    await hold_lock(loop, 1000, 0x5A3D)
    assert loop.outputs["byp"] == 0


@cocotb.test()
async def power_down(dut):
    loop = plant_loop(dut)
    await loop.start()
    loop.write(FRAC, 0x9000)
    for state in (OFF, BIAS, OSCILLATOR, SEARCH, CLOSE, LOCKED):
        # Reach the state, then power down
        if state != OFF:
            loop.write(CTRL, ctrl_word())
            assert await loop.run(LOCK_CYCLES, Loop.in_state(state)), f"state {state} not reached"
            await loop.run(3)
        loop.write(CTRL, ctrl_word(pd=1))
        assert await loop.run(4, Loop.in_state(OFF))
        await loop.run(2)
        outputs = loop.outputs
        dut._log.info("power-down from state %d at %.2f us: en_bias %d en_vco %d fast %d en_cp %d",
                      state, loop.time_us(), outputs["en_bias"], outputs["en_vco"],
                      outputs["fast"], outputs["en_cp"])
        assert not (outputs["en_bias"] or outputs["en_vco"] or outputs["fast"] or outputs["en_cp"])
        assert loop.status["lock"] == 0 and not loop.plant.running

    # Start again from off with the preset gain
    loop.write(DTC_GAIN, gain_reset() + 40)
    loop.write(CTRL, ctrl_word())
    assert await loop.run(LOCK_CYCLES, Loop.locked)
    assert abs(loop.status["g"] - (gain_reset() + 40)) <= 2
    await hold_lock(loop, 500, 0x9000)


@cocotb.test()
async def loss_of_lock(dut):
    frac = 0x9000
    loop = plant_loop(dut)
    assert await power_up(loop, frac)
    await hold_lock(loop, 500, frac)
    band = loop.status["band"]

    # Step the reference within the varactor's reach, then beyond it
    for share, search in ((CASES["small_step"], False), (-CASES["small_step"], False),
                          (CASES["large_step"], True)):
        loop.write(STATUS, 0b10)
        await loop.run(4)
        assert loop.status["lol"] == 0
        loop.ref_step_s = -share / REFERENCE_HZ
        assert await loop.run(200, lambda it: it.status["lock"] == 0)
        lost_at = loop.time_us()
        await loop.run(3)
        assert loop.status["lol"] == 1
        relocked, seen = await watch(loop, 4096 + LOCK_CYCLES, Loop.locked)
        dut._log.info("reference %+.1f %%: lock lost at %.2f us, states %s, bands %s, lock %s at "
                      "%.2f us, vtune %.3f V", 100 * share, lost_at, seen["state"], seen["band"],
                      "again" if relocked else "not again", loop.time_us(), loop.plant.vtune_v)
        assert relocked and loop.status["lol"] == 1
        if search:
            # Past the varactor the search must run again, 4096 cycles after the loss
            assert seen["state"][:2] == [CLOSE, SEARCH] and loop.status["band"] != band
            assert loop.time_us() - lost_at > 4096 / REFERENCE_HZ * 1e6
        else:
            assert SEARCH not in seen["state"] and loop.status["band"] == band
        await hold_lock(loop, 500, frac)


@cocotb.test()
async def band_override(dut):
    # Run cold, where the pump trim differs from its reset value
    frac = 0x9000
    loop = plant_loop(dut, temp_c=CASES["override_temp_c"])
    band = search_band(loop.params, frac, loop.plant.temp_c)
    await loop.start()
    loop.write(FRAC, frac)
    loop.write(CTRL, ctrl_word(band_ovr=1, band=band))
    search_cycles = 0

    def count(it):
        nonlocal search_cycles
        search_cycles += it.status["state"] == SEARCH
        assert it.ref_cycles < 8 or it.outputs["b"] == band
        return it.status["lock"] == 1

    # Check that the loop closes only once the pump trim has taken its four samples
    assert await loop.run(LOCK_CYCLES, count)
    entered = {state: cycle for state, cycle in reversed(loop.entries)}
    trimmed = entered[OSCILLATOR] + 4 * SENSE_SETTLE_CYCLES
    dut._log.info("band %d by override at %.0f C: lock after %.2f us, %d cycles in search, "
                  "close at cycle %d, trim done at cycle %d, icp_trim %d", band, loop.plant.temp_c,
                  loop.time_us(), search_cycles, entered[CLOSE], trimmed, loop.status["icp_trim"])
    assert trimmed <= entered[CLOSE] and search_cycles < 4 * SENSE_SETTLE_CYCLES
    assert loop.status["icp_trim"] == trim_from_sense(loop.params, loop.plant.temp_c)
    await hold_lock(loop, 1000, frac)

    # Override a band out of reach: no lock, and every 4096 cycles a fresh preset of vtune with
    # the same band and lol still set
    far = band + CASES["far_bands"]
    loop.write(CTRL, ctrl_word(band_ovr=1, band=far))
    assert await loop.run(100, lambda it: it.status["lock"] == 0)
    await loop.run(3)
    assert loop.status["lol"] == 1
    closed = []
    preset = []

    def follow(it):
        assert it.outputs["b"] == far and it.status["lol"] == 1
        if it.status["state"] == SEARCH:
            preset.append(it.plant.vtune_v)
        elif not preset:
            closed[:] = [it.plant.vtune_v]
        return Loop.locked(it)

    relocked, seen = await watch(loop, 4096 + 1000, follow)
    entries = [(state, cycle) for state, cycle in loop.entries if state in (CLOSE, SEARCH)]
    retry = entries[-2][1] - entries[-3][1]
    dut._log.info("band %d by override: states %s, search %d cycles after the loss for %d cycles, "
                  "vtune %.3f V before it and %.3f V at its end, %.3f V now, lock %d, lol %d", far,
                  seen["state"], retry, len(preset), closed[0], preset[-1], loop.plant.vtune_v,
                  loop.status["lock"], loop.status["lol"])
    assert not relocked and seen["state"] == [CLOSE, SEARCH, CLOSE] and seen["band"] == [far]
    assert abs(retry - 4096) <= 1 and len(preset) < 4 * SENSE_SETTLE_CYCLES + 20
    assert abs(preset[-1] - loop.params.vdd_v / 2) < 0.01
