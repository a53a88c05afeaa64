import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_table as table  # noqa: E402


def test_table_replaces_only_between_markers():
    text = f"head\n{table.BEGIN}\nold\n{table.END}\ntail\n"
    result = table.replace_between_markers(text, "new")
    assert result == f"head\n{table.BEGIN}\nnew\n{table.END}\ntail\n"


def test_missing_or_repeated_markers_fail():
    with pytest.raises(table.TableError):
        table.replace_between_markers("no markers", "new")
    with pytest.raises(table.TableError):
        table.replace_between_markers(f"{table.BEGIN}\n{table.END}\n{table.BEGIN}\n{table.END}", "new")


def test_spread_is_sorted_with_its_mean():
    rows = {"spread": [("tt, 3sigma", 604.0), ("tt, 3sigma", 596.0)]}
    assert table.row_spread(rows, "spread") == (596.0, 600.0, 604.0)
    with pytest.raises(table.TableError):
        table.row_spread({"spread": [("tt", 600.0)]}, "spread")


def test_row_over_corners_takes_tt_as_typical():
    rows = {"tc": [("slow_cold", 23.0), ("tt", 20.0), ("fast_hot", 19.0), ("tt sample 3", 40.0)]}
    assert table.row_over_corners(rows, "tc") == (19.0, 20.0, 23.0)
    with pytest.raises(table.TableError):
        table.row_over_corners(rows, "missing")


def test_printed_figure_is_the_last_one_and_a_missing_one_fails(tmp_path):
    folder = tmp_path / "spec" / "psrr" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("psrr_db = 60\nnoise\npsrr_db = 68.5\n")
    assert table.printed(tmp_path, "psrr", "tt", "psrr_db") == 68.5
    with pytest.raises(table.TableError):
        table.printed(tmp_path, "psrr", "tt", "vref_rout_10hz_kohm")


def test_row_range_spans_every_value_in_both_orders():
    rows = {"peak": [("tt sample 2", 612.0), ("tt sample 1", 598.0), ("tt sample 3", 605.0)]}
    assert table.row_range(rows, "peak") == (598.0, None, 612.0)
    rows = {"peak": [("tt sample 1", 598.0), ("tt sample 2", 612.0)]}
    assert table.row_range(rows, "peak") == (598.0, None, 612.0)
    with pytest.raises(table.TableError):
        table.row_range(rows, "missing")


def test_sample_values_read_one_corner_of_a_bench(tmp_path):
    import datasheet_plots as plots
    for corner, values in (("tt", (0.05, -0.02)), ("fast_hot", (0.11,))):
        for index, value in enumerate(values, start=1):
            folder = tmp_path / "spec" / "calibrate" / f"{corner}_sample_{index}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"vref_mv = 600\nresidual_mv = {value}\n")
    assert list(plots.sample_values(tmp_path, "calibrate", "post.log", "residual_mv", "tt")) == [0.05, -0.02]
    assert list(plots.sample_values(tmp_path, "calibrate", "post.log", "residual_mv", "fast_hot")) == [0.11]
    with pytest.raises(plots.PlotError):
        plots.sample_values(tmp_path, "calibrate", "post.log", "residual_mv", "slow_cold")
    with pytest.raises(plots.PlotError):
        plots.sample_values(tmp_path, "calibrate", "post.log", "offset_left_mv", "tt")
