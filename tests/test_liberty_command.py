import argparse
from pathlib import Path

import pytest

from fewer_nodes.liberty.characterise import characterise
from fewer_nodes.cli import main
from fewer_nodes.liberty.command import register
from fewer_nodes.liberty.errors import LibertyError

INVERTER = Path(__file__).parent / "cases" / "liberty_inv_1.spice"


def parser():
    found = argparse.ArgumentParser(prog="fewer-nodes")
    register(found.add_subparsers(dest="command", required=True))
    return found


def test_subcommands_parse():
    args = parser().parse_args(["characterise", "a221oi_1", "--netlist", "n.spice", "--corner", "tt_025C_1v80",
                                "--out", "build/cells/tt_025C_1v80", "--jobs", "2", "--header", "h.spice",
                                "--max-cap-from", "lib/tt_025C_1v80/sky130_fd_sc_hd__a221oi_1.lib"])
    assert (args.cell, args.jobs, args.header, args.kit) == ("a221oi_1", 2, "h.spice", "sky130A")
    assert args.max_cap_from.endswith("a221oi_1.lib") and args.work is None
    assert args.func.__name__ == "run_characterise"
    args = parser().parse_args(["library", "--corner", "tt_025C_1v80", "--out", "x.lib", "a.lib", "b.lib"])
    assert args.groups == ["a.lib", "b.lib"] and args.func.__name__ == "run_library"


def test_characterise_needs_netlist_corner_and_out():
    with pytest.raises(SystemExit):
        parser().parse_args(["characterise", "inv_1", "--corner", "tt_025C_1v80", "--out", "x"])


def test_kit_not_on_machine_is_reported(tmp_path, capsys):
    code = main(["characterise", "inv_1", "--netlist", str(INVERTER), "--corner", "tt_025C_1v80",
                 "--out", str(tmp_path), "--kit", "nokit"])
    assert code == 1
    assert "nokit" in capsys.readouterr().err


def test_corner_the_kit_lacks_is_reported(tmp_path, capsys):
    code = main(["library", "--corner", "tt_025C_1v20", "--out", str(tmp_path / "x.lib"), str(tmp_path / "a.lib")])
    assert code == 1
    assert "tt_025C_1v20" in capsys.readouterr().err


def test_other_corners_need_the_typical_load_index(tmp_path):
    with pytest.raises(LibertyError, match="--max-cap-from"):
        characterise("inv_1", INVERTER, "ss_n40C_1v60", tmp_path, work=tmp_path / "work")
