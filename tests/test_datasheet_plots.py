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


def test_startup_turn_on_from_post_log():
    assert plots.read_turn_on(CASES / "datasheet_startup_post.log") == pytest.approx(47.0855)


def test_startup_turn_on_must_have_settled():
    with pytest.raises(plots.DatasheetError, match="never settles"):
        plots.read_turn_on(CASES / "datasheet_startup_post_unsettled.log")


def test_startup_turn_on_needs_its_figures():
    with pytest.raises(plots.DatasheetError, match="0 values of turn_on_settled"):
        plots.read_turn_on(CASES / "datasheet_startup_post_no_turn_on.log")
    with pytest.raises(plots.DatasheetError, match="no log"):
        plots.read_turn_on(CASES / "datasheet_startup_post_absent.log")


def test_noise_density_in_nanovolts():
    frequency, density = plots.read_noise(CASES / "datasheet_noise_known.txt")
    assert frequency == [1.0, 1e6]
    assert density == pytest.approx([20000.0, 50.0])


def test_noise_needs_the_output_spectrum():
    with pytest.raises(plots.DatasheetError, match="onoise_spectrum"):
        plots.read_noise(CASES / "datasheet_noise_input_referred.txt")


# supply steps

def test_supply_step_against_the_value_before_the_first_step():
    time, error, vdd, settled, largest = plots.read_supply_step(CASES / "datasheet_supply_step_rise.txt")
    assert time == pytest.approx([0.0, 10.0, 20.0, 25.0, 30.0, 60.0, 90.0, 95.0, 100.0, 150.0])
    assert settled == pytest.approx(0.5)
    assert error == pytest.approx([4.0, 0.5, 0.0, -2.0, -3.0, -0.5, 0.0, 2.0, 3.5, 0.0], abs=1e-9)
    assert vdd[4] == 1.62
    assert largest == pytest.approx(0.7)


def test_supply_step_largest_dip():
    _, error, _, settled, largest = plots.read_supply_step(CASES / "datasheet_supply_step_dip.txt")
    assert settled == pytest.approx(0.5)
    assert min(error) == pytest.approx(-4.5)
    assert largest == pytest.approx(0.9)


def test_supply_step_needs_the_supply_column():
    with pytest.raises(plots.DatasheetError, match=r"lacks the column v\(vdd\)"):
        plots.read_supply_step(CASES / "datasheet_supply_step_no_supply.txt")


def test_supply_step_needs_its_file():
    with pytest.raises(plots.DatasheetError, match="no data file"):
        plots.read_supply_step(CASES / "datasheet_supply_step_absent.txt")


def test_supply_step_needs_a_settled_sample():
    with pytest.raises(plots.DatasheetError, match="settled sample"):
        plots.read_supply_step(CASES / "datasheet_startup_known.txt")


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


def startup_spec(root, post_logs):
    for corner in plots.CORNERS:
        folder = root / "startup" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "datasheet_startup_long.txt", folder / "startup.txt")
        shutil.copy(CASES / post_logs.get(corner, "datasheet_startup_post.log"), folder / "post.log")
    return root


def supply_step_spec(root):
    for corner, table in zip(plots.CORNERS, ("rise", "dip", "rise")):
        folder = root / "supply_step" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / f"datasheet_supply_step_{table}.txt", folder / "step_10us.txt")
    return root


@pytest.mark.parametrize("name, make_spec", [("startup", lambda root: startup_spec(root, {})),
                                             ("supply_step", supply_step_spec)])
def test_script_draws_a_new_plot(tmp_path, name, make_spec):
    spec = make_spec(tmp_path / "spec")
    assert plots.main([str(spec), "--out", str(tmp_path / "png"), "--only", name]) == 0
    drawn = tmp_path / "png" / f"{name}.png"
    assert drawn.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert drawn.stat().st_size < 80 * 1024


@pytest.mark.parametrize("post_log", ["datasheet_startup_post_unsettled.log", "datasheet_startup_post_no_turn_on.log"])
def test_startup_plot_names_the_corner_without_a_turn_on(tmp_path, post_log):
    spec = startup_spec(tmp_path / "spec", {"ss_cold": post_log})
    with pytest.raises(plots.DatasheetError, match="^ss_cold: "):
        plots.plot_startup(spec, tmp_path / "startup.png")
    assert not (tmp_path / "startup.png").exists()


def test_startup_plot_needs_300_us(tmp_path):
    spec = startup_spec(tmp_path / "spec", {})
    shutil.copy(CASES / "datasheet_startup_known.txt", spec / "startup" / "ff_hot" / "startup.txt")
    with pytest.raises(plots.DatasheetError, match="ff_hot: .* before 300 us"):
        plots.plot_startup(spec, tmp_path / "startup.png")


def test_supply_step_plot_names_the_corner(tmp_path):
    spec = supply_step_spec(tmp_path / "spec")
    shutil.copy(CASES / "datasheet_supply_step_no_supply.txt", spec / "supply_step" / "ff_hot" / "step_10us.txt")
    with pytest.raises(plots.DatasheetError, match=r"^ff_hot: .*v\(vdd\)"):
        plots.plot_supply_step(spec, tmp_path / "supply_step.png")


def test_script_fails_on_a_missing_folder(tmp_path):
    assert plots.main([str(tmp_path / "absent"), "--out", str(tmp_path / "png")]) == 1
