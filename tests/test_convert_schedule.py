import math

from kairn import convert


def segments():
    return [(name, convert.Schedule(first, sines, tail)) for name, first, sines, tail in convert.SEGMENTS]


def test_segments_hold_every_sine_conversion_once_and_the_tail_once():
    indexes = [value for _, schedule in segments() for kind, _, value in schedule.conversions if kind == "sine"]
    assert indexes == list(range(convert.SINE_SAMPLES))
    tails = [schedule for _, schedule in segments() if schedule.drop is not None]
    assert len(tails) == 1
    kinds = [kind for kind, _, _ in tails[0].conversions]
    assert kinds == ["dc", "dc", "dropped", "dc", "dc"]


def test_sine_keeps_the_phase_of_one_long_run_at_every_sampling_edge():
    frequency = convert.SINE_CYCLES / convert.SINE_SAMPLES
    for _, schedule in segments():
        for kind, start, index in schedule.conversions:
            if kind == "sine":
                expected = convert.SINE_AMPLITUDE * math.cos(2 * math.pi * frequency * index)
                assert abs(schedule.sine(schedule.sampling_edge(start)) - expected) < 1e-12


def test_segment_times_follow_one_another_in_the_long_run():
    schedules = [schedule for _, schedule in segments()]
    for earlier, later in zip(schedules, schedules[1:]):
        end = earlier.conversions[-1][1] + convert.CONVERSION + earlier.shift
        assert abs(later.first_start + later.shift - end) < 1e-15


def test_a_segment_with_a_shifted_phase_fails_the_phase_check():
    # a later segment without its shift would sample the sine from its start again
    unshifted = convert.Schedule(0, range(8, 16), False)
    kind, start, index = unshifted.conversions[1]
    expected = convert.SINE_AMPLITUDE * math.cos(2 * math.pi * convert.SINE_CYCLES / convert.SINE_SAMPLES * index)
    assert abs(unshifted.sine(unshifted.sampling_edge(start)) - expected) > 1e-3
