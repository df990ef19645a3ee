import pathlib

import numpy as np
import pytest

import scriptload


def load_script():
    return scriptload.load("scripts/plot_datasheet.py")


plot = load_script()


def tuning_run(folder, where, rows):
    path = folder / "spec/tuning" / where / "tuning.csv"
    path.parent.mkdir(parents=True)
    path.write_text("code,vtune_v,f_hz\n" + "".join(f"{code},{vtune},{f}\n" for code, vtune, f in rows))
    return path


def test_csv_columns_come_back_by_name(tmp_path):
    path = tuning_run(tmp_path, "typical", [(0, 0.2, 2.6e9), (0, 1.0, 2.7e9)])
    table = plot.read_csv(path, ["f_hz", "code"])
    assert np.array_equal(table["f_hz"], [2.6e9, 2.7e9])
    assert np.array_equal(table["code"], [0, 0])


@pytest.mark.parametrize("text", ["", "code,vtune_v,f_hz\n", "code,vtune\n0,0.2\n", "code,vtune_v,f_hz\n0,0.2,abc\n",
                                  "code,vtune_v,f_hz\n0,0.2\n", "code,vtune_v,f_hz\n0,0.2,nan\n"])
def test_empty_short_or_garbled_csv_fails(tmp_path, text):
    path = tmp_path / "tuning.csv"
    path.write_text(text)
    with pytest.raises(plot.PlotError):
        plot.read_csv(path, ["code", "vtune_v", "f_hz"])


def test_first_folder_wins_for_each_corner_and_a_missing_corner_fails(tmp_path):
    whole = tmp_path / "skirttrim"
    single = tmp_path / "skirttrim.sim.tuning"
    first = tuning_run(whole, "typical", [(0, 0.2, 1.0)])
    tuning_run(single, "typical", [(0, 0.2, 2.0)])
    other = tuning_run(single, "slow_hot", [(0, 0.2, 3.0)])
    found = plot.find([whole, single], "tuning", "tuning.csv", ["typical", "slow_hot"])
    assert [(where, path) for where, path, _ in found] == [("typical", first), ("slow_hot", other)]
    assert found[0][2].startswith("signoff run signoff/skirttrim.toml, typical")
    assert found[1][2].startswith("signoff sim signoff/skirttrim.toml tuning --corner slow_hot, 20")
    with pytest.raises(plot.PlotError):
        plot.find([whole, single], "tuning", "tuning.csv", ["typical", "fast_cold"])
    with pytest.raises(plot.PlotError):
        plot.find([whole], "k0", "k0_sweep.csv")


def test_sim_run_names_its_command_and_code():
    name = plot.run_name(pathlib.Path("skirttrim.sim.chain"), "slow_hot_code_63")
    assert name == "signoff sim signoff/skirttrim.toml chain --corner slow_hot, code 63"
    assert plot.run_name(pathlib.Path("skirttrim"), "typical_code_0") == "signoff run signoff/skirttrim.toml, typical, code 0"


def test_corner_folder_reads_as_text():
    assert plot.label("typical_code_63") == "typical, code 63"
    assert plot.label("slow_hot") == "slow_hot"


def test_phase_noise_plot_is_made_once_the_model_writes_its_curve(tmp_path):
    run = tmp_path / "skirttrim.sim.model"
    with pytest.raises(plot.PlotError):
        plot.phase_noise([run], tmp_path / "phase_noise.png", plot.ESTIMATE)
    curve = run / "spec/model/typical/pn_curve.csv"
    curve.parent.mkdir(parents=True)
    curve.write_text("offset_hz,total_dbc,fm_dbc,fixed_dbc\n1e4,-70,-75,-71.7\n1e5,-95,-105,-95.4\n1e6,-118,-130,-118.3\n")
    names = plot.phase_noise([run], tmp_path / "phase_noise.png", plot.ESTIMATE)
    assert names[0].startswith("signoff sim signoff/skirttrim.toml model --corner typical")
    assert (tmp_path / "phase_noise.png").stat().st_size > 1000
