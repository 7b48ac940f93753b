import pytest

from benches import macro

CASES = macro.BENCHES.parent / "tests" / "cases"


def test_core_current_of_the_drawn_macro():
    view = macro.macro_view(CASES / "macro_extracted.spice")
    assert view.icore == "@n.xdut.xmacro.x2.nsg13_lv_pmos[ids]"
    assert view.prefix == "xdut.xmacro."
    assert view.bench == "madtrim_bench_macro"


def test_through_an_include(tmp_path):
    (tmp_path / "cells.spice").write_text(f".include {CASES / 'macro_extracted.spice'}\n")
    assert macro.macro_view(tmp_path / "cells.spice").icore.startswith("@n.xdut.xmacro.x2.")


@pytest.mark.parametrize("change", [
    ("X2 xcore_xmirror_s2 vbpc d1", "X2 xcore_xmirror_s2 vbp d1"),
    ("X3 d1 vbpc xcore_xmirror_s2 VSS sg13_lv_nmos", "X3 d1 vbpc xcore_xmirror_s2 VDD sg13_lv_pmos"),
])
def test_none_or_two_fit(tmp_path, change):
    text = (CASES / "macro_extracted.spice").read_text()
    assert change[0] in text
    (tmp_path / "macro.spice").write_text(text.replace(*change))
    with pytest.raises(SystemExit, match="N1's cascode"):
        macro.macro_view(tmp_path / "macro.spice")


def test_missing_netlist(tmp_path):
    with pytest.raises(SystemExit, match="netlist"):
        macro.macro_view(tmp_path / "none.spice")


def test_start_one_level_down():
    line = macro.start_nodeset(1.2, macro.macro_view(CASES / "macro_extracted.spice"))
    assert "v(xdut.xmacro.g)=" in line and "v(xdut.g)" not in line
    assert "v(xdut.g)=" in macro.start_nodeset(1.2)
