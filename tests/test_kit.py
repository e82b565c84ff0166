import os
import re
import subprocess
from pathlib import Path

import pytest

from fewer_nodes.extraction.kit import KitError, kit, library_section
from fewer_nodes.spice import ngspice
from fewer_nodes.spice.ngspice import SPICEINIT

CASES = Path(__file__).parent / "cases"


def test_section_reads_as_its_own_include_lines():
    models = kit("sky130A").models
    lines = library_section(models, "ss")
    includes = [line for line in lines if line.startswith(".include")]
    assert includes[0] == f'.include "{(models.parent / "continuous" / "parameters_fet_ss.spice").resolve()}"'
    assert len(includes) == 13 and all(Path(line.split('"')[1]).is_file() for line in includes)
    assert ".param corner_factor=1" in lines and not any(line.lower().startswith((".lib", ".endl")) for line in lines)


def test_nested_library_is_followed_and_relative_includes_are_made_absolute(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.lib").write_text(".lib fast\n.param inner=2\n.include 'models.spice'\n.endl fast\n")
    outer = tmp_path / "outer.lib"
    outer.write_text(".lib tt\n.param outer=1\n.endl tt\n.lib FF\n.lib \"sub/inner.lib\" fast\n"
                     ".include models.spice\n.endl\n")
    assert library_section(outer, "ff") == [".param inner=2", f'.include "{tmp_path / "sub" / "models.spice"}"',
                                            f'.include "{tmp_path / "models.spice"}"']
    assert library_section(outer, "tt") == [".param outer=1"]


@pytest.mark.parametrize("text, message", [(".lib tt\n.param a=1\n.endl tt\n", "no section ss"),
                                           (".lib ss\n.param a=1\n", "has no .endl"),
                                           (".lib ss\n.lib self.lib ss\n.endl\n", "nest deeper")])
def test_missing_unended_or_endless_section_fails(tmp_path, text, message):
    library = tmp_path / "self.lib"
    library.write_text(text)
    with pytest.raises(KitError, match=message):
        library_section(library, "ss")


def test_missing_library_fails(tmp_path):
    with pytest.raises(KitError, match="cannot read the model library"):
        library_section(tmp_path / "absent.lib", "tt")


def test_section_lines_give_the_results_of_lib(tmp_path):
    """inv_1 driven by one ramp into 5 fF, once under `.lib` of the kit's tt section and once under its include
    lines: every printed figure is the same."""
    models = kit("sky130A").models
    printed = {}
    for name, lines in (("lib", [f'.lib "{models}" tt']), ("section", library_section(models, "tt"))):
        folder = tmp_path / name
        folder.mkdir()
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text("\n".join(
            ["* inv_1 under the tt models", *lines, ".temp 25", f'.include "{CASES / "liberty_inv_1.spice"}"',
             "vpwr VPWR 0 1.8", "vpb VPB 0 1.8", "vgnd VGND 0 0", "vnb VNB 0 0", "va A 0 pwl(0 0 0.1n 0 0.2n 1.8)",
             "x1 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1", "cy Y 0 5f", ".control", "tran 1p 1n",
             "meas tran fall when v(y)=0.9 fall=1", 'echo "figure $&fall"', ".endc", ".end", ""]))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
        printed[name] = [line for line in result.stdout.splitlines() if line.startswith("figure ")]
    assert len(printed["lib"]) == 1 and printed["lib"][0] != "figure " and printed["lib"] == printed["section"]


def test_cost_line_counts_each_ngspice_process(tmp_path):
    before = ngspice.STARTED["processes"]
    deck = "* one resistor\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"end of points\"\n.endc\n.end\n"
    ngspice.run_all([ngspice.Run(f"deck {number}", tmp_path / str(number), deck) for number in range(3)], 2)
    line = ngspice.cost("three decks", processes=2)
    assert ngspice.STARTED["processes"] == before + 3
    assert line.startswith(f"# three decks: {before + 5} ngspice processes, CPU user ")
    assert re.search(r"user \d+\.\d s, system \d+\.\d s$", line)
