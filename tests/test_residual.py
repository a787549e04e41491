"""Known-answer tests of the one-step resonator residuals on synthetic records."""

import numpy as np
import pytest

from carrier_records import NAMES, PERIOD, VDD, write_record
from sisbam import loop, residual, wave
from sisbam.measure import MeasurementError

def read_residuals(record):
    figures = residual.residuals(record, 4 * PERIOD, record.time[-1], VDD)
    print(f"res1_residual_pct = {figures[0]:.5f}, res2_residual_pct = {figures[1]:.5f}")
    return figures


# gains against the netlists' capacitors

def test_gains_match_the_capacitors():
    caps = loop.capacitors(residual.A1, residual.A2, residual.C2)
    assert caps["storage1_pf"] == pytest.approx(4.0)
    assert caps["storage2_pf"] == pytest.approx(0.5)
    assert caps["dac2_pf"] == pytest.approx(0.125)


# known answers

def test_ideal_record_reads_near_zero(tmp_path):
    record = write_record(tmp_path / "carrier.txt")
    samples = residual.cycle_samples(record, 4 * PERIOD, record.time[-1], VDD)
    print(f"{samples['v'].size} cycles, bits {np.count_nonzero(samples['v'] > 0)} high")
    assert samples["v"].size >= 50
    assert 0 < np.count_nonzero(samples["v"] > 0) < samples["v"].size
    first, second = read_residuals(record)
    assert first < 0.01
    assert second < 0.01


def test_plate_jump_and_comparator_kick_are_not_read(tmp_path):
    first, second = read_residuals(write_record(tmp_path / "carrier.txt", disturbed=True))
    assert first < 0.01
    assert second < 0.01


def test_short_first_transfer_raises_the_first_residual(tmp_path):
    first, second = read_residuals(write_record(tmp_path / "carrier.txt", transfer=0.96))
    assert first > 0.5
    assert second < 0.01


def test_doubled_second_dac_raises_the_second_residual(tmp_path):
    first, second = read_residuals(write_record(tmp_path / "carrier.txt", c2=residual.A2))
    assert first < 0.01
    assert second > 0.5


def test_inverted_bit_raises_both(tmp_path):
    record = write_record(tmp_path / "carrier.txt")
    record.columns["v(bs)"] = VDD - record["v(bs)"]
    first, second = read_residuals(record)
    assert first > 0.5
    assert second > 0.5


# records that cannot give a figure

def test_missing_bit_vector_fails(tmp_path):
    names = [name for name in NAMES if name != "v(bs)"]
    record = write_record(tmp_path / "carrier.txt", names=names)
    with pytest.raises(MeasurementError, match="v\\(bs\\)"):
        read_residuals(record)


def test_missing_plate_vector_fails(tmp_path):
    names = [name for name in NAMES if name != "v(xdut.xres2.xnetwork.platen)"]
    record = write_record(tmp_path / "carrier.txt", names=names)
    with pytest.raises(MeasurementError, match="platen"):
        read_residuals(record)


def test_bit_between_the_rails_fails(tmp_path):
    record = write_record(tmp_path / "carrier.txt", undecided=30)
    with pytest.raises(MeasurementError, match="between the rails"):
        read_residuals(record)


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / "carrier.txt")
    lines = (tmp_path / "carrier.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 2)
    (tmp_path / "carrier.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        wave.Record(tmp_path / "carrier.txt")


def test_short_record_fails(tmp_path):
    record = write_record(tmp_path / "carrier.txt", cycles=12)
    with pytest.raises(MeasurementError, match="cycles in the window"):
        read_residuals(record)


def test_window_past_the_record_fails(tmp_path):
    record = write_record(tmp_path / "carrier.txt")
    with pytest.raises(MeasurementError, match="outside the run"):
        residual.residuals(record, 4 * PERIOD, record.time[-1] + PERIOD, VDD)
