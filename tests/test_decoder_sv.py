import itertools
import subprocess
from pathlib import Path

import pytest

from rebtick.measure import MeasureError, decode_fields

ROOT = Path(__file__).resolve().parents[1]
CAPTURES = ROOT / "tests" / "cases" / "captures_tt.txt"
DECODER = ROOT / "rtl" / "timestamp_decode.sv"
HEADER = ["name", "n", "phase", "q", "d", "a", "b", "timestamp"]

TESTBENCH = """\
`timescale 1ns / 1ps
module decoder_tb;
  logic [7:0]  q;
  logic [3:0]  d;
  logic [8:0]  a_cap, b_cap;
  logic [13:0] timestamp;
  logic        bubble;
  int          handle, fields;
  string       path;

  timestamp_decode dut (.q, .d, .a_cap, .b_cap, .timestamp, .bubble);

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=PATH");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%b %b %d %d\\n", q, d, a_cap, b_cap);
      if (fields != 4) $fatal(1, "vector with %0d fields", fields);
      #1;
      $display("%0d %b", timestamp, bubble);
    end
    $display("end");
    $finish;
  end
endmodule
"""


def read_captures(path):
    """Rows of a capture table: name, q (q0 first), d (d0 first), a, b and the recorded timestamp or None."""
    assert path.is_file(), f"no capture table at {path}"
    rows = []
    header_seen = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if not header_seen:
            assert fields == HEADER, f"{path}:{number}: header {fields}, expected {HEADER}"
            header_seen = True
            continue
        assert len(fields) == len(HEADER), f"{path}:{number}: {len(fields)} fields"
        name, _, _, q, d, a, b, timestamp = fields
        assert len(q) == 8 and set(q) <= {"0", "1"}, f"{path}:{number}: q {q!r}"
        assert len(d) == 4 and set(d) <= {"0", "1"}, f"{path}:{number}: d {d!r}"
        rows.append({
            "name": name,
            "q": [int(bit) for bit in q],
            "d": [int(bit) for bit in d],
            "a": int(a),
            "b": int(b),
            "timestamp": None if timestamp == "-" else int(timestamp),
        })
    assert header_seen and rows, f"{path} holds no captures"
    return rows


def python_decode(q, d, a, b):
    try:
        return decode_fields(q, d, a, b)["timestamp"]
    except MeasureError:
        return None


def verilog_decode(folder, vectors):
    """(timestamp or None for a bubble) for each (q, d, a, b) through timestamp_decode in Icarus."""
    source = folder / "decoder_tb.sv"
    source.write_text(TESTBENCH)
    lines = ["".join(str(bit) for bit in reversed(q)) + " " + "".join(str(bit) for bit in reversed(d)) + f" {a} {b}"
             for q, d, a, b in vectors]
    table = folder / "vectors.txt"
    table.write_text("\n".join(lines) + "\n")
    binary = folder / "decoder_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(DECODER), str(source)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    assert not compiled.stderr.strip(), compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary), f"+vectors={table}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    output = [line.split() for line in run.stdout.splitlines() if line.strip() and "$finish" not in line]
    assert output and output[-1] == ["end"], run.stdout[-500:]
    output = output[:-1]
    assert len(output) == len(vectors), f"{len(output)} results for {len(vectors)} vectors"
    results = []
    for fields in output:
        assert len(fields) == 2 and fields[1] in ("0", "1"), fields
        results.append(None if fields[1] == "1" else int(fields[0]))
    return results


def test_captures_decode_alike_in_python_and_verilog(tmp_path):
    rows = read_captures(CAPTURES)
    vectors = [(row["q"], row["d"], row["a"], row["b"]) for row in rows]
    verilog = verilog_decode(tmp_path, vectors)
    for row, found in zip(rows, verilog):
        python = python_decode(row["q"], row["d"], row["a"], row["b"])
        assert python == row["timestamp"], f"{row['name']}: Python gives {python}, the table {row['timestamp']}"
        assert found == python, f"{row['name']}: Verilog gives {found}, Python {python}"


# Every thermometer and count pattern with A and B around their carries
def test_every_fine_and_count_pattern_decodes_alike(tmp_path):
    counters = [(100, 99), (0, 511), (511, 510), (256, 255), (7, 300)]
    vectors = [([(fine >> k) & 1 for k in range(8)], [(low >> k) & 1 for k in range(4)], a, b)
               for (a, b), fine, low in itertools.product(counters, range(256), range(16))]
    verilog = verilog_decode(tmp_path, vectors)
    mismatches = [(vector, found, python_decode(*vector))
                  for vector, found in zip(vectors, verilog) if found != python_decode(*vector)]
    assert not mismatches, f"{len(mismatches)} mismatches, first {mismatches[:3]}"
    assert sum(found is None for found in verilog) == len(counters) * 16 * (256 - 8 * 3)


def test_missing_capture_table_fails(tmp_path):
    with pytest.raises(AssertionError):
        read_captures(tmp_path / "captures_tt.txt")


@pytest.mark.parametrize("text", [
    "",
    "name n phase q d a b\nx 1 0.5 11110000 0111 510 510 16347\n",
    "name n phase q d a b timestamp\n",
    "name n phase q d a b timestamp\nx 1 0.5 1111000 0111 510 510 16347\n",
    "name n phase q d a b timestamp\nx 1 0.5 11110000 0121 510 510 16347\n",
    "name n phase q d a b timestamp\nx 1 0.5 11110000 0111 510 16347\n",
])
def test_garbled_capture_table_fails(tmp_path, text):
    path = tmp_path / "captures_tt.txt"
    path.write_text(text)
    with pytest.raises(AssertionError):
        read_captures(path)
