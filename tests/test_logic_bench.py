import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


reset = load("reset")
logic = load("logic")

HEADER = """`timescale 1ns / 1ps

module coptra_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [2:0]  band,
    output logic        lock
);
"""


def write_top(root, body):
    os.makedirs(root / "rtl", exist_ok=True)
    (root / "rtl" / "coptra_ctrl.sv").write_text(HEADER + body + "\nendmodule\n")


def test_reset_counts_known_unknowns(tmp_path):
    # band[1] is never reset, lock floats, and address 5 reads four bits of band's flop
    write_top(tmp_path, """
    logic [2:0] state;
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) state[0] <= 1'b0; else state[0] <= 1'b1;
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) state[2] <= 1'b1;
    assign band = state;
    assign lock = 1'bz;
    assign reg_rdata = (reg_addr == 4'd5) ? {12'd0, state, 1'b0} : 16'd0;
""")
    # three bits at each of the four samples during reset and the one after it
    assert reset.unknown_outputs(str(tmp_path), str(tmp_path / "run")) == (15, 12)


def test_reset_counts_unknowns_during_reset(tmp_path):
    # lock is set only once reset is released, so it is unknown during reset and 1 after
    write_top(tmp_path, """
    logic set;
    always_ff @(posedge clk_ref)
        if (rst_n) set <= 1'b1;
    assign band = 3'd0;
    assign lock = set;
    assign reg_rdata = 16'd0;
""")
    total, during = reset.unknown_outputs(str(tmp_path), str(tmp_path / "run"))
    # one sample after each of the four edges of reset
    assert (total, during) == (4, 4)


def test_reset_clean_top_counts_zero(tmp_path):
    write_top(tmp_path, """
    assign band = 3'd2;
    assign lock = 1'b0;
    assign reg_rdata = {12'd0, reg_addr};
""")
    assert reset.unknown_outputs(str(tmp_path), str(tmp_path / "run")) == (0, 0)


def test_reset_reads_every_word_behind_the_index(tmp_path):
    # four words of an unreset memory, seen at address 15 with index 0 and then at indexes 0 to 3
    write_top(tmp_path, """
    logic [7:0] index;
    logic [15:0] memory [0:3];
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) index <= 8'd0;
        else if (reg_we && reg_addr == 4'd14) index <= reg_wdata[7:0];
    assign reg_rdata = (reg_addr == 4'd15 && index < 8'd4) ? memory[index[1:0]] : 16'd0;
    assign band = 3'd0;
    assign lock = 1'b0;
""")
    # sixteen bits at address 15 in each of the five samples, and in each of the four words after reset
    assert reset.unknown_outputs(str(tmp_path), str(tmp_path / "run")) == (144, 64)


def test_reset_fails_on_unparsed_port(tmp_path):
    os.makedirs(tmp_path / "rtl")
    (tmp_path / "rtl" / "coptra_ctrl.sv").write_text(
        "module coptra_ctrl (\n    input logic clk_ref,\n    output logic [WIDTH-1:0] band\n);\nendmodule\n")
    with pytest.raises(SystemExit):
        reset.unknown_outputs(str(tmp_path), str(tmp_path / "run"))


def test_reset_fails_on_compile_error(tmp_path):
    write_top(tmp_path, "    assign band = undeclared_net;\n    assign lock = 1'b0;\n")
    with pytest.raises(SystemExit):
        reset.unknown_outputs(str(tmp_path), str(tmp_path / "run"))


def results(tmp_path, cases):
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"cases": cases}))
    return str(path)


def test_summary_counts_failed_cases(tmp_path):
    path = results(tmp_path, [
        {"name": "filter", "passed": True, "detail": "40000 cycles"},
        {"name": "relock:12-13", "passed": False, "detail": "no lock"},
        {"name": "relock:13-12", "passed": True, "detail": "0.9 us"},
    ])
    lines, failures, misses = logic.summary(path, ["filter", "relock"])
    assert (failures, misses) == (1, 0)
    assert len(lines) == 3
    assert lines[1].startswith("FAIL")


def test_summary_keeps_listed_misses_apart(tmp_path):
    path = results(tmp_path, [
        {"name": "relock:12-13", "passed": True, "detail": "within 10 ps"},
        {"name": "relock_time:12-13", "passed": False, "detail": "9 us", "listed": True},
        {"name": "relock:13-12", "passed": False, "detail": "no lock"},
        {"name": "relock_time:13-14", "passed": True, "detail": "1.5 us", "listed": True},
    ])
    lines, failures, misses = logic.summary(path, ["relock"])
    assert (failures, misses) == (1, 1)
    assert [line.split()[0] for line in lines] == ["pass", "MISS", "FAIL", "pass"]


def test_summary_fails_on_garbled_listed_flag(tmp_path):
    path = results(tmp_path, [{"name": "filter", "passed": True, "detail": "", "listed": "yes"}])
    with pytest.raises(SystemExit):
        logic.summary(path, ["filter"])


def test_summary_fails_on_missing_case(tmp_path):
    path = results(tmp_path, [{"name": "filter", "passed": True, "detail": ""}])
    with pytest.raises(SystemExit):
        logic.summary(path, ["filter", "relock"])


def test_summary_fails_on_case_without_verdict(tmp_path):
    path = results(tmp_path, [{"name": "filter", "passed": None, "detail": "crashed"}])
    with pytest.raises(SystemExit):
        logic.summary(path, ["filter"])


def test_summary_fails_on_garbled_results(tmp_path):
    path = tmp_path / "results.json"
    path.write_text("{\"cases\": [")
    with pytest.raises(ValueError):
        logic.summary(str(path), ["filter"])


def cases():
    import sys
    sys.path[:0] = [ROOT, os.path.join(ROOT, "tests", "cocotb")]
    import logic_cases
    return logic_cases


def test_phase_error_against_nearest_reference_edge():
    lc = cases()
    rise = 2e-9 + 1000 * 4e-9
    assert lc.phase_error(rise + 3e-12) == pytest.approx(3e-12, abs=1e-16)
    assert lc.phase_error(rise - 5e-12) == pytest.approx(-5e-12, abs=1e-16)
    assert lc.phase_error(rise + 1.9e-9) == pytest.approx(1.9e-9, abs=1e-16)
    assert lc.phase_error(rise + 2.1e-9) == pytest.approx(-1.9e-9, abs=1e-16)


def test_codes_follow_the_wrapper_order():
    lc = cases()
    word = (37 | 700 << 6 | 99 << 16 | 14 << 23 | 1 << 28 | 0 << 29 | 1 << 30 | 0 << 31 | 1 << 32 | 0 << 33
            | 1 << 34 | 1 << 35)
    codes = lc.Codes(word)
    assert (codes.band, codes.integ, codes.prop, codes.ratio) == (37, 700, 99, 14)
    assert (codes.ring_hold, codes.div_rst, codes.lock, codes.lock_lost) == (1, 0, 1, 0)
    assert (codes.gear, codes.cal_done, codes.cal_fail, codes.loop_run) == (1, 0, 1, 1)


def test_switch_order_covers_every_pair_once():
    lc = cases()
    tour = lc.euler_tour(16)
    pairs = list(zip(tour, tour[1:]))
    assert len(pairs) == 42
    assert set(pairs) == {(a, b) for a in lc.RATIOS for b in lc.RATIOS if a != b}
    assert tour[0] == 16


def test_unreachable_references_lie_beyond_the_bands():
    lc = cases()
    blocks = lc.model.Blocks.from_json(os.path.join(ROOT, "tests", "cases", "blocks_nominal.json"))
    ring = lc.model.oscillator(blocks, 12)
    target = 12 * blocks.f_ref
    slow = lc.unreachable_drift(blocks, 0, 0.85)
    fast = lc.unreachable_drift(blocks, 63, 1.15)
    assert (1 + slow) / ring.period(0, 512) == pytest.approx(0.85 * target)
    assert (1 + fast) / ring.period(63, 512) == pytest.approx(1.15 * target)
    assert slow < 0 < fast


def test_top_band_case_chooses_band_63_from_band_62():
    # band 63 half a band inside the range: it misses the target, band 62 reaches it
    lc = cases()
    for name in ("blocks_tt.json", "blocks_nominal.json"):
        blocks = lc.model.Blocks.from_json(os.path.join(ROOT, "tests", "cases", name))
        drift = lc.unreachable_drift(blocks, 63, lc.TOP_BAND_MARGIN)
        search = lc.model.band_search(blocks, 12, drift=drift)
        assert not search.cal_fail and search.band == 63
        assert search.counts[63] < lc.model.WINDOW <= search.counts[62]


def test_search_budget_counts_every_band():
    lc = cases()
    assert lc.search_budget(128) == 5 + 64 * (128 + 9)
    assert lc.search_budget(1024) == 5 + 64 * 1033
