import pytest

from bigslope import spice

RC_DECK = """* RC step with a known time constant
v1 in 0 pulse(0 1 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1n
.tran 10n 3u
.control
set num_threads=1
run
meas tran t63 when v(out)=0.632 rise=1
.endc
.end
"""


@pytest.mark.parametrize("niceness", [0, 10])
def test_run_gives_the_same_answer_at_any_niceness(tmp_path, niceness):
    log = spice.run("rc", RC_DECK, tmp_path / str(niceness), niceness=niceness)
    assert spice.measures(log)["t63"] == pytest.approx(1e-6, rel=0.02)


@pytest.mark.parametrize("niceness", [-1, 20, 2.5, True, "10"])
def test_run_refuses_a_niceness_outside_the_range(tmp_path, niceness):
    with pytest.raises(spice.SimulationError):
        spice.run("rc", RC_DECK, tmp_path, niceness=niceness)


def test_cpu_seconds_count_the_bench_and_its_runs():
    before = spice.cpu_seconds()
    sum(index * index for index in range(300000))
    assert 0 < before < spice.cpu_seconds()
