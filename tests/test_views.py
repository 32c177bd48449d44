import pytest

from akimbo_pipe import views

SCHEMATIC = """\
.subckt stage1 inp inn sum2p avdd avss
xsampler inp inn sum1p avdd avss stage1_sampler
xopa sum1p sum2p avdd avss opamp_a
.ends
.subckt stage1_sampler inp inn sum1p avdd avss
xinap inp gatep bap avss sg13_lv_nmos w=12u
+ l=0.13u
.ends
.subckt opamp_a ina inb avdd avss
xtail tail ib avss avss sg13_lv_nmos w=4u l=1u
.ends
"""

EXTRACTED = """\
* stage1, extracted by Magic
.subckt stage1 inp inn sum2p avdd avss
X0 xopa_top_an p1 ib_a avss sg13_lv_nmos ad=0.17p w=0.5u l=0.13u
X1 inn xsampler_gaten xsampler_bbn avss sg13_lv_nmos w=3u l=0.13u
.ends stage1
.subckt opamp_a ina inb avdd avss
xtail tail ib avss avss sg13_lv_nmos w=4u l=1u
.ends
"""


def test_schematic_is_hierarchical():
    assert views.hierarchical(SCHEMATIC, "stage1")
    assert not views.hierarchical(SCHEMATIC, "opamp_a")


def test_extraction_is_flat():
    assert not views.hierarchical(EXTRACTED, "stage1")


def test_first_definition_counts():
    assert not views.hierarchical(EXTRACTED + SCHEMATIC, "stage1")


def test_inner_names():
    assert views.inner(SCHEMATIC, "stage1", "xstage1", "xsampler.bap") == "xstage1.xsampler.bap"
    assert views.inner(EXTRACTED, "stage1", "xstage1", "xsampler.bap") == "xstage1.xsampler_bap"
    assert views.inner(EXTRACTED, "stage1", "xstage1", "sum1p") == "xstage1.sum1p"


def test_drawn_wiring_only_where_extracted():
    assert views.drawn_wiring(SCHEMATIC) == ""
    assert views.drawn_wiring(EXTRACTED).endswith("spice/stage1_drawn_wiring.sp")


def test_missing_cell():
    with pytest.raises(ValueError):
        views.hierarchical(SCHEMATIC, "stage")
