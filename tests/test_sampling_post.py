import pytest

from kairn.measure import sfdr_db
from kairn.sampling_post import read_samples

CASES = "tests/cases"


def test_held_record_reads_its_third_harmonic():
    samples = read_samples(f"{CASES}/sampling_good.txt")
    assert len(samples) == 100
    assert sfdr_db(samples) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("name", ["sampling_short.txt", "sampling_garbled.txt",
                                  "sampling_uneven.txt", "no_such_file.txt", "codes_empty.txt"])
def test_bad_sample_files_fail(name):
    with pytest.raises(ValueError):
        read_samples(f"{CASES}/{name}")
