"""Reference phase step from a locked state"""

from .analog import Analog
from .logic import gain_reset
from .params import load

WORD = 1 << 15


def code_of(residue, gain):
    """Converter code of dtc_lms: min(255, floor(r G / 2^20))."""
    return min(255, (residue * gain) >> 20)


def response(params, state, step_s, cycles):
    """Phase error (fb less ref, s) of each reference cycle from the step on, with LMS frozen.

    state holds band, vtune_v, icp_trim, frac and residue (that of the first feedback edge, the one paired
    with the first reference edge), and may hold gain (G word, the DTC_GAIN reset value when absent),
    sampler_trim, filter_v (pump node, C1 and varactor gate voltages), temp_c, error_s (phase error of the
    first edge before the step, 0 by default) and int_mode. step_s delays every reference edge from the
    first one on, so a positive step first reads as an early feedback edge."""
    params = load(params)
    missing = [key for key in ("band", "vtune_v", "icp_trim", "frac", "residue") if state.get(key) is None]
    if missing:
        raise ValueError("the step state lacks " + ", ".join(missing))
    if cycles < 1:
        raise ValueError("the step response needs at least one cycle")
    int_mode = bool(state.get("int_mode", False))
    frac = int(state["frac"]) & 0xFFFF
    gain = state.get("gain")
    gain = gain_reset() if gain is None else int(gain)
    trim = state.get("sampler_trim", state.get("offset"))

    # Set the plant in lock with the first cycle's modulus and code
    analog = Analog(params, temp_c=state.get("temp_c"), noise=False)
    analog.icp_trim = int(state["icp_trim"])
    analog.sampler_trim = 16 if trim is None else int(trim)
    analog.bypass = int_mode
    previous = (int(state["residue"]) - frac) % WORD
    residue, modulus, code = _next(previous, frac, gain, int_mode)
    analog.modulus, analog.dtc_code = modulus, code
    analog.start_locked(int(state["band"]), float(state["vtune_v"]), float(state.get("error_s", 0.0)),
                        state.get("filter_v"))
    analog.shift_reference(float(step_s))
    first_ref = analog.next_ref

    # Collect one phase error a PFD pair, from the first shifted reference edge
    errors = []
    pairs = analog.pair_count
    edges = 0
    while len(errors) < cycles:
        kind, _ = analog.advance()
        if analog.pair_count != pairs:
            pairs = analog.pair_count
            if analog.pair_ref_s >= first_ref - 1e-12:
                errors.append(float(analog.phase_error_s))
        if kind == "fb":
            residue, analog.modulus, analog.dtc_code = _next(residue, frac, gain, int_mode)
        edges += 1
        if edges > 4 * cycles + 100:
            raise RuntimeError("the step run lost its pairing of reference and feedback edges")
    return errors


def _next(residue, frac, gain, int_mode):
    """Residue, modulus and code of the next feedback edge."""
    if int_mode:
        return residue, 12, 0
    total = residue + frac
    residue = total % WORD
    return residue, 11 + total // WORD, code_of(residue, gain)
