# ------------------------------------------------------------------------------
# test_datasheet.py    Datasheet generator on a small sign-off run
# ------------------------------------------------------------------------------

import json

import pytest

from reports import datasheet

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at the far end, typical corner, aggressors active | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Energy per bit of the slice, clock buffers included | at most 44 | 31.5 | pJ/bit | tt | 31.5 | 31.5 | met on the schematic |
| Eye-height loss from both aggressors at 1e-12 (estimate) | at most 25 | 91.5 | % | ss | 87.25 | 91.5 | missed on the schematic (stretch) |
| Worst differential return loss from 10 MHz to 2 GHz, pads included | at most -12 | -17.5 | dB | ss temp=105 | -19.25 | -17.5 | met on the schematic |
| Residual duty error of the 2 GHz clock after correction | at most 1.5 |  | % |  |  |  | not measured |
"""

VALUES = """\
row,where,value,unit,netlist
lane_errors_tt,tt,0.0,bits,schematic
energy,tt,31.5,pJ/bit,schematic
stretch_crosstalk_loss,tt,87.25,%,schematic
stretch_crosstalk_loss,ss,91.5,%,schematic
return_loss,ss temp=-40,-19.25,dB,schematic
return_loss,ss temp=105,-17.5,dB,schematic
"""

PENDING = """\
# Rows whose bench is not built yet
cotbin:spec:duty_error        corrector bench missing in this case

# Drawn blocks
layout_example                selectors not drawn in this case
"""

BENCHES = {
    "lane/tt": {"source": "schematic", "bits_simulated": 384, "bits_compared": 127, "code_pre": 31,
                "code_main": 23, "code_post": 22, "code_term": 15, "code_dcc": 128, "energy_pj_per_bit": 31.5},
    "budget/ss": {"source": "model", "block_source": "schematic", "bits_simulated": 384, "bits_compared": 127,
                  "ber_target": 1e-12, "rj_ps": 1.5, "noise_mv": 0.5},
    "driver/ss_temp_105": {"source": "schematic", "bits_simulated": 416, "term_r0_ohm": 79.5,
                           "term_r31_ohm": 44.25, "term_code_50": 24, "driver_current_ma": 24.5},
    "driver/tt_temp_105": {"source": "schematic", "rl_worst_db": -18.0},
    "termination/ss_temp_105": {"source": "schematic", "term_code": 25, "r_p_ohm": 48.75, "r_n_ohm": 49.25,
                                "cal_failed": 0},
    "dcc/ss": {"source": "schematic", "duty_code0_pct": 31.5, "duty_code255_pct": 69.25, "step_max_pct": 0.165},
}


def write_run(folder, verdict="OPEN", commit=None):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(TABLE)
    (folder / "spec" / "values.csv").write_text(VALUES)
    items = [{"name": name, "status": "pass", "text": ""} for name in ("lane_errors_tt", "energy", "return_loss")]
    items.append({"name": "duty_error", "status": "fail", "text": "no bench", "pending": "no bench"})
    notes = ["stretch row stretch_crosstalk_loss, missed on the schematic: 91.5 % (at most 25) at ss"]
    report = {"version": "test", "name": "cotbin", "verdict": verdict,
              "checks": {"spec": {"status": "open", "items": items, "notes": notes}}}
    if commit:
        report["commit"] = commit
    (folder / "report.json").write_text(json.dumps(report))
    for bench, figures in BENCHES.items():
        (folder / "spec" / bench).mkdir(parents=True)
        (folder / "spec" / bench / "command.log").write_text(
            "".join(f"{name} = {value}\n" for name, value in figures.items()))
    return folder


@pytest.fixture
def run(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    return write_run(tmp_path / "run"), pending, tmp_path / "doc" / "datasheet.md"


def generate(run):
    folder, pending, output = run
    output.parent.mkdir(exist_ok=True)
    status = datasheet.main([str(folder), str(output), "--pending", str(pending)])
    return status, output.read_text() if output.exists() else None


def line_of(text, row):
    lines = [line for line in text.splitlines() if line.startswith(f"| {row} |")]
    assert len(lines) == 1, row
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


# ------------------------------------------------------------------------------
# Rows and sections
# ------------------------------------------------------------------------------

def test_rows_carry_limits_values_and_sources(run):
    status, text = generate(run)
    assert status == 0
    assert line_of(text, "energy")[2:7] == ["at most 44 pJ/bit", "31.5 pJ/bit", "31.5", "tt",
                                            "schematic, 384 bits (127 compared)"]
    assert line_of(text, "return_loss")[2:7] == ["at most -12 dB", "-17.5 dB", "-19.25 to -17.5", "ss, 105 C",
                                                 "schematic, 416 bits"]
    stretch = line_of(text, "stretch_crosstalk_loss")
    assert stretch[3:7] == ["91.5 %", "87.25 to 91.5", "ss", "model on schematic blocks, 384 bits (127 compared)"]
    assert line_of(text, "duty_error")[3] == "not measured"
    assert "estimates at 1e-12, assuming 1.5 ps rms random jitter and 0.5 mV rms noise" in text


def test_head_names_generator_run_and_verdict(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    folder = write_run(tmp_path / "run", verdict="PASS", commit="0123abc")
    status, text = generate((folder, pending, tmp_path / "doc" / "datasheet.md"))
    assert status == 0
    assert text.splitlines()[0].startswith("<!-- generated by python -m reports.datasheet (make datasheet)")
    assert "do not edit by hand" in text.splitlines()[0]
    assert f"`{folder}`, SIGNOFF PASS, commit 0123abc" in text


def test_calibration_and_energy_from_bench_figures(run):
    status, text = generate(run)
    assert status == 0
    assert "| ss, 105 C | 79.5 ohm | 44.25 ohm | 24 |" in text
    assert "| tt, 105 C |" not in text
    assert "| ss, 105 C | 25 | 48.75 / 49.25 ohm | no |" in text
    assert "| ss | 31.5 % at 0 | 69.25 % at 255 | 0.165 % |" in text
    assert "| tt | 31.5 pJ/bit |" in text


def test_open_items_come_from_the_given_pending_file(run):
    status, text = generate(run)
    assert status == 0
    items = text.split("## 10 Open items")[1]
    assert "| `layout_example` | Drawn blocks | selectors not drawn in this case |" in items
    assert "corrector bench missing in this case" in items
    assert "layout_lane" not in items
    assert line_of(text, "duty_error")[-1] == "not measured, open"
    assert line_of(text, "energy")[-1] == "met on the schematic"


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["report.json", "spec/table.md", "spec/values.csv"])
def test_missing_file_fails(run, name, capsys):
    (run[0] / name).unlink()
    assert generate(run) == (1, None)
    assert name.split("/")[-1] in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text(PENDING)
    assert generate((tmp_path / "nowhere", pending, tmp_path / "doc" / "datasheet.md")) == (1, None)
    assert "is missing" in capsys.readouterr().err


def test_garbled_table_line_fails(run, capsys):
    table = run[0] / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 31.5 | pJ/bit | tt |", "| 31.5 pJ/bit | tt |"))
    assert generate(run) == (1, None)
    assert "cells" in capsys.readouterr().err


def test_garbled_limit_fails(run, capsys):
    table = run[0] / "spec" / "table.md"
    table.write_text(table.read_text().replace("| at most 44 |", "| below 44 |"))
    assert generate(run) == (1, None)
    assert "limit" in capsys.readouterr().err


def test_garbled_value_fails(run, capsys):
    values = run[0] / "spec" / "values.csv"
    values.write_text(values.read_text().replace("energy,tt,31.5,", "energy,tt,31.5x,"))
    assert generate(run) == (1, None)
    assert "not a number" in capsys.readouterr().err


def test_rows_out_of_order_fail(run, capsys):
    table = run[0] / "spec" / "table.md"
    lines = table.read_text().splitlines()
    lines[3], lines[5] = lines[5], lines[3]
    table.write_text("\n".join(lines) + "\n")
    assert generate(run) == (1, None)
    assert "disagrees with values.csv" in capsys.readouterr().err


def test_report_without_spec_items_fails(run, capsys):
    (run[0] / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    assert generate(run) == (1, None)
    assert "report.json" in capsys.readouterr().err


def test_pending_entry_without_reason_fails(run, capsys):
    run[1].write_text(PENDING + "layout_bare\n")
    assert generate(run) == (1, None)
    assert "without a reason" in capsys.readouterr().err


def test_missing_bench_figure_fails(run, capsys):
    (run[0] / "spec" / "dcc" / "ss" / "command.log").write_text("source = schematic\nstep_max_pct = 0.2\n")
    assert generate(run) == (1, None)
    assert "two codes" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Register map from the sources
# ------------------------------------------------------------------------------

REGS = """\
module regs (
    input  logic        clock,
    input  logic        reset,
    input  logic        select,
    input  logic        write,
    input  logic [2:0]  address,
    input  logic [31:0] write_data,
    output logic [31:0] read_data,
    output logic [3:0]  gain,
    output logic        go,
    input  logic [5:0]  count
);
    localparam logic [2:0] MODE  = 3'd0;
    localparam logic [2:0] COUNT = 3'd2;
    localparam logic [3:0] GAIN_RESET = 4'd9;
    always_comb begin
        read_data = '0;
        case (address)
            MODE:  read_data[3:0] = gain;
            COUNT: read_data[5:0] = count;
            default: ;
        endcase
    end
    always_ff @(posedge clock) begin
        if (reset) begin
            gain <= GAIN_RESET;
            go   <= 1'b0;
        end else begin
            if (writing) begin
                case (address)
                    MODE: begin
                        gain <= write_data[7:4];
                        go   <= write_data[0];
                    end
                    default: ;
                endcase
            end
        end
    end
endmodule
"""


def test_register_map_fields_and_reset(tmp_path):
    source = tmp_path / "regs.sv"
    source.write_text(REGS)
    mode, count = datasheet.register_map(source)
    assert (mode["address"], mode["name"], mode["access"]) == (0, "MODE", "rw")
    assert mode["fields"] == [("gain", 7, 4), ("go", 0, 0)]
    assert mode["reset"] == 9 << 4
    assert mode["write_only"] == ["go"]
    assert (count["address"], count["access"], count["reset"]) == (2, "r", None)


def test_register_map_garbled_write_fails(tmp_path):
    source = tmp_path / "regs.sv"
    source.write_text(REGS.replace("go   <= write_data[0];", "go   <= write_data[0] | gain[0];"))
    with pytest.raises(datasheet.DatasheetError, match="write line"):
        datasheet.register_map(source)
