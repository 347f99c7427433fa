"""Sequencer hold around the FRAC load"""

import subprocess
from pathlib import Path

from model import logic as ctrl

ROOT = Path(__file__).resolve().parent.parent

# With band_ovr set and the pump trim already measured, Ready follows Quiet at once, so the load of
# FRAC and the end of hold would share a reference edge
BENCH = """
`timescale 1ps/1ps
module bench;
    logic clk = 0, rst_n = 0;
    logic [2:0] state;
    logic hold, load;
    integer edge_count = 0, load_edge = -1, close_edge = -1;

    sequencer control (
        .clk(clk), .rst_n(rst_n), .pd(1'b0), .band_ovr(1'b1), .frac_write(1'b0), .search_done(1'b0),
        .trim_measured(1'b1), .locked(1'b0), .lost(1'b0), .state(state), .en_bias(), .en_vco(),
        .fast(), .en_cp(), .preset(), .hold(hold), .fb_run(), .load(load), .search_run(), .detect(),
        .measure(), .apply(), .lms_run(), .lol_set());

    always #5000 clk = !clk;

    initial begin
        #12000 rst_n = 1;
        repeat (400) begin
            @(posedge clk);
            #1;
            edge_count = edge_count + 1;
            if (load && load_edge < 0)
                load_edge = edge_count;
            if (!hold && close_edge < 0)
                close_edge = edge_count;
        end
        $display("load_edge %0d close_edge %0d", load_edge, close_edge);
        $finish;
    end
endmodule
"""


def run_rtl(tmp_path):
    bench = tmp_path / "bench.sv"
    bench.write_text(BENCH)
    program = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(program), str(bench),
                    str(ROOT / "rtl" / "sequencer.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout
    print(text, end="")
    words = text.split()
    return int(words[words.index("load_edge") + 1]), int(words[words.index("close_edge") + 1])


def test_hold_outlasts_the_load_in_rtl(tmp_path):
    load_edge, close_edge = run_rtl(tmp_path)
    assert load_edge > 0, "the sequencer never loaded FRAC"
    assert close_edge >= load_edge + 2, f"hold fell {close_edge - load_edge} edges after the load"


def test_hold_outlasts_the_load_in_the_mirror():
    mirror = ctrl.Logic(gain_reset_value=5645)
    mirror.ctrl = ctrl.ctrl_word(pd=False, band_ovr=True, band=12)
    mirror.state = ctrl.SEARCH
    mirror.search_phase = ctrl.QUIET
    mirror.timer = ctrl.QUIET_CYCLES - 1
    states, loads = [], []
    for _ in range(4):
        mirror._sequencer(mirror.state, 0, 0, 1, 0, 0)
        states.append(mirror.state)
        loads.append(mirror.load)
    assert loads[0] == 1
    assert states[:2] == [ctrl.SEARCH, ctrl.SEARCH] and states[2] == ctrl.CLOSE
