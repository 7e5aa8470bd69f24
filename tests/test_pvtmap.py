import random

import pytest

from bigslope import pvtmap
from bigslope.pvtmap import PvtMapError, codes_from_read, run_reads, run_trace

HOLD = 64


def word(stages):
    return (1 << stages) - 1


def reads(counts, rail=1):
    return [(word(stages), rail) for stages in counts]


# MAP

@pytest.mark.parametrize("stages, high, low", [
    (0, (15, 15), (15, 15)), (5, (15, 15), (15, 15)), (6, (11, 11), (11, 11)), (7, (11, 9), (11, 9)),
    (8, (9, 8), (8, 8)), (9, (8, 8), (7, 7)), (10, (7, 7), (7, 7)), (11, (7, 7), (6, 6)), (12, (6, 6), (6, 6)),
    (13, (6, 6), (5, 6)), (16, (6, 6), (5, 6)),
])
def test_map(stages, high, low, tmp_path):
    assert codes_from_read(word(stages), True, tmp_path / "high") == high
    assert codes_from_read(word(stages), False, tmp_path / "low") == low


def test_bits_with_therm0_first_and_a_bubble(tmp_path):
    bits = [1] * 10 + [0, 1] + [0] * 4      # eleven ones, bubble at stage 10
    assert codes_from_read(bits, 0, tmp_path / "low") == (6, 6)
    assert codes_from_read(bits, 1, tmp_path / "high") == (7, 7)


def test_reset_codes_are_15_and_first_read_is_direct(tmp_path):
    reset, trace = run_trace([(word(8), 0)], tmp_path)
    assert reset == (15, 15)
    assert trace == [(8, 0, (8, 8), (8, 8))]


def test_codes_are_never_zero(tmp_path):
    for rail in (0, 1):
        reset, codes = run_reads(reads(range(17), rail), tmp_path / f"up{rail}")
        assert all(0 not in pair for pair in codes)
        reset, codes = run_reads(reads(range(16, -1, -1), rail), tmp_path / f"down{rail}")
        assert all(0 not in pair for pair in codes)


# HYSTERESIS

@pytest.mark.parametrize("first, second", [(9, 10), (10, 9)])
def test_dither_between_adjacent_counts_never_moves_the_codes(first, second, tmp_path):
    chooser = random.Random(20261)
    counts = [first] + [chooser.choice((first, second)) for _ in range(10_000)]
    assert counts.count(first) > 4000 and counts.count(second) > 4000
    reset, trace = run_trace(reads(counts, 0), tmp_path)
    assert [read.count for read in trace] == counts
    start = trace[0].then
    assert all(read.code == start and read.then == start for read in trace)


def test_dithering_rail_bit_never_moves_the_codes(tmp_path):
    chooser = random.Random(20262)
    rails = [1] + [chooser.choice((0, 1)) for _ in range(4000)]
    reset, trace = run_trace([(word(9), rail) for rail in rails], tmp_path)
    assert [read.rail for read in trace] == rails
    assert all(read.code == (8, 8) and read.then == (8, 8) for read in trace)


@pytest.mark.parametrize("second, codes", [(12, (6, 6)), (8, (9, 8))])
def test_two_stage_move_is_taken_at_once(second, codes, tmp_path):
    reset, found = run_reads(reads([10, second]), tmp_path)
    assert found == [(7, 7), codes]


def test_two_stage_move_with_a_rail_change_is_taken_at_once(tmp_path):
    reset, found = run_reads([(word(11), 1), (word(9), 0)], tmp_path)
    assert found == [(7, 7), (7, 7)]
    reset, found = run_reads([(word(11), 1), (word(13), 0), (word(11), 0)], tmp_path / "back")
    assert found == [(7, 7), (5, 6), (6, 6)]


def test_two_stage_move_interrupts_a_held_one(tmp_path):
    reset, found = run_reads(reads([9] + [10] * 30 + [11], 0), tmp_path)
    assert found == [(7, 7)] * 31 + [(6, 6)]


def test_one_stage_move_applies_on_the_64th_read(tmp_path):
    reset, found = run_reads(reads([9] + [10] * HOLD), tmp_path)
    assert found[:HOLD] == [(8, 8)] * HOLD          # first read and 63 reads of 10
    assert found[HOLD] == (7, 7)


def test_one_stage_move_down_applies_on_the_64th_read(tmp_path):
    reset, found = run_reads(reads([12] + [11] * HOLD, 0), tmp_path)
    assert found == [(6, 6)] * HOLD + [(6, 6)]
    reset, found = run_reads(reads([9] + [8] * HOLD), tmp_path / "high")
    assert found == [(8, 8)] * HOLD + [(9, 8)]


@pytest.mark.parametrize("stages, before, after", [(8, 0, 1), (8, 1, 0), (9, 1, 0), (11, 0, 1)])
def test_rail_change_applies_on_the_64th_read(stages, before, after, tmp_path):
    reset, found = run_reads([(word(stages), before)] + [(word(stages), after)] * HOLD, tmp_path)
    old = found[0]
    new = pvtmap.run_reads([(word(stages), after)], tmp_path / "alone")[1][0]
    assert old != new
    assert found == [old] * HOLD + [new]


def test_one_stage_move_with_a_rail_change_is_held(tmp_path):
    reset, found = run_reads([(word(10), 1)] + [(word(9), 0)] * HOLD, tmp_path)
    assert found == [(7, 7)] * HOLD + [(7, 7)]
    reset, found = run_reads([(word(10), 1)] + [(word(11), 0)] * HOLD, tmp_path / "up")
    assert found == [(7, 7)] * HOLD + [(6, 6)]


def test_interrupted_rail_change_starts_counting_again(tmp_path):
    trace = [(word(9), 1)] + [(word(9), 0)] * (HOLD - 1) + [(word(9), 1)] + [(word(9), 0)] * (HOLD - 1)
    reset, found = run_reads(trace + [(word(9), 0)], tmp_path)
    assert found == [(8, 8)] * len(trace) + [(7, 7)]


def test_interrupted_move_starts_counting_again(tmp_path):
    counts = [9] + [10] * (HOLD - 1) + [9] + [10] * (HOLD - 1)
    reset, found = run_reads(reads(counts + [10]), tmp_path)
    assert found == [(8, 8)] * len(counts) + [(7, 7)]


def test_move_to_the_other_side_starts_counting_again(tmp_path):
    counts = [9] + [10] * (HOLD - 1) + [8] * (HOLD - 1)
    reset, found = run_reads(reads(counts + [10]), tmp_path)
    assert found == [(8, 8)] * (len(counts) + 1)


def test_count_held_at_a_shared_code_moves_the_band(tmp_path):
    # 10 and 11 give the same codes with the rail high, so a held 11 changes nothing but the read the band
    # is set on, and 12 is then one stage away
    reset, found = run_reads(reads([10] + [11] * HOLD + [12]), tmp_path)
    assert found == [(7, 7)] * (HOLD + 1) + [(7, 7)]


# MAKE BEFORE BREAK

@pytest.mark.parametrize("trace, old, new", [
    (reads([10, 8]), (7, 7), (9, 8)),                             # 0111 to 1001 up, 0111 to 1000 down
    (reads([9] + [10] * HOLD), (8, 8), (7, 7)),                    # 1000 to 0111 on both halves
    (reads([7, 5]), (11, 9), (15, 15)),
    (reads([13, 11]), (6, 6), (7, 7)),                            # 0110 to 0111 on both halves
    (reads([13, 7], 0), (5, 6), (11, 9)),                         # 0101 to 1011 up, 0110 to 1001 down
    ([(word(8), 1)] + [(word(8), 0)] * HOLD, (9, 8), (8, 8)),     # rail change, up half only
])
def test_code_change_is_old_or_new_for_one_cycle_on_each_half(trace, old, new, tmp_path):
    reset, found = run_trace(trace, tmp_path)
    assert found[-2].then == old
    assert found[-1].code == (old[0] | new[0], old[1] | new[1])
    assert found[-1].then == new


def test_direct_read_skips_the_hold_and_the_or_cycle(tmp_path):
    reset, trace = run_trace([(word(9), 1), (word(10), 1)], tmp_path, direct=[1])
    assert trace[1] == (10, 1, (7, 7), (7, 7))
    reset, trace = run_trace([(word(8), 1), (word(8), 0)], tmp_path / "rail", direct=[1])
    assert trace[1] == (8, 0, (8, 8), (8, 8))


# FAILURES

def test_bad_read_fails(tmp_path):
    with pytest.raises(PvtMapError, match="16 bits"):
        codes_from_read([1, 0, 1], True, tmp_path)
    with pytest.raises(PvtMapError, match="does not fit"):
        codes_from_read(1 << 16, True, tmp_path)
    with pytest.raises(PvtMapError, match="rail_high"):
        codes_from_read(word(9), 2, tmp_path)
    with pytest.raises(PvtMapError, match="rail_high"):
        codes_from_read(word(9), None, tmp_path)
    with pytest.raises(PvtMapError, match="pair"):
        run_trace([word(9)], tmp_path)
    with pytest.raises(PvtMapError, match="between 1 and"):
        run_reads([], tmp_path)
    with pytest.raises(PvtMapError, match="direct reads"):
        run_trace([(word(3), 1)], tmp_path, direct=[4])


@pytest.mark.parametrize("missing", ["iverilog", "vvp"])
def test_missing_tool_fails(missing, tmp_path, monkeypatch):
    real_which = pvtmap.shutil.which
    monkeypatch.setattr(pvtmap.shutil, "which", lambda tool: None if tool == missing else real_which(tool))
    with pytest.raises(PvtMapError, match=f"{missing} not found"):
        codes_from_read(word(10), True, tmp_path)


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "pvt_map.sv"
    broken.write_text("module pvt_map (input logic clk\nendmodule\n")
    monkeypatch.setattr(pvtmap, "SOURCES", [broken, pvtmap.SOURCES[1]])
    with pytest.raises(PvtMapError, match="iverilog failed"):
        codes_from_read(word(10), True, tmp_path / "run")


def test_unreadable_output_fails(tmp_path, monkeypatch):
    silent = tmp_path / "silent_tb.sv"
    silent.write_text("module silent_tb; initial $finish; endmodule\n")
    monkeypatch.setattr(pvtmap, "SOURCES", [pvtmap.SOURCES[0], silent])
    with pytest.raises(PvtMapError, match="can't be read"):
        codes_from_read(word(10), True, tmp_path / "run")


GOOD = "read 0 count=10 rail=1 code=7/7 then=7/7"


@pytest.mark.parametrize("output, message", [
    (f"reset code=15/15\nread 0 count=10 rail=1 code=x/7 then=7/7\ndone 1 reads\n", "line that can't be read"),
    (f"reset code=15/15\nread 0 count=10 rail=2 code=7/7 then=7/7\ndone 1 reads\n", "line that can't be read"),
    (f"reset code=15/15\nread 0 count=10 code=7/7 then=7/7\ndone 1 reads\n", "line that can't be read"),
    (f"reset code=15/15\nread 0 count=10 rail=1 code=7 then=7/7\ndone 1 reads\n", "line that can't be read"),
    (f"reset code=15/15\n{GOOD}\n{GOOD}\ndone 1 reads\n", "line that can't be read"),
    (f"reset code=15/15\n{GOOD}\n", "end line missing"),
    (f"{GOOD}\ndone 1 reads\n", "reset line missing"),
    (f"reset code=15\n{GOOD}\ndone 1 reads\n", "line that can't be read"),
    ("reset code=15/15\nread 1 count=10 rail=1 code=7/7 then=7/7\ndone 1 reads\n", "0 of 1 reads"),
    (f"reset code=15/15\n{GOOD}\nERROR: pvt_map_tb.sv:3: fault\ndone 1 reads\n", "line that can't be read"),
])
def test_garbled_output_fails(output, message):
    with pytest.raises(PvtMapError, match=message):
        pvtmap.parse(output, 1)


def test_parse_reads_a_good_trace():
    reset, trace = pvtmap.parse("reset code=15/15\nread 0 count=9 rail=0 code=7/7 then=7/7\n"
                                "read 1 count=13 rail=1 code=7/7 then=5/6\n"
                                "done 2 reads\nrtl/tb/pvt_map_tb.sv:47: $finish called at 20000 (1ps)\n", 2)
    assert reset == (15, 15)
    assert trace == [(9, 0, (7, 7), (7, 7)), (13, 1, (7, 7), (5, 6))]
