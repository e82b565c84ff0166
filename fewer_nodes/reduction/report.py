"""Reduction report, as JSON and Markdown, with the admittance-error plot."""

import json
from pathlib import Path

import numpy as np


def admittance_error(full, model_ports, frequencies):
    """Relative port-admittance error ||Y_model - Y_full||_2 / ||Y_full||_2 at each frequency."""
    errors = []
    for frequency in frequencies:
        exact = full(frequency)
        scale = np.linalg.norm(exact, 2)
        errors.append(float(np.linalg.norm(model_ports(frequency) - exact, 2) / scale) if scale else 0.0)
    return errors


def markdown(report):
    before, after = report["counts"]["full"], report["counts"]["reduced"]
    lines = [f"# Reduction of {report['name']}", ""]
    lines.append(f"Made by `{report['command']}` from {report['source']}, with f_max {report['f_max']:.3g} Hz "
                 f"and datum {report['datum']}.")
    lines += ["", "| count | full | reduced |", "|---|---|---|"]
    for key in ("R", "C", "L", "K", "elements", "nodes", "devices"):
        lines.append(f"| {key} | {before[key]} | {after[key]} |")
    lines += ["", f"Element ratio {after['elements'] / before['elements']:.3f} and node ratio "
              f"{after['nodes'] / before['nodes']:.3f}, reduced against full, in {report['seconds']:.2f} s of "
              f"fewer-nodes reduce after {report['promotion_passes']} promotion passes."]
    network = report["counts"]["network"]
    lines += ["", f"The assembled network has {network['nodes']} nodes off the datum and {network['branches']} branches, "
              f"of which {sum(report['super_nodes'].values())} nodes are kept as super nodes.",
              "", "| super nodes | count |", "|---|---|"]
    for reason, count in report["super_nodes"].items():
        lines.append(f"| {reason} | {count} |")
    verdict = report["passivity"]
    if verdict["passive"] is None:
        lines += ["", f"Passivity: not tested, {verdict['reason']}."]
    else:
        lines += ["", f"Passivity: {'passive' if verdict['passive'] else 'NOT passive'}, {verdict['reason']} "
                  f"(round-off floor {verdict['floor']:.3e})."]
    fit = report.get("fit")
    if fit:
        arms = fit["arms"]
        lines.append(f"Fit: {fit['order']} of {fit['distinct_poles']} distinct poles "
                     f"({', '.join(f'{pole:.4g}' for pole in fit['poles_rad_s'])} rad/s). Small arms of the written "
                     f"order: {arms['solved again']} solved again without them, {arms['folded']} folded, "
                     f"{arms['kept']} kept because the error would pass the limit.")
        lines += ["", "| m | worst of admittance, scattering and bench error | least eigenvalue of Re Y, tested | "
                  "enforcement | outcome |",
                  "|---|---|---|---|---|"]
        for item in fit["history"]:
            lines.append(order_row(item))
        lines.append("")
    moments = report["moments"]
    lines.append(f"Largest relative error of the model against Y1: DC conductance {moments['dc_conductance']:.3e}, "
                 f"grounded capacitance {moments['grounded_capacitance']:.3e}.")
    sweep = report["admittance_error"]
    lines.append(f"Port-admittance error from f_max/1e3 to f_max: at most {max(sweep['error']):.3e} "
                 f"({len(sweep['error'])} frequencies), after {report['promotion_passes']} promotion passes.")
    lines += terminated_lines(report.get("terminated"))
    written = report.get("spef", {})
    lines.append("SPEF: written." if written.get("written") else f"SPEF: not written, because {written.get('reason')}.")
    lines += sink_lines(report.get("sinks"))
    lines += prima_lines(report.get("prima"), report)
    return "\n".join(lines) + "\n"


def sink_lines(rows):
    if not rows:
        return []
    elmore = max(rows, key=lambda row: abs(row["elmore_error"]))
    d2m = max(rows, key=lambda row: abs(row["d2m_error"]))
    lines = ["", f"Moments of {len(rows)} sinks, reduced against full: worst Elmore difference "
             f"{elmore['elmore_error']:+.3e} ({elmore['net']}/{elmore['sink']}), worst D2M difference "
             f"{d2m['d2m_error']:+.3e} ({d2m['net']}/{d2m['sink']}).", "",
             "| net | sink | Elmore full (ps) | Elmore reduced (ps) | D2M full (ps) | D2M reduced (ps) |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['net']} | {row['sink']} | {row['elmore_full'] * 1e12:.4f} | "
                     f"{row['elmore_reduced'] * 1e12:.4f} | {row['d2m_full'] * 1e12:.4f} | {row['d2m_reduced'] * 1e12:.4f} |")
    return lines


def prima_lines(peer, report):
    if not peer:
        return []
    if not peer["compared"]:
        return ["", f"PRIMA peer: not compared, because {peer['reason']}."]
    counts = report["counts"]["reduced"]
    return ["", "| model | order | elements | worst admittance error from f_max/1e3 to f_max | ngspice AC run (s) |",
            "|---|---|---|---|---|",
            f"| super nodes | {report['super_nodes_total']} super nodes | {counts['elements']} | "
            f"{max(report['admittance_error']['error']):.3e} | {peer['seconds_ngspice_super_nodes']:.3f} |",
            f"| PRIMA | {peer['order']} states and the ports{' (capped)' if peer.get('capped') else ''} | "
            f"{peer['elements']} | {max(peer['error']):.3e} | {peer['seconds_ngspice']:.3f} |"]


def order_row(item):
    if "test" not in item:
        return f"| {item['order']} | {item['error']:.3e} | | | over the limit |"
    test = item["test"]
    tested = f"{test['least_eigenvalue']:.3e} S at {test['frequency']:.4g} Hz"
    done = item.get("enforcement")
    if not done:
        return f"| {item['order']} | {item['error']:.3e} | {tested} | not needed | written |"
    after = done["after"]
    enforced = (f"{done['passes']} passes, {done['seconds']:.1f} s, to {after['least_eigenvalue']:.3e} S "
                f"(D {after['least_d']:.3e} S, E {after['least_e']:.3e} F)")
    return f"| {item['order']} | {item['error']:.3e} | {tested} | {enforced} | {item.get('refused', 'written')} |"


def plot(report, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sweep = report["admittance_error"]
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.loglog(sweep["frequency"], np.maximum(sweep["error"], 1e-16), marker=".", label="super nodes")
    peer = report.get("prima") or {}
    if peer.get("compared"):
        axes.loglog(sweep["frequency"], np.maximum(peer["error"], 1e-16), marker=".", label="PRIMA")
        axes.legend()
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("relative port-admittance error")
    axes.set_title(report["name"])
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_sinks(report, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = report["sinks"]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for place, key, title in ((0, "elmore_error", "Elmore delay"), (1, "d2m_error", "D2M")):
        axes[place].hist([row[key] for row in rows], bins=20)
        axes[place].set_xlabel("(reduced - full) / full")
        axes[place].set_title(title)
    axes[0].set_ylabel("sinks")
    figure.suptitle(report["name"])
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def write(report, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{report['name']}.json").write_text(json.dumps(report, indent=1) + "\n")
    (folder / f"{report['name']}.md").write_text(markdown(report))
    plot(report, folder / f"{report['name']}.png")
    if report.get("sinks"):
        plot_sinks(report, folder / f"{report['name']}.sinks.png")


def terminated_lines(found):
    """The terminated responses, which bound promotion and the fit order beside the admittance error."""
    if not found:
        return []
    lines = [f"Scattering matrix with a 50 ohm reference, over the same frequencies: the worst entry is off by "
             f"{found['scattering_error']:.3e} of the larger of its own size and a hundredth of its row's largest."]
    if found["bench_response_error"] is not None:
        lines.append(f"Response of the case's bench at its observed pairs: off by {found['bench_response_error']:.3e} "
                     "of each pair's own in-band peak at most.")
    else:
        lines.append("The case states no bench.")
    lines.append("Promotion and the fit order meet the worst of these figures and the admittance error.")
    return lines
