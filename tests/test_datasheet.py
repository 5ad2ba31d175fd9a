import json

import numpy as np
import pytest

from sucra import datasheet


def write_reports(folder, leaves, figures=("area_um2", "wiring_fF")):
    for number, leaf in enumerate(leaves):
        (folder / leaf).mkdir()
        values = {f"{leaf}.{figure}": 1000.0 * (number + 1) + index for index, figure in enumerate(figures)}
        (folder / leaf / "report.json").write_text(json.dumps({"figures": values}))


def test_leaf_layouts_gives_each_leaf_its_own_area_and_wiring(tmp_path):
    write_reports(tmp_path, datasheet.LEAVES)
    layouts = datasheet.leaf_layouts(tmp_path)
    assert list(layouts) == list(datasheet.LEAVES)
    assert layouts["sucra_core"] == (1000.0, 1001.0)
    assert layouts["sucra_rrl"] == (6000.0, 6001.0)


def test_leaf_layouts_without_a_leaf_fails(tmp_path):
    write_reports(tmp_path, datasheet.LEAVES[:-1])
    with pytest.raises(datasheet.DatasheetError, match="sucra_rrl"):
        datasheet.leaf_layouts(tmp_path)


def test_leaf_layouts_without_wiring_fails(tmp_path):
    write_reports(tmp_path, datasheet.LEAVES, figures=("area_um2",))
    with pytest.raises(datasheet.DatasheetError, match="wiring_fF"):
        datasheet.leaf_layouts(tmp_path)


def wakeup_netlist(folder, extracted):
    netlist = folder / "wakeup" / "tt" / "cells.spice"
    netlist.parent.mkdir(parents=True)
    lines = ["* The cells of bench wakeup"]
    for leaf in datasheet.LEAVES:
        lines += [f"* {leaf}, extracted by Magic" if leaf in extracted else f"* {leaf}", f".subckt {leaf} VDD VSS", ".ends"]
    netlist.write_text("\n".join(lines) + "\n")


def test_extracted_leaves_reads_each_leaf_of_the_netlist(tmp_path):
    wakeup_netlist(tmp_path, {"sucra_core", "sucra_rrl"})
    extracted = datasheet.extracted_leaves(tmp_path)
    assert extracted == {"sucra_core", "sucra_rrl"}
    assert datasheet.netlist_source(extracted) == "extracted sucra_core, sucra_rrl, other leaves schematics"
    assert datasheet.netlist_source(set(datasheet.LEAVES)) == "extracted layout of every leaf"
    assert datasheet.netlist_source(set()) == "schematics"


def test_extracted_leaves_without_a_leaf_fails(tmp_path):
    wakeup_netlist(tmp_path, set())
    netlist = tmp_path / "wakeup" / "tt" / "cells.spice"
    netlist.write_text(netlist.read_text().replace(".subckt sucra_clk ", ".subckt other "))
    with pytest.raises(datasheet.DatasheetError, match="sucra_clk"):
        datasheet.extracted_leaves(tmp_path)


def test_extracted_leaves_without_a_netlist_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="wakeup"):
        datasheet.extracted_leaves(tmp_path)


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


# REJECTION

def rejection_values():
    values = []
    for corner, shift in (("ss_cold", -1.0), ("tt", 0.0), ("ff_hot", 1.0)):
        for number, (name, _, _) in enumerate(datasheet.REJECTION_ROWS):
            values.append({"row": name, "where": corner, "value": str(60.0 + number + shift), "unit": "dB"})
    return values


def test_rejection_section_gives_each_row_at_each_corner():
    lines = datasheet.rejection_lines(rejection_values(), set(datasheet.LEAVES), None)
    assert "| VDD alone | 1 kHz | 59 dB | 60 dB | 61 dB |" in lines
    assert "| input common mode | 20 kHz | 64 dB | 65 dB | 66 dB |" in lines
    assert any("extracted layout of every leaf" in line for line in lines)
    assert any("has not been recorded" in line for line in lines)


def test_rejection_section_takes_the_tone_record():
    record = ("This file is written by `make psrr-tone` at commit abc1234, on the extracted core. "
              "Edit the generator, not this file.", ["| tone on VDD | read at | output | rejection |", "|---|---|---|---|"])
    lines = datasheet.rejection_lines(rejection_values(), set(datasheet.LEAVES), record)
    assert lines[-2:] == record[1]
    assert any("That file is written by `make psrr-tone` at commit abc1234" in line for line in lines)


def test_rejection_section_without_its_figures_fails():
    values = [entry for entry in rejection_values() if entry["row"] != "cmrr_20k"]
    with pytest.raises(datasheet.DatasheetError, match="cmrr_20k"):
        datasheet.rejection_lines(values, set(datasheet.LEAVES), None)


def test_rejection_plot_from_the_bench_record(tmp_path):
    folder = tmp_path / "spec" / "psrr" / "tt"
    folder.mkdir(parents=True)
    frequency = np.logspace(1, 5, 9)
    curves = {f"{case}_phase{phase}": 1e-3 * (1 + phase) * np.ones(9) for case, _ in datasheet.REJECTION_CASES
              for phase in (1, 2)}
    np.savez(folder / "psrr.npz", frequency=frequency, **curves)
    datasheet.plot_rejection(tmp_path / "spec", tmp_path / "psrr.png")
    assert (tmp_path / "psrr.png").stat().st_size > 0


def test_rejection_plot_without_its_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="psrr"):
        datasheet.plot_rejection(tmp_path, tmp_path / "psrr.png")


def test_run_record_gives_commit_and_date(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("commit 0123abc\ndate 2026-12-22 04:50 UTC\n")
    assert datasheet.read_run_record(path) == ("0123abc", "2026-12-22 04:50 UTC")


def test_run_record_without_a_date_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("commit 0123abc\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run_record(path)


def test_missing_run_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run_record(tmp_path / "run.txt")


def test_curve_section_takes_the_record(tmp_path):
    path = tmp_path / "wakeup_input.md"
    path.write_text("# Wake-up against input\n\n| input (mV) | tt (us) |\n|---|---|\n| -5 | 131.2 |\n")
    text = "\n".join(datasheet.curve_lines(path))
    assert "| -5 | 131.2 |" in text
    assert "datasheet_wakeup_input.png" in text


def test_curve_section_without_a_table_fails(tmp_path):
    path = tmp_path / "wakeup_input.md"
    path.write_text("# Wake-up against input\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.curve_lines(path)


def test_curve_section_says_when_not_recorded(tmp_path):
    assert "not been recorded" in "\n".join(datasheet.curve_lines(tmp_path / "none.md"))


# START OF THE WAKE-UP

def start_record(rise, peak, t_ready=14e-6):
    t = np.linspace(0.0, 60e-6, 6001)
    t_enable = 5e-6
    ready = np.where(t >= t_enable + t_ready, 1.8, 0.0)
    s = np.full_like(t, -0.8)
    bump = (t >= t_enable) & (t < t_enable + t_ready)
    s[bump] += rise * np.exp(-((t[bump] - t_enable - 2e-6) / 1e-6) ** 2)
    late = t >= t_enable + t_ready
    s[late] = peak * np.exp(-(t[late] - t_enable - t_ready - 1e-6) ** 2 / 1e-13) + 0.005
    return t, s, ready, t_enable


@pytest.mark.parametrize("rise, peak", [(0.18, 0.2), (0.3, 0.05)])
def test_wakeup_start_reads_both_steps(rise, peak):
    t, s, ready, t_enable = start_record(rise, peak)
    found = datasheet.wakeup_start(t, s, ready, t_enable)
    assert found["t_ready"] == pytest.approx(14e-6, abs=2e-8)
    # The bump already stands exp(-4) of its height at EN, from where the rise is read.
    assert found["rise"] == pytest.approx(rise * (1 - np.exp(-4)), rel=1e-3)
    assert found["t_rise"] == pytest.approx(2e-6, abs=2e-8)
    assert found["peak"] == pytest.approx(peak + 0.005, rel=1e-3)
    assert found["t_peak"] == pytest.approx(15e-6, abs=2e-8)


def test_wakeup_start_without_ready_fails():
    t, s, ready, t_enable = start_record(0.18, 0.2)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.wakeup_start(t, s, np.zeros_like(ready), t_enable)


def test_worst_cell_gives_the_figure_with_its_unit():
    entry = {"Worst": "56.459", "Unit": "uV", "Status": "met"}
    assert datasheet.worst_cell(entry) == "56.46 uV"


def test_worst_cell_of_a_row_not_measured_says_so():
    entry = {"Worst": "", "Unit": "", "Status": "not measured"}
    assert datasheet.worst_cell(entry) == "no value"


def test_worst_cell_empty_for_a_measured_row_fails():
    entry = {"Worst": "", "Unit": "uV", "Status": "met"}
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.worst_cell(entry)
