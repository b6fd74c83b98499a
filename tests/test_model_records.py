# balnest model records

import json
import math
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_records  # noqa: E402
from measure import MeasureError  # noqa: E402


def parameters(source, sink):
    amplifier = dict(unit_current=2e-6, unit_gm=30e-6, gm=10e-3, output_resistance=1e12,
                     source_current=source, sink_current=sink, zero_current=0.0, input_capacitance=50e-15,
                     noise_white=1e-16, noise_flicker=0.0)
    divider = dict(ratio=0.5, resistance=1e12, thevenin=1e3, capacitance=1e-15)
    return {"fast": {"amplifier": amplifier, "divider": divider, "temperature": 27.0}}


def test_settling_picks_the_slower_step_either_way(tmp_path):
    print("model_records: 0.3 V steps at 10 uA one way and 20 uA the other")
    for source, sink in ((10e-6, 20e-6), (20e-6, 10e-6)):
        path = tmp_path / "parameters.json"
        path.write_text(json.dumps(parameters(source, sink)))
        buffer = model_records.read_parameters(str(path))["fast"]
        assert model_records.model_settling(buffer, 1e-9) == pytest.approx(29.7e-6, rel=0.02)


def test_parameters_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no model parameters"):
        model_records.read_parameters(str(tmp_path / "none.json"))
    path = tmp_path / "parameters.json"
    path.write_text("{ not json")
    with pytest.raises(MeasureError, match="unreadable"):
        model_records.read_parameters(str(path))
    broken = parameters(1e-5, 1e-5)
    del broken["fast"]["amplifier"]["gm"]
    path.write_text(json.dumps(broken))
    with pytest.raises(MeasureError, match="unreadable"):
        model_records.read_parameters(str(path))


def test_load_names():
    assert model_records.load_value("100p") == pytest.approx(100e-12)
    assert model_records.load_value("10n") == pytest.approx(10e-9)
    assert model_records.load_value("4.7n") == pytest.approx(4.7e-9)
    with pytest.raises(MeasureError, match="not a number"):
        model_records.load_value("10x")


def test_every_transistor_point_is_a_modelled_load():
    for label in model_records.TRANSISTOR_LOADS:
        assert any(math.isclose(model_records.load_value(label), load) for load in model_records.LOADS)
