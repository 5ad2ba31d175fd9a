import pytest

from sucra import datasheet


def test_device_area_sums_each_kind(tmp_path):
    netlist = tmp_path / "leaf.spice"
    netlist.write_text(
        ".subckt leaf a b\n"
        "XM1 a b a a sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 ad='x'\n"
        "+ as='y'\n"
        "XR1 a b a sky130_fd_pr__res_high_po_0p35 L=10 mult=2 m=1\n"
        "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=3 L=5 MF=1 m=1\n"
        ".ends\n")
    # Gate 8, three diffusions of 2 x 0.29, two bodies of 0.35 x 10, one of 3 x 5.
    assert datasheet.device_area(netlist) == pytest.approx(8 + 3 * 2 * 0.29 + 7.0 + 15.0)


def test_device_area_rejects_an_unknown_device(tmp_path):
    netlist = tmp_path / "leaf.spice"
    netlist.write_text("XQ1 a b c sky130_fd_pr__npn_05v5 area=1\n")
    with pytest.raises(datasheet.DatasheetError, match="no area rule"):
        datasheet.device_area(netlist)


def test_read_table_rejects_a_short_row(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit | Worst |\n|---|---|---|\n| offset | at most 150 |\n")
    with pytest.raises(datasheet.DatasheetError, match="cells"):
        datasheet.read_table(table)


def test_read_table_needs_the_file(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="signoff run"):
        datasheet.read_table(tmp_path / "table.md")


@pytest.mark.parametrize("text, shown", [("39996.5", "39996"), ("0.0", "0"), ("1.22281", "1.223"), ("-91.7256", "-91.73")])
def test_figures_keep_four_digits(text, shown):
    assert datasheet._figure(text) == shown


def test_figure_rejects_text():
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet._figure("n/a")
