import numpy as np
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


# REJECTION

def rejection_values():
    values = []
    for corner, shift in (("ss_cold", -1.0), ("tt", 0.0), ("ff_hot", 1.0)):
        for number, (name, _, _) in enumerate(datasheet.REJECTION_ROWS):
            values.append({"row": name, "where": corner, "value": str(60.0 + number + shift), "unit": "dB"})
    return values


def test_rejection_section_gives_each_row_at_each_corner():
    lines = datasheet.rejection_lines(rejection_values(), True, None)
    assert "| VDD alone | 1 kHz | 59 dB | 60 dB | 61 dB |" in lines
    assert "| input common mode | 20 kHz | 64 dB | 65 dB | 66 dB |" in lines
    assert any("extracted core" in line for line in lines)
    assert any("has not been recorded" in line for line in lines)


def test_rejection_section_takes_the_tone_record():
    record = ("This file is written by `make psrr-tone` at commit abc1234, on the extracted core. "
              "Edit the generator, not this file.", ["| tone on VDD | read at | output | rejection |", "|---|---|---|---|"])
    lines = datasheet.rejection_lines(rejection_values(), True, record)
    assert lines[-2:] == record[1]
    assert any("That file is written by `make psrr-tone` at commit abc1234" in line for line in lines)


def test_rejection_section_without_its_figures_fails():
    values = [entry for entry in rejection_values() if entry["row"] != "cmrr_20k"]
    with pytest.raises(datasheet.DatasheetError, match="cmrr_20k"):
        datasheet.rejection_lines(values, True, None)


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
