# ---------------------------------------------------------------------------
# test_model_tables.py: monitor, strobe and ZQ tables for the sampler
# ---------------------------------------------------------------------------

import os

import numpy as np
import pytest

from model import histogram, peak, tables

UI    = 625e-12
STEP  = 5e-12
VDD   = 1.8
HIGH  = 1.5
SWING = 0.4
MID   = HIGH - SWING / 2
CODE  = float(histogram.dac_vref(1, VDD) - histogram.dac_vref(0, VDD))


def pure_delay(delay=202e-12):
    t = np.arange(3 * round(UI / STEP)) * STEP
    edge = SWING * (t >= delay)
    return peak.Edges(HIGH, {"fall": -edge, "rise": edge.copy(), "aggressor1": np.zeros(4),
                             "aggressor2": np.zeros(4)}, UI, STEP)


# ---------------------------------------------------------------- monitor probability

def test_monitor_probability_of_two_levels_without_noise():
    levels = histogram.dac_vref(np.array([30.5, 90.5]), VDD)
    probability = histogram.monitor_probability(levels, VDD)
    assert probability[:31] == pytest.approx(1.0)
    assert probability[31:91] == pytest.approx(0.5)
    assert probability[91:] == pytest.approx(0.0)
    # the offset adds to the levels, so a code's worth moves both steps up a code
    shifted = histogram.monitor_probability(levels, VDD, offset=CODE)
    assert (shifted[31], shifted[32], shifted[91], shifted[92]) == (1.0, 0.5, 0.5, 0.0)


def test_monitor_probability_with_noise_follows_the_gaussian_tail():
    sigma = 2 * CODE
    probability = histogram.monitor_probability([histogram.dac_vref(64, VDD)], VDD, 0.0, sigma)
    assert probability[64] == pytest.approx(0.5)
    assert probability[66] == pytest.approx(peak.gaussian_tail(1.0), abs=1e-9)
    assert probability[62] == pytest.approx(1 - peak.gaussian_tail(1.0), abs=1e-9)


def test_monitor_counts_draw_from_the_probability():
    levels = histogram.dac_vref(np.array([20.2, 100.7]), VDD)
    counts = histogram.monitor_counts(levels, VDD, 4096, np.random.default_rng(3), 1e-3, 2e-3)
    expected = np.random.default_rng(3).binomial(
        4096, histogram.monitor_probability(levels, VDD, 1e-3, 2e-3))
    assert np.array_equal(counts, expected)


def test_monitor_probability_fails_on_nan():
    with pytest.raises(ValueError):
        histogram.monitor_probability([1.2, np.nan], VDD)


# ---------------------------------------------------------------- monitor table

def test_monitor_table_rows_follow_odt_select():
    levels = {120: [histogram.dac_vref(10.5, VDD)], 60: [histogram.dac_vref(40.5, VDD)],
              40: [histogram.dac_vref(70.5, VDD)]}
    table = tables.monitor_table(levels, VDD, noise=0.0)
    assert table.shape == (3, 128)
    assert [int(np.count_nonzero(row)) for row in table] == [11, 41, 71]
    assert table.max() == 65535


def test_monitor_table_rounds_half_probabilities():
    levels = {ohm: histogram.dac_vref(np.array([10.5, 100.5]), VDD) for ohm in (120, 60, 40)}
    table = tables.monitor_table(levels, VDD, noise=0.0)
    assert table[0, 50] == round(0.5 * 65535)


def test_monitor_table_needs_every_termination():
    with pytest.raises(ValueError):
        tables.monitor_table({120: [1.2], 60: [1.2]}, VDD)


# ---------------------------------------------------------------- strobe table

CENTRE = 515e-12        # window of pure_delay, 202.5 ps to 827.5 ps after the launch


def strobe_delays(samples, data_delay=40e-12, pad_offset=90e-12):
    """A strobe table that samples at each given delay after the launch, repeated."""
    return {code: samples[code % len(samples)] - pad_offset + data_delay for code in range(256)}


def strobe_words(samples, vref=MID, bits=None, **options):
    if bits is None:
        bits = (np.array([1, 0] * 8), np.ones(16, dtype=int), np.ones(16, dtype=int))
    options = {"noise": 1e-3, "jitter": 0.0, **options}
    words = tables.strobe_table(pure_delay(), strobe_delays(samples), 40e-12, 90e-12, CENTRE,
                                vref, bits=bits, **options)
    assert words.shape == (2, 256)
    return tables.strobe_fields(words)


def test_sampling_delay_adds_the_pad_offset_and_takes_off_the_data_path():
    delays = {code: 300e-12 + code * 4e-12 for code in range(256)}
    sample = tables.sampling_delays(delays, 40e-12, 90e-12)
    assert sample[0] == pytest.approx(350e-12)
    assert sample[255] == pytest.approx(350e-12 + 1020e-12)


def test_whole_bit_offsets_count_from_the_window_opening():
    whole, field = strobe_words([500e-12, 500e-12 + UI, 500e-12 + 3 * UI, 900e-12, 200e-12 + UI])
    # the read latency adds four full-speed bits, two at half speed
    assert list(whole[0, :5]) == [4, 5, 7, 5, 4]
    assert list(whole[1, :5]) == [2, 2, 3, 2, 2]
    assert not field.any()


def test_slicer_offsets_follow_the_parity_of_the_offset():
    # the even slicer's offset puts the threshold above the high level
    whole, field = strobe_words([500e-12, 500e-12 + UI, 500e-12 + 3 * UI, 900e-12],
                                offsets=(0.25, 0.0))
    # bits alternate from a one, so the slicer that decides the ones misses half the bits
    half = 2 ** 31 - 1
    assert list(field[0, :4]) == [half, 0, 0, 0]
    assert list(whole[1, :4]) == [2, 2, 3, 2]
    assert list(field[1, :4]) == [half, half, 0, half]


def test_strobe_field_ends():
    ones = (np.ones(4, dtype=int),) * 3
    _, wrong = strobe_words([500e-12], vref=HIGH + 0.1, bits=ones)
    _, right = strobe_words([500e-12], vref=HIGH - 0.1, bits=ones)
    assert (wrong == 2 ** 32 - 1).all()
    assert (right == 0).all()


def test_strobe_field_of_a_partial_error_rate():
    bits = (np.array([1, 1, 1, 0]), np.ones(4, dtype=int), np.ones(4, dtype=int))
    _, field = strobe_words([500e-12], vref=MID + 0.1, bits=bits, noise=0.1)
    # ones 100 mV and zeros 300 mV from the raised threshold
    probability = (3 * peak.gaussian_tail(1.0) + peak.gaussian_tail(3.0)) / 4
    assert field[0, 0] == round(probability * 2 ** 32 - 1)


def test_strobe_half_speed_sees_the_slicer_offsets_by_bit():
    bits = (np.array([1, 1, 1, 0]), np.ones(4, dtype=int), np.ones(4, dtype=int))
    _, field = strobe_words([500e-12], bits=bits, offsets=(0.1, -0.1), noise=0.1)
    # the even slicer's ones clear its raised threshold by 100 mV, and so does the odd zero
    probability = (3 * peak.gaussian_tail(1.0) + peak.gaussian_tail(3.0)) / 4
    assert field[1, 0] == round(probability * 2 ** 32 - 1)


def test_strobe_table_fails_on_a_missing_code():
    delays = {code: 400e-12 for code in range(255)}
    with pytest.raises(ValueError):
        tables.strobe_table(pure_delay(), delays, 40e-12, 90e-12, CENTRE, MID)


def test_a_sample_ahead_of_its_window_decides_the_bit_before():
    whole, field = strobe_words([500e-12, 100e-12])
    assert list(whole[0, :2]) == [4, 3]
    assert not field.any()


@pytest.mark.parametrize("samples, offsets", [([500e-12, 100e-12 - 4 * UI], (0.0, 0.0)),
                                              ([500e-12], (0.0,))])
def test_strobe_table_fails_on_a_sample_past_the_latency_or_one_offset(samples, offsets):
    with pytest.raises(ValueError):
        strobe_words(samples, offsets=offsets)


# ---------------------------------------------------------------- ZQ

def test_zq_table_order():
    straight = [1] * 12 + [0] * 20
    swapped = [0] * 13 + [1] * 19
    trim = [1] * 5 + [0] * 11
    up_straight = [0] * 9 + [1] * 23
    up_swapped = [1] * 21 + [0] * 11
    table = tables.zq_table(straight, swapped, trim, up_straight, up_swapped)
    assert list(table) == straight + swapped + trim + up_straight + up_swapped
    assert table.size == tables.FILES["zq"][1] == 144

    # the sampler's lines of the pull-up decisions, straight and swapped
    assert table[80 + 8] == 0 and table[80 + 9] == 1
    assert table[112 + 20] == 1 and table[112 + 21] == 0


@pytest.mark.parametrize("lists", [
    ([1] * 31, [0] * 32, [0] * 16, [0] * 32, [0] * 32),          # short pull-down list
    ([1] * 31 + [2], [0] * 32, [0] * 16, [0] * 32, [0] * 32),    # not a decision
    ([1] * 32, [0] * 32, [0] * 16, [0] * 33, [0] * 32),          # long pull-up list
    ([1] * 32, [0] * 32, [0] * 16, [0] * 32, [0] * 31 + [3]),    # pull-up not a decision
])
def test_zq_table_fails_on_a_wrong_list(lists):
    with pytest.raises(ValueError):
        tables.zq_table(*lists)


def test_zq_table_needs_the_pull_up_decisions():
    with pytest.raises(TypeError):
        tables.zq_table([1] * 32, [0] * 32, [0] * 16)


# ---------------------------------------------------------------- files

def sample_tables():
    monitor = np.arange(384, dtype=np.int64) * 170
    strobe = (np.arange(512, dtype=np.int64) % 7 << 32) | (np.arange(512, dtype=np.int64) * 8388617)
    zq = np.array([1, 0] * 72, dtype=np.int64)
    return monitor.reshape(3, 128), strobe.reshape(2, 256), zq


def test_files_hold_fixed_width_lower_case_lines(tmp_path):
    monitor, strobe, zq = sample_tables()
    paths = tables.write_tables(str(tmp_path), monitor, strobe, zq)
    assert sorted(os.path.basename(path) for path in paths.values()) == [
        "monitor.hex", "strobe.hex", "zq.hex"]
    lines = open(paths["strobe"]).read().split("\n")
    assert len(lines) == 513 and lines[-1] == ""
    assert lines[1] == "0100800009"
    assert open(paths["monitor"]).read().startswith("0000\n00aa\n")
    assert open(paths["zq"]).read() == "1\n0\n" * 72


def test_files_read_back(tmp_path):
    written = sample_tables()
    tables.write_tables(str(tmp_path), *written)
    read = tables.read_tables(str(tmp_path))
    for name, values in zip(("monitor", "strobe", "zq"), written):
        assert read[name].shape == values.shape
        assert np.array_equal(read[name], values)


@pytest.mark.parametrize("garble", ["short", "digit", "width", "missing", "zq"])
def test_garbled_files_fail(tmp_path, garble):
    paths = tables.write_tables(str(tmp_path), *sample_tables())
    if garble == "missing":
        os.remove(paths["zq"])
    else:
        name = "zq" if garble == "zq" else "monitor"
        lines = open(paths[name]).read().split("\n")
        if garble == "short":
            lines = lines[1:]
        elif garble == "digit":
            lines[5] = "00g0"
        elif garble == "width":
            lines[5] = "000"
        else:
            lines[3] = "2"
        open(paths[name], "w").write("\n".join(lines))
    with pytest.raises(ValueError):
        tables.read_tables(str(tmp_path))


def test_write_fails_on_a_value_too_wide(tmp_path):
    monitor, strobe, zq = sample_tables()
    monitor[0, 0] = 65536
    with pytest.raises(ValueError):
        tables.write_tables(str(tmp_path), monitor, strobe, zq)
