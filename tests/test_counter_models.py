# ============================================================================
# test_counter_models.py : behavioural models of the tiled counters
# ============================================================================

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

BENCH = """
`timescale 1ns/1ps
module bench;
  reg CK = 0, RST_N = 1;
  wire [{top}:0] Q;
  {name} dut (.CK(CK), .RST_N(RST_N), .Q(Q));
  task hit; begin #5 CK = 1; #5 CK = 0; end endtask
  integer k;
  initial begin
    #1 $display("START %h", Q);
    for (k = 0; k < 6; k = k + 1) begin hit; $display("HIT %h", Q); end
    #5 RST_N = 0; #1 $display("CLEAR %h", Q);
    hit; $display("HELD %h", Q);
    #5 RST_N = 1; hit; $display("AFTER %h", Q);
    $finish;
  end
endmodule
"""


def simulate(tmp_path, name, bits):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp must be on the PATH")
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH.format(top=bits - 1, name=name))
    subprocess.run(["iverilog", "-g2012", "-o", tmp_path / "bench.vvp", bench, ROOT / "counters" / f"{name}.v"], check=True)
    done = subprocess.run(["vvp", "-n", tmp_path / "bench.vvp"], check=True, capture_output=True, text=True)
    return [line.split() for line in done.stdout.splitlines() if line.split() and line.split()[0].isupper()]


@pytest.mark.parametrize("name, bits, start", [("garc_cnt8_csel", 8, 0xFB), ("garc_cnt16_csel", 16, 0xFFFB)])
def test_model_counts_wraps_and_clears(tmp_path, name, bits, start):
    rows = simulate(tmp_path, name, bits)
    values = [(word, int(value, 16)) for word, value in rows]
    wrap = 1 << bits
    assert values[0] == ("START", start)
    assert [value for word, value in values if word == "HIT"] == [(start + k) % wrap for k in range(1, 7)]
    assert values[-3:] == [("CLEAR", 0), ("HELD", 0), ("AFTER", 1)]
