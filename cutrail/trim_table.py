"""The trim step table: VOUT at each code as a ratio to VOUT at code 16.

The production trim measures VOUT at code 16 and picks the code from this table. For now
the steps are uniform at 0.39% of VOUT per code, the mean step that the trim_span and
trim_step rows allow. The error-budget script will replace the ratios with ones computed
from the kit's VBIC temperature law.
"""

DEFAULT_CODE = 16
CODES = range(32)
STEP = 0.0039

RATIOS = tuple(1 + STEP * (code - DEFAULT_CODE) for code in CODES)


def nearest_code(vout_default, target=1.200, ratios=RATIOS):
    """The code whose expected VOUT, from VOUT at code 16, lies nearest the target."""
    return min(CODES, key=lambda code: abs(vout_default * ratios[code] - target))
