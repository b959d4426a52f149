"""Clock, reset and input schedule shared by the whole-ADC bench and the model."""

import numpy as np

CLOCK = 62.5e-9
RESET_RELEASE = 200e-9
CLOCK_EDGE = 1e-9
FIRST_EDGE = CLOCK / 2 + CLOCK_EDGE / 2     # 50% of the clock's first rising edge
CONVERSION_EDGES = 16
SHORTED, DC_POINTS = 1, 6
DC_SPAN = 0.9
TOP_CAPACITANCE = 0.15e-12              # C_top budget a side, for the input range only


def calibration_edges(averaging=0):
    """Edges after the first one with rst_n high until the first conversion tracks:
    K offset conversions of 15, 12 x K sub-measurements of 10, and 16 to settle the offset."""
    repeats = 4 ** averaging
    return 15 * repeats + 12 * 10 * repeats + 16


def edge(index):
    """Time of the index-th rising clock edge with rst_n high."""
    first = FIRST_EDGE + CLOCK * np.ceil((RESET_RELEASE - FIRST_EDGE) / CLOCK)
    return first + index * CLOCK


def conversion_start(number, averaging=0):
    """Edge at which conversion number (0 = first after calibration) starts tracking."""
    return calibration_edges(averaging) - 1 + CONVERSION_EDGES * number


def sampling_instant(number, averaging=0):
    """Edge at which conversion number samples."""
    return conversion_start(number, averaging) + 4


def full_scale(vref, array_capacitance, top_capacitance=TOP_CAPACITANCE):
    """Differential full scale at the comparator, +-g Vref."""
    return vref * array_capacitance / (array_capacitance + top_capacitance)


def dc_inputs(full_scale_v):
    """Differential input of each conversion: shorted, then six DC points over +-90% of full scale."""
    return [0.0] * SHORTED + list(np.linspace(-DC_SPAN, DC_SPAN, DC_POINTS) * full_scale_v)


def input_pwl(differential, vcm, sign, averaging=0):
    """PWL of one input: each value is applied during the previous conversion's decisions."""
    points = [(0.0, vcm + sign * differential[0] / 2)]
    for number, value in enumerate(differential[1:], start=1):
        change = edge(conversion_start(number, averaging) - 10)
        points += [(change, points[-1][1]), (change + 10e-9, vcm + sign * value / 2)]
    return " ".join(f"{time:.4e} {level:.6f}" for time, level in points)
