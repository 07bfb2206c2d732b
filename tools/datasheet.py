#!/usr/bin/env python3
import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# bench to the netlist that its figures come from
MODELS_SOURCES = {
    "loop": "extracted line, other blocks schematic",
    "line": "extracted line, other blocks schematic",
    "spacing": "extracted line, other blocks schematic",
    "startup": "extracted line, other blocks schematic",
    "startup_bands": "extracted line, other blocks schematic",
    "powerup": "extracted line, other blocks schematic",
    "pdcp": "schematic",
    "cp_match": "schematic",
    "comb": "schematic",
    "support": "schematic",
    "model": "model on tables from extracted-line benches",
    "range": "extracted line, other blocks schematic",
    "noise": "estimate from the schematic's impulse sensitivities and .noise",
    "logic": "RTL and model",
    "flow": "routed netlist (OpenROAD)",
}
ANALOG_SOURCE = "extracted line"

# figures of the loop bench's settling run, which has the line fitted to the extracted
# line's tables; its other figures come from the all-transistor lock run
SETTLING_FIGURES = {"loop.spe_bypass_ps", "loop.lock_fb6_ns", "loop.spe_fb6_ps"}
SETTLING_SOURCE = "settling run: line fitted to the extracted line's tables, other blocks schematic"

# macro pins that do not meet the controller
MACRO_PINS = {
    "ref_in": ("input", "reference clock, 160 MHz"),
    "clk_out": ("output", "output clock, 80, 160, 320 or 640 MHz by the CTRL ratio"),
    "clk_div4": ("output", "reference divided by four (40 MHz), the controller's `clk`"),
    "vss": ("ground", "0 V"),
}

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "configured", "layout"}
STATUSES = {"met", "missed", "measured", "not measured"}


class Failure(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")


def show(path, root):
    path = Path(path).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(row):
    # same words as signoff's table.md, so the two can be compared
    words = [f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(words) or "no limit"


def limit_words(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}{unit}"
    elif "max" in row:
        text = f"at most {number(row['max'])}{unit}"
    elif "min" in row:
        text = f"at least {number(row['min'])}{unit}"
    else:
        text = "none"
    return text + " (reported)" * bool(row.get("stretch"))


def margin(row, value):
    bars = [value - row["min"]] if "min" in row else []
    if "max" in row:
        bars.append(row["max"] - value)
    return min(bars, default=0.0)


# configurations

def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"cannot parse {path}: {error}")


def load_config(root, path):
    own = load_toml(path)
    merged = {"spec": [], "corner": [], "cell": [], "files": [path]}
    if "include" in own:
        included = load_config(root, root / own["include"])
        merged["limits_file"] = root / own["include"]
        for key in ("spec", "corner", "cell", "files"):
            merged[key] += included[key]
        merged.setdefault("kind", included.get("kind"))
    for key in ("spec", "corner", "cell"):
        merged[key] += own.get(key, [])
    if "kind" in own:
        merged["kind"] = own["kind"]
    for row in merged["spec"]:
        if not row.get("name") or not re.fullmatch(r"\w+\.\w+", row.get("figure", "")):
            raise Failure(f"{path}: the [[spec]] row {row.get('name', '?')!r} has no name or no figure BENCH.NAME")
    return merged


def corners_of(row, corners):
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples"):
        # mismatch rows with no corners of their own run at the typical corner alone
        typical = [corner for corner in corners if corner.get("process") == "tt" and corner.get("res", "typ") == corner.get("cap", "typ") == "typ"]
        return [(typical or corners)[0]["name"]]
    return [corner["name"] for corner in corners]


# sign-off outputs

def load_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise Failure(f"cannot parse {path}: {error}")
    for key in ("name", "verdict", "checks", "figures"):
        if key not in report:
            raise Failure(f"{path} has no '{key}'")
    for name, check in report["checks"].items():
        if "status" not in check or not isinstance(check.get("items"), list):
            raise Failure(f"{path}: check {name} has no status or items")
        for item in check["items"]:
            if not {"name", "status", "text"} <= item.keys():
                raise Failure(f"{path}: an item of check {name} lacks its name, status or text")
    report["path"] = path
    report["date"] = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return report


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def load_table(folder, config):
    path = folder / "spec" / "table.md"
    lines = read_text(path).splitlines()
    if len(lines) < 2 or lines[0] != TABLE_HEADER or lines[1] != "|---" * 8 + "|":
        raise Failure(f"{path}: the header is not that of signoff's table")
    unused = list(config["spec"])
    found = {}
    for line_number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if cells is None or len(cells) != 8:
            raise Failure(f"{path}:{line_number}: cannot parse the line")
        about, limit, worst, unit, where, least, greatest, status = cells
        row = next((row for row in unused if (row.get("about") or row["name"]) == about), None)
        if row is None:
            raise Failure(f"{path}:{line_number}: '{about}' is no row of the configuration")
        unused.remove(row)
        stretch = status.endswith(" (stretch)")
        plain = status.removesuffix(" (stretch)").removesuffix(" on the schematic")
        if plain not in STATUSES or stretch != bool(row.get("stretch")):
            raise Failure(f"{path}:{line_number}: cannot read the status '{status}'")
        if limit != limit_text(row) or unit != row.get("unit", ""):
            raise Failure(f"{path}:{line_number}: the limit '{limit} {unit}' of {row['name']} is not the configuration's")
        try:
            worst_value = float(worst) if worst else None
        except ValueError:
            raise Failure(f"{path}:{line_number}: cannot read the worst value '{worst}'")
        found[row["name"]] = {"status": status, "worst": worst_value}
    return found


def load_values(folder, config, corners):
    path = folder / "spec" / "values.csv"
    rows = {row["name"]: row for row in config["spec"]}
    values = {}
    try:
        stream = open(path, newline="")
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")
    with stream:
        reader = csv.reader(stream)
        if next(reader, None) != VALUES_HEADER:
            raise Failure(f"{path}: the header is not {','.join(VALUES_HEADER)}")
        for record in reader:
            line = reader.line_num
            if len(record) != 5:
                raise Failure(f"{path}:{line}: cannot parse the line")
            name, where, text, unit, netlist = record
            if name not in rows:
                raise Failure(f"{path}:{line}: '{name}' is no row of the configuration")
            corner = where.split(" ")[0]
            if corner not in corners:
                raise Failure(f"{path}:{line}: '{where}' names no corner")
            try:
                value = float(text)
            except ValueError:
                raise Failure(f"{path}:{line}: cannot read '{text}' as a number")
            if not math.isfinite(value):
                raise Failure(f"{path}:{line}: '{text}' is not finite")
            if unit != rows[name].get("unit", "") or netlist not in NETLISTS:
                raise Failure(f"{path}:{line}: cannot read the unit '{unit}' or netlist '{netlist}' of {name}")
            values.setdefault(name, []).append((value, corner, netlist))
    return values


# project sources

def load_pending(path):
    rows = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise Failure(f"{path}:{line_number}: the row {parts[0]} has no reason")
        rows[parts[0]] = parts[1].strip()
    return rows


def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def pending_key(pending, config, check, item):
    for key in pending:
        parts = key.split(":", 2)
        if len(parts) < 2:
            continue
        name, check_name, pattern = (parts + ["*"])[:3]
        if matches(name, config) and check_name == check and matches(pattern or "*", item):
            return key
    return None


def markdown_tables(text):
    tables, current = [], None
    for line in text.splitlines():
        cells = split_cells(line) if line.startswith("|") else None
        if cells is None:
            current = None
        elif current is None:
            current = {"header": cells, "rows": []}
            tables.append(current)
        elif not all(re.fullmatch(r"-+", cell) for cell in cells):
            if len(cells) != len(current["header"]):
                raise Failure(f"a table row has {len(cells)} cells under a header of {len(current['header'])}: {line}")
            current["rows"].append(cells)
    return tables


def section(path, heading):
    text = read_text(path)
    match = re.search(rf"(?ms)^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text)
    if not match:
        raise Failure(f"{path} has no section '{heading}'")
    return match.group(1)


def first_paragraph(path):
    text = read_text(path)
    match = re.match(r"# [^\n]*\n\n((?:[^\n]+\n)+)", text)
    if not match:
        raise Failure(f"{path} has no paragraph under its title")
    return " ".join(match.group(1).split())


def controller_ports(path):
    tables = markdown_tables(section(path, "Ports"))
    if not tables or tables[0]["header"] != ["Port", "Direction", "Width", "Function"]:
        raise Failure(f"{path}: the Ports section has no table of Port, Direction, Width, Function")
    ports = {}
    for names, direction, width, function in tables[0]["rows"]:
        for name in re.findall(r"`(\w+)`", names):
            ports[name] = (direction, width, function)
    return tables[0], ports


def macro_ports(path, subcircuit):
    text = read_text(path).replace("\n+", " ")
    match = re.search(rf"(?im)^\.subckt\s+{subcircuit}\s+(.*)$", text)
    if not match:
        raise Failure(f"{path} has no subcircuit {subcircuit}")
    return match.group(1).split()


def group_buses(ports):
    groups = []
    for port in ports:
        match = re.fullmatch(r"(.*?[a-z_])(\d+)", port)
        base, index = (match.group(1), int(match.group(2))) if match else (port, None)
        if groups and index is not None and groups[-1][0] == base and groups[-1][1]:
            groups[-1][1].append(index)
        else:
            groups.append([base if index is not None else port, [index] if index is not None else [], port])
    named = []
    for base, indices, first in groups:
        if len(indices) > 1:
            named.append((base, f"{base}[{max(indices)}:{min(indices)}]", len(indices)))
        else:
            named.append((first, first, 1))
    return named


def pin_rows(root, ports, corners):
    supplies = [corner["vdd"] for corner in corners]
    rows = []
    for base, name, width in group_buses(macro_ports(root / "blocks" / "edge_comb.sp", "edge_comb")):
        if base == "vdd":
            rows.append([f"`{name}`", "supply", str(width), f"{number(min(supplies))} to {number(max(supplies))} V"])
        elif base in MACRO_PINS:
            direction, function = MACRO_PINS[base]
            rows.append([f"`{name}`", direction, str(width), function])
        elif base in ports:
            # a controller output is a macro input, and the other way round
            direction, _, function = ports[base]
            turned = {"in": "output", "out": "input"}.get(direction)
            if not turned:
                raise Failure(f"rtl/README.md: cannot read the direction '{direction}' of {base}")
            rows.append([f"`{name}`", turned, str(width), f"{function} (controller `{base}`)"])
        else:
            raise Failure(f"blocks/edge_comb.sp: the pin {base} of edge_comb is in neither the generator's table nor rtl/README.md")
    return rows


def git(root, *arguments):
    try:
        done = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    except OSError as error:
        raise Failure(f"cannot run git: {error.strerror}")
    if done.returncode:
        raise Failure(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout


def check_inputs(root, report):
    # the run's sources must still be those in the tree, or the commit named would be wrong
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise Failure(f"{report['path']}: {', '.join(changed[:5])} changed since that run")
    return sorted(report.get("inputs", {}))


# document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell.replace("|", r"\|") for cell in row) + " |" for row in rows]
    return lines


def judge_rows(config, outputs, corners, analog):
    rows, missing, worst_text = [], [], {}
    names = [corner["name"] for corner in corners]
    drawn = any(cell.get("name") == "delay_line" and cell.get("layout") for cell in config["cell"])
    items = outputs["report"]["checks"].get("spec", {}).get("items", [])
    failed_items = {item["name"]: item for item in items if item["status"] != "pass"}
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        if analog:
            source = ANALOG_SOURCE
        elif row["figure"] in SETTLING_FIGURES:
            source = SETTLING_SOURCE
        elif bench in MODELS_SOURCES:
            source = MODELS_SOURCES[bench]
        elif (row["name"] in failed_items and "pending" in failed_items[row["name"]]
              and not outputs["values"].get(row["name"])):
            # a row whose bench is not built yet: failed, pending and with no figure
            source = "bench not built yet"
        else:
            raise Failure(f"the bench {bench} of row {row['name']} has no source in the generator's table")
        if not analog and "extracted" in source and not drawn:
            raise Failure(f"row {row['name']} is given to the extracted line, and the configuration has no layout of delay_line")
        values = outputs["values"].get(row["name"], [])
        if analog and any(netlist != "layout" for _, _, netlist in values):
            raise Failure(f"{outputs['folder']}: row {row['name']} was not simulated on the layout")
        cells, worst = {}, None
        wanted = corners_of(row, corners)
        if unknown := [corner for corner in wanted if corner not in names]:
            raise Failure(f"row {row['name']} names the corners {', '.join(unknown)}, which are not those of the limits")
        for corner in wanted:
            here = [value for value, where, _ in values if where == corner]
            if not here:
                item = failed_items.get(row["name"])
                if not (item and "pending" in item):
                    raise Failure(f"{outputs['folder']}: row {row['name']} has no figure at {corner}, "
                                  "and the report does not mark it failed and pending")
                cells[corner] = "missing"
                missing.append(row["name"])
                continue
            pick = min(here, key=lambda value: margin(row, value))
            text = f"{number(pick)} {row.get('unit', '')}".strip()
            if worst is None or margin(row, pick) < margin(row, worst):
                worst = pick
                worst_text[row["name"]] = f"{text} at {corner}"
            cells[corner] = text + ", missed" * (margin(row, pick) < 0)
        seen = outputs["table"].get(row["name"])
        if seen and seen["worst"] is not None and worst is not None and not math.isclose(seen["worst"], worst, rel_tol=1e-4, abs_tol=1e-12):
            raise Failure(f"{outputs['folder']}: the worst {row['name']} in table.md ({seen['worst']:g}) is not that of values.csv ({worst:g})")
        label = f"`{row['name']}`"
        about = row.get("about") or row["name"]
        if row.get("samples"):
            about += f", worst of {row['samples']} mismatch samples"
        rows.append([label, about, limit_words(row), *[cells.get(corner["name"], "") for corner in corners], bench, source])
    outputs["worst"] = worst_text
    return rows, sorted(set(missing))


def open_rows(config_name, outputs, pending, used):
    rows = []
    for check, result in outputs["report"]["checks"].items():
        for item in result["items"]:
            if item["status"] == "pass":
                continue
            key = pending_key(pending, config_name, check, item["name"])
            used.add(key)
            reason = pending.get(key) or item.get("pending")
            figure = ""
            if check == "spec" and "/" not in item["name"]:
                figure = outputs["worst"].get(item["name"], "missing")
            rows.append([config_name, check, f"`{item['name']}`", item["status"], figure, reason or "not on the pending list"])
    for name, seen in outputs["table"].items():
        if seen["status"].startswith("missed") and seen["status"].endswith("(stretch)"):
            rows.append([config_name, "spec", f"`{name}`", "missed, reported row", outputs["worst"][name], "a reported row gates nothing"])
    return rows


def load_outputs(folder, root, kind):
    report = load_report(folder)
    config_path = root / "signoff" / f"{report['name']}.toml"
    config = load_config(root, config_path)
    if config.get("kind") != kind:
        raise Failure(f"{report['path']} is a run of {show(config_path, root)}, of kind {config.get('kind')}, not {kind}")
    corners = {corner["name"] for corner in config["corner"]}
    outputs = {
        "folder": show(folder, root),
        "report": report,
        "config": config,
        "config_path": config_path,
        "table": load_table(folder, config),
        "values": load_values(folder, config, corners),
    }
    outputs["inputs"] = check_inputs(root, report)
    return outputs


def corner_rows(corners):
    rows = []
    for corner in corners:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"resistors {passives}, capacitors {corner.get('cap', 'typical')}"
        rows.append([corner["name"], corner.get("process", corner["name"]), number(corner["vdd"]), number(corner["temp"]), passives])
    return rows


def run_rows(root, runs):
    commit = git(root, "rev-parse", "--short=7", "HEAD").strip()
    rows = []
    for outputs in runs:
        report = outputs["report"]
        # signoff lists no configuration among its inputs, so those files are asked about too
        read = [*outputs["inputs"], *(show(path, root) for path in outputs["config"]["files"]), "signoff/pending"]
        files = [line[3:] for line in git(root, "status", "--porcelain", "--", *read).splitlines()]
        state = commit + f", with uncommitted changes in {', '.join(files[:3])}" * bool(files) + " and more" * (len(files) > 3)
        rows.append([f"`{show(outputs['config_path'], root)}`", outputs["config"]["kind"], report["verdict"], state,
                     report["date"].strftime("%Y-%m-%d %H:%M UTC"), f"`{outputs['folder']}`"])
    return commit, rows


def check_rows(runs):
    names = list(dict.fromkeys(name for outputs in runs for name in [*outputs["report"]["checks"], *outputs["report"].get("not_run", [])]))
    rows = []
    for name in names:
        cells = []
        for outputs in runs:
            result = outputs["report"]["checks"].get(name)
            if result is None:
                cells.append("not run" if name in outputs["report"].get("not_run", []) else "")
                continue
            passed = sum(item["status"] == "pass" for item in result["items"])
            cells.append(result["status"] + f", {passed} of {len(result['items'])} items" * bool(result["items"]))
        rows.append([name, *cells])
    return rows


def drawn_lines(analog):
    report = analog["report"]
    figures = report["figures"]
    for name in ("delay_line.area_um2", "delay_line.wiring_fF"):
        if name not in figures:
            raise Failure(f"{report['path']} has no figure {name}")
    checks = {}
    for name in ("drc", "lvs", "pex"):
        if name not in report["checks"]:
            raise Failure(f"{report['path']} has no {name} check")
        checks[name] = report["checks"][name]
    lines = [
        f"The drawn delay line covers {number(figures['delay_line.area_um2'])} um2 and carries "
        f"{number(figures['delay_line.wiring_fF'])} fF of extracted wiring capacitance (figures `delay_line.area_um2` "
        f"and `delay_line.wiring_fF` of `{show(analog['config_path'], analog['root'])}`).",
        "",
    ]
    rows = []
    for name, words in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "extraction")):
        for item in checks[name]["items"]:
            rows.append([words, f"`{item['name']}`", item["status"], item["text"]])
    return lines + table(["Check", "Item", "Status", "Result"], rows)


def write(arguments):
    root = Path(arguments.root).resolve()
    runs = Path(arguments.runs)
    models = load_outputs(Path(arguments.models or runs / "edge_comb"), root, "models")
    analog = load_outputs(Path(arguments.analog or runs / "delay_line"), root, "analog")
    analog["root"] = root
    pending = load_pending(root / "signoff" / "pending")

    if "limits_file" not in models["config"]:
        raise Failure(f"{show(models['config_path'], root)} includes no limits file")
    limits = load_toml(models["config"]["limits_file"])
    corners = limits.get("corner", [])
    if not corners:
        raise Failure("the limits file of the models configuration has no [[corner]]")
    if [dict(sorted(corner.items())) for corner in analog["config"]["corner"]] != [dict(sorted(corner.items())) for corner in corners]:
        raise Failure(f"the corners of {show(analog['config_path'], root)} are not those of the models configuration")

    description = first_paragraph(root / "README.md")
    port_table, ports = controller_ports(root / "rtl" / "README.md")
    registers = section(root / "rtl" / "README.md", "Registers").strip()
    register_tables = markdown_tables(registers)
    if not register_tables or register_tables[0]["header"][:2] != ["Register", "Address"]:
        raise Failure("rtl/README.md: the Registers section has no register table")
    pins = pin_rows(root, ports, corners)

    commit, run_table = run_rows(root, [models, analog])
    names = [corner["name"] for corner in corners]
    models_rows, models_missing = judge_rows(models["config"], models, corners, False)
    analog_rows, analog_missing = judge_rows(analog["config"], analog, corners, True)
    header = ["Row", "Quantity", "Limit", *names, "Bench", "Source"]

    used = set()
    opened = open_rows(models["report"]["name"], models, pending, used) + open_rows(analog["report"]["name"], analog, pending, used)
    for key, reason in pending.items():
        name, _, rest = key.partition(":")
        check, _, item = rest.partition(":")
        if check and key not in used and any(matches(name, outputs["report"]["name"]) for outputs in (models, analog)):
            opened.append([name, check, f"`{item or '*'}`", "not judged in these outputs", "", reason])
    design_items = [[f"`{key}`", reason] for key, reason in pending.items() if ":" not in key]

    models_name = show(models["config_path"], root)
    analog_name = show(analog["config_path"], root)
    lines = [
        "# libedge-comb datasheet",
        "",
        f"This datasheet is generated by `tools/datasheet.py` from the outputs of the sign-off run of commit {commit} "
        f"(`{models_name}` and `{analog_name}`), and must not be edited by hand.",
        "",
        description,
        "",
        "The IP is delivered as the SPICE macro `edge_comb` (top level in `blocks/edge_comb.sp`, one file a block) and the "
        "controller `edge_comb_ctrl` (SystemVerilog in `rtl/`). The controller runs on the macro's `clk_div4`, drives "
        "its control inputs and reads its comparator and sampler outputs.",
        "",
        "## Pins",
        "",
        "The macro `edge_comb` has these pins, in the order of its subcircuit.",
        "",
        *table(["Pin", "Direction", "Width", "Function"], pins),
        "",
        "The controller `edge_comb_ctrl` has these ports.",
        "",
        *table(port_table["header"], port_table["rows"]),
        "",
        "## Registers",
        "",
        registers,
        "",
        "## Operating conditions",
        "",
        "Every row is judged at these corners unless it names fewer. Resistors and capacitors follow the kit's corner models.",
        "",
        *table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"], corner_rows(corners)),
        "",
        "## Sign-off run",
        "",
        "Every figure below comes from these runs. The date is that of the run's report, and the commit is the checked-out "
        "commit whose files equal every input that the report lists.",
        "",
        *table(["Configuration", "Kind", "Verdict", "Commit", "Date", "Outputs"], run_table),
        "",
        "The checks of each run ended as follows. A blank cell is a check that the kind of configuration does not have.",
        "",
        *table(["Check", f"`{models_name}`", f"`{analog_name}`"], check_rows([models, analog])),
        "",
        "## Results",
        "",
        "Each corner shows the worst figure there. A blank cell is a corner that the row does not cover. Source says whether "
        "the figure comes from the model, a schematic or the extracted line. A missed reported row gates nothing.",
        "",
        f"### `{models_name}`",
        "",
        *table(header, models_rows),
        "",
        f"### `{analog_name}`",
        "",
        *table(header, analog_rows),
        "",
        "## Drawn delay line",
        "",
        *drawn_lines(analog),
        "",
        "## Open rows",
        "",
    ]
    if opened:
        lines += ["Every item that the runs did not pass is listed with its reason from `signoff/pending`, and so is every "
                  "row of that list that no item of these outputs reached.", ""]
        lines += table(["Configuration", "Check", "Item", "Status", "Figure", "Reason"], opened)
    else:
        lines += ["No item of these runs failed."]
    if models_missing or analog_missing:
        lines += ["", f"Rows with a missing figure: {', '.join(f'`{name}`' for name in models_missing + analog_missing)}."]
    if design_items:
        lines += ["", "Open items of the design that no check judges stand in `signoff/pending` under keys of the project's own.", ""]
        lines += table(["Key", "Reason"], design_items)

    output = Path(arguments.out)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    print(f"datasheet: wrote {output} from {models['folder']} and {analog['folder']}")


def main():
    root = Path(__file__).resolve().parent.parent
    parser = argparse.ArgumentParser(description="Writes the datasheet from the sign-off outputs.")
    parser.add_argument("--root", default=str(root), help="project root (default: this script's project)")
    parser.add_argument("--runs", default=str(root / "build" / "signoff"), help="folder holding edge_comb/ and delay_line/")
    parser.add_argument("--models", help="outputs of the models configuration (default: RUNS/edge_comb)")
    parser.add_argument("--analog", help="outputs of the analog configuration (default: RUNS/delay_line)")
    parser.add_argument("--out", default=str(root / "doc" / "datasheet.md"), help="datasheet to write")
    arguments = parser.parse_args()
    try:
        write(arguments)
    except Failure as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
