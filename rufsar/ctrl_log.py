"""Reads the controller's result lines, whose formats are defined in tb/rufsar_log.svh."""

import re
from pathlib import Path

FORMATS = Path(__file__).resolve().parent.parent / "tb/rufsar_log.svh"
FIELDS = {"%0.3f": r"(\S+)", "%0d": r"(-?\d+)"}


class LogError(RuntimeError):
    pass


def formats(path=FORMATS):
    """{macro name: $display format} from the `define lines of the header."""
    found = dict(re.findall(r'(?m)^`define (RUFSAR_\w+_LINE) "([^"]*)"\s*$', Path(path).read_text()))
    if set(found) != {"RUFSAR_CAL_LINE", "RUFSAR_ERROR_LINE", "RUFSAR_CODE_LINE"}:
        raise LogError(f"{path} should define the cal, error and code lines, found {sorted(found)}")
    return found


def pattern(display_format):
    """Regular expression of whole lines printed with one $display format."""
    parts = re.split(r"(%0\.3f|%0d)", display_format)
    body = "".join(FIELDS.get(part, re.escape(part)) for part in parts)
    return re.compile(rf"(?m)^{body}\s*$")


def _lines(log, name):
    return pattern(formats()[name]).findall(log)


def calibration(log):
    """({bit: E in LSB}, offset in LSB) from the one calibration line."""
    found = _lines(log, "RUFSAR_CAL_LINE")
    if len(found) != 1:
        raise LogError(f"expected one calibration result, found {len(found)}")
    _, *codes, offset = found[0]
    return dict(zip(range(9, 3, -1), (int(word) / 32 for word in codes))), int(offset) / 32


def error_code(log, bit):
    """Error code of one bit in LSB, printed as soon as it is stored."""
    found = [code for number, _, code in _lines(log, "RUFSAR_ERROR_LINE") if int(number) == bit]
    if len(found) != 1:
        raise LogError(f"expected one error code of bit {bit}, found {len(found)}")
    return int(found[0]) / 32


def conversions(log):
    """[(time in s, code, code_raw, corrected value in LSB)] of every conversion."""
    try:
        return [(float(time_ns) * 1e-9, int(code), int(raw), int(corrected) / 32)
                for time_ns, code, raw, corrected in _lines(log, "RUFSAR_CODE_LINE")]
    except ValueError as error:
        raise LogError(f"a conversion line does not read: {error}") from None
