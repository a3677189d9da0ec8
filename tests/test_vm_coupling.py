# ---------------------------------------------------------------------------
# test_vm_coupling.py -- V_m coupling read from an extracted netlist
# ---------------------------------------------------------------------------

import pytest

from benches import vm_coupling

NETLIST = """\
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
Cw0 A vm 9e-15
.ends
.subckt monitor_core TAIL VDD VSS
X0 xmirror_drain xmirror_gate vm VDD sky130_fd_pr__pfet_01v8 w=2 l=5
Cw1 vm xmirror_gate 1.5e-15
Cw2 xmirror_source vm 0.25e-15
Cw3 VSS vm 2.0e-14
Cw4 vm xcomp_tail 2e-15
Cw5 xmirror_gate VDD 7e-15
Cw6 xmirror_gate vm 0.5e-15
.ends
"""


def test_sums_each_net_from_either_side_inside_the_cell():
    found = vm_coupling.couplings(NETLIST)
    assert found["xmirror_gate"] == pytest.approx(2.0)
    assert found["xmirror_source"] == pytest.approx(0.25)
    assert found["xcomp_tail"] == pytest.approx(2.0)
    assert found["vss"] == pytest.approx(20.0)
    assert "a" not in found and "vdd" not in found


def test_figures_in_ff_largest_net_first():
    lines = vm_coupling.figures(vm_coupling.couplings(NETLIST))
    assert lines[:2] == ["vm_mirror_ff = 2.250", "vm_tail_ff = 2.000"]
    assert lines[2:] == ["vm_mirror_gate_ff = 2.000", "vm_mirror_source_ff = 0.250"]


@pytest.mark.parametrize("broken", [
    NETLIST.replace("monitor_core", "other_core"),
    NETLIST.replace("Cw4 vm xcomp_tail 2e-15", "Cw4 vm xcomp_tail"),
    NETLIST.replace("0.25e-15", "quarter"),
    NETLIST.replace(" vm", " vn"),
])
def test_missing_or_garbled_netlist_fails(broken):
    with pytest.raises(vm_coupling.CouplingError):
        vm_coupling.figures(vm_coupling.couplings(broken))


def test_no_mirror_net_fails():
    text = NETLIST.replace("xmirror_", "xother_")
    with pytest.raises(vm_coupling.CouplingError):
        vm_coupling.figures(vm_coupling.couplings(text))
