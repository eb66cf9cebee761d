"""Synthetic testbench waveforms shared by the measurement tests."""

import numpy as np

VDD = 1.8
CM = 0.9
PERIOD = 100e-9
STEP = 0.5e-9
FIRST_FALL = 50.5e-9


def time_axis(stop, step=STEP):
    return np.arange(0, stop + step / 2, step)


def clock(time):
    """pulse(0 vdd 0 1n 1n 49n 100n): rises through half swing at 0.5 ns, falls at 50.5 ns."""
    phase = np.mod(time, PERIOD)
    return VDD * np.interp(phase, [0, 1e-9, 50e-9, 51e-9, PERIOD], [0, 1, 1, 0, 0])


def held_output(time, held, transfer=lambda value, when: 0.5 * value):
    """An integrator output that holds while clk is high and moves while it is low.

    Cycle n holds held(t_fall) from 2 ns after the rising edge to 2 ns after the falling
    edge, then moves to transfer(value, t_fall) for the rest of the low phase, so the
    rising edge sees a different value from the falling edge.
    """
    cycles = np.arange(int(time[-1] / PERIOD) + 2)
    falls = cycles * PERIOD + FIRST_FALL
    holding = held(falls)
    moving = transfer(holding, falls)
    points = np.column_stack(
        [cycles * PERIOD + 2.5e-9, falls + 2e-9, falls + 6e-9, (cycles + 1) * PERIOD + 1.5e-9]
    ).ravel()
    values = np.column_stack([holding, holding, moving, moving]).ravel()
    return np.interp(time, points, values)


def split(differential, common=CM):
    return common + differential / 2, common - differential / 2
