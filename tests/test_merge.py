import pytest

from nitstay.merge import joint_length, merge, rename

HEADER = [".subckt core VSS A B C\n"]
ENDS = [".ends core\n"]


def lines(*body):
    return HEADER + [line + "\n" for line in body] + ENDS


def elements(output):
    return [line for line in output if line[:1] in "XC"]


def test_joint_length_from_the_kit_model():
    # two heads of 44.8 ohm against 716 ohm/um, less the 0.0592 um of leff a stripe loses
    assert joint_length(2.85) == pytest.approx(0.0659, abs=1e-4)
    assert joint_length(0.35) == pytest.approx(-0.0288, abs=1e-4)


def test_chain_of_three_becomes_one():
    output = merge(lines("X1 A n1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=15",
                         "X2 n2 n1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=15",
                         "X3 n2 B VSS sky130_fd_pr__res_xhigh_po_2p85 l=15"))
    resistors = [line for line in output if line.startswith("X")]
    assert len(resistors) == 1
    fields = resistors[0].split()
    assert set(fields[1:3]) == {"A", "B"}
    assert fields[5] == f"l={45 + 2 * joint_length(2.85):.4f}"


def test_inner_capacitance_moves_to_the_ends():
    output = merge(lines("X1 A n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10",
                         "X2 n1 B VSS sky130_fd_pr__res_xhigh_po_0p35 l=30",
                         "C1 n1 VSS 2e-15",
                         "C2 A VSS 1e-15",
                         "C3 n1 A 5e-16"))
    capacitors = [line.split() for line in output if line.startswith("C")]
    assert sum(float(c[3]) for c in capacitors) == pytest.approx(3e-15)
    assert all("n1" not in c for c in capacitors)


def test_ports_other_devices_and_widths_stop_a_chain():
    output = merge(lines("X1 A B VSS sky130_fd_pr__res_xhigh_po_2p85 l=15",
                         "X2 B C VSS sky130_fd_pr__res_xhigh_po_2p85 l=15",
                         "X3 C n1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=15",
                         "X4 n1 n2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=15",
                         "X5 n2 n3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=15",
                         "X6 n3 n2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1"))
    resistors = [line for line in output if "res_xhigh_po" in line]
    assert len(resistors) == 5


def test_three_stripes_on_one_net_are_kept():
    output = merge(lines("X1 A n1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=15",
                         "X2 n1 B VSS sky130_fd_pr__res_xhigh_po_2p85 l=15",
                         "X3 n1 C VSS sky130_fd_pr__res_xhigh_po_2p85 l=15"))
    assert len(elements(output)) == 3


@pytest.mark.parametrize("body", [
    ["X1 A B VSS sky130_fd_pr__res_xhigh_po_2p85 w=15"],
    ["C1 A"],
    ["V1 A 0 1"],
])
def test_garbled_input_fails(body):
    with pytest.raises(ValueError):
        merge(lines(*body))


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        merge(["X1 A B VSS sky130_fd_pr__res_xhigh_po_2p85 l=15\n"])
    with pytest.raises(ValueError):
        merge(["+ l=15\n"] + lines())


def test_continuation_lines_are_joined():
    output = merge(lines("X1 A n1 VSS sky130_fd_pr__res_xhigh_po_2p85", "+ l=15",
                         "X2 n1 B VSS sky130_fd_pr__res_xhigh_po_2p85 l=15"))
    assert len([line for line in output if line.startswith("X")]) == 1


def test_fingers_become_one_instance_with_m():
    output = merge(lines("X1 VSS A B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=4",
                         "X2 B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4",
                         "X3 B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=8",
                         "X4 B C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4"))
    transistors = [line.split() for line in output if line.startswith("X")]
    assert len(transistors) == 3
    merged = transistors[0]
    assert "m=2" in merged and "w=2" in merged and "l=4" in merged
    assert "ad=0.435" in merged and "ps=3.435" in merged


def test_a_transistor_without_size_fails():
    with pytest.raises(ValueError):
        merge(lines("X1 VSS A B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 w=2"))


def test_devices_take_their_schematic_names(tmp_path):
    (tmp_path / "inner.spice").write_text(
        ".subckt inner A B VSS\n"
        "XM1 A B mid VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 m=2 ; a comment\n"
        "XR1 mid VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=30\n"
        ".ends inner\n")
    (tmp_path / "cell.spice").write_text(
        ".include inner.spice\n"
        ".subckt cell A B VSS\n"
        "XI A B VSS inner\n"
        "XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
        ".ends cell\n")
    extracted = [
        ".subckt cell A B VSS",
        "X7 xi_mid B A VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=2",
        "X3 VSS xi_mid VSS sky130_fd_pr__res_xhigh_po_2p85 l=30.0659",
        "X9 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40",
        "X12 VSS VSS B sky130_fd_pr__pnp_05v5_W3p40L3p40",
        ".ends cell",
    ]
    names = [line.split()[0] for line in rename(extracted, tmp_path / "cell.spice", "cell")[1:-1]]
    assert names == ["xi.xm1", "xi.xr1", "xq1", "X12"]


def test_schematic_without_the_cell_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt other A\n.ends other\n")
    with pytest.raises(KeyError):
        rename([".subckt cell A", ".ends cell"], tmp_path / "cell.spice", "cell")


def test_small_couplings_go_to_ground_on_both_nets():
    output = merge(lines("C1 A B 4e-16", "C2 A C 3e-15", "C3 A VSS 1e-15"))
    capacitors = {tuple(sorted(line.split()[1:3])): float(line.split()[3]) for line in output if line.startswith("C")}
    assert capacitors == {("A", "C"): pytest.approx(3e-15), ("A", "VSS"): pytest.approx(1.4e-15),
                          ("B", "VSS"): pytest.approx(4e-16)}
