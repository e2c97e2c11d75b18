import pytest

from whitap import decks
from whitap.sim import SimulationFailed

NETLIST = """* cells
.subckt cp up dn up_acq preset pd
+ ibias vctrl vdd vss
XN_D nd1 ibias vss vss sg13_lv_nmos w=16u l=1u ng=4
.ends cp
.subckt dcell in out vcn vcp band0 band1 vdd vss
XMN2 mid in n1 vss sg13_lv_nmos w=1u l=0.13u
XMN1 n1 vcn vss vss sg13_lv_nmos w=10u l=0.26u
.ends
"""


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))


def test_instance_wires_by_port_name(netlist):
    nets = {"up": "u", "dn": "d", "up_acq": "0", "dn_acq": "0", "preset": "p", "pd": "0", "ibias": "i",
            "vctrl": "v", "vdd": "vdd", "vss": "0"}
    assert decks.instance("xcp", "cp", nets, optional=("dn_acq",)) == "xcp u d 0 p 0 i v vdd 0 cp\n"


def test_instance_fails_on_a_missing_or_unknown_port(netlist):
    with pytest.raises(SimulationFailed, match="vctrl"):
        decks.instance("xcp", "cp", {"up": "u", "dn": "d", "up_acq": "0", "preset": "p", "pd": "0", "ibias": "i",
                                      "vdd": "vdd", "vss": "0"})
    with pytest.raises(SimulationFailed, match="dn_acq"):
        decks.instance("xcp", "cp", {"up": "u", "dn": "d", "up_acq": "0", "dn_acq": "0", "preset": "p", "pd": "0",
                                      "ibias": "i", "vctrl": "v", "vdd": "vdd", "vss": "0"})


def test_probe_subckt_brings_out_inner_nodes(netlist):
    text = decks.probe_subckt("dcell", ["mid"])
    assert text.startswith(".subckt dcell_probe in out vcn vcp band0 band1 vdd vss mid\n")
    assert "XMN1 n1 vcn vss vss" in text and text.rstrip().endswith(".ends dcell_probe")
    with pytest.raises(SimulationFailed, match="n9"):
        decks.probe_subckt("dcell", ["n9"])
    with pytest.raises(SimulationFailed, match="lf"):
        decks.subckt("lf")


def test_echoed_values():
    assert decks.echoed("x = 1.5\ny = -2e-3\n", ["x", "y"]) == {"x": 1.5, "y": -2e-3}
    for text in ("x = 1.5\n", "x = 1.5\ny = abc\n", "x = 1.5\ny = inf\n"):
        with pytest.raises(SimulationFailed):
            decks.echoed(text, ["x", "y"])


# pipe runs

class Recorded(decks.Pipe):
    """A Pipe without ngspice that keeps the commands it would send."""

    def __init__(self, saved):
        self.saved = list(saved)
        self.time_s = 0.0
        self.sent = []

    def command(self, *lines):
        self.sent.append(lines)


def test_pipe_puts_the_save_list_back_before_every_run():
    pipe = Recorded(["v(xmatrix.ph0)", "v(xmatrix.ph32)"])
    pipe.run_to(2.3125e-9, 50e-12, 1e-6)
    pipe.run_to(2.3125e-9 + 2.5e-9 / 8, 50e-12, 1e-6)
    save = "save time v(xmatrix.ph0) v(xmatrix.ph32)"
    assert pipe.sent == [("delete all", save, "stop when time > 2.3125e-09", "destroy all", "tran 5e-11 1e-06"),
                         ("delete all", save, "stop when time > 2.625e-09", "resume")]
    assert pipe.time_s == 2.3125e-9 + 2.5e-9 / 8
