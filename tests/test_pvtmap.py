import random

import pytest

from bigslope import pvtmap
from bigslope.pvtmap import PvtMapError, code_from_therm, run_reads, run_trace

HOLD = 64


def word(stages):
    return (1 << stages) - 1


# MAP

@pytest.mark.parametrize("stages, code", [(0, 15), (5, 15), (6, 11), (7, 9), (8, 8), (9, 8), (10, 7), (11, 7),
                                          (12, 6), (13, 6), (16, 6)])
def test_map(stages, code, tmp_path):
    assert code_from_therm(word(stages), tmp_path) == code


def test_bits_with_therm0_first_and_a_bubble(tmp_path):
    bits = [1] * 9 + [0, 1] + [0] * 5      # ten ones, bubble at stage 9
    assert code_from_therm(bits, tmp_path) == 7


def test_reset_code_is_15_and_first_read_is_direct(tmp_path):
    reset, trace = run_trace([word(10)], tmp_path)
    assert reset == 15
    assert trace == [(10, 7, 7)]


def test_code_is_never_zero(tmp_path):
    reset, codes = run_reads([word(stages) for stages in range(17)], tmp_path / "up")
    assert 0 not in codes
    reset, codes = run_reads([word(stages) for stages in range(16, -1, -1)], tmp_path / "down")
    assert 0 not in codes


# HYSTERESIS

@pytest.mark.parametrize("first, second", [(9, 10), (10, 9)])
def test_dither_between_adjacent_counts_never_moves_the_code(first, second, tmp_path):
    chooser = random.Random(20261)
    reads = [first] + [chooser.choice((first, second)) for _ in range(10_000)]
    assert reads.count(first) > 4000 and reads.count(second) > 4000
    reset, trace = run_trace([word(stages) for stages in reads], tmp_path)
    assert [read.count for read in trace] == reads
    start = trace[0].then
    assert all(read.seg == start and read.then == start for read in trace)


@pytest.mark.parametrize("second, code", [(12, 6), (8, 8)])
def test_two_stage_move_is_taken_at_once(second, code, tmp_path):
    reset, codes = run_reads([word(10), word(second)], tmp_path)
    assert codes == [7, code]


def test_two_stage_move_interrupts_a_held_one(tmp_path):
    reads = [word(9)] + [word(10)] * 30 + [word(11)]
    reset, codes = run_reads(reads, tmp_path)
    assert codes == [8] * 31 + [7]


def test_one_stage_move_applies_on_the_64th_read(tmp_path):
    reset, codes = run_reads([word(9)] + [word(10)] * HOLD, tmp_path)
    assert codes[:HOLD] == [8] * HOLD           # first read and 63 reads of 10
    assert codes[HOLD] == 7


def test_one_stage_move_down_applies_on_the_64th_read(tmp_path):
    reset, codes = run_reads([word(12)] + [word(11)] * HOLD, tmp_path)
    assert codes == [6] * HOLD + [7]


def test_interrupted_move_starts_counting_again(tmp_path):
    reads = [word(9)] + [word(10)] * (HOLD - 1) + [word(9)] + [word(10)] * (HOLD - 1)
    reset, codes = run_reads(reads + [word(10)], tmp_path)
    assert codes == [8] * len(reads) + [7]


def test_move_to_the_other_side_starts_counting_again(tmp_path):
    reads = [word(9)] + [word(10)] * (HOLD - 1) + [word(8)] * (HOLD - 1)
    reset, codes = run_reads(reads + [word(10)], tmp_path)
    assert codes == [8] * (len(reads) + 1)


def test_count_held_at_a_shared_code_moves_the_band(tmp_path):
    # 10 and 11 give the same code, so a held 11 changes nothing but the count the band is set on
    reads = [word(10)] + [word(11)] * HOLD + [word(12)]
    reset, codes = run_reads(reads, tmp_path)
    assert codes == [7] * (HOLD + 1) + [7]


# MAKE BEFORE BREAK

@pytest.mark.parametrize("reads, old, new", [
    ([10, 8], 7, 8),                          # two stages, 0111 to 1000
    ([9] + [10] * HOLD, 8, 7),                # one stage held, 1000 to 0111
    ([7, 5], 9, 15),                          # 1001 to 1111
    ([13, 11], 6, 7),                         # 0110 to 0111
    ([13, 8], 6, 8),                          # 0110 to 1000
])
def test_code_change_is_old_or_new_for_one_cycle(reads, old, new, tmp_path):
    reset, trace = run_trace([word(stages) for stages in reads], tmp_path)
    assert trace[-2].then == old
    assert trace[-1].seg == old | new
    assert trace[-1].then == new


def test_direct_read_skips_the_hold_and_the_or_cycle(tmp_path):
    reset, trace = run_trace([word(9), word(10)], tmp_path, direct=[1])
    assert trace[1] == (10, 7, 7)


# FAILURES

def test_bad_thermometer_fails(tmp_path):
    with pytest.raises(PvtMapError, match="16 bits"):
        code_from_therm([1, 0, 1], tmp_path)
    with pytest.raises(PvtMapError, match="does not fit"):
        code_from_therm(1 << 16, tmp_path)
    with pytest.raises(PvtMapError, match="between 1 and"):
        run_reads([], tmp_path)
    with pytest.raises(PvtMapError, match="direct reads"):
        run_trace([word(3)], tmp_path, direct=[4])


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pvtmap.shutil, "which", lambda tool: None)
    with pytest.raises(PvtMapError, match="iverilog not found"):
        code_from_therm(word(10), tmp_path)


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "pvt_map.sv"
    broken.write_text("module pvt_map (input logic clk\nendmodule\n")
    monkeypatch.setattr(pvtmap, "SOURCES", [broken, pvtmap.SOURCES[1]])
    with pytest.raises(PvtMapError, match="iverilog failed"):
        code_from_therm(word(10), tmp_path / "run")


def test_unreadable_output_fails(tmp_path, monkeypatch):
    silent = tmp_path / "silent_tb.sv"
    silent.write_text("module silent_tb; initial $finish; endmodule\n")
    monkeypatch.setattr(pvtmap, "SOURCES", [pvtmap.SOURCES[0], silent])
    with pytest.raises(PvtMapError, match="can't be read"):
        code_from_therm(word(10), tmp_path / "run")


@pytest.mark.parametrize("output, message", [
    ("reset seg=15\nread 0 count=10 seg=x then=7\ndone 1 reads\n", "line that can't be read"),
    ("reset seg=15\nread 0 count=10 seg=7 then=7\nread 0 count=10 seg=7 then=7\ndone 1 reads\n",
     "line that can't be read"),
    ("reset seg=15\nread 0 count=10 seg=7 then=7\n", "end line missing"),
    ("read 0 count=10 seg=7 then=7\ndone 1 reads\n", "reset line missing"),
    ("reset seg=15\nread 1 count=10 seg=7 then=7\ndone 1 reads\n", "0 of 1 reads"),
    ("reset seg=15\nread 0 count=10 seg=7 then=7\nERROR: pvt_map_tb.sv:3: fault\ndone 1 reads\n",
     "line that can't be read"),
])
def test_garbled_output_fails(output, message):
    with pytest.raises(PvtMapError, match=message):
        pvtmap.parse(output, 1)


def test_parse_reads_a_good_trace():
    reset, trace = pvtmap.parse("reset seg=15\nread 0 count=9 seg=8 then=8\nread 1 count=12 seg=14 then=6\n"
                                "done 2 reads\nrtl/tb/pvt_map_tb.sv:47: $finish called at 20000 (1ps)\n", 2)
    assert reset == 15
    assert trace == [(9, 8, 8), (12, 14, 6)]
