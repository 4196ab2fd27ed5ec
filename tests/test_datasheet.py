import pytest

from meas import datasheet
from meas.wrdata import MeasureError


def write(path, text):
    path.write_text(text)
    return path


def test_worst_takes_the_binding_side_in_either_order():
    assert datasheet.worst({"max": 60}, [8.0, 12.5, 2.6]) == 12.5
    assert datasheet.worst({"max": 60}, [12.5, 8.0]) == 12.5
    assert datasheet.worst({"min": 2.5}, [3.6, 3.2, 3.9]) == 3.2
    assert datasheet.worst({"min": 2.5}, [3.2, 3.6]) == 3.2
    assert datasheet.worst({"min": 42, "max": 44}, [43.0, 41.8, 44.1]) == 41.8
    assert datasheet.worst({"min": 42, "max": 44}, [44.3, 41.8]) == 44.3


def test_values_group_by_row_and_place(tmp_path):
    table = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                  "noise,tt,0.9,nA rms,schematic\nnoise,fast_hot,1.1,nA rms,schematic\n"
                  "steps,tt,6.1,dB,schematic\nsteps,tt,6.2,dB,schematic\n")
    values = datasheet.values(table)
    assert values["noise"] == {"tt": [0.9], "fast_hot": [1.1]}
    assert values["steps"]["tt"] == [6.1, 6.2]


def test_results_table_places_each_corner(tmp_path):
    rows = [{"name": "noise", "figure": "noise.in_rms_na", "max": 1.8, "unit": "nA rms"},
            {"name": "offset_at_comparator", "figure": "model.residual_p99_mv", "max": 5, "unit": "mV"}]
    text = datasheet.results_table(rows, {"noise": {"tt": [0.9], "fast_hot": [1.1]},
                                          "offset_at_comparator": {"tt sample 1": [2.0],
                                                                   "tt sample 2": [3.0]}}, "run x")
    lines = text.splitlines()
    noise = lines.index("   * - noise")
    assert lines[noise + 3:noise + 7] == ["     - 0.9", "     - ", "     - 1.1",
                                          "     - schematic, extracted core"]
    assert datasheet.view({"name": "model_agreement", "figure": "calibrate.model_error_uv"}) == \
        "model against schematic, extracted core"
    model = lines.index("   * - offset_at_comparator")
    assert lines[model + 3] == "     - 3"
    assert lines[model + 6] == "     - model"


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.values(tmp_path / "absent.csv")
    with pytest.raises(MeasureError):
        datasheet.values(write(tmp_path / "bad.csv", "row,where,value\nnoise,tt,lots\n"))
    with pytest.raises(MeasureError):
        datasheet.values(write(tmp_path / "other.csv", "a,b\n1,2\n"))


def test_residual_table_known_shape_and_garbled(tmp_path):
    good = write(tmp_path / "good.txt", "# header\n" + "\n".join(
        " ".join(str(0.1 * state) for state in range(12)) for _ in range(3)) + "\n")
    values = datasheet.read_residuals(good)
    assert values.shape == (3, 12)
    assert values[0, 11] == pytest.approx(1.1)
    with pytest.raises(MeasureError):
        datasheet.read_residuals(write(tmp_path / "short.txt", "1 2 3\n4 5 6\n"))
    with pytest.raises(MeasureError):
        datasheet.read_residuals(write(tmp_path / "text.txt", "a b c\n"))
    with pytest.raises(MeasureError):
        datasheet.read_residuals(tmp_path / "absent.txt")
