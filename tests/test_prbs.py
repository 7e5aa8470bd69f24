import pytest

from bigslope.prbs import PERIOD, phase, prbs7


def test_period_and_weight():
    bits = prbs7(0x7F, 3 * PERIOD)
    assert PERIOD == 127
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64


def test_no_shorter_period():
    bits = prbs7(0x15, 2 * PERIOD)
    for shift in range(1, PERIOD):
        assert bits[shift:shift + PERIOD] != bits[:PERIOD]


def test_first_bits_from_all_ones():
    # x[n] = x[n-7] xor x[n-6], with x[-7] .. x[-1] all 1 from seed 0x7F:
    # x[0..5] = 1 ^ 1 = 0, x[6] = x[-1] ^ x[0] = 1, x[7..11] = 0,
    # x[12] = x[5] ^ x[6] = 1, x[13] = x[6] ^ x[7] = 1, x[14..17] = 0, x[18] = x[11] ^ x[12] = 1
    assert prbs7(0x7F, 19) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1]


def test_recurrence_holds():
    bits = prbs7(0x2B, 200)
    for n in range(7, 200):
        assert bits[n] == bits[n - 7] ^ bits[n - 6]


def test_phase():
    bits = prbs7(0x7F, 2 * PERIOD)
    assert prbs7(phase(0x7F, 40), 20) == bits[40:60]
    assert phase(0x7F, 40, 20) == bits[40:60]
    assert phase(0x7F, PERIOD) == 0x7F
    assert phase(0x7F, -1, 3) == bits[126:129]


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.0, None])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError, match="seed"):
        prbs7(seed, 10)


def test_bad_count_raises():
    with pytest.raises(ValueError, match="count"):
        prbs7(0x7F, -1)
