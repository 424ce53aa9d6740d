import pytest

from quafold.netlist import flatten

TEXT = """
.subckt pair INA INB OUT VCC VSS
XQ1 OUT INA E VSS npn13G2 Nx=1
XQ2 VCC INB E VSS npn13G2 Nx=1 ; comment
XS E NB VSS VSS sg13_hv_nmos w=10u l=1u
XR VCC OUT VSS rppd w=2u l=3u
.ends pair
.subckt top A B Y VCC VSS
X1 A B N1 VCC VSS pair
X2 N1 B
+ Y VCC VSS pair
.ends top
"""


def test_flatten_names_nodes_as_ngspice_does():
    devices = flatten(TEXT, "top", "xdut", ["in1", "in2", "out", "vcc", "0"])
    by_path = {path: (model, nodes) for path, model, nodes in devices}
    assert len(devices) == 6
    model, nodes = by_path["xdut.x1.xq1"]
    assert model == "npn13g2" and nodes == {"c": "xdut.n1", "b": "in1", "e": "xdut.x1.e", "bn": "0"}
    assert by_path["xdut.x2.xq1"][1]["c"] == "out"
    assert by_path["xdut.x2.xs"][1]["g"] == "xdut.x2.nb"


def test_undefined_or_miswired_fails():
    with pytest.raises(ValueError):
        flatten(TEXT, "nothere", "xdut", [])
    with pytest.raises(ValueError):
        flatten(TEXT, "top", "xdut", ["a", "b"])
