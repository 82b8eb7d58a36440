"""Tests of the burst analysis"""

import numpy as np
import pytest

from mersteer import settling
from mersteer.pattern import FULL, MID, ZERO, Schedule, pattern_codes
from mersteer.records import RecordError
from synthetic import ideal_wake_ns, record

SCHEDULE = Schedule()
PATTERN = list(SCHEDULE.spans()["pattern"])


def test_ideal_burst():
    result = settling.analyse(record(SCHEDULE), SCHEDULE)
    print("ideal burst:", result.code_errors, result.settle_lsb, result.t_wake_ns)
    assert result.code_errors == 0
    assert result.settle_lsb < 0.01
    assert result.t_wake_ns == pytest.approx(ideal_wake_ns(SCHEDULE), abs=0.03)
    assert result.lsb_a == pytest.approx(2 * 4e-3 / 255, rel=1e-3)


@pytest.mark.parametrize("fault", [{"swap": True}, {"gain": 0.5}, {"release": 10**6}])
def test_whole_record_void(fault):
    result = settling.analyse(record(SCHEDULE, **fault), SCHEDULE)
    assert result.code_errors == len(SCHEDULE.codes())
    assert result.reasons


def test_truncated_record_fails():
    truncated = record(SCHEDULE, stop_ns=SCHEDULE.stop_ns() - 20)
    with pytest.raises(RecordError, match="ends at"):
        settling.analyse(truncated, SCHEDULE)


def test_complementary_step_residue_is_seen():
    codes = SCHEDULE.codes()
    step = next(index for index in PATTERN if codes[index] == FULL and codes[index - 1] == ZERO)
    # A 1.3 ns time constant leaves about 25 LSB of a 255 LSB step at the sample
    result = settling.analyse(record(SCHEDULE, slow_steps={step: 1.3}), SCHEDULE)
    residue = result.errors_lsb[step]
    print(f"residue {residue:.2f} LSB")
    assert 15 < -residue < 40
    assert result.code_errors == 1
    assert result.settle_lsb == pytest.approx(-residue)


def test_worst_sample_in_either_order():
    first, second = PATTERN[10], PATTERN[40]
    one = settling.analyse(record(SCHEDULE, offsets={first: 0.3, second: -0.45}), SCHEDULE)
    other = settling.analyse(record(SCHEDULE, offsets={first: -0.45, second: 0.3}), SCHEDULE)
    assert one.settle_lsb == pytest.approx(0.45, abs=0.01)
    assert other.settle_lsb == pytest.approx(0.45, abs=0.01)
    assert one.code_errors == other.code_errors == 0


def test_sample_one_lsb_off_counts():
    result = settling.analyse(record(SCHEDULE, offsets={PATTERN[5]: 1.2, PATTERN[6]: -0.8}), SCHEDULE)
    assert result.code_errors == 1


def test_unforced_wake_is_counted():
    result = settling.analyse(record(SCHEDULE, force_works=False), SCHEDULE)
    assert result.code_errors >= 4
    assert any("0x80" in reason for reason in result.reasons)


def test_early_ready_is_counted():
    # ready at count 2: the forced level is never held for four periods
    result = settling.analyse(record(SCHEDULE, release=4, bias_tau_ns=30), SCHEDULE)
    assert result.code_errors > 0


def test_slow_bias_after_ready_is_counted():
    # The bias reaches 0.5 LSB of full scale (ln 510 time constants) 20 ns after ready
    ready_ns = SCHEDULE.launch_ns(2 + SCHEDULE.count) - SCHEDULE.en_ns
    slow = record(SCHEDULE, bias_tau_ns=(ready_ns + 20) / np.log(510))
    result = settling.analyse(slow, SCHEDULE)
    print(f"slow bias: ready {ready_ns:.1f} ns, t_wake {result.t_wake_ns:.1f} ns, {result.code_errors} errors")
    assert result.t_wake_ns > ready_ns + 10
    assert result.code_errors > 0
    assert any("full-scale sample" in reason for reason in result.reasons)


def test_short_holds_read_as_long_ones():
    # The held levels and the wake-up read the same from the short holds as from 8-period ones
    long = Schedule(wake_hold=8, zero_hold=8, end_hold=8)
    assert len(long.codes()) == 100
    short = settling.analyse(record(SCHEDULE), SCHEDULE)
    reference = settling.analyse(record(long), long)
    print(f"short holds: settle {short.settle_lsb:.2e} LSB, t_wake {short.t_wake_ns:.3f} ns; "
          f"8-period holds: {reference.settle_lsb:.2e} LSB, {reference.t_wake_ns:.3f} ns")
    assert short.code_errors == reference.code_errors == 0
    assert short.lsb_a == pytest.approx(reference.lsb_a, rel=1e-6)
    assert short.t_wake_ns == pytest.approx(reference.t_wake_ns, abs=1e-6)
    patterns = [result.errors_lsb[list(schedule.spans()["pattern"])] for result, schedule in ((short, SCHEDULE), (reference, long))]
    assert np.allclose(*patterns, atol=1e-4)


def test_holds_cover_the_checks():
    # Four forced periods ahead of the release, and full-scale samples after it
    spans = SCHEDULE.spans()
    release = 2 + SCHEDULE.count
    assert release >= 4
    assert len(spans["wake"]) - release >= 2
    assert len(spans["zero"]) >= 2 and len(spans["end"]) >= 2
    assert [SCHEDULE.codes()[index] for index in spans["end"]] == [FULL] * len(spans["end"])


def test_bad_time_axis():
    with pytest.raises(RecordError):
        settling.Burst(np.array([0.0, 0.0]), np.zeros(2), np.zeros(2), np.zeros(2), 1.8)


def pattern_codes_rules():
    codes = pattern_codes()
    tops = [code >> 2 for code in codes]
    assert sorted(tops) == list(range(64))
    assert all((top >= 32) == (position % 2 == 0) for position, top in enumerate(tops))
    assert {code & 3 for code in codes} == {0, 1, 2, 3}
    pairs = list(zip(codes, codes[1:]))
    assert (ZERO, FULL) in pairs and (FULL, 0x7F) in pairs
    assert codes[0] == MID
