import numpy as np
import pytest

from measure import overload, records

VDD = 1.2


def write_record(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def logic_record(tmp_path, codes, track_first=2.0e-6, period=1.0e-6, valid_delay=0.15e-6):
    """Ideal logic levels: a TRACK pulse per code, and its VALID with CODE in the next conversion."""
    time = np.arange(0, track_first + period * (len(codes) + 1), 2e-9)
    track = np.zeros_like(time)
    valid = np.zeros_like(time)
    bits = {name: np.zeros_like(time) for name in overload.CODE_BITS}
    for n, code in enumerate(codes):
        sample = track_first + n * period
        track[(time > sample - 100e-9) & (time <= sample)] = VDD
        start = sample + period + valid_delay
        window = (time > start) & (time <= start + 100e-9)
        valid[window] = VDD
        for bit, name in enumerate(overload.CODE_BITS):
            bits[name][window] = VDD * ((code >> (9 - bit)) & 1)
    return write_record(tmp_path / "overload.txt", {"time": time, "valid": valid, "track": track, **bits})


def test_known_record_reads_its_codes_and_error(tmp_path):
    codes = [512, 1023, 515, 0, 511]
    path = logic_record(tmp_path, codes)
    assert overload.codes_read(records.read_table(path), VDD) == codes
    assert overload.recovery_error(codes) == 3
    assert overload.main([str(path), "--vdd", "1.2"]) == 0


@pytest.mark.parametrize("after_high, after_low, expected", [(519, 510, 7), (514, 503, 9)])
def test_worst_of_unequal_errors_in_either_order(tmp_path, after_high, after_low, expected):
    codes = [512, 1023, after_high, 0, after_low]
    path = logic_record(tmp_path, codes)
    assert overload.recovery_error(overload.codes_read(records.read_table(path), VDD)) == expected


def test_missing_codes_fail(tmp_path):
    path = logic_record(tmp_path, [512, 1023, 512, 0])
    with pytest.raises(records.RecordError):
        overload.recovery_error(overload.codes_read(records.read_table(path), VDD))
    assert overload.main([str(path), "--vdd", "1.2"]) == 1


def test_overrange_codes_that_do_not_bracket_fail():
    with pytest.raises(records.RecordError):
        overload.recovery_error([512, 512, 512, 512, 512])


def test_garbled_or_absent_records_fail(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "text.txt").write_text("time valid track\n0 0 0\n1e-9 high 0\n")
    (tmp_path / "columns.txt").write_text("time valid\n0 0\n1e-9 1.2\n")
    for name in ("missing.txt", "empty.txt", "text.txt", "columns.txt"):
        assert overload.main([str(tmp_path / name), "--vdd", "1.2"]) == 1
