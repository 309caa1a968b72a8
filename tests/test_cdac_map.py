# ------------------------------------------------------------------------------
# test_cdac_map.py  the array's bit map against its generator
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def generator():
    spec = importlib.util.spec_from_file_location("gen_sar_cdac", ROOT / "scripts" / "gen_sar_cdac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_layout_holds_the_searched_map():
    gen = generator()
    assert gen.tcl_field(ROOT / "layout" / "sar_cdac.tcl") == gen.search_map()


def test_every_bit_has_its_units():
    gen = generator()
    bits = gen.tcl_field(ROOT / "layout" / "sar_cdac.tcl")
    for bit in range(1, gen.BITS):
        assert 2 * bits.count(bit) == 2 ** bit
