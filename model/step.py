import numpy as np
from scipy.linalg import expm

from .loop import Loop

F_REF = 150e6
RATIO = 27 + 700 / 2**15


def step_response(parameters, initial_error, reference_times, f_ref=F_REF, ratio=RATIO):
    """Phase error (lag less the lock lag, s) at each reference time after a phase step.

    The loop starts at its lock voltage and frequency with the divider edge
    initial_error late on the first reference edge. Cycle by cycle, the pump's
    charge Q(t_0 + e[n]) enters the filter halfway through the up pulse, the
    oscillator integrates K_vco (v_ctrl - v_lock), and the next divider edge moves
    by the extra phase over f_vco. The oscillator phase is read t_div before each
    divider edge, ahead of that cycle's own charge.
    """
    times = np.asarray(reference_times, dtype=float)
    if times.ndim != 1 or times.size < 2 or np.any(np.diff(times) <= 0):
        raise ValueError("reference times must rise")
    loop = Loop(parameters, f_ref, ratio)
    period = 1 / f_ref
    cycles = int(np.ceil((times[-1] - times[0]) / period)) + 2

    # filter states v(zero), v(in), v(vctrl) about the lock level, then the phase in cycles
    a, b = loop.filter.state_space()
    system = np.zeros((4, 4))
    system[:3, :3] = a
    system[3, 2] = loop.kvco
    kick = np.concatenate((b, [0.0]))
    read = expm(system * ((loop.lag - loop.divider_delay) % period))

    state = np.zeros(4)
    error = float(initial_error)
    errors = np.empty(cycles)
    phase_read = 0.0
    for cycle in range(cycles):
        errors[cycle] = error
        inject = min(max((loop.lag + error) / 2, 0.0), period)
        charge = float(loop.curve(loop.lag + error))
        state = expm(system * inject) @ state + kick * charge
        state = expm(system * (period - inject)) @ state
        # the next divider edge moves by the phase gained between read points
        phase_next = (read @ state)[3]
        error -= (phase_next - phase_read) / loop.f_vco
        phase_read = phase_next
    grid = times[0] + period * np.arange(cycles)
    return np.interp(times, grid, errors)
