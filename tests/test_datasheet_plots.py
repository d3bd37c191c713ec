# Datasheet plot reader tests

import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import datasheet_plots as plots  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# supply rejection

def test_psrr_of_a_known_table():
    frequency, rejection = plots.read_psrr(CASES / "datasheet_psrr_known.txt")
    assert frequency == [1.0, 1e3, 1e6]
    assert rejection == pytest.approx([60.0, 40.0, 20.0], abs=1e-9)


def test_psrr_needs_the_supply_column():
    with pytest.raises(plots.DatasheetError, match=r"mag\(v\(vdd\)\)"):
        plots.read_psrr(CASES / "datasheet_psrr_no_supply.txt")


def test_psrr_rejects_a_zero_output():
    with pytest.raises(plots.DatasheetError, match="not positive"):
        plots.read_psrr(CASES / "datasheet_psrr_zero_output.txt")


def test_psrr_needs_its_file():
    with pytest.raises(plots.DatasheetError, match="no data file"):
        plots.read_psrr(CASES / "datasheet_psrr_absent.txt")


# start-up and noise tables

def test_startup_columns_in_microseconds():
    time, vi, vim, vdd = plots.read_startup(CASES / "datasheet_startup_known.txt")
    assert time == pytest.approx([0.0, 10.0, 100.0])
    assert vi == [0.0, 0.4, 0.5]
    assert vim == [0.0, 0.41, 0.502]
    assert vdd[-1] == 1.8


def test_startup_needs_its_columns():
    with pytest.raises(plots.DatasheetError, match="lacks the column"):
        plots.read_startup(CASES / "datasheet_psrr_known.txt")


def test_noise_density_in_nanovolts():
    frequency, density = plots.read_noise(CASES / "datasheet_noise_known.txt")
    assert frequency == [1.0, 1e6]
    assert density == pytest.approx([20000.0, 50.0])


def test_noise_needs_the_output_spectrum():
    with pytest.raises(plots.DatasheetError, match="onoise_spectrum"):
        plots.read_noise(CASES / "datasheet_noise_input_referred.txt")


# model record

def test_model_record_with_every_key():
    record = plots.read_model(CASES / "datasheet_model.json", plots.MODEL_KEYS + ("code_vi",))
    assert record["code"] == 16
    assert record["code_vi"][0] == pytest.approx(0.468)
    assert record["code_vi"][31] == pytest.approx(0.530)


def test_model_record_without_code_vi():
    assert plots.read_model(CASES / "datasheet_model_no_code_vi.json")["transistor_code"] == 16
    with pytest.raises(plots.DatasheetError, match="lacks the key code_vi"):
        plots.read_model(CASES / "datasheet_model_no_code_vi.json", ("code", "code_vi"))


def test_model_record_with_31_codes():
    with pytest.raises(plots.DatasheetError, match="not 32 values"):
        plots.read_model(CASES / "datasheet_model_short_code_vi.json", ("code", "code_vi"))


def test_model_record_needs_its_file():
    with pytest.raises(plots.DatasheetError, match="has not written it"):
        plots.read_model(CASES / "datasheet_model_absent.json")


def test_model_record_rejects_garbled_json():
    with pytest.raises(plots.DatasheetError, match="not JSON"):
        plots.read_model(CASES / "datasheet_psrr_known.txt")


# mismatch samples

def test_offset_samples_in_sample_order():
    assert plots.read_offset_samples(CASES / "datasheet_offset", "tt", 3) == [1.25, 0.5, 3.75]


def test_offset_samples_must_all_be_there():
    with pytest.raises(plots.DatasheetError, match="not 1 to 4"):
        plots.read_offset_samples(CASES / "datasheet_offset", "tt", 4)
    with pytest.raises(plots.DatasheetError, match="none"):
        plots.read_offset_samples(CASES / "datasheet_offset", "ss_cold", 3)


def test_offset_sample_with_a_garbled_value():
    with pytest.raises(plots.DatasheetError, match="0 values of vim_vi_mv"):
        plots.read_offset_samples(CASES / "datasheet_offset_garbled", "tt", 2)


# whole script

def psrr_spec(root):
    for corner in plots.CORNERS:
        folder = root / "psrr" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "datasheet_psrr_known.txt", folder / "psrr.txt")
    return root


def test_script_draws_a_plot(tmp_path):
    spec = psrr_spec(tmp_path / "spec")
    assert plots.main([str(spec), "--out", str(tmp_path / "png"), "--only", "psrr"]) == 0
    drawn = tmp_path / "png" / "psrr.png"
    assert drawn.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert drawn.stat().st_size < 80 * 1024


def test_script_fails_and_removes_an_older_plot(tmp_path):
    spec = psrr_spec(tmp_path / "spec")
    (tmp_path / "png").mkdir()
    older = tmp_path / "png" / "noise.png"
    older.write_bytes(b"older")
    assert plots.main([str(spec), "--out", str(tmp_path / "png"), "--only", "psrr", "noise"]) == 1
    assert not older.exists()
    assert (tmp_path / "png" / "psrr.png").exists()


def test_script_fails_on_a_missing_folder(tmp_path):
    assert plots.main([str(tmp_path / "absent"), "--out", str(tmp_path / "png")]) == 1
