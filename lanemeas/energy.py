import numpy as np

from lanemeas import MeasureError


def pj_per_bit(time, supply_current, supply_voltage, t_start, t_stop, bits):
    """Energy drawn from one supply over [t_start, t_stop], in pJ per bit.

    `supply_current` is the ngspice branch current i(Vx), which is negative
    while the source delivers power. `supply_voltage` may be a scalar or an
    array on `time`.
    """
    time = np.asarray(time, dtype=float)
    if bits <= 0:
        raise MeasureError(f"energy needs a positive bit count, got {bits}")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise MeasureError(f"energy window {t_start:g} to {t_stop:g} s is empty or outside "
                           f"the record ({time[0]:g} to {time[-1]:g} s)")

    power = -np.asarray(supply_current, dtype=float) * supply_voltage * np.ones_like(time)
    inside = (time > t_start) & (time < t_stop)
    window = np.concatenate(([t_start], time[inside], [t_stop]))
    drawn = np.interp(window, time, power)
    energy = np.sum(np.diff(window) * (drawn[1:] + drawn[:-1]) / 2)
    return energy / bits * 1e12
