import numpy as np
import pytest

from measure import converter, records, wakeup

VDD = 1.2


def write_record(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def logic_record(tmp_path, inputs, codes, track_first=1.0e-6, period=1.0e-6, valid_delay=0.15e-6, kick=0.0):
    """A record of ideal logic levels: TRACK pulses, VALID pulses with CODE, and a stepped input.

    kick adds that many volts to the differential input from 1 ns before each TRACK edge to 2 ns after it,
    as the sampling switches do behind the source resistance.
    """
    time = np.arange(0, track_first + period * (len(codes) + 1), 1e-9)
    track = np.zeros_like(time)
    valid = np.zeros_like(time)
    vin = np.zeros_like(time)
    bits = {name: np.zeros_like(time) for name in converter.CODE_BITS}
    for n, (volts, code) in enumerate(zip(inputs, codes)):
        sample = track_first + n * period
        track[(time > sample - 100e-9) & (time <= sample)] = VDD
        vin[(time > sample - 0.6 * period) & (time <= sample + 0.4 * period)] = volts
        vin[(time > sample - 1e-9) & (time <= sample + 2e-9)] += kick
        start = sample + period + valid_delay
        window = (time > start) & (time <= start + 100e-9)
        valid[window] = VDD
        for bit, name in enumerate(converter.CODE_BITS):
            bits[name][window] = VDD * ((code >> (9 - bit)) & 1)
    columns = {"time": time, "vinp": 0.55 + vin / 2, "vinn": 0.55 - vin / 2, "track": track, "valid": valid,
               "en": np.where(time > 0.1e-6, VDD, 0.0), **bits}
    return write_record(tmp_path / "record.txt", columns)


def ideal_code(volts):
    return int(np.floor(512 + volts * 1024 / 0.8 + 0.25))


RAMP = [-0.37 + k * 0.04933 for k in range(16)]


def test_ideal_converter_reads_within_one_lsb(tmp_path):
    codes = [min(1023, max(0, ideal_code(v))) for v in RAMP]
    inputs, read = converter.conversions(records.read_table(logic_record(tmp_path, RAMP, codes)), VDD)
    assert list(read) == codes
    assert np.allclose(inputs, RAMP, atol=1e-6)
    result = converter.figures(inputs, read)
    assert result["code_error_lsb"] <= 1.0
    assert abs(result["gain_error_pct"]) < 0.5


def test_inputs_are_read_settled_before_the_sampling_kick(tmp_path):
    codes = [ideal_code(v) for v in RAMP]
    table = records.read_table(logic_record(tmp_path, RAMP, codes, kick=0.02))
    edges = records.crossings(table["time"], table["track"], VDD / 2, rising=False)
    at_edge = records.value_at(table["time"], table["vinp"] - table["vinn"], edges)
    assert np.all(np.abs(at_edge - np.array(RAMP)) > 0.005)
    inputs, read = converter.conversions(table, VDD)
    assert np.allclose(inputs, RAMP, atol=1e-6)
    assert converter.figures(inputs, read)["code_error_lsb"] <= 1.0


def test_one_bad_code_is_seen_with_its_size(tmp_path):
    codes = [ideal_code(v) for v in RAMP]
    codes[7] += 5
    inputs, read = converter.conversions(records.read_table(logic_record(tmp_path, RAMP, codes)), VDD)
    assert 4.0 <= converter.figures(inputs, read)["code_error_lsb"] <= 6.0


def test_offset_of_the_fit_either_way():
    for shift in (3, -2):
        codes = [ideal_code(v) + shift for v in RAMP]
        result = converter.figures(np.array(RAMP), np.array(codes))
        assert result["offset_lsb"] == pytest.approx(shift, abs=0.6)
        assert result["code_error_lsb"] <= 1.0


def test_half_gain_is_not_a_code_error_but_a_gain_error():
    codes = [512 + (ideal_code(v) - 512) // 2 for v in RAMP]
    result = converter.figures(np.array(RAMP), np.array(codes))
    assert result["code_error_lsb"] <= 1.0
    assert result["gain_error_pct"] == pytest.approx(-50, abs=1)


def test_valid_before_its_track_pulse_fails(tmp_path):
    codes = [ideal_code(v) for v in RAMP]
    path = logic_record(tmp_path, RAMP, codes, valid_delay=-1.05e-6)
    with pytest.raises(records.RecordError):
        converter.conversions(records.read_table(path), VDD)


def test_missing_codes_fail():
    with pytest.raises(records.RecordError):
        converter.figures(np.array(RAMP[:10]), np.array([ideal_code(v) for v in RAMP[:10]]))


def test_garbled_records_fail(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    (tmp_path / "short.txt").write_text("time valid\n0 1\n1e-9\n")
    (tmp_path / "text.txt").write_text("time valid\n0 1\n1e-9 high\n")
    (tmp_path / "back.txt").write_text("time valid\n1e-9 1\n0 1\n")
    for name in ("empty.txt", "short.txt", "text.txt", "back.txt"):
        with pytest.raises(records.RecordError):
            records.read_table(tmp_path / name)
    assert converter.main([str(tmp_path / "missing.txt"), "--vdd", "1.2"]) == 1
    assert converter.main([str(tmp_path / "text.txt"), "--vdd", "1.2"]) == 1


def test_missing_column_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", {"time": np.array([0.0, 1e-9]), "valid": np.array([0.0, 1.2])})
    with pytest.raises(records.RecordError):
        converter.conversions(records.read_table(path), VDD)


def test_crossings_keep_their_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert records.crossings(time, signal, 0.5, rising=True) == pytest.approx([0.5])
    assert records.crossings(time, signal, 0.5, rising=False) == pytest.approx([2.5])


def test_wakeup_is_the_first_code_of_the_settled_run():
    valid_at = 1e-6 * np.arange(1, 9)
    codes = [700, 650, 890, 887, 889, 888, 888, 889]
    seconds, settled = wakeup.wakeup_time(0.5e-6, valid_at, codes)
    assert settled == 888
    assert seconds == pytest.approx(3e-6 - 0.5e-6)


def test_wakeup_looks_at_every_later_code_not_the_first_good_one():
    valid_at = 1e-6 * np.arange(1, 9)
    early_good = [888, 700, 888, 888, 888, 888, 888, 888]
    late_good = [700, 888, 700, 888, 888, 888, 888, 888]
    assert wakeup.wakeup_time(0.0, valid_at, early_good)[0] == pytest.approx(3e-6)
    assert wakeup.wakeup_time(0.0, valid_at, late_good)[0] == pytest.approx(4e-6)


def test_wakeup_needs_a_settled_tail():
    with pytest.raises(records.RecordError):
        wakeup.wakeup_time(0.0, 1e-6 * np.arange(1, 5), [1, 2, 3, 4])
    with pytest.raises(records.RecordError):
        wakeup.wakeup_time(0.0, 1e-6 * np.arange(1, 9), [1, 2, 3, 4, 5, 6, 7, 200])
