# ---------------------------------------------------------------------------
# sar_code.py    output code of the SAR register from its bit voltages
# ---------------------------------------------------------------------------

import re

BITS = 8
# a bit must sit within this share of VDD of a rail
RAIL_MARGIN = 0.1


class CodeError(Exception):
    pass


def read_bits(text, vdd, bits=BITS):
    """The code from lines 'code7 = 1.8' ... 'code0 = 0' in an ngspice
    output; a missing, unparsed or undecided bit fails."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*code(\d)\s*=\s*(\S*)\s*", line)
        if match:
            try:
                values[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise CodeError(f"code{match.group(1)} is '{match.group(2)}', not a voltage")
    code = 0
    for bit in range(bits):
        if bit not in values:
            raise CodeError(f"no value for code{bit}")
        level = values[bit] / vdd
        if level <= RAIL_MARGIN:
            continue
        if level >= 1 - RAIL_MARGIN:
            code |= 1 << bit
            continue
        raise CodeError(f"code{bit} is {values[bit]:.3f} V, neither low nor high")
    return code
