import dataclasses
import os

import numpy as np
import pytest

from measure.linearity import dnl_inl, sndr_db, transition_levels
from measure.records import RecordError
from model.blocks import ROOT, extracted_probes, nominal, resolve, run_deck, stage_from
from model.check import corner, write_header, write_netlist
from model.converter_bench import agreement
from model.correction import convert as ideal_convert, ideal_code
from model.mc_bench import linearity
from model.stage import convert, ideal_stage, sampling_noise, settle

LSB = 0.8 / 1024


def test_ideal_stage_gives_ideal_codes():
    x = np.linspace(-0.3999, 0.3999, 4001)
    codes = convert(x, ideal_stage())
    assert np.array_equal(codes, [ideal_code(v) for v in x])
    assert np.array_equal(codes, [ideal_convert(v) for v in x])


def test_comparator_offsets_inside_the_redundancy_move_only_the_last_decision():
    # An offset of 40 mV on the last (tenth) decision moves its transitions by 40 mV / 2^9 = 0.1 LSB, so
    # a tenth of the codes change by 1; the first nine decisions are corrected.
    x = np.linspace(-0.39, 0.39, 20001)
    stage = dataclasses.replace(ideal_stage(), threshold_high=0.1 + 0.06, threshold_low=-0.1 - 0.04)
    change = convert(x, stage) - convert(x, ideal_stage())
    assert np.max(np.abs(change)) == 1
    assert np.mean(change != 0) == pytest.approx(0.1, abs=0.02)
    # beyond vref/4 the residue leaves the range and the codes break
    stage = dataclasses.replace(ideal_stage(), threshold_high=0.1 + 0.12)
    assert np.max(np.abs(convert(x, stage) - convert(x, ideal_stage()))) > 10


def test_ratio_error_gives_the_hand_dnl():
    # Pair B (C1, C3, ...) with Cs/Cf = 1 + e: at the D1 transition, x = vref/4, the residue jumps by
    # (1 + e) vref instead of vref, so the code gap there is 256 e LSB. The later cycles of pair B add their
    # own gaps of 64 e, 16 e and so on at other codes, which stay below it.
    error = 0.004
    stage = dataclasses.replace(ideal_stage(), ratio_b=1 + error)
    assert linearity(stage)["dnl_lsb"] == pytest.approx(256 * error, rel=0.15)
    stage = dataclasses.replace(ideal_stage(), ratio_b=1 - error)
    assert linearity(stage)["dnl_lsb"] == pytest.approx(256 * error, rel=0.15)


def test_offset_and_gain_error_of_the_transitions():
    assert linearity(ideal_stage())["offset_lsb"] == pytest.approx(0, abs=0.02)
    assert linearity(ideal_stage())["gain_error_pct"] == pytest.approx(0, abs=0.01)
    # An OTA offset of 1 mV adds 1 mV to the transfer (feedback factor 1) and 2 mV to each of C1 to C9
    # (feedback factor 1/2), which weigh 1/2, 1/4 ... 1/512 at the input: 1 + 2 x 511/512 = 3.0 mV,
    # 3.84 LSB, and the transitions move that much the other way.
    stage = dataclasses.replace(ideal_stage(), ota_offset=1e-3)
    assert linearity(stage)["offset_lsb"] == pytest.approx(-2.996e-3 / LSB, rel=0.02)


def test_halving_the_loop_gain_doubles_the_gain_error():
    x = np.linspace(-0.35, 0.35, 701)

    def gain_error(gain):
        stage = dataclasses.replace(ideal_stage(), gain=gain, gain_full_scale=gain)
        slope = np.polyfit(x, convert(x, stage), 1)[0]
        return 1 - slope * LSB

    full, half = gain_error(2000.0), gain_error(1000.0)
    assert full > 0.5e-3
    assert half / full == pytest.approx(2, rel=0.1)


def test_settling_slews_then_follows_one_pole():
    stage = dataclasses.replace(ideal_stage(), slew_rate=0.05e9, time_constant=4e-9, amplify_time=20e-9)
    # a small step settles linearly: error = step exp(-t / tau)
    assert settle(0.0, 0.1, stage) == pytest.approx(0.1 - 0.1 * np.exp(-5))
    # a 0.4 V step slews (0.4 - 0.2) / 0.05 V/ns = 4 ns, then 16 ns of exponential from 0.2 V
    assert settle(0.0, 0.4, stage) == pytest.approx(0.4 - 0.2 * np.exp(-4))
    assert settle(0.0, -0.4, stage) == pytest.approx(-0.4 + 0.2 * np.exp(-4))
    # still slewing when the time ends
    short = dataclasses.replace(stage, amplify_time=2e-9)
    assert settle(0.0, 0.4, short) == pytest.approx(0.1)


def test_sampling_noise_is_kt_over_c():
    # 2 kT/C at 300 K on 1 pF a side: 91 uV
    assert sampling_noise(1e-12, 26.85) == pytest.approx(90.99e-6, rel=1e-3)


def test_fft_reads_a_known_snr():
    count, signal_bin = 4096, 2047
    phase = 2 * np.pi * signal_bin * np.arange(count) / count
    amplitude = 400.0
    for snr in (50.0, 60.0):
        sigma = amplitude / np.sqrt(2) / 10 ** (snr / 20)
        record = amplitude * np.sin(phase) + np.random.default_rng(7).normal(0, sigma, count)
        assert sndr_db(record, signal_bin) == pytest.approx(snr, abs=0.2)


def test_fft_refuses_a_bin_outside_the_band_and_a_clean_record():
    phase = 2 * np.pi * 11 * np.arange(256) / 256
    with pytest.raises(RecordError):
        sndr_db(np.sin(phase), 200)
    with pytest.raises(RecordError):
        sndr_db(np.sin(phase), 11)


def test_transition_levels_of_a_known_staircase():
    # codes of a 4-code converter whose code 2 is twice as wide as the others, in either order of the ramp
    inputs = np.arange(0, 10, 0.01)
    edges = [2.0, 6.0, 8.0]
    codes = np.searchsorted(edges, inputs, side="right")
    levels = transition_levels(inputs, codes, count=4)
    assert levels == pytest.approx(edges, abs=0.01)
    dnl, inl = dnl_inl(levels)
    assert dnl == pytest.approx([1 / 3, -1 / 3], abs=0.01)
    assert inl == pytest.approx([0, 1 / 3, 0], abs=0.01)
    with pytest.raises(RecordError):
        transition_levels(inputs[::-1], codes[::-1], count=4)


def test_transition_levels_refuse_a_ramp_that_misses_an_end_code():
    inputs = np.arange(0, 10, 0.01)
    with pytest.raises(RecordError):
        transition_levels(inputs, np.minimum(np.searchsorted([2.0, 6.0, 8.0], inputs), 2), count=4)


def test_stage_from_block_figures():
    figures = {"ratio_atp": 1.002, "ratio_atn": 0.998, "ratio_btp": 1.004, "ratio_btn": 1.0,
               "cf_atp_ff": 500.0, "cf_atn_ff": 500.0, "trip_hi_mv": 110.0, "trip_lo_mv": -95.0,
               "offset_mv": 1.5, "a0_db": 80.0, "a0_fs_db": 74.0, "loop_amplify_db": 72.0,
               "loop_transfer_db": 78.0, "ugf_amplify_mhz": 40.0, "slew_v_per_ns": 0.05,
               "noise_transfer_uv": 150.0, "noise_amplify_uv": 200.0, "comparator_noise_uv": 250.0}
    stage = stage_from(figures, 27.0, 0.4)
    assert stage.ratio_a == pytest.approx(1.0)
    assert stage.ratio_b == pytest.approx(1.002)
    assert stage.gain == pytest.approx(1e4)
    assert stage.gain_full_scale == pytest.approx(10 ** (74 / 20))
    assert stage.feedback_amplify == pytest.approx(10 ** (-8 / 20))
    assert stage.feedback_transfer == pytest.approx(10 ** (-2 / 20))
    assert stage.time_constant == pytest.approx(3.979e-9, rel=1e-3)
    assert stage.threshold_high == pytest.approx(0.110)
    assert stage.threshold_low == pytest.approx(-0.095)
    assert stage.noise_sampling == pytest.approx(sampling_noise(1e-12, 27.0))
    with pytest.raises(KeyError):
        stage_from({k: v for k, v in figures.items() if k != "offset_mv"}, 27.0, 0.4)


def test_resolve_inlines_project_files_and_drops_listed_cells(tmp_path, monkeypatch):
    monkeypatch.setattr("model.blocks.ROOT", tmp_path)
    (tmp_path / "cell.spice").write_text(".subckt mdac_core a b\n.ends\n")
    (tmp_path / "top.spice").write_text(".include cell.spice\nxtop a b top\n")
    (tmp_path / "deck.sp").write_text("* deck\n.include top.spice\n.include /elsewhere/models.lib\nv1 a 0 $ROOT\n")
    text = resolve(tmp_path / "deck.sp", {"mdac_core"})
    assert "xtop a b top" in text
    assert ".subckt mdac_core" not in text
    assert ".include /elsewhere/models.lib" in text
    assert f"v1 a 0 {tmp_path}" in text


def test_agreement_is_the_worst_distance_either_way():
    stage = ideal_stage()
    inputs = np.array([-0.3, 0.0, 0.2])
    ideal = [ideal_code(v) for v in inputs]
    assert agreement(inputs, ideal, stage)[1] == 0
    assert agreement(inputs, [ideal[0] + 3, ideal[1] - 1, ideal[2]], stage)[1] == 3
    assert agreement(inputs, [ideal[0] + 1, ideal[1] - 3, ideal[2]], stage)[1] == 3


@pytest.mark.skipif(not (ROOT / "build" / "fixture" / "mdac.spice").exists(), reason="run make first")
def test_measured_ratio_changes_with_the_mismatch_seed(tmp_path, monkeypatch):
    entry = corner("tt_27C_1v20")
    write_netlist(tmp_path, os.environ["PDK_ROOT"])
    ratios = []
    for seed in (1, 2):
        folder = tmp_path / f"seed{seed}"
        folder.mkdir()
        write_header(folder, entry, os.environ["PDK_ROOT"], seed=seed)
        monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
        figures = run_deck(ROOT / "benches" / "cap_ratio.sp", folder / "header.spice", tmp_path / "cells.spice",
                           folder)
        ratios.append([figures[f"ratio_{side}"] for side in ("atp", "atn", "btp", "btn")])
    assert all(abs(r - 1) < 0.02 for r in ratios[0] + ratios[1])
    assert all(abs(a - b) > 1e-6 for a, b in zip(*ratios))


def test_nominal_header_drops_only_the_mismatch_libraries(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 3\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n"
                      ".lib /kit/cornerCAP.lib cap_wcs_mismatch\n.lib /kit/cornerDIO.lib dio_tt\n.option seed=3\n")
    text = nominal(header, tmp_path).read_text()
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in text
    assert ".lib /kit/cornerCAP.lib cap_wcs\n" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert "mismatch" not in text and ".option seed=3" in text
