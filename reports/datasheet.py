# ------------------------------------------------------------------------------
# datasheet.py    Datasheet of the slice from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import json
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Fixed text
# ------------------------------------------------------------------------------

FEATURES = [
    "4 Gb/s current-mode NRZ transmitter on SKY130 at 1.8 V +-5 %, -40 to 105 C",
    "duo-binary precoder in the logic and a three-tap FFE (pre and main add, post subtracts), so that the "
    "FFE and the cable together give 1 + z^-1 at the far end",
    "32:16 logic stage at 250 MHz, CMOS 16:4 tree, CML 4:2 stage and three half-rate CML selectors at 2 GHz",
    "segmented tail DACs of 5 bits on each tap, 31-leg thermometer res_high_po termination per pad",
    "termination loop against a bench reference, with tracking in data mode",
    "duty-cycle corrector on the 2 GHz clock with an 8-bit code",
    "comparator offset cancelled in both loops by a straight and a swapped search",
    "PRBS7 generator and self-synchronising checker, register block and bring-up sequencer with time-outs",
    "tap codes chosen at each corner by the project's eye-budget model from block simulations",
]

BLOCK_DIAGRAM = """\
 cotbin_logic (250 MHz, 125 MHz word strobe)
   PRBS7 -> precoder -> 32:16 --d[15:0]--> ser16to4 (CMOS) --4 x 1G--> ser4to2 (CML) --E, O at 2G-->
   registers, sequencer,                                                                          |
   termination and duty loops --codes--+                                            tap_retime <--+
                                       |                                       pre   main   post  (cml_mux2)
 ck2g --> dcc --> cml_clkbuf ----------|-------------------------------------->  |     |      |
 ck1g --> cml_clkbuf                   |                                        predriver (x3)
 ck500, ck250 --> cmos_clksplit        +--> pre, main, post, term, code -->     tx_driver --> tx_pad --> txp, txn
 ibias (100 uA) --> bias_gen --> vbn_cml, vbn_drv                               term_replica + comparator (loop)"""

SLICE_PINS = {
    "d[15:0]": ("in", "CMOS", "precoded words from the logic's word_out, bit 0 first"),
    "ck250": ("in", "CMOS", "250 MHz clock of the 16:8 stage"),
    "ck500": ("in", "CMOS", "500 MHz clock of the 8:4 stage"),
    "ck1g_ip": ("in", "C", "1 GHz clock of the 4:2 stage, positive side"),
    "ck1g_in": ("in", "C", "1 GHz clock of the 4:2 stage, negative side"),
    "ck2g_ip": ("in", "C", "2 GHz clock into the duty-cycle corrector, positive side"),
    "ck2g_in": ("in", "C", "2 GHz clock into the duty-cycle corrector, negative side"),
    "code[7:0]": ("in", "CMOS", "duty-cycle corrector code"),
    "pre[4:0]": ("in", "CMOS", "pre tap code"),
    "main[4:0]": ("in", "CMOS", "main tap code"),
    "post[4:0]": ("in", "CMOS", "post tap code"),
    "term[30:0]": ("in", "CMOS", "termination thermometer legs"),
    "ibias": ("in", "bias", "100 uA reference current"),
    "txp": ("out", "pad", "transmit pad, positive side"),
    "txn": ("out", "pad", "transmit pad, negative side"),
    "vdd": ("supply", "", "1.8 V supply"),
    "vss": ("supply", "", "ground"),
}

LOGIC_PINS = {
    "clock": "250 MHz clock, the only clock of the logic",
    "reset": "synchronous reset, active high",
    "reg_select": "register access in this cycle",
    "reg_write": "write, with reg_select",
    "reg_address": "register address",
    "reg_write_data": "write data",
    "reg_read_data": "read data, combinational",
    "reg_error": "access to a read-only register or an unused address",
    "word_out": "precoded PRBS7 words to d[15:0] of the slice, bits 15:0 first",
    "tap_pre": "pre tap code, to pre[4:0]",
    "tap_main": "main tap code, to main[4:0]",
    "tap_post": "post tap code, to post[4:0]",
    "term_legs": "termination thermometer, to term[30:0] and the replica",
    "dcc_code": "corrector code, to code[7:0]",
    "term_decision": "termination comparator decision, sampled without a synchroniser",
    "duty_decision": "duty comparator decision, sampled without a synchroniser",
    "term_swap": "input swap of the termination comparator",
    "duty_swap": "input swap of the duty comparator",
}

# The plots that the datasheet expects, and the run folder under spec/ that draws each.
PLOTS = [
    ("lane_eye_tt.png", "far-end eye at tt with both aggressors", "lane/tt"),
    ("lane_eye_ss.png", "far-end eye at ss with both aggressors", "lane/ss"),
    ("budget_margin_ss.png", "eye opening against phase and bathtub at ss", "budget/ss"),
    ("lane_eye_ff.png", "far-end eye at ff with both aggressors", "lane/ff"),
    ("training_ss.png", "bring-up of the ss lane, both loops' codes against search step, the codes loaded and the "
     "taps written", "lane/ss"),
]
OTHER_PLOTS = {"channel_loss.png": "differential loss and far-end crosstalk of the fitted cable (channel fit, "
                                   "from no sign-off run)"}


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def parse_limit(text, where):
    parts = [part.strip() for part in text.split(",")]
    limit = {}
    for part in parts:
        found = re.fullmatch(r"at (least|most) (-?[0-9.]+(?:e[-+]?\d+)?)", part)
        if not found:
            raise DatasheetError(f"{where}: limit '{text}' is not 'at least X' or 'at most Y'")
        limit["min" if found[1] == "least" else "max"] = float(found[2])
    return limit


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None


def read_table(path):
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no rows")

    def cells(number_of_line, line):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}:{number_of_line}: garbled line: {line}")
        found = [cell.strip() for cell in line[1:-1].split("|")]
        if len(found) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{number_of_line}: {len(found)} cells, expected {len(TABLE_COLUMNS)}")
        return found

    if cells(1, lines[0]) != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: header is not {' | '.join(TABLE_COLUMNS)}")
    if not re.fullmatch(r"\|(-+\|)+", lines[1].replace(" ", "")):
        raise DatasheetError(f"{path}:2: garbled separator line")
    rows = []
    for index, line in enumerate(lines[2:], start=3):
        row = dict(zip(TABLE_COLUMNS, cells(index, line)))
        where = f"{path}:{index}"
        row["limit"] = parse_limit(row["Limit"], where)
        row["stretch"] = "(stretch)" in row["Status"]
        row["measured"] = row["Worst"] != ""
        if row["measured"]:
            for column in ("Worst", "Least", "Greatest"):
                number(row[column], where)
        elif row["Status"] != "not measured" or row["Where"] or row["Least"] or row["Greatest"]:
            raise DatasheetError(f"{where}: a row without a value must read 'not measured' and nothing else")
        rows.append(row)
    return rows


def read_values(path):
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_COLUMNS:
            raise DatasheetError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")
        values = {}
        for index, entry in enumerate(reader, start=2):
            if None in entry or None in entry.values() or not entry["row"] or not entry["where"]:
                raise DatasheetError(f"{path}:{index}: garbled line")
            entry["value"] = number(entry["value"], f"{path}:{index}")
            values.setdefault(entry["row"], []).append(entry)
    return values


def read_report(path):
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        notes = report["checks"]["spec"]["notes"]
        verdict = report["verdict"]
        names = [item["name"] for item in items if item["status"]]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no verdict or spec check with items and notes ({error!r})") from None
    if not isinstance(verdict, str) or not verdict:
        raise DatasheetError(f"{path}: the verdict is empty")
    stretch = [found[1] for note in notes if (found := re.match(r"stretch row (\w+),", note))]
    return report, names, stretch


def bench_figures(folder):
    """Figures a bench printed in one run folder, as name = value lines."""
    for name in ("command.log", "run.log"):
        log = folder / name
        if log.is_file():
            figures = {}
            for found in re.finditer(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", log.read_text(errors="replace")):
                try:
                    figures[found[1]] = float(found[2])
                except ValueError:
                    figures[found[1]] = found[2]
            return figures
    return None


def bench_runs(run, bench):
    """Every run folder of a bench, with its printed figures; a folder with no log fails."""
    runs = {}
    for folder in sorted((run / "spec" / bench).glob("*")):
        if folder.is_dir():
            figures = bench_figures(folder)
            if figures is None:
                raise DatasheetError(f"{folder}: no command.log or run.log")
            runs[folder.name] = figures
    return runs


def load_run(run):
    if not run.is_dir():
        raise DatasheetError(f"run folder {run} is missing; run signoff run first")
    paths = {name: run / name for name in ("report.json", "spec/table.md", "spec/values.csv")}
    for name, path in paths.items():
        if not path.is_file():
            raise DatasheetError(f"{path} is missing; the run folder holds no finished sign-off run")
    report, names, stretch = read_report(paths["report.json"])
    table = read_table(paths["spec/table.md"])
    values = read_values(paths["spec/values.csv"])

    # Table lines carry no row name. Stretch rows take their names from the report's notes and the others
    # from its items, both in the order of the configuration, and the values must then agree.
    if sum(row["stretch"] for row in table) != len(stretch) or len(table) != len(names) + len(stretch):
        raise DatasheetError(f"{paths['spec/table.md']}: {len(table)} rows against {len(names)} report items "
                             f"and {len(stretch)} stretch notes")
    ordinary, stretched = iter(names), iter(stretch)
    for row in table:
        row["name"] = next(stretched) if row["stretch"] else next(ordinary)
        found = values.get(row["name"], [])
        where = f"{paths['spec/table.md']}: row {row['name']}"
        if not row["measured"]:
            if found:
                raise DatasheetError(f"{where} reads 'not measured' but values.csv holds values")
            continue
        if not found:
            raise DatasheetError(f"{where} has a value but values.csv holds none")
        numbers = [entry["value"] for entry in found]
        for column, expected in (("Least", min(numbers)), ("Greatest", max(numbers))):
            printed = float(row[column])
            if abs(printed - expected) > 1e-3 * max(abs(expected), 1e-9) + 1e-12:
                raise DatasheetError(f"{where}: {column} {row[column]} disagrees with values.csv ({expected:g})")
        row["values"] = found
    unknown = set(values) - {row["name"] for row in table}
    if unknown:
        raise DatasheetError(f"{paths['spec/values.csv']}: rows not in table.md: {', '.join(sorted(unknown))}")
    return report, table


# ------------------------------------------------------------------------------
# Tree: configuration, pending list, sources
# ------------------------------------------------------------------------------

def read_config(path):
    own = tomllib.loads(path.read_text())
    if "include" not in own:
        raise DatasheetError(f"{path}: no include of the specification's limits")
    locked = tomllib.loads((ROOT / own["include"]).read_text())
    return locked, own


def read_pending(path):
    if not path.is_file():
        raise DatasheetError(f"pending list {path} is missing")
    groups, heading = [], None
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or re.fullmatch(r"#\s*-+", text) or re.match(r"#\s*pending\s", text):
            continue
        if text.startswith("#"):
            heading = text.lstrip("#").strip()
            continue
        found = re.fullmatch(r"(\S+)\s+(\S.*)", text)
        if not found:
            raise DatasheetError(f"{path}:{index}: an open item without a reason: {text}")
        if not groups or groups[-1][0] != heading:
            groups.append((heading, []))
        groups[-1][1].append((found[1], found[2]))
    return groups


def bus_name(ports):
    """Bit-by-bit buses of a subcircuit port list gathered as name[high:low]."""
    grouped, index = [], 0
    while index < len(ports):
        found = re.fullmatch(r"([a-z_]+?)(\d+)", ports[index])
        end = index + 1
        if found:
            step = None
            while end < len(ports):
                following = re.fullmatch(r"([a-z_]+?)(\d+)", ports[end])
                if not following or following[1] != found[1]:
                    break
                difference = int(following[2]) - int(re.fullmatch(r"[a-z_]+?(\d+)", ports[end - 1])[1])
                if abs(difference) != 1 or (step is not None and difference != step):
                    break
                step, end = difference, end + 1
        if end - index > 1:
            bits = [int(re.fullmatch(r"[a-z_]+?(\d+)", port)[1]) for port in ports[index:end]]
            grouped.append(f"{found[1]}[{max(bits)}:{min(bits)}]")
        else:
            grouped.append(ports[index])
        index = end
    return grouped


def slice_ports(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(r"(?m)^\.subckt\s+tx_slice\s+(.+)$", text)
    if not found:
        raise DatasheetError(f"{path}: no .subckt tx_slice line")
    ports = bus_name([word for word in found[1].split() if "=" not in word])
    missing = [port for port in ports if port not in SLICE_PINS]
    if missing:
        raise DatasheetError(f"{path}: no description for ports {', '.join(missing)}")
    return ports


def module_ports(path, module):
    text = path.read_text()
    found = re.search(rf"module\s+{module}\b.*?\)\s*\((.*?)\);", text, re.S) or \
        re.search(rf"module\s+{module}\s*\((.*?)\);", text, re.S)
    if not found:
        raise DatasheetError(f"{path}: no port list of module {module}")
    ports = []
    for line in found[1].splitlines():
        line = line.split("//")[0].strip()
        if not line:
            continue
        port = re.fullmatch(r"(input|output|inout)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+),?", line)
        if not port:
            raise DatasheetError(f"{path}: port line not understood: {line}")
        width = int(port[2]) - int(port[3]) + 1 if port[2] else 1
        ports.append((port[4], port[1], width))
    return ports


def logic_ports(path):
    ports = module_ports(path, "cotbin_logic")
    missing = [name for name, _, _ in ports if name not in LOGIC_PINS]
    if missing:
        raise DatasheetError(f"{path}: no description for ports {', '.join(missing)}")
    return ports


def sv_number(text, constants, where):
    text = text.strip()
    if text in constants:
        return constants[text]
    if text == "'0":
        return 0
    found = re.fullmatch(r"(?:\d+)?'([dhb])([0-9a-fA-F_]+)", text)
    if found:
        return int(found[2].replace("_", ""), {"d": 10, "h": 16, "b": 2}[found[1]])
    if re.fullmatch(r"\d+", text):
        return int(text)
    raise DatasheetError(f"{where}: value '{text}' not understood")


def case_body(text, marker, where):
    """Text of the first case on the address (or its port register) after marker."""
    start = text.find(marker)
    found = re.search(r"case\s*\((?:port_)?address\)(.*?)endcase", text[start:], re.S) if start >= 0 else None
    if not found:
        raise DatasheetError(f"{where}: no case (address) after '{marker}'")
    return found[1]


def register_map(path):
    text = re.sub(r"//[^\n]*", "", path.read_text())
    where = str(path)
    widths = {name: width for name, _, width in module_ports(path, "regs")}
    constants = {}
    for found in re.finditer(r"localparam\s+logic\s*\[\d+:\d+\]\s*(\w+)\s*=\s*([^;]+);", text):
        constants[found[1]] = sv_number(found[2], {}, where)

    # read side
    reads = {}
    for statement in case_body(text, "always_comb", where).split(";"):
        statement = " ".join(statement.split())
        if not statement or statement.startswith("default"):
            continue
        found = re.fullmatch(r"(\w+): (?:read|field)_data\[(\d+):(\d+)\] = (.+)", statement)
        if not found or found[1] not in constants:
            raise DatasheetError(f"{where}: read statement not understood: {statement}")
        reads[found[1]] = (int(found[2]), int(found[3]), found[4])

    # write side
    writes, label = {}, None
    for line in case_body(text, "if (writing)", where).splitlines():
        line = line.strip()
        if not line or re.fullmatch(r"default\s*:\s*;", line):
            continue
        if re.fullmatch(r"end", line):
            label = None
            continue
        found = re.fullmatch(r"(?:(\w+):\s*)?(begin|(\w+)\s*<=\s*(?:port_)?write_data\[(\d+)(?::(\d+))?\];)",
                             line)
        if not found or (found[1] is None and label is None) or (found[1] is not None and label is not None):
            raise DatasheetError(f"{where}: write line not understood: {line}")
        register = found[1] or label
        if register not in constants:
            raise DatasheetError(f"{where}: write to unknown register in: {line}")
        if found[2] == "begin":
            label = found[1]
            continue
        high = int(found[4])
        low = int(found[5]) if found[5] else high
        writes.setdefault(register, []).append((found[3], high, low))

    # reset values, from every reset branch
    reset_blocks = list(re.finditer(r"if\s*\(reset\)\s*begin(.*?)end\s+else", text, re.S))
    if not reset_blocks:
        raise DatasheetError(f"{where}: no reset branch")
    resets = {}
    for reset_block in reset_blocks:
        for found in re.finditer(r"(\w+)\s*<=\s*([^;]+);", reset_block[1]):
            resets[found[1]] = sv_number(found[2], constants, where)

    # registers that a read takes in place of ports, each loaded once outside reset
    loads = {}
    outside_reset = re.sub(r"if\s*\(reset\)\s*begin.*?end\s+else", "", text, flags=re.S)
    for found in re.finditer(r"(\w+)\s*<=\s*([^;]+);", outside_reset):
        if found[1] not in widths:
            loads.setdefault(found[1], []).append(" ".join(found[2].split()))

    registers = []
    for name, (high, low, expression) in reads.items():
        fields = writes.get(name, [])
        reset = 0
        for field, field_high, field_low in fields:
            if field not in resets:
                raise DatasheetError(f"{where}: field {field} has no reset value")
            reset |= resets[field] << field_low
        names = re.findall(r"\b[a-z_]\w*\b", re.sub(r"\d*'[bdh][0-9a-fA-F_]+", "", expression))
        for field in names:
            if field not in widths and len(loads.get(field, [])) == 1:
                expression = re.sub(rf"\b{field}\b", f"({loads[field][0]})", expression)
        read_fields = re.findall(r"\b[a-z_]\w*\b", re.sub(r"\d*'[bdh][0-9a-fA-F_]+", "", expression))
        for field in read_fields:
            if field not in widths:
                raise DatasheetError(f"{where}: read of {field}, which is no port of regs")
        registers.append({
            "address": constants[name], "name": name, "access": "rw" if fields else "r",
            "read": f"[{high}:{low}] {expression}",
            "fields": fields, "reset": reset if fields else None,
            "write_only": [field for field, _, _ in fields if field not in read_fields],
        })
    return sorted(registers, key=lambda register: register["address"])


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def corner_text(where):
    where = re.sub(r"\btemp=(-?\d+)", r"\1 C", where)
    where = re.sub(r"^(\w+) (-?\d+ C)", r"\1, \2", where)
    return re.sub(r"^(\w+) sample (\d+)", r"\1, mismatch sample \2", where)


def folder_text(folder):
    return corner_text(folder.replace("_temp_", " temp=").replace("_sample_", " sample "))


def limit_text(limit, unit):
    parts = []
    if "min" in limit:
        parts.append(f"at least {limit['min']:g}")
    if "max" in limit:
        parts.append(f"at most {limit['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def figure(value, digits=4):
    if isinstance(value, float) and value.is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}g}" if isinstance(value, float) else str(value)


class Sheet:

    def __init__(self, run, pending, config, output):
        self.run, self.output = run, output
        self.report, self.rows = load_run(run)
        self.pending = read_pending(pending)
        self.pending_keys = {key for _, entries in self.pending for key, _ in entries}
        self.locked, self.own = read_config(config)
        self.config_rows = {row["name"]: row for row in self.locked.get("spec", []) + self.own.get("spec", [])}
        self.benches = {}
        self.name = self.report.get("name", "cotbin")

    def runs(self, bench):
        if bench not in self.benches:
            order = [corner["name"] for corner in self.locked.get("corner", [])]

            def key(folder):
                prefix = folder.split("_")[0]
                sample = re.search(r"_sample_(\d+)$", folder)
                return (order.index(prefix) if prefix in order else len(order), bool(sample),
                        int(sample[1]) if sample else 0, folder)

            runs = bench_runs(self.run, bench)
            self.benches[bench] = {folder: runs[folder] for folder in sorted(runs, key=key)}
        return self.benches[bench]

    def run_label(self):
        commit = self.report.get("commit")
        label = f"sign-off run in `{self.run}`, SIGNOFF {self.report['verdict']}"
        return label + (f", commit {commit}" if commit else "")

    def bench_of(self, row):
        configured = self.config_rows.get(row["name"])
        if configured is None:
            raise DatasheetError(f"row {row['name']} of the run is not in the configuration; regenerate the run")
        return configured["figure"].split(".")[0]

    def source(self, row, bench):
        netlists = sorted({entry["netlist"] for entry in row["values"]})
        netlist = " and ".join(name if name in ("schematic", "configured") else "extracted layout"
                               for name in netlists)
        runs = self.runs(bench)
        if not runs:
            raise DatasheetError(f"{self.run}/spec/{bench}: no run folder for row {row['name']}")
        kind = next(iter(runs.values())).get("source")
        if kind == "model":
            return f"model on {netlist} blocks"
        if kind == "rtl":
            return "RTL in Icarus"
        if netlist == "configured":
            if not isinstance(kind, str):
                raise DatasheetError(f"{self.run}/spec/{bench}: the bench prints no source for row {row['name']}")
            return "ngspice on the kit's devices" if kind == "kit_devices" else kind
        return netlist

    def bits(self, bench):
        for figures in self.runs(bench).values():
            simulated = figures.get("bits_simulated", figures.get("bits_checked"))
            if simulated is not None:
                compared = figures.get("bits_compared")
                return f"{simulated:g} bits" + (f" ({compared:g} compared)" if compared is not None else "")
        return "no data pattern"

    def row_line(self, row):
        unit = row["Unit"]
        status = row["Status"]
        if f"{self.name}:spec:{row['name']}" in self.pending_keys:
            status += ", open"
        if not row["measured"]:
            return [row["name"], row["Row"], limit_text(row["limit"], unit), "not measured", "", "", "", status]
        bench = self.bench_of(row)
        spread = row["Worst"] if row["Least"] == row["Greatest"] else f"{row['Least']} to {row['Greatest']}"
        return [row["name"], row["Row"], limit_text(row["limit"], unit), f"{row['Worst']} {unit}".strip(),
                spread, corner_text(row["Where"]), f"{self.source(row, bench)}, {self.bits(bench)}", status]

    # --------------------------------------------------------------------------
    # Sections
    # --------------------------------------------------------------------------

    def head(self):
        return [
            "<!-- generated by python -m reports.datasheet (make datasheet); do not edit by hand -->",
            "",
            "# Cotbin transmit slice",
            "",
            "This datasheet is generated by `python -m reports.datasheet`, which `make datasheet` runs, from the "
            "sign-off run named below, and must not be edited by hand. `make datasheet RUN=folder` takes another "
            "run folder.",
            "",
            "Cotbin is the transmit slice of a switch line card. It is a 4 Gb/s current-mode NRZ transmitter on "
            "SKY130 at 1.8 V that drives one 100 ohm twin-ax lane beside two neighbouring lanes. A duo-binary "
            "precoder and a three-tap FFE shape the pulse so that the FFE and the cable together give the "
            "duo-binary response 1 + z^-1 at the far end, where two slicers and an XOR decode the data.",
            "",
            f"The characteristics, calibration, energy and plots below come from the {self.run_label()} "
            f"(signoff {self.report.get('version', 'of unknown version')}, configuration {self.name})."
            + ("" if self.report.get("commit") else " The report holds no commit.")
            + " The pins and registers are read from the sources beside this file.",
            "",
        ]

    def features(self):
        return ["## 1 Features", ""] + [f"- {feature}" for feature in FEATURES] + [""]

    def diagram(self):
        return [
            "## 2 Block diagram",
            "",
            "The diagram below is a text drawing of the cells of the slice and of the logic top. Every block of "
            "the data path is a SPICE subcircuit on the kit's devices, and the logic is SystemVerilog.",
            "",
            "```",
            BLOCK_DIAGRAM,
            "```",
            "",
        ]

    def pins(self):
        ports = slice_ports(ROOT / "circuits" / "levels" / "tx_slice.spice")
        logic = logic_ports(ROOT / "rtl" / "cotbin_logic.sv")
        lines = [
            "## 3 Pins",
            "",
            "### 3.1 Slice",
            "",
            "The slice level `tx_slice` has the pins below, in the order of its subcircuit. Classes are those of "
            "the document on the block interfaces (CMOS rail to rail, C the clock CML class).",
            "",
            table(["Pin", "Direction", "Class", "Function"], [[f"`{port}`", *SLICE_PINS[port]] for port in ports]),
            "",
            "### 3.2 Logic",
            "",
            "The logic top `cotbin_logic` has the pins below. Every output is registered or static except "
            "`reg_read_data` and `reg_error`.",
            "",
            table(["Pin", "Direction", "Width", "Function"],
                  [[f"`{name}`", direction.removesuffix("put"), width, LOGIC_PINS[name]]
                   for name, direction, width in logic]),
            "",
        ]
        return lines

    def registers(self):
        registers = register_map(ROOT / "rtl" / "regs.sv")
        rows = []
        for register in registers:
            fields = ", ".join(f"[{high}:{low}] {field}" if high != low else f"[{high}] {field}"
                               for field, high, low in register["fields"])
            if register["write_only"]:
                fields += f" ({', '.join(register['write_only'])} read 0)"
            if register["reset"] is None:
                reset = "not held"
            elif register["reset"] == 0:
                reset = "0"
            else:
                held = [f"{field} {(register['reset'] >> low) & ((1 << (high - low + 1)) - 1)}"
                        for field, high, low in register["fields"]
                        if (register["reset"] >> low) & ((1 << (high - low + 1)) - 1)]
                reset = f"0x{register['reset']:x} ({', '.join(held)})"
            rows.append([register["address"], register["name"], register["access"], fields or "none",
                         f"`{register['read']}`", reset])
        return [
            "## 4 Registers",
            "",
            "The register block is taken from the sources of `regs` as they stand. An access is made in a cycle "
            "with `reg_select` high, and reads are combinational. A write to a read-only register, or any access "
            "beyond the last address, changes nothing, reads 0 and raises `reg_error`. The registers are given "
            "in the table below.",
            "",
            table(["Address", "Register", "Access", "Written fields", "Read", "Reset"], rows),
            "",
        ]

    def characteristics(self):
        header = ["Row", "Parameter", "Limit", "Worst", "Range", "Corner", "Source and bits", "Status"]
        locked = {row["name"] for row in self.locked.get("spec", [])}
        groups = {"spec": [], "stretch": [], "own": []}
        for row in self.rows:
            if row["name"] not in self.config_rows:
                raise DatasheetError(f"row {row['name']} of the run is not in the configuration; regenerate the run")
            kind = "stretch" if row["stretch"] else ("spec" if row["name"] in locked else "own")
            groups[kind].append(self.row_line(row))
        absent = [name for name in self.config_rows if name not in {row["name"] for row in self.rows}]
        for name in absent:
            configured = self.config_rows[name]
            kind = "stretch" if configured.get("stretch") else ("spec" if name in locked else "own")
            groups[kind].append([name, configured.get("about", ""), limit_text(configured, configured.get("unit", "")),
                                 "not in this run", "", "", "", "added after the run"])
        corners = [[corner["name"], corner.get("process", ""), f"{corner.get('vdd', '')} V",
                    f"{corner.get('temp', '')} C", corner.get("res", "typical"), corner.get("cap", "typical")]
                   for corner in self.locked.get("corner", [])]
        return [
            "## 5 Characteristics",
            "",
            "Rows hold at 1.8 V +-5 % and -40 to 105 C. The corners are given in the table below. A corner "
            "written with a temperature is that corner's process and supply at the stated temperature.",
            "",
            table(["Corner", "Process", "Supply", "Temperature", "Resistors", "Capacitors"], corners),
            "",
            "Each row gives its worst value and the corner where it was found, and the range over every corner "
            "and sample of the run. The source says whether the figure comes from the schematic, an extracted "
            "layout or the model, and the bits are those simulated at each corner. A short run proves no low "
            "error rate, and ngspice's devices are silent in transient.",
            "",
            "### 5.1 Specification",
            "",
            "The rows of the specification table are given below.",
            "",
            table(header, groups["spec"]),
            "",
            "### 5.2 Stretch estimates",
            "",
            self.stretch_text(),
            "",
            table(header, groups["stretch"]),
            "",
            "### 5.3 Design-review rows",
            "",
            "The project holds the rows below from its design review.",
            "",
            table(header, groups["own"]),
            "",
        ]

    def stretch_text(self):
        budget = next(iter(self.runs("budget").values()), None)
        if budget is None or not all(name in budget for name in ("ber_target", "rj_ps", "noise_mv")):
            raise DatasheetError(f"{self.run}/spec/budget: no ber_target, rj_ps and noise_mv of the estimates")
        return (f"The stretch rows below are model estimates at {budget['ber_target']:g}, assuming "
                f"{budget['rj_ps']:g} ps rms random jitter and {budget['noise_mv']:g} mV rms noise. "
                "They gate nothing.")

    def calibration(self):
        termination = self.runs("termination")
        driver = self.runs("driver")
        corrector = self.runs("dcc")
        lane = self.runs("lane")
        for bench, runs in (("termination", termination), ("driver", driver), ("dcc", corrector),
                            ("lane", lane)):
            if not runs:
                raise DatasheetError(f"{self.run}/spec/{bench}: no run folder, so the calibration section is empty")

        def need(figures, name, folder):
            if name not in figures:
                raise DatasheetError(f"{folder}: no figure {name}")
            return figure(figures[name])

        # the driver bench sweeps the termination only where the slow rows are read
        span = [[folder_text(folder), f"{need(figures, 'term_r0_ohm', folder)} ohm",
                 f"{need(figures, 'term_r31_ohm', folder)} ohm", need(figures, "term_code_50", folder)]
                for folder, figures in driver.items() if "term_r0_ohm" in figures]
        if not span:
            raise DatasheetError(f"{self.run}/spec/driver: no run swept the termination")
        found = [[folder_text(folder), need(figures, "term_code", folder),
                  f"{need(figures, 'r_p_ohm', folder)} / {need(figures, 'r_n_ohm', folder)} ohm",
                  "no" if need(figures, "cal_failed", folder) == "0" else "yes"]
                 for folder, figures in termination.items()]
        duty = []
        for folder, figures in corrector.items():
            codes = sorted(int(match[1]) for name in figures if (match := re.fullmatch(r"duty_code(\d+)_pct", name)))
            if len(codes) < 2:
                raise DatasheetError(f"{folder}: no duty figures at two codes")
            duty.append([folder_text(folder), f"{figure(figures[f'duty_code{codes[0]}_pct'])} % at {codes[0]}",
                         f"{figure(figures[f'duty_code{codes[-1]}_pct'])} % at {codes[-1]}",
                         f"{need(figures, 'step_max_pct', folder)} %"])
        taps = [[folder_text(folder), need(figures, "code_pre", folder), need(figures, "code_main", folder),
                 need(figures, "code_post", folder), need(figures, "code_term", folder),
                 need(figures, "code_dcc", folder)] for folder, figures in lane.items()]
        closed = "corrector" in {path.name for path in (self.run / "spec").iterdir()}
        return [
            "## 6 Calibration",
            "",
            "### 6.1 Termination",
            "",
            "Each pad is terminated by a fixed res_high_po part in parallel with 31 thermometer legs, set by the "
            "5-bit TERM code (0 to 31). The range of the code is given in the table below for each driver run "
            "that sweeps it, which is every run at the slow corner (driver bench, resistance per side).",
            "",
            table(["Corner", "Code 0", "Code 31", "Code nearest 50 ohm"], span),
            "",
            "The termination loop calibrates the code against the bench reference. The code it found and the "
            "resistance per side at that code are given below (termination bench).",
            "",
            table(["Corner", "Code found", "R positive / negative", "Flagged"], found),
            "",
            "### 6.2 Duty-cycle corrector",
            "",
            "The corrector moves the duty of the 2 GHz clock by a current-steered offset set by the DCC code. "
            "Its output duty at the ends of the code range, for a 50 % input, and its largest step are given in "
            "the table below (corrector cell bench).",
            "",
            table(["Corner", "Lowest code", "Highest code", "Largest step"], duty),
            "",
            "The corrector bench with its loop closed by the logic is part of this run, and its rows are in "
            "section 5." if closed else "The corrector bench with its loop closed by the logic is not part of "
            "this run, so the residual duty error after correction is not measured.",
            "",
            "### 6.3 Tap codes",
            "",
            "The tap codes are chosen by the model at each corner. The codes that the lane ran with are given "
            "below, with the termination and corrector codes that its block figures were taken at.",
            "",
            table(["Corner", "Pre", "Main", "Post", "TERM", "DCC"], taps),
            "",
        ]

    def energy(self):
        lane = self.runs("lane")
        driver = self.runs("driver")
        rows = []
        for folder, figures in lane.items():
            if "energy_pj_per_bit" not in figures:
                raise DatasheetError(f"{self.run}/spec/lane/{folder}: no figure energy_pj_per_bit")
            rows.append([folder_text(folder), f"{figure(figures['energy_pj_per_bit'])} pJ/bit"])
        currents = [[folder_text(folder), f"{figure(figures['driver_current_ma'])} mA"]
                    for folder, figures in driver.items() if "driver_current_ma" in figures]
        energy = next((row for row in self.rows if row["name"] == "energy" and row["measured"]), None)
        if energy is None:
            raise DatasheetError("the run holds no value of the energy row")
        lines = [
            "## 7 Energy",
            "",
            "Energy is the average supply power of every block of the slice over the PRBS run, clock buffers "
            f"included, over 4 Gb/s. The specification's limit is {limit_text(energy['limit'], energy['Unit'])} "
            f"at typical. The lane gives the figures below, from the {self.source(energy, 'lane')} with "
            f"{self.bits('lane')} at each corner.",
            "",
            table(["Corner", "Energy"], rows),
            "",
        ]
        if currents:
            lines += ["The current of the output stage at its operating codes is given below (driver bench).", "",
                      table(["Corner", "Output stage current"], currents), ""]
        return lines

    def layout(self):
        netlists = sorted({entry["netlist"] for row in self.rows for entry in row.get("values", [])})
        drawn = [name for name in netlists if name not in ("schematic", "configured")]
        if drawn:
            text = (f"The run holds figures from netlists other than the schematic ({', '.join(drawn)}). Their "
                    "rows say so in section 5.")
        else:
            text = ("No block is drawn yet. Every transistor figure of this run comes from the schematic, so the "
                    "datasheet gives no area, DRC, LVS or extracted figure, and no layout plot.")
        return ["## 8 Layout", "", text, ""]

    def plots(self):
        folder = ROOT / "doc" / "figures"
        report_time = (self.run / "report.json").stat().st_mtime
        rows, known = [], {name for name, _, _ in PLOTS} | set(OTHER_PLOTS)
        for name, shows, source in PLOTS:
            path = folder / name
            if not path.is_file():
                rows.append([name, shows, "not yet made"])
                continue
            link = f"[{name}]({os.path.relpath(path, self.output.parent)})"
            made = f"`make figures` from `{self.run}/spec/{source}` of the {self.run_label()}"
            if path.stat().st_mtime < report_time:
                made = (f"an earlier run, since the file is older than this run's report; `make figures` "
                        f"draws it again from `{self.run}/spec/{source}`")
            rows.append([link, shows, made])
        for name, shows in OTHER_PLOTS.items():
            path = folder / name
            rows.append([f"[{name}]({os.path.relpath(path, self.output.parent)})" if path.is_file() else name,
                         shows, "`make figures`" if path.is_file() else "not yet made"])
        unknown = sorted(path.name for path in folder.glob("*.png") if path.name not in known)
        if unknown:
            raise DatasheetError(f"{folder}: plots with no entry in the datasheet: {', '.join(unknown)}")
        return [
            "## 9 Plots",
            "",
            "The plots below are committed under `doc/figures/`. A plot that is listed as not yet made has no "
            "file.",
            "",
            table(["Plot", "Shows", "Made by"], rows),
            "",
        ]

    def open_items(self):
        lines = ["## 10 Open items", ""]
        if not self.pending:
            return lines + ["The pending list holds no item.", ""]
        rows = [[f"`{key}`", heading or "", reason] for heading, entries in self.pending for key, reason in entries]
        return lines + [
            "Every item below stands in the pending list, so no release is cut while one does. The items are "
            "given with their groups and reasons in the table below.",
            "",
            table(["Item", "Group", "Reason"], rows),
            "",
        ]

    def text(self):
        parts = [self.head(), self.features(), self.diagram(), self.pins(), self.registers(),
                 self.characteristics(), self.calibration(), self.energy(), self.layout(), self.plots(),
                 self.open_items()]
        return "\n".join(line for part in parts for line in part).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off run folder.")
    parser.add_argument("run", type=Path, help="sign-off run folder, holding report.json and spec/")
    parser.add_argument("output", type=Path)
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "cotbin.toml")
    options = parser.parse_args(arguments)
    try:
        text = Sheet(options.run, options.pending, options.config, options.output).text()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    options.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
