# CACE datasheet run

import argparse
import csv
import datetime
import glob
import os
import re
import shutil
import subprocess
import sys
import time

TOOLS = ["ngspice", "xschem", "magic"]
SCALES = {"": 1.0, "MHz": 1e6, "uA": 1e-6, "%": 1e-2, "dB": 1.0, "uH": 1e-6}
TYPICAL_CONDITIONS = {"corner": "tt", "code": "4"}
PASS_WORD = "Pass"


def say(message):
    print(f"run_cace: {message}", flush=True)


def fail(message):
    print(f"run_cace: error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


# Check the tools and the kit
# CACE waits forever for a missing ngspice, so every tool is checked before
# CACE starts.
def check_environment(cace=None):
    missing = []
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        missing.append("PDK_ROOT is not exported")
    elif not os.path.isdir(os.path.join(pdk_root, "sky130A")):
        missing.append(f"PDK_ROOT is {pdk_root}, which holds no sky130A")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            missing.append(f"{tool} is not on the PATH")
    if cace is not None and not os.access(cace, os.X_OK):
        missing.append(f"no cace at {cace}; make it with make cace-venv")
    for line in missing:
        print(f"run_cace: error: {line}", file=sys.stderr)
    if missing:
        fail("CACE was not started")
    say(f"tools found: {', '.join(shutil.which(tool) for tool in TOOLS)}; PDK_ROOT {pdk_root}")


# Read the datasheet
# Every parameter must name a template that exists, and every result with
# a limit or a typical entry is expected in CACE's summary.
def read_datasheet(path):
    import yaml

    with open(path, encoding="utf-8") as handle:
        datasheet = yaml.safe_load(handle)
    if not isinstance(datasheet, dict) or not isinstance(datasheet.get("parameters"), dict):
        fail(f"{path} has no parameters")
    root = os.path.normpath(os.path.join(os.path.dirname(path), datasheet["paths"]["root"]))
    templates = os.path.join(root, datasheet["paths"]["templates"])
    parameters = {}
    for name, parameter in datasheet["parameters"].items():
        tool = parameter.get("tool")
        if not isinstance(tool, dict) or "ngspice" not in tool:
            fail(f"parameter {name} of {path} names no ngspice tool")
        template = tool["ngspice"].get("template")
        if not template or not os.path.isfile(os.path.join(templates, template)):
            fail(f"parameter {name} of {path} names template {template}, which is not in {templates}")
        parameters[name] = parameter
    return datasheet, parameters


# Read CACE's summary table
# A row is kept by the display name of its result and its result name.
def read_summary(path):
    rows = []
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            cells = [cell.strip().replace("\u200b", "") for cell in line.strip().strip("|").split("|")]
            if len(cells) != 10 or cells[0] in ("Parameter", "") or cells[0].startswith(":-"):
                continue
            rows.append(cells)
    return rows


# Take the first number of a summary cell
def first_number(text):
    match = re.match(r"\[?\s*([-+0-9.eE]+)", text)
    if not match:
        raise ValueError(f"cannot read a number in '{text}'")
    return float(match.group(1))


# Take the figures at the typical corner
# The figure is the run at corner tt (and code 4 where the code is swept),
# because CACE's own Typ column is taken over all runs. A result column of
# the same name as a condition, such as the code rows of tuning_ratio, is
# no condition.
def typical_figures(parameter_folder, parameter):
    path = os.path.join(parameter_folder, "simulation_summary.csv")
    conditions = parameter.get("conditions", {})
    for condition, value in TYPICAL_CONDITIONS.items():
        if condition in conditions and value not in [str(v) for v in conditions[condition].get("enumerate", [])]:
            return None
    with open(path, newline="", encoding="utf-8") as handle:
        rows = list(csv.DictReader(handle))
    variables = parameter["tool"]["ngspice"].get("variables") or []
    chosen = [row for row in rows
              if all(row.get(condition, value) == value for condition, value in TYPICAL_CONDITIONS.items()
                     if condition not in variables)]
    if len(chosen) != 1:
        raise ValueError(f"{path} has {len(chosen)} runs at the typical corner, not 1")
    figures = {}
    for name, spec in parameter.get("spec", {}).items():
        unit = str(spec.get("unit", ""))
        if unit not in SCALES:
            raise ValueError(f"unit '{unit}' of {name} has no scale")
        figures[name] = (first_number(chosen[0][name]) / SCALES[unit], unit)
    return figures


# Run CACE on one netlist source
def run_source(cace, datasheet_path, source, jobs, parameters, run_root, log_folder):
    run_path = os.path.join(run_root, source)
    os.makedirs(run_path, exist_ok=True)
    before = set(glob.glob(os.path.join(run_path, "RUN_*")))
    command = [cace, datasheet_path, "-s", source, "-j", str(jobs), "--no-progress-bar",
               "--run-path", os.path.abspath(run_path), "-p", *parameters]
    log = os.path.join(log_folder, f"{source}.log")
    say(f"{source}: running {' '.join(command)} (log in {log})")
    start = time.time()
    with open(log, "w", encoding="utf-8") as handle:
        code = subprocess.call(command, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    seconds = time.time() - start
    say(f"{source}: cace exited {code} after {seconds:.0f} s")
    runs = sorted(set(glob.glob(os.path.join(run_path, "RUN_*"))) - before)
    return {"source": source, "command": command, "code": code, "seconds": seconds,
            "run": runs[-1] if runs else None, "parameters": parameters}


# Check one run against the datasheet
# CACE exits 0 when it cannot read the datasheet, so a pass needs exit 0,
# a summary, and every expected result in it with the status Pass.
def judge(result, datasheet_parameters):
    problems = []
    if result["code"] != 0:
        problems.append(f"cace exited {result['code']}, and only 0 is a pass")
    if result["run"] is None:
        problems.append("cace made no run folder")
        return problems, []
    summary = os.path.join(result["run"], "summary.md")
    if not os.path.isfile(summary):
        problems.append(f"cace wrote no {summary}")
        return problems, []
    rows = read_summary(summary)
    for name in result["parameters"]:
        for result_name, spec in datasheet_parameters[name].get("spec", {}).items():
            display = spec.get("display", datasheet_parameters[name].get("display", name))
            matches = [row for row in rows if row[0] == display and row[2] == result_name]
            if len(matches) != 1:
                problems.append(f"{name}.{result_name} appears {len(matches)} times in {summary}")
            elif not matches[0][9].startswith(PASS_WORD):
                problems.append(f"{name}.{result_name} is '{matches[0][9]}' in {summary}")
    return problems, rows


# Write the datasheet
def write_datasheet(out, datasheet, parameters, results, judged):
    os.makedirs(out, exist_ok=True)
    lines = [f"# {datasheet['name']}: CACE datasheet", ""]
    lines.append(f"{datasheet['description']}. This page is written by `make cace` (cace/run_cace.py) "
                 "from the runs below. CACE is not the sign-off: `signoff run signoff/duiren.toml` is.")
    lines += ["", "## Runs", "", "| Netlist | Command | Started | Time | Exit code | Verdict |",
              "| --- | --- | --- | --- | --- | --- |"]
    for result in results:
        problems, _ = judged[result["source"]]
        verdict = "pass" if not problems else "fail: " + "; ".join(problems)
        command = " ".join(os.path.relpath(part) if os.path.isabs(part) else part for part in result["command"])
        lines.append(f"| {result['source']} | `{command}` | {result['started']} | {result['seconds']:.0f} s "
                     f"| {result['code']} | {verdict} |")
    lines += ["", "Only exit code 0 with every expected result at Pass is a pass. The netlist `schematic` is "
              "xschem's netlist of the cell, and `rcx` is Magic's flat extraction of the layout with its "
              "resistance and capacitance.", ""]
    lines += ["## Typical column", "",
              "CACE's Typ column is taken over every run of a parameter (the median in cace 2.13), across "
              "all corners and codes, and is not the typical corner. The column tt below is the run at "
              "corner tt (27 C) and, where the code is swept, code 4.", ""]
    for result in results:
        problems, rows = judged[result["source"]]
        lines += [f"## Results on the {result['source']} netlist", ""]
        if not rows:
            lines += ["CACE wrote no summary for this run.", ""]
            continue
        lines += ["| Parameter | Result | Min limit | Min | Typ (all runs) | tt | Max limit | Max | Status |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for name in result["parameters"]:
            parameter = parameters[name]
            folder = os.path.join(result["run"], "parameters", name)
            try:
                typical = typical_figures(folder, parameter)
            except (OSError, ValueError, KeyError) as error:
                say(f"{result['source']}: no tt figure for {name}: {error}")
                typical = None
            for result_name, spec in parameter.get("spec", {}).items():
                display = spec.get("display", parameter.get("display", name))
                for row in rows:
                    if row[0] == display and row[2] == result_name:
                        tt = "" if typical is None else f"{typical[result_name][0]:.4g} {typical[result_name][1]}"
                        lines.append(f"| {display} | {result_name} | {row[3]} | {row[4]} | {row[6]} | {tt.strip()} "
                                     f"| {row[7]} | {row[8]} | {row[9]} |")
        lines.append("")
        plots = []
        for name in result["parameters"]:
            for plot in parameters[name].get("plot", {}):
                source = os.path.join(result["run"], "parameters", name, f"{plot}.png")
                if os.path.isfile(source):
                    target = os.path.join(out, result["source"], f"{plot}.png")
                    os.makedirs(os.path.dirname(target), exist_ok=True)
                    shutil.copyfile(source, target)
                    plots.append((name, plot))
                else:
                    say(f"{result['source']}: CACE drew no plot {plot} of {name}")
        if plots:
            lines += [f"### Plots on the {result['source']} netlist", "",
                      "The axes are in base SI units (Hz, H, A, ohm, and THD as a fraction), as CACE "
                      "reads the results. One curve is drawn a corner.", ""]
            for name, plot in plots:
                lines += [f"![{plot}]({result['source']}/{plot}.png)", ""]
    path = os.path.join(out, "datasheet.md")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")
    say(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(prog="run_cace.py")
    parser.add_argument("--datasheet", default="cace/duiren_bandpass.yaml")
    parser.add_argument("--cace", default="build/cace-venv/bin/cace")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--schematic-parameters", default="")
    parser.add_argument("--layout-parameters", default="")
    parser.add_argument("--runs", default="build/cace/runs")
    parser.add_argument("--out", default="doc/cace")
    parser.add_argument("--check-tools", action="store_true")
    parser.add_argument("--check-only", action="store_true")
    arguments = parser.parse_args()

    # Check before anything runs
    if arguments.check_tools:
        check_environment()
        return 0
    check_environment(arguments.cace)
    datasheet, parameters = read_datasheet(arguments.datasheet)
    say(f"{arguments.datasheet}: {len(parameters)} parameters, every template found")
    if arguments.check_only:
        return 0

    # Pick the parameters of each source
    sources = []
    for source, names in (("schematic", arguments.schematic_parameters), ("rcx", arguments.layout_parameters)):
        chosen = names.split() if names else []
        for name in chosen:
            if name not in parameters:
                fail(f"parameter {name} is not in {arguments.datasheet}")
        if chosen:
            sources.append((source, chosen))
    if not sources:
        fail("no parameter is chosen for any netlist")

    # Run every source
    log_folder = os.path.dirname(os.path.normpath(arguments.runs)) or "."
    os.makedirs(log_folder, exist_ok=True)
    results = []
    judged = {}
    for source, names in sources:
        started = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
        result = run_source(os.path.abspath(arguments.cace), os.path.abspath(arguments.datasheet), source,
                            arguments.jobs, names, arguments.runs, log_folder)
        result["started"] = started
        judged[source] = judge(result, parameters)
        for problem in judged[source][0]:
            say(f"{source}: {problem}")
        results.append(result)

    # Write the datasheet and give the verdict
    write_datasheet(arguments.out, datasheet, parameters, results, judged)
    failed = [source for source, (problems, _) in judged.items() if problems]
    if failed:
        say(f"FAIL on {', '.join(failed)}")
        return 1
    say("PASS on " + ", ".join(source for source, _ in sources))
    return 0


if __name__ == "__main__":
    sys.exit(main())
