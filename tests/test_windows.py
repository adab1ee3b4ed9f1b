"""Operating-point window tests"""

import math

import pytest

from gatsen.measure import MeasureError, check_out, check_reference, check_vp

# Population ends at +-5 sigma of npn13G2 area mismatch, from the kit's model
REFERENCE_ENDS_V = (0.025, 0.092)
VP_ENDS_V = (1.2, 2.5)
OUT_ENDS_V = (0.48, 2.5)
SUPPLIES_V = (3.0, 3.6)


def test_reference_window_holds_population():
    for value in REFERENCE_ENDS_V:
        print(f"reference resistor voltage {value * 1e3:.0f} mV")
        assert check_reference(value) == value


def test_reference_window_refuses_dead_reference():
    for value in (0.0, 0.002, -0.02, 0.3, math.nan, None):
        print(f"reference resistor voltage {value}")
        with pytest.raises(MeasureError):
            check_reference(value)


def test_vp_window_holds_population():
    for vdd in SUPPLIES_V:
        for value in VP_ENDS_V:
            print(f"VP {value} V at VDD {vdd} V")
            assert check_vp(value, vdd) == value


def test_vp_window_refuses_dead_cell():
    for vdd in SUPPLIES_V:
        for value in (0.0, 0.1, vdd - 0.05, vdd, math.inf, None):
            print(f"VP {value} V at VDD {vdd} V")
            with pytest.raises(MeasureError):
                check_vp(value, vdd)


def test_out_window_holds_code_range():
    for vdd in SUPPLIES_V:
        for value in OUT_ENDS_V:
            print(f"OUT {value} V at VDD {vdd} V")
            assert check_out(value, vdd) == value


def test_out_window_refuses_railed_output():
    for vdd in SUPPLIES_V:
        for value in (0.0, 0.1, vdd - 0.1, vdd, math.nan):
            print(f"OUT {value} V at VDD {vdd} V")
            with pytest.raises(MeasureError):
                check_out(value, vdd)
