from pathlib import Path

import pytest

from nitstay.netlist import floating_nets, main, parse

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "floating_divider.spice"


def test_cells_have_no_floating_net(capsys):
    assert main(sorted(str(path) for path in (ROOT / "cells").glob("*.spice"))) == 0
    assert capsys.readouterr().out == ""


def test_floating_divider_and_undriven_input_are_found():
    found = floating_nets(parse(CASE.read_text()))
    assert found == {"divider": ["n1"], "buffer": ["undriven"]}


def test_divider_with_gates_on_third_is_clean():
    text = CASE.read_text().replace("XMD2 THIRD n1", "XMD2 THIRD THIRD").replace("THIRD n1 sky", "THIRD THIRD sky")
    assert "divider" not in floating_nets(parse(text))


def test_main_fails_on_a_floating_net(capsys):
    assert main([str(CASE)]) == 1
    assert "divider: floating n1" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    ".subckt a X\nR1 X y 1k\n",
    ".ends\n",
    ".subckt a X\nXM1 X X sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1\n.ends\n",
    ".subckt a X\nXQ X X X unknown_device\n.ends\n",
    ".subckt a X\nV1 X 0 1\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        floating_nets(parse(text))


def test_no_input_fails():
    with pytest.raises(ValueError):
        main([])
