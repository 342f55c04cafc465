import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from bench import SimulationFailed, filter_node  # noqa: E402

FILTER = """* filter
.subckt gyrel_lf vctrl vpre hold vdd vss
N7 vpre holdd vctrl vss nmos_rvt l=20n nfin=8
{resistor}
C1 vzero vss {{9.4p*cap_scale}}
C2 vctrl vss {{0.33p*cap_scale}}
.ends
"""


def netlist(tmp_path, resistor):
    path = tmp_path / "cells.spice"
    path.write_text(FILTER.format(resistor=resistor))
    return path


def test_far_end_of_the_resistor_either_way_round(tmp_path):
    assert filter_node(netlist(tmp_path, "R1 vctrl vzero {3.8k*res_scale}")) == "vzero"
    assert filter_node(netlist(tmp_path, "R1 vzero vctrl {3.8k*res_scale}")) == "vzero"


def test_no_or_two_resistors_on_vctrl_fail(tmp_path):
    with pytest.raises(SimulationFailed):
        filter_node(netlist(tmp_path, "R1 vzero vpre 3.8k"))
    with pytest.raises(SimulationFailed):
        filter_node(netlist(tmp_path, "R1 vctrl vzero 3.8k\nR2 vctrl vpre 1meg"))


def test_missing_filter_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt gyrel_cp a b\n.ends\n")
    with pytest.raises(SimulationFailed):
        filter_node(path)
