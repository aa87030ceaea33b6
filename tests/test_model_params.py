import math

import pytest

from measure import model_params

TIMING = {"sample_delay": 0.7e-9, "input_tau": 0.1e-9, "amplify_time": 47e-9, "comparator_delay": 0.45e-9, "refp": 1.15, "refn": 0.65,
          "tap1": 0.7125, "tap3": 0.8375, "tap5": 0.9625, "tap7": 1.0875}
RESIDUE = {"residue_cm_mv": 0.0}
SWITCH = {"ron_1": 700.0, "ron_2": 850.0, "ron_3": 1200.0, "ron_4": 1850.0, "ron_5": 2000.0}
TRIPS = {"trip_high_taps_mv": 129.0, "trip_high_low_mv": 154.8, "trip_low_taps_mv": -121.0, "trip_low_low_mv": -145.2,
         "trip_outer_taps_mv": -370.0, "trip_outer_low_mv": -444.0}


def mdac(gain=1000.0, cs=100e-15, cf=100e-15, cin=100e-15):
    beta = cf / (cs + cf + cin)
    return {"ota_gain": gain, "mdac_gain": cs / cf / (1 + 1 / (gain * beta)), "ota_slew": 2e8, "loop_tau": 2e-9,
            "cs_a": cs, "cf_a": cf, "cs_b": cs, "cf_b": cf}


def test_summing_node_capacitance_from_the_closed_loop():
    for cin in (50e-15, 100e-15):
        values = model_params.derive(TIMING, mdac(cin=cin), {"output_noise": 0.0}, RESIDUE, 27, SWITCH, TRIPS)
        assert values["cin"] == pytest.approx(cin, abs=0.1e-15)


def test_gain_and_capacitors_pass_through():
    values = model_params.derive(TIMING, mdac(gain=2000.0, cs=110e-15), {"output_noise": 0.0}, RESIDUE, 27, SWITCH, TRIPS)
    assert values["ota_gain"] == 2000.0
    assert values["cs_a"] == 110e-15 and values["cf_a"] == 100e-15
    assert values["sample_delay"] == 0.7e-9


def test_noise_is_sampled_kt_over_c_of_a_stage_and_the_stages_behind():
    quiet = model_params.derive(TIMING, mdac(), {"output_noise": 0.0}, RESIDUE, 27, SWITCH, TRIPS)
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 / 200e-15 * 4 / 3)
    assert quiet["noise_rms"] == pytest.approx(expected, rel=1e-6)

    # output noise of the amplify phase counts at the input divided by the stage gain of two
    loud = model_params.derive(TIMING, mdac(), {"output_noise": 1e-3}, RESIDUE, 27, SWITCH, TRIPS)
    assert loud["noise_rms"] ** 2 - quiet["noise_rms"] ** 2 == pytest.approx(0.5e-3 ** 2 * 4 / 3, rel=1e-6)
    hot = model_params.derive(TIMING, mdac(), {"output_noise": 0.0}, RESIDUE, 85, SWITCH, TRIPS)
    assert hot["noise_rms"] > quiet["noise_rms"]


def test_trip_points_keep_their_sign_at_the_taps_common_mode():
    values = model_params.derive(TIMING, mdac(), {"output_noise": 0.0}, RESIDUE, 27, SWITCH, TRIPS)
    assert (values["stage_trip_high"], values["stage_trip_low"]) == pytest.approx((0.129, -0.121))
    assert [values[f"flash_trip{index}"] for index in (1, 2, 3)] == pytest.approx([-0.370, -0.121, 0.129])
    assert values["residue_cm"] == 0.0


@pytest.mark.parametrize("residue_mv, scale", [(-25.0, 1.1), (10.0, 0.96)])
def test_flash_trips_follow_the_residue_common_mode(residue_mv, scale):
    # every trip point widens by 20 % at 50 mV below the taps
    values = model_params.derive(TIMING, mdac(), {"output_noise": 0.0}, {"residue_cm_mv": residue_mv}, 27, SWITCH, TRIPS)
    assert values["residue_cm"] == pytest.approx(residue_mv * 1e-3)
    assert [values[f"flash_trip{index}"] for index in (1, 2, 3)] == pytest.approx([-0.370 * scale, -0.121 * scale,
                                                                                    0.129 * scale])
    # the stages take the trip points at the taps and widen them in the model
    assert values["stage_trip_high"] == pytest.approx(0.129)


@pytest.mark.parametrize("below, gain", [(154.8, 4.0), (103.2, -4.0)])
def test_common_mode_gain_from_two_trip_points(below, gain):
    trips = TRIPS | {"trip_high_low_mv": below}
    values = model_params.derive(TIMING, mdac(), {"output_noise": 0.0}, RESIDUE, 27, SWITCH, trips)
    assert values["comparator_cm_gain"] == pytest.approx(gain)


def test_switch_table_and_its_capacitance_pass_through():
    values = model_params.derive(TIMING, mdac(cs=110e-15), {"output_noise": 0.0}, RESIDUE, 27, SWITCH, TRIPS)
    assert [values[f"ron_{point}"] for point in range(1, 6)] == [700.0, 850.0, 1200.0, 1850.0, 2000.0]
    # each of a side's two input switches charges one unit
    assert values["input_cap"] == pytest.approx(110e-15)


def test_missing_or_impossible_figures_fail():
    with pytest.raises(model_params.ParameterError):
        model_params.derive({k: v for k, v in TIMING.items() if k != "sample_delay"}, mdac(), {"output_noise": 0.0}, RESIDUE, 27, SWITCH, TRIPS)
    with pytest.raises(model_params.ParameterError):
        model_params.derive(TIMING, mdac(), {}, RESIDUE, 27, SWITCH, TRIPS)
    with pytest.raises(model_params.ParameterError):
        model_params.derive(TIMING, mdac() | {"mdac_gain": 1.01}, {"output_noise": 0.0}, RESIDUE, 27, SWITCH, TRIPS)
    with pytest.raises(model_params.ParameterError):
        model_params.derive(TIMING, mdac(), {"output_noise": 0.0}, RESIDUE, 27, SWITCH | {"ron_3": -1.0}, TRIPS)
    with pytest.raises(model_params.ParameterError):
        model_params.derive(TIMING, mdac(), {"output_noise": 0.0}, RESIDUE, 27, SWITCH, {"trip_high_taps_mv": 125.0})
    with pytest.raises(model_params.ParameterError):
        model_params.derive(TIMING, mdac(), {"output_noise": 0.0}, {}, 27, SWITCH, TRIPS)
    with pytest.raises(model_params.ParameterError):
        model_params.derive(TIMING, mdac(), {"output_noise": 0.0}, RESIDUE, 27, SWITCH, TRIPS | {"trip_low_taps_mv": 5.0})
    with pytest.raises(model_params.ParameterError):
        model_params.derive(TIMING | {"sample_delay": float("nan")}, mdac(), {"output_noise": 0.0}, RESIDUE, 27, SWITCH, TRIPS)


def test_parameter_file_round_trip_and_bad_files(tmp_path):
    values = model_params.derive(TIMING, mdac(), {"output_noise": 0.0}, RESIDUE, 27, SWITCH, TRIPS)
    path = tmp_path / "model.params"
    model_params.write(values, path, "test")
    assert model_params.read(path) == pytest.approx(values, rel=1e-5)

    text = path.read_text()
    (tmp_path / "short.params").write_text(text.replace("ota_gain", "# ota_gain"))
    (tmp_path / "garbled.params").write_text(text.replace("loop_tau =", "loop_tau"))
    (tmp_path / "word.params").write_text(text.replace("cin = ", "cin = many"))
    for name in ("short", "garbled", "word", "absent"):
        with pytest.raises(model_params.ParameterError):
            model_params.read(tmp_path / f"{name}.params")


def test_header_of_a_composed_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.include /kit/models.spice\n.option seed=1 klu\n.temp 27\n.param vdd=1.8\n"
                    ".include cells.spice\nv1 a 0 1\n.end\n")
    header = model_params.header_of(deck, tmp_path / "header.spice")
    assert header.read_text() == ".include /kit/models.spice\n.option seed=1 klu\n.temp 27\n.param vdd=1.8\n"
    assert model_params.temperature(header) == 27

    deck.write_text("* run at tt\n.temp 27\nv1 a 0 1\n.end\n")
    with pytest.raises(model_params.ParameterError):
        model_params.header_of(deck, tmp_path / "header.spice")


def test_compose_drops_the_netlist_cells_and_ends_with_the_header(tmp_path):
    (tmp_path / "ratio_core.sp").write_text(".subckt ratio_core a b\n.ends ratio_core\n")
    (tmp_path / "load.inc").write_text("cload out 0 1f\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include ratio_core.sp\n.include load.inc\n.param vdd=1.8\n"
                    "xlevel out xcore.xota.cmfb level\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ratio_core a b\nX1 xota_cmfb a cap\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.62\n")
    text = model_params.compose(deck, header, netlist)
    assert text.startswith("title line\n")
    assert "ratio_core a b" not in text and "cload out 0 1f" in text
    assert "xcore.xota_cmfb" in text
    assert text.index(".param vdd=1.8") < text.index(str(header.resolve())) < text.rindex(".end")

    netlist.write_text(".subckt ratio_core a b\nxota a b ratio_ota\n.ends\n")
    assert "xcore.xota.cmfb" in model_params.compose(deck, header, netlist)


def test_convert_agreement_needs_the_run_folder_of_signoff(tmp_path):
    from measure import convert

    with pytest.raises((model_params.ParameterError, FileNotFoundError)):
        convert.model_agreement(tmp_path, tmp_path / "cells.spice", [])
    (tmp_path / "run.sp").write_text("* run at tt\nv1 a 0 1\n.include cells.spice\n.end\n")
    with pytest.raises(model_params.ParameterError):
        convert.model_agreement(tmp_path, tmp_path / "cells.spice", [])

