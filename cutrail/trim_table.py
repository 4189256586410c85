"""The trim step table: VOUT at each code as a ratio to VOUT at code 16.

The production trim measures VOUT at code 16 and picks the code from this table. The ratios
come from `python3 -m cutrail.budget --table`, which computes them at 27 C from R1's branch
conductances with the kit's rppd law and the switches' on-resistance, and from the kit's VBIC
law for stack A's Vbe, which follows the PTAT current. Only resistor ratios and VT set them,
so one table serves every process corner. tests/test_budget.py holds it to its generator.
"""

DEFAULT_CODE = 16
CODES = range(32)

RATIOS = (
    0.936932, 0.940903, 0.944867, 0.948831, 0.952784, 0.956740, 0.960689, 0.964638,
    0.968573, 0.972515, 0.976451, 0.980387, 0.984314, 0.988244, 0.992167, 0.996091,
    1.000000, 1.003918, 1.007831, 1.011744, 1.015648, 1.019556, 1.023458, 1.027361,
    1.031251, 1.035149, 1.039042, 1.042935, 1.046821, 1.050710, 1.054594, 1.058479,
)


def nearest_code(vout_default, target=1.200, ratios=RATIOS):
    """The code whose expected VOUT, from VOUT at code 16, lies nearest the target."""
    if len(ratios) != len(CODES):
        raise ValueError(f"step table has {len(ratios)} ratios, expected {len(CODES)}")
    return min(CODES, key=lambda code: abs(vout_default * ratios[code] - target))
