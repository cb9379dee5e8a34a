import numpy as np
import pytest

from measure import waveform
from tests import rawwriter


@pytest.mark.parametrize("binary", [True, False])
def test_real_record_reads_back(tmp_path, binary):
    time = np.linspace(0, 1e-9, 11)
    path = rawwriter.write(tmp_path / "a.raw", "Transient Analysis", {"time": time, "v(outp)": 2 * time, "i(vdd)": -time}, binary)
    plot = waveform.read_plot(path, "Transient")
    assert np.allclose(plot.scale, time)
    assert np.allclose(plot["outp"], 2 * time)
    assert np.allclose(plot["v(outp)"], 2 * time)
    assert np.allclose(plot["i(vdd)"], -time)


@pytest.mark.parametrize("binary", [True, False])
def test_complex_record_keeps_its_phase(tmp_path, binary):
    frequency = np.array([1.0, 10.0, 100.0])
    gain = np.array([1 + 2j, -3 + 0.5j, 0.25 - 4j])
    path = rawwriter.write(tmp_path / "b.raw", "AC Analysis", {"frequency": frequency, "v(rep)": gain}, binary)
    plot = waveform.read_plot(path, "AC")
    assert np.allclose(plot.scale, frequency)
    assert np.allclose(plot["rep"], gain)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such waveform file"):
        waveform.read(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(waveform.WaveformError, match="empty"):
        waveform.read(tmp_path / "empty.raw")


def test_garbled_header_fails(tmp_path):
    (tmp_path / "garbled.raw").write_text("this is not a waveform\nat all\n")
    with pytest.raises(waveform.WaveformError, match="garbled"):
        waveform.read(tmp_path / "garbled.raw")


def test_cut_short_binary_fails(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    path = rawwriter.write(tmp_path / "c.raw", "Transient Analysis", {"time": time, "v(x)": time})
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(waveform.WaveformError, match="cut short"):
        waveform.read(path)


def test_cut_short_ascii_fails(tmp_path):
    time = np.linspace(0, 1e-9, 50)
    path = rawwriter.write(tmp_path / "d.raw", "Transient Analysis", {"time": time, "v(x)": time}, binary=False)
    path.write_text(path.read_text()[:-200])
    with pytest.raises(waveform.WaveformError, match="cut short"):
        waveform.read(path)


def test_non_finite_values_fail(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = rawwriter.write(tmp_path / "e.raw", "Transient Analysis", {"time": time, "v(x)": [0, 1, np.nan, 1, 0]})
    with pytest.raises(waveform.WaveformError, match="not finite"):
        waveform.read(path)


def test_absent_variable_is_named(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    plot = waveform.read_plot(rawwriter.write(tmp_path / "f.raw", "Transient Analysis", {"time": time, "v(x)": time}), "Transient")
    with pytest.raises(waveform.WaveformError, match="no variable outp"):
        plot["outp"]


def test_wrong_analysis_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = rawwriter.write(tmp_path / "g.raw", "Transient Analysis", {"time": time, "v(x)": time})
    with pytest.raises(waveform.WaveformError, match="no AC analysis"):
        waveform.read_plot(path, "AC")
