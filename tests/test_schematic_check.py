# testbench schematic check tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import schematic_check  # noqa: E402
from schematic_check import CheckError  # noqa: E402

LOG_HEAD = """
Circuit: ** sch_path: xschem/balnest_tb.sch
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 325
in_end              =  3.500002e-01
out_end             =  6.960925e-01
error_before_step_mv = 0.0985
"""

NETLIST = """** sch_path: xschem/balnest_tb.sch
Vsupply VDD GND pwl(0 0 10u 1.2)
xbuffer VDD GND IN OUT RANGE EN balnest
Cload OUT GND 1n m=1
.include /project/circuits/balnest.sp
.include /project/circuits/beta_multiplier.sp
.include /project/circuits/bias_mirrors.sp
.include /project/circuits/ncm_amplifier.sp
.include /project/circuits/feedback_divider.sp
.GLOBAL GND
.end
"""


def write_log(folder, in_mv, out_mv, error_mv=None, extra=""):
    if error_mv is None:
        error_mv = out_mv - 2 * in_mv
    path = os.path.join(folder, "balnest_tb.log")
    with open(path, "w") as handle:
        handle.write(LOG_HEAD + extra
                     + f"in_mv = {in_mv}\nout_mv = {out_mv}\nerror_mv = {error_mv}\n"
                     + "Note: Simulation executed from .control section\n")
    return path


def write_netlist(folder, text):
    path = os.path.join(folder, "balnest_tb.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


# Known answers

def test_error_of_a_settled_run(tmp_path):
    figures = schematic_check.read_figures(write_log(tmp_path, 350, 696.092, -3.908))
    assert figures == {"in_mv": 350, "out_mv": 696.092, "error_mv": -3.908}
    assert schematic_check.judge(figures) == pytest.approx(-3.908, abs=1e-6)


@pytest.mark.parametrize("offset_mv", [-19.5, 19.5])
def test_error_inside_the_limit_passes_with_either_sign(tmp_path, offset_mv):
    figures = schematic_check.read_figures(write_log(tmp_path, 350, 700 + offset_mv))
    assert schematic_check.judge(figures) == pytest.approx(offset_mv, abs=1e-6)


@pytest.mark.parametrize("offset_mv", [-20.5, 20.5])
def test_error_beyond_the_limit_fails_with_either_sign(tmp_path, offset_mv):
    figures = schematic_check.read_figures(write_log(tmp_path, 350, 700 + offset_mv))
    with pytest.raises(CheckError, match="beyond 20 mV"):
        schematic_check.judge(figures)


def test_out_equal_to_in_fails(tmp_path):
    figures = schematic_check.read_figures(write_log(tmp_path, 350, 350))
    with pytest.raises(CheckError, match="-350.0 mV off"):
        schematic_check.judge(figures)


def test_a_printed_error_that_disagrees_fails(tmp_path):
    figures = schematic_check.read_figures(write_log(tmp_path, 350, 696.092, 3.908))
    with pytest.raises(CheckError, match="disagrees"):
        schematic_check.judge(figures)


# Missing and garbled logs

def test_missing_log_fails(tmp_path):
    with pytest.raises(CheckError, match="no such log"):
        schematic_check.read_figures(os.path.join(tmp_path, "balnest_tb.log"))


@pytest.mark.parametrize("value", ["", "6.96e2.1", "$&out_mv", "nan"])
def test_garbled_value_fails(tmp_path, value):
    path = write_log(tmp_path, 350, 696.092)
    with open(path) as handle:
        text = handle.read().replace("out_mv = 696.092", f"out_mv = {value}")
    with open(path, "w") as handle:
        handle.write(text)
    with pytest.raises(CheckError, match="out_mv"):
        schematic_check.read_figures(path)


def test_missing_line_fails(tmp_path):
    path = os.path.join(tmp_path, "balnest_tb.log")
    with open(path, "w") as handle:
        handle.write(LOG_HEAD + "in_mv = 350\nerror_mv = -3.9\n")
    with pytest.raises(CheckError, match="no out_mv line"):
        schematic_check.read_figures(path)


def test_ngspice_error_fails(tmp_path):
    path = write_log(tmp_path, 350, 696.092,
                     extra="Error: measure  out_end  find(AT) : out of interval\n")
    with pytest.raises(CheckError, match="ngspice reported an error"):
        schematic_check.read_figures(path)


def test_timestep_too_small_fails(tmp_path):
    path = write_log(tmp_path, 350, 696.092, extra="doAnalyses: TRAN:  Timestep too small; time = 1e-05\n")
    with pytest.raises(CheckError, match="ngspice reported an error"):
        schematic_check.read_figures(path)


# Netlist

def test_complete_netlist_passes(tmp_path):
    schematic_check.check_netlist(write_netlist(tmp_path, NETLIST))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="wrote no netlist"):
        schematic_check.check_netlist(os.path.join(tmp_path, "balnest_tb.spice"))


def test_missing_symbol_fails(tmp_path):
    text = NETLIST.replace("xbuffer VDD GND IN OUT RANGE EN balnest", "*  xbuffer -  balnest  IS MISSING !!!!")
    with pytest.raises(CheckError, match="could not find a symbol"):
        schematic_check.check_netlist(write_netlist(tmp_path, text))


@pytest.mark.parametrize("circuit", schematic_check.CIRCUITS)
def test_missing_include_fails(tmp_path, circuit):
    text = NETLIST.replace(f".include /project/circuits/{circuit}.sp\n", "")
    with pytest.raises(CheckError, match=f"circuits/{circuit}.sp"):
        schematic_check.check_netlist(write_netlist(tmp_path, text))


def test_unexpanded_definition_fails(tmp_path):
    text = NETLIST.split(".include")[0] + "?\n.GLOBAL GND\n.end\n"
    with pytest.raises(CheckError, match="BALNEST_ROOT"):
        schematic_check.check_netlist(write_netlist(tmp_path, text))
