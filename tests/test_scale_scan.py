import pytest

import scale_scan as bench

MACRO = """.subckt legexpo vdd vss vctrl ibias pd iout
xbias vdd vss ibias pd nbias pbias pcas pdh pdl bias
xladder vdd vss vctrl pbias nbias pdh pdl t1a t1b t2a t2b vc vr1 vr2 servo servo ladder
.ends
"""
FIXTURE = """.subckt reference vdd ibias
Iref diode 0 1u
.ends
.subckt converter vdd drive pdrive iout
xref vdd ibias reference
xdut vdd 0 vctrl ibias pd iout legexpo
.ends
"""


def test_fixed_converter_swaps_the_bias_and_scales_the_reference():
    text = bench.fixed_converter(MACRO, FIXTURE)
    assert "xbias vdd vss ibias pd nbias pbias pcas pdh pdl bias_fixed" in text
    assert "Iref diode 0 {scale * 1u}" in text
    assert "xref vdd ibias reference_fixed" in text and "iout legexpo_fixed" in text
    assert ".subckt legexpo_fixed " in text and ".subckt converter_fixed " in text
    assert "xladder" in text and text.count("ladder\n") == 1


def test_fixed_converter_fails_without_its_anchors():
    with pytest.raises(ValueError):
        bench.fixed_converter(MACRO.replace(" bias\n", " other\n"), FIXTURE)
    with pytest.raises(ValueError):
        bench.fixed_converter(MACRO, FIXTURE.replace("1u", "2u"))


def test_read_candidates_known_and_missing():
    log = "i(v_threshold_a) = 3.3e-07\ni(v_bandgap_b) = 1.7e-06\n"
    assert bench.read_candidates(log, ["threshold_a", "bandgap_b"]) == {"threshold_a": 3.3e-07, "bandgap_b": 1.7e-06}
    with pytest.raises(ValueError):
        bench.read_candidates(log, ["threshold_a", "absent"])
    with pytest.raises(ValueError):
        bench.read_candidates("i(v_threshold_a) = nan-ish\n", ["threshold_a"])
