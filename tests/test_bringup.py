import dataclasses
import json
import math
from pathlib import Path

import pytest

from handrail import bringup
from handrail.lanemodel import (Codes, parameters_from_dict, parameters_to_dict, sign_magnitude,
                                typical_parameters)

CASES = Path(__file__).parent / "cases"
TYPICAL_RESULT = CASES / "bringup_result_typical.json"


# parameters round trip

def test_parameters_survive_a_json_round_trip():
    params = typical_parameters()
    text = json.dumps(parameters_to_dict(params), allow_nan=False)
    again = parameters_from_dict(json.loads(text))
    assert again == params
    assert again.slicers[5].gain_minus == params.slicers[5].gain_minus
    assert again.crosstalk == params.crosstalk


def test_round_trip_keeps_unequal_slicers_apart():
    params = typical_parameters()
    slicers = list(params.slicers)
    slicers[2], slicers[6] = slicers[6], slicers[2]
    swapped = dataclasses.replace(params, slicers=tuple(slicers))
    again = parameters_from_dict(json.loads(json.dumps(parameters_to_dict(swapped))))
    assert again == swapped
    assert again != params


def garbled(change):
    data = json.loads(json.dumps(parameters_to_dict(typical_parameters())))
    change(data)
    return data


@pytest.mark.parametrize("change, name", [
    (lambda data: data.pop("ladder_tau"), "misses ladder_tau"),
    (lambda data: data.pop("ui"), "misses ui"),
    (lambda data: data.update(ladder_gain=1.0), "unknown keys ladder_gain"),
    (lambda data: data["slicers"][3].pop("gain_plus"), r"slicers\[3\] misses gain_plus"),
    (lambda data: data["slicers"][4].update(drift=0.0), r"slicers\[4\] has unknown keys drift"),
    (lambda data: data.update(mid=math.nan), "mid must be finite"),
    (lambda data: data["cursors"].__setitem__(1, math.nan), r"cursors\[1\] must be finite"),
    (lambda data: data["slicers"][6]["offset"].__setitem__(2, math.nan), r"slicers\[6\]\.offset\[2\]"),
    (lambda data: data.update(slicers=data["slicers"][:7]), "8 slicers, got 7"),
    (lambda data: data["slicers"].append(data["slicers"][0]), "8 slicers, got 9"),
    (lambda data: data.update(mid="0.525"), "mid must be a number"),
    (lambda data: data.update(cursors=0.11), "cursors must be a list"),
    (lambda data: data.update(slicers={"0": 1}), "slicers must be a list"),
    (lambda data: data["slicers"].__setitem__(1, [0.0]), r"slicers\[1\] must be a mapping"),
    (lambda data: data.update(crosstalk=[[1e-3]]), "crosstalk must hold two"),
    (lambda data: data.update(pipeline_words=2.0), "pipeline_words must be an integer"),
    (lambda data: data.pop("detector_delay_cycles"), "misses detector_delay_cycles"),
    (lambda data: data.update(detector_delay_cycles=1.0), "detector_delay_cycles must be an integer"),
    (lambda data: data.update(detector_delay_cycles=-1), "detector_delay_cycles must be a whole number"),
    (lambda data: data.update(noise_rms=True), "noise_rms must be a number"),
    (lambda data: data["slicers"][0].update(line_volts=[0.5, 0.4, 0.6, 0.7, 0.8]), r"slicers\[0\].*increase"),
])
def test_garbled_parameters_fail_naming_the_field(change, name):
    with pytest.raises(ValueError, match=name):
        parameters_from_dict(garbled(change))


def test_nan_in_json_text_fails():
    text = json.dumps(parameters_to_dict(typical_parameters())).replace('"noise_rms": 0.002', '"noise_rms": NaN')
    assert "NaN" in text
    with pytest.raises(ValueError, match="noise_rms must be finite"):
        parameters_from_dict(json.loads(text))


def test_only_parameters_are_written():
    with pytest.raises(ValueError, match="must be Parameters"):
        parameters_to_dict({"mid": 0.525})


# result reader

def test_typical_result_reads():
    result = bringup.read_result(TYPICAL_RESULT)
    assert result["trained"] and not result["failed"]
    assert (result["step"], result["cause"]) == ("done", "none")
    assert result["training_ui"] == 16 * result["training_cycles"]
    assert result["trim_codes"] == [sign_magnitude(pins, 6) for pins in result["pins"]["trim"]]
    codes = bringup.result_codes(result)
    assert isinstance(codes, Codes)
    assert (codes.code_p, codes.code_n, codes.force, codes.odt_en) == (84, 63, 0, 1)
    assert codes.trim[3] == 0b100111


def good_result():
    return json.loads(TYPICAL_RESULT.read_text())


@pytest.mark.parametrize("change, name", [
    (lambda result: result.pop("pins"), "misses pins"),
    (lambda result: result.update(eye_mv=80), "unknown keys eye_mv"),
    (lambda result: result["pins"].pop("code_p"), "pins must hold"),
    (lambda result: result["pins"].update(dfe_force=0), "pins must hold"),
    (lambda result: result["pins"].update(trim=result["pins"]["trim"][:7]), "pins.trim must be a list of 8"),
    (lambda result: result["pins"]["trim"].__setitem__(2, 64), r"pins\.trim\[2\]"),
    (lambda result: result["pins"].update(code_n=12.0), "pins.code_n must be an integer"),
    (lambda result: result["pins"].update(force=4), "pins.force"),
    (lambda result: result["pins"].update(odt_en=True), "pins.odt_en"),
    (lambda result: result.update(failed=True), "exactly one of trained and failed"),
    (lambda result: result.update(trained=1), "trained must be true or false"),
    (lambda result: result.update(step="train"), "step must be one of"),
    (lambda result: result.update(cause="prbs errors"), "trained result must end in step done"),
    (lambda result: result.update(trained=False, failed=True, step="lms"), "failed result must name its cause"),
    (lambda result: result.update(training_ui=9600), "training_ui must be"),
    (lambda result: result["trim_codes"].__setitem__(3, 7), "trim_codes must be the trim pins"),
    (lambda result: result.update(duty_code=-4), "duty_code must be the duty pins"),
    (lambda result: result["levels"].pop("L00"), "levels must hold"),
    (lambda result: result.update(optimum_trim=[32] + result["optimum_trim"][1:]), r"optimum_trim\[0\]"),
    (lambda result: result.update(rotation=16), "rotation must be an integer from 0 to 15"),
])
def test_garbled_result_fails(tmp_path, change, name):
    result = good_result()
    change(result)
    path = tmp_path / "bringup.json"
    path.write_text(json.dumps(result))
    with pytest.raises(RuntimeError, match=name):
        bringup.read_result(path)


@pytest.mark.parametrize("text, name", [
    (lambda text: text[:len(text) // 2], "not valid JSON|Expecting|Unterminated"),
    (lambda text: text.replace('"errors": 0', '"errors": NaN'), "NaN is not a number"),
    (lambda text: "[]", "must be a mapping"),
])
def test_unreadable_result_fails(tmp_path, text, name):
    path = tmp_path / "bringup.json"
    path.write_text(text(TYPICAL_RESULT.read_text()))
    with pytest.raises(RuntimeError, match=name):
        bringup.read_result(path)


def test_missing_result_fails(tmp_path):
    with pytest.raises(RuntimeError, match="can't be read"):
        bringup.read_result(tmp_path / "bringup.json")


def test_failed_test_is_no_result(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text('<testsuites><testsuite><testcase name="bring_up"><failure message="limit"/></testcase>'
                   '</testsuite></testsuites>')
    with pytest.raises(RuntimeError, match="bring-up test failed"):
        bringup.check_cocotb_results(xml, tmp_path / "sim.log")
    with pytest.raises(RuntimeError, match="hold"):
        bringup.check_cocotb_results(CASES / "cocotb_results_one_failed.xml", tmp_path / "sim.log")
    with pytest.raises(RuntimeError, match="did not finish"):
        bringup.check_cocotb_results(tmp_path / "none.xml", tmp_path / "sim.log")


# run arguments and tools

def test_defaults_are_the_normal_case_draws():
    assert bringup.default_placement(16) == (10, 970)
    assert bringup.default_placement(8) == (5, 485)


@pytest.mark.parametrize("arguments, name", [
    (dict(width=12), "width"), (dict(rotation=16), "rotation"), (dict(width=8, rotation=8), "rotation"),
    (dict(phase_ps=1000), "phase_ps"), (dict(width=8, phase_ps=500), "phase_ps"), (dict(seed=-1), "seed"),
])
def test_bad_arguments_fail_before_a_run(tmp_path, arguments, name):
    with pytest.raises(ValueError, match=name):
        bringup.run(typical_parameters(), tmp_path, **arguments)
    assert not any(tmp_path.iterdir())


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bringup.shutil, "which", lambda tool: None)
    with pytest.raises(RuntimeError, match="iverilog is not on PATH"):
        bringup.run(typical_parameters(), tmp_path)


# real bring-ups in Icarus

def within_one(found, optimum):
    return len(found) == len(optimum) and all(abs(a - b) <= 1 for a, b in zip(found, optimum))


def test_typical_bring_up_trains_at_the_optimum(tmp_path):
    result = bringup.run(typical_parameters(), tmp_path / "typical")
    assert result["trained"] and (result["step"], result["cause"]) == ("done", "none")
    assert within_one(result["trim_codes"], result["optimum_trim"])
    assert abs(result["duty_code"] - result["optimum_duty"]) <= 1
    pins = result["pins"]
    assert within_one([pins["code_p"], pins["code_n"]], result["optimum_ladder"])
    assert result["errors"] == 0 and result["bits"] >= 4096
    assert result["training_ui"] <= 20000
    assert (pins["force"], pins["cal"], pins["odt_en"]) == (0, 0, 1)
    assert not result["encoding_faults"]
    header = Path(result["trace"]).read_text().splitlines()[0]
    assert header.startswith("ui,step,code_p,code_n,duty,trim0")


def test_failed_bring_up_is_a_result(tmp_path):
    params = typical_parameters()
    slicers = list(params.slicers)
    slicers[5] = dataclasses.replace(slicers[5], offset=(0.150,) * len(slicers[5].offset))
    result = bringup.run(dataclasses.replace(params, slicers=tuple(slicers)), tmp_path / "beyond_trim",
                         rotation=1, phase_ps=77)
    assert result["failed"] and not result["trained"]
    assert (result["step"], result["cause"]) == ("offset", "trim range")
    assert result["trim_codes"][5] == -31
    assert (result["rotation"], result["phase_ps"]) == (1, 77)


def test_crash_in_the_simulator_is_no_result(tmp_path, monkeypatch):
    def without_ui(params):
        data = parameters_to_dict(params)
        del data["ui"]
        return data

    monkeypatch.setattr(bringup, "parameters_to_dict", without_ui)
    with pytest.raises(RuntimeError, match="bring-up test failed.*sim.log"):
        bringup.run(typical_parameters(), tmp_path / "crash")
    assert "misses ui" in (tmp_path / "crash" / "sim.log").read_text()
    assert not (tmp_path / "crash" / bringup.RESULT_FILE).exists()
