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


SUB_MEASUREMENT_EDGES = 10
SETTLE_EDGES = 16                       # top plates held at vcm before the offset conversions
MEASURED_BITS = tuple(range(9, 3, -1))


def repeats(averaging=0):
    """K, the number of repeats of each sub-measurement and offset conversion."""
    return 4 ** averaging


def calibration_edges(averaging=0):
    """Edges of the error-code phase, counted from the first one with rst_n high: 12 x K
    sub-measurements of 10 edges, 16 edges with the top plates at vcm, then K offset
    conversions of 16. The last of them writes the offset, raises cal_done and starts the
    first conversion's tracking."""
    return ((len(MEASURED_BITS) * 2 * SUB_MEASUREMENT_EDGES + CONVERSION_EDGES) * repeats(averaging)
            + SETTLE_EDGES)


def edge(index):
    """Time of the index-th rising clock edge with rst_n high."""
    first = FIRST_EDGE + CLOCK * np.ceil((RESET_RELEASE - FIRST_EDGE) / CLOCK)
    return first + index * CLOCK


def sub_measurement_start(bit, side, number=0, averaging=0):
    """Edge that starts the precharge of repeat `number` of bit's p or n sub-measurement.
    The first one starts at edge -1, the last edge with rst_n low."""
    if bit not in MEASURED_BITS or side not in ("p", "n") or not 0 <= number < repeats(averaging):
        raise ValueError(f"no sub-measurement of bit {bit}, side {side}, repeat {number} at K = {repeats(averaging)}")
    index = (MEASURED_BITS.index(bit) * 2 + (side == "n")) * repeats(averaging) + number
    return SUB_MEASUREMENT_EDGES * index - 1


def error_code_edge(bit, averaging=0):
    """Edge at which bit's error code is stored, the one after its last n sub-measurement."""
    return sub_measurement_start(bit, "n", repeats(averaging) - 1, averaging) + SUB_MEASUREMENT_EDGES + 1


def offset_conversion_start(number, averaging=0):
    """Edge that starts the precharge of offset conversion `number`."""
    if not 0 <= number < repeats(averaging):
        raise ValueError(f"no offset conversion {number} at K = {repeats(averaging)}")
    return (len(MEASURED_BITS) * 2 * SUB_MEASUREMENT_EDGES * repeats(averaging) + SETTLE_EDGES
            + CONVERSION_EDGES * number - 1)


def cal_done_edge(averaging=0):
    """Edge that writes the offset and raises cal_done."""
    return calibration_edges(averaging) - 1


def conversion_start(number, averaging=0):
    """Edge at which conversion number (0 = first after calibration) starts tracking."""
    return calibration_edges(averaging) - 1 + CONVERSION_EDGES * number


def sampling_instant(number, averaging=0):
    """Edge at which conversion number samples."""
    return conversion_start(number, averaging) + 4


def conversion_end(number, averaging=0):
    """Edge at which conversion number's code and valid are registered, the end of its cycle 15."""
    return conversion_start(number, averaging) + CONVERSION_EDGES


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
