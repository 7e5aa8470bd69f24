import pytest

from bigslope import pvtmap
from bigslope.pvtmap import PvtMapError, code_from_therm, run_reads


def word(stages):
    return (1 << stages) - 1


@pytest.mark.parametrize("stages, code", [(0, 15), (5, 15), (6, 11), (7, 9), (8, 8), (9, 8), (10, 7), (11, 7),
                                          (12, 6), (13, 5), (16, 5)])
def test_map(stages, code, tmp_path):
    assert code_from_therm(word(stages), tmp_path) == code


def test_bits_with_therm0_first_and_a_bubble(tmp_path):
    bits = [1] * 9 + [0, 1] + [0] * 5      # ten ones, bubble at stage 9
    assert code_from_therm(bits, tmp_path) == 7


def test_reset_code_is_15(tmp_path):
    reset, codes = run_reads([word(10)], tmp_path)
    assert reset == 15
    assert codes == [7]


def test_one_stage_move_waits_for_four_reads(tmp_path):
    reset, codes = run_reads([word(9)] + [word(10)] * 4 + [word(9)], tmp_path)
    assert codes == [8, 8, 8, 8, 7, 7]


def test_interrupted_move_starts_counting_again(tmp_path):
    reads = [word(10), word(9), word(9), word(9), word(10), word(9), word(9), word(9), word(9)]
    reset, codes = run_reads(reads, tmp_path)
    assert codes == [7, 7, 7, 7, 7, 7, 7, 7, 8]


@pytest.mark.parametrize("second, code", [(12, 6), (8, 8)])
def test_two_stage_move_is_taken_at_once(second, code, tmp_path):
    reset, codes = run_reads([word(10), word(second)], tmp_path)
    assert codes == [7, code]


def test_code_is_never_zero(tmp_path):
    reset, codes = run_reads([word(stages) for stages in range(17)], tmp_path / "up")
    assert 0 not in codes
    reset, codes = run_reads([word(stages) for stages in range(16, -1, -1)], tmp_path / "down")
    assert 0 not in codes


def test_bad_thermometer_fails(tmp_path):
    with pytest.raises(PvtMapError, match="16 bits"):
        code_from_therm([1, 0, 1], tmp_path)
    with pytest.raises(PvtMapError, match="does not fit"):
        code_from_therm(1 << 16, tmp_path)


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
