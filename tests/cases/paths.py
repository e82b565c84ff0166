"""Timed paths through each corner's library cells, with the RC interconnect cases as their nets."""

import argparse
import importlib.util
import json
import sys
from pathlib import Path
from typing import NamedTuple

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from fewer_nodes.liberty.cells import cell as described  # noqa: E402

spec = importlib.util.spec_from_file_location("interconnect", HERE / "interconnect.py")
interconnect = importlib.util.module_from_spec(spec)
spec.loader.exec_module(interconnect)

WRITER = "tests/cases/paths.py"
KIT = "sky130_fd_sc_hd"
LOAD_CELL = "inv_1"
INPUT_PORT, OUTPUT_PORT = "in", "out"


class Stage(NamedTuple):
    cell: str
    input: str
    output: str
    sense: str


class Route(NamedTuple):
    corner: str
    stages: tuple
    # one case for the input port's net, one between each pair of stages, one for the output port's
    nets: tuple
    input_slew_ns: float
    output_load_pf: float


# the long li1 wire follows inv_1, whose delay into it is small beside the wire's own; at ss the tree hangs on
# inv_1, since xnor3_1's max_capacitance there (83 fF) lies under the tree's load
PATHS = {
    "tt": Route(
        "tt_025C_1v80",
        (Stage("inv_1", "A", "Y", "negative_unate"),
         Stage("a221oi_1", "A1", "Y", "negative_unate"),
         Stage("xnor3_1", "A", "X", "positive_unate"),
         Stage("mux4_2", "A0", "X", "positive_unate"),
         Stage("fa_2", "A", "COUT", "positive_unate")),
        ("rc_ladder", "rc_wire_li1", "rc_ladder", "rc_tree_unbalanced", "rc_mesh_10x10", "rc_ladder"),
        0.1, 0.005),
    "ss": Route(
        "ss_n40C_1v60",
        (Stage("inv_1", "A", "Y", "negative_unate"),
         Stage("a221oi_1", "A1", "Y", "negative_unate"),
         Stage("xnor3_1", "A", "X", "positive_unate"),
         Stage("inv_1", "A", "Y", "negative_unate")),
        ("rc_ladder", "rc_wire_li1", "rc_ladder", "rc_ladder", "rc_tree_unbalanced"),
        0.1, 0.005),
    # the ff library holds ebufn_8 alone, so two enabled three-state buffers drive the long wire there
    "ff": Route(
        "ff_n40C_1v95",
        (Stage("ebufn_8", "A", "Z", "positive_unate"),
         Stage("ebufn_8", "A", "Z", "positive_unate")),
        ("rc_ladder", "rc_wire_li1", "rc_ladder"),
        0.1, 0.005),
}


def net_name(index, count):
    if index == 0:
        return INPUT_PORT
    return OUTPUT_PORT if index == count - 1 else f"n{index}"


def instance_name(index):
    return f"u{index + 1}"


def path_net(tag, path, index):
    """The case's network as one net of the path, its ports renamed to the path's pins."""
    count = len(path.nets)
    name = net_name(index, count)
    case = interconnect.CASES[path.nets[index]](f"path_{tag}_{name}")
    if len(case.nets) != 1:
        raise ValueError(f"{path.nets[index]} has {len(case.nets)} nets, where a path net needs one")
    (ports,) = case.nets.values()
    case.nets = {name: ports}
    case.title = f"{path.nets[index]} as net {name} of the {tag} path: {case.title}"

    driver, first, others = ports[0], ports[1], ports[2:]
    if index == 0:
        case.pins = {driver: ("", INPUT_PORT, "O")}
    else:
        stage = path.stages[index - 1]
        case.pins = {driver: (instance_name(index - 1), stage.output, "O")}
    if index == count - 1:
        case.pins[first] = ("", OUTPUT_PORT, "I")
    else:
        case.pins[first] = (instance_name(index), path.stages[index].input, "I")
    loads = []
    for number, port in enumerate(others, 1):
        load = f"u_load_{name}_{number}"
        case.pins[port] = (load, "A", "I")
        loads.append({"instance": load, "cell": f"{KIT}__{LOAD_CELL}", "input": "A", "net": name})
    return case, loads


def check(path):
    if len(path.nets) != len(path.stages) + 1:
        raise ValueError(f"{path.corner}: {len(path.stages)} stages need {len(path.stages) + 1} nets")
    for stage in path.stages:
        cell = described(stage.cell)
        if stage.input not in cell.inputs or stage.output not in [output.name for output in cell.outputs]:
            raise ValueError(f"{stage.cell} has no arc {stage.input} to {stage.output}")


def describe(tag, path, loads):
    stages = []
    for index, stage in enumerate(path.stages):
        cell = described(stage.cell)
        stages.append({"instance": instance_name(index), "cell": f"{KIT}__{stage.cell}", "input": stage.input,
                       "output": stage.output, "sense": stage.sense,
                       "input_net": net_name(index, len(path.nets)), "output_net": net_name(index + 1, len(path.nets)),
                       "ties": {pin: f"tie_{instance_name(index)}_{pin.lower()}"
                                for pin in cell.inputs if pin != stage.input},
                       "unused": [output.name for output in cell.outputs if output.name != stage.output]})
    nets = [{"name": net_name(index, len(path.nets)), "case": case, "netlist": f"tests/cases/path_{tag}_"
             f"{net_name(index, len(path.nets))}.spice"} for index, case in enumerate(path.nets)]
    return {"generator": WRITER, "corner": path.corner, "top": f"path_{tag}", "verilog": f"tests/cases/path_{tag}.v",
            "input": INPUT_PORT, "output": OUTPUT_PORT, "input_slew_ns": path.input_slew_ns,
            "output_load_pf": path.output_load_pf, "stages": stages, "nets": nets, "loads": loads}


def verilog_lines(description):
    ties = [tie for stage in description["stages"] for tie in stage["ties"].values()]
    ports = [description["input"]] + ties + [description["output"]]
    lines = [f"// written by {WRITER}, not edited by hand", f"module {description['top']} (",
             "  " + ", ".join(ports), ");", f"  input {description['input']};"]
    lines += [f"  input {tie};" for tie in ties]
    lines.append(f"  output {description['output']};")
    lines += [f"  wire {net['name']};" for net in description["nets"][1:-1]]
    lines.append("")
    for stage in description["stages"]:
        connections = [(stage["input"], stage["input_net"])] + list(stage["ties"].items())
        connections += [(stage["output"], stage["output_net"])] + [(pin, "") for pin in stage["unused"]]
        lines.append(f"  {stage['cell']} {stage['instance']} ("
                     + ", ".join(f".{pin}({signal})" for pin, signal in connections) + ");")
    for load in description["loads"]:
        lines.append(f"  {load['cell']} {load['instance']} (.{load['input']}({load['net']}), .Y());")
    lines.append("endmodule")
    return lines


def write_path(tag, folder=HERE):
    path = PATHS[tag]
    check(path)
    folder = Path(folder)
    written, loads = [], []
    for index in range(len(path.nets)):
        case, found = path_net(tag, path, index)
        loads += found
        netlist = folder / f"{case.name}.spice"
        netlist.write_text("\n".join(interconnect.netlist_lines(case, WRITER)) + "\n")
        written.append(netlist)
    description = describe(tag, path, loads)
    verilog = folder / f"path_{tag}.v"
    verilog.write_text("\n".join(verilog_lines(description)) + "\n")
    record = folder / f"path_{tag}.json"
    record.write_text(json.dumps(description, indent=1) + "\n")
    return written + [verilog, record]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the path designs: Verilog, net cases and descriptions.")
    parser.add_argument("--out", default=str(HERE))
    arguments = parser.parse_args(argv)
    for tag in PATHS:
        for written in write_path(tag, arguments.out):
            print(written)


if __name__ == "__main__":
    main()
